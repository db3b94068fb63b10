# Sarp

Sarp is a differential rail-to-rail sampling front end for a 10- to 12-bit SAR
ADC on IHP SG13G2. Each side has a precharged bootstrapped NMOS switch that
samples the input onto the bottom plate of a 1 pF cap_cmim array, and PMOS
switches that hold the array's top plate at VDD until the sampling edge. A
phase generator of cross-coupled NOR gates and delay chains makes every phase
from one clock. The target is 66 dB SFDR at 50 MS/s near Nyquist with a 2.0 Vpp
differential input, at every corner from 1.08 to 1.32 V and -40 to 125 C.

```
               +----------------------------- sarp_frontend -----------------------------+
inp --25 ohm-->|--> sarp_bootstrap (P) --> botp ==sarp_caparray== topp <-- sarp_bpswitch (P)|--> topp
               |                                                         (weak + strong    |--> botp
               |                                                          PMOS to VDD)     |
clk --50 ohm-->|--> sarp_phasegen --> pre, trk, hld_b (+ inverses) to both bootstraps       |
               |                  --> smp, rst to both reset switches                     |--> hold
               |                                                                          |
inn --25 ohm-->|--> sarp_bootstrap (N) --> botn ==sarp_caparray== topn <-- sarp_bpswitch (N)|--> topn, botn
               +--------------------------------------------------------------------------+
```

## Results

This is the short version: the datasheet (`doc/datasheet.rst`) gives every
row at every corner, the interface and the model. Every figure of the front
end below comes from one `signoff run signoff/sarp.toml` (run R11 below) at
five corners, with the matched pair (`sarp_pair`) **extracted** from its
layout, capacitance only, inside the whole front end, and the junctions of
its floating n-wells added from the drawn shapes. The phase generator and the
arrays stay **schematics** with estimated wire loads, so signoff prints such
rows as "on the schematic". The phase rows (`phase_*`) come from the phase
generator's own bench and are **schematic** figures. "Worst" is the worst
corner of the run. Rows not met are listed in `signoff/pending` with their
reason, and the run ends in `SIGNOFF OPEN` because every failure there is on
that list.

