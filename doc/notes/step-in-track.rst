Full-scale input steps in track
===============================

The stress bench's second run powers up with the clock held low and then
steps each leg by the full 1 V in 100 ps while the switch tracks: as ``trk``
rises, 1 ns into track and 5 ns into track. Run S1 is that bench alone at the
five corners with the pair extracted (``signoff sim signoff/sarp.toml
stress``). The table gives the least thin-oxide margin in each part of the
second run.

.. list-table:: Least lv margin (mV) in the second run of the stress bench, run S1, pair extracted
   :header-rows: 1

   * - Corner
     - power-up, clock held low
     - step as trk rises
     - step 1 ns into track
     - step 5 ns into track
   * - typical
     - 15.5
     - -16.1 (``xstrong``)
     - -3.7 (``xstrong``)
     - -402.4 (``xtgbn``)
   * - slow
     - 20.7
     - -15.5 (``xguard``)
     - 0.0 (``xstrong``)
     - -442.9 (``xtgbn``)
   * - fast
     - 18.3
     - 1.9
     - -161.2 (``xmain``)
     - -348.3 (``xtgbn``)
   * - slow_cold
     - 14.2
     - -16.6 (``xguard``)
     - -5.4 (``xguard``)
     - -439.9 (``xtgbn``)
   * - fast_hot
     - 35.3
     - 7.4
     - 11.9
     - -403.7 (``xtgbn``)

The second run at slow and typical with a 4 ps maximum step gave the same
figures within 0.1 mV.

The power-up keeps its margin at every corner, and the least figure there is
in the phase generator. ``xsn3`` of the strong reset driver, which sees the
first ``smp`` edge lift the unreset top plates, keeps 30.2 mV at fast.

The falling leg is the one that fails, once the lift is over. In track the
main gate stands about 0.9 VDD above the input. When the input falls by 1 V in
100 ps, CB's bottom follows it only through the input transmission gate, so
the gate stays high and ``xmain`` (gate to input) and ``xtgbn`` (guard to
input) see 0.9 VDD plus most of the step. At 1 ns the lift is still running
at the slow corners, so the gate has not yet risen far, while at fast it has.
Once ``rst`` has fallen, only the weak reset path (the 500 ohm resistor and
the 16 um PMOS) holds the top plate, and the bottom plate's charging current
lifts it 0.44 to 0.55 V above VDD. That forward biases the drains of both
reset switches by the same amount and takes ``xweak`` past its rating at
slow (-12.6 mV). Rising steps give the smaller misses of ``xguard``, whose
guard starts at VDD-VT as ``trk`` rises while the step kicks the floating
gate up through the main switch, and of ``xstrong``, whose top plate the
step lifts about 0.1 V above VDD while ``rst`` is still high.

Three attempts, each run on a copy of the project with the devices changed
in both the netlist and the layout script, pair extracted:

1. A faster input transmission gate, L from 0.4 to 0.13 um. At 0.5 um wide,
   with the step run as first written (steps as ``trk`` rises and 1 ns into
   track only), its least margin got worse: -37.0 mV at typical, -188.0 mV
   at fast and -79.6 mV at fast_hot (``xtgbn`` at the 1 ns step), against
   -3.7, -117.2 and +11.8 mV as built, because the lift is over sooner. At
   4 um wide, with the late step at 4 ns, the late step gave -178.8 mV at
   slow_cold, -151.9 mV at typical and -98.3 mV at fast, against -424.3,
   -399.4 and -348.4 mV as built, and the top-plate junctions stood 586 to
   601 mV forward.
2. A faster guard: ``xgpre`` 3 um, ``xtglt`` 2 um, ``xguard`` 4 um, with a
   75 um ``xstrong`` and the 0.5 um input gate of the first attempt. The
   guard at the step as ``trk`` rises improved from -17.6 to -6.0 mV at
   slow_cold and to -5.2 mV at slow, and the falling step 1 ns into track
   gave -56.7 mV at typical (``xmain``).
3. A strong bootstrap: both halves of the input gate 16 um by 0.13 um,
   ``xgpre`` 3 um, ``xtglt`` 4 um, ``xguard`` 4 um, with this bench. The
   bootstrap's own devices were within their rating at the late step at
   fast, but the step run gave -86.4 mV at slow_cold (``xmain``, 1 ns),
   -42.0 mV at typical and -14.3 mV at fast (``xstrong``, 1 ns), about
   -18 mV on ``xtgbn`` and ``xweak`` at the late step at typical, and the
   top-plate junctions 602 to 639 mV forward. The fast lift also outran the
   guard in normal operation, and the first run fell from 14.1 to -78.3 mV at
   slow_cold (``xguard`` at the start of track).

As a bound, not a design, a 10 ohm switch from the input to CB's bottom while
``trk`` is high (schematic, step 4 ns into track) kept ``xmain`` and
``xtgbn`` within their rating at the late step, by at least 24 mV at typical
and 64 mV at fast, but the top plates still rose 0.62 to 0.66 V above VDD.

Meeting the row takes two changes together, and the attempts show neither
alone. CB's bottom must follow the input within about 0.2 V through a 100 ps
edge, which by the bound takes an input gate of a few tens of ohms. The lift
is then as fast as a step, so the guard path, the lift node and the strong
reset switch must keep up with it, which the third attempt did not do. Late
in track the weak reset path must also hold the top plate: the plate rises by
the bottom plate's charging current, several mA, times the path's
resistance, so ``xweak`` within its rating and the drains within 0.3 V take
about half of the path's 590 ohm. The 500 ohm resistor carries that
resistance because the PMOS's excess thermal noise is larger (design note,
section Top-plate reset). By the noise factors of the loop, a 200 ohm
resistor would raise the sampled noise at fast_hot from 117.5 to about
122 uV against the 125 uV row (an estimate, not run), and the pedestal and
the strong switch's return through the weak path would move with it. That
is a new bootstrap and a new reset path, not a mend of the present ones, so
``lv_stress`` stays in the pending list with the figures of run S1, and the
first run's margin is held by the project row ``lv_stress_main``.

The same bench with slower edges shows what the front end takes in track.
With 2 ns edges the late step still failed (-146.5 mV at slow, run S2). With
5 ns edges every lv device kept its rating at every corner, by 3.6 mV at
slow, but the top-plate junctions reached 305 mV there (run S3). With 6 ns
edges every lv device kept at least 14.1 mV, the least figure of the
phase generator, and no junction passed 264 mV (run S4; slow_cold, slow,
typical, fast and fast_hot). The datasheet therefore allows each leg at most
1 V in 6 ns in track. Runs S2 to S4 are the stress bench on a copy with the
step's edges changed and the first run cut to 20 ns, read with the stress
post's own margin and junction code.
