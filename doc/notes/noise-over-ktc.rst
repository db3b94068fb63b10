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

Fix: the weak path is a 16 um lv PMOS behind a 500 ohm rppd resistor. The
resistor now carries most of the loop's resistance at the sampling instant
and makes only 4kTR, while the PMOS keeps about 90 ohm. The bench gives 116.1
uV at fast and 108.0 uV at slow, both at 125 C, against kT/(Cs+Ctop) of 107.5
and 97.8 uV (``signoff sim signoff/sarp.toml noise --corner fast``,
schematic).

A thick-oxide weak switch (FNTO 1.0) of 20 um by 0.4 um brought the noise to
108.9 uV at fast, but it failed SFDR at slow_cold (note "Thick-oxide weak
switch nonlinear at slow_cold").

Figures of the first bench, each on the schematic and in the precharge state:
a single 30 um reset switch gave 113.8 uV at typical; the strong and weak pair with a 12 um weak
switch 120.8 uV at typical and 129.9 uV at fast; with an 8 um weak switch
124.2 uV and 133.4 uV. The figure follows the PMOS's share of the loop, as the
model's FNTO predicts.
