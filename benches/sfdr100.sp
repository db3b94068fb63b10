Sarp SFDR at 100 MS/s: coherent full-scale sine near Nyquist
* 64 held samples after two warm-up periods, fin = 31/64 fs

.param vcm={vdd/2}
vdd vdd 0 {vdd}
vaux vaux 0 {vdd}
vclk sclk 0 pulse(0 {vdd} 2.5n 50p 50p 4.95n 10n)
vinp sp 0 sin({vcm} 0.5 48.4375meg)
vinn sn 0 sin({vcm} -0.5 48.4375meg)

vdacp dacp 0 0
vdacn dacn 0 0
.include benches/fixture.spice

.options method=gear reltol=1e-4 rshunt=1e12 klu
.control
set num_threads=1
save v(topp) v(topn) v(hold)
tran 10p 662n
write sfdr100.raw
.endc
.end
