Sarp pair VGS: main-switch VGS at the sampling edge for inputs at both rails and mid-supply
* The phases come from pulse sources with 50 ps edges through 50 ohm into kit
* inverters, with the phase generator's timing at typical. Each side takes a
* warm-up sample at mid-supply, then VSS, VDD/2 and VDD (inn the reverse),
* every change made in hold.

.param vcm={vdd/2}
vdd vdd 0 {vdd}
vaux vaux 0 {vdd}

* inputs, 25 ohm per leg
vinp sp 0 pwl(0 {vcm} 16n {vcm} 16.1n 0 36n 0 36.1n {vcm} 56n {vcm} 56.1n {vdd})
vinn sn 0 pwl(0 {vcm} 16n {vcm} 16.1n {vdd} 36n {vdd} 36.1n {vcm} 56n {vcm} 56.1n 0)
rsp sp inp 25
rsn sn inn 25

* phase sources, each the inverse of its phase, for a clock that rises at 1 ns
vsmp smpsrc 0 pulse({vdd} 0 1n 50p 50p 9.95n 20n)
vrst rstsrc 0 pulse({vdd} 0 1n 50p 50p 3.95n 20n)
vpre presrc 0 pulse({vdd} 0 1.25n 50p 50p 1.35n 20n)
vtrk trksrc 0 pulse({vdd} 0 2.9n 50p 50p 8.35n 20n)
vhld hldsrc 0 pulse(0 {vdd} 11.6n 50p 50p 9.35n 20n)
vhold holdsrc 0 pulse({vdd} 0 12.6n 50p 50p 8.35n 20n)
rsmp smpsrc smpin 50
rrst rstsrc rstin 50
rpre presrc prein 50
rtrk trksrc trkin 50
rhld hldsrc hldin 50
rhold holdsrc holdin 50

* phase drivers, the complements one inverter later as in the phase generator
xismp smp smpin vdd 0 sg13g2_inv_4
xirst rst rstin vdd 0 sg13g2_inv_4
xipre pre prein vdd 0 sg13g2_inv_4
xipreb pre_b pre vdd 0 sg13g2_inv_4
xitrk trk trkin vdd 0 sg13g2_inv_4
xitrkb trk_b trk vdd 0 sg13g2_inv_4
xihldb hld_b hldin vdd 0 sg13g2_inv_4
xihold hold holdin vdd 0 sg13g2_inv_4
xiholdb hold_b hold vdd 0 sg13g2_inv_4

xdut vdd 0 inp inn botp botn topp topn pre pre_b trk trk_b hld_b smp rst cbtp cbtn sarp_pair

* n-well junctions on CB's top, which the extraction leaves out
.include spice/sarp_pair_wells.spice
xwells cbtp cbtn 0 sarp_pair_wells

* sampling arrays, and the wire loads that sarp_frontend gives outside the pair
.include spice/sarp_caparray.spice
xcsp topp botp sarp_caparray
xcsn topn botn sarp_caparray
cwbp botp 0 10f
cwbn botn 0 10f
cwtp topp 0 4f
cwtn topn 0 4f
cwpre pre 0 2.5f
cwpreb pre_b 0 2.5f
cwtrk trk 0 2.5f
cwtrkb trk_b 0 2.5f
cwhldb hld_b 0 2.5f
cwsmp smp 0 2.5f
cwrst rst 0 2.5f

* comparator input pair and CDAC stand-ins as in the front end's fixture, the
* CDAC taking both bottom plates to VSS while hold is high
xcmpp vaux topp ctail 0 sg13_lv_nmos w=8u l=0.13u ng=4
xcmpn vaux topn ctail 0 sg13_lv_nmos w=8u l=0.13u ng=4
xctail ctail vaux 0 0 sg13_lv_nmos w=1u l=1u
ccmpp topp 0 3f
ccmpn topn 0 3f
xcdacpn botp hold 0 0 sg13_lv_nmos w=8u l=0.13u ng=4
xcdacpp botp hold_b 0 vaux sg13_lv_pmos w=16u l=0.13u ng=8
xcdacnn botn hold 0 0 sg13_lv_nmos w=8u l=0.13u ng=4
xcdacnp botn hold_b 0 vaux sg13_lv_pmos w=16u l=0.13u ng=8

.options method=gear reltol=1e-4 rshunt=1e12 klu
.control
set num_threads=1
save v(inp) v(inn) v(botp) v(botn) v(smp) v(trk) v(pre) v(xdut.xbsp.gate) v(xdut.xbsn.gate)
tran 20p 75n
write pair_vgs.raw
.endc
.end
