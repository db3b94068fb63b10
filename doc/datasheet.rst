Sarp sampling front end datasheet
=================================

``sarp_frontend`` is the differential sampling front end of a 10- to 12-bit
SAR ADC on IHP SG13G2. Each input leg is sampled onto the bottom plate of a
1 pF cap_cmim array by a precharged bootstrapped NMOS switch, while PMOS
switches hold the array's top plate at VDD. The top plates open first, at the
clock's falling edge, and then serve as the comparator inputs while the CDAC
drives the bottom plates in hold. A phase generator of cross-coupled NOR gates
and delay chains makes every phase from the one clock, and its ``hold`` output
tells the CDAC when the bottom plates are its own. The front end is built for
66 dB SFDR at 50 MS/s near Nyquist with a 2.0 Vpp differential input, from
1.08 to 1.32 V and -40 to 125 C.

Every figure in this datasheet names the run that made it and what was
simulated. Run R7 is ``signoff run signoff/sarp.toml``, which ended in
``SIGNOFF OPEN``. "Pair extracted" means that both sides' bootstrapped and
top-plate switches (``sarp_pair``) were simulated from their layout extraction,
capacitance only, inside the whole front end, while the phase generator and the
arrays stayed schematics with estimated wire loads. "Schematic" means that no
extracted layout took part. That is the case for the phase generator's own
benches and for the noise bench, which uses both sides' blocks as schematics.

Block diagram
-------------

.. code-block:: text

                  +------------------------------ sarp_frontend -------------------------------+
                  |                         bottom plate     top plate                         |
     inp -------->|--> sarp_bootstrap (p) ---+----||-------+<-- sarp_bpswitch (p), PMOS to VDD |
                  |                          |  1 pF array |                                   |
                  |                          +-------------------------------------------------|--> botp
                  |                                        +-----------------------------------|--> topp
                  |                                                                            |
     clk -------->|--> sarp_phasegen --> pre, pre_b, trk, trk_b, hld_b to both bootstraps      |
                  |                  --> smp, rst to both top-plate switches                   |
                  |                  --> hold -------------------------------------------------|--> hold
                  |                                                                            |
     inn -------->|--> sarp_bootstrap (n) ---+----||-------+<-- sarp_bpswitch (n), PMOS to VDD |
                  |                          |  1 pF array |                                   |
                  |                          +-------------------------------------------------|--> botn
                  |                                        +-----------------------------------|--> topn
                  +----------------------------------------------------------------------------+

Both bootstraps and both top-plate switches are drawn together as
``sarp_pair``, a common-centroid mirror pair. Each array is a
``sarp_caparray`` of 16 cap_cmim units, and the arrays and the phase
generator are placed outside the pair.

.. figure:: plots/sarp_pair.png

   Layout of ``sarp_pair``, drawn by ``layout/sarp_pair.py`` and plotted by
   ``make layout-plot``.

Pins
----

.. list-table:: Pins of sarp_frontend
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd
     - supply
     - 1.08 to 1.32 V
   * - vss
     - supply
     - ground
   * - inp, inn
     - analog input
     - differential input, 2.0 Vpp full scale about a common mode of VDD/2
   * - clk
     - digital input
     - sampling clock at CMOS levels. High is the sampling window, and the
       falling edge is the sampling instant
   * - topp, topn
     - analog output
     - top plates of the arrays. They sit at VDD while sampling and are the
       comparator inputs in hold
   * - botp, botn
     - analog, bidirectional
     - bottom plates of the arrays. The switches drive them while sampling,
       and the CDAC while ``hold`` is high
   * - hold
     - digital output
     - high while the CDAC may drive the bottom plates

Operating conditions
--------------------

.. list-table:: Operating conditions
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply, VDD
     - 1.08 to 1.32 V, 1.2 V typical
   * - Temperature
     - -40 to 125 C
   * - Differential input, full scale
     - 2.0 Vpp, each leg VDD/2 ± 0.5 V
   * - Input common mode
     - VDD/2
   * - Source impedance, as benched
     - 25 ohm per leg
   * - Clock
     - 50 MHz, 50 % duty cycle, 50 ps edges through 50 ohm
   * - Top-plate load, as benched
     - a comparator input pair (two lv NMOS of 8 um by 0.13 um on a 1 um
       tail) and 3 fF on each plate
   * - Bottom-plate driver, as benched
     - a 100 ohm transmission gate of kit transistors on each plate,
       switched by ``hold``

