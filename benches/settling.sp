Sarp settling: full-scale differential steps in hold
* -FS for samples 0 to 2, +FS for 3 to 6, -FS for 7 to 10; each step is made
* 2 ns before the clock's rising edge with a 100 ps edge. At slow the held
* value is read until 3 ns before that edge, and the extracted pair couples
* the step onto the held plates, so a step 3 ns before it was read as well.

.param vcm={vdd/2}
vdd vdd 0 {vdd}
vaux vaux 0 {vdd}
vclk sclk 0 pulse(0 {vdd} 5n 50p 50p 9.95n 20n)
vinp sp 0 pwl(0 {vcm-0.5} 63n {vcm-0.5} 63.1n {vcm+0.5} 143n {vcm+0.5} 143.1n {vcm-0.5})
vinn sn 0 pwl(0 {vcm+0.5} 63n {vcm+0.5} 63.1n {vcm-0.5} 143n {vcm-0.5} 143.1n {vcm+0.5})

vdacp dacp 0 0
vdacn dacn 0 0
.include benches/fixture.spice

.options method=gear reltol=1e-4 rshunt=1e12 klu
.control
set num_threads=1
save v(topp) v(topn) v(hold)
tran 20p 224n
write settling.raw
.endc
.end
