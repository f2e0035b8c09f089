converter loop closed, with a current step into TOP

* SUPPLY
vsup vsource 0 pwl(0 0 10u {vdd})
rsup vsource vdd 10

xbias vdd 0 pb nb bias
xstack vdd 0 ped vp pb nb ptat_stack
.include netlist/ptat_stack.spice
.include netlist/vtoi.spice

* CLOSED LOOP
xota vdd 0 vp top gate pb vtoi_ota
xoutput vdd 0 gate top ped nb ichg vtoi_output
vichg ichg 0 0.3
istep 0 top pwl(0 0 250u 0 250.1u 40n)

* OPEN COPY
* The output stage again, its gate held at the closed loop's level from just
* before the step, takes the same step without the OTA.
sw1 gate held hold 0 sample
vhold hold 0 pwl(0 1 249u 1 249.1u 0)
chold held 0 1p
.model sample sw vt=0.5 vh=0.1 ron=10 roff=1e16
xoutput2 vdd 0 held top2 ped2 nb ichg2 vtoi_output
vichg2 ichg2 0 0.3
istep2 0 top2 pwl(0 0 250u 0 250.1u 40n)

.control
save top top2 vp i(vichg)

* A 40 nA step moves TOP by tens of microvolts in the closed loop, below what
* the header's reltol resolves, so this run alone takes a tighter one.
option reltol=1e-6 vntol=1e-9
tran 20n 450u 0 20n

meas tran top_before find v(top) at=249u
meas tran top_after find v(top) at=450u
meas tran vp_before find v(vp) at=249u
meas tran vp_after find v(vp) at=450u
meas tran open_before find v(top2) at=249u
meas tran open_after find v(top2) at=450u
meas tran charge_before find i(vichg) at=249u
meas tran charge_after find i(vichg) at=450u
meas tran charge_late find i(vichg) at=430u
meas tran charge_least min i(vichg) from=250u to=450u

* TOP is read against VP, since the stack may still creep.
let closed = (top_after - vp_after) - (top_before - vp_before)
let open = open_after - open_before
let drop = charge_before - charge_after

* The copy takes the step off ICHG. Settling is read against 2% of that drop.
let band = 0.02 * drop
let outside = (time gt 250u) * (abs(i(vichg) - charge_after) gt band)
let last = vecmax(time * outside)

if open > 0 and drop > 20n and abs(charge_after - charge_late) < 0.1 * band
  let overshoot_pct = 100 * (charge_after - charge_least) / drop
  let settle_us = 1e6 * (last - 250u)
  let shift_closed_uv = 1e6 * closed
  let shift_open_mv = 1e3 * open
  let static_error_pct = 100 * (vp_after - top_after) / vp_after
  print overshoot_pct settle_us shift_closed_uv shift_open_mv static_error_pct
else
  echo "loop_step: no settled step: closed $&closed V, open $&open V, drop $&drop A"
end
.endc
.end
