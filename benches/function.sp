Sarp function: held samples of a full-scale staircase
* eight differential levels from -1.0 to +1.0 V in steps of 2/7 V, one a
* period after a warm-up sample, each change made in hold

.param vcm={vdd/2}
vdd vdd 0 {vdd}
vaux vaux 0 {vdd}
vclk sclk 0 pulse(0 {vdd} 5n 50p 50p 9.95n 20n)

vinp sp 0 pwl(0 {vcm-0.5}
+ 42n {vcm-0.5}       42.1n {vcm-0.357143}
+ 62n {vcm-0.357143}  62.1n {vcm-0.214286}
+ 82n {vcm-0.214286}  82.1n {vcm-0.071429}
+ 102n {vcm-0.071429} 102.1n {vcm+0.071429}
+ 122n {vcm+0.071429} 122.1n {vcm+0.214286}
+ 142n {vcm+0.214286} 142.1n {vcm+0.357143}
+ 162n {vcm+0.357143} 162.1n {vcm+0.5})
vinn sn 0 pwl(0 {vcm+0.5}
+ 42n {vcm+0.5}       42.1n {vcm+0.357143}
+ 62n {vcm+0.357143}  62.1n {vcm+0.214286}
+ 82n {vcm+0.214286}  82.1n {vcm+0.071429}
+ 102n {vcm+0.071429} 102.1n {vcm-0.071429}
+ 122n {vcm-0.071429} 122.1n {vcm-0.214286}
+ 142n {vcm-0.214286} 142.1n {vcm-0.357143}
+ 162n {vcm-0.357143} 162.1n {vcm-0.5})

vdacp dacp 0 0
vdacn dacn 0 0
.include benches/fixture.spice

.options method=gear reltol=1e-4 rshunt=1e12 klu
.control
set num_threads=1
save v(topp) v(topn) v(hold) v(sp) v(sn) v(xdut.pre)
+ v(xdut.xpair.xbsp.gate) v(xdut.xpair.xbsn.gate) v(xdut.xpair.xbsp.cbb) v(xdut.xpair.xbsn.cbb)
* The same nets in the extracted pair, which signoff does not rename below the
* deck's own instances. ngspice skips whichever pair of names is absent.
save v(xdut.xpair.xbsp_gate) v(xdut.xpair.xbsn_gate) v(xdut.xpair.xbsp_cbb) v(xdut.xpair.xbsn_cbb)
tran 20p 184n
write function.raw
.endc
.end
