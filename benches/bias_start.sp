bias start-up from a supply ramp

* SUPPLY
VSUP vsource 0 pwl(0 0 10u {vdd})
RSUP vsource vdd 10

VREFSRC vref_source 0 {vref}
RVREF vref_source vref 10k

xcore vdd 0 ichg pb nb core
.include netlist/ptat_stack.spice
.include netlist/core.spice

* LOAD
* ICHG goes to a source at the capacitor's trip level, and each comparator is enabled
* with its inputs either side of VREF so that its tail runs.
VICHG ichg 0 0.6
xcompa vdd 0 vref below_a out_a vdd pb nb comparator
xcompb vdd 0 vref below_b out_b vdd pb nb comparator
VBELOWA below_a 0 0.5
VBELOWB below_b 0 0.5
COUTA out_a 0 5f          ; latch input
COUTB out_b 0 5f          ; latch input

* PROBES
xprobe_p probe_p pb vdd vdd sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
VPROBEP probe_p 0 0.6
xprobe_n probe_n nb 0 0 sg13_lv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
VPROBEN probe_n 0 0.6

.control
save i(vprobep) i(vproben)
tran 0.1u 200u

let ibias = i(vprobep)
meas tran ibias_end find ibias at=200u
meas tran ibias_late find ibias at=180u
meas tran inb_end find i(vproben) at=200u

* START-UP TIME
* The last time the probe current leaves the 1% band around its final value.
let band = abs(ibias / ibias_end - 1)
let t_settle = -1
meas tran t_settle when band=0.01 cross=last

* FIGURES
* Nothing is printed unless the bias reaches half its nominal 50 nA and the
* probe current moves less than 0.1% over the last 20 us.
let time_us = 1e6 * t_settle
let ibias_na = 1e9 * ibias_end
let inb_na = -1e9 * inb_end
if ibias_end gt 25n
  if abs(ibias_end / ibias_late - 1) lt 1m
    if t_settle gt 0
      print time_us ibias_na inb_na
    end
  end
end
.endc
.end
