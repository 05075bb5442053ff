gigacascode-lna: second design review
=====================================

A second review read the plan and the specification and worked cases through them by hand. The
case below held for the plan as written. It was run on the first-cut circuit and fixed there.
The table gives the failing case, its severity, the fix and the run that covers it. Figures are
from the schematic of lna_core with estimated wire loads, through ``signoff run signoff/lna.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The plan made the tap present R' well below Rp and held no figure to S22. With Rp of
       750 ohm and R_tot of 150 to 250 ohm, S22 was -4.4 to -9.5 dB at the band centre by
       design, and every locked row could still pass.
     - major
     - The tapped pair C1/C2 matches Ld's Rp (772 ohm with the 1.9 nH coil) to the 50 ohm port
       with its 50 fF load. The coil is longer than the suggested 1.0 to 1.3 nH, because with
       a 1.75 nH coil S21 at ss_hot fell to 11.6 dB. The p1db bench shows that the larger drain
       swing still leaves the 1 dB point above -18 dBm at every corner.
     - The sparams bench prints s22_max_db, and the project's row s22 in signoff/lna.toml holds it to
       at most -8 dB at every corner. Now -14.6 dB at tt and -9.35 dB at ss_hot, the worst corner.
