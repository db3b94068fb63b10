Sarp noise: sampled noise estimated from .noise, in the state of the sampling instant
* ngspice has no periodic noise analysis, so the loop is frozen just before smp
* falls: track on, strong top-plate switch off, weak one on, and each main
* gate at the bootstrapped level that a transient of the same blocks reaches at
* that input after 8 ns of track. The noise is integrated to 100 times the
* bandwidth of that state. Both sides are the blocks' schematics.

.include spice/sarp_bootstrap.spice
.include spice/sarp_bpswitch.spice

.param vcm={vdd/2}
vdd vdd 0 {vdd}
vaux vaux 0 {vdd}

vinp sp 0 dc {vcm} ac 0.5
vinn sn 0 dc {vcm} ac -0.5
rsp sp inp 25
rsn sn inn 25

* phases: one sample from hold through precharge into track, 50 ps edges
* The dc value of each is its level in the frozen state, which the operating
* point of .noise uses.
vhldb hld_b 0 dc {vdd} pwl(0 0 1n 0 1.05n {vdd})
vsmp smp 0 dc {vdd} pwl(0 0 1n 0 1.05n {vdd})
vrst rst 0 dc 0 pwl(0 0 1n 0 1.05n {vdd} 4.9n {vdd} 4.95n 0)
vpre pre 0 dc 0 pwl(0 0 1.2n 0 1.25n {vdd} 2.6n {vdd} 2.65n 0)
vpreb pre_b 0 dc {vdd} pwl(0 {vdd} 1.2n {vdd} 1.25n 0 2.6n 0 2.65n {vdd})
vtrk trk 0 dc {vdd} pwl(0 0 2.8n 0 2.85n {vdd})
vtrkb trk_b 0 dc 0 pwl(0 {vdd} 2.8n {vdd} 2.85n 0)

xbsp vdd 0 inp botp pre pre_b trk trk_b hld_b cbtp sarp_bootstrap
xcsp topp botp sarp_caparray
xrsp vdd 0 topp smp rst sarp_bpswitch
xbsn vdd 0 inn botn pre pre_b trk trk_b hld_b cbtn sarp_bootstrap
xcsn topn botn sarp_caparray
xrsn vdd 0 topn smp rst sarp_bpswitch

* A bootstrapped gate floats in DC, so each is pinned for the operating point
* at its level from the transient, through a resistor that is open in the
* transient. The source is noiseless and holds the gate still in AC, which
* changes nothing because the main switch carries no DC current.
vgp gatep 0 dc {vdd+vcm}
rgp gatep xbsp.gate 1e15
vgn gaten 0 dc {vdd+vcm}
rgn gaten xbsn.gate 1e15

* wire loads that sarp_frontend gives outside the pair
cwbp botp 0 10f
cwbn botn 0 10f
cwtp topp 0 4f
cwtn topn 0 4f

* comparator stand-in as in the fixture, CDAC stand-in off
xcmpp vaux topp ctail 0 sg13_lv_nmos w=8u l=0.13u ng=4
xcmpn vaux topn ctail 0 sg13_lv_nmos w=8u l=0.13u ng=4
xctail ctail vaux 0 0 sg13_lv_nmos w=1u l=1u
ccmpp topp 0 3f
ccmpn topn 0 3f
vhold hold 0 0
vholdb hold_b 0 {vdd}
xcdacpn botp hold 0 0 sg13_lv_nmos w=8u l=0.13u ng=4
xcdacpp botp hold_b 0 vaux sg13_lv_pmos w=16u l=0.13u ng=8
xcdacnn botn hold 0 0 sg13_lv_nmos w=8u l=0.13u ng=4
xcdacnp botn hold_b 0 vaux sg13_lv_pmos w=16u l=0.13u ng=8

* differential voltage across the sampling capacitors
bcap ncap 0 v = (v(topp)-v(botp))-(v(topn)-v(botn))

* a copy of one top plate as it is held, to measure Cs+Ctop at 1 MHz
vctest ctest 0 dc {vcm} ac 1
xcstest ctest 0 sarp_caparray
xrstest vdd 0 ctest 0 0 sarp_bpswitch
xcmptest vaux ctest ctailtest 0 sg13_lv_nmos w=8u l=0.13u ng=4
xctailtest ctailtest vaux 0 0 sg13_lv_nmos w=1u l=1u
cwtest ctest 0 7f

.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
save v(xbsp.gate) v(xbsn.gate) v(inp) v(inn)
tran 20p 10.8n
meas tran gatep find v(xbsp.gate) at=10.8n
meas tran gaten find v(xbsn.gate) at=10.8n
meas tran inputp find v(inp) at=10.8n
let vgs_sample = gatep - inputp
echo "vgs_sample = $&vgs_sample"
alter vgp dc = $&gatep
alter vgn dc = $&gaten
alter rgp = 1
alter rgn = 1

save all
op
let vgs_op = v(xbsp.gate) - v(inp)
echo "vgs_op = $&vgs_op"
ac dec 20 1k 1T
write noise_ac.raw v(ncap) i(vctest)
noise v(ncap) vinp dec 20 1k 1T
setplot noise1
write noise.raw onoise_spectrum
.endc
.end
