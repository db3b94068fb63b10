CB not recharged within the hold at slow
========================================

The first thick-oxide ``xrech`` (8 um by 0.4 um) has about 0.35 V of overdrive
at slow_cold and 1.08 V. It did not bring CB's top back to VDD within the
hold: CB started the precharge at 0.95 V, and with the pair extracted
``pair_vgs`` read 0.754 VDD at slow_cold and 0.797 VDD at slow. A shorter
input gate (0.4 um) gained only 0.03 VDD.

Fix: ``xrech`` is 24 um, which gives 0.883 VDD at slow and 0.897 VDD at
slow_cold (``signoff sim`` of the pair_vgs deck, pair extracted). Its gate is
the main gate, but it is off in track, so it adds only its overlap to the
gate's load.
