core settled after a supply ramp, ICHG into a held node
.include netlist/ptat_stack.spice

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 10
xcore vdd 0 ichg pb nb core
vcharge ichg 0 {vhold}

* BIAS PROBES
xprobep pdrain pb vdd vdd sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
vpdrain pdrain 0 0.6

.control
save i(vcharge) i(vpdrain) v(pb) v(nb) v(xcore.vp) v(xcore.ped)
tran 0.2u 300u
let last = length(time) - 1
meas tran ichg_early find i(vcharge) at=250u
let ichg = i(vcharge)[last]
let drift = abs(ichg - ichg_early) / ichg
let unit = i(vpdrain)[last]
if drift < 2e-4 and unit > 25n
  let ichg_na = 1e9 * ichg
  let unit_na = 1e9 * unit
  let vp_mv = 1e3 * v(xcore.vp)[last]
  let ped_mv = 1e3 * v(xcore.ped)[last]
  let pb_v = v(pb)[last]
  let nb_v = v(nb)[last]
  print ichg_na unit_na vp_mv ped_mv pb_v nb_v
else
  echo "core not settled or bias low: drift $&drift, unit $&unit"
end
.endc
.end
