oscillator and buffer fed with the core's charging and bias currents
.include netlist/oscillator.spice

* SUPPLY
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 10
csupply vdd 0 2p   ; pin and wiring

* BIAS LINES
inb 0 nb pwl(0 0 10u {unit})
xnb nb nb 0 0 sg13_lv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
ipb pb 0 pwl(0 0 10u {unit})
xpb pb pb vdd vdd sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ICHG stops at VDD like the cascode source of the core.
vrefsource refsource 0 pwl(0 0 10u {vref})
rref refsource vref 10k
bichg vdd ichg i={ichg} * min(time / 10u, 1) * max(0, 1 - exp((v(ichg) - v(vdd)) / 25m))
rleak ichg 0 100g
xosc vdd 0 ichg vref pb nb q oscillator
xbuf vdd 0 q out buffer
cout out 0 1p

* WIRING OUTSIDE THE OSCILLATOR
* The core's ICHG trunk (95 fF) and the top level's wires to the steering switches (11 fF)
* and to the buffer (7 fF), read from the extracted macro.
cwichg ichg 0 106f
cwq q 0 7f

.save v(q) v(vref) v(xosc.capa) v(xosc.capb)
.tran 5n {stop} 0 10n
.control
run
let ca = v(xosc.capa)
let cb = v(xosc.capb)
set wr_singlescale
set wr_vecnames
wrdata oscillator.txt q vref ca cb
.endc
.end
