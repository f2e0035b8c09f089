Fratick whole circuit at -30, 27, 85 and 125 C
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
set wr_singlescale
set wr_vecnames
save v(out) v(vdd) i(vsupply)

* one transient a temperature, each from the supply ramp
foreach celsius -30 27 85 125
  option temp=$celsius
* The cold end starts slowest. At slow_cold the mean of the last four periods is within
* 0.2 ppm of its final value by 350 us at -30 C and by 300 us at 125 C, so each run stops
* 30 to 50 us later than that, on a line from 381 us at -30 C to 300 us at 125 C. The
* settle check gives no figure if a run has not settled.
  let stop = 300u + (125 - $celsius) * 0.52u
  tran 10n $&stop 0 20n
  let isup = -i(vsupply)
  let vsup = v(vdd)
  wrdata tempco_{$celsius}.txt out vsup isup
  destroy
end
.endc
.end
