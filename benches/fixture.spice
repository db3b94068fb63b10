* Sarp testbench fixture: source impedances, the front end and its loads

* sources
rsp sp inp 25
rsn sn inn 25
rclk sclk clk 50

.include spice/sarp_frontend.spice
xdut vdd 0 inp inn clk topp topn botp botn hold sarp_frontend

* comparator input pair stand-in, fed from vaux so that it stays out of the
* front end's supply current
xcmpp vaux topp ctail 0 sg13_lv_nmos w=8u l=0.13u ng=4
xcmpn vaux topn ctail 0 sg13_lv_nmos w=8u l=0.13u ng=4
xctail ctail vaux 0 0 sg13_lv_nmos w=1u l=1u
ccmpp topp 0 3f
ccmpn topn 0 3f

* CDAC stand-in: 100 ohm transmission gates that take the bottom plates to
* the levels dacp and dacn while hold is high
xholdbn hold_b hold 0 0 sg13_lv_nmos w=1u l=0.13u
xholdbp hold_b hold vaux vaux sg13_lv_pmos w=2u l=0.13u
xcdacpn botp hold dacp 0 sg13_lv_nmos w=8u l=0.13u ng=4
xcdacpp botp hold_b dacp vaux sg13_lv_pmos w=16u l=0.13u ng=8
xcdacnn botn hold dacn 0 sg13_lv_nmos w=8u l=0.13u ng=4
xcdacnp botn hold_b dacn vaux sg13_lv_pmos w=16u l=0.13u ng=8
