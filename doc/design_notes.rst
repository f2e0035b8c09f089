Design notes
============

Each entry is a failure met while building the macro, with its cause and the fix that was kept.
Figures name the bench and corner that gave them (``signoff sim signoff/fratick.toml BENCH --corner CORNER``).

Bias and PTAT stack
-------------------

- **Wide weak-inversion cell mirror collapsed at fast_hot.** A 20 um by 10 um NMOS mirror leaked more than the 50 nA branch and MID fell to 5 mV. Each side became 4 um wide sections in series (bench stack).
- **Cell mirror offset of about 0.85 mV.** A single 1 um by 10 um mirror was over the 0.3 mV share of the budget. The series mirror then had 140 um2 a side, and has 240 um2 in the cell now built.
- **Stack voltage lost 2 to 7% at fast_hot** with the pair at 2 or 3 um. The pair became 36 um by 4 um, the K side repeated instances, and is now drawn in four 9 um fingers a device.
- **Bottom cell's unit pair device left saturation at fast_hot** with a narrow 1 um mirror, because MID sat too high. A 4 um mirror lowered MID.
- **The stack's hot-end slope moved with process.** At 125 C each pair device leaks from drain to well about 0.1 pA per mV of reverse bias and per um of gate width, whatever its drain area, and a thousand times less at 27 C. With 100 nA a cell, the K devices leaked about 6 nA into OUT, and the unit device leaked into MID at a different reverse bias, so the 1:K ratio moved at 125 C. At fast_hot the K side's Vsg also fell under 4 kT/q. VP(125 C)/VP(27 C) departed from the exact PTAT ratio by +3.67% at typ, +5.77% at slow_cold and -0.47% at fast_hot, while the -30 C end agreed within 0.1% (bench stack at -30, 27 and 125 C with PED held at 0.1 V). We tried:

  - eight off dummies of the unit's width on MID. VP at 125 C fell 4 to 18% short, because the dummies see another reverse bias than the K devices.
  - a narrower pair, 24 um at 300 nA (+3.21, +2.97 and +1.33% at typ, slow_cold and fast_hot). The model's PMOS threshold falls with finger width, so the K side sinks further toward triode at fast 125 C. Past 10 um that trend is the model's extrapolation (below).
  - other cell mirrors (8 or 12 um sections, 5 um sections, one 40 um device). The spread grew to 0.2 to 2.5% with wider or shorter sections, from the mirror's output conductance, since MID and OUT sit at different drain voltages.
  - more tail current, which we kept. With 6, 7 and 8 bias units a cell the spread fell to 0.93, 0.44 and 0.14% (PED held at 0.1 V). Each cell then took 8 units (400 nA, seven in the cell now built), so the leakage is under 1% of a branch and the K side has about nVT ln 4 more Vsg.

  K fell from 9 to 8, so that the unit device sits at the centre of a row of nine (B B B B A B B B B), and R fell to 1.38 MOhm to keep 30.0 kHz at typ. With the converter's own pedestal, which rises from 0.10 V at -30 C to 0.17 V at 125 C, the stack departs from PTAT by +2.78% at typ, +3.05% at slow_cold and +2.37% at fast_hot (bench stack_slope). That spread of 0.68% is above the 0.4% aim, because the mirror drains of the upper cells sit higher when the pedestal rises. The temperature error it leaves is within the limit at every corner (whole circuit section).
- **The hot-end spread is the K side's own drain term and its leakage.** A lone unit device and one K device (gate and drain at 0 V, well on the source, 200 nA at 27 C rising with T, the K device at one eighth) give the VP(125 C)/VP(27 C) departures from PTAT below, in %, at tt, ss, ff, sf and fs. Diode connected, as the K devices work in the cell, each device's Vds is its own Vsg, and at fast 125 C the K device's Vsg is only 145 mV at 36 um, so its current falls by exp(-Vds/VT). With both drains held 0.1 V below the gates, so that each Vds is its Vsg plus 0.1 V, that term goes, and with seven drain edges' worth of leaking diffusion added on the unit device's drain the leakage balances too.

  .. list-table::
     :header-rows: 1

     * - Pair device
       - Diode connected
       - Drains held low
       - Drains held low, leakage balanced
     * - 18 um by 4 um
       - +2.63 +2.85 +1.38 +2.28 +2.77
       - +3.05 +3.11 +3.01 +3.04 +3.08
       - +2.07 +2.07 +2.09 +2.08 +2.07
     * - 36 um by 4 um (as built)
       - +3.54 +3.67 +3.21 +3.44 +3.61
       - +4.07 +4.13 +4.02 +4.05 +4.10
       - +1.93 +1.91 +1.98 +1.95 +1.92
     * - 48 um by 4 um
       - +4.16 +4.30 +3.94 +4.08 +4.24
       - +4.85 +4.92 +4.76 +4.81 +4.89
       - +1.82 +1.79 +1.87 +1.84 +1.80
     * - 72 um by 8 um
       - +5.01 +5.24 +4.73 +4.88 +5.13
       - +6.02 +6.17 +5.85 +5.94 +6.10
       - +1.07 +1.07 +1.09 +1.08 +1.07

  The drain term is most of the spread of the narrower devices and leakage most of the mean. Wider fingers seemed to help, because the model's K-side Vsg at fast 125 C rises with finger width (110, 145, 169 and 189 mV at 24, 36, 48 and 72 um), but see the next entry.
- **The pair devices lie outside the model card's range.** The kit's lv MOS model card is valid for fingers 0.15 to 10 um wide and 0.13 to 10 um long. Past 10 um its PMOS threshold keeps rising with width (0.237, 0.318 and 0.359 V at 10, 36 and 48 um, ff, 125 C, from the review of the proposed cell), and the 36 um single fingers of the cell as built lean on that for their K-side Vsg at fast 125 C. The same cell drawn as four 9 um fingers gives VP(125 C)/VP(27 C) +1.89, +2.58 and -0.86% at typ, slow_cold and fast_hot, its K devices drop to 82 mV of Vsg and 55 mV under saturation there, and the stack alone reads about -10 C at fast_hot after a cubic correction fitted at typ. So the figures of that cell rested on the model's extrapolation at fast 125 C. We tried:

  - leakage balance on the wide cell: 48 um pair devices and four devices of the same size with source, drain and gate on MID, which add eight leaking drain edges there. The stack's spread at 125 C fell to 0.04% (bench stack_slope, +0.31, +0.29 and +0.27% at typ, slow_cold and fast_hot), but it leans further on the width extrapolation, and the MID devices see TAIL - MID, up to 0.5 V in the top cell against 0.2 V on the K side, so they overcompensate at 125 C and bend the curve there (0.47 C left by the cubic correction at typ). Dropped after review (C1, C2).
  - cells within range at a higher current density. Smaller pair devices put the K side's Vsg back near 200 mV at fast 125 C, but run the unit devices in moderate inversion. Two 4 um by 10 um unit devices against ten K devices (K = 5) give 283 mV at 27 C, +1.27, +1.51 and +1.16% at typ, slow_cold and fast_hot, every -30 C margin above 20 mV, and at most 0.71 C of temperature error in the tempco bench on the schematic with a cubic through the typ points. But in moderate inversion VP follows the bias current (0.23% for each 1%, from the review of that cell), so the beta multiplier's own offsets reach it: 50 samples of the extracted core gave 1.16 C of sigma at 125 C, 3.5 C at 3 sigma against the 1.5 C limit. Four times the area in the beta multiplier's NMOS pair brought it to 0.84 C (20 samples). Not kept.
  - cells within range nearer weak inversion. Two 10 um by 4 um unit devices against ten (K = 5) give about 219 mV at 27 C, under the 250 mV floor, -16 mV of margin at -30 C, +2.05, +2.06 and +1.74% at typ, slow_cold and fast_hot, and still 0.76 C of sigma at 125 C (20 samples). 6 um by 6 um gave 0.91 C. Not kept.

  A cell whose K devices get more Vds than their own Vsg, through a level shift with a current of its own, is the way out that these runs point to. It is the cell now built (next entry).
- **The cell within the model card's range.** A lone pair in four 9 um fingers departs from PTAT at 125 C by +2.48, +3.23, -1.44, +1.20 and +3.01% at tt, ss, ff, sf and fs with each device diode connected (a 4.67% spread; at ff and 125 C the K device has 76 mV of Vsg, 2.2 kT/q), and by +3.71, +3.79, +3.57, +3.66 and +3.75% with both drains held 0.1 V below the gates (0.22%). The cell now built holds the K drains below their gates with a shift made from a ratio, so that it tracks kT/q and not a threshold:

  - the pair is XMA against eight K devices, each 36 um by 4 um in four 9 um fingers, on a tail of seven bias units (350 nA);
  - the K devices drain into KD. A bias unit flows from OUT to KD through 1.72 MOhm of rppd (XRS), which puts KD about 3 kT/q below OUT, and a matched sink takes that current back out of KD, so the mirror still carries the K side's own current;
  - the mirror (four 6 um by 10 um sections a side) has its gate G a lift of about 2 kT/q below MID, made the same way with 1.05 MOhm (XRD), so that the input side's drain-end section has more Vds than its own Vgs and the two sides see matched source and sink currents;
  - 2 pF from OUT to KD (XCC), 2 pF from OUT to VSS (XCO) and 1 pF across the lift (XCD) set the cell's loop.

  On the lone bottom cell at typ the shift is 61.7, 77.6 and 108.7 mV at -30, 27 and 125 C (2.94, 3.00 and 3.17 kT/q) and the lift 44.0, 53.9 and 74.1 mV (a one-off run of the lone cell). An added eighth tail unit, 14% more current, raises a cell's voltage by 0.38 to 0.66% at typ, slow_cold and fast_hot over -30 to 125 C, so the pair works close to weak inversion.

  Against the cell it replaces, each cell gains two bias units (shift and lift) and loses one tail unit, 50 nA more a cell and about 0.24 uW for the stack at 1.2 V. Its rppd adds 3300 um of resistor length and 5 pF of cap_cmim (about 3300 um2) a cell, and the drawn cell is 283.7 um by 52.2 um.

