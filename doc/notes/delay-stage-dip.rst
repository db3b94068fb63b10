Delay-stage node below VSS
==========================

The stress bench found the inner node of every long-channel delay stage in the
phase generator 0.35 V below VSS for a moment after a falling input, and the
stack nodes of its NAND gates 0.19 V below. The long NMOS dumps its channel
charge onto a node of about 2 fF when it turns off.

Fix: a PMOS capacitor (0.5/0.8 um) on the inner node of each delay stage, with
the NMOS shortened from 1.25 um to 0.6 um to keep the delay near 210 ps a stage,
and a PMOS capacitor on each NAND stack node. The falling-input stage of the
non-overlap loop got an NMOS capacitor for its overshoot above VDD.
