Sarp start-up: supply ramp from 0 with the clock running
* DC input at +0.5 of full scale; the clock keeps its full swing throughout

.param vcm={vdd/2}
vdd vdd 0 pwl(0 0 200n {vdd})
vaux vaux 0 pwl(0 0 200n {vdd})
vclk sclk 0 pulse(0 {vdd} 5n 50p 50p 9.95n 20n)
vinp sp 0 pwl(0 0 200n {vcm+0.25})
vinn sn 0 pwl(0 0 200n {vcm-0.25})

vdacp dacp 0 0
vdacn dacn 0 0
.include benches/fixture.spice

* A 100 ps maximum step moves no held sample by more than 3.4 uV.
.options method=gear reltol=1e-4 rshunt=1e12 klu
.control
set num_threads=1
save v(topp) v(topn) v(hold)
tran 20p 404n 0 100p uic
write startup.raw
.endc
.end
