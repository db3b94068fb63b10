Sarp function: held samples of a full-scale staircase
* eight differential levels from -1.0 to +1.0 V in steps of 2/7 V, one a
* period after a warm-up sample, each change made in hold 1.5 ns before the
* clock rises, after every read

.param vcm={vdd/2}
vdd vdd 0 {vdd}
vaux vaux 0 {vdd}
vclk sclk 0 pulse(0 {vdd} 5n 50p 50p 9.95n 20n)

vinp sp 0 pwl(0 {vcm-0.5}
+ 43.5n {vcm-0.5}         43.6n {vcm-0.357143}
+ 63.5n {vcm-0.357143}    63.6n {vcm-0.214286}
+ 83.5n {vcm-0.214286}    83.6n {vcm-0.071429}
+ 103.5n {vcm-0.071429}   103.6n {vcm+0.071429}
+ 123.5n {vcm+0.071429}   123.6n {vcm+0.214286}
+ 143.5n {vcm+0.214286}   143.6n {vcm+0.357143}
+ 163.5n {vcm+0.357143}   163.6n {vcm+0.5})
vinn sn 0 pwl(0 {vcm+0.5}
+ 43.5n {vcm+0.5}         43.6n {vcm+0.357143}
+ 63.5n {vcm+0.357143}    63.6n {vcm+0.214286}
+ 83.5n {vcm+0.214286}    83.6n {vcm+0.071429}
+ 103.5n {vcm+0.071429}   103.6n {vcm-0.071429}
+ 123.5n {vcm-0.071429}   123.6n {vcm-0.214286}
+ 143.5n {vcm-0.214286}   143.6n {vcm-0.357143}
+ 163.5n {vcm-0.357143}   163.6n {vcm-0.5})

vdacp dacp 0 0
vdacn dacn 0 0
.include benches/fixture.spice

* trtol 1 makes the time step resolve the edges that hold_margin_ps is read
* from. reltol stays at 1e-4, where the operating point converges at fast.
.options method=gear reltol=1e-4 trtol=1 rshunt=1e12 klu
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
