* The cells of bench clock
.subckt sarp_phasegen vdd vss clk out
xn out clk vss vss sg13_lv_nmos w=1u l=0.13u
.ends