Every sign-off run checks the four corners below. The function, stress,
noise, cdac and phase benches were also run once at six crossings of the
supply, temperature and process ranges, slow_cold among them (run X2, the
record "Crossings of the specification's ranges"), and every row but
``lv_stress`` was met there.

.. list-table:: Corners of the sign-off
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - Resistors, capacitors, HBT
   * - typical
     - tt
     - 1.2
     - 27
     - typical
   * - slow
     - ss
     - 1.08
     - 125
     - wcs
   * - fast
     - ff
     - 1.32
     - -40
     - bcs
   * - slow_cold
     - ss
     - 1.08
     - -40
     - wcs

The vgs bench ramps each leg from VSS to VDD, and over that whole range the
main switch keeps at least 0.859 VDD of gate drive (fast, run R7, pair
extracted). The linearity and SFDR figures are given for the 2.0 Vpp full
scale only.

A 100 MHz clock has been simulated at the typical corner only, for the
``sfdr_100`` stretch row. At that rate the phases bench (run R7, schematic)
releases the strong top-plate switch only 0.80 ns before the sampling edge at
typical, against the 2 ns that ``phase_rst`` asks at 50 MHz, and 0.30 ns after
it at slow and slow_cold.

The input must move in track only as a band-limited signal. Every bench that
steps its input does so in hold, because a step in track adds the plate's lag
to VDD across the main switch, and no bench has checked such a step. The
fastest input that the benches apply in track, and through hold as well, is a
full-scale sine near Nyquist, which slews up to 77 mV/ns on each leg at
50 MS/s. In hold it leaves a held ripple of -86.3 dB of the input at slow,
the worst corner (``feedthrough``, run R7, pair extracted). The function and
settling benches step their input with 100 ps edges 1.5 ns before the clock's
rising edge, after the held value has been read. The stress bench steps each
leg from rail to rail in 100 ps, 3 ns before the clock's rising edge, and the
cdac bench changes its input in the middle of the bit trials, but neither
reads a held value. An input step inside the read once moved the held value
by about 200 uV at slow (the note "Settling read across the input step", on
the schematic of an earlier circuit). The accuracy of a conversion has not
been characterized for any input faster than the sine.

Phases
------

Every phase comes from the two clock edges. The rising edge turns on both
top-plate switches (``smp`` for the weak one, then ``rst`` for the strong one),
ends ``hld`` and ``hold`` so that the CDAC lets go of the bottom plates, and
starts the precharge of both bootstrap capacitors. Track starts once the
precharge is over, and the strong top-plate switch opens about 2 ns into it.
At the falling edge ``smp`` falls first and opens the weak top-plate switch,
which fixes the sampled charge. Then ``trk`` falls and opens the main switches,
``hld`` rises and the bootstrap releases its gate, and ``hold`` rises two delay
stages later, once both main gates are below 0.5 V.

.. code-block:: text

             ______________________________________                        _________
  clk   ____/                                      \______________________/
             ______________________________________                        _________
  smp   ____/                                      \______________________/
                      _________________
  rst   _____________/                 \____________________________________________
                         ____
  pre   ________________/    \______________________________________________________
                                 _____________________
  trk   ________________________/                     \_____________________________
        _______                                           ___________________
  hld          \_________________________________________/                   \______
        __________                                            __________________
  hold            \__________________________________________/                  \___
            A  B  C  D  E    F  G      H           I  J  K   L            M  N  O

.. figure:: plots/phases.png

   Phases over two clock periods at typical, from the phases bench.
   Schematic, run R7, plotted by ``tools/plot_phases.py``.

The diagram is not to scale. The times below are at typical from the rising
edge of ``smp``, computed from the intervals of the phases bench in run R7
(schematic).

.. list-table:: Events of one period at typical
   :header-rows: 1

   * - Event
     - Edge
     - Time (ns)
   * - A
     - clock rises, ``smp`` rises, weak top-plate switch on
     - 0
   * - B
     - ``hld`` falls
     - 0.24
   * - C
     - ``hold`` falls, the CDAC releases the bottom plates
     - 0.30
   * - D
     - ``rst`` rises, strong top-plate switch on
     - 0.46
   * - E
     - ``pre`` rises, precharge
     - 0.52
   * - F
     - ``pre`` falls
     - 1.91
   * - G
     - ``trk`` rises, track
     - 2.09
   * - H
     - ``rst`` falls, strong top-plate switch off
     - 4.20
   * - I
     - clock falls, ``smp`` falls, the sampling instant
     - 10.00
   * - J
     - ``trk`` falls, main switches off
     - 10.28
   * - K
     - ``hld`` rises, the bootstrap releases its gate
     - 10.47
   * - L
     - ``hold`` rises, the CDAC may drive the bottom plates
     - 11.17
   * - M, N, O
     - the next clock rise, ``hld`` and ``hold`` fall
     - 20.00, 20.24, 20.30

