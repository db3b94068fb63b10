* sarp_bpswitch: top-plate reset switches and their drivers
.subckt sarp_bpswitch vdd vss top smp rst

* Two PMOS switches in parallel. The strong one takes the surge of precharge
* and lift and opens early in track, while the weak one is still on and
* returns its charge to VDD. The weak one alone sets the sampling instant,
* so its channel charge is the only pedestal.

* weak switch, about 240 ohm: its charge keeps the differential pedestal,
* offset and 3 sigma together, within 1 mV
xweak top drvw vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4

* strong switch, about 35 ohm with the weak one: the surge of precharge and
* lift stays 80 mV below the reset devices' rating at slow
xstrong top drvs vdd vdd sg13_lv_pmos w=60u l=0.13u ng=30

* weak driver, three stages from smp, 40 ps edge into 17 fF
xwn1 sw1 smp vss vss sg13_lv_nmos w=0.5u l=0.13u
xwp1 sw1 smp vdd vdd sg13_lv_pmos w=1u l=0.13u
xwn2 sw2 sw1 vss vss sg13_lv_nmos w=1u l=0.13u
xwp2 sw2 sw1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xwn3 drvw sw2 vss vss sg13_lv_nmos w=2u l=0.13u
xwp3 drvw sw2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

* strong driver, three stages from rst into about 100 fF
xsn1 ss1 rst vss vss sg13_lv_nmos w=0.5u l=0.13u
xsp1 ss1 rst vdd vdd sg13_lv_pmos w=1u l=0.13u
xsn2 ss2 ss1 vss vss sg13_lv_nmos w=2u l=0.13u
xsp2 ss2 ss1 vdd vdd sg13_lv_pmos w=4u l=0.13u
xsn3 drvs ss2 vss vss sg13_lv_nmos w=6u l=0.13u ng=3
xsp3 drvs ss2 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6
.ends sarp_bpswitch
