Stack margin at 125 C: pedestal raised to 0.2 V
===============================================

The project row stack_margin_ends asks every stack device for 4 kT/q of drain-source voltage over its overdrive at -30 and 125 C at every corner (bench stack, ``signoff sim signoff/fratick.toml stack --corner typ,slow_cold,fast_hot --at temp=-30,125``). The device that misses is the top cell's drain-end mirror section on the MID side, x4.xmna1, at 125 C.

We held the pedestal PED at 0.2 V instead of the converter's own 0.10 to 0.17 V, to lift every mirror drain.

.. list-table::
   :header-rows: 1

   * - Corner
     - Margin at 125 C (mV)
   * - typ
     - -16
   * - slow_cold
     - +14
   * - fast_hot
     - -45

The margin at 125 C fell at typ and fast_hot, and the stack's hot-end spread over the three corners was 0.74%. Not kept. These figures are the stack bench's as the design notes recorded them when the attempt was made.
