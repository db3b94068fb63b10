Sarp VGS: main-switch VGS at the end of track over the input range
* inp ramps from 0 to VDD over 40 periods and inn from VDD to 0 half a period
* later, so that the two sides together take a sample every VDD/80 (16.5 mV
* at 1.32 V)

.param ramp=800n
vdd vdd 0 {vdd}
vaux vaux 0 {vdd}
vclk sclk 0 pulse(0 {vdd} 5n 50p 50p 9.95n 20n)
vinp sp 0 pwl(0 0 15n 0 {15n+ramp} {vdd})
vinn sn 0 pwl(0 {vdd} 25n {vdd} {25n+ramp} 0)

vdacp dacp 0 0
vdacn dacn 0 0
.include benches/fixture.spice

* A 100 ps maximum step keeps every sample within 0.0006 VDD of a 10 ps run,
* and 200 ps moves the least VGS by 0.00002 VDD more (fast_hot).
.options method=gear reltol=1e-4 rshunt=1e12 klu
.control
set num_threads=1
save v(inp) v(inn) v(botp) v(botn) v(xdut.xpair.xbsp.gate) v(xdut.xpair.xbsn.gate) v(xdut.smp)
* The gates in the extracted pair, which signoff does not rename below the
* deck's own instances. ngspice skips whichever pair of names is absent.
save v(xdut.xpair.xbsp_gate) v(xdut.xpair.xbsn_gate)
* The run starts from uic, a power-up with every node at 0 V, and not from an
* operating point: with CB's top left floating (the planted guard-gate fault)
* the operating point does not converge at slow_cold. CB is charged in the
* first precharge, 10 ns before the first sample, which the post leaves out.
tran 20p 842n 0 200p uic
write vgs.raw
.endc
.end
