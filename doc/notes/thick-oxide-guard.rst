Thick-oxide guard device too slow at slow_cold
==============================================

With the release that pulls the gate down while CB still holds part of the
input, ``xguard`` was first made thick-oxide along with ``xlift`` and
``xrech``. At slow_cold the guard then followed the gate only while the gate
stood 0.73 V above the lift node, which early in track it does not. The guard
stayed near 0.3 V, the input transmission gate that it drives stayed weak, and
the main switch's VGS at the end of track read -0.13 to -0.72 VDD on the
release bench (schematic, pulse phases).

Fix: ``xguard`` is a thin-oxide 2 um device again. Its source and drain are the
gate and the guard, which are pulled down together in hold, so its VDS stays
within the thin-oxide rating (``lv_stress``).
