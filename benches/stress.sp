Sarp stress: device voltages over power-up, a sine, both rails, and input steps in track
* Two runs. The first ramps the supply from 0 in 100 ns with the clock
* running and the inputs at half the supply, then applies two periods of a
* full-scale sine near Nyquist, then inp at VSS and inn at VDD, swapped, and
* swapped back, two clock periods each, every change made in hold.
* The second ramps the supply in 100 ns with the clock held low and the legs
* at VDD/2 +-0.25 V, following the supply, and starts the clock 50 ns after
* the ramp. In the hold before 170 ns the legs move to inp at VDD/2 - 0.5 V
* and inn at VDD/2 + 0.5 V. Each leg then steps by the full 1 V in 100 ps,
* one way and back and the first way again: as trk crosses half the supply
* in the period from 170 ns, 1 ns later in the one from 190 ns, and 5 ns
* later, after rst has fallen at every corner, in the one from 210 ns.

.param vcm={vdd/2}
.csparam supply = {vdd}
vmode mode 0 0
vdd vdd 0 pwl(0 0 100n {vdd})
vaux vaux 0 pwl(0 0 100n {vdd})
vclk sclk 0 pulse(0 {vdd} 5n 50p 50p 9.95n 20n)
vbasep basep 0 pwl(0 0 100n {vcm} 182n {vcm} 182.1n 0 222n 0 222.1n {vdd} 262n {vdd} 262.1n 0)
vbasen basen 0 pwl(0 0 100n {vcm} 182n {vcm} 182.1n {vdd} 222n {vdd} 222.1n 0 262n 0 262.1n {vdd})
* the sine runs in the first run for exactly two of its periods, so it starts
* and stops at zero
bsine sine 0 v = (v(mode) < 0.5) && (time > 100n) && (time < 181.27n) ? 0.5*sin(2*pi*24.609375e6*(time-100n)) : 0
bstep step 0 v = v(stepa) - v(stepb) + v(stepc)
bsinp sp 0 v = v(basep) + v(sine) + v(step)
bsinn sn 0 v = v(basen) - v(sine) - v(step)

* step triggers
* Each toggle flips at the rise of trk inside its window in the second run,
* so the step follows trk's edge at every corner. Bridges and flip-flops get
* 1 ps delays, because XSPICE's default is 1 ns.
* The second run's sources are set by alter in the control block, so that
* neither run carries the other's breakpoints. At reltol 1e-6 an idle
* breakpoint of the other run's clock stopped the run with a time step too
* small.
vena ena 0 pwl(0 0 1 0)
venb enb 0 pwl(0 0 1 0)
venc enc 0 pwl(0 0 1 0)
atrigger [xdut.trk ena enb enc] [dtrk dena denb denc] trigger
.model trigger adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
atogglea dena dtrk low low qa qa_b at_edge
atoggleb denb dtrk low low qb qb_b one_ns_late
atogglec denc dtrk low low qc qc_b five_ns_late
.model at_edge d_tff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model one_ns_late d_tff(clk_delay=1n set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model five_ns_late d_tff(clk_delay=5n set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
alow low pulldown
.model pulldown d_pulldown
aedgea [qa] [stepa] edge
aedgeb [qb] [stepb] edge
aedgec [qc] [stepc] edge
.model edge dac_bridge(out_low=0 out_high=1 t_rise=100p t_fall=100p)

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

let low = supply/2 - 0.5
let high = supply/2 + 0.5
let ramp_low = supply/2 - 0.25
let ramp_high = supply/2 + 0.25
alter vmode dc=1
alter @vclk[pulse] = [ 0 $&supply 150n 50p 50p 9.95n 20n ]
alter @vbasep[pwl] = [ 0 0 100n $&ramp_high 167n $&ramp_high 167.1n $&low ]
alter @vbasen[pwl] = [ 0 0 100n $&ramp_low 167n $&ramp_low 167.1n $&high ]
alter @vena[pwl] = [ 0 0 168n 0 168.1n $&supply 178n $&supply 178.1n 0 ]
alter @venb[pwl] = [ 0 0 188n 0 188.1n $&supply 198n $&supply 198.1n 0 ]
alter @venc[pwl] = [ 0 0 208n 0 208.1n $&supply 218n $&supply 218.1n 0 ]
tran 20p 230n uic
write stress_step.raw
.endc
.end
