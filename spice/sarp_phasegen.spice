* sarp_phasegen: clock buffer, non-overlapping phase generator and output drivers

.subckt sarp_phasegen_inv a y vdd vss wn=0.3u wp=0.6u ng=1
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng={ng}
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={ng}
.ends sarp_phasegen_inv

.subckt sarp_phasegen_nor2 a b y vdd vss wn=0.3u wp=1u
xna y a vss vss sg13_lv_nmos w={wn} l=0.13u
xnb y b vss vss sg13_lv_nmos w={wn} l=0.13u
xpa m a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpb y b m vdd sg13_lv_pmos w={wp} l=0.13u
.ends sarp_phasegen_nor2

* Input a must be the one that falls last. When b falls first, m stays tied
* to y through the upper device and rises with it. The other order leaves m
* floating about 0.1 V below VSS for half a period, from the channel charge
* that the lower device dumps as it turns off.
.subckt sarp_phasegen_nand2 a b y vdd vss wn=0.6u wp=0.6u
xna y a m vss sg13_lv_nmos w={wn} l=0.13u
xnb m b vss vss sg13_lv_nmos w={wn} l=0.13u
xpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends sarp_phasegen_nand2

* Always-on pass gate. It stands in for the first inverter of the two-inverter
* output, so both outputs of a complementary pair switch together.
.subckt sarp_phasegen_pass a y vdd vss wn=0.5u wp=1u
xn y vdd a vss sg13_lv_nmos w={wn} l=0.13u
xp y vss a vdd sg13_lv_pmos w={wp} l=0.13u
.ends sarp_phasegen_pass

* Non-inverting delay stage, about 210 ps for a rising input at nlen = 0.6u.
* The long NMOS sets the delay and a falling input passes in about 170 ps, so a
* chain recovers well within a half period. With nlen short and plen long the
* stage delays a falling input instead.
* The PMOS capacitor on m soaks up the channel charge that the long NMOS
* dumps on m when it turns off. Without it m dips 0.35 V below VSS and the
* stage's own devices see more than VDD+0.1 V.
.subckt sarp_phasegen_delay a y vdd vss nlen=0.6u plen=0.13u wn=0.15u wp=0.3u
xn1 m a vss vss sg13_lv_nmos w=0.15u l={nlen}
xp1 m a vdd vdd sg13_lv_pmos w=0.15u l={plen}
xc vdd m vdd vdd sg13_lv_pmos w=0.5u l=0.8u
xn2 y m vss vss sg13_lv_nmos w={wn} l=0.13u
xp2 y m vdd vdd sg13_lv_pmos w={wp} l=0.13u
* wire to the next stage, 6 um
cy y vss 1f
.ends sarp_phasegen_delay

* Non-inverting stage that delays a falling input, about 190 ps with a long
* PMOS. The long device turns off on a rising input and pushes m above VDD,
* which the NMOS capacitor holds to a few tens of mV.
.subckt sarp_phasegen_fdelay a y vdd vss
xn1 m a vss vss sg13_lv_nmos w=0.15u l=0.13u
* 0.22 um sets trk low to hld high (130 ps at fast, at least 100 ps)
xp1 m a vdd vdd sg13_lv_pmos w=0.15u l=0.22u
* y gates the lower PMOS of xh, whose channel falls with h at each clock
* rise and pulls y down. The NMOS is 0.6 um to hold y near VSS (at 0.15 um it
* reached -107 mV at fast).
xn2 y m vss vss sg13_lv_nmos w=0.6u l=0.13u
xp2 y m vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xc vss m vss vss sg13_lv_nmos w=0.3u l=0.3u
cy y vss 1f
.ends sarp_phasegen_fdelay

.subckt sarp_phasegen vdd vss clk pre pre_b trk trk_b smp rst hld hld_b hold

* clock input
* smp is two gates from clk, ahead of every other output, so it falls first.
* ckb carries about 13 fF (smp driver, clock inverter, loop NOR, wire).
xclkin clk ckb vdd vss sarp_phasegen_inv wn=0.6u wp=1.2u
* ck drives one NOR input and its wire, about 6 fF
xclk ckb ck vdd vss sarp_phasegen_inv wn=0.3u wp=0.6u
* 55 ps edges into 20 fF
xsmp ckb smp vdd vss sarp_phasegen_inv wn=1.2u wp=2.3u ng=2

* non-overlap loop
* s is the sampling envelope. It rises only once the hld output itself is low.
* It falls together with smp, and trk follows three gates later, which is the
* sampling lead. h is the hold phase and rises only once s has been low for
* the sfb stage.
* xs lifts s (about 15 fF) in 75 ps. Its pull-down is part of the sampling
* lead and of the hold window, and 0.5 um splits the two: lead 180 ps at fast
* (at least 150 ps) and hold 8.6 ns at slow.
xs ckb hld s vdd vss sarp_phasegen_nor2 wn=0.5u wp=2u
* xh drives h, about 13 fF, for fast edges on the hld pair
xh ck sfb h vdd vss sarp_phasegen_nor2 wn=0.6u wp=2u
* trk low to hld high, on the falling edge of s
xsfb s sfb vdd vss sarp_phasegen_fdelay

* precharge width, six stages
* Add or remove stages to move the width in steps of about 210 ps.
xw1 s w1 vdd vss sarp_phasegen_delay
xw2 w1 w2 vdd vss sarp_phasegen_delay
xw3 w2 w3 vdd vss sarp_phasegen_delay
xw4 w3 w4 vdd vss sarp_phasegen_delay
xw5 w4 w5 vdd vss sarp_phasegen_delay
xw6 w5 wend vdd vss sarp_phasegen_delay
xwinv wend wendb vdd vss sarp_phasegen_inv

