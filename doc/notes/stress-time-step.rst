Stress peaks read low at the bench's time step
==============================================

The edge kicks in the phase generator last 20 to 30 ps, and at reltol 1e-4
with ngspice's default trtol the stress bench stepped over their peaks. The
worst one, ``hld`` lifted above VDD at slow_cold just before it falls, read
77.8 mV above VDD at the bench's settings and 85.9 mV with reltol 1e-6 and a
1 ps maximum step, so its devices' margin read 22.2 mV instead of 14.1 mV.
A maximum step alone is costly with every node saved: 2 ps over the whole
bench gives 250 000 points, about 2 GB of raw file per corner.

Fix: the stress bench runs at reltol 1e-6 and trtol 1. The time step then
shrinks mostly at the edges, and the same peak reads 85.8 mV. A corner takes
about 8 minutes instead of 2, and its raw file is about 800 MB. The settings
were compared on the first 250 ns of the bench at slow_cold:

.. list-table::
   :header-rows: 1

   * - reltol
     - trtol
     - maximum step
     - ``hld`` above VDD
     - points
   * - 1e-4
     - 7
     - none
     - 77.1 mV
     - 12 974
   * - 1e-4
     - 1
     - none
     - 80.8 mV
     - 14 844
   * - 1e-5
     - 7
     - none
     - 81.9 mV
     - 15 482
   * - 1e-5
     - 1
     - none
     - 84.9 mV
     - 21 303
   * - 1e-6
     - 1
     - none
     - 85.8 mV
     - 36 010
   * - 1e-6
     - 7
     - 1 ps
     - 85.9 mV
     - 250 354
