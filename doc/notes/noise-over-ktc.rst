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

Not fixed yet. A wider weak switch moves its share only a little and costs
pedestal, and a linear resistor in the loop costs settling. The row stays in
signoff/pending with its figure while the corners are worked.

Figures so far, each from the noise bench on the schematic: a single 30 um reset
switch gave 113.8 uV at typical; the strong and weak pair with a 12 um weak
switch 120.8 uV at typical and 129.9 uV at fast; with an 8 um weak switch
124.2 uV and 133.4 uV. The figure follows the PMOS's share of the loop, as the
model's FNTO predicts.
