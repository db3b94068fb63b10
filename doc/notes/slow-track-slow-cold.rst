Slow track at slow_cold
=======================

With the thick-oxide ``xlift``, the track phase at slow_cold took most of its
8.3 ns. The settling bench run at slow_cold (``signoff sim`` with ``--corner
slow_cold``, pair extracted) read 1661 uV of error at the end of track, and the
function bench 705 uV against its best line, compressed at both ends of the
range. The settling row is held at slow only, where it read 2.5 uV, so no row
failed.

Cause: early in track CB's top rises and pulls the lift node up through the
wide gate of ``xlift``. The 0.3 um ``xtglt`` could not hold the lift at CB's
bottom, so it stayed near 0.57 V, ``xguard`` had only 0.6 V of gate drive and
the guard rose slowly, and the input gate that the guard drives stayed weak.

Fix: ``xtglt`` is 1 um. The error at the end of track at slow_cold is 29 uV and
the function bench there reads 20 uV. A wider ``xguard`` on top of it changed
nothing. The lv margins of the stress bench at fast and typical did not move.
