Holder on the precharge midpoint
================================

To keep ``pmid`` from being kicked above CB's top in track, a thick-oxide PMOS
from VDD to ``pmid``, on while ``trk_b`` was low, was tried. Early in track
the guard lags the gate, ``xprot`` is still on, and the holder then joined the
rising gate to VDD through ``xprot``. The gate fought the lift and the main
switch's VGS at the end of track fell below 0.5 VDD at typical.

Fix: no holder. ``pmid`` floats in track and stays within 0.3 V of CB's top
(``junction_operating``).
