* sarp_bpswitch: top-plate reset switches and their drivers
.subckt sarp_bpswitch vdd vss top smp rst

* Two PMOS switches in parallel. The strong one takes the surge of precharge
* and lift and opens early in track, while the weak one is still on and
* returns its charge to VDD. The weak one alone sets the sampling instant,
* so its channel charge is the only pedestal.

* weak switch, 16 um lv PMOS behind a 500 ohm poly resistor
* The kit's lv PMOS makes 1.85 times the thermal noise of its resistance
* (FNTO), so it is kept to about 90 ohm of the loop and the linear resistor
* sets the loop's resistance at the sampling instant. A thick-oxide switch
* alone was quiet but, with little overdrive at slow_cold, so nonlinear that
* SFDR fell to 51 dB there.
xrw top topw vss rppd w=1u l=1.65u                           ; 500 ohm
xweak topw drvw vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8

* strong switch, about 40 ohm: the surge of precharge and lift keeps the top
* plate within 80 mV of VDD while this switch's gate is at VSS
xstrong top drvs vdd vdd sg13_lv_pmos w=60u l=0.13u ng=15

* weak driver, three stages from smp, 40 ps edge into the 45 fF gate
xwn1 sw1 smp vss vss sg13_lv_nmos w=0.5u l=0.13u
xwp1 sw1 smp vdd vdd sg13_lv_pmos w=1u l=0.13u
xwn2 sw2 sw1 vss vss sg13_lv_nmos w=1.5u l=0.13u
xwp2 sw2 sw1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xwn3 drvw sw2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xwp3 drvw sw2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4

* strong driver, three stages from rst into about 100 fF
* The last NMOS is small on purpose. Its slow edge (about 250 ps at slow_cold)
* lets the weak switch refill the top plate while the strong switch's gate
* couples into it before the channel forms. A fast edge pulls the top plate,
* and with it the bottom plate that floats before precharge, about 0.1 V
* below VSS.
xsn1 ss1 rst vss vss sg13_lv_nmos w=0.5u l=0.13u
xsp1 ss1 rst vdd vdd sg13_lv_pmos w=1u l=0.13u
xsn2 ss2 ss1 vss vss sg13_lv_nmos w=1.5u l=0.13u          ; loads ss1, which rst's edge kicks past the rails
xsp2 ss2 ss1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xsn3 drvs ss2 vss vss sg13_lv_nmos w=1u l=0.13u
xsp3 drvs ss2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

.ends sarp_bpswitch
