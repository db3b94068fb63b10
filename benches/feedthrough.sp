Sarp feedthrough: full-scale sine near Nyquist with the clock stopped in hold
* two samples are taken, then the clock stays low from 35 ns

.param vcm={vdd/2}
vdd vdd 0 {vdd}
vaux vaux 0 {vdd}
vclk sclk 0 pwl(0 0 5n 0 5.05n {vdd} 15n {vdd} 15.05n 0 25n 0 25.05n {vdd} 35n {vdd} 35.05n 0)
vinp sp 0 sin({vcm} 0.5 24.609375meg)
vinn sn 0 sin({vcm} -0.5 24.609375meg)

vdacp dacp 0 0
vdacn dacn 0 0
.include benches/fixture.spice

* A 50 ps maximum step reads within 0.01 dB of a 20 ps one (fast_hot).
.options method=gear reltol=1e-4 rshunt=1e12 klu
.control
set num_threads=1
save v(topp) v(topn) v(sp) v(sn)
tran 20p 250n 0 50p
write feedthrough.raw
.endc
.end
