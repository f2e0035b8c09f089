bias start-up branch current once running

* SUPPLY
VSUP vsource 0 pwl(0 0 10u {vdd})
RSUP vsource vdd 10

xbias vdd 0 pb nb bias

* LOAD
* The bias alone, since the extracted core has no device names to probe.
xprobe_p probe_p pb vdd vdd sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
VPROBEP probe_p 0 0.6
xprobe_n probe_n nb 0 0 sg13_lv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
VPROBEN probe_n 0 0.6

.control
save i(vprobep) @n.xbias.xms1.nsg13_lv_pmos[ids] @n.xbias.xms2.nsg13_lv_pmos[ids]
tran 0.1u 200u

meas tran ibias_end find i(vprobep) at=200u
meas tran ibias_late find i(vprobep) at=180u
meas tran injector find @n.xbias.xms1.nsg13_lv_pmos[ids] at=200u
meas tran sensor find @n.xbias.xms2.nsg13_lv_pmos[ids] at=200u

* FIGURES
* Nothing is printed unless the bias runs at half its nominal 50 nA or more and
* has settled.
let ibias_na = 1e9 * ibias_end
let injector_na = 1e9 * abs(injector)
let startup_na = 1e9 * (abs(injector) + abs(sensor))
if ibias_end gt 25n
  if abs(ibias_end / ibias_late - 1) lt 1m
    print ibias_na injector_na startup_na
  end
end
.endc
.end
