* sarp_bootstrap: precharged bootstrapped switch with charge-leakage control
.subckt sarp_bootstrap vdd vss vin vout pre pre_b trk trk_b hld_b
* gate: main gate, cbt/cbb: top and bottom of CB, guard: gate of the precharge
* protection PMOS and of the NMOS halves, lift: gate of the lift and guard PMOS

* main switch
xmain vin gate vout vss sg13_lv_nmos w=24u l=0.13u ng=12   ; 35 to 47 ohm over 0.1 to 1.1 V at 0.92 VDD

* bootstrap capacitor, 10 x 62.5 fF from the charge balance at Vin = VDD
xcb0 cbt cbb cap_cmim w=6.4u l=6.4u
xcb1 cbt cbb cap_cmim w=6.4u l=6.4u
xcb2 cbt cbb cap_cmim w=6.4u l=6.4u
xcb3 cbt cbb cap_cmim w=6.4u l=6.4u
xcb4 cbt cbb cap_cmim w=6.4u l=6.4u
xcb5 cbt cbb cap_cmim w=6.4u l=6.4u
xcb6 cbt cbb cap_cmim w=6.4u l=6.4u
xcb7 cbt cbb cap_cmim w=6.4u l=6.4u
xcb8 cbt cbb cap_cmim w=6.4u l=6.4u
xcb9 cbt cbb cap_cmim w=6.4u l=6.4u

* precharge pair
* Both are thick-oxide: pmid floats between precharges and is kicked 0.2 V
* past either rail, which a thin-oxide device would not stand.
xpre  pmid pre_b vdd vdd sg13_hv_pmos w=8u l=0.4u ng=4      ; gate to 0.95 VDD in about 1 ns
xprot gate guard pmid gate sg13_hv_pmos w=8u l=0.4u ng=4    ; same current as xpre, own n-well on gate

* lift and guard
xlift gate lift cbt cbt sg13_lv_pmos w=4u l=0.13u           ; lifts the gate in 0.5 ns, n-well on cbt
xguard guard lift gate gate sg13_lv_pmos w=2u l=0.13u       ; guard follows the gate within 0.1 V, n-well on gate
xrech vdd gate cbt cbt sg13_lv_pmos w=4u l=0.13u ng=2       ; recharges CB in 2 ns of hold, n-well on cbt
* The guard starts at VDD-VT with trk, so that the lift never sees the
* precharge PMOS with its gate at VSS and its source above VDD.
xgpre vdd trk guard vss sg13_hv_nmos w=0.5u l=0.45u         ; only lifts the small guard node

* input transmission gates
* The input gate is long on purpose: it sets the lift's slew, and its lag
* at the full-scale slew is only 15 mV.
xtgbn vin guard cbb vss sg13_lv_nmos w=0.5u l=0.8u
xtgbp vin trk_b cbb vdd sg13_lv_pmos w=0.5u l=0.8u
xtgln cbb guard lift vss sg13_lv_nmos w=0.5u l=0.13u        ; drives only the lift gates
xtglp cbb trk_b lift vdd sg13_lv_pmos w=0.5u l=0.13u        ; small, its edge kicks lift below VSS
* The lift node must fall at once at low inputs, where xtglp stops near |VT|
* and the guard is not up yet; xtglt does that whatever the thresholds are.
xtglt cbb trk lift vss sg13_lv_nmos w=0.3u l=0.13u

* lift release
xliftp lift pre_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u       ; holds lift through precharge
xlifth lift rel_b vdd vdd sg13_lv_pmos w=1u l=0.13u         ; outruns xtgln while the guard falls

* protected pull-downs
* The pull-down and rel's pull-up are sized for the extracted pair, whose
* wiring doubles the capacitance of the release path: hold must rise at least
* 100 ps after both gates are off, at slow_cold too.
xgdhv gate vdd gdmid vss sg13_hv_nmos w=16u l=0.45u ng=8    ; sees VDD+Vin, hv cascode of the pull-down
xgdlv gdmid rel vss vss sg13_lv_nmos w=8u l=0.13u ng=4      ; gate from VDD to 0.5 V in 150 ps at slow_cold
xgrhv guard vdd gmid vss sg13_hv_nmos w=1u l=0.45u
xgrp gmid pre vss vss sg13_lv_nmos w=0.5u l=0.13u           ; guard at VSS in precharge
xgrh gmid rel vss vss sg13_lv_nmos w=0.5u l=0.13u           ; guard falls with the gate in hold
xcbd cbb trk_b vss vss sg13_lv_nmos w=1u l=0.13u            ; CB's bottom down in 300 ps, slow enough for the gate to follow

* release
* The gate and the guard are pulled down only once CB's bottom is below about
* 0.35 V. Until then they ride down with CB through xlift and xguard, which
* keeps every device of the lift path within VDD+0.1 V.
xreln1 rel hld_b vss vss sg13_lv_nmos w=1u l=0.13u            ; rel down before pre rises
xreln2 rel cbb vss vss sg13_lv_nmos w=1.5u l=0.13u          ; half of xrelp2, so rel still trips near 0.35 V
xrelp1 relm hld_b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2     ; rel up through 20 fF in 100 ps
xrelp2 rel cbb relm vdd sg13_lv_pmos w=3u l=0.13u ng=2
xrelbn rel_b rel vss vss sg13_lv_nmos w=0.3u l=0.13u
xrelbp rel_b rel vdd vdd sg13_lv_pmos w=0.6u l=0.13u
.ends sarp_bootstrap
