* sarp_pair: both sides' bootstrapped switches and top-plate reset switches, as drawn
.include sarp_bootstrap.spice
.include sarp_bpswitch.spice

.subckt sarp_pair vdd vss inp inn botp botn topp topn pre pre_b trk trk_b hld_b smp rst cbtp cbtn
xbsp vdd vss inp botp pre pre_b trk trk_b hld_b cbtp sarp_bootstrap
xbsn vdd vss inn botn pre pre_b trk trk_b hld_b cbtn sarp_bootstrap
xrsp vdd vss topp smp rst sarp_bpswitch
xrsn vdd vss topn smp rst sarp_bpswitch
.ends sarp_pair
