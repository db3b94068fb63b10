Guard node behind the gate at the start of track
================================================

At the start of track the gate rose above VDD before the guard node left VSS,
which put 1.33 V on ``xprot`` (then thin-oxide) and on ``xguard``. The gate is
not held after precharge, and the bottom plate, still charging through the main
switch, pulls it up through the channel before ``trk`` rises.

Fix: ``xgpre``, a thick-oxide NMOS from VDD gated by ``trk``, lifts the guard
to VDD-VT as track begins, and ``xprot`` moved to ``sg13_hv`` (see the note on
the precharge midpoint).
