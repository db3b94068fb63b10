Lift and guard kicked by the phase tracks, pair extracted
=========================================================

With the pair extracted, the stress bench put ``xguard``'s VGD, from the lift
node to the guard, 85 mV past the lv rating at typical, 59 mV at slow and
103 mV at slow_cold (``signoff run signoff/sarp.toml``). It happened at every
start of track: at typical, 307.17 ns, the lift node stood at 1.307 V and the
guard at -77 mV.

Cause: between ``pre`` falling and ``trk`` rising (about 180 ps at typical)
the lift node and the guard both float. ``xliftp`` has just let go of the lift
and ``xgrp`` of the guard, and ``xtglt`` and ``xgpre`` do not conduct yet. In
the layout the lift's track lay between the tracks of ``trk`` and ``hld_b``,
and the p side's guard beside the track that carries ``pre``. The extraction
gave the lift 3.27 fF to ``trk`` and the p guard 2.62 fF to ``pre``, out of
about 14 fF on each node, so ``trk``'s rise kicked the lift up and ``pre``'s
fall kicked the guard down just before ``xgpre`` lifted it. On the schematic,
with no such wiring, the same instant had a few mV of margin.

Fix: the channel between the bootstrap rows was reordered, so that neither
node lies beside ``pre`` or ``trk``. The p guard's coupling to ``pre`` fell to
0.54 fF and each guard now lies between its own gate and its bottom plate.
The lift was first put between ``vdd`` and ``trk_b``, whose fall at that
instant only helps the lift down. That cleared the start of track at every
corner (``xguard`` +24.7 mV at typical), but ``trk_b`` rises as hold begins and
kicked the lift up while CB's bottom rode down, and the function bench's hold
margin at slow_cold fell from 106.7 to 60.6 ps (row: at least 100 ps). The lift
now lies between ``vdd`` and ``hld_b``, which is still at the start of track
and falls in hold. Its coupling to ``trk`` is 0.29 fF. With that order,
``signoff sim signoff/sarp.toml stress --corner typical`` gave ``xguard``
+25.9 mV at the start of track, and the function bench at slow_cold a hold
margin of 96.9 ps, which a 0.05 um longer NMOS in the last delay stage before
``hold`` (``xhd2``) brought back above 100 ps. The worst lv margin of the
stress bench is now at the release at every corner (the note "CB's bottom
dragged below VSS at release, pair extracted").
