Stack margin at 125 C: wider mirror sections
============================================

Same row and bench as the pedestal record (stack_margin_ends, bench stack at -30 and 125 C). The cell mirror's four series sections were widened from 4 um to 6 um, so that each section works nearer weak inversion and needs less voltage.

.. list-table::
   :header-rows: 1

   * - Corner
     - Margin at 125 C (mV)
   * - typ
     - -29
   * - slow_cold
     - -6
   * - fast_hot
     - -51

The margin fell at every corner, and the stack's hot-end spread grew to 1.6%. Not kept. These figures are the stack bench's as the design notes recorded them when the attempt was made.

Rerun on the cell as it stands now with the stack bench's deck, 6 um sections give +21, -25, +25, +0, +18 and -46 mV at typ, slow_cold and fast_hot at -30 and 125 C, against +16, -1, +20, +23, +13 and -34 mV for the kept 4 um sections.
