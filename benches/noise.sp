Sarp noise: sampled noise estimated from .noise, in the state of the sampling instant
* ngspice has no periodic noise analysis, so the loop is frozen just before smp
* falls: track on, strong top-plate switch off, weak one on, and each main
* gate at the bootstrapped level that the transient of the whole front end
* reaches at that input. The noise is integrated to 100 times the bandwidth of
* that state.

.param vcm={vdd/2}
vdd vdd 0 {vdd}
vaux vaux 0 {vdd}
ehalf half 0 vdd 0 0.5

* whole front end at mid-scale, run only to read the gates at the sampling edge
vclk sclk 0 pulse(0 {vdd} 5n 50p 50p 9.95n 20n)
vinp sp 0 {vcm}
vinn sn 0 {vcm}
vdacp dacp 0 0
vdacn dacn 0 0
.include benches/fixture.spice

* frozen copy of both sides
vnp nsp 0 dc {vcm} ac 0.5
vnn nsn 0 dc {vcm} ac -0.5
rnp nsp ninp 25
rnn nsn ninn 25

vpre npre 0 0
vpreb npre_b 0 {vdd}
vtrk ntrk 0 {vdd}
vtrkb ntrk_b 0 0
vhldb nhld_b 0 {vdd}
vsmp nsmp 0 {vdd}
vrst nrst 0 0

xbsp vdd 0 ninp nbotp npre npre_b ntrk ntrk_b nhld_b sarp_bootstrap
xcsp ntopp nbotp sarp_caparray
xrsp vdd 0 ntopp nsmp nrst sarp_bpswitch
xbsn vdd 0 ninn nbotn npre npre_b ntrk ntrk_b nhld_b sarp_bootstrap
xcsn ntopn nbotn sarp_caparray
xrsn vdd 0 ntopn nsmp nrst sarp_bpswitch

* A bootstrapped gate floats in DC, so each is pinned at its level from the
* transient. The source is noiseless and holds the gate still in AC, which
* changes nothing here because the main switch carries no DC current.
vgp xbsp.gate 0 dc {vdd+vcm}
vgn xbsn.gate 0 dc {vdd+vcm}

* wire loads of sarp_frontend
cwbp nbotp 0 10f
cwbn nbotn 0 10f
cwtp ntopp 0 4f
cwtn ntopn 0 4f

* comparator stand-in as in the fixture, CDAC stand-in off
xncmpp vaux ntopp nctail 0 sg13_lv_nmos w=8u l=0.13u ng=4
xncmpn vaux ntopn nctail 0 sg13_lv_nmos w=8u l=0.13u ng=4
xnctail nctail vaux 0 0 sg13_lv_nmos w=1u l=1u
cncmpp ntopp 0 3f
cncmpn ntopn 0 3f
vnhold nhold 0 0
vnholdb nhold_b 0 {vdd}
xncdacpn nbotp nhold 0 0 sg13_lv_nmos w=8u l=0.13u ng=4
xncdacpp nbotp nhold_b 0 vaux sg13_lv_pmos w=16u l=0.13u ng=8
xncdacnn nbotn nhold 0 0 sg13_lv_nmos w=8u l=0.13u ng=4
xncdacnp nbotn nhold_b 0 vaux sg13_lv_pmos w=16u l=0.13u ng=8

* differential voltage across the sampling capacitors
bcap ncap 0 v = (v(ntopp)-v(nbotp))-(v(ntopn)-v(nbotn))

* a copy of one top plate as it is held, to measure Cs+Ctop at 1 MHz
vctest ctest 0 dc {vcm} ac 1
xcstest ctest 0 sarp_caparray
xrstest vdd 0 ctest 0 0 sarp_bpswitch
xcmptest vaux ctest ctailtest 0 sg13_lv_nmos w=8u l=0.13u ng=4
xctailtest ctailtest vaux 0 0 sg13_lv_nmos w=1u l=1u
cwtest ctest 0 7f

.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
save v(half) v(xdut.smp) v(xdut.xbsp.gate) v(xdut.xbsn.gate) v(inp) v(inn)
tran 20p 36n
meas tran tsample when v(xdut.smp)=v(half) fall=2
meas tran gatep find v(xdut.xbsp.gate) at=tsample
meas tran gaten find v(xdut.xbsn.gate) at=tsample
meas tran inputp find v(inp) at=tsample
meas tran inputn find v(inn) at=tsample
alter vgp dc = $&gatep
alter vgn dc = $&gaten
let vgs_sample = gatep - inputp
echo "vgs_sample = $&vgs_sample"

save all
op
let vgs_op = v(xbsp.gate) - v(ninp)
echo "vgs_op = $&vgs_op"
ac dec 20 1k 1T
write noise_ac.raw v(ncap) i(vctest)
noise v(ncap) vnp dec 20 1k 1T
setplot noise1
write noise.raw onoise_spectrum
.endc
.end
