* sarp_frontend: both sampling sides with their phase generator
.subckt sarp_frontend vdd vss inp inn clk topp topn botp botn hold

xphase vdd vss clk pre pre_b trk trk_b smp rst hld hld_b hold sarp_phasegen

* positive side
xbsp vdd vss inp botp pre pre_b trk trk_b hld_b sarp_bootstrap
xcsp topp botp sarp_caparray
xrsp vdd vss topp smp rst sarp_bpswitch

* negative side
xbsn vdd vss inn botn pre pre_b trk trk_b hld_b sarp_bootstrap
xcsn topn botn sarp_caparray
xrsn vdd vss topn smp rst sarp_bpswitch

* wire loads
* bottom plate: Metal5 under 16 MIM units (about 60 um2 each at 7.1 aF/um2
* plus fringe) and 40 um of Metal3 to the switch
cwbp botp vss 10f
cwbn botn vss 10f
* top plate: 40 um of Metal3 to the reset switch and the comparator
cwtp topp vss 4f
cwtn topn vss 4f
* phases: about 120 um of Metal2 from the generator to both sides
cwpre pre vss 10f
cwpreb pre_b vss 10f
cwtrk trk vss 10f
cwtrkb trk_b vss 10f
cwhldb hld_b vss 10f
cwsmp smp vss 10f
cwrst rst vss 10f
.ends sarp_frontend
