Sarp model fit: slow full-scale ramp with a CDAC step in every hold
* inp ramps from 0 to VDD over 24 periods and inn from VDD to 0. Halfway
* through every hold the CDAC stand-in lifts both bottom plates by 50 mV,
* which moves the held top plates by the attenuation times 50 mV.

.param vcm={vdd/2}
.param ramp=480n
.param dacstep=0.05
vdd vdd 0 {vdd}
vaux vaux 0 {vdd}
vclk sclk 0 pulse(0 {vdd} 5n 50p 50p 9.95n 20n)
vinp sp 0 pwl(0 0 40n 0 {40n+ramp} {vdd})
vinn sn 0 pwl(0 {vdd} 40n {vdd} {40n+ramp} 0)

* up at 20.5 ns, 3.5 to 4.6 ns into the hold that starts near 16 ns at
* every corner, and down in the next track, where the CDAC is off
vdacp dacp 0 pulse(0 {dacstep} 20.5n 50p 50p 8n 20n)
vdacn dacn 0 pulse(0 {dacstep} 20.5n 50p 50p 8n 20n)
.include benches/fixture.spice

* At a 50 ps maximum step the fitted model's SFDR is within 0.05 dB of a 10 ps run.
.options method=gear reltol=1e-4 rshunt=1e12 klu
.control
set num_threads=1
save v(sp) v(sn) v(inp) v(inn) v(botp) v(botn) v(topp) v(topn) v(hold) v(clk)
save v(xdut.smp) v(xdut.trk) v(dacp)
save v(xdut.xpair.xbsp.gate) v(xdut.xpair.xbsn.gate) v(xdut.xpair.xbsp_gate) v(xdut.xpair.xbsn_gate)
save v(xdut.xpair.xbsp.cbb) v(xdut.xpair.xbsn.cbb) v(xdut.xpair.xbsp_cbb) v(xdut.xpair.xbsn_cbb)
save v(xdut.xpair.xrsp.drvs) v(xdut.xpair.xrsn.drvs) v(xdut.xpair.xrsp_drvs) v(xdut.xpair.xrsn_drvs)
tran 20p 528n 0 50p
write fit_ramp.raw
.endc
.end