| Row | Limit | Typical | Worst (corner) | From | Status |
|---|---|---|---|---|---|
| function_typical | at most 1000 uV | 36.2 uV | 36.2 uV (typical only) | pair extracted | met |
| function | at most 1000 uV | 36.2 uV | 326.5 uV (fast_hot) | pair extracted | 1.6 min |
| startup | at most 3 cycles | 0 | 0 (every corner) | pair extracted | 1.3 min |
| sfdr | at least 66 dB | 84.5 dB | 74.5 dB (fast_hot) | pair extracted | 7.1 min |
| vgs_track | at least 0.85 VDD | 0.904 VDD | 0.891 VDD (fast_hot) | pair extracted | met |
| settling | at most 200 uV, slow corner | | 0.7 uV (slow) | pair extracted | 1.1 min |
| lv_stress | at least 0 mV | -402.4 mV | -442.9 mV (slow) | pair extracted | pending |
| hv_stress | at least 0 mV | 1003 mV | 781.6 mV (fast) | pair extracted | met |
| noise (an estimate from .noise) | at most 125 uV at 125 C | 111.7 uV | 117.5 uV (fast_hot) | schematic (both sides' blocks) | met |
| pedestal | within 1000 uV, 3 sigma about the mean | -96 to 202 uV over 30 seeds (mean 55, sigma 67) | | pair extracted | 24 to 29 s a seed, 30 seeds |
| power | at most 250 uW, typical | 105.4 uW | | pair extracted | 1.0 min (typical) |
| model_agreement | at most 3 dB | 1.61 dB (model 86.1, transistors 84.5 dB) | 2.40 dB (fast_hot) | model against pair extracted | met |
| feedthrough (stretch) | at most -66 dB | -89.9 dB | -86.3 dB (slow) | pair extracted | met |
| sfdr_100 (stretch) | at least 72 dB, typical | 74.7 dB | | pair extracted | met |
| cdac_top (project) | at least 0 mV | 54.1 mV | 24.5 mV (fast_hot) | pair extracted | met |
| hold_gap (project) | at least 100 ps | 171.9 ps | 116.1 ps (fast) | pair extracted | met |
| cb_bottom_pre (project) | at most 50 mV | 28.6 mV | 30.7 mV (fast) | pair extracted | met |
| lv_stress_main (project) | at least 0 mV | 15.6 mV | 14.1 mV (slow_cold) | pair extracted | met |
| junction_forward (project) | at most 300 mV | 678 mV | 782 mV (slow_cold) | pair extracted | pending |
| junction_operating (project) | at most 300 mV | 126 mV | 148 mV (fast) | pair extracted | met |
| top_over (project) | at most 80 mV | 43.3 mV | 47.4 mV (fast) | pair extracted | met |
| phase_hold_pre (project) | at least 100 ps | 220 ps | 146 ps (fast) | schematic | met |
| phase_pre_trk (project) | at least 100 ps | 179 ps | 121 ps (fast) | schematic | met |
| phase_lead (project) | 150 to 600 ps | 274 ps | 181 to 434 ps | schematic | met |
| phase_trk_hld (project) | at least 100 ps | 189 ps | 129 ps (fast) | schematic | met |
| phase_hold (project) | at least 8.5 ns | 9.13 ns | 8.53 ns (slow) | schematic | met |
| phase_rst (project) | at least 2 ns | 5.80 ns | 2.84 ns (slow) | schematic | met |
| phase_power (project) | at most 50 uW, typical | 49.2 uW | | schematic | met |
| phase_startup (project) | at most 0 periods | 0 | 0 (every corner) | schematic | met |

`lv_stress` counts both runs of the stress bench and misses at every corner in
the second run, where each leg steps by the full 1 V in 100 ps while the
switch tracks. A step 5 ns into track takes the input transmission gate
(`xtgbn`) and the main switch of the falling side up to 443 mV past VDD+0.1 V
(slow), because CB's bottom follows the input only through that gate while the
main gate stays bootstrapped, and it lifts the top plates 0.44 to 0.55 V above
VDD while the weak reset path alone holds them. The note "Full-scale input
steps in track" gives the figures, three attempts and what meeting the row
would take, and the row stands in `signoff/pending`. Steps with 6 ns edges keep
every device within its rating, so the datasheet allows each leg at most 1 V
in 6 ns in track. The first run, with every input step in hold, keeps every
device within its rating by at least 14.1 mV (`lv_stress_main`, the phase
generator's sampling-envelope NOR `xs` at slow_cold, and 15.6 mV in its last
hold delay stage `xhd2` at typical). `junction_forward` misses only while the
supply ramps: the n-well on CB's top holds p+ regions on VDD and lags the ramp
by up to 0.78 V before the thick-oxide recharge device conducts. The note
"Well on CB's top behind VDD during the supply ramp" shows why no design of
this kind avoids it, and `junction_operating` holds the same junctions to 300
mV from the end of the ramp on. The SFDR figures carry up to 0.7 dB of
numerical error at the bench's 20 ps step, which a 10 ps step removes at a CPU
cost that CI cannot take (note "SFDR moved with the time step"). The
pedestal's spread comes mostly from the weak top-plate switches' mismatch
(design note, section Pedestal and mismatch). At fast_hot the held top plates
drift in hold, by up to 0.85 mV/ns, as the off reset switches leak into them
(note "Model after the bootstrap redesign"); the review of the drawn pair
keeps that open as its finding 24.

The drawn pair has its own configuration, `signoff/sarp_pair.toml`, which
checks its layout with the kit's KLayout DRC deck and Magic and netgen LVS,
holds the pair alone to one row at the five corners, and plants the layout
fault below. The table comes from its run beside R11, `signoff run
signoff/sarp_pair.toml`, which ended in `SIGNOFF PASS`.

| Check of sarp_pair | Result |
|---|---|
| DRC | no violation |
| LVS | 116 devices and 17 ports match |
| extraction | 447.8 fF of wiring, capacitance only |
| area | 9265.5 um2 (160.9 um by 57.6 um) |
| pair_vgs (project) | at least 0.85 VDD: 0.907 VDD at typical, 0.894 VDD at fast_hot (worst), extracted, with the well junctions |
| fault_tie_ring | caught: without the tie ring, `make rules` reports LU.b |

The pair's supply is strapped on Metal4 and reaches each strong top-plate
switch through about 1.2 ohm by a hand count (design note, section Layout).
Its n-wells on CB's top are written by the layout script as the kit's
junctions (`spice/sarp_pair_wells.spice`), which every simulation of the
front end carries, because Magic's extraction rules give no n-well
capacitance.

The planted faults of the front end are patches to both the netlist and the
layout script, so that LVS still matches, and the sign-off catches both by
the settling row at slow in run R11. `fault_guard_gate` ties the recharge
device's gate to VDD (180.8 mV against 200 uV). `fault_cb_one_unit` builds
CB of one unit in place of eighteen (11.8 mV), and `make fault-model` shows
that the model fitted with it moves: at typical its final VGS at Vin = VDD
falls from 0.904 to 0.473 VDD and its SFDR from 86.1 to 45.5 dB (model, fit
of run R11).

The crossings of the specification's ranges (fast and hot at both supplies,
slow and cold at both supplies, and passives against transistors) are run
once outside CI by `make crossings`. The record "Crossings of the
specification's ranges" in `doc/` gives every figure of run X2, which was
made on the circuit before the release was redesigned; the present circuit
has not been run there.

