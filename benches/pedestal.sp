Sarp pedestal: held-value step across the sampling edge
* DC input at +0.9 of full scale; the step is taken across the third sample's
* smp edge, from just before smp falls to just before trk falls, and the read in
* the hold that follows gives each top plate's coupling to its bottom plate

.param vcm={vdd/2}
vdd vdd 0 {vdd}
vaux vaux 0 {vdd}
vclk sclk 0 pulse(0 {vdd} 5n 50p 50p 9.95n 20n)
vinp sp 0 {vcm+0.45}
vinn sn 0 {vcm-0.45}

vdacp dacp 0 0
vdacn dacn 0 0
.include benches/fixture.spice

.options method=gear reltol=1e-4 rshunt=1e12 klu
.control
set num_threads=1
save v(topp) v(topn) v(botp) v(botn) v(hold) v(xdut.smp) v(xdut.trk)
tran 10p 62n
write pedestal.raw
.endc
.end
