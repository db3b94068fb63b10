NAND stack nodes left below VSS
===============================

The stack nodes of ``xholdg`` and ``xtrkg`` sat as low as -105 mV at fast and
-102 mV at slow_cold for about 10 ns, half of every period. In both gates the
upper input fell first (``h``, ``s``) and cut the node off at VSS, and the
lower input (``hd``, ``td``) fell later and dumped its device's channel charge
onto the floating node. Nothing restored it until the next clock edge, so the
upper NMOS and the stack-node capacitor saw more than VDD+0.1 V for the whole
half period. ``xpreg`` and ``xrstg`` were fine because their lower input falls
first.

Fix: in every NAND the input that falls last now drives the upper device
(``xtrkg td s``, ``xholdg hd h``). When the lower input falls, the stack node
stays tied to the output through the upper device and rises with it. The
stack-node capacitor is no longer needed and was removed from the NAND, which
also pays for the power of the other phase generator changes (``phase_power``
is 49.2 uW at typical, as before).

The new order has a side effect. The upper device's channel now rises with
the output while its gate is held high by a delay stage, and this kicked
``td`` and ``hd`` about 0.1 V above VDD at fast through the standard stage's
0.15/0.3 um output. ``xtd`` and ``xhd2`` have a 0.45/0.9 um output, which
keeps the kick near 50 mV.