### Runs and times

| Run | What | Wall time | CPU time (user) |
|---|---|---|---|
| R4, `signoff run signoff/sarp.toml` before the model, sharing the 8 cores with X2 | an earlier circuit, four corners, pair extracted, and one planted fault | 46.0 min | 206 min |
| X2, `make crossings`, sharing the 8 cores with R4 | the same circuit at six crossings, six benches | 32.9 min | 118 min |
| R6, `signoff run signoff/sarp.toml` with both SFDR benches at a 10 ps step, machine otherwise quiet | the circuit before the bootstrap redesign, with the model bench and two planted faults | 32.5 min | 217.5 min |
| R7, `signoff run signoff/sarp.toml`, beside two runs at low priority | the same circuit, SFDR benches at 20 ps | 23.3 min | 168 min |
| R11, `make signoff`, the run of the tables above, beside a two-core run of the stress bench for its first 15 minutes | the present circuit at five corners, pair extracted, two planted faults, then the pair's own sign-off | 27.5 min | 186 min |
| S1, `signoff sim signoff/sarp.toml stress` at the five corners, machine otherwise idle but for one three-core run | both runs of the stress bench, pair extracted | 9.3 min | 40.1 min |
| `signoff run signoff/sarp_pair.toml`, part of R11 | DRC, LVS, extraction and pair_vgs of the pair | 35 s | counted in R11 |
| CI, `bash .ci/run` on a clean clone of commit d826f90 with an empty HOME, nothing else running | everything that `make check` runs, with the model bench's decks one after the other; the benches ran about 1.3 times as long as in R11 | 38.6 min | 238 min |
| CI, `bash .ci/run` on a clean clone of commit 3455ee1 with an empty HOME, nothing else running | everything that `make check` runs, the model bench's decks side by side; the front end ended in `SIGNOFF OPEN` (`lv_stress` and `junction_forward`, pending) with every figure as in R11, the pair in `SIGNOFF PASS`, and `make fault-model` passed | 31.3 min | 215 min (and 1.7 min of system time) |
| CI, `bash .ci/run` on a clean clone of commit 6fdc485 with an empty HOME, nothing else running | the same as for 3455ee1, with the same verdicts | 33.1 min | 223 min |

CI runs `make check` (the tests, our own layout rules, both sign-offs, then
`make fault-model`) on 8 cores, and is held to 32 minutes of wall time and
230 minutes of user CPU. The CI of commit 3455ee1 took 31.3 and 215 minutes,
and that of 6fdc485, the same work, 33.1 and 223, so the wall time stands at
the budget with no margin and passed it by 1.1 minutes in the later run. The
sign-off packs the 8 cores to within a few percent of its CPU time over 8, so
only less CPU time would bring it down. The CI of d826f90 took 38.6 and 238,
with the model bench's decks one after the other and every bench about 1.3
times as slow as in R11. The
CPU time is the figure to watch on a smaller machine: at 2 cores the wall
time is about the CPU time over 2. The ten SFDR runs (five in the sfdr bench,
five in the model bench), the five stress runs (two transients each at
reltol 1e-6) and the 30 pedestal seeds take most of it. The user time of a
run grows when other runs share the machine.

## Commands

The sign-off, which is the main job:

    make signoff

The tests, our own layout rules, then the sign-off, as CI runs them (`.ci/run`
installs the Python packages first):

    make check

