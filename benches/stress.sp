Sarp stress: device voltages over power-up, a sine, both rails and steps
* 0 to 100 ns supply ramp with the clock running and the inputs at half the
* supply; two periods of a full-scale sine near Nyquist; inp at VSS and inn
* at VDD, then swapped, then swapped back, two clock periods each, every
* change made in hold

.param vcm={vdd/2}
vdd vdd 0 pwl(0 0 100n {vdd})
vaux vaux 0 pwl(0 0 100n {vdd})
vclk sclk 0 pulse(0 {vdd} 5n 50p 50p 9.95n 20n)
vbasep basep 0 pwl(0 0 100n {vcm} 182n {vcm} 182.1n 0 222n 0 222.1n {vdd} 262n {vdd} 262.1n 0)
vbasen basen 0 pwl(0 0 100n {vcm} 182n {vcm} 182.1n {vdd} 222n {vdd} 222.1n 0 262n 0 262.1n {vdd})
* the sine runs for exactly two of its periods, so it starts and stops at zero
bsinp sp 0 v = v(basep) + ((time > 100n) && (time < 181.27n) ? 0.5*sin(2*pi*24.609375e6*(time-100n)) : 0)
bsinn sn 0 v = v(basen) - ((time > 100n) && (time < 181.27n) ? 0.5*sin(2*pi*24.609375e6*(time-100n)) : 0)

vdacp dacp 0 0
vdacn dacn 0 0
.include benches/fixture.spice

* Edge kicks last 20 to 30 ps. At reltol 1e-4 and the default trtol the time
* step steps over their peaks and reads them up to 8 mV low, so both are
* tightened here (within 0.1 mV of a 1 ps run).
.options method=gear reltol=1e-6 trtol=1 rshunt=1e12 klu
.control
set num_threads=1
save all
tran 20p 305n uic
write stress.raw
.endc
.end