.. list-table:: Phase intervals at each corner, phases bench, run R7, schematic
   :header-rows: 1

   * - Interval
     - typical
     - slow
     - fast
     - slow_cold
     - Row and limit
   * - ``hold`` low to ``rst`` high (ps)
     - 159.1
     - 251.6
     - 104.8
     - 259.3
     -
   * - ``hold`` low to ``pre`` high (ps)
     - 219.9
     - 351.3
     - 145.9
     - 363.6
     - ``phase_hold_pre``, at least 100
   * - precharge, ``pre`` high (ns)
     - 1.390
     - 2.379
     - 0.896
     - 1.944
     -
   * - ``pre`` low to ``trk`` high (ps)
     - 178.7
     - 312.1
     - 121.0
     - 229.2
     - ``phase_pre_trk``, at least 100
   * - ``trk`` high to ``rst`` low (ns)
     - 2.113
     - 3.641
     - 1.366
     - 2.930
     -
   * - ``rst`` low to ``smp`` low (ns)
     - 5.802
     - 2.845
     - 7.271
     - 4.069
     - ``phase_rst``, at least 2
   * - track, ``trk`` high (ns)
     - 8.189
     - 6.920
     - 8.817
     - 7.433
     -
   * - ``smp`` low to ``trk`` low, the sampling lead (ps)
     - 273.8
     - 434.3
     - 180.7
     - 434.1
     - ``phase_lead``, 150 to 600
   * - ``trk`` low to ``hld`` high (ps)
     - 189.2
     - 315.9
     - 129.0
     - 269.4
     - ``phase_trk_hld``, at least 100
   * - ``hld`` high to ``hold`` high (ps)
     - 702.9
     - 1189.7
     - 460.9
     - 980.4
     -
   * - ``smp`` low to ``hold`` high (ns)
     - 1.166
     - 1.940
     - 0.771
     - 1.684
     -
   * - hold window, ``hold`` high (ns)
     - 9.130
     - 8.532
     - 9.430
     - 8.780
     - ``phase_hold``, at least 8.5
   * - slowest 20 to 80 % edge of any phase (ps)
     - 75.3
     - 117.2
     - 52.3
     - 108.1
     -
   * - largest skew of a phase against its inverse (ps)
     - 17.5
     - 24.2
     - 12.7
     - 19.6
     -
   * - phase generator power (uW)
     - 49.2
     - 38.3
     - 62.6
     - 38.0
     - ``phase_power``, at most 50, typical only

The lines from ``hold`` low to ``rst`` high and from ``smp`` low to ``hold``
high are computed from the intervals that the bench prints. The SAR's bit
trials must fit in the hold window, which is 8.53 ns at slow, less the time
that the CDAC and the comparator need after ``hold`` rises.

The CDAC sequence
-----------------

The bottom plates belong to the CDAC exactly while ``hold`` is high. Every
figure in this datasheet assumes the sequence below, which is what the benches
apply through their CDAC stand-in.

#. ``hold`` rises through 0.1 VDD at least 112.6 ps after both main gates
   have fallen below 0.5 V (``hold_gap``, slow_cold). The CDAC must not drive a
   bottom plate before ``hold`` rises, because the main switch may still be on.
#. Both bottom plates start at VSS when ``hold`` rises. With both plates at VSS
   the held differential top-plate voltage (``topp`` - ``topn``) is the
   differential input times the gain below, plus the offset. The benches read
   it 4 ns after ``hold`` rises, averaged over 1 ns.
#. Each bit trial raises only the bottom plate of the side whose top plate is
   lower. The cdac bench runs ten such trials of 0.5 V, 0.25 V and so on, one
   every 0.8 ns, for three inputs. Trials that raise either side from the
   first one can lift a top plate above VDD, where the channel and the drain
   junction of the reset PMOS conduct (design review, finding A1).
