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
simulated. Run R11 is ``signoff run signoff/sarp.toml`` at the five corners
below, which ended in ``SIGNOFF OPEN``. "Pair extracted" means that both
sides' bootstrapped and top-plate switches (``sarp_pair``) were simulated from
their layout extraction, capacitance only, inside the whole front end, while
the phase generator and the arrays stayed schematics with estimated wire
loads. "Schematic" means that no extracted layout took part. That is the case
for the phase generator's own benches and for the noise bench, which uses both
sides' blocks as schematics.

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
   * - Supply ramp, from 0 V
     - 100 ns or longer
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

The stress bench ramps the supply from 0 V in 100 ns, once with the clock
running and once with it held low until 50 ns after the ramp, and every
device keeps its rating through both ramps (run R11). Faster ramps are not
covered. A 10 ns ramp with the clock's first rise at 5 ns or 10 ns kept every
device within its rating at slow_cold and typical (run S5, the stress bench's
first 60 ns on a copy with the ramp changed, pair extracted), but no other
phase of the clock against a fast ramp has been run.

Every sign-off run checks the five corners below. The function, stress,
noise, cdac and phase benches were also run once at six crossings of the
supply, temperature and process ranges (run X2, the record "Crossings of the
specification's ranges"), on the circuit before the release was redesigned.
The present circuit has not been run at the crossings.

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
   * - fast_hot
     - ff
     - 1.08
     - 125
     - bcs

The vgs bench ramps each leg from VSS to VDD, and over that whole range the
main switch keeps at least 0.891 VDD of gate drive (fast_hot, run R11, pair
extracted). The linearity and SFDR figures are given for the 2.0 Vpp full
scale only.

A 100 MHz clock has been simulated at the typical corner only, for the
``sfdr_100`` stretch row. At that rate the phases bench (run R11, schematic)
releases the strong top-plate switch only 0.80 ns before the sampling edge at
typical and 0.30 ns before it at fast_hot, against the 2 ns that
``phase_rst`` asks at 50 MHz, and 0.30 ns after it at slow and slow_cold.

In track each input leg may move by at most 1 V in 6 ns. Full-scale steps with
6 ns edges, as ``trk`` rises and 1 ns and 5 ns into track, keep every
thin-oxide device within its rating at every corner, by at least 14.1 mV, and
every junction within 264 mV of forward bias (run S4 of the note "Full-scale
input steps in track", pair extracted). A faster full-scale step in track
overstresses the switch. With 100 ps edges, 5 ns into track, the falling
side's input transmission gate and main switch go 348 to 443 mV past VDD+0.1
V, and the top plates rise 0.44 to 0.55 V above VDD, which forward biases the
drains of the reset switches (run S1 of the same note), so ``lv_stress`` stays
open for it. In hold the input may step in 100 ps. The stress bench steps each
leg from rail to rail in 100 ps, 3 ns before the clock's rising edge, and
keeps every device within its rating. The fastest input that the benches apply
through a whole period is a full-scale sine near Nyquist, which slews up to 77
mV/ns on each leg at 50 MS/s. In hold it leaves a held ripple of -86.3 dB of
the input at slow, the worst corner (``feedthrough``, run R11, pair
extracted). The function and settling benches step their input with 100 ps
edges 1.5 ns before the clock's rising edge, after the held value has been
read, and the cdac bench changes its input in the middle of the bit trials
without reading a held value. An input step inside the read once moved the
held value by about 200 uV at slow (the note "Settling read across the input
step", on the schematic of an earlier circuit). The accuracy of a conversion
has not been characterized for any input faster than the sine.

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
   Schematic, run R11, plotted by ``tools/plot_phases.py``.

The diagram is not to scale. The times below are at typical from the rising
edge of ``smp``, computed from the intervals of the phases bench in run R11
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

.. list-table:: Phase intervals at each corner, phases bench, run R11, schematic
   :header-rows: 1

   * - Interval
     - typical
     - slow
     - fast
     - slow_cold
     - fast_hot
     - Row and limit
   * - ``hold`` low to ``rst`` high (ps)
     - 159.1
     - 251.6
     - 104.8
     - 259.3
     - 155.7
     -
   * - ``hold`` low to ``pre`` high (ps)
     - 219.9
     - 351.3
     - 145.9
     - 363.6
     - 219.5
     - ``phase_hold_pre``, at least 100
   * - precharge, ``pre`` high (ns)
     - 1.390
     - 2.379
     - 0.896
     - 1.944
     - 1.556
     -
   * - ``pre`` low to ``trk`` high (ps)
     - 178.7
     - 312.1
     - 121.0
     - 229.2
     - 221.5
     - ``phase_pre_trk``, at least 100
   * - ``trk`` high to ``rst`` low (ns)
     - 2.113
     - 3.641
     - 1.366
     - 2.930
     - 2.396
     -
   * - ``rst`` low to ``smp`` low (ns)
     - 5.802
     - 2.845
     - 7.271
     - 4.069
     - 5.297
     - ``phase_rst``, at least 2
   * - track, ``trk`` high (ns)
     - 8.189
     - 6.920
     - 8.817
     - 7.433
     - 7.968
     -
   * - ``smp`` low to ``trk`` low, the sampling lead (ps)
     - 273.8
     - 434.3
     - 180.7
     - 434.1
     - 274.6
     - ``phase_lead``, 150 to 600
   * - ``trk`` low to ``hld`` high (ps)
     - 189.2
     - 315.9
     - 129.0
     - 269.4
     - 212.2
     - ``phase_trk_hld``, at least 100
   * - ``hld`` high to ``hold`` high (ps)
     - 702.9
     - 1189.7
     - 460.9
     - 980.4
     - 800.8
     -
   * - ``smp`` low to ``hold`` high (ns)
     - 1.166
     - 1.940
     - 0.771
     - 1.684
     - 1.288
     -
   * - hold window, ``hold`` high (ns)
     - 9.130
     - 8.532
     - 9.430
     - 8.780
     - 9.022
     - ``phase_hold``, at least 8.5
   * - slowest 20 to 80 % edge of any phase (ps)
     - 75.3
     - 117.2
     - 52.3
     - 108.1
     - 82.2
     -
   * - largest skew of a phase against its inverse (ps)
     - 17.5
     - 24.2
     - 12.7
     - 19.6
     - 19.4
     -
   * - phase generator power (uW)
     - 49.2
     - 38.3
     - 62.6
     - 38.0
     - 42.7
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

#. ``hold`` rises through 0.1 VDD at least 116.1 ps after both main gates
   have fallen below 0.5 V (``hold_gap``, fast). The CDAC must not drive a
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
new input lifts a top plate by at most 47.4 mV above VDD (``top_over``, fast).
Once the strong switch is off, the weak switch alone ties the plates to VDD
until the sampling edge, and from then on they follow their bottom plates.
Over the stress bench's first run after power-up, with every input step in
hold, no top plate rose more than 96.1 mV above VDD (slow), which the
comparator's input devices see as well. A full-scale 100 ps step late in
track lifts them 0.44 to 0.55 V above VDD (the stress bench's second run),
one reason why such a step is not allowed in track.

.. list-table:: Interface figures at each corner, run R11, pair extracted
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
     - slow_cold
     - fast_hot
     - Bench
   * - both gates below 0.5 V to ``hold`` high (ps)
     - 171.9
     - 312.6
     - 116.1
     - 159.5
     - 247.2
     - function (``hold_gap``)
   * - gain, held differential top plate over differential input
     - -0.9328
     - -0.9373
     - -0.9267
     - -0.9379
     - -0.9229
     - function
   * - offset of the held differential top plate (mV)
     - 0.036
     - 0.026
     - 0.051
     - 0.021
     - 0.037
     - function
   * - highest top plate during the bit trials (V)
     - 1.146
     - 1.054
     - 1.246
     - 1.051
     - 1.056
     - cdac
   * - its margin below VDD (mV)
     - 54.1
     - 26.1
     - 73.9
     - 28.8
     - 24.5
     - cdac (``cdac_top``)
   * - least top plate in hold (mV)
     - 72.2
     - 60.4
     - 87.8
     - 58.7
     - 81.0
     - stress
   * - top plate above VDD while ``rst`` is high (mV)
     - 43.3
     - 37.1
     - 47.4
     - 27.9
     - 33.7
     - stress (``top_over``)
   * - top plate above VDD at any time after power-up (mV)
     - 64.8
     - 96.1
     - 48.2
     - 91.8
     - 60.9
     - stress, first run

The power rows count the ``vdd`` pin only. The benches feed the comparator
stand-in and the CDAC stand-in from a supply of their own, so their currents
are not part of the 105.4 uW at typical.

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

``lv_stress`` counts both runs of the stress bench and is not met at any
corner, because of the second run's full-scale 100 ps steps in track. Its
figure is that of the step 5 ns into track, which takes ``xtgbn`` of the
falling side 348.3 mV (fast) to 442.9 mV (slow) past its rating. Three
recorded attempts did not meet it (the note "Full-scale input steps in
track"), the row stands in ``signoff/pending``, and in track the input may
move at most 1 V in 6 ns (see Operating conditions). The first run, with
every input step in hold, keeps every thin-oxide device at least 14.1 mV
within its rating (``lv_stress_main``, slow_cold). The thick-oxide devices
keep at least 781.6 mV of margin over both runs (``hv_stress``, fast).
``junction_forward`` misses only during the supply ramp, when the n-well on
CB's top lags VDD by up to 0.78 V (the note "Well on CB's top behind VDD
during the supply ramp"), and ``junction_operating`` holds the same
junctions within 148 mV from the end of the ramp on.

Both stretch rows are met. Hold-mode feedthrough is -86.3 dB or lower at
every corner, and SFDR at 100 MS/s is 74.7 dB at typical, the only corner
simulated at that rate (see Operating conditions).

.. figure:: plots/sfdr_spectrum.png

   Spectrum of the 64 held samples of the sfdr bench at fast_hot, its worst
   corner, with a full-scale input at 31/64 of the sample rate. The largest
   spur is the third harmonic, 74.5 dB below the fundamental at the bench's
   20 ps step. Pair extracted, run R11, plotted by
   ``tools/plot_spectrum.py``.

.. figure:: plots/pedestal_seeds.png

   Differential held pedestal of the 30 mismatch seeds of the pedestal bench
   at typical, with the input at +0.9 of full scale. Mean 55 uV, sigma
   67 uV. Pair extracted, run R11, plotted by ``tools/plot_pedestal.py``.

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
bench's deck on the transistors in the same command, beside the fit's own
runs, and prints both SFDRs, their difference and every fitted parameter.

.. list-table:: Model against transistors on the sfdr stimulus, run R11
   :header-rows: 1

   * - Corner
     - Model SFDR (dB)
     - Transistor SFDR (dB), pair extracted
     - Difference (dB), ``model_agreement`` at most 3
   * - typical
     - 86.11
     - 84.51
     - 1.61
   * - slow
     - 79.50
     - 77.63
     - 1.86
   * - fast
     - 83.04
     - 82.27
     - 0.78
   * - slow_cold
     - 76.24
     - 76.50
     - 0.26
   * - fast_hot
     - 72.09
     - 74.49
     - 2.40

The sign-off's transistor runs use a 20 ps maximum step, whose numerical
error moved the SFDR by up to 0.7 dB on an earlier circuit, where a 10 ps
step held within 0.01 dB of 5 ps (note "SFDR moved with the time step"). The
worst difference is at fast_hot, where the model reads 2.40 dB low.

.. list-table:: Fitted parameters at each corner, model bench, run R11 (transistors, pair extracted)
   :header-rows: 1

   * - Parameter
     - typical
     - slow
     - fast
     - slow_cold
     - fast_hot
   * - Final VGS at Vin = VDD (VDD)
     - 0.904
     - 0.913
     - 0.895
     - 0.916
     - 0.893
   * - On-resistance at VDD/2 (ohm)
     - 35.0
     - 53.2
     - 27.1
     - 45.6
     - 46.0
   * - On-resistance at VDD (ohm)
     - 44.6
     - 68.7
     - 33.7
     - 64.0
     - 56.6
   * - Attenuation k at u = 0
     - 0.9337
     - 0.9382
     - 0.9275
     - 0.9389
     - 0.9265
   * - tau at VDD/2 (ns)
     - 0.64
     - 1.12
     - 0.42
     - 0.69
     - 0.91
   * - tau_ramp at VDD/2 (ns)
     - 0.40
     - 0.68
     - 0.26
     - 0.39
     - 0.58
   * - eta
     - 1.132
     - 1.109
     - 1.122
     - 1.239
     - 1.064
   * - Cs (pF)
     - 0.999
     - 1.098
     - 0.901
     - 1.097
     - 0.901
   * - Top-plate path to VDD (ohm)
     - 616
     - 746
     - 533
     - 695
     - 568
   * - Strong reset path to VDD (ohm)
     - 31.9
     - 45.2
     - 21.7
     - 39.5
     - 30.5

Each model run folder of a sign-off holds the fit as ``sarp_parameters.svh``,
which the testbench includes, and as ``model_parameters.json``. A run of the
model at one corner, for example with the fit of run R11 at slow:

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
   Transistors, pair extracted, run R11, plotted by ``tools/plot_switch.py``.

Records too long for the sign-off use the model. ``make model-sweeps`` runs
4096-point records against input frequency up to Nyquist and against
amplitude at each corner, with the fits of a sign-off run. The record "Model
SFDR sweeps" holds its table, failures too, from the fits of run R6 on the
circuit before the bootstrap redesign. There, at slow, the model fell to
68.4 dB at 1 MHz, which the transistors' static linearity (35 uV at slow)
did not support: the model's gate rises too late early in track, so its
bottom plate is not quite settled at a slow input (note "Model too
pessimistic at low input frequencies at slow"). Its slow curve below about
20 MHz was pessimistic.

.. figure:: plots/model_sfdr_vs_frequency.png

   SFDR of the model against input frequency at full scale, 4096-point
   records. Model, with the fits of run R6 on the circuit before the
   bootstrap redesign, plotted by ``tools/model_sweeps.py``. The sweeps have
   not been run with the fits of run R11.

The planted fault ``fault_cb_one_unit`` builds CB of one unit in place of
eighteen in both the netlist and the layout script. The sign-off catches it by
the settling row at slow (11.8 mV against 200 uV, run R11), and ``make
fault-model`` shows that the model moves with it. Fitted in a patched copy at
typical, the final VGS at Vin = VDD falls from 0.904 VDD as built (the fit of
run R11) to 0.473 VDD, and the model's SFDR from 86.1 dB to 45.5 dB (model,
pair extracted, ``make fault-model`` against run R11).
