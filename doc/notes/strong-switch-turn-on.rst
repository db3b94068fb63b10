Strong reset switch pulled a floating bottom plate below VSS
============================================================

With the thick-oxide weak switch, the stress bench at slow_cold put 1.19 V
from drain to source on the main switch (-11 mV of margin) just after the
rail-to-rail step in hold. At the clock's rising edge the CDAC releases the
bottom plates, and the strong reset switch turns on about 0.5 ns later, before
the main switch conducts. Its gate falls through the first half of its swing
before the channel forms, and the gate-drain capacitance of the 60 um device
pulled the top plate 120 mV down. The bottom plate, floating, followed it to
-107 mV while the input sat at VDD. The thin weak switch had been strong
enough at slow_cold to refill the top plate during that edge.

We first turned the strong switch on with smp, while the CDAC still drives the
bottom plates, by gating rst with smp in the switch block. The strong switch
then yanked a top plate by up to 1 V against the CDAC stand-in's 100 ohm, the
bottom plate rose 0.7 V and had not come back when hold fell 150 ps later, and
the CDAC's gate capacitance kicked hold 94 mV above VDD. That was reverted.

Fix: the last stage of the strong driver has a 1 um NMOS, so the gate falls in
about 250 ps at slow_cold and the weak switch refills the top plate as the
charge arrives. The bottom plate now dips to -56 mV and the main switch keeps
35 mV of margin. The turn-on speed does not matter to the surge, which comes
later, in precharge. The driver's PMOS went from 12 to 4 um at the same time,
because its gate-drain capacitance kicked drvs 46 mV above VDD as the slow
stage began to fall.