#. The top plates float through hold. Both top-plate switches are off, and the
   benches load the plates with the comparator's gates alone. They stay
   between the least and the highest level in the table below.
#. ``hold`` falls with the clock's rising edge, and the CDAC must release both
   bottom plates at once. The strong top-plate switch turns on at least
   104.8 ps later and the bootstrapped switch starts its precharge at least
   145.9 ps later, both at fast. In every bench the bottom plates are back at
   VSS when ``hold`` falls (the cdac bench returns them 1 ns before the clock
   rises). Other levels at that instant have not been characterized.

The top plates are pulled to VDD from the clock's rising edge. While the
strong switch is on, the surge of the bottom plate from its held level to the
new input lifts a top plate by at most 29.9 mV above VDD (``top_over``, fast).
Once the strong switch is off, the weak switch alone ties the plates to VDD
until the sampling edge, and from then on they follow their bottom plates.
Over the whole stress bench after power-up no top plate rose more than
86.8 mV above VDD (slow), which the comparator's input devices see as well.

.. list-table:: Interface figures at each corner, run R7, pair extracted
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
     - slow_cold
     - Bench
   * - both gates below 0.5 V to ``hold`` high (ps)
     - 210.6
     - 324.2
     - 161.6
     - 112.6
     - function (``hold_gap``)
   * - gain, held differential top plate over differential input
     - -0.9327
     - -0.9373
     - -0.9265
     - -0.9378
     - function
   * - offset of the held differential top plate (mV)
     - 0.190
     - 0.153
     - 0.237
     - 0.149
     - function
   * - highest top plate during the bit trials (V)
     - 1.141
     - 1.053
     - 1.236
     - 1.051
     - cdac
   * - its margin below VDD (mV)
     - 59.2
     - 27.5
     - 84.2
     - 28.7
     - cdac (``cdac_top``)
   * - least top plate in hold (mV)
     - 72.0
     - 60.2
     - 87.6
     - 58.5
     - stress
   * - top plate above VDD while ``rst`` is high (mV)
     - 27.2
     - 23.1
     - 29.9
     - 19.4
     - stress (``top_over``)
   * - top plate above VDD at any time after power-up (mV)
     - 61.4
     - 86.8
     - 46.4
     - 83.9
     - stress

The power rows count the ``vdd`` pin only. The benches feed the comparator
stand-in and the CDAC stand-in from a supply of their own, so their currents
are not part of the 100.6 uW at typical.

Results
-------

The table gives every row of the sign-off at every corner that the row
applies to, with its limit and the run and source of each figure. A row with
no figure at a corner is not judged there (the configuration gives the reason,
for example "power is specified at 1.2 V and the typical corner"). Rows marked
(project) are the project's own additions to the specification, and rows
marked (stretch) gate nothing. A figure in bold misses its limit. The
pedestal is given as the mean minus and plus 3 sigma of 30 mismatch seeds,
and the noise at 125 C.

.. include:: datasheet_rows.rst

