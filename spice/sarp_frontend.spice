* sarp_frontend: both sampling sides with their phase generator
.include sarp_pair_wells.spice

.subckt sarp_frontend vdd vss inp inn clk topp topn botp botn hold

xphase vdd vss clk pre pre_b trk trk_b smp rst hld hld_b hold sarp_phasegen

* both sides' switches, drawn as one common-centroid pair
xpair vdd vss inp inn botp botn topp topn pre pre_b trk trk_b hld_b smp rst cbtp cbtn sarp_pair
* The extraction has no junction of an n-well to the substrate, so those of
* the wells on CB's top are added here from the drawn shapes.
xwells cbtp cbtn vss sarp_pair_wells

* sampling arrays
xcsp topp botp sarp_caparray
xcsn topn botn sarp_caparray

* wire loads outside the pair
* bottom plate: Metal5 under 16 MIM units (about 60 um2 each at 7.1 aF/um2
* plus fringe) and 40 um of Metal3 from the array to the pair
cwbp botp vss 10f
cwbn botn vss 10f
* top plate: 40 um of Metal3 from the array to the pair and the comparator
cwtp topp vss 4f
cwtn topn vss 4f
* phases: about 30 um of Metal2 from the generator to the pair's edge, where
* the extracted pair takes over
cwpre pre vss 2.5f
cwpreb pre_b vss 2.5f
cwtrk trk vss 2.5f
cwtrkb trk_b vss 2.5f
cwhldb hld_b vss 2.5f
cwsmp smp vss 2.5f
cwrst rst vss 2.5f
.ends sarp_frontend
