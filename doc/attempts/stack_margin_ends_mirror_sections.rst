Stack margin at 125 C: lengths of the cell mirror's sections
============================================================

Same row and bench as the other two records (stack_margin_ends, bench stack at -30 and 125 C), on the cell as built: one 36 um by 4 um unit device against eight K devices, eight bias units, and a mirror of 4 um sections in series on each side.

The device that misses at 125 C is the drain-end section on the MID side of the top cell, x4.xmna1. It is diode connected, so its Vds is its own Vgs. At fast 125 C it sits at 119 mV against a threshold of 104 mV (the three sections below it raise its source), so the bench's margin reads about Vth - 4 kT/q = 104 - 137 mV. We swept the sections of both mirror sides (the width in the mirror-width record), every section within the model card's 10 um, and read the least margin over the stack at each corner's process, supply and resistor corner (mV):

.. list-table::
   :header-rows: 1

   * - Sections on each side
     - typ -30 C
     - typ 125 C
     - slow_cold -30 C
     - slow_cold 125 C
     - fast_hot -30 C
     - fast_hot 125 C
   * - 4 um wide, 5 um over three of 10 um (kept)
     - +16
     - -1
     - +20
     - +23
     - +13
     - -34
   * - 4 um wide, 0.5 um over three of 10 um
     - +24
     - -21
     - +37
     - +14
     - +12
     - -55
   * - 4 um wide, 2 um over three of 10 um
     - +12
     - -17
     - +20
     - +11
     - +5
     - -44
   * - 4 um wide, 7 um over three of 10 um
     - +14
     - -9
     - +21
     - +10
     - +7
     - -40
   * - 4 um wide, four of 10 um
     - +5
     - -16
     - +11
     - -4
     - -0
     - -45
   * - 4 um wide, 5 um over four of 10 um
     - +5
     - -10
     - +10
     - +3
     - +1
     - -31
   * - 3 um wide, 5 um over three of 10 um
     - +8
     - -15
     - +15
     - -2
     - -0
     - -30

A narrower or longer mirror gives the top diode section a little more threshold at fast 125 C, but takes the margin of the bottom cell's OUT side (x1.xmnb1) at -30 C, where the locked row stack_headroom binds, and none is positive at fast 125 C. The kept sections give the best figure over the six cases: -33.6 mV at fast_hot and -1.3 mV at typ, both at 125 C (bench stack).
