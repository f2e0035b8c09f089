comparators of the oscillator, latch pulses and the idle comparator's hold and supply

.include netlist/oscillator.spice

* Corner currents of the core and bias, picked by the supply level of the corner
.param unit = {vdd > 1.26 ? 66n : vdd < 1.14 ? 40n : 50n}
.param ichg = {vdd > 1.26 ? 290n : vdd < 1.14 ? 150n : 200n}

* SUPPLY
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 10
csupply vdd 0 2p   ; pin and wiring

* BIAS LINES
inb 0 nb pwl(0 0 10u {unit})
xnb nb nb 0 0 sg13_lv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
ipb pb 0 pwl(0 0 10u {unit})
xpb pb pb vdd vdd sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* OSCILLATOR, VREF WITH THE SUPPLY
* ICHG stops at VDD like the cascode source of the core.
vrefsource refsource 0 pwl(0 0 10u {vref})
rref refsource vref 10k
bichg vdd ichg i={ichg} * min(time / 10u, 1) * max(0, 1 - exp((v(ichg) - v(vdd)) / 25m))
rleak ichg 0 100g
xosc vdd 0 ichg vref pb nb q oscillator
xbuf vdd 0 q out buffer
cout out 0 1p

* WIRE LOADS AS IN THE MACRO
cwichg ichg 0 15f
cwq q 0 3f

* The oscillator's comparators share its supply, so a copy of comparator A on its own
* metered supply reads A's current. Unity-gain sources hand it A's ramp and enable
* without loading them, and a NOR input loads its output as the latch does A's.
* COPY OF COMPARATOR A
ecopyinp copy_inp 0 xosc.capa 0 1
ecopyen copy_en 0 xosc.ena 0 1
vcopymeter vdd copy_vdd 0
xcopy copy_vdd 0 copy_inp vref copy_out copy_en pb nb comparator
xcopyload copy_out 0 copy_load vdd 0 latch_nor

.control
save v(q) v(vdd) v(vref) v(xosc.capa) v(xosc.capb) v(xosc.reset) v(xosc.set)
+ v(xosc.ena) v(xosc.enb) v(copy_out) i(vcopymeter)
tran 5n 300u 0 10n

let half = v(vdd)[length(v(vdd)) - 1] / 2
let lo = 0.1 * 2 * half

* LAST THREE RISING EDGES OF Q
let tlastrise = -1
let tlastfall = -1
meas tran tlastrise when v(q)=$&half rise=last
meas tran tlastfall when v(q)=$&half fall=last
let settled = 0
if tlastrise > 0 & tlastfall > 0
  let estimate = 2 * abs(tlastrise - tlastfall)
  let tstart = tlastrise - 2.5 * estimate
  let tr1 = -1
  let tr2 = -1
  let tr3 = -1
  meas tran tr1 when v(q)=$&half rise=1 td=$&tstart
  meas tran tr2 when v(q)=$&half rise=2 td=$&tstart
  meas tran tr3 when v(q)=$&half rise=3 td=$&tstart
  if tr1 > 20u & tr2 > tr1 & tr3 > tr2
    let first = tr2 - tr1
    let second = tr3 - tr2
    if abs(second - first) < 1e-3 * second & abs(tr3 - tlastrise) < 1n
      let settled = 1
    end
  end
end

if settled > 0
  * Two settled periods from a quarter period after tr1 hold two pulses on each latch
  * input. Every pulse is counted, so a false trip shows as a third.
  * LATCH INPUT PULSES
  let wstart = tr1 + second / 4
  let wstop = tr3 + second / 4
  let pulses = 0
  let least = 1
  let complete = 1
  foreach input reset set
    let tfrom = wstart
    let k = 0
    while k < 4
      let window = (time gt tfrom) * (time lt wstop)
      let peak = vecmax(v(xosc.$input) * window)
      let k = k + 1
      if peak > half
        let trise = -1
        let width = -1
        meas tran trise when v(xosc.$input)=$&half rise=1 td=$&tfrom
        meas tran width trig v(xosc.$input) val=$&half rise=1 td=$&tfrom targ v(xosc.$input) val=$&half fall=1 td=$&tfrom
        if trise > tfrom & width > 0
          let pulses = pulses + 1
          let least = min(least, width)
          let tfrom = trise + width + 2n
        else
          let complete = 0
          let k = 4
        end
      else
        let k = 4
      end
    end
  end

  * Each comparator's idle half period runs from its enable's fall to its rise. Its output
  * is read from 1 ns after its trip pulse has fallen to 10% of VDD, since a max measure
  * also takes the time point before its start.
  * IDLE HALF PERIODS
  let tenafall = -1
  let tenarise = -1
  let tenbfall = -1
  let tenbrise = -1
  let tresetlow = -1
  let tsetlow = -1
  meas tran tenafall when v(xosc.ena)=$&half fall=1 td=$&wstart
  meas tran tenarise when v(xosc.ena)=$&half rise=1 td=$&tenafall
  meas tran tenbfall when v(xosc.enb)=$&half fall=1 td=$&wstart
  meas tran tenbrise when v(xosc.enb)=$&half rise=1 td=$&tenbfall
  let tbeforea = tenafall - 1u
  let tbeforeb = tenbfall - 1u
  meas tran tresetlow when v(xosc.reset)=$&lo fall=1 td=$&tbeforea
  meas tran tsetlow when v(xosc.set)=$&lo fall=1 td=$&tbeforeb
  if tenafall > 0 & tenarise > tenafall & tenbfall > 0 & tenbrise > tenbfall
    if tresetlow > tbeforea & tresetlow < tenarise & tsetlow > tbeforeb & tsetlow < tenbrise
      let reseta = 1
      let setb = 1
      let idle = -1
      let tenanext = -1
      let active = -1
      let copytrip = -1
      let fromreset = tresetlow + 1n
      let fromset = tsetlow + 1n
      meas tran reseta max v(xosc.reset) from=$&fromreset to=$&tenarise
      meas tran setb max v(xosc.set) from=$&fromset to=$&tenbrise
      meas tran idle avg i(vcopymeter) from=$&tenafall to=$&tenarise
      meas tran tenanext when v(xosc.ena)=$&half fall=1 td=$&tenarise
      meas tran active avg i(vcopymeter) from=$&tenarise to=$&tenanext
      meas tran copytrip max v(copy_out) from=$&tenarise to=$&tenanext

      * The copy must trip with A, or it reads another state.
      * FIGURES
      if pulses = 4 & complete > 0 & tenanext > tenarise & copytrip > lo & idle > 0 & active > 0
        let pulse_ns = 1e9 * least
        let idle_out_mv = 1e3 * max(reseta, setb)
        let idle_na = 1e9 * idle
        let active_ua = 1e6 * active
        let idle_us = 1e6 * (tenarise - tenafall)
        echo "pulse_ns = $&pulse_ns"
        echo "idle_out_mv = $&idle_out_mv"
        echo "idle_na = $&idle_na"
        echo "active_ua = $&active_ua"
        echo "idle_us = $&idle_us"
      else
        echo "latch inputs: $&pulses pulses in two periods, complete $&complete"
      end
    end
  end
end

.endc

.end
