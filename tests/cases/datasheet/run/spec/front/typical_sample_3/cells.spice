* The cells of bench front
* sarp_pair, extracted by Magic
.subckt sarp_pair vdd vss inp inn topp topn
X0 topp inp vss vss sg13_lv_nmos w=2u l=0.13u
X1 topn inn vss vss sg13_lv_nmos w=2u l=0.13u
.ends
