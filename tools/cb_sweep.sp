Sarp CB sweep: main-switch VGS at the end of track with inp at VDD
* three periods; VGS is read on the positive side at the third smp edge

vdd vdd 0 {vdd}
vaux vaux 0 {vdd}
vclk sclk 0 pulse(0 {vdd} 5n 50p 50p 9.95n 20n)
vinp sp 0 {vdd}
vinn sn 0 0
vdacp dacp 0 0
vdacn dacn 0 0

.include benches/fixture.spice

.options method=gear reltol=1e-4 rshunt=1e12 klu
.csparam vmid={vdd/2}
.control
set num_threads=1
save v(inp) v(botp) v(xdut.xpair.xbsp.gate) v(xdut.smp)
tran 20p 56n
meas tran tsmp when v(xdut.smp)=$&vmid fall=3
meas tran vg find v(xdut.xpair.xbsp.gate) at=$&tsmp
meas tran vs find v(inp) at=$&tsmp
let vgs = vg - vs
echo "vgs = $&vgs"
.endc
.end
