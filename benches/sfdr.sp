Sarp SFDR: coherent full-scale sine near Nyquist at 50 MS/s
* 64 held samples after two warm-up periods, fin = 31/64 fs

.param vcm={vdd/2}
vdd vdd 0 {vdd}
vaux vaux 0 {vdd}
vclk sclk 0 pulse(0 {vdd} 5n 50p 50p 9.95n 20n)
vinp sp 0 sin({vcm} 0.5 24.21875meg)
vinn sn 0 sin({vcm} -0.5 24.21875meg)

vdacp dacp 0 0
vdacn dacn 0 0
.include benches/fixture.spice

* The spur is 54 to 145 uV, and this 20 ps step leaves 5 to 20 uV of error in
* each bin: SFDR reads up to 0.7 dB off the 10 ps figure (note "SFDR moved
* with the time step"). A 10 ps step, which this bench and the model bench
* would both take, does not fit CI's CPU time.
.options method=gear reltol=1e-4 rshunt=1e12 klu
.control
set num_threads=1
save v(topp) v(topn) v(hold)
tran 20p 1324n
write sfdr.raw
.endc
.end
