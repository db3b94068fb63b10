* sarp_bootstrap: precharged bootstrapped switch with charge-leakage control
.subckt sarp_bootstrap vdd vss vin vout pre pre_b trk trk_b hld_b cbt
* gate: main gate, cbt/cbb: top and bottom of CB, guard: gate of the precharge
* protection PMOS and of the NMOS halves, lift: gate of the lift and guard PMOS
* Every PMOS with a terminal above VDD sits in one n-well on cbt, the highest
* node of the switch in every phase, which is a port so that the level above
* can hang the well's junction on it.

* main switch
xmain vin gate vout vss sg13_lv_nmos w=24u l=0.13u ng=12   ; 35 to 47 ohm over 0.1 to 1.1 V at 0.92 VDD

* bootstrap capacitor, 18 x 62.5 fF from the charge balance at Vin = VDD with
* the thick-oxide lift path and the n-well junction on cbt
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
xcb10 cbt cbb cap_cmim w=6.4u l=6.4u
xcb11 cbt cbb cap_cmim w=6.4u l=6.4u
xcb12 cbt cbb cap_cmim w=6.4u l=6.4u
xcb13 cbt cbb cap_cmim w=6.4u l=6.4u
xcb14 cbt cbb cap_cmim w=6.4u l=6.4u
xcb15 cbt cbb cap_cmim w=6.4u l=6.4u
xcb16 cbt cbb cap_cmim w=6.4u l=6.4u
xcb17 cbt cbb cap_cmim w=6.4u l=6.4u

* precharge pair
* xprot's well is on cbt, not on the gate: a well on the gate sat 0.8 V below
* pmid in every precharge. With its threshold no longer lowered by that
* forward bias, xprot is twice as wide.
xpre  pmid pre_b vdd cbt sg13_lv_pmos w=8u l=0.13u ng=4      ; pmid stays within 0.45 V of VDD
xprot gate guard pmid cbt sg13_hv_pmos w=16u l=0.4u ng=4     ; gate to 0.95 VDD in about 1 ns at slow_cold

* lift and guard
* xlift and xrech are thick-oxide because the gate is pulled to VSS while CB
* still holds VDD plus part of the input.
xlift gate lift cbt cbt sg13_hv_pmos w=8u l=0.4u ng=4      ; lifts the gate in about 1 ns at slow_cold
xguard guard lift gate cbt sg13_lv_pmos w=2u l=0.13u        ; guard follows the gate within 0.1 V
xrech vdd gate cbt cbt sg13_hv_pmos w=24u l=0.4u ng=6     ; CB back to VDD within the hold at slow, 0.3 V of overdrive
* The guard starts at VDD-VT with trk, so that the lift never sees the
* precharge PMOS with its gate at VSS and its source above VDD.
xgpre vdd trk guard vss sg13_hv_nmos w=1u l=0.45u          ; only lifts the small guard node

* input transmission gates
* The input gate is long on purpose: it sets the lift's slew, and its lag
* at the full-scale slew is only 15 mV.
xtgbn vin guard cbb vss sg13_lv_nmos w=0.5u l=0.4u
xtgbp vin trk_b cbb vdd sg13_lv_pmos w=0.5u l=0.4u
* xtgc cuts the lift from CB's bottom at the start of hold, before the guard
* is down, so that xlifth raises the lift at once.
xtgln tlm guard lift vss sg13_lv_nmos w=0.5u l=0.13u
xtgc cbb hld_b tlm vss sg13_lv_nmos w=0.5u l=0.13u
xtglp cbb trk_b lift vdd sg13_lv_pmos w=0.5u l=0.13u       ; small, its edge kicks lift below VSS
* The lift node must fall at once at low inputs, where xtglp stops near |VT|
* and the guard is not up yet; xtglt does that whatever the thresholds are.
xtglt cbb trk lift vss sg13_lv_nmos w=1u l=0.13u          ; pulls the lift to CB's bottom against xlift's coupling, which sets the track's pace at slow_cold

* lift release
xliftp lift pre_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u      ; holds lift through precharge
xlifth lift hld_b vdd vdd sg13_lv_pmos w=1u l=0.13u        ; small, its gate kicks lift above VDD when rel falls

* protected pull-downs
* The gate's pull-down waits for the lift: xgdlf conducts only once the lift
* node is high, when xlift no longer joins CB's top to the gate, so the gate
* never drags CB's bottom below VSS.
xgdhv gate vdd gdmid vss sg13_hv_nmos w=16u l=0.45u ng=4   ; sees VDD+Vin, hv cascode of the pull-down
xgdlv gdmid rel gdlow vss sg13_lv_nmos w=8u l=0.13u ng=4   ; its fall with rel kicks the gate below VSS
xgdlf gdlow lift vss vss sg13_lv_nmos w=4u l=0.13u ng=2    ; small, its gate loads the lift node
xgrhv guard vdd gmid vss sg13_hv_nmos w=4u l=0.45u ng=2    ; guard down ahead of CB's bottom
xgrp gmid pre vss vss sg13_lv_nmos w=0.5u l=0.13u          ; guard at VSS in precharge
xgrh gmid rel vss vss sg13_lv_nmos w=2u l=0.13u
xcbd cbb pre vss vss sg13_lv_nmos w=2u l=0.13u             ; CB's bottom at VSS while the precharge lifts cbt through the well
xcbr cbb rel vss vss sg13_lv_nmos w=2u l=0.13u             ; CB's bottom down in hold, under the gate's fall

* release
xreln rel hld_b vss vss sg13_lv_nmos w=1u l=0.13u
xrelp rel hld_b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2     ; rel up through 40 fF in 60 ps
.ends sarp_bootstrap