`make layout` draws the matched pair into `build/gds/sarp_pair.gds` (the
sign-off needs it, so `make signoff` runs it first), `make rules` draws it and
runs our own layout rule checks on it (see below), and `make layout-plot` renews its
picture in `doc/plots/sarp_pair.png`. `make crossings` runs the shortest bench
of each block at the crossings of the specification's ranges, outside CI (the
record "Crossings of the specification's ranges"). `make tables` sweeps the sizing tables from the kit
models, and `python3 tools/cb_sweep.py --corner typical` repeats the CB sweep
of the design note. `make datasheet-rows` writes the datasheet's table of rows
from a sign-off run folder and `make plots` its plots (both take
`RUN=folder RUN_NAME=name`, by default `build/signoff/sarp` as run R11).
`make fault-model` plants the one-unit CB in a copy and shows that the model
fitted there moves against the fit of the last sign-off run (CI runs it after
the sign-off), and `make model-sweeps` runs the model's SFDR against input
frequency and amplitude with 4096-point records at every corner, from the
fits of a sign-off run (record "Model SFDR sweeps", outside CI).

## Real-number model

`model/sarp_frontend.sv` models both sides for SAR-level simulation in Icarus,
with parameters that the model bench (`model` in `signoff/sarp.toml`) fits at
each corner from transistor runs: a slow ramp through the front end, a DC
sweep of the main switch and a small-signal run of one array. The bench then
runs the model and the transistors on the sfdr stimulus and prints both
SFDRs. The datasheet (section Real-number model) lists the ports, the
equations and the agreement at each corner. With the fits of run R6, on the
circuit before the bootstrap redesign, the model was pessimistic at slow
below about 20 MHz (68.4 dB at 1 MHz in the sweeps), because its gate rose
too late early in track (note "Model too pessimistic at low input
frequencies at slow"). The sweeps have not been run with the fits of run R11.

## Tools

The project needs these on the machine:

- `signoff`, the sign-off command, which runs the benches at every corner and
  judges each row. Only a run whose last line is `SIGNOFF PASS` is signed off.
  `SIGNOFF OPEN` means that everything that failed is listed in
  `signoff/pending`.
- ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.
- KLayout, Magic and netgen, which signoff runs on the drawn pair for DRC,
  extraction and LVS.
- Icarus Verilog (`iverilog`, `vvp`) for the real-number model; `.ci/run`
  installs it from the distribution's packages where it is missing.
- Python 3.11 with the packages in `requirements.txt` (numpy, spicelib,
  matplotlib, pytest, klayout, gdstk), all from PyPI.

## Blocks and ports

Each block is a hand-written ngspice subcircuit in `spice/`, with the reason
for each size beside the device. `sarp_pair` holds both sides' bootstraps and
reset switches and is the one drawn block: its layout comes from
`layout/sarp_pair.py`, and the sign-off simulates its extraction in place of
the schematic. `sarp_frontend` only connects the blocks and carries the
estimated wire loads outside the pair.

| Block | Ports | Contents |
|---|---|---|
| sarp_bootstrap | vdd vss vin vout pre pre_b trk trk_b hld_b cbt | main switch, CB (18 cap_cmim units), precharge pair, transmission gates, guard path, lift-node pull-ups, protected pull-downs, release gate |
| sarp_bpswitch | vdd vss top smp rst | weak PMOS (16 um, behind a 500 ohm rppd) and strong PMOS (60 um) from the top plate to VDD, each with a three-inverter driver |
| sarp_phasegen | vdd vss clk pre pre_b trk trk_b smp rst hld hld_b hold | clock buffer, cross-coupled NOR pair, delay chains, output drivers |
| sarp_caparray | top bot | 1 pF as 16 cap_cmim units of 6.4 um square; top is the MIM top plate |
| sarp_pair | vdd vss inp inn botp botn topp topn pre pre_b trk trk_b hld_b smp rst cbtp cbtn | both sarp_bootstrap (xbsp, xbsn) and both sarp_bpswitch (xrsp, xrsn), drawn as a common-centroid mirror pair |
| sarp_pair_wells | cbtp cbtn vss | the junctions of the pair's n-wells on CB's top, written by `layout/sarp_pair.py` |
| sarp_frontend | vdd vss inp inn clk topp topn botp botn hold | the pair with its well junctions, both arrays, the phase generator, wire loads outside the pair |

| Top port | Direction | Use |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | analog input | 2.0 Vpp differential full scale, common mode VDD/2, from 25 ohm per leg |
| clk | input | 50 MHz (100 MHz for the stretch row), CMOS levels; high is the sampling window |
| topp, topn | analog output | top plates: at VDD while sampling, then the comparator inputs |
| botp, botn | analog | bottom plates: driven by the switches while sampling and by the CDAC in hold |
| hold | output | high while the CDAC may drive the bottom plates |

In hold the CDAC must start both bottom plates at VSS and raise, at each bit
trial, only the side whose top plate is lower. With the input common mode at
VDD/2 this keeps both top plates below VDD (the `cdac_top` row).

## Phases

All phases come from the clock edges. The rising edge ends `hold` and `hld`,
turns on both reset switches (`smp`, `rst`) and starts the precharge. At the
falling edge `smp` falls first (the sampling instant), then `trk`, then `hld`,
and `hold` follows once both main gates are down.

| Phase | Rises | Falls |
|---|---|---|
| smp | clock rise | clock fall, first of all |
| rst | 459 ps after smp | about 2.1 ns after trk rises |
| pre | 220 ps after hold falls | after six delay stages, 1.39 ns |
| trk | 179 ps after pre falls | 274 ps after smp falls |
| hld | 189 ps after trk falls | clock rise |
| hold | two delay stages after hld (703 ps), once the gates are below 0.5 V | clock rise |

The figures are at typical, from the phases bench in run R11 (schematic). The design note
(section Phases) gives them in full, and the `phase_*` rows hold them at every
corner.

## Benches

Every bench is a plain ngspice deck in `benches/`. The input comes from 25 ohm
per leg and the clock through 50 ohm with 50 ps edges. `benches/fixture.spice`
loads each top plate with a comparator input pair of kit transistors and each
bottom plate with a CDAC stand-in: 100 ohm transmission gates, driven by
`hold`, to a level that is VSS except in the cdac bench. Held values are read
in hold, averaged over a twentieth of a period from a fifth of a period after
`hold` rises (4 ns and 1 ns at 50 MS/s), as the SAR reads them. Figures that ngspice
can't compute come from the `sarp` Python package (`python3 -m sarp.post BENCH`).

| Bench | Stimulus | Figures | Time |
|---|---|---|---|
| function | 8 differential DC levels over full scale, one a period, each step 1.5 ns before the clock rises | worst deviation from the best line (uV), gain, offset, hold_margin_ps, cbb_pre_mv | 1.6 min |
| sfdr | coherent sine, 64 held samples after two warm-up periods, fin = 31/64 fs, 20 ps step | SFDR (dB) | 7.1 min |
| sfdr100 | the same at 100 MS/s, 10 ps step | SFDR (dB) | 5.4 min (typical) |
| vgs | from power-up, inp ramps 0 to VDD and inn VDD to 0 over 40 periods, 200 ps step; the first sample is left out | least VGS at the sampling edge over VDD | 3.2 min |
| settling | full-scale steps both ways, 1.5 ns before the clock rises | error against a sample three periods after each step (uV), and the end-of-track error | 1.1 min |
| stress | first run: 100 ns supply ramp, two sine periods, both rails two periods each, rail-to-rail steps in hold; second run: 100 ns supply ramp with the clock held low, then full-scale 100 ps steps as trk rises, 1 ns and 5 ns into track; reltol 1e-6, trtol 1 | least lv and hv margin (mV) over both runs and of each, largest junction forward bias over the first run and after its ramp (mV), top plate above VDD while rst is high, least top plate in hold, and the second run's junction and top-plate figures | 7.2 min |
| noise | .noise in the frozen state of the sampling instant (track, strong reset off, weak reset on, main gates pinned at their bootstrapped level from a transient) at 125 C; both sides are schematics | sampled noise (uV, an estimate), kT/(Cs+Ctop) | 1 s |
| pedestal | DC at +0.9 of full scale, 30 mismatch seeds | held step across the smp edge, top - g bottom (uV) | 24 to 29 s a seed, 30 seeds |
| power | full-scale sine near Nyquist, 10 periods | supply power (uW) | 1.0 min (typical) |
| startup | supply ramp from 0 in 200 ns with the clock running | cycles to 1 mV of steady state | 1.3 min |
| feedthrough | sine with the clock stopped in hold, 50 ps step | held ripple over input (dB) | 0.4 min |
| cdac | ten upward SAR bit trials for three inputs | top-plate margin below VDD (mV) | 0.4 min |
| phases, phases_startup | the phase generator alone | phase intervals, power, periods to the right sequence | 0.9 min and 1.8 min |
| model | the sfdr deck on the transistors, and beside it a ramp and a slew run through the front end, a switch sweep and an array run, the fit and the model in Icarus | model and transistor SFDR (dB), their difference, every fitted parameter | 9.3 min, in the CI run of 3455ee1 |
| pair_vgs (signoff/sarp_pair.toml) | the pair alone, phases from kit inverters, inputs at VSS, VDD/2 and VDD | least VGS at the sampling edge over VDD | 22 s for five corners |

The times are the wall time of each bench's run at slow in run R11 (at typical
where a bench runs there alone), with the pair extracted and the 8 cores
shared by the whole sign-off. Each ngspice run is single-threaded.
The SFDR record has 64 samples because one 128-sample run with the pair
extracted took 20 minutes of CPU time at slow.