``lv_stress`` is not met at any corner. At the release, the bottom of the
bootstrap capacitor is dragged about 0.2 V below VSS while the gate is pulled
down, which puts ``xcbd``, ``xtglp`` and ``xtgbp`` up to 123.7 mV past their
rating at fast. Three recorded attempts either kept the drag or cost the hold
gap at slow_cold (the note "CB's bottom dragged below VSS at release, pair
extracted"), and the row stands in ``signoff/pending``. The thick-oxide
devices keep at least 917 mV of margin (``hv_stress``).

Both stretch rows are met. Hold-mode feedthrough is -86.3 dB or lower at
every corner, and SFDR at 100 MS/s is 75.3 dB at typical, the only corner
simulated at that rate (see Operating conditions).

.. figure:: plots/sfdr_spectrum.png

   Spectrum of the 64 held samples of the sfdr bench at slow, its worst
   corner, with a full-scale input at 31/64 of the sample rate. The largest
   spur is the third harmonic, 76.9 dB below the fundamental at the bench's
   20 ps step (76.1 dB at 10 ps, run R6). Pair extracted,
   run R7, plotted by ``tools/plot_spectrum.py``.

.. figure:: plots/pedestal_seeds.png

   Differential held pedestal of the 30 mismatch seeds of the pedestal bench
   at typical, with the input at +0.9 of full scale. Mean 148 uV, sigma
   60 uV. Pair extracted, run R7, plotted by ``tools/plot_pedestal.py``.

The pedestal's mean is not mismatch but a systematic difference between the
two sides of the extracted pair, and most of its spread comes from the weak
top-plate switches (design note, section Pedestal and mismatch).

Real-number model
-----------------

``model/sarp_frontend.sv`` is a real-number SystemVerilog model of the front
end for simulating a whole converter. One module holds both sides with one
set of parameters, fitted at one corner. It runs in Icarus (``iverilog
-g2012``). The testbench ``model/sarp_frontend_tb.sv`` drives it with a
coherent sine through the 25 ohm source and writes one held differential
value for each hold.

.. list-table:: Ports of the model
   :header-rows: 1

   * - Port
     - Type
     - Function
   * - clk
     - logic input
     - the sampling clock, as at the front end
   * - inp, inn
     - real inputs
     - source voltages behind the 25 ohm source resistance
   * - dacp, dacn
     - real inputs
     - the CDAC's bottom-plate levels, used while ``hold`` is high
   * - topp, topn
     - real outputs
     - top plates: near VDD in track, the held value plus the attenuated
       CDAC level in hold
   * - hold
     - logic output
     - as at the front end

In track each side is a backward-Euler loop of the source resistance, the
main switch, Cs and the top plate's capacitance Ct and resistance to VDD. That
resistance is the strong reset switch's until ``rst`` opens it, and the weak
path's after. At slow the strong switch opens only 2.6 ns before the sampling
instant, which is about three time constants of the weak path, so the top
plate is still settling when ``smp`` falls. The switch's on-resistance is a polynomial in the input along the final VGS, and
its conductance scales with the gate's shortfall from that VGS. The gate's
VGS is the final VGS less eta times the lag of CB's bottom plate behind the
input, and that plate follows the input from a fitted start with the
settling time constant tau, part of each step passing straight through so
that a ramp lags by tau_ramp. This carries the gate droop over the track
phase, which is largest at the top of the input range. When ``smp`` falls,
each top plate keeps its charge u, and in hold it shows VDD - k(u) u plus the
top-plate injection, a Chebyshev series in u whose constant and slope are the
constant and input-dependent injection. The attenuation k is Cs/(Cs+Ct),
with a small change over the top plate's level. A further term follows the
top plate's lift above VDD at the sampling instant, which is the loop's
current through the weak path: the weak switch opens 100 to 200 ps after
``smp`` falls and lets some charge through meanwhile. In hold the top plate
drifts as the off reset switches leak into it. The drift is negligible at
every corner but fast_hot, where the top plate climbs by up to 0.85 mV/ns and
the held difference moves by about 2 mV between 1.5 ns and 4.5 ns into hold.
The testbench reads each held value as the SAR does, as the mean from 0.2 to
0.25 of a period into hold. The phase edges follow the clock edges by fitted
delays. The model has no noise and no mismatch.

The model bench (``model`` in ``signoff/sarp.toml``) fits every parameter at
each corner from transistor runs that it makes itself, with the pair
extracted:

- a slow ramp through the whole front end, each leg from rail to rail over
  24 periods with a 50 mV CDAC step in every hold, which gives the held
  transfer (over full scale and 25 mV beyond), the attenuation, the top
  plate's drift in hold, the resistance of both top-plate paths and the
  strong switch's opening, the gate's VGS at the sampling instant and the
  settling of CB's bottom plate,
- a slew run, whose input crosses levels across full scale at up to
  80 mV/ns as ``smp`` falls, which gives the term in the top plate's lift,
- a DC sweep of the main switch's extracted fingers over input and VGS, which
  gives the on-resistance and the conductance around the final VGS,
- a small-signal run of one array at the corner, which gives Cs.

It then runs the model on the sfdr bench's stimulus (a 2.0 Vpp differential
sine at 31/64 of 50 MS/s, 64 samples after two periods), runs the sfdr
bench's deck on the transistors in the same command, and prints both SFDRs,
their difference and every fitted parameter.

.. list-table:: Model against transistors on the sfdr stimulus, runs R7 and R6
   :header-rows: 1

   * - Corner
     - Model SFDR (dB)
     - Transistor SFDR (dB), 20 ps step, run R7
     - Difference (dB), ``model_agreement`` at most 3, run R7
     - Transistor SFDR (dB), 10 ps step, run R6
     - Difference (dB), run R6
   * - typical
     - 86.37
     - 85.16
     - 1.21
     - 84.80
     - 1.57
   * - slow
     - 75.75
     - 76.85
     - 1.10
     - 76.13
     - 0.38
   * - fast
     - 81.95
     - 82.23
     - 0.28
     - 82.63
     - 0.68
   * - slow_cold
     - 78.55
     - 78.73
     - 0.18
     - 78.21
     - 0.34

