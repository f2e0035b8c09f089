Design review
=============

The plan was reviewed before any circuit was drawn, and again for two cases found later by reading the plan and the specification.
R1 to R10 were worked through by hand calculation or a short device sweep. R11 and R12 were checked by simulation at typ (benches late_vref and leakage).
F1 to F6 come from a review of the first whole-circuit runs at the process corners. Each was rerun on the circuit as it now stands, with the benches named in its row.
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
     - Start-up runs 1.2 ms. The settled value is the mean of the last four periods and no figure is given unless they agree within 0.1%. osc, tempco and supply use the same check.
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
     - Eight bias units (400 nA) a cell instead of two, K = 8, so the leakage is under 1% of a branch and the K side has more Vsg. The ratio's departure is now +2.37 to +3.05% over the three corners with the converter's own pedestal. Dummies, narrower pairs and other mirror sizes were tried first and are recorded in the design notes.
     - Bench stack_slope (no row, so CI does not run it; ``signoff sim signoff/fratick.toml stack_slope --corner typ,slow_cold,fast_hot``); row temp_error at every corner; project row stack_margin_ends, which is still missed at 125 C and listed in signoff/pending.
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
