Precharge midpoint beyond the rails
===================================

With thin-oxide devices, the node between ``xpre`` and ``xprot`` floated between
precharges. The gate's fall and the edge of ``pre_b`` kicked it 0.12 to 0.2 V
below VSS, and the lift pushed it to 1.65 V, so ``xpre`` saw 1.42 V from drain to
source at 1.2 V. A reset device on the node only moved the problem onto itself.

Fix: both devices of the precharge pair are ``sg13_hv`` (8/0.4 um each), which
stand any level the node reaches. They were first drawn at 4 um, which left
the gate at 0.88 V after precharge with the input at VSS, so the lift started
late and CB's bottom was kicked below VSS. At 8 um the gate reaches VDD within
the precharge.

Since the release was redesigned and both devices moved into the n-well on
CB's top, ``pmid`` no longer goes below VSS and ``xpre`` is a thin-oxide
8 um device again (note "Precharge device's well below its source").