## Layout rules of our own

Two of the kit's rules are measured again by `layout/rules.py`, which reads
the GDS with the klayout Python module:

    python3 layout/rules.py build/gds/sarp_pair.gds --cell sarp_pair

It prints every violation with its rule and its box in um, then a count per
rule. It exits with 1 on any violation and with 2 when it cannot check, that
is when the file cannot be read, the cell is missing, or the cell has no shape
on Activ, Metal1 to Metal5 or TopMetal2. The values come from the SG13G2
Layout Rules (sections 5.16, 5.17, 5.25 and 7.2.2).

| Rule | Layer | Beside a line wider than | Parallel run above | Space at least |
|---|---|---|---|---|
| M1.e | Metal1 | 0.3 um | 1.0 um | 0.22 um |
| M1.f | Metal1 | 10.0 um | 10.0 um | 0.60 um |
| M2.e to M5.e (Mn.e) | Metal2 to Metal5 | 0.39 um | 1.0 um | 0.24 um |
| M2.f to M5.f (Mn.f) | Metal2 to Metal5 | 10.0 um | 10.0 um | 0.60 um |
| TM2.bR | TopMetal2 outside IND | 5.0 um | 50.0 um | 5.00 um |

LU.b asks that every part of the N+ Activ in PWell lies within 20 um of a
substrate tie. We derive the layers as the rules do. PWell is everything
outside NWell and PWell:block, plus PWell drawing. N+ Activ is Activ under
neither pSD nor nSD:block, and the gate of an NMOS stays part of it. A
substrate tie is Activ under pSD in PWell, and it only counts when it holds a
contact that lies under Metal1, because p+ Activ that no contact reaches ties
nothing. Which net the tie is on is left to LVS. Each tie is grown by a 20 um
disc and whatever N+ Activ is left outside is flagged, so a long device with
one end near a tie still fails at its far end.

