Thick-oxide weak switch nonlinear at slow_cold
==============================================

To bring the sampled noise back to kT/C we first made the weak top-plate switch
a thick-oxide PMOS, whose model has no excess thermal noise. At 20 um by 0.4 um
it gave 108.9 uV at fast, but the sfdr bench at slow_cold fell to 51.1 dB
(HD3), against 84.5 dB with the 8 um lv switch. At ss, -40 C and 1.08 V the hv
PMOS has only about 0.35 V of overdrive. The current that the near-Nyquist
input draws through Cs lifts the top plate by up to 100 mV through the switch,
which at that overdrive changes its resistance, and its turn-off instant, with
the signal. 60 um gave 75.1 dB, and 80 um raised the pedestal's sigma to 366
uV with a common-mode step of 42 mV. The hv device's channel charge for a
given conductance is about ten times the lv one's, because it scales with L
squared, so no width met both rows.

Fix: the weak path is an lv PMOS of 16 um behind a 500 ohm rppd resistor. The
PMOS sees only a few mV at the sampling instant, so it stays linear, and the
linear resistor sets the loop's resistance and noise. sfdr at slow_cold is
82.1 dB, noise at fast 116.1 uV and the pedestal's 3 sigma band -369 to +328
uV at typical, all from ``signoff sim signoff/sarp.toml`` on the schematic.
