Sarp noise: sampled noise estimated from .noise
* The phases are held static in precharge with the weak top-plate switch on,
* because a bootstrapped gate has no DC operating point in track. The gate then
* sits at VDD rather than VDD+Vin, so Ron is higher and the bandwidth lower than
* in track. The noise is integrated to 100 times the bandwidth measured here.

.param vcm={vdd/2}
vdd vdd 0 {vdd}
vaux vaux 0 {vdd}
vinp sp 0 dc {vcm} ac 0.5
vinn sn 0 dc {vcm} ac -0.5
rsp sp inp 25
rsn sn inn 25

* static precharge state
vpre pre 0 {vdd}
vpreb pre_b 0 0
vtrk trk 0 0
vtrkb trk_b 0 {vdd}
vhldb hld_b 0 {vdd}
vsmp smp 0 {vdd}
vrst rst 0 0
vhold hold 0 0

* both sides with the wire loads that sarp_frontend gives outside the pair
xpair vdd 0 inp inn botp botn topp topn pre pre_b trk trk_b hld_b smp rst sarp_pair
xcsp topp botp sarp_caparray
xcsn topn botn sarp_caparray
cwbp botp 0 10f
cwbn botn 0 10f
cwtp topp 0 4f
cwtn topn 0 4f

* comparator and CDAC stand-ins as in the fixture, CDAC off
xcmpp vaux topp ctail 0 sg13_lv_nmos w=8u l=0.13u ng=4
xcmpn vaux topn ctail 0 sg13_lv_nmos w=8u l=0.13u ng=4
xctail ctail vaux 0 0 sg13_lv_nmos w=1u l=1u
ccmpp topp 0 3f
ccmpn topn 0 3f
vholdb hold_b 0 {vdd}
xcdacpn botp hold 0 0 sg13_lv_nmos w=8u l=0.13u ng=4
xcdacpp botp hold_b 0 vaux sg13_lv_pmos w=16u l=0.13u ng=8
xcdacnn botn hold 0 0 sg13_lv_nmos w=8u l=0.13u ng=4
xcdacnp botn hold_b 0 vaux sg13_lv_pmos w=16u l=0.13u ng=8

* differential voltage across the sampling capacitors
bcap ncap 0 v = (v(topp)-v(botp))-(v(topn)-v(botn))

* a copy of one top plate as it is held, to measure Cs+Ctop at 1 MHz, with
* the reset switches of the schematic
.include spice/sarp_bpswitch.spice
vctest ctest 0 dc {vcm} ac 1
xcstest ctest 0 sarp_caparray
xrstest vdd 0 ctest 0 0 sarp_bpswitch
xcmptest vaux ctest ctailtest 0 sg13_lv_nmos w=8u l=0.13u ng=4
xctailtest ctailtest vaux 0 0 sg13_lv_nmos w=1u l=1u
cwtest ctest 0 7f

.control
set num_threads=1
op
let vgs_op = v(xpair.xbsp.gate) - v(inp)
echo "vgs_op = $&vgs_op"
ac dec 20 1k 1T
write noise_ac.raw v(ncap) i(vctest)
noise v(ncap) vinp dec 20 1k 1T
setplot noise1
write noise.raw onoise_spectrum
.endc
.end