The kit's own deck passes some layouts that we fail. Its LU.b flags an N+
area only when no grown tie touches it at all, and it takes p+ Activ as a tie
without a contact. Its wide-line checks miss a space with a wide line on both
sides, and a notch between the wide and the narrow part of one shape, because
the shared edges of a line and its own wide part shield the measurement. Our
check turns shielding off for that reason. The tests in `tests/test_rules.py`
draw a passing and a failing layout for each rule near its limit.

On the pair as drawn every count is 0, because every NMOS row lies beside the
tie ring. The planted fault `fault_tie_ring` in
`signoff/sarp_pair.toml` applies `tests/faults/tie_ring.patch`, which draws
the pair without its ring, the only substrate tie it has. `make rules` then
flags all 46 N+ areas of the pair under LU.b and fails, and the sign-off of
the pair counts the fault as caught.

## Where things are

| Folder | Contents |
|---|---|
| spice/ | the blocks |
| layout/ | the script that draws sarp_pair, the one that plots it, and our own layout rule checks (LU.b and wide-line spacing) |
| benches/ | the decks, their fixture, and the script that writes the cdac deck |
| sarp/ | measurement code: raw files, spectrum, held samples, line fit, settling, stress, noise, power, the bench posts, and the reading of a sign-off run folder |
| tests/ | pytest tests of the measurement code and the layout rules, inputs in tests/cases/, and the planted faults in tests/faults/ |
| tables/ | sizing tables swept from the kit models and their scripts |
| tools/ | the CB sweep, the generator of the design note's stress table, and the datasheet's table and plot scripts |
| doc/ | datasheet, design note, design review, the crossings record, notes on design failures, plots |
| signoff/ | the sign-off configurations (the front end, and the drawn pair alone), the locked limits and the pending list |
| crossings/ | the configuration of the crossings, which CI does not run |
