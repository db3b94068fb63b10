* run at tt, 1.2 V, 125 C
.param vdd=1.2
.subckt sarp_switch a b g
xm a g b 0 sg13_lv_nmos w=2u l=0.13u
.ends
xs in out g sarp_switch
.end
