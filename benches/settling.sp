Sarp settling: full-scale differential steps in hold
* -FS for samples 0 to 2, +FS for 3 to 6, -FS for 7 to 10; each step is made
* with a 100 ps edge 1.5 ns before the clock's rising edge, after the read of
* the held value

.param vcm={vdd/2}
vdd vdd 0 {vdd}
vaux vaux 0 {vdd}
vclk sclk 0 pulse(0 {vdd} 5n 50p 50p 9.95n 20n)
vinp sp 0 pwl(0 {vcm-0.5} 63.5n {vcm-0.5} 63.6n {vcm+0.5} 143.5n {vcm+0.5} 143.6n {vcm-0.5})
vinn sn 0 pwl(0 {vcm+0.5} 63.5n {vcm+0.5} 63.6n {vcm-0.5} 143.5n {vcm-0.5} 143.6n {vcm+0.5})

vdacp dacp 0 0
vdacn dacn 0 0
.include benches/fixture.spice

.options method=gear reltol=1e-4 rshunt=1e12 klu
.control
set num_threads=1
save v(topp) v(topn) v(hold) v(sp) v(sn) v(botp) v(botn) v(xdut.smp)
tran 20p 224n
write settling.raw
.endc
.end
