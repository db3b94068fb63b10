Design review
=============

The plan was reviewed before any design work by reviewers who had only the
requirements and the plan, and who worked concrete failing cases through it.
A second review of the plan added four cases, listed after the first ten. The
table keeps each finding with the case that showed it, its severity, what the
design does about it and the bench row or test that exercises it. Rows named
here are rows of ``signoff/sarp.toml`` or of the locked limits it includes.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With the input sampled onto the top plates, the main switch's channel
       and overlap charge lands on the charge that the SAR reads: 4 to 11 mV
       differential at 0.9 of full scale.
     - serious
     - Bottom-plate sampling. The input reaches the bottom plates through the
       bootstrapped switches, and PMOS switches reset the top plates to VDD
       and open first, so the main switch's charge lands on a plate that the
       CDAC drives in hold.
     - ``function_typical``, ``function``, ``pedestal``
   * - 2
     - With both plates floating in hold, the turn-off kick takes a plate below
       VSS and the held value drifts by 2 to 3 mV.
     - serious
     - Every bench loads the bottom plates with a CDAC stand-in (100 ohm
       transmission gates of kit transistors, driven by ``hold``) and reads
       the differential top-plate voltage in hold, after the stand-in has
       settled.
     - ``function``, ``sfdr``, ``pedestal``, ``settling``; the stress bench
       prints the least top-plate voltage in hold (``top_hold_min``)
   * - 3
     - CB sized without the main switch's own gate charge gives VGS of 0.80 to
       0.81 VDD at slow_cold with Vin = VDD.
     - serious
     - CB is sized from the full charge balance at Vin = VDD (design note,
       "Bootstrap capacitor"): ten 62.5 fF units in the first bootstrap,
       eighteen (1125 fF) since the release was redesigned.
     - ``vgs_track``; the planted fault ``fault_cb_one_unit``, caught by
       ``settling`` at slow, and its own test against the model
   * - 4
     - Transmission gates with their NMOS halves at VDD leave a dead band near
       mid-rail at slow_cold, and a five-point VGS bench misses it.
     - serious
     - The NMOS halves are driven from the guard node, which follows the
       bootstrapped gate in track. The vgs bench ramps both inputs so that the
       two sides together take a sample every VDD/80 (at most 16.8 mV, at
       fast).
     - ``vgs_track`` (ramp bench), ``sfdr``
   * - 5
     - A fast input edge in track puts VDD plus the plate's lag across the main
       switch's gate and drain.
     - serious
     - Input steps arrive only in hold. Every bench that steps its input does
       so in hold.
     - ``lv_stress`` (steps both ways in hold); the input slew allowed in track
       goes into the datasheet, which is not written yet
   * - 6
     - The bottom plate's surge in precharge lifts the top plate above VDD
       through the reset switch's resistance.
     - serious
     - The reset is split into a strong switch that carries the surge and
       opens about 2 ns into track, and a weak one that stays on until the
       sampling edge and alone sets the pedestal (design note, "Top-plate
       reset"). This replaces the plan's slew limit of 0.5 V/ns.
     - ``top_over``, ``lv_stress``, ``pedestal``
   * - 7
     - At the low cap corner and 125 C the noise budget did not close, and
       integrating to 10 times the bandwidth reads 4 % low.
     - moderate
     - The noise bench integrates to 100 times the track bandwidth measured in
       the same run and prints kT/(Cs+Ctop) beside the figure.
     - ``noise`` at 125 C
   * - 8
     - HD3 terms of one harmonic were added as if independent.
     - moderate
     - Budgeted as an amplitude sum. The sizing tables give Ron's second
       difference over the input range.
     - ``sfdr``; ``tables/ron_vs_vin_d2.csv``
   * - 9
     - CI time left out the longest runs.
     - moderate
     - One SFDR run is timed at slow on the schematic before the record length
       is fixed, and the README records each bench's run time.
     - README, "Run times"
   * - 10
     - The top-plate driver's polarity was not defined.
     - moderate
     - The fix as first written (an even number of inverters) would turn a
       PMOS switch on while smp is low. Each driver has three inverters, so the
       PMOS is on while smp (or rst) is high.
     - ``function_typical``

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - SAR bit trials that start with the MSB on either side can lift a top
       plate above VDD, where the reset PMOS's channel and drain junction
       conduct, while a stand-in that only drives VSS never shows it.
     - serious
     - The CDAC sequence is part of the interface. Both bottom plates start at
       VSS and each trial raises only the side whose top plate is lower. With
       the input common mode at VDD/2 this keeps both top plates at or below
       VDD - VCM + FS/4 (1.1 V at 1.2 V).
     - ``cdac_top`` (the cdac bench runs ten trials for three inputs)
   * - A2
     - hold rose with hld, so the CDAC could drive a bottom plate while the
       main gate was still bootstrapped.
     - serious
     - hold follows hld through two delay stages, and the bootstrap pulls its
       gate down as soon as its lift node is high. The CDAC stand-in has the
       100 ohm of a real driver.
     - ``hold_gap`` (at least 100 ps from both gates below 0.5 V to hold)
   * - A3
     - NMOS halves driven from the main gate turn on in precharge, so either
       CB discharges into VDD or the input is shorted to VSS.
     - serious
     - The NMOS halves are driven from the guard node, which is held at VSS
       through precharge and rises only with trk.
     - ``cb_bottom_pre``
   * - A4
     - A precharge ramp fast enough for the plan's 1.2 ns budget exceeds the
       0.5 V/ns plate slew that the 130 ohm reset switch needs.
     - serious
     - The strong reset switch of finding 6 takes the surge at any slew, so the
       ramp no longer has a slew budget.
     - ``top_over``, ``lv_stress``

Review of the first circuit
---------------------------

The landed first circuit was read as netlists and waveforms and rerun at every
corner. Findings 11 to 14 came from that review. Findings 15 to 17 were found
while repairing them, and 18 to 21 once the pair was drawn and extracted; they
are kept here with the same columns.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The settling figure (193 uV at slow) was the kick of the next input
       step, which fell inside the read of the held value. The function bench
       stepped at the same instants.
     - serious
     - Both benches step 1.5 ns before the clock's rising edge, after every
       read at every corner. The posts fail when a source moves during a
       read, and settling is taken against a sample three periods after each
       step, in both directions. The end-of-track error of the sampled charge
       is printed beside it.
     - ``settling``, ``function``; ``test_held_read_fails_when_the_input_steps_in_it``
       and the ``still`` tests of the held reads
   * - 12
     - The noise bench held the precharge state (main gate at VDD). At the
       sampling instant the weak lv PMOS carried about 80 % of the loop and,
       with its FNTO of 1.85, the noise was 140 uV at fast, 125 C.
     - serious
     - The bench freezes the state just before smp falls, with each main gate
       pinned at its level from a transient of the whole front end. The weak
       path is a 16 um lv PMOS behind a 500 ohm rppd resistor. A thick-oxide
       weak switch was tried first and failed SFDR at slow_cold (51 dB).
     - ``noise`` at 125 C, ``pedestal``, ``sfdr`` at slow_cold
   * - 13
     - lv_stress missed in the phase generator (sfb, the NAND stack nodes of
       xholdg and xtrkg) and in the weak-switch driver, and the bench's time
       step read edge peaks up to 8 mV low.
     - serious
     - sfb's holding NMOS is 0.6 um, each NAND has its later-falling input on
       the upper device, and the stress and function benches run at reltol
       1e-6 and trtol 1, within 0.1 mV of a 1 ps run. The design note keeps
       the command of the accuracy run.
     - ``lv_stress`` at every corner
   * - 14
     - top_over (92 mV at slow) and phase_hold (8.45 ns at slow) missed.
     - moderate
     - top_over read the whole record, where after smp falls the floating top
       plate follows the input and stresses nothing. It is now read while rst
       holds the strong switch on, as its budget meant. The phase generator
       gained 150 ps of hold window at slow from edges that had slack at fast.
     - ``top_over``, ``phase_hold``
   * - 15
     - The pedestal bench read the top plates while the bottom plates still
       settled from the weak switch's kick, which gave a mean of about
       +350 uV that the SAR never sees.
     - moderate
     - The step is taken as the SAR reads it: top - g bottom on each side, with
       g measured between the sampling edge and the read in hold.
     - ``pedestal``; ``tests/test_pedestal.py``
   * - 16
     - With a higher-resistance weak path, the strong switch's gate edge pulled
       the top plate, and the bottom plate floating before precharge, 107 mV
       below VSS at slow_cold (main switch at VDD + 0.11 V).
     - serious
     - The strong driver's last NMOS is 1 um, so the gate falls in about
       250 ps and the weak path refills the top plate meanwhile.
     - ``lv_stress`` at slow_cold
   * - 17
     - The lift node floats for about 100 ps at the clock's rising edge,
       between xlifth off and xliftp on, and rose 76 mV above VDD at fast.
     - moderate
     - On the schematic, a 60 fF NMOS capacitor from the lift node to CB's
       bottom. It was removed once the pair was extracted, because it delayed
       the release (finding 18); the edge no longer sets the worst margin.
     - ``lv_stress`` at fast
   * - 18
     - With the pair extracted, the release path carried two to four times
       its estimated wiring, the gates fell after ``hold`` rose (-542 ps at
       slow_cold), and the CDAC stand-in pulled bottom plates whose switch
       was still on.
     - serious
     - Larger pull-down and release devices (xgdhv 16 um, xgdlv 8 um,
       xrelp1 and xrelp2 3 um), no capacitor on the lift node, and a longer
       last delay stage before ``hold`` (xhd2).
     - ``hold_gap``, ``cdac_top``, ``phase_hold``
   * - 19
     - With the pair extracted, the lift node and the guard, which float
       between ``pre`` falling and ``trk`` rising, were kicked apart by the
       tracks of ``trk`` and ``pre`` beside them: xguard 103 mV past its
       rating at slow_cold.
     - serious
     - The channel's tracks were reordered so that neither node lies beside
       ``pre`` or ``trk``.
     - ``lv_stress`` at every corner
   * - 20
     - With the pair extracted, CB's bottom is dragged about 0.2 V below VSS
       at the release, because the gate pull-down acts while xlift still
       joins CB's top to the gate.
     - serious
     - Three attempts either kept the drag or cost the hold gap at
       slow_cold. Finding 22 below took it up again and closed it.
     - ``lv_stress``
   * - 21
     - Under the planted guard-gate fault CB's top has no DC path, and the vgs
       bench found no operating point at slow_cold, so the fault counted as an
       error and not as caught.
     - moderate
     - The vgs bench starts from a power-up (uic) and leaves out its first
       sample.
     - ``fault_guard_gate``

Review of the drawn pair and the model
--------------------------------------

The front end with the pair extracted, the model and the datasheet were
reviewed as netlists, layout script, benches and waveforms, and the bench
decks were run again with one change each (other corners, other input
frequencies, the n-well junctions added). Findings 22, 23, 26, 28 and 29 are
repaired in the design that this document describes. Findings 24, 25 and 27
concern the held charge, the model and the hold interface. They are not
repaired yet, and the table names the rows planned to cover them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - At every corner CB's bottom was dragged below VSS at the release (to
       -0.24 V at fast), because the gate's pull-down acted while xlift still
       joined CB's top to the gate. xcbd's VGS reached 1.54 V against 1.42 V,
       and five more devices saw about 1.5 V.
     - serious
     - A release of another kind. hld_b cuts the lift from CB's bottom and
       raises it at once, and the gate's pull-down conducts only through a
       device whose gate is the lift node. xlift and xrech are thick-oxide,
       because the gate may now reach VSS while CB still holds part of the
       input. A fourth attempt, thick oxide on every device of CB's bottom,
       stood the drag but forward biased CB's bottom by 0.34 V.
     - ``lv_stress`` and ``hold_gap`` at every corner and crossing
   * - 23
     - No netlist carried the n-wells that float on the main gate and CB's
       top; with them added as the kit's junction, vgs at fast fell from
       0.859 to 0.823 VDD.
     - serious
     - One n-well per side on CB's top. The layout script writes its drawn
       area and perimeter as the kit's ``ddnwpsub`` junction, which
       ``sarp_frontend`` and the pair's own bench hang on the pair's new ports
       ``cbtp`` and ``cbtn``. CB is 18 units.
     - ``vgs_track``, ``pair_vgs``
   * - 24
     - The held differential drifts by up to 2.2 mV before the end of the
       hold at ff, 1.08 V and 125 C.
     - serious
     - Open. The fast_hot corner is in the sign-off now, and every row that
       runs at every corner runs there.
     - planned: ``sfdr`` and ``function`` read at the end of the
       hold, a hold_drift row
   * - 25
     - The model is 20 dB pessimistic at low input frequency at slow.
     - serious
     - Open.
     - planned: a model-against-transistor table at three
       frequencies
   * - 26
     - xprot's source sat up to 0.80 V above its n-well, the main gate, in
       every precharge.
     - moderate
     - xprot's well is on CB's top, which is never below ``pmid`` or the gate
       by more than a few tens of mV once the supply is up. xprot is 16 um and
       xpre thin-oxide, to keep the precharge within its window at slow_cold.
     - ``junction_operating``; ``junction_forward`` stays open for the supply
       ramp, which no floating well with a p+ region on VDD can follow
   * - 27
     - The top plates start to reset while hold is still high.
     - moderate
     - Open.
     - planned: a check that the top plates are still while hold is
       high
   * - 28
     - The stress report named extracted devices by number.
     - minor
     - The stress post names each finger after the schematic device with the
       same model, terminals, length and summed width.
     - the stress post's tests
   * - 29
     - The pair's supply entered at one label on a 0.3 um Metal2 track, about
       25 ohm of rail to the far strong switch.
     - minor
     - vdd on a 4.5 um Metal4 strap over the top-plate row with vias along
       every source bar, labelled at both ends, and vss on Metal4 over the
       tie ring. By hand, about 1.2 ohm from each strong switch's source to
       its nearer vdd label.
     - ``top_over`` on both sides
   * - 30
     - A full-scale 100 ps step 5 ns into track takes ``xtgbn`` 443 mV past
       VDD+0.1 V at slow.
     - serious
     - Unmet after three attempts. In track the input may move 1 V in 6 ns.
     - ``lv_stress`` (pending), ``lv_stress_main``