- **Relation to the five-transistor cell.** The cell is a differential pair with a mirror load, closed as a follower: the unit device and the K devices share one tail, the NMOS mirror forces the two branch currents equal, and OUT drives the K side's gates, so OUT follows IN with an offset of eta VT ln K. The positive-feedback current mirror of the five-transistor cell (Section 3 of "Design of a Low Power Temperature Sensor Based on Sub-Threshold Performance of Carbon Nanotube Transistors", Zanjani and others, 2022) forces the same equal currents and gives the same eta VT ln K, but needs a start-up of its own and a loop gain under one. We keep the specification's stacked subthreshold cells, the width ratio K and the tail from the bias. The shift and lift add a current source, an rppd and a sink each, and leave the cell one operating point.

- **The lone cell at every process and both supply ends.** The cell was chosen from lone-cell runs before it went into the stack (bench cell in ``make crossings``, one cell on the bottom cell's input level and one on the top cell's, each loaded by the next cell's input). The table gives the departure of VP(125 C)/VP(27 C) from PTAT in %, bottom and top cell, and the K side's Vsd at 125 C in the bottom cell.

  .. list-table::
     :header-rows: 1

     * - Process, supply
       - Bottom cell, 125 C (%)
       - Top cell, 125 C (%)
       - Bottom cell, -30 C (%)
       - K side Vsd at 125 C (kT/q)
     * - tt, 1.08 V
       - +3.10
       - +2.64
       - -0.39
       - 6.4
     * - tt, 1.32 V
       - +3.10
       - +2.64
       - -0.39
       - 6.6
     * - ss, 1.08 V
       - +3.15
       - +2.73
       - -0.36
       - 7.8
     * - ss, 1.32 V
       - +3.13
       - +2.72
       - -0.35
       - 8.0
     * - ff, 1.08 V
       - +3.04
       - +2.46
       - -0.45
       - 5.0
     * - ff, 1.32 V
       - +3.08
       - +2.50
       - -0.44
       - 5.2
     * - sf, 1.08 V
       - +3.20
       - +2.54
       - -0.38
       - 5.7
     * - sf, 1.32 V
       - +3.24
       - +2.55
       - -0.37
       - 5.8
     * - fs, 1.08 V
       - +3.16
       - +2.73
       - -0.43
       - 7.1
     * - fs, 1.32 V
       - +3.15
       - +2.72
       - -0.42
       - 7.3

  Over the five processes and both supplies the bottom cell spans +3.04 to +3.24% at 125 C (0.20%) and the top cell +2.46 to +2.73% (0.27%), with the supply moving either by 0.04% at most, and every K side keeps 5.0 to 8.0 kT/q of Vsd at 125 C, against the 2.2 kT/q of the diode-connected K device in range. The bottom cell departs more than the top one at 125 C because its mirror sits at lower drain voltages. The spread over process is what stays in the stack, and the mean goes into the fixed correction. (bench cell in ``make crossings``, corners cell_tt_low to cell_fs_high, each of which runs -30, 27 and 125 C.)

- **The stack with the new cell.** VP(125 C)/VP(27 C) departs from PTAT by +2.72, +2.89 and +2.60% at typ, slow_cold and fast_hot (bench stack_slope, one run at each corner), a spread of 0.29%, within the 0.3% asked of this cell but above the 0.2% aimed for, against +2.78, +3.05 and +2.37% (0.68%) for the cell of 36 um single fingers and +1.89, +2.58 and -0.86% (3.44%) for that cell drawn in 9 um fingers. At the seven crossings of ``make crossings`` it gives +2.59 to +2.86% (0.27%; sf and fs at 125 C +2.67 and +2.80%), and the ten points together span +2.59 to +2.89%, 0.303%, at the edge of the 0.3% band and above it in the third digit. ff departs least and ss most, as in the lone cells. With the converter within range the three corners give +2.72, +2.88 and +2.60% and the ten points +2.58 to +2.88%, 0.301% (benches stack_slope and ``make crossings``).

- **The bottom cell's headroom (K1).** A flat 0.1 V shift of the K drains would have left the bottom cell's mirror about -80 mV at slow_cold, where it had 19.8 mV. With the ratio shift the pedestal resistor went from 0.61 to 0.94 MOhm, so that PED is 0.158 V at -30 C and 0.267 V at 125 C at typ. stack_headroom reads 25.3 mV at slow_cold, and the project row stack_margin_ends is met at every corner (least 7.9 mV, fast_hot at 125 C, on the top cell), so its three recorded attempts (pedestal at 0.2 V, wider mirror sections, the mirror sections' lengths, whose best was -33.6 mV) and the row's out_of_reach were removed.

- **The converter under the higher pedestal (K2).** PED follows ICHG, so it rises with temperature, and the stack and PED sit under the OTA and the pass device. The stack bench now prints the least margin of each converter group (Vds less its overdrive and 4 kT/q, as for the stack) and V(TOP)'s shortfall from VP. With the copy halves at 4 um the pass device had too little room at ss, 1.08 V and 125 C, so they were widened to 20 um in two 10 um fingers each, which lowers the copy's Vsg. The table gives the margins in mV and the shortfall in % before (cell of 36 um single fingers, copy halves 4 um) and after (bench stack, slow_cold and fast_hot with ``--at temp=-30,125 --at vdd=1.08``, and cross_slow_hot_low).

  .. list-table::
     :header-rows: 1

     * - Case
       - PED (V)
       - OTA tail
       - OTA pair
       - Pass
       - Copy
       - V(TOP) short of VP (%)
     * - ss, 1.08 V, -30 C, before
       - 0.101
       - 199
       - 67
       - 145
       - 3
       - -0.008
     * - ss, 1.08 V, -30 C, after
       - 0.158
       - 155
       - 71
       - 177
       - 85
       - 0.012
     * - ss, 1.08 V, 125 C, before
       - 0.170
       - 17
       - -28
       - -118
       - 11
       - 0.38
     * - ss, 1.08 V, 125 C, after
       - 0.266
       - -52
       - -17
       - -63
       - 129
       - 0.27
     * - ss, 1.08 V, 125 C, bcs passives, before
       - 0.168
       - -10
       - -81
       - -145
       - 19
       - 2.04
     * - ss, 1.08 V, 125 C, bcs passives, after
       - 0.268
       - -82
       - -24
       - -82
       - 134
       - 0.31
     * - ff, 1.08 V, -30 C, after
       - 0.158
       - 227
       - 77
       - 263
       - 104
       - 0.019
     * - ff, 1.08 V, 125 C, after
       - 0.266
       - 10
       - -1
       - 22
       - 74
       - 0.20

  The shortfall at the worst point fell from 2.04 to 0.31%, but the OTA tail and the pass device are still below the 4 kT/q criterion at slow process and 125 C. Their drain room belongs to the converter's own work, with its loop-gain row.

- **Cell loop with its well capacitance.** The wells of each pair sit on TAIL, and their capacitance to the substrate is in neither netlist. With 300 fF from each TAIL to VSS, a cell of 4 um by 10 um devices oscillated at -30 C (81 mV peak to peak at fast process and 1.32 V). The cell of 36 um single fingers stayed settled with 3 pF there. The loop bench of the cell now built carries the well's capacitance (next entry).

- **The cell's loop (K3).** With the K drains apart from their gates, KD is a high-impedance node under several pF of K gates on OUT. bench cell_loop breaks each cell's loop at OUT with Middlebrook's double injection, for a bottom and a top cell loaded by the next cell and by 0.5 pF from TAIL to VSS for the pair's well (the drawn well, 2415 um2 and 433 um of edge, gives about 0.35 pF at zero bias), at -30 and 125 C and the corner's own temperature, and steps IN by 1 mV. Without XCC and XCO it had 48.7, 48.8 and 49.2 degrees at typ, fast_hot and slow_cold, with 10.5% overshoot. XCC alone gave 69.8 degrees, a 290 kHz crossover and 7.2% at typ, and XCO brings the crossover to about 150 kHz. With both (bench cell_loop in CI; the crossover ranges over the two cells and three temperatures):

  .. list-table::
     :header-rows: 1

     * - Corner
       - Least phase margin (deg)
       - Crossover (kHz)
       - Least low-frequency gain (dB)
       - Step overshoot (%)
     * - typ
       - 71.6
       - 145 to 163
       - 34.8
       - 3.9
     * - slow_cold
       - 73.0
       - 125 to 139
       - 35.0
       - 3.1
     * - fast_hot
       - 71.1
       - 168 to 191
       - 33.6
       - 4.7

  The project rows cell_phase_margin (at least 45 degrees) and cell_loop_gain (at least 30 dB, so that a collapsed loop can't pass on its phase margin alone) hold them at every corner.

- **Leakage bounded, not balanced (K5).** Balance diffusion on MID sees Vsg_A + IN - MID, about 0.2 V in the bottom cell and 0.5 V in the top, and MID follows the NMOS threshold, which moves apart from the PMOS pair at sf and fs. The cell adds none. The branches stay at 175 nA and the K drains are held by the shift, so the leak is a few percent of the K side's current at 125 C and nearly the same at every corner, and the fixed correction takes it. The stack slope at sf, fs and ss with best-case passives at 125 C is in the stack entry above.

- **Mismatch with the cell now built (G5).** The model bench's estimate at typ (bench model in CI) gives each group's share of the error after trim at 1 sigma, from the kit's threshold and current-factor coefficients at each device's own operating point. The four cells' terms add as four independent offsets.

  .. list-table::
     :header-rows: 1

     * - Term, threshold mismatch
       - -30 C (C)
       - 125 C (C)
     * - cell pair, unit against K side
       - 0.084
       - 0.154
     * - cell NMOS mirror
       - 0.107
       - 0.204
     * - shift and lift sources and sinks
       - 0.115
       - 0.197
     * - OTA input pair
       - 0.053
       - 0.097
     * - OTA NMOS mirror, before and after the converter within range
       - 0.095, 0.050
       - 0.185, 0.097
     * - copy, before and after the converter within range
       - 0.086, 0.075
       - 0.153, 0.132
     * - every current-factor term together
       - under 0.002
       - under 0.004
     * - 3 sigma, root sum of squares, before and after
       - 0.68, 0.62
       - 1.24, 1.12

  A threshold offset between a shift's source and its sink leaves their difference flowing into KD and so into the K side, and the same holds for the lift on the unit side; that term is new with this cell and is as large as the cell mirror's. The 50 locked samples of the extracted core give -0.75 to 0.74 C at -30 C and -1.19 to 1.15 C at 125 C (mean and 3 sigma, bench mismatch in CI), within the 1.5 C limit. With the converter's chains of the J3 entry of the converter section the locked samples give -0.72 to 0.67 C at -30 C and -1.06 to 1.18 C at 125 C (bench mismatch in CI). The 1.05 C aim at 125 C is not reached. The cell mirror and the shift and lift are now the terms to grow for it, each by its area.
- **Supply power of 4.92 uW with the larger tails** (bench osc at typ), too close to the 5 uW limit. The comparator tails went from 18 to 14 bias units, which gives 4.44 uW, with dead time 0.278% at typ and 0.296% at fast_hot. With the cell now built the power is 4.63 uW at typ (bench osc in CI), 0.19 uW above the cell it replaces; the next step on power is the idle comparator.
- **Stack bench overstated the bottom cell's margin at -30 C.** It held PED at 0.1 V, but the converter's pedestal follows ICHG, 84 mV at slow_cold and 143 mV at fast_hot. The stack bench now runs the stack on the converter, and the pedestal resistor is 1.2 times larger (0.61 MOhm), so that PED is 0.10 V at slow_cold. The drain-end section of each mirror side is now 5 um long instead of 10 um, so the sections below it work in their linear region and leave the bottom cell's OUT side more room. The locked row stack_headroom (slow_cold, -30 C) then read 19.8 mV, and reads 25.3 mV with the cell now built (bench stack, in CI).
- **Saturation margin at 125 C was short with the cell of 36 um single fingers.** The project row stack_margin_ends asks for 4 kT/q (137 mV at 125 C) over the overdrive on every stack device at -30 and 125 C at every corner. The top cell's diode section (x4.xmna1), whose Vds was its own Vgs, had -1.3 mV at typ and -33.6 mV at fast_hot. A pedestal held at 0.2 V (-16, +14 and -45 mV at typ, slow_cold and fast_hot, with the slope spread at 0.74%), wider mirror sections (6 um, -29, -6 and -51 mV, spread 1.6%) and a sweep of the mirror's section lengths did not close it, because every change that gave the diode more Vgs widened the hot-end spread. The lift of the cell now built gives that section its Vgs plus about 2 kT/q, and the row is met (K1 entry).
- **Start-up node leaked 6.6 nA** through a thin-oxide MOS capacitor once it reached VDD. The start-up capacitor is a cap_cmim.
- **Injector leaked 0.47 nA at fast_hot** at 0.5 um by 1 um. It is now 0.3 um by 2 um and leaks 0.18 nA (bench bias_leak, injector_na).
- **Slope factor read wrong at 125 C** with the drain reverse-biased, because the drain-well junction leaks 1 to 2 nA against 5.6 nA. The pair deck now ties each device's gate and drain to ground and its well to its source, as the K side of the cell works.
- **A probe of a device that does not exist voids the run.** The benches keep no such probes. The extracted core has renumbered devices, so the start-up branch current is read from the bias alone (bench bias_leak), not from bias_start.
- **Bias start-up with its real load settles in 65 us at slow_cold**, against about 20 us for the bias alone, because the current wanders by 1 to 2% between 20 and 60 us. The row (100 us) is met. The cause (the vtoi loop or the comparators coupling onto PB and NB) is not yet found.
- **The bias self-starts without its injector at typ and fast_hot.** Only slow_cold stays at zero current, so the planted fault that opens the start-up branch fails bias_startup there. With the larger stack tails and the extracted core, typ also starts by itself only after 100.0 us, at the limit (bench bias_start with the patch applied, in a copy).

Voltage-to-current converter
----------------------------

- **Copy mismatch set the error at 125 C.** A copy-pair mismatch is a gain error that follows the copy's gm/I, which falls with temperature, so it does not trim out. With the copy at 8 um by 10 um a side it gave 1.78 C at 3 sigma at 125 C on its own. The copy became 8 um by 40 um a side, drawn as two 4 um halves, in strong inversion, and is now 40 um by 40 um a side (K2 entry). The table gives each pair's share of the error after trim at 3 sigma, from a threshold offset of one sigma of the kit's coefficients (3.9 mV um for sg13_lv_nmos, 2.2 mV um for sg13_lv_pmos, over the square root of the gate area) put on one side, at typ on the schematic with the cell of 36 um single fingers (bench mismatch with ``--samples 0``, one run for each row). The four cells' pairs and mirrors add as four independent offsets. The table of the cell now built is the G5 entry of the stack section.

  .. list-table::
     :header-rows: 1

     * - Pair
       - Area a side (um2)
       - -30 C (C)
       - 125 C (C)
     * - cell pair, unit against K side, four cells
       - 144 and 1152
       - 0.25
       - 0.42
     * - cell NMOS mirror, four cells
       - 140
       - 0.37
       - 0.64
     * - OTA input pair
       - 160
       - 0.16
       - 0.27
     * - OTA NMOS mirror
       - 50
       - 0.28
       - 0.48
     * - copy
       - 320
       - 0.34
       - 0.57
     * - root sum of squares
       -
       - 0.65
       - 1.10

  The bias units of the tails barely matter, because a cell's voltage does not depend on its current in weak inversion. The 50 fixed-seed samples of the extracted core then gave a 3-sigma spread of 0.77 C at -30 C and 1.30 C at 125 C (bench mismatch at typ). The model bench now computes this table from the kit's coefficients and the devices' own operating points at every corner (system model section). Its current-factor and size terms stay under 0.003 C at 1 sigma, so the rest is the uncertainty of a 3-sigma figure from 50 samples, about 10%. The cell mirror and the OTA mirror are the next terms to grow if the 1.05 C aim is wanted. A longer OTA mirror brings back the pole-zero doublet of the phase margin entry below, and a larger cell mirror widens the stack's hot-end spread.
- **Long converter devices lie outside the model card's range.** The OTA mirror (1 um by 50 um a side), the copy halves (4 um by 40 um) and the cascode bias diode (1 um by 100 um) are longer than the model card's 10 um. We made each a series chain of sections of the same width, at most 10 um long, with the same total length, drawn as one multi-gate device with its inner diffusions left unwired (DRC and LVS clean, 171 devices). On the schematic at typ, slow_cold and fast_hot ICHG moved by -0.03, +0.02 and -0.11%, the phase margin from 70.1, 72.7 and 67.3 to 70.7, 73.2 and 68.5 degrees, the supply shift by under 0.005 C and the frequency by under 0.11% (benches core, loop, supply and osc with a copy of signoff/fratick.toml without the core's layout). But every section takes a mismatch draw of its own, and a chain's drain-end section carries the largest share of its threshold mismatch (41% of a copy chain's), so the 50 locked samples of the extracted core gave -0.96 to 0.97 C at -30 C and -1.66 to 1.62 C at 125 C (mean and 3 sigma, bench mismatch), against -0.71 to 0.83 and -1.41 to 1.20 C with the long devices. mismatch_hot would have failed, so the long devices were put back, and they stand under model_range in signoff/pending, now 20 um by 40 um in two fingers for the copy halves. The PTAT pair left that item with the cell now built. The model's own estimate moved only from 1.22 to 1.25 C at 125 C, so the locked draw also reads high.
- **The converter within the model card's range (J3).** Every converter device is now a finger of at most 10 um by 10 um. Each OTA mirror side is a chain of ten 2 um by 10 um sections (2 um by 100 um in all, four times the area of the 1 um by 50 um device, at the same W/L), drawn as two five-gate devices a side in a cross-coupled quad. Each copy side is a chain of four 80 um by 10 um sections of eight fingers (80 um by 40 um in all, twice the width of before), and the cascode bias diode is a chain of ten 1 um by 10 um sections. The extra area goes where the drain-end share of a chain sits. The model's estimate at typ (the contribution table of the G5 entry, bench model) gives the OTA mirror 0.097 C and the copy 0.132 C at 125 C at 1 sigma, against 0.185 and 0.153 C with the long devices, and 1.12 C at 3 sigma in all against 1.24 C. The wider mirror moves its pole-zero doublet below the loop's crossover, so the unity gain falls to 61 to 88 kHz and the phase margin rises to 87 to 89 degrees (next entry). ``make range`` reads 524 fingers in netlist/ and in the extracted core, none outside the range, and the list of known misses is empty. The locked draw is in the G5 entry of the stack section.
- **Loop gain of 20.5 dB at slow process and 125 C (G3, K2).** The loop bench read 20.5 dB at 10 Hz at slow_cold with ``--at temp=125`` (10.5 dB with the cell of 36 um single fingers), against 34.3 dB at typ and 40.1 dB at fast_hot at 125 C and 51 to 53 dB at -30 C. The operating points showed the OTA's output device (xinn) with 0.12 V of drain room and a gm/gds of 26 there. Its source sits one pair Vsg above VP and its drain one pass-device Vgs above TOP, so its Vds is the pair's Vsg less the pass device's Vgs, which the pedestal does not move. A second method confirmed the reading. bench loop_step closes the loop, steps 40 nA into TOP at 250 us and compares the shift of V(TOP) - VP with that of a copy of the output stage whose gate is held from just before the step. The ratio of the two, less one, is the loop gain at DC times 1/(1 - Rped/(R + Rped)), about 4.6 dB above the broken loop's figure, because the pedestal's path through the stack to INP is positive feedback that the broken loop includes. On the circuit before the fix (same bench on the netlists of that time) the closed loop moved 298 uV against 6.99 mV open at slow_cold and 125 C, 27 dB, against 20.5 + 4.6 dB from the broken loop. At typ and fast_hot at 125 C and at -30 C the two methods agreed within 1.5 dB. So the circuit was at fault, not the bench. The pass device went from 10 um to 80 um wide in eight fingers, which lowers its Vgs by about 90 mV at 125 C, and the wider copy of the J3 entry gives the pass device 43 mV more drain room. Both methods at -30 and 125 C at every corner (benches loop and loop_step on the schematic, 40 nA step, settling to 2% of the step off ICHG):

  .. list-table::
     :header-rows: 1

     * - Corner, temperature
       - Phase margin (deg)
       - Unity gain (kHz)
       - Loop gain at 10 Hz (dB)
       - Step, closed and open shift (uV, mV)
       - Step overshoot (%)
       - Step settling (us)
       - V(TOP) short of VP (%)
     * - typ, -30 C
       - 87.7
       - 77.7
       - 55.5
       - 6.3, 6.19
       - 0
       - 26.5
       - -0.021
     * - typ, 125 C
       - 88.4
       - 74.0
       - 45.2
       - 16.7, 6.19
       - 0
       - 26.4
       - 0.055
     * - slow_cold, -30 C
       - 87.3
       - 67.5
       - 54.9
       - 7.8, 6.75
       - 0
       - 28.0
       - -0.020
     * - slow_cold, 125 C
       - 88.2
       - 60.8
       - 42.9
       - 25.6, 6.58
       - 0
       - 27.9
       - 0.076
     * - fast_hot, -30 C
       - 88.2
       - 88.1
       - 55.3
       - under 0.1, 6.89
       - 0
       - 25.1
       - -0.038
     * - fast_hot, 125 C
       - 89.4
       - 88.2
       - 45.2
       - -5.7, 10.58
       - 0
       - 24.8
       - -0.001

  At fast_hot the closed-loop shift is a few microvolts either way, smaller than the broken loop's 45 dB predicts (34 uV at 125 C), so the step gives no gain figure there. The project rows loop_phase_margin_ends (at least 60 degrees) and loop_gain_ends (at least 40 dB) hold the broken loop at -30 and 125 C at every corner. At ss, 1.08 V and 125 C with bcs passives the loop gain is 42.7 dB and the phase margin 89.5 degrees (cross_slow_hot_low in ``make crossings``).
- **The OTA tail stays short of room at slow process, 1.08 V and 125 C (K2).** The OTA tail, the pair and VP share VDD, and a device's room is judged as for the stack (Vds less its overdrive and 4 kT/q). With the design above the margins in mV, with V(TOP)'s shortfall from VP, are (bench stack on the schematic, slow_cold and fast_hot with ``--at temp=-30,125 --at vdd=1.08``, and cross_slow_hot_low):

  .. list-table::
     :header-rows: 1

     * - Case
       - OTA tail
       - OTA pair
       - Pass
       - Copy
       - V(TOP) short of VP (%)
     * - ss, 1.08 V, -30 C
       - 155
       - 80
       - 203
       - 75
       - -0.017
     * - ss, 1.08 V, 125 C
       - -53
       - 72
       - -20
       - 91
       - 0.080
     * - ss, 1.08 V, 125 C, bcs passives
       - -83
       - 69
       - -37
       - 104
       - 0.066
     * - ff, 1.08 V, -30 C
       - 227
       - 130
       - 290
       - 98
       - -0.032
     * - ff, 1.08 V, 125 C
       - 10
       - 85
       - 67
       - 30
       - 0.020

  The pair's output device now has its room, which is what the loop gain needed. The tail and the pass device do not, and four attempts each broke another figure (benches loop and stack at slow_cold with ``--at temp=125``, one run each):

  - A tail of one bias unit instead of two lowers the pair's Vsg and gave the tail 23 mV more, but the pair's output device lost the same, the loop gain fell to 38.7 dB and the static error rose to 0.17%.
  - A pair of four 10 um fingers a side did the same (tail -28 mV, loop gain 38.3 dB).
  - A pedestal resistor 20% smaller lowers VP at 125 C, but the stack's margin at -30 C fell one for one with PED, to -10 mV at fast_hot.
  - A pedestal of rhigh, whose negative temperature coefficient keeps PED nearly flat, took the stack's own margin at 125 C to -81 mV at fast_hot, since the bottom cell needs a PED that rises with temperature.

  The tail's shortfall costs common-mode rejection only, and the rows that depend on it (loop gain, static error inside the tempco runs) are met, so converter_margin_hot_low stays in signoff/pending with these figures.
- **Copy cascode left saturation near VREF at fast 125 C and 1.08 V.** With the copy at 8 um by 40 um and its cascode bias at 1 um by 160 um, the copy took 0.51 V at fast_hot and the cascode had no room left once the ramp neared 0.6 V. The ramp slowed by 2.3% between 0.1 and 0.5 V (bench osc in crossings/crossings.toml at cross_fast_hot_low). The cascode bias diode is now 1 um by 100 um. The ramp then slows by 0.63% at that crossing against 0.56% at fast_hot, and OUT is 0.28% slower at 1.08 V than at 1.32 V at fast 125 C.
- **The ramp slows near VREF at fast_hot.** The ramp's slope falls by 0.56% between 0.1 and 0.5 V at fast_hot, by 0.22% at typ and by 0.02% at slow_cold (bench osc, slopes read from the capacitor waveforms). It is not the current: the core's ICHG moves by only 0.06% between 0.1 and 0.5 V at 125 C at every corner (bench core with the capacitor node held at either voltage). It is the comparator input gate's capacitance, which grows as the ramp nears VREF and the input device leaves weak inversion, earlier where the threshold is low. The period depends only on the charge taken to reach VREF, and that charge is 0.22% above the linear ramp at fast_hot, 0.11% at typ and 0.04% at slow_cold. We estimate the part that process moves at one temperature at about 0.1% at 125 C, or 0.4 C of the error budget, from these three figures. The whole-circuit tempco runs include it, and we kept it.
- **The converter's static error grows at 125 C.** V(TOP) falls short of VP by 0.03% at 27 C at every corner, and at 125 C by 0.18% at typ, 0.55% at slow_cold's process and supply and 0.15% at fast_hot (bench core on the schematic with ``--at temp=27,125``, V(TOP) against VP). The typical part is in the fixed correction. The 0.37% that slow process adds at 125 C is in the tempco runs, where it partly cancels the stack's own rise at slow_cold. The loop bench reads a loop gain of only 10.5 dB at 10 Hz at slow_cold with ``--at temp=125``, against 40 to 44 dB at typ and fast_hot. With the wider copy of the K2 entry the static error at ss, 1.08 V and 125 C is 0.27% (bench stack). The cause was the OTA output device's room, and the static error there is now 0.08% (G3 entry above).
- **Loop gain read -3.7 at DC.** Breaking the loop only at the OTA's feedback input left a second path closed, from R through the pedestal and the stack to the other OTA input. We break the loop at the OTA output (the pass gate) instead, where both paths pass, with Middlebrook's double injection (bench loop).
- **Copy output resistance of 260 V at fast_hot.** The copy devices sat at 4 to 5 kT/q of drain-source voltage and the wide cascode's drain leakage at 125 C moved with the ICHG voltage. The copy devices were widened, the cascode narrowed to 4 um and its bias diode made 1 um by 80 um.
- **OTA systematic offset of about -1 mV.** The NMOS mirror's drains sat at unequal voltages and its Early voltage was only about 7 V even at 80 um. The mirror is now cascoded.
- **Internal net shorted to a port.** An internal net ``out`` joined the port ``OUT`` because ngspice names are not case-sensitive. Renamed.
- **Phase margin of 59 degrees.** A pole-zero doublet of the OTA mirror near 50 kHz ate the margin with 0.5 pF. The mirror was shortened to 50 um, the pair widened to 20 um by 8 um and the compensation raised to 0.9 pF (bench loop, 66 to 72 degrees over the three corners).
- **Phase margin of 58.0 degrees at fast_hot with the new stack.** With the cell of the stack section the OTA loop's unity-gain frequency rose from 114 to 179 kHz at typ and the margin fell to 60.7, 64.0 and 58.0 degrees at typ, slow_cold and fast_hot (bench loop, in the first full run of this cell). Neither the wider copy nor the new resistor ratio moved it (177.7 and 168.1 kHz at typ with each put back), and holding PED at AC ground brought it only to 147 kHz. The rest comes through VP, the top cell's output, whose loop crosses over near the OTA's own unity gain. The compensation went from 0.9 to 1.2 pF (28 um square), which gives 72.2, 75.5 and 67.7 degrees at unity gains of 148, 124 and 175 kHz (bench loop in CI).

Comparator, oscillator and buffer
---------------------------------

- **A single long reset switch leaks too much at 125 C.** At 0.6 V on the drain and fast_hot, one 0.15 um wide lv NMOS off leaks 1.55 nA at 0.13 um, 10.2 nA at 0.3 um, 15.8 nA at 1 um and 7.6 nA at 4 um: a longer device leaks more, not less, over this range. At typ the same devices leak 3.0, 16.1, 44.0 and 37.3 pA. The reset switch is a string of sixteen minimum devices, which leaks 66.6 pA at fast_hot and 0.89 pA at typ (bench reset_length).
- **Oscillator locked up when VREF came after VDD.** The first latch drove capacitor A's switches from one NOR output and B's from the other. With VREF at 0 V both comparators stay high, both NOR outputs go low and both capacitors charge to VDD, where they stay once VREF arrives. Both capacitors' switches now hang on Q and its inverse, so one capacitor is always held in reset (bench late_vref, project row startup_late_reference).
- **The leakage bench let one leak cancel another.** It held the charging capacitor with its own steering switch off, so ICHG had no path, the steering switch leaked inward and the reset switch outward. The bench now holds the operating state of one half period (A's steering switch on, B at 0 V with its steering switch off) and adds the magnitudes of the off reset and off steering leakages. At typ: reset 10.9 pA, steering 16.4 pA, 0.0101% of ICHG (bench leakage).
- **Whole-circuit transients stopped with "timestep too small" at a random comparator edge.** About one edge in thirty failed at typ, in the block bench and in every whole-circuit bench, always while a comparator's first stage passed through balance and its gain node fell. The step had grown to its 20 ns limit on the slow ramp, and the latch and comparator nodes, which hold about 1e-16 C, were invisible to the step control at the default charge tolerance of 1e-14 C, so an edge landed inside one step and Newton never recovered. Raising itl4, gmin or xmu, maxord = 2, a decoupling capacitor on VDD, small capacitors on the reset string, a smaller cross pair in the comparator, trapezoidal integration (which also put a 2 ns glitch on Q) and rshunt did not help; 20 fF on the comparator gain node did, but tripled the dead time to 0.46%. The fix is chgtol = 1e-16 in the simulator options: 16 of 16 block runs (bench osc_block, 300 us, VREF stepped by 0.1 mV) finished, against 4 failures in 10 before, and so did 8 of 8 whole-circuit runs (bench osc, 600 us, with rshunt = 1e12 still set), for about 1.2 times the run time. rshunt was then dropped, since the block runs did not need it.
- **Idle comparator (G2, H1, K4).** Both comparator tails ran all the time, about 0.74 uA each at typ, while the comparator on the capacitor in reset has nothing to decide for a whole half period. Each comparator now has an enable (EN). A switch in series with the tail's drain (xswitch, 0.3 by 0.13 um) opens the tail. The tail's gate stays on NB, so that NB, which also biases the converter's cascode, is not stepped every half period. At the same time three minimum PMOS holds pull left, right and stage to VDD, so that the comparator's own output inverter gives OUT low and no node floats. The holds turn on at EN below VDD minus a PMOS threshold, before the switch opens at an NMOS threshold. Comparator A is stopped by qlatch and B by Q, the NOR output that completes the latch's hold after that comparator's own trip, and only once the comparator's own output has fallen again after its capacitor's reset (a NAND of that NOR output and the inverted comparator output, xena and xenb). A comparator therefore never loses its tail while tripped, and the holds never fight a high output. The comparator that wakes has its capacitor at 0 V, so it wakes with OUT low. The tail switch drops 5.2 mV at ss, -30 C and 1.08 V, where the tail device keeps 254 mV of Vds against a saturation voltage of 95 mV (operating point with both inputs at VREF). The bench comparator_idle runs the oscillator on ideal bias lines and reads A's supply current from a copy of A fed with A's ramp and enable on a metered supply. The pulse at a latch input now lasts until the capacitor is reset below VREF, as it did before the enables. At fast_hot that takes about a nanosecond, because the capacitor is only millivolts above VREF when its comparator trips, so the pulse stays above half of VDD for 0.71 ns, and the latch still flips on every one (waveforms of bench comparator_idle read over five half periods).

  .. list-table::
     :header-rows: 1

     * - Figure
       - typ
       - slow_cold
       - fast_hot
       - Bench
     * - Least pulse at the latch inputs (ns)
       - 1.21
       - 23.2
       - 0.71
       - comparator_idle
     * - Idle comparator's output, highest level while idle (mV)
       - 2.5
       - 2.3
       - 5.1
       - comparator_idle
     * - Idle comparator's mean supply current (nA)
       - 0.31
       - 0.31
       - 5.5
       - comparator_idle
     * - Running comparator's mean supply current (uA)
       - 0.74
       - 0.55
       - 1.11
       - comparator_idle
     * - Supply power (uW), before and after
       - 4.63, 3.77
       - 2.36 (after only)
       - 8.38, 6.76
       - osc
     * - Frequency (kHz), before and after
       - 30.000, 29.973
       - 20.24, 20.228
       - 49.398, 49.501
       - osc
     * - Dead time (% of period), before and after
       - 0.278, 0.319
       - 0.252, 0.284
       - 0.295, 0.371
       - osc
     * - Start-up with VREF 200 us late (us), before and after
       - 64.3, 64.0
       - 98.1, 97.9
       - 30.5, 50.4
       - late_vref

  The before figures at typ and fast_hot for osc are runs of the unchanged netlist, and the other before figures are those of the last CI run. All after figures are runs with the extracted core of the converter within range. The comparator's delay grew by about 6.5 ns at typ and 7.5 ns at fast_hot, mostly from the longer output PMOS (next entry) and the holds' drains on left, right and stage, and the dead time with it. The whole-circuit figures of the CI run are in the README.
- **The idle comparator leaked 30 nA at fast_hot.** With stage held at VDD, xsink (0.3 by 0.5 um, gate on the mirror node at 4 mV) had the whole supply across it and leaked 21 nA, and the output PMOS, 0.3 by 0.13 um and off, leaked 5.4 nA. A running comparator below its trip level holds these devices in the same state. A switch on EN between stage and xsink's drain (xsinkswitch) stacks xsink off while idle, and xoutp is now 0.3 by 0.3 um, which leaks 1.07 nA off at ff, 125 C and 1.32 V against 5.39 nA at 0.13 um. The idle current went from 30.4 to 11.1 and then 5.9 nA (bench comparator_idle at fast_hot). The drain-side switch does not degenerate xsink, so the mirror stays matched.
- **Sub-nanosecond times from meas.** In a control block ngspice's meas hands back its result with seven significant digits, so a time near 280 us is kept to 0.1 ns. A pulse width taken as the difference of two such times read 0.8 ns exactly, and a window started at a rounded fall time took in a point of the pulse. The bench reads each width with one trig and targ measure, and starts its windows 1 to 2 ns after a rounded edge.
- **Late VREF at fast_hot: the oscillator ran at several MHz until VREF arrived.** In the first cut each comparator was stopped by its latch output alone. The late_vref bench at fast_hot did not finish within signoff's 30 minutes, while typ and slow_cold gave 50.8 and 73.1 us. With VREF at 0 V a capacitor's ramp is above VREF at once, so a comparator trips as soon as it wakes, the trip stops it and wakes the other, which trips at once too. A block run at fast_hot with VREF held at 0 V for 40 us gave 86 rising edges of Q every 10 us, with both capacitors swinging only 13 to 17 mV. Before the enables, the comparator on the reset capacitor stayed high (at 0 V on both inputs xsink's leakage pulls stage low), and the latch sat with both NOR outputs low until VREF came. A pull-up of one PB unit on stage, which makes the trip need the ramp near an NMOS threshold, raised the dead time at typ from 0.317 to 0.404% and was not kept. The enable now also waits for the comparator's own output to fall (previous entry), so the comparator on the reset capacitor stays on and high while VREF is missing, and both NOR outputs go low as before. The late_vref run at fast_hot then gives OUT no edge before VREF and five edges during the first microsecond of VREF's 10 us ramp, while it is under 80 mV, and regular periods from 210.4 us (50.4 us to within 1%).

Whole circuit
-------------

- **Temperature error of 7.1 C at slow_cold and -13.4 C at fast_hot**, both at 125 C, against 1.2 C at typ (bench tempco, correction fitted at typ). The oscillator was not the cause. The core alone gave ICHG(125 C)/ICHG(27 C) of 1.368 at slow_cold, 1.343 at typ and 1.293 at fast_hot, while ICHG(-30 C)/ICHG(27 C) agreed within 0.1% (bench mismatch, sample 0, at each corner). The cause was the stack's hot end (first entry of the stack section). After that fix the error is -0.38 C at slow_cold and -1.52 C at fast_hot, both at 125 C (bench tempco on the extracted core, in CI, with the correction below).
- **The hot-end error at fast_hot stayed with the cell of 36 um single fingers.** temp_error stayed -0.17, -0.55 and -1.69 C at typ, slow_cold and fast_hot (bench tempco on the extracted core), against the 1.4 C limit with 1.0 C as the aim. The three cells tried for it (leakage balance on wide fingers, and two cells within the model's range) are in the stack section: the first leans on the model's extrapolation, the second reached 0.71 C on the schematic but 3.5 C of mismatch at 3 sigma, and the third missed the stack voltage floor. The cell now built closed it (next entry).
- **The error with the cell within the model card's range.** temp_error is -0.25, -0.79 and +0.24 C at typ, slow_cold and fast_hot (bench tempco on the extracted core in CI, with the correction refitted by ``make correction``), against -0.17, -0.55 and -1.69 C with the cell of 36 um single fingers. The worst point moved from fast 125 C to slow 125 C (-0.79 C), and the largest error at -30 C is +0.24 C at fast_hot. The model's record in 5 C steps gives at most -0.20, -0.68 and +0.37 C (bench model). Both are within the 1.4 C that the stack's work aimed for and the 1.0 C goal. With the converter within range, the idle comparator off and the correction refitted, temp_error is -0.30, -0.54 and +0.28 C, and the model's record at most -0.25, -0.49 and +0.66 C (CI run of the README).
- **Supply shift grew from -0.06 C to -0.30 C at 27 C** (bench supply, in CI) once the cascode bias diode was shortened to 100 um, because the copy's cascode has less drain voltage at 1.08 V. It stays within the 1.0 C limit.
- **A quadratic correction left -0.87 C at 85 C at typ.** Once the stack was fixed, f(T)/f(27 C) lies above the PTAT line at -30 C (+0.35%) and at 125 C (+0.75%) and below it at 85 C (-0.11%), a shape that two coefficients in f/f(27 C) cannot follow. The fixed correction now has three, fitted at typ by ``make correction``, so it was exact at the four check temperatures at typ. Between them the error was not measured on transistors. The correction is now fitted to the model's record in 5 C steps (system model section). The core's ICHG correction for the mismatch rows keeps two coefficients, since that bench has two temperatures besides 27 C.
- **One runt pulse on OUT when VREF arrives late at fast_hot.** In the late_vref run of the CI at fast_hot, OUT rises at 200.23 us, with VREF still near 14 mV, and again 0.27 us later. Regular periods of 21.09 us follow. While VREF is that low, the comparator on the capacitor in reset sits at its offset, and the latch toggles once before it settles. OUT stays low for the whole 200 us before VREF arrives, and the typ and slow_cold runs show no runt. The runt falls inside the start-up time that the row startup_late_reference measures (42.1 us). A PMIC that counts from the end of start-up never sees it. Not changed.
- **Mismatch at 125 C reached 1.95 C at 3 sigma** (bench mismatch, 50 samples at typ), against 1.5 C, while -30 C gave 1.16 C. The copy was the largest term (contribution table in the converter section). With the cell of 36 um single fingers it then gave -1.41 to 1.20 C at 125 C and -0.71 to 0.83 C at -30 C on the extracted core (mean and 3 sigma, bench mismatch), and the cell now built gives -1.19 to 1.15 C and -0.75 to 0.74 C (G5 entry of the stack section).

System model
------------

The model (model/system.py) gives OUT against temperature as

.. code-block:: text

   VP(T)   = N eta(T) (k/q) T ln K s(T)
   ICHG(T) = copy(T) (VP(T) + offset(T)) / R(T)
   f(T)    = ICHG / (2 (C(T) swing(T) + ICHG delay(T)))

with N = 4 and the drawn K = 8. The model bench (model/bench.py, bench model) runs the blocks at the corner through the header and cells that signoff hands it, at -30, 0, 27, 55, 85 and 125 C: the extracted core with its ramp node held at 0.3 V (ICHG, VP, PED and the bias unit), the pair device at the cell's branch current (eta), the converter's R and pedestal resistor at their working voltages, and the oscillator and buffer fed with that ICHG and bias unit (ramp capacitance, swing from the start of a half period to the trip, comparator and latch delay). The pedestal current gives the current in R, so the copy ratio and the OTA's offset need no inner net of the extracted converter. Each figure is interpolated between the six temperatures by a natural cubic spline. The bench then runs the whole circuit at the row's temperature and prints the difference (error_pct), the error after the fixed correction and trim in 5 C steps (record_error_c), the mismatch estimate and the resolution.

- **The analytic stack misses the cell's own shape over temperature.** With VP = N eta(T) (k/q) T ln K alone, the model agreed with the stack within 0.01% at 27 C but gave 0.53% less ICHG at -30 C and 0.85% more at 125 C than the extracted core at typ. In the cell the unit device's drain sits on MID instead of its gate, and at 125 C the pair devices leak to their wells, neither of which the lone pair device sees. The model now takes the shape s(T) of the core's stack voltage against the analytic one, normalised to 1 at 27 C, and keeps eta and K for the size. The model then agrees with the tempco frequencies of the transistor run within 0.03% at -30, 27, 85 and 125 C at typ. Because the size still comes from the pair device and the drawn K, a cell with the wrong K still disagrees with the model at 27 C, which is what the planted fault k_finger_left_out relies on (6.5% at typ).
- **Quadratic fits of the block figures left 0.1 to 0.2%.** Second-order polynomials through the six temperatures missed eta by up to 0.2% and the OTA offset by 15% of its largest value (-0.66 mV at 125 C). Splines hold every simulated value.
- **The eta bench could not run.** ``signoff sim`` refuses a deck that never uses the corner's supply, and that bench has none. The model's pair deck (model/decks/eta.sp) replaced it, at the cell's own branch current at each temperature instead of a fixed 200 nA. The bench and its entry are removed.
- **The sensitivity deck named the cell's K devices.** Under the planted fault with seven K devices, the probe of the eighth would stop the model bench, and a crash is no catch. The model now rewrites the deck's lists of the cell's pair and mirror devices from the cell's netlist before each run.
- **Fixed correction from the model.** The correction is now a least-squares cubic fitted to the model's frequencies in 5 C steps at typ (``make correction``), instead of an exact fit through the four transistor points. It leaves 0.13 C at most on the model's typ record. On the transistors its worst error moves from 0 to -0.18 C at typ, from -0.38 to -0.55 C at slow_cold and from -1.52 to -1.69 C at fast_hot (bench tempco). The core's current correction for the mismatch rows still comes from the mismatch bench at typ, because the rows judge the core's own ICHG.
- **Noise.** The noise deck (model/decks/noise.sp) runs .noise on the extracted core with ICHG into a 0 V source read by a 1 MV/A CCVS, from the transient's PB and NB as a nodeset. Two ngspice traps were met. ``tf`` crashes ngspice 45 when the deck holds a .nodeset, so the output resistance is read from the noise run itself (input noise over output noise with the held node's source as input). ngspice floors the noise gain at 1e-10, so a 1 V/A sense would read 10 GOhm instead of 134 GOhm at typ. The kit's rppd resistors make noise in that run: R gives 4kT/R within 2% at 1 kHz and 6% of the current noise there, and the copy mirror's flicker noise dominates below the 250 Hz corner. Averaged over the 1 ms count, and with the 10 MHz clock's quantisation at both ends of the counted periods, the resolution is 0.021 C rms at typ. Noise below 100 Hz, ten gates, is counted as drift and left out of that figure. From 0.1 Hz it would read 0.033 C.
- **Analytic slope against the stack.** At typ, eta at 27 C is 1.2452 and N eta (k/q) ln K gives 893 uV/K, while the extracted stack rises by 918 uV/K at 27 C, 2.85% more (bench model at typ, in CI). eta itself rises from 1.231 at -30 C to 1.294 at 125 C, which alone adds T (deta/dT) / eta, 7.0% at 27 C, and the cell's own shape s(T) takes back 3.8%. With the cell of 36 um single fingers eta was 1.2855 and the stack rose 4.3% faster than the analytic slope.

Crossings
---------

``make crossings`` runs the block benches at the crossings of the specification's ranges, which CI does not run (crossings/crossings.toml): slow and cold at 1.32 V, fast and hot at 1.08 V, slow MOS with fast passives at 125 C and the reverse at -30 C, slow and hot at 1.08 V, and sf and fs at 125 C, each at 1.2 V where the supply is not named, and then the lone-cell bench at every process and both supply ends. The stack rows are judged there too, although stack_voltage binds at typ and stack_headroom at slow_cold only. The last run took 10 minutes, beside other runs. The rows stack_margin_ends and loop_gain_ends are judged at -30 and 125 C whatever the crossing's own temperature, and the table gives their least value.

.. list-table::
   :header-rows: 1

   * - Crossing
     - loop_stability (deg)
     - loop_gain_ends (dB)
     - bias_startup (us)
     - switch_leakage at 125 C (%)
     - stack_margin_ends (mV)
     - Stack slope at 125 C (%)
   * - ss, -30 C, 1.32 V, wcs passives
     - 87.1
     - 45.9 at 125 C
     - 49.5
     - 0.0079
     - 22.5 at -30 C
     - +2.86
   * - ff, 125 C, 1.08 V, bcs passives
     - 89.2
     - 43.5 at 125 C
     - 36.1
     - 0.027
     - 8.9 at 125 C
     - +2.58
   * - ss MOS, bcs passives, 125 C
     - 89.1
     - 45.4 at 125 C
     - 43.9
     - 0.0054
     - 10.6 at 125 C
     - +2.70
   * - ff MOS, wcs passives, -30 C
     - 87.7
     - 43.8 at 125 C
     - 48.5
     - 0.035
     - -5.7 at 125 C
     - +2.60
   * - ss, 125 C, 1.08 V, bcs passives
     - 89.5
     - 42.7 at 125 C
     - 43.9
     - 0.0044
     - 14.4 at 125 C
     - +2.71
   * - sf, 125 C, 1.2 V
     - 88.1
     - 42.6 at 125 C
     - 44.5
     - 0.0077
     - 18.0 at 125 C
     - +2.66
   * - fs, 125 C, 1.2 V
     - 88.7
     - 46.1 at 125 C
     - 44.1
     - 0.015
     - 15.9 at 125 C
     - +2.80

Every block works at every crossing, and the lone-cell loop rows hold at every process and supply end (cell_phase_margin 71.5 to 71.8 degrees, cell_loop_gain 33.1 to 35.2 dB). One figure misses:

- stack_margin_ends misses by 5.7 mV at 125 C with ff MOS and wcs passives, on the top cell's lift sink (x4.xmk2a), whose drain sits on the mirror gate G, low at fast 125 C. At the locked corners the row is met (least 7.9 mV at fast_hot). Sink sections of 10 um over 6 um instead of 8 um over 8 um gave +1.1 mV there and 7.2 mV at fast_hot (bench stack, one run each), too little to keep, and the change was not made. With the cell of 36 um single fingers this row missed by 33.8 and 34.6 mV on the fast crossings.

The first run of the whole-circuit osc bench at the fast and hot crossing (ff, 125 C, 1.08 V), with the cell of 36 um single fingers, found the copy cascode out of saturation near VREF, which is fixed (converter section). The osc bench there gave 48.84 kHz against 48.97 kHz at fast_hot, and 20.08 kHz at ss, -30 C and 1.32 V against 20.04 kHz at slow_cold. The whole-circuit benches were not run at the crossings with the cell now built.

Layout
------

The core (bias with start-up, PTAT stack, converter) is drawn by layout/core.py from the kit's device cells, 331.4 um by 356.7 um. Each PTAT cell is 283.7 um by 52.2 um: the pair row (a dummy, four K devices, XMA, four K devices, a dummy, each in four 9 um fingers) between the mirror and sink row below and the tail and shift-source row above, with the shift and lift resistors to its right under XCC and XCD, and XCO over the rows, where its bottom plate on VSS screens them from OUT. ``signoff run signoff/core.toml`` passes DRC and LVS (126 devices after netgen merges parallel ones), and every bench that holds the core whole simulates its extracted netlist. The stack and loop benches stay on the schematic, because the first reads device operating points by name and the second opens the loop inside the converter. layout/rule_check.py measures LU.b and the wide-metal spacing rules on the same GDS.

- **Pair devices out of reach of their well ties.** Well ties along the top of the 36 um pair row of single fingers left the far ends of the devices more than 20 um from a tie (LU.a). Every gap in the row then held a 1 um tie column, so each device kept identical neighbours. The pair in 9 um fingers has its TAIL tie rail along the row, within 10 um of every part of each device, so the columns are no longer drawn. The two halves of the OTA quad are split by a VDD tie rail for the same reason.
- **CI ran 2129 s with the PTAT cell within the model's range, over the 30-minute aim.** The cell's four fingers a pair device, its shift and lift units and its two capacitors made every whole-circuit run longer, and the benches ran longer than their figures need: the settled frequency is the mean of the last four periods, and in the full run it moved by under 0.2 ppm after 350 us at typ, slow_cold and fast_hot at every temperature and supply (read from each run's waveform, cut at 300 to 500 us). osc, supply and tempco now run 450 us instead of 600, 600 and 700 us, startup 800 us instead of 1.2 ms and the late-reference start 1 ms, each still reading a start-up of about 560 us, beyond the 500 us limit. The waveforms of the full run, cut at the new lengths and read again by each bench's post-processing, gave the same figures to the digits that the README and the datasheet show (the largest changes: dead time 0.294634 against 0.294706% at fast_hot and power 4.63094 against 4.63141 uW at typ, since both are read over the last four periods, which now fall earlier), and the model bench runs its whole-circuit oscillation beside its block runs. The clean clone's ``.ci/run`` then took 1514 s (CI run time below).
- **A planted fault's layout build failed at random.** signoff builds the two circuit faults' layouts side by side, and the kit's PCell library writes and then deletes a fixed file name (bondpad_code_pre.py) in the temporary folder while it loads, so one build read a file the other had just removed, and the fault counted as an error. The layout rule now gives each KLayout run a temporary folder of its own (TMPDIR), and two builds at once both pass.
- **LVS passed a single 36 um finger against an ng = 4 schematic.** LVS compares summed widths, so only the extracted netlist shows each finger as drawn. ``make range`` extracts the core and reads every MOS finger there and in netlist/ against the model card's range, and fails on any that the list of known misses (layout/model_range_misses.txt, the converter's long devices) does not hold, or on a listed miss no longer found.
- **The open start-up fault must reach the extracted core.** Its patch changes the bias netlist and layout/core.py alike, and the fault's build redraws the GDS, so that bias_startup fails at slow_cold on the extracted netlist.

The whole macro is drawn by layout/fratick.py, 350.5 um by 463.9 um. One KLayout run draws the core, the oscillator (layout/oscillator.py, 143.8 um by 66.2 um) and the buffer (layout/buffer.py, 15.1 um by 14.1 um) with the framework in layout/draw.py, places them and draws the wires between them, and writes each block's GDS beside the macro's. The oscillator sits under the core and the buffer beside it, so that the latch, its inverter, the enable gates and the buffer, the only fast edges, are 60 um or more below the core, with a ring of substrate ties 3 um outside the core between them. The core's VDD and VSS trunks go on down as 3 um Metal4 lanes at the left edge, which end as the VDD and VSS pins. The oscillator and the buffer reach those lanes on Metal3 runs of their own along the lower edge, so the buffer's 1 pF edge currents meet the core's supply only at the pins. ICHG, PB and NB leave the core's spine on its own trunks and reach the oscillator's upper edge by Metal4 jogs. In the oscillator the two capacitors, the comparators, the steering switches and the reset strings are mirror images about one axis, with the latch and the enable gates on the axis at the bottom, and the extracted top plates carry 30.5 and 30.0 fF of wiring. ``signoff run signoff/macro.toml`` passes DRC, LVS (against netlist/fratick.spice), extraction and the check of the LEF abstract that layout/lef.py writes from the GDS, and the macro's own row (macro_frequency, a 280 us run at each corner). Every whole-circuit bench of signoff/fratick.toml simulates the extracted macro, and the oscillator's block benches and the model the extracted oscillator and buffer. ``make range`` finds all 1066 fingers of the netlists and extracted layouts within the model card's range.

The table compares the whole circuit on its schematics, with no wire loads (``signoff sim signoff/fratick.toml osc tempco supply --schematic`` at the three corners, the temperature error read again with the correction now committed), with the extracted macro (the CI run of 6621e94). Both columns' dead times are read with the settled VREF as the trip level (entry below).

.. list-table::
   :header-rows: 1

   * - Figure
     - typ, schematic
     - typ, extracted
     - slow_cold, schematic
     - slow_cold, extracted
     - fast_hot, schematic
     - fast_hot, extracted
   * - Frequency (kHz)
     - 29.966
     - 29.797
     - 20.227
     - 20.117
     - 49.467
     - 49.175
   * - Dead time (% of period)
     - 0.323
     - 0.384
     - 0.288
     - 0.348
     - 0.375
     - 0.453
   * - Supply power (uW)
     - 3.772
     - 3.781
     - 2.362
     - 2.367
     - 6.755
     - 6.789
   * - Temperature error after correction and trim (C)
     - -0.25
     - -0.30
     - -0.50
     - -0.53
     - +0.31
     - +0.29
   * - Supply shift at 27 C (C)
     - -0.34
     - -0.35
     - -0.37
     - -0.39
     - -0.34
     - -0.33

- The frequency falls by 0.56, 0.54 and 0.59%. Each capacitor's top plate carries 30 fF of wiring (its landing, the trunk to the comparator's input and the switches' drains), 0.54% of 5.6 pF, and the longer comparator delay (next line) takes another 0.06%. With the top plates' coupling to nets other than VSS set to zero in the extracted netlist, the frequency at typ rose by 0.18% (bench osc, one run). The one-point trim removes the shift.
- The dead time rises from 0.32 to 0.38% at typ and from 0.38 to 0.45% at fast_hot, because the comparator's delay grows from 54 to 64 ns and from 38 to 46 ns with the wiring left on its inner nodes. The extracted oscillator alone gave 63.7 and 49.8 ns (bench osc_block, next entry).
- The power rises by 0.24, 0.19 and 0.50%. The latch, enable and comparator output nets carry 138 fF of wiring (Q alone 34 fF), charged and discharged once a period, which accounts for 6 of the 9 nW at typ. The rest was not broken down.
- The temperature error and the supply shift move by 0.05 C or less.

- **The extracted comparator was three times slower than its schematic.** The first drawing put the comparator's inner nets on trunks at the cell's outer edge, with Metal2 tracks along the whole row, and left, right, stage and mirror each carried 12 to 14 fF of wiring. The comparator delay was 149 ns instead of 53 ns at typ and the dead time 0.87% (bench osc_block on the extracted oscillator), and 119 ns and 1.11% at fast_hot. Scaling those four nets' wiring by 0.25 in the extracted netlist gave 80 ns, and removing it 50 ns. The comparator is now drawn by hand, 22.5 um by 26.6 um against 66.6 um by 25.7 um: the tail bank at the bottom, the input pair above it as a quad (A B over B A, with dummies) and the six loads and copies as one PMOS row over the quad's drains, each inner net on a few microns of Metal1 (0.7 to 1.9 fF). osc_block then gave 63.7 and 49.8 ns, 0.374 and 0.469%.
- **The dead time read too short on the extracted macro.** The osc bench's post-processing took, for each latch edge, the last crossing of a ramp through the instantaneous VREF before it. When the comparator flips, its input pair kicks VREF, which the bench feeds through 10 kOhm. On the extracted macro the kick lifts VREF over the ramp for a few nanoseconds just before the latch edge, so the ramp crosses VREF a second time 0.1 ns before it, and every other delay read near zero: the CI run of 330088e printed 35.7 ns and 0.213% at typ against 64.4 ns and 0.384%, and 0.226% against 0.453% at fast_hot. On the schematic the kick pulls VREF down, which makes no second crossing. With VREF's wiring set to zero in the extracted netlist the kick no longer crossed the ramp, which first read as a faster comparator (63.5 ns). The trip is now read against VREF's settled level, as the model bench reads it, and a pytest case holds a kick of that kind. The waveforms of the osc bench at fast_hot show the ramp crossing VREF, the latch edge 46 ns later, the reset pulling the ramp to 0 V within about 1.5 us, and OUT following Q. Those of the comparator_idle bench at fast_hot, on the extracted oscillator, show the comparator's output pulse at the latch input, 23.5 ns long, ending once its ramp is reset below VREF, and that comparator's enable falling just after it.
- **Via3 arrays of the top level broke V3.b1.** Arrays of more than three rows and columns need 0.29 um between cuts, and the first top level drew them at 0.42 um pitch (168 errors). They are now at 0.5 um.
- **A VSS port line shorted VREF in the oscillator.** A comparator's Metal2 INN line ran through the Via1 and Via2 stack where a VSS Metal1 line met its trunk outside the comparator. That VSS line was dropped, since the comparator's dummy column already ties it to VSS.
- **Short gates and the 0.15 um reset chain.** At 0.13 and 0.3 um the kit's strips stand too close to a gate for a contact head beside a riser, so these gates are carried past the drain strip on a 0.2 um poly strap. The inner strips of the sixteen-section reset chain were under the minimum Metal1 area (30 errors of M1.d) and are now 0.2 um by 0.5 um.
- **The LEF writer refused the inner labels.** The labels q, xosc_capa and xosc_capb in the top cell are there for the benches under a layout fault, not for the integrator. layout/lef.py now names them in a table of inner labels, and their metal is covered by the obstructions.

CI run time
-----------

A ``.ci/run`` of commit 330088e on a clean clone with an empty HOME, with the machine otherwise idle, took 2650 s on 8 cores, over the 30 minutes aimed for, one of 107770f, with the model's ICHG wire load at the drawn 106 fF, 2642 s with the same figures, and one of 6621e94, whose only change was the dead-time reading (design failure in the layout section), 2669 s. The rows of signoff/fratick.toml took 2281 s and its two circuit faults 328 s after them, while signoff/core.toml (under a minute) and signoff/macro.toml (DRC, LVS, extraction, the LEF check, the macro_frequency row in 326 s and the layout fault) ran beside them. pytest, the drawing, the rule measurement and the range check took under a minute before. Every whole-circuit run now simulates the extracted macro, which costs about 5% more per simulated microsecond than the schematic with estimated wire loads (bench osc at typ, 252 s for 390 us against 277 s for 450 us, each alone on the machine). The extracted tempco deck at slow_cold took 770 s with two other runs beside it. To pay for the extraction, the tempco, supply, osc and mismatch benches were cut to what their settled-period and drift checks need, read from the waveforms of the CI run of 7c2d275 cut at 200 to 400 us: the mean of the last four periods is within 0.2 ppm of its final value by 350 us at -30 C and by 300 us at 125 C at slow_cold, the slowest corner, and the mismatch deck's ICHG at 130 to 150 us is within 6 ppm of its value at 300 us. tempco now runs from 381 us at -30 C to 300 us at 125 C, supply 350 us, osc 390 us and mismatch 200 us. The startup and late-reference runs keep 800 us and 1 ms, so that a start-up a little beyond the 500 us limit still shows. What sets the time now is the work itself, about 17,000 processor-seconds of benches for 8 cores: tempco 3293 s, the model bench about 4400 s (six runs of 416 to 517 s, each with its block runs and its whole-circuit run side by side), supply 2338 s, startup 1970 s, late_vref 1667 s, mismatch 1350 s and osc 1168 s. The late-reference start, queued behind the locked rows, began 1520 s into the rows and its fast_hot run (724 s) ended them, and the fault k_finger_left_out runs the model bench three more times after the rows. The next cuts, not made here: the supply bench stepping its supply within one run instead of three runs from a ramp, and the model bench's whole-circuit run stopped by temperature as tempco's are. A larger maximum time step is a third: the osc bench on the extracted macro at typ with a 50 or 100 ns limit instead of 20 ns took 187 or 166 s instead of 252 s and gave the same frequency within 3 ppm and the same dead time within 0.00001% of the period (one run each). It was not adopted without runs at every corner and an account of the edges that once failed with the 20 ns limit (comparator section).

Before the macro was drawn, a ``.ci/run`` of commit bae4cd2 on a clean clone with an empty HOME, with the machine otherwise idle, took 2194 s on 8 cores, over the 30 minutes aimed for, and one of commit 7c2d275, with the same figures, 2437 s (specification rows 2098 s, faults 286 s). In the first: the specification rows of signoff/fratick.toml 1871 s and its two circuit faults 274 s, run one after the other, and pytest, the core's drawing, rule measurement, range check and ``signoff run signoff/core.toml`` (DRC, LVS, extraction, the core_ichg row and the layout fault) under a minute together. signoff runs the benches side by side, one core each, in the order of the rows, and the model bench adds a second ngspice process of its own for the whole circuit. The whole-circuit runs are 20 to 30% longer than in the run before (1514 s), because the extracted core now holds 524 fingers against 403, the converter's chains add an inner node per section, and each comparator gained its enable devices and holds. The longest single runs are the tempco bench at each corner, four temperatures of 450 us each (16 to 22 minutes), and the model bench, 5 to 7 minutes a run, which runs six times (each corner at 27 C for model_agreement, and at the corner's own temperature for resolution) and three more times for the fault k_finger_left_out. The late-reference start (1 ms, 6 to 8 minutes) is queued behind the locked rows' benches and ends last, 1869 s into the specification rows. Its settled-period check and the start-up bench's need less than they run (settled by 300 us and 131 us at slow_cold), so they are the first runs to shorten, as the whole-circuit runs were once before, by cutting the full run's waveforms and reading them again. That was not done here. The check of the README's make targets is a dry run and takes under a second. Earlier runs took 1514 and 1585 s with the former core and comparators, 2129 s with the benches at their former lengths, 1902 s before the PTAT cell within the model's range, 1170 s before the model and 549 s before the core ran from its extraction.
