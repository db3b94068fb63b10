Hold window short at slow
=========================

``phase_hold`` was 8.45 ns at slow against 8.5 ns. ``hold`` falls at the clock
rise and rises about 2.2 ns after the clock fall, along ``s`` falling through
the weak pull-down of ``xs``, the ``xsfb`` stage (450 ps at slow with its
0.35 um PMOS), ``h``, ``hld``, the two ``hd`` stages and ``xholdg``. The
intervals on that path have their lower limits at fast, where ``trk_hld`` was
181 ps, the sampling lead 195 ps and ``hold_gap`` 118 ps. Every picosecond
taken from them at fast gives about 2.5 ps at slow.

Fix:

- ``xsfb`` has a 0.22 um PMOS. With that and its wider output NMOS (see Loop
  input pulled below VSS at the clock rise), ``trk_hld`` is 129 ps at fast and
  316 ps at slow.
- The pull-down of ``xs`` is 0.5 um, which brings the lead to 181 ps at fast.
- ``hd`` now drives the upper device of ``xholdg`` (see NAND stack nodes
  left below VSS), so ``hold`` rises sooner after ``hd``.

Moving ``hld`` earlier shrinks ``hold_gap``, because the main gates do not
move with it one for one. They start their fall later after ``hld`` when
``trk`` fell a shorter time before. In the function bench at fast, with
``trk`` to ``hld`` cut from 176 to 127 ps, the time from ``hld`` to both gates
below 0.5 V grew from 247 to 260 ps. The NMOS of ``xhd2`` is 0.85 um to keep
the gap near 120 ps at fast. The phase rows after the fix,
from ``signoff sim`` on the schematic:

.. list-table::
   :header-rows: 1

   * - Row
     - typical
     - slow
     - fast
     - slow_cold
   * - phase_hold_pre (ps)
     - 220
     - 351
     - 146
     - 364
   * - phase_pre_trk (ps)
     - 179
     - 312
     - 121
     - 229
   * - phase_lead (ps)
     - 274
     - 434
     - 181
     - 434
   * - phase_trk_hld (ps)
     - 189
     - 316
     - 129
     - 269
   * - phase_hold (ns)
     - 9.17
     - 8.60
     - 9.46
     - 8.83
   * - phase_rst (ns)
     - 5.80
     - 2.84
     - 7.27
     - 4.07
   * - hold_gap (ps)
     - 170
     - 299
     - 121
     - 140
   * - phase_power (uW)
     - 49.2
     -
     -
     -
