.subckt comparator VDD VSS INP INN OUT EN PB NB

* INPUT PAIR
xinp left INP tail VSS sg13_lv_nmos w=2u l=4u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u   ; long channel, low Vth for 0.6 V at 1.08 V
xinn right INN tail VSS sg13_lv_nmos w=2u l=4u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u   ; same as xinp

* TAIL
* The switch sits on the tail's drain, so that its gate stays on NB and only its drain moves.
xtail tail_drain NB VSS VSS sg13_lv_nmos w=14u l=8u ng=14 as=2.72p ad=2.38p ps=21.44u pd=18.76u   ; 14 bias units, 0.7 uA
xswitch tail EN tail_drain VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; a few mV at 0.7 uA, low leakage off

* The cross pair equals the diodes, so the load conductance cancels and the first stage
* integrates the overdrive. A larger cross pair adds hysteresis, which the slow ramp
* turns into delay (1.7 mV, about 50 ns at typ, for 5% more width).
* REGENERATIVE LOAD
xdiodel left left VDD VDD sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; small gates keep the node fast
xdioder right right VDD VDD sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; same as xdiodel
xcrossl left right VDD VDD sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; equal to the diode
xcrossr right left VDD VDD sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; equal to the diode

* GAIN STAGE
xcopyl mirror left VDD VDD sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; 1:1 copy of the left diode
xsinkd mirror mirror VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; small mirror, fast turn-on
xcopyr stage right VDD VDD sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; 1:1 copy of the right diode
xsink sink_drain mirror VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; matches xsinkd
xsinkswitch stage EN sink_drain VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; stacks xsink's leakage when idle

* OUTPUT
xoutp OUT stage VDD VDD sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u   ; small inverter, a fifth of the 0.13 um leakage when off
xoutn OUT stage VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   ; minimum width

* The holds pull both diodes and the gain node to VDD while EN is low, so that the output
* inverter gives OUT low and no node floats. They turn on before the tail switch opens.
* IDLE HOLD
xholdl left EN VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   ; minimum, light load on left
xholdr right EN VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   ; as xholdl
xholds stage EN VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u   ; as xholdl, only charges stage
.ends comparator
