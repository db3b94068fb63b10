Crossings of the specification's ranges
=======================================

The sign-off runs four corners: typical, slow (ss, 1.08 V, 125 C), fast (ff,
1.32 V, -40 C) and slow_cold (ss, 1.08 V, -40 C). The specification's ranges
(1.08 to 1.32 V, -40 to 125 C, every process and passive corner) also allow
crossings that none of these four covers. The shortest bench of each block was
run once at six of them, outside CI:

.. code-block:: sh

   make crossings    # signoff run crossings/sarp_crossings.toml

The run (X2 in the README's table of runs) took 32.9 minutes of wall time and
7102 s of CPU time on 8 cores, which the full sign-off shared. Like the
sign-off, it simulates the drawn pair from its extraction, capacitance only,
and the phase generator and the arrays from their schematics. It ended in
``SIGNOFF FAIL`` on one row, ``lv_stress``, which the sign-off also misses and
which stands in ``signoff/pending``. Every other row was met at every crossing.

.. list-table:: Crossings
   :header-rows: 1

   * - Name
     - Process
     - VDD (V)
     - Temperature (C)
     - Resistors, capacitors
   * - slow_cold
     - ss
     - 1.08
     - -40
     - wcs
   * - fast_hot_low
     - ff
     - 1.08
     - 125
     - bcs
   * - fast_hot_high
     - ff
     - 1.32
     - 125
     - bcs
   * - slow_cold_high
     - ss
     - 1.32
     - -40
     - wcs
   * - slow_bcs
     - ss
     - 1.08
     - 125
     - bcs
   * - fast_wcs
     - ff
     - 1.32
     - -40
     - wcs

The benches are the sign-off's own decks: function (the sampling front end),
stress (every device's voltages), noise (at 125 C at every crossing, as the
specification asks), cdac (the top plates under the SAR's bit trials), and
phases and phases_startup (the phase generator alone). The limits are the
specification's and those of the project's own rows.

.. list-table:: Figures at each crossing (run X2)
   :header-rows: 1

   * - Row (limit)
     - slow_cold
     - fast_hot_low
     - fast_hot_high
     - slow_cold_high
     - slow_bcs
     - fast_wcs
   * - function (at most 1000 uV)
     - 18.5
     - 355.7
     - 56.3
     - 62.8
     - 40.4
     - 87.5
   * - lv_stress (at least 0 mV)
     - **-54.8**
     - **-48.1**
     - **-91.7**
     - **-119.0**
     - **-33.4**
     - **-131.6**
   * - hv_stress (at least 0 mV)
     - 1304
     - 1365
     - 945
     - 864
     - 1342
     - 889
   * - noise at 125 C (at most 125 uV)
     - 108.1
     - 117.5
     - 116.2
     - 106.5
     - 120.2
     - 104.7
   * - cdac_top (at least 0 mV)
     - 28.7
     - 26.6
     - 68.8
     - 84.5
     - 26.1
     - 86.4
   * - hold_gap (at least 100 ps)
     - 112.6
     - 293.4
     - 283.0
     - 187.5
     - 337.4
     - 157.9
   * - cb_bottom_pre (at most 50 mV)
     - 2.8
     - 3.4
     - 4.3
     - 3.6
     - 3.0
     - 4.6
   * - top_over (at most 80 mV)
     - 19.4
     - 20.7
     - 29.7
     - 32.3
     - 19.8
     - 34.8
   * - phase_hold_pre (at least 100 ps)
     - 363.6
     - 219.5
     - 156.4
     - 209.7
     - 351.3
     - 145.9
   * - phase_pre_trk (at least 100 ps)
     - 229.2
     - 221.5
     - 184.6
     - 167.6
     - 312.1
     - 121.0
   * - phase_lead (150 to 600 ps)
     - 434.1
     - 274.6
     - 200.1
     - 262.6
     - 434.3
     - 180.7
   * - phase_trk_hld (at least 100 ps)
     - 269.4
     - 212.2
     - 156.6
     - 163.7
     - 315.9
     - 129.0
   * - phase_hold (at least 8.5 ns)
     - 8.78
     - 9.02
     - 9.23
     - 9.19
     - 8.53
     - 9.43
   * - phase_rst (at least 2 ns)
     - 4.07
     - 5.30
     - 6.20
     - 5.96
     - 2.84
     - 7.27
   * - phase_startup (at most 0 periods)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0

The noise of slow_cold and slow_cold_high is taken at 125 C, so their columns
repeat the slow corner at each supply. The phase generator has no resistor or
capacitor of the kit, so its figures at slow_bcs equal those of the sign-off's
slow corner and those at fast_wcs those of fast.

What the crossings show:

* ``lv_stress`` misses at every crossing, as it does at every corner of the
  sign-off, and always at the release: the device is ``xcbd`` (VGS, CB's
  bottom dragged below VSS) at five crossings and ``xrelp2`` (its gate is CB's
  bottom) at slow_bcs. The worst, -131.6 mV at fast_wcs, is 10 mV beyond the
  sign-off's fast corner; the supply sets it, and the high-supply crossings
  (fast_hot_high, slow_cold_high, fast_wcs) are the three worst. The case is
  described in the note "CB's bottom dragged below VSS at release, pair
  extracted", and its pending row carries these figures.
* The function error is largest at fast_hot_low (356 uV), fast devices at the
  low supply and 125 C, against 108 uV at the sign-off's fast corner. It is
  within the 1000 uV limit; its cause was not traced further.
* The noise is highest at slow_bcs (120.2 uV against a kT/(Cs+Ctop) of
  107.4 uV): bcs capacitors are the smallest, and with slow devices the
  loop's noise lies further above kT/C than at fast_hot_high (116.2 against
  107.5 uV). It is 4.8 uV inside the limit.
* The hold window is shortest at slow_bcs (8.53 ns), the same as at the
  sign-off's slow corner, and the hold gap is smallest at slow_cold
  (112.6 ps), the sign-off's own corner. No crossing is worse for either.

No block stopped working at any crossing, and no row other than ``lv_stress``
missed, so no crossing was added to the rows that CI runs.
