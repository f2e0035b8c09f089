.subckt vtoi_ota VDD VSS INP INN OUT PB
xtail tail PB VDD VDD sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u          ; two bias units, 100 nA
* The pair is drawn as a cross-coupled quad of 10 um fingers.
xinp1 diode INP tail VDD sg13_lv_pmos w=10u l=8u as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; 160 um2 a side for offset, weak inversion
xinp2 diode INP tail VDD sg13_lv_pmos w=10u l=8u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xinn1 OUT INN tail VDD sg13_lv_pmos w=10u l=8u as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; matches xinp
xinn2 OUT INN tail VDD sg13_lv_pmos w=10u l=8u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xcasa diode diode mirror VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; small, keeps the diode node fast
xcasb OUT diode sink VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u     ; matches xcasa
* Each mirror side is a chain of ten 10 um sections, 2u by 100 um in all, so that the
* sections stay within the model card and the area halves the offset of 1u by 50 um.
xload1 mirror mirror ld1 VSS sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; low gm/I for offset, drain-end section saturated
xload2 ld1 mirror ld2 VSS sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload3 ld2 mirror ld3 VSS sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload4 ld3 mirror ld4 VSS sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload5 ld4 mirror ld5 VSS sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload6 ld5 mirror ld6 VSS sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload7 ld6 mirror ld7 VSS sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload8 ld7 mirror ld8 VSS sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload9 ld8 mirror ld9 VSS sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload10 ld9 mirror VSS VSS sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xloadout1 sink mirror lo1 VSS sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; matches xload1
xloadout2 lo1 mirror lo2 VSS sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xloadout3 lo2 mirror lo3 VSS sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xloadout4 lo3 mirror lo4 VSS sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xloadout5 lo4 mirror lo5 VSS sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xloadout6 lo5 mirror lo6 VSS sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xloadout7 lo6 mirror lo7 VSS sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xloadout8 lo7 mirror lo8 VSS sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xloadout9 lo8 mirror lo9 VSS sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xloadout10 lo9 mirror VSS VSS sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcomp OUT VSS cap_cmim w=28u l=28u                                                       ; 1.2 pF, loop unity gain near 80 kHz at typ
.ends vtoi_ota

* The OTA's NMOS mirror is cascoded so that both halves of the pair and the mirror see equal drain
* voltages. Without it the 0.25 V between the diode and the pass gate costs about 1 mV of offset.

.subckt vtoi_output VDD VSS GATE TOP PED NB ICHG

* PASS AND RESISTORS
xpass drain GATE TOP VSS sg13_lv_nmos w=80u l=1u ng=8   ; deep weak inversion, leaves the OTA output device room at 125 C
xr TOP PED VSS rppd w=0.5u l=49u b=51        ; 1.33 MOhm, sets ICHG
xped PED VSS VSS rppd w=0.5u l=60.35u b=30      ; 0.94 MOhm, PED 0.15 V at -30 C, which the bottom cell's shifted mirror needs

* CASCODE COPY
* A copy mismatch is a gain error that follows gm/I over temperature, so it does
* not trim out. At 8 um by 10 um it gave 1.8 C at 3 sigma at 125 C on its own.
* The copy's Vsg and the stack sit in series with the pass device, so the copy is
* wide enough to leave the pass its room at slow process, 1.08 V and 125 C. Each
* side is a chain of four 10 um sections, laid in the same interleaved rows as
* the other side, and each cascode is drawn as two halves.
xcopyin1 xin drain ci1 VDD sg13_lv_pmos w=80u l=10u ng=8   ; 80 um by 40 um a side, Vsg low enough for the pass at ss, 1.08 V, 125 C
xcopyin2 ci1 drain ci2 VDD sg13_lv_pmos w=80u l=10u ng=8
xcopyin3 ci2 drain ci3 VDD sg13_lv_pmos w=80u l=10u ng=8
xcopyin4 ci3 drain VDD VDD sg13_lv_pmos w=80u l=10u ng=8
xcascin1 drain casc xin VDD sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; matches xcascout
xcascin2 drain casc xin VDD sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcopyout1 xout drain co1 VDD sg13_lv_pmos w=80u l=10u ng=8   ; 1:1 with xcopyin
xcopyout2 co1 drain co2 VDD sg13_lv_pmos w=80u l=10u ng=8
xcopyout3 co2 drain co3 VDD sg13_lv_pmos w=80u l=10u ng=8
xcopyout4 co3 drain VDD VDD sg13_lv_pmos w=80u l=10u ng=8
xcascout1 ICHG casc xout VDD sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; narrow, drain leakage at 125 C scales with width
xcascout2 ICHG casc xout VDD sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* CASCODE BIAS
xcascdiode1 casc casc cd1 VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; 1u by 100 um in ten sections, keeps the cascode saturated at VREF at fast 125 C and 1.08 V
xcascdiode2 cd1 casc cd2 VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcascdiode3 cd2 casc cd3 VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcascdiode4 cd3 casc cd4 VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcascdiode5 cd4 casc cd5 VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcascdiode6 cd5 casc cd6 VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcascdiode7 cd6 casc cd7 VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcascdiode8 cd7 casc cd8 VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcascdiode9 cd8 casc cd9 VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcascdiode10 cd9 casc VDD VDD sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcascsink casc NB VSS VSS sg13_lv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; one bias unit
.ends vtoi_output

.subckt vtoi VDD VSS VP PED PB NB ICHG
xota VDD VSS VP top gate PB vtoi_ota
xoutput VDD VSS gate top PED NB ICHG vtoi_output
.ends vtoi
