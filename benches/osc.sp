Fratick whole circuit, settled oscillation at the corner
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
save v(out) v(vdd) i(vsupply) v(vref) v(xdut.xosc.capa) v(xdut.xosc.capb) v(xdut.q)
* 390 us: the mean of the last four periods moves by under 0.2 ppm after 350 us at
* typ, slow_cold and fast_hot (-30 C at slow_cold settles last), so a longer run adds
* only time; the settle check gives no figure if a run has not settled.
tran 10n 390u 0 20n
let isup = -i(vsupply)
let vsup = v(vdd)
let ca = v(xdut.xosc.capa)
let cb = v(xdut.xosc.capb)
let q = v(xdut.q)
set wr_singlescale
set wr_vecnames
wrdata osc.txt out vsup isup ca cb vref q
.endc
.end
