.subckt steer_switch VDD ICHG CAP GATE
xsteer CAP GATE ICHG VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; small, low injection and junction leakage
.ends steer_switch

* The kit's lv NMOS leaks more at 0.3 to 4 um than at 0.13 um, so the reset switch is a
* string of minimum devices. About 55 kOhm on at 125 C, ff.
.subckt reset_switch CAP GATE VSS
xs1 CAP GATE n1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   ; minimum device, a string of 16 leaks 1/16 of one
xs2 n1 GATE n2 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   ; as above
xs3 n2 GATE n3 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   ; as above
xs4 n3 GATE n4 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   ; as above
xs5 n4 GATE n5 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   ; as above
xs6 n5 GATE n6 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   ; as above
xs7 n6 GATE n7 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   ; as above
xs8 n7 GATE n8 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   ; as above
xs9 n8 GATE n9 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   ; as above
xs10 n9 GATE n10 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   ; as above
xs11 n10 GATE n11 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   ; as above
xs12 n11 GATE n12 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   ; as above
xs13 n12 GATE n13 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   ; as above
xs14 n13 GATE n14 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   ; as above
xs15 n14 GATE n15 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   ; as above
xs16 n15 GATE VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   ; as above
.ends reset_switch

.subckt latch_nor A B Y VDD VSS
xpa mid A VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; series pair, twice the NMOS width
xpb Y B mid VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; as xpa
xna Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   ; minimum width
xnb Y B VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   ; minimum width
.ends latch_nor

.subckt latch_inverter A Y VDD VSS
xp Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; drives one switch pair
xn Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; half the PMOS width
.ends latch_inverter

.subckt enable_inverter A Y VDD VSS
xp Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; drives one NAND input
xn Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   ; minimum width
.ends enable_inverter

.subckt enable_nand A B Y VDD VSS
xpa Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; as the inverter's PMOS
xpb Y B VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; as xpa
xna Y A mid VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; series pair, twice the inverter's width
xnb mid B VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; as xna
.ends enable_nand

.subckt oscillator VDD VSS ICHG VREF PB NB Q

* CAPACITORS
xcapa capa VSS cap_cmim w=61.1u l=61.1u   ; 5.6 pF, top plate on the ramp
xcapb capb VSS cap_cmim w=61.1u l=61.1u   ; 5.6 pF

* COMPARATORS
xcompa VDD VSS capa VREF reset ena PB NB comparator
xcompb VDD VSS capb VREF set enb PB NB comparator

* Each comparator is stopped by the NOR output that completes the latch's hold after its
* own trip (A by qlatch, B by Q), and only once its own output has fallen again after its
* capacitor's reset, so that it never loses its tail while tripped. With VREF late a
* comparator on a capacitor in reset stays tripped, both NOR outputs go low and both
* comparators stay on, as without the enables.
* ENABLES
xresetbar reset resetbar VDD VSS enable_inverter
xena qlatch resetbar ena VDD VSS enable_nand
xsetbar set setbar VDD VSS enable_inverter
xenb Q setbar enb VDD VSS enable_nand

* LATCH
xnorq reset qlatch Q VDD VSS latch_nor
xnorl set Q qlatch VDD VSS latch_nor

* Both capacitors' switches hang on Q and its inverse, never on the second NOR output:
* with both comparators high (VREF late) both NOR outputs go low, and both capacitors
* would then charge to VDD and stay there.
xinv Q qbar VDD VSS latch_inverter

* SWITCHES
xsteera VDD ICHG capa qbar steer_switch
xsteerb VDD ICHG capb Q steer_switch
xreseta capa qbar VSS reset_switch
xresetb capb Q VSS reset_switch
.ends oscillator
