.subckt ptat_cell VDD VSS IN OUT PB

* TAIL
* Eight bias units, 400 nA. At 125 C each pair device leaks about 0.1 pA per mV
* and per um of width from drain to well; with 200 nA a side that leak stays
* small enough that VP(125 C)/VP(27 C) moves by 0.7% over the process corners,
* against 6% with two units.
XMT1 TAIL PB VDD VDD sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; unit source, 50 nA
XMT2 TAIL PB VDD VDD sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; unit source, 50 nA
XMT3 TAIL PB VDD VDD sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; unit source, 50 nA
XMT4 TAIL PB VDD VDD sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; unit source, 50 nA
XMT5 TAIL PB VDD VDD sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; unit source, 50 nA
XMT6 TAIL PB VDD VDD sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; unit source, 50 nA
XMT7 TAIL PB VDD VDD sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; unit source, 50 nA
XMT8 TAIL PB VDD VDD sg13_lv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u        ; unit source, 50 nA

* PAIR
* Wells sit on TAIL, so every cell's pair sees the same slope factor. The pair
* runs near inversion coefficient 0.2, and 4 um keeps DIBL low at 125 C.
XMA MID IN TAIL TAIL sg13_lv_pmos w=36u l=4u as=12.24p ad=12.24p ps=72.68u pd=72.68u    ; unit, 144 um2 for offset
XMB1 OUT OUT TAIL TAIL sg13_lv_pmos w=36u l=4u as=12.24p ad=12.24p ps=72.68u pd=72.68u
XMB2 OUT OUT TAIL TAIL sg13_lv_pmos w=36u l=4u as=12.24p ad=12.24p ps=72.68u pd=72.68u
XMB3 OUT OUT TAIL TAIL sg13_lv_pmos w=36u l=4u as=12.24p ad=12.24p ps=72.68u pd=72.68u
XMB4 OUT OUT TAIL TAIL sg13_lv_pmos w=36u l=4u as=12.24p ad=12.24p ps=72.68u pd=72.68u
XMB5 OUT OUT TAIL TAIL sg13_lv_pmos w=36u l=4u as=12.24p ad=12.24p ps=72.68u pd=72.68u
XMB6 OUT OUT TAIL TAIL sg13_lv_pmos w=36u l=4u as=12.24p ad=12.24p ps=72.68u pd=72.68u
XMB7 OUT OUT TAIL TAIL sg13_lv_pmos w=36u l=4u as=12.24p ad=12.24p ps=72.68u pd=72.68u
XMB8 OUT OUT TAIL TAIL sg13_lv_pmos w=36u l=4u as=12.24p ad=12.24p ps=72.68u pd=72.68u

* MIRROR
* Each side is a 4u x 5u drain-end section over three 4u x 10u sections, one
* 4u x 35u channel. The channel is long enough to lift MID above 4 kT/q at fast
* 125 C and big enough for offset. The short top section lets the sections below
* work in their linear region, which leaves the bottom cell's OUT side about
* 10 mV more margin than four equal sections.
XMNA1 MID MID MA1 VSS sg13_lv_nmos w=4u l=5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNA2 MA1 MID MA2 VSS sg13_lv_nmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNA3 MA2 MID MA3 VSS sg13_lv_nmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNA4 MA3 MID VSS VSS sg13_lv_nmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNB1 OUT MID MB1 VSS sg13_lv_nmos w=4u l=5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNB2 MB1 MID MB2 VSS sg13_lv_nmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNB3 MB2 MID MB3 VSS sg13_lv_nmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNB4 MB3 MID VSS VSS sg13_lv_nmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends ptat_cell
