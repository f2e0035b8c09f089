Fratick macro alone, frequency a few periods after start-up
.include netlist/ptat_stack.spice
.include netlist/core.spice
.include netlist/oscillator.spice
.include netlist/fratick.spice

* SUPPLY AND REFERENCE
vsupply supply_source 0 pwl(0 0 10u {vdd})
rsupply supply_source vdd 10
vreference reference_source 0 pwl(0 0 10u {vref})
rreference reference_source vref 10k

xdut vdd 0 vref out fratick
cload out 0 1p

.control
save v(out) v(vdd)
* 280 us holds three periods after the slowest start-up (131 us at slow_cold), so the
* figure is the frequency of a running macro, not its settled value to 0.1%.
tran 10n 280u 0 20n

let half = v(vdd)[length(v(vdd)) - 1] / 2
let tlastrise = -1
let tlastfall = -1
meas tran tlastrise when v(out)=$&half rise=last
meas tran tlastfall when v(out)=$&half fall=last
if tlastrise > 0 & tlastfall > 0
  let estimate = 2 * abs(tlastrise - tlastfall)
  let tstart = tlastrise - 2.5 * estimate
  let tr1 = -1
  let tr2 = -1
  let tr3 = -1
  meas tran tr1 when v(out)=$&half rise=1 td=$&tstart
  meas tran tr2 when v(out)=$&half rise=2 td=$&tstart
  meas tran tr3 when v(out)=$&half rise=3 td=$&tstart
  if tr1 > 20u & tr2 > tr1 & tr3 > tr2
    let first = tr2 - tr1
    let second = tr3 - tr2
    if abs(second - first) < 0.02 * second
      let f_khz = 2 / (tr3 - tr1) / 1e3
      print f_khz
    end
  end
end
.endc
.end
