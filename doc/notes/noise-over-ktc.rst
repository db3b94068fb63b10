Sampled noise above kT/C
========================

The noise bench gives 124 uV at typical and 133 uV at fast (125 C), against
kT/(Cs+Ctop) of 102.5 uV and about 108 uV. Taking the comparator stand-in or
the reset drivers out changed nothing, and an ideal-gate main switch gave the
same figure. A bare RC of 25 ohm, a switch and 1 pF, run through .noise, gives
kT/C within 1 % with an NMOS switch and 30 % above it with a PMOS switch: the
kit's lv PMOS model sets FNTO = 1.85, which scales its channel thermal noise by
1.85 even at VDS = 0, while the NMOS model has 1.0. The top-plate reset PMOS is
most of the sampling loop's resistance, so the loop's noise is about 1.6 times
kT/C in power.

The bench was also in the wrong state. It held the phases in precharge, where
the main gate sits at VDD rather than VDD+Vin, so the main switch showed about
1.3 kohm at slow instead of the 40 ohm it has at the sampling instant. The
bench now freezes the state just before smp falls: track on, the strong reset
switch off and the weak one on, and each main gate pinned at the level that a
transient of the whole front end reaches at that input. In that state the weak
PMOS carries about 80 % of the loop's resistance, and the 8 um lv switch gave
140.3 uV at fast.

Fix: the weak switch is a thick-oxide PMOS (FNTO 1.0) of 20 um by 0.4 um. Its
resistance (about 450 ohm at typical) no longer adds excess noise, and its
charge sets the pedestal no worse than the thin one did. The sampled noise is
then within 1.5 % of kT/(Cs+Ctop): 103.5 uV at typical, 98.7 uV at slow and
108.9 uV at fast, all at 125 C (``signoff sim signoff/sarp.toml noise
--corner fast``, schematic). 30 um gave 109.0 uV at fast.

Figures of the first bench, each on the schematic and in the precharge state: a single 30 um reset
switch gave 113.8 uV at typical; the strong and weak pair with a 12 um weak
switch 120.8 uV at typical and 129.9 uV at fast; with an 8 um weak switch
124.2 uV and 133.4 uV. The figure follows the PMOS's share of the loop, as the
model's FNTO predicts.
