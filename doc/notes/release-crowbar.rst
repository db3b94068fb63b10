Gate pull-down fighting the lift PMOS
=====================================

After the first fix for hold entry, the gate took 600 ps to fall and ``hold``
rose while it was still at 1 V, so the CDAC stand-in pulled the bottom plate
through a main switch that was still on. With the lift node still low,
``xlift`` connected CB's top to the gate, and ``xrech`` fed CB's top from VDD
as soon as the gate fell, a path from VDD to the pull-down.

Fix: the lift node is pulled to VDD by ``xlifth`` as soon as ``rel`` rises, and
``xlifth`` is sized to outrun ``xtgln`` while the guard is still high. The gate
now falls below 0.5 V within 150 ps of ``rel``, and ``hold`` follows ``hld``
by two delay stages (``hold_gap`` row).
