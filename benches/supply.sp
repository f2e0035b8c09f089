Fratick whole circuit at 27 C over the supply range
.include netlist/ptat_stack.spice
.include netlist/core.spice
.include netlist/oscillator.spice
.include netlist/fratick.spice

* The bench sets its own supply, so the corner's is not used.
.param supply_level={1.20 + 0}

* SUPPLY AND REFERENCE
vsupply supply_source 0 pwl(0 0 10u {supply_level})
rsupply supply_source vdd 10
vreference reference_source 0 pwl(0 0 10u {vref})
rreference reference_source vref 10k

xdut vdd 0 vref out fratick
cload out 0 1p

.control
set wr_singlescale
set wr_vecnames
save v(out) v(vdd) i(vsupply)

foreach level 1.08 1.20 1.32
  alterparam supply_level=$level
  reset
* 350 us: at every corner and supply the mean of the last four periods at 350 us is within
* 0.5 ppm of its value at 450 us (slow_cold settles last), so a longer run adds only time;
* the settle check gives no figure if a run has not settled.
  tran 10n 350u 0 20n
  let isup = -i(vsupply)
  let vsup = v(vdd)
  wrdata supply_{$level}.txt out vsup isup
  destroy
end
.endc
.end