The model's figures are the same in both runs, which fitted it alike. The
sign-off's transistor runs use a 20 ps maximum step, whose numerical error
moves the SFDR by up to 0.7 dB. Run R6 made them at 10 ps, where they hold
within 0.01 dB of 5 ps (note "SFDR moved with the time step"), and the model
agrees with those within 1.6 dB as well.

.. list-table:: Fitted parameters at each corner, model bench, run R7 (transistors, pair extracted)
   :header-rows: 1

   * - Parameter
     - typical
     - slow
     - fast
     - slow_cold
   * - Final VGS at Vin = VDD (VDD)
     - 0.877
     - 0.889
     - 0.864
     - 0.883
   * - On-resistance at VDD/2 (ohm)
     - 36.9
     - 56.2
     - 28.5
     - 50.5
   * - On-resistance at VDD (ohm)
     - 48.2
     - 74.1
     - 36.3
     - 73.5
   * - Attenuation k at u = 0
     - 0.9337
     - 0.9383
     - 0.9275
     - 0.9389
   * - tau at VDD/2 (ns)
     - 0.70
     - 1.26
     - 0.45
     - 0.65
   * - tau_ramp at VDD/2 (ns)
     - 0.43
     - 0.92
     - 0.27
     - 0.41
   * - eta
     - 0.916
     - 0.930
     - 0.904
     - 0.965
   * - Cs (pF)
     - 0.999
     - 1.098
     - 0.901
     - 1.097
   * - Top-plate path to VDD (ohm)
     - 615
     - 747
     - 532
     - 695

Each model run folder of a sign-off holds the fit as ``sarp_parameters.svh``,
which the testbench includes, and as ``model_parameters.json``. A run of the
model at one corner, for example with the fit of run R7 at slow:

.. code-block:: text

   iverilog -g2012 -I build/signoff/sarp/spec/model/slow -o sarp_model.vvp \
       model/sarp_frontend.sv model/sarp_frontend_tb.sv
   vvp -n sarp_model.vvp +frequency=24.21875e6 +amplitude=0.5 +count=64 +output=held.txt

Both the model and the transistors put their largest spur at the third
harmonic at every corner. The note "Model SFDR off by up to 12 dB before the
gate's tracking was fitted" tells how the fit got there, and shows that 10 %
in the settling time constant moves the model's SFDR by at most 0.7 dB. The
note "Model SFDR off by up to 5 dB after the bootstrap redesign" tells what
the redesign and fast_hot added to the model, with its figures at all five
corners.

.. figure:: plots/switch_vs_input.png

   Main-switch on-resistance and VGS at the sampling instant against the
   input at each corner, from the model bench's ramp and switch sweep.
   Transistors, pair extracted, run R7, plotted by ``tools/plot_switch.py``.

Records too long for the sign-off use the model. ``make model-sweeps`` runs
4096-point records against input frequency up to Nyquist and against
amplitude at each corner, with the fits of a sign-off run. The record "Model
SFDR sweeps" holds its table, failures too. At slow the model falls to
68.4 dB at 1 MHz, which the transistors' static linearity (35 uV at slow)
does not support: the model's gate rises too late early in track, so its
bottom plate is not quite settled at a slow input (note "Model too
pessimistic at low input frequencies at slow"). Its slow curve below about
20 MHz is pessimistic, and the other corners and the region near Nyquist
stand.

.. figure:: plots/model_sfdr_vs_frequency.png

   SFDR of the model against input frequency at full scale, 4096-point
   records. Model, with the fits of run R6, which are those of run R7 as
   well, plotted by
   ``tools/model_sweeps.py``.

The planted fault ``fault_cb_one_unit`` builds CB of one unit in place of ten
in both the netlist and the layout script. The sign-off catches it by the
settling row at slow (24.0 mV against 200 uV, run R7), and
``make fault-model`` shows that the model moves with it. Fitted in a patched copy at typical, the final
VGS at Vin = VDD falls from 0.877 VDD as built (the fit of run R6) to
0.486 VDD, and the model's SFDR from 86.4 dB to 45.4 dB (model, pair
extracted, ``python3 tests/fault_cb_model.py --run build/r6``).