* pre low to trk high, 250 ps stage less the wendb inverter
* td is the upper input of xtrkg, whose channel rises with ntrk when s falls
* and kicks td above VDD. The stronger output keeps the kick near 50 mV at
* fast.
xtd wend td vdd vss sarp_phasegen_delay wn=0.45u wp=0.9u

* strong top-plate reset, released ten stages (about 2.1 ns) after trk rises
* so that precharge and lift are over and the weak switch still has several
* time constants left to return the strong switch's charge before smp falls
xr1 td r1 vdd vss sarp_phasegen_delay
xr2 r1 r2 vdd vss sarp_phasegen_delay
xr3 r2 r3 vdd vss sarp_phasegen_delay
xr4 r3 r4 vdd vss sarp_phasegen_delay
xr5 r4 r5 vdd vss sarp_phasegen_delay
xr6 r5 r6 vdd vss sarp_phasegen_delay
xr7 r6 r7 vdd vss sarp_phasegen_delay
xr8 r7 r8 vdd vss sarp_phasegen_delay
xr9 r8 r9 vdd vss sarp_phasegen_delay
xr10 r9 rend vdd vss sarp_phasegen_delay
xrinv rend rendb vdd vss sarp_phasegen_inv

* phase gates, each driving about 10 fF of predriver, pass gate and driver
xpreg s wendb npre vdd vss sarp_phasegen_nand2 wn=1u wp=1u
xtrkg td s ntrk vdd vss sarp_phasegen_nand2 wn=1u wp=1u
xrstg s rendb nrst vdd vss sarp_phasegen_nand2 wn=1u wp=1u

* precharge drivers, 70 ps edges into 20 fF (pre) and 35 fF (pre_b)
* Each pass gate is sized to take as long as the first inverter beside it.
* The smaller one here slows pre to meet pre_b.
xpreb1 npre preb1 vdd vss sarp_phasegen_inv wn=0.5u wp=1u
xpreb2 preb1 pre_b vdd vss sarp_phasegen_inv wn=1.5u wp=2.8u ng=2
xprep npre prep vdd vss sarp_phasegen_pass wn=0.3u wp=0.6u
xpre prep pre vdd vss sarp_phasegen_inv wn=1u wp=1.9u ng=2

* track drivers, 75 ps edges into 30 fF (trk) and 35 fF (trk_b)
xtrkb1 ntrk trkb1 vdd vss sarp_phasegen_inv wn=0.5u wp=1u
xtrkb2 trkb1 trk_b vdd vss sarp_phasegen_inv wn=1.5u wp=2.8u ng=2
xtrkp ntrk trkp vdd vss sarp_phasegen_pass
xtrk trkp trk vdd vss sarp_phasegen_inv wn=1.5u wp=2.8u ng=2

* strong reset driver, 60 ps edges into 15 fF
xrst nrst rst vdd vss sarp_phasegen_inv wn=1u wp=1.9u

* hold drivers, 70 ps edges into 47 fF (hld with its feedback) and 20 fF (hld_b)
xhld1 h hld1 vdd vss sarp_phasegen_inv wn=0.8u wp=1.6u
xhld2 hld1 hld vdd vss sarp_phasegen_inv wn=2u wp=3.8u ng=2
xhldp h hldp vdd vss sarp_phasegen_pass
xhldb hldp hld_b vdd vss sarp_phasegen_inv wn=1u wp=1.9u ng=2

* hld high to hold high, two stages, so that hold rises only after both main
* gates are below threshold
* The hold gap binds at fast on the schematic and at slow_cold with the
* extracted pair, whose release path carries twice the estimated wiring, so
* xhd2 has a longer NMOS. Each 0.05 um moves the gap about 8 ps at fast and
* 20 ps at slow. xhd1 keeps 0.6 um
* because hld's sharp edges already put the largest charge dump of the chain
* on its inner node.
xhd1 hld hd1 vdd vss sarp_phasegen_delay
* hd is the upper input of xholdg, kicked up as nhold rises, so its stage
* has the stronger output, as xtd has
xhd2 hd1 hd vdd vss sarp_phasegen_delay nlen=1.0u wn=0.45u wp=0.9u

* hold output, 70 ps edges into 55 fF
* hold falls straight from h, so it drops with hld.
xholdg hd h nhold vdd vss sarp_phasegen_nand2 wn=1u wp=1u
xhold nhold hold vdd vss sarp_phasegen_inv wn=2.6u wp=5u ng=2

* wire estimates
* At 0.15 fF per um, a minimum Metal1 or Metal2 line with neighbours on both
* sides in the kit's extraction rules, for one row of cells about 60 um long.
* s runs 20 um to both phase gates and the chains, ck, ckb and the hld
* feedback about 13 um, h and sfb 10 um, gate and driver inputs 3 to 7 um.
* Chain nodes carry their own 1 fF inside the delay stage.
cckb ckb vss 2f
cck ck vss 2f
cs s vss 3f
ch h vss 1.5f
csfb sfb vss 1.5f
cwend wend vss 0.5f
chld hld vss 2f
cnpre npre vss 1f
cntrk ntrk vss 1f
cnrst nrst vss 1f
cnhold nhold vss 1f
cpreb1 preb1 vss 0.5f
cprep prep vss 0.5f
ctrkb1 trkb1 vss 0.5f
ctrkp trkp vss 0.5f
chld1 hld1 vss 0.5f
chldp hldp vss 0.5f

.ends sarp_phasegen
