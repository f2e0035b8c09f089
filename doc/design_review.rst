Design review
=============

The plan was reviewed before any circuit was drawn, and again for two cases found later by reading the plan and the specification.
R1 to R10 were worked through by hand calculation or a short device sweep. R11 and R12 were checked by simulation at typ (benches late_vref and leakage).
F1 to F6 come from a review of the first whole-circuit runs at the process corners. Each was rerun on the circuit as it now stands, with the benches named in its row.
G1 to G7 come from a review of the drawn core, the model and the datasheet, and H1 to H5 from a review by reading of the next two pieces of work.
C1 to C4 and D1 to D6 come from two one-reviewer reviews of proposed PTAT cells, each reviewer given only the specification and the cell's netlist, who checked findings with runs of their own.
J1 to J3 come from runs of the pair and the converter's devices within the model card's range, and K1 to K5 from a review by reading of the plan to rebuild the stack within that range. J3 and K4 were taken up with the converter and the comparators.
L1 to L13 come from a one-reviewer review of the cell now built, by reading alone, the reviewer given only the specification and the cell's netlist. Each was then checked against the runs named in its row.
The last column names the bench, row or test of this project that now covers the case, or says plainly that nothing covers it yet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - One capacitor reset within 60 ns at fast_hot needs about 0.7 kOhm on, and the on/off ratio that 0.1% leakage then asks for is ten times what a 0.13 um lv NMOS gives.
     - serious
     - Two capacitors in ping-pong, each reset during the other's ramp, so the reset switch may have 100 kOhm on. OUT is the latch output.
     - Rows switch_leakage and dead_time (benches leakage and osc); leakage against switch length in the design notes (bench reset_length).
   * - R2
     - Two integrating comparator stages at 1 uA take about 72 ns at fast_hot, 0.64% of the period.
     - serious
     - Ping-pong gives comparator and latch the whole 0.5%. Regenerative first-stage load, 0.9 uA a comparator in the plan, 0.7 uA since the stack took more current.
     - Row dead_time; osc prints delay_ns at every corner.
   * - R3
     - With eta 1.21 to 1.25 on long devices, K = 8 gives 260 mV and typical lands near 27 kHz.
     - serious
     - K chosen from a slope-factor bench of the cell's own pair device, R set from the simulated stack voltage.
     - The pair deck of the model bench, which prints eta at 27 C at every corner; rows stack_voltage and frequency_typ.
   * - R4
     - The bottom cell's sinking device has only 57 mV across it at slow_cold.
     - serious
     - Stack and R stand on a pedestal PED of about 0.1 V.
     - Row stack_headroom at slow_cold.
   * - R5
     - A PMOS pass is out of the OTA's reach and needs 12 to 40 pF of compensation. A plain diode copy moves ICHG by 0.6 to 2% over the supply.
     - serious
     - NMOS follower pass, cascode PMOS copy with an effective Early voltage of at least 1000 V.
     - Rows loop_stability, supply_shift and startup.
   * - R6
     - A 400 us start-up run at slow_cold has no settled period, and a slow exponential read against the last period reports 226 us instead of 644 us.
     - serious
     - Start-up runs 800 us, which still reads a start-up of about 560 us, beyond the 500 us limit; a later one leaves too few settled periods and gives no figure. The settled value is the mean of the last four periods and no figure is given unless they agree within 0.1%. osc, tempco and supply use the same check.
     - Row startup; pytest cases test_slow_exponential_short_run_is_not_settled and test_slow_exponential_startup_known_answer.
   * - R7
     - A DC operating point can land in the bias's zero-current state, and a bias start-up bench without its real load is 20 times too fast.
     - serious
     - DC figures come from the end of a ramped transient and are withheld when the bias current is under half its nominal. bias_start carries the core and both comparators.
     - Benches stack, mismatch and bias_start; the planted fault that opens the start-up branch fails bias_startup.
   * - R8
     - Reset pulse and charge injection of a single-capacitor design move with VDD by 0.24 to 0.51 C.
     - serious
     - Removed with R1, since reset no longer sets the period.
     - Row supply_shift.
   * - R9
     - About 55 whole-circuit transients with faults and the extracted core could take 15 minutes of CI.
     - minor
     - Each transient stays under about 60 s of CPU for 400 us. CI time is recorded in the design notes.
     - CI run time in the design notes.
   * - R10
     - The planned areas give 1.17 C at 3 sigma at 125 C, leaving about 0.3 C for the mean.
     - minor
     - Keep the areas, mirrors in strong inversion where headroom allows, measure the mean.
     - Rows mismatch_cold and mismatch_hot (schematic core until the layout exists).
   * - R11
     - VREF still at 0 V when VDD is up: with both comparators high, both NOR outputs of the latch go low, both capacitors charge towards VDD and the oscillator never starts once VREF arrives.
     - serious
     - Both capacitors' switches are driven from one latch output and its inverse, so one capacitor is always in reset.
     - Project row startup_late_reference (bench late_vref, VREF 200 us after VDD).
   * - R12
     - A leakage bench that holds the charging capacitor with its own steering switch off lets an inward steering leak cancel the outward reset leak, and never sees the other capacitor's off steering switch.
     - serious
     - The bench sets the operating state (charging capacitor's steering switch on, the other capacitor at 0 V with its steering switch off) and adds the magnitudes of both off-switch leakages.
     - Row switch_leakage (bench leakage).
   * - F1
     - At 125 C the pair devices leak from drain to well in proportion to their width, and the unit and K sides of a cell leak at different reverse biases. The 1:K ratio moves, so VP(125 C)/VP(27 C) departs from PTAT by -0.5% at fast_hot and +5.8% at slow_cold, and one fixed correction cannot follow it.
     - serious
     - Eight bias units (400 nA) a cell instead of two, K = 8, so the leakage is under 1% of a branch and the K side has more Vsg. The ratio's departure was then +2.37 to +3.05% over the three corners. Dummies, narrower pairs and other mirror sizes were tried first and are recorded in the design notes. The cell now built (J2, K1 to K5) has seven tail units and its K drains held below OUT, and departs by +2.60 to +2.89% (bench stack_slope, one run at each corner).
     - Bench stack_slope (no row, so CI does not run it; ``signoff sim signoff/fratick.toml stack_slope --corner typ,slow_cold,fast_hot``) and the crossings of ``make crossings``; row temp_error at every corner; project row stack_margin_ends.
   * - F2
     - The fixed correction fitted at typ left -1.18 C at 85 C.
     - serious
     - After F1, the curve above PTAT at both ends and below it at 85 C needs a third coefficient. The correction is now cubic in f/f(27 C), refitted at typ by ``make correction``. It was first fitted exactly through the four check temperatures of the transistor run, and is now a least-squares fit to the model's frequencies in 5 C steps at typ, which the model matches within 0.03% at those four temperatures.
     - Row temp_error at every corner; pytest cases of the fit (tests/test_trim.py). Between the check temperatures the model bench gives the error in 5 C steps at every corner (figure record_error_c), and the correction is now fitted to that record at typ.
   * - F3
     - The ramp slows by 0.57% between 0.1 and 0.5 V at fast_hot, which enters the hot-end slope.
     - moderate
     - The core's ICHG moves only 0.06% between 0.1 and 0.5 V at 125 C at every corner. The rest is the comparator input gate's capacitance, which rises as the ramp nears VREF. Its share of the error budget is given in the design notes and is kept.
     - Design notes (converter section); row temp_error, whose benches include it.
   * - F4
     - Mismatch at 125 C reached 1.95 C at 3 sigma. Offsets are constant and read 1.7 times larger at 125 C than at -30 C after trim, and the copy pair's gain error follows gm/I over temperature.
     - serious
     - Contribution table in the design notes. The copy, the largest term, is now 8 um by 40 um a side, in strong inversion.
     - Rows mismatch_cold and mismatch_hot on the extracted core.
   * - F5
     - The pytest case of the mismatch figures checked only their names.
     - minor
     - Known answers: exactly PTAT currents read 0 C, and a constant offset of +1 K and -1 K reads offset x (300.15 K - T) / (300.15 K + offset) at each end.
     - tests/test_measure.py (test_mismatch_exact_ptat_reads_zero, test_mismatch_constant_offset_known_error).
   * - F6
     - The cell's NMOS mirror closes a negative-feedback loop at OUT, while the specification describes a positive-feedback current mirror.
     - question
     - Answered in the design notes: the cell is the follower form of the five-transistor cell and meets the same equation. The topology was not changed.
     - Design notes (bias and PTAT stack section).
   * - G1
     - The error at fast_hot (-1.69 C) is the stack's hot-end process spread. A lone unit and K device give VP(125 C)/VP(27 C) +3.54, +3.67 and +3.21% over PTAT at tt, ss and ff, and the K devices leak as much as the unit device each.
     - serious
     - The K side's own drain term (its Vds is its Vsg) is most of the lone pair's spread, and leakage most of its mean. Four leakage-only devices on MID and cells within the model's range at higher current density were tried and dropped (design notes). The cell now built drains its K devices into a node held about 3 kT/q below OUT, within the model's range (J2). temp_error at fast_hot went from -1.69 C to +0.24 C (bench tempco on the extracted core).
     - Lone cell at tt, ss, ff, sf and fs (bench cell in ``make crossings``); bench stack_slope; row temp_error at every corner; ``make range``.
   * - G2
     - The two comparator tails take 1.68 uW of 4.44 uW, both always on.
     - moderate
     - The comparator on the capacitor in reset is turned off by a switch in series with its tail, whose gate stays on NB, and its internal nodes are held (idle comparator entry of the design notes). Power went from 4.63 to 3.77 uW at typ and from 8.38 to 6.76 uW at fast_hot (bench osc). The idle comparator draws 0.31, 0.31 and 5.5 nA at typ, slow_cold and fast_hot.
     - Row power (bench osc); project row idle_comparator_current (bench comparator_idle) at every corner.
   * - G3
     - The loop bench reads 10.5 dB of loop gain at slow_cold and 125 C while the static error there needs about 45 dB.
     - moderate
     - A closed-loop step into TOP (bench loop_step) agreed with the broken loop, so the circuit was at fault. The OTA's output device had 0.12 V of drain room, because its Vds is the pair's Vsg less the pass device's Vgs. The pass device went from 10 um to 80 um wide and the loop gain at 10 Hz is now 42.9 to 55.5 dB at -30 and 125 C at every corner, with 87 to 89 degrees of phase margin. The two methods are compared in the design notes.
     - Project rows loop_phase_margin_ends and loop_gain_ends (bench loop) at -30 and 125 C at every corner; bench loop_step for the step response; row loop_stability at the corner temperatures.
   * - G4
     - stack_margin_ends stood in signoff/pending with its attempts in prose only.
     - minor
     - Three records of different attempts were named in the row's out_of_reach, with -33.6 mV at fast_hot, 125 C, on x4.xmna1 as the best figure. The cell now built lifts the mirror's input by about 2 kT/q and meets the row at every corner (least 7.9 mV at fast_hot, 125 C), so the records and out_of_reach were removed and the attempts are summarised in the design notes.
     - Row stack_margin_ends (bench stack) at every corner.
   * - G5
     - mismatch_hot had 0.09 C of margin on the 50 locked samples.
     - minor
     - Series sections for the converter's long devices took the locked samples to -1.66 to 1.62 C and were put back (design notes). With the cell now built and the converter's chains (J3) the locked samples give -1.06 to 1.18 C at 125 C (bench mismatch in CI), within the 1.5 C limit but not the 1.05 C aim, and the contribution table of the new cell at -30 and 125 C is in the design notes. The shift and lift units are the stack's largest term at -30 C.
     - Row mismatch_hot (bench mismatch, 50 samples); the model's mismatch terms in the design notes.
   * - G6
     - model/ holds the system model and the benches' post-processing side by side.
     - minor
     - The waveform reader and the bench figures moved to postprocess/, which the whole-circuit benches' post commands now run. The trim and correction arithmetic stays in model/, because the system model, the noise and mismatch estimates and the correction fit all use it, and the post-processing imports it from there. The model bench reads its own decks' waveforms through postprocess/ as well.
     - Every whole-circuit bench, whose post command runs postprocess.measure; tests/test_measure.py and tests/test_waveform.py.
   * - G7
     - ``make sim``, the README's first command, failed on a fresh clone because the core's GDS was not its prerequisite.
     - serious
     - ``make sim`` and ``make crossings`` now depend on the GDS, and crossings runs its summary in the project's Python.
     - tests/test_make_targets.py, which dry-runs every make target of the README in a copy of the tracked files and fails when a target calls signoff on a configuration whose layout it does not build, with a case in which the sim target loses its prerequisite.
   * - H1
     - Turning the idle comparator off by its own trip can lock the oscillator.
     - serious
     - A is stopped by qlatch and B by Q, the NOR output that completes the latch's hold after that comparator's own trip, and only once its own output has fallen again after its capacitor's reset. A first cut without that second condition toggled the latch at several MHz at fast_hot while VREF was missing (design notes). With it, both comparators stay on and high while VREF is missing, as before the enables.
     - Bench comparator_idle (least pulse at the latch inputs, exactly one pulse on each input a period); row startup_late_reference (bench late_vref) and the start-up row at every corner.
   * - H2
     - A circuit fault whose build redraws only the core leaves an extracted macro stale.
     - serious
     - The whole macro is drawn by one KLayout run (layout/fratick.py), which draws the core, the oscillator and the buffer afresh and writes each block's GDS beside the macro's. Every fault builds with ``make -B layout``, so a patch to the core's script or netlist reaches the extracted macro that the whole-circuit rows simulate, and every inner net that a bench probes (the capacitors and Q) is labelled in the macro's top cell.
     - The [[fault]] entries of signoff/fratick.toml (open_bias_startup on bias_startup, k_finger_left_out on model_agreement through the model, which now reads the extracted oscillator), signoff/core.toml (layout_open_k_drain) and signoff/macro.toml (layout_reset_gate_swapped, LVS of the macro).
   * - H3
     - A phase-margin row alone passes where the loop gain has collapsed.
     - moderate
     - The loop's gain at 10 Hz is held at 40 dB or more beside its phase margin, at -30 and 125 C at every corner.
     - Project row loop_gain_ends (bench loop), beside loop_phase_margin_ends.
   * - H4
     - A CI check that runs ``make sim`` would add minutes, and every whole-circuit run on the extracted macro adds more.
     - moderate
     - The check of G7 dry-runs the targets instead, in under a second. The tempco, supply and osc benches stop where their settled-period check allows (design notes, CI run time), and the macro's own row runs a short bench (macro, 280 us).
     - tests/test_make_targets.py; CI run time in the design notes.
   * - H5
     - More cell current cannot close G1 within the power budget, and narrower pairs were worse.
     - moderate
     - Confirmed, and narrower fingers within the model's range are worse still at fast 125 C. The leakage balance alone cannot close G1 within the model's range (G1).
     - Stack sweeps in the design notes.
   * - C1
     - The 48 um single fingers of the proposed cell lie outside the model card's width range of 0.15 to 10 um. Above 10 um the model's PMOS threshold keeps rising with width (0.237, 0.318 and 0.359 V at 10, 36 and 48 um, ff, 125 C), and the K side's Vsg at fast 125 C rests on that. Drawn as 8 um fingers, the K side has 65 mV of Vsg there.
     - serious
     - The proposed cell was dropped. The cell then built had 36 um single fingers and shared the fault (J1). The cell now built has four 9 um fingers a pair device. The converter's devices longer than 10 um stay in the item model_range of signoff/pending.
     - ``make range``; pending item model_range; design notes (stack and converter sections).
   * - C2
     - The four leakage devices on MID see TAIL - MID, up to 0.51 V in the top cell, against the K side's 0.22 V, so they overcompensate at 125 C, and the reading at 125 C moves -7.3 K per unit of model leakage.
     - serious
     - The leakage devices were dropped with the cell of C1.
     - Design notes (stack section).
   * - C3
     - The bottom cell's mirror output section has 7.5 mV over the model's saturation voltage at ss, -30 C, 1.08 V.
     - minor
     - The project's criterion (4 kT/q over the overdrive) gives 19.8 mV there, and the mirror's ratio error at that point is part of the tempco runs. Not changed.
     - Row stack_headroom (bench stack, slow_cold).
   * - C4
     - The cell mirror's two sides sit at different drain voltages (MID against OUT), so the mirror ratio moves by up to 3.4% in the top cell at 125 C, which the lone-device eta does not include.
     - question
     - The model takes the stack's shape from the core, so the mirror's part is in s(T), and the analytic slope's difference from the stack's is given in the datasheet.
     - Model bench (slope_difference_pct); design notes (system model section).
   * - D1
     - The small-device cell (4 um by 10 um pair devices, K = 5) oscillates once its well capacitance on TAIL is added: 300 fF gives 81 mV peak to peak at fast, -30 C.
     - serious
     - That cell was not kept. The cell as built, whose K side puts several pF on OUT, stays settled with 3 pF from each TAIL to VSS at every corner at -30 and 125 C.
     - Design notes (stack section), runs of the stack with added well capacitance.
   * - D2
     - The small-device cell's VP(T)/VP(27 C) spread over process uses most of the 2.0 C budget with an ideal bias, partly from the mirror's unequal drain voltages.
     - serious
     - That cell was not kept (D4).
     - Design notes (stack section).
   * - D3
     - In moderate inversion VP rises 0.23% for each 1% of bias current.
     - moderate
     - Confirmed by the mismatch runs of that cell, whose bias offsets reach VP. That cell was not kept.
     - Design notes (stack section).
   * - D4
     - The small-device cell's mismatch misses 1.5 C at 125 C with the stack alone (1.65 C at 3 sigma, 40 samples).
     - serious
     - Confirmed on the whole core: 3.5 C at 3 sigma (50 samples). That cell was not kept.
     - Design notes (stack section).
   * - D5
     - The worst headroom of the small-device cell is at slow, 125 C and 1.08 V, where the top cell's tail has 50 mV.
     - moderate
     - That cell was not kept. The cell now built has 31.5 mV of margin there on its tightest stack device, and 13.3 mV with best-case passives (bench stack, slow_cold with ``--at temp=125 --at vdd=1.08``, and cross_slow_hot_low).
     - Project row stack_margin_ends at 125 C.
   * - D6
     - The model card was measured at 27 C only, so the cell's temperature behaviour rests on the model's temperature scaling.
     - question
     - Stands. Silicon data over temperature would be needed to close it.
     - Not covered.
   * - J1
     - A 36 um single finger is not a wide device to the kit's lv MOS card, which is valid for fingers 0.15 to 10 um wide and 0.13 to 10 um long. A 4 um long lv PMOS of 36 um in one finger carries 0.13 of the current per um of a 10 um finger at tt and 27 C and 0.34 of it at ff and 125 C, while four 9 um fingers agree with the 10 um finger within 0.5%. LVS compares summed widths, so it matches a single finger against an ng = 4 schematic.
     - serious
     - Every pair device is 36 um in four 9 um fingers (ng = 4), in the netlist and in the drawing. A project check reads every MOS instance of netlist/ and of the core's extracted netlist, where each finger appears at its drawn width.
     - ``make range`` in CI (layout/model_range.py), with cases that must fail in tests/test_model_range.py (a 36 um single finger, a 50 um long device, a garbled instance line, a listed miss no longer found).
   * - J2
     - Within range, the diode-connected K device collapses at the hot, fast end: a lone pair departs from PTAT at 125 C by -1.44 to +3.23% over tt, ss, ff, sf and fs, a 4.67% spread, and by 0.22% with both drains held 0.1 V below the gates.
     - serious
     - The K devices drain into KD, held about 3 kT/q below OUT by a bias unit through rppd, and a matched sink takes that current back out of KD. At 125 C the K side keeps 5.0 to 8.0 kT/q of Vsd at every process and both supply ends, and the stack departs from PTAT by +2.60 to +2.89% at typ, slow_cold and fast_hot (bench stack_slope).
     - Bench cell at tt, ss, ff, sf and fs at both supply ends (``make crossings``), which prints kside_vds_hot_kt; bench stack_slope; row temp_error at every corner.
   * - J3
     - The converter's OTA mirror (50 um long), copy halves (40 um) and cascode bias diode (100 um) lie outside the card's range. A 1 um wide lv NMOS of 50 um in one piece carries 45% more than five 10 um sections in series in weak inversion, and series sections took the locked mismatch draw to -1.66 to 1.62 C at 125 C.
     - serious
     - Each device is a chain of sections of at most 10 um, with the extra area where a chain's drain-end share sits. The OTA mirror is ten 2 um by 10 um sections a side (four times the area), the copy four sections of 80 um by 10 um a side in eight fingers (twice the width) and the cascode bias diode ten 1 um by 10 um sections. The model's estimate at 125 C fell from 1.24 to 1.12 C at 3 sigma. The list of known misses is empty and model_range has left signoff/pending.
     - ``make range`` (every finger in netlist/ and in the extracted core); rows mismatch_cold and mismatch_hot (bench mismatch, 50 samples of the extracted core).
   * - K1
     - A flat 0.1 V shift has no room in the bottom cell at slow_cold, whose mirror output had 19.8 mV of margin, and a MOS follower's shift tracks the threshold that collapses the K side.
     - serious
     - The shift is a bias unit through rppd, about 3 kT/q, and the MID side gets a lift of about 2 kT/q from the same arrangement, so that the mirror sees matched source and sink currents. The pedestal resistor went from 0.61 to 0.94 MOhm, which puts PED at 0.158 V at -30 C. stack_headroom reads 25.3 mV at slow_cold.
     - Row stack_headroom (bench stack, slow_cold); project row stack_margin_ends at every corner.
   * - K2
     - A higher pedestal starves the converter at ss, 1.08 V and 125 C, where the OTA tail and the pass device lose their drain room.
     - serious
     - Budgeted before the shift was fixed. The copy halves were widened from 4 um to 20 um (two 10 um fingers each), which lowers the copy's Vsg and gives the pass device back more than the pedestal took. V(TOP) falls short of VP by 0.31% at ss, 1.08 V, 125 C with best-case passives, against 2.04% before. With the wider pass device and copy of G3 and J3 the shortfall is 0.066%, and the loop gain there is 42.7 dB. The OTA tail and the pass device are still short of 4 kT/q over their overdrive (-83 and -37 mV), and four attempts to give the tail its room each broke another figure (design notes), so converter_margin_hot_low stays in signoff/pending.
     - Bench stack, which prints the converter's margins and its static error beside the stack's; project row loop_gain_ends; crossing cross_slow_hot_low in ``make crossings``; the budget tables in the design notes.
   * - K3
     - A level shift driven by one bias unit leaves KD at high impedance under several pF of K gates on OUT, and the local loop may ring.
     - serious
     - 2 pF from OUT to KD (XCC) and 2 pF from OUT to VSS (XCO). Without both the cell's loop has 48.7 to 49.2 degrees at typ, slow_cold and fast_hot, with 10.4 to 10.5% overshoot on a 1 mV step at IN. With XCC alone it has 69.8 degrees and 7.2% at typ, and with both 71.1 to 74.3 degrees and 3.0 to 4.7% at every corner.
     - Bench cell_loop (the cell's loop broken at OUT, bottom and top cells, -30 and 125 C, with the next cell and the tail's well as load); project rows cell_phase_margin and cell_loop_gain at every corner, and at tt, ss, ff, sf and fs at both supply ends in ``make crossings``.
   * - K4
     - A latch-driven hold on an idle comparator's output fights the comparator's output inverter, whose input stays where the trip left it, on the order of 50 uA; and at ff and 125 C a floating internal node drifts to mid-rail within a half period.
     - serious
     - No hold sits on OUT. Latch-driven PMOS holds pull left, right and stage to VDD, so that the comparator's own output inverter gives OUT low, and they turn on before the tail switch opens and only after the output has fallen by itself.
     - Project row idle_comparator_current (bench comparator_idle, which also prints the idle comparator's highest output level over its idle half period) at every corner.
   * - K5
     - A leakage balance on MID does not carry into the stack, because MID sees another reverse bias than the K side and moves with the NMOS threshold at sf and fs.
     - serious
     - The leakage is bounded, not balanced. The branches stay at 175 nA, no balance diffusion is added, and the K drains are held by the shift, so the leak is a few percent of the K side's current at 125 C and common to every corner. sf and fs at 125 C were added to the crossings.
     - Bench stack_slope at typ, slow_cold and fast_hot and at cross_sf_hot, cross_fs_hot and cross_slow_hot_low (``make crossings``); bench cell at the top cell's input level.
   * - L1
     - KD would have no headroom in the lower cells, since it sits about 0.6 kT/q below IN plus the cell voltage, and the mirror's output side and sink could not work near ground.
     - serious
     - The reading assumed the bottom cell's IN at ground. It stands on PED, 0.158 V at -30 C and 0.27 V at 125 C, which was raised for this (K1). The mirror's output section and the sink on KD are among the devices that the stack bench judges.
     - Rows stack_headroom and stack_margin_ends (bench stack, devices xmnb1 and xmk1a of every cell).
   * - L2
     - XMA may leave saturation in the lower cells at hot and skewed corners, where the PMOS threshold falls against the NMOS mirror's.
     - serious
     - XMA is judged by the stack bench in every cell, and the skewed corners at 125 C were added to the crossings.
     - Project row stack_margin_ends at every corner; bench stack at cross_sf_hot and cross_fs_hot (``make crossings``).
   * - L3
     - The K devices' drain leakage is about 3% of their channel current at 125 C, which the trim at 27 C does not see.
     - serious
     - Known and bounded (K5). The part common to every corner goes into the fixed correction, and the spread over process is the stack_slope spread.
     - Bench stack_slope; row temp_error at every corner.
   * - L4
     - The cell is a follower, not the five-transistor cell with a positive-feedback mirror that the specification describes.
     - moderate
     - As in F6. The cell keeps the stacked subthreshold cells, eta VT ln K from a width ratio and a tail from the bias. Its relation to the five-transistor cell and the cost of each added device are in the design notes.
     - Design notes (stack section).
   * - L5
     - XMA is not deep in weak inversion, so the cell's voltage may follow the tail current.
     - moderate
     - Measured. An eighth tail unit (14% more current) raises a cell's voltage by 0.38 to 0.66% at typ, slow_cold and fast_hot, -30 to 125 C, about 0.04% for each 1%, a sixth of the moderate-inversion cell of D3. The model takes eta at the cell's own branch current and the stack's shape from the core.
     - A one-off run of the lone cell with an added tail unit (design notes); rows mismatch_cold and mismatch_hot, whose samples include the bias's offsets.
   * - L6
     - The loop margin in the comments leaves out the mirror's pole and the gate loads on OUT.
     - moderate
     - The loop bench breaks the loop at OUT of the full cell netlist, mirror and gate loads included. The XCC comment was reworded.
     - Bench cell_loop; project row cell_phase_margin.
   * - L7
     - The pair's junction areas are left to the kit's wrapper, which might set them to zero.
     - moderate
     - The kit's sg13_lv_pmos wrapper computes as, ad, ps and pd from w and ng when as is zero (read in its model library). The extracted core carries the drawn junctions.
     - Benches that run the extracted core (tempco, mismatch).
   * - L8
     - The shift and lift units reach the branch balance and carry a real share of the mismatch.
     - moderate
     - Confirmed. They are the stack's largest mismatch term at -30 C in the model's table. The layout interleaves the mirror sections A B B A with the sinks at both ends, puts the shift and lift sources at both ends of the tail units, and places XMA at the centre of its row of nine with a dummy at each end.
     - Rows mismatch_cold and mismatch_hot; the model's mismatch table in the design notes.
   * - L9
     - The stack takes about 43% of the 5 uW.
     - moderate
     - Each cell takes nine bias units. The whole circuit draws 4.63 uW at typ. The comparators' share is taken up next.
     - Row power.
   * - L10
     - Series sections can't pass a saturation check device by device.
     - minor
     - The stack bench judges each series channel by its drain-end section, as its comment says.
     - Bench stack.
   * - L11
     - Several comments did not match the netlist (the mirror's diode, the lift's reason, XCC's role, the shift's law).
     - minor
     - Corrected in the cell's netlist, with the shift and lift as measured.
     - The cell's netlist.
   * - L12
     - The rppd values and the shift's temperature law could not be checked by reading.
     - minor
     - Measured on the lone bottom cell at typ. The shift is 61.7, 77.6 and 108.7 mV at -30, 27 and 125 C (2.94, 3.00 and 3.17 kT/q) and the lift 44.0, 53.9 and 74.1 mV.
     - A one-off run of the lone cell (design notes); bench cell prints the K side's Vsd at 125 C.
   * - L13
     - Start-up rests on the bias alone.
     - minor
     - No second state was found by reading. The whole circuit starts from a supply ramp and with VREF late at every corner.
     - Rows startup, startup_late_reference and bias_startup.
