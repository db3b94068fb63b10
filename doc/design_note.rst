Sarp design note
================

Sarp samples the differential input onto the bottom plates of two 1 pF
cap_cmim arrays through a precharged bootstrapped NMOS switch per side, while
PMOS switches hold the top plates at VDD. The top plates open first, at the
falling edge of ``smp``, so the held charge is fixed at an instant that does
not depend on the input. The bootstrapped switches open afterwards and their
charge lands on the bottom plates, which the CDAC drives in hold. This note
explains how the switch of the precharged bootstrapped-switch paper (Sections 2
and 3) was carried over to IHP SG13G2, and why the netlists look the way they
do. Figures named here come from the schematic unless a run says otherwise.

The bootstrapped switch
-----------------------

``sarp_bootstrap`` works in three phases, as in Section 3 of the paper.

In **precharge** (``pre`` high) the main gate is pulled to VDD through the
series pair ``xpre`` and ``xprot``. CB holds VDD from the last hold, the lift
node is held at VDD so that ``xlift`` isolates CB's top from the gate, and the
guard node is held at VSS, which turns ``xprot`` on and keeps the NMOS halves of
the input transmission gates off. ``xcbd`` holds CB's bottom at VSS.

In **track** (``trk`` high) the input reaches CB's bottom through the input
transmission gate (``xtgbn``, ``xtgbp``), and CB lifts the gate to VDD+Vin
through ``xlift``. The guard node follows the gate through ``xguard``, so the
precharge device ``xprot`` and the recharge device ``xrech`` both sit at zero
VGS and nothing conducts backwards near Vin = VDD. The NMOS halves are driven
from the guard node, so their VGS is VDD at every input and there is no dead
band near mid-rail. The small gates ``xtgln`` (behind ``xtgc``), ``xtglp`` and
``xtglt`` tie the lift node to CB's bottom, which gives ``xlift`` and
``xguard`` a VGS of -VDD.

In **hold** the lift is released before anything else moves. As ``hld_b``
falls, ``xtgc`` cuts the lift node from CB's bottom and ``xlifth`` pulls it to
VDD, which turns ``xlift`` off. One inverter later ``rel`` rises and pulls the
guard down, and the gate's pull-down starts too, but it conducts only through
``xgdlf``, whose gate is the lift node. The gate therefore falls only once
``xlift`` no longer joins it to CB's top, and it cannot drag CB's bottom
below VSS (the note "CB's bottom dragged below VSS at release, pair
extracted" has the history). ``xcbr`` pulls CB's bottom to VSS at the same
time, and ``xrech`` recharges CB to VDD once the gate is low. For a short
while the gate is at VSS while CB's top still holds VDD plus part of the
input, so ``xlift`` and ``xrech`` are thick-oxide devices.

.. list-table:: Devices of sarp_bootstrap
   :header-rows: 1

   * - Device
     - Paper
     - Type
     - W/L (um)
     - Job
   * - xmain
     - M1
     - lv NMOS
     - 24/0.13
     - main switch
   * - xcb0 to xcb17
     - CB
     - cap_cmim
     - 18 x 6.4 x 6.4
     - bootstrap capacitor, 1125 fF
   * - xpre, xprot
     - M8, M7
     - lv PMOS, hv PMOS
     - 8/0.13, 16/0.4
     - precharge pair
   * - xlift
     - M2
     - hv PMOS
     - 8/0.4
     - lifts the gate from CB's top
   * - xguard
     - M3
     - lv PMOS
     - 2/0.13
     - ties the guard node to the gate in track
   * - xrech
     - M5
     - hv PMOS
     - 24/0.4
     - recharges CB's top, gate on the main gate
   * - xtgbn, xtgbp
     - TG1
     - lv
     - 0.5/0.4
     - input to CB's bottom
   * - xtgln, xtglp, xtglt
     - TG2
     - lv
     - 0.5, 0.5, 0.3/0.13
     - CB's bottom to the lift node
   * - xtgc
     - none
     - lv NMOS
     - 0.5/0.13
     - cuts xtgln from CB's bottom in hold
   * - xgdhv, xgdlv, xgdlf
     - M11, M12
     - hv, lv, lv NMOS
     - 16/0.45, 8/0.13, 4/0.13
     - protected gate pull-down, waiting for the lift
   * - xgrhv, xgrp, xgrh
     - M9, M10
     - hv, lv NMOS
     - 4/0.45, 0.5/0.13, 2/0.13
     - protected guard pull-down
   * - xgpre
     - none
     - hv NMOS
     - 1/0.45
     - starts the guard at VDD-VT with trk
   * - xcbd, xcbr
     - M4
     - lv NMOS
     - 2/0.13, 2/0.13
     - hold CB's bottom at VSS in precharge and pull it down in hold
   * - xliftp, xlifth
     - none
     - lv PMOS
     - 0.5, 1/0.13
     - hold the lift node at VDD in precharge and hold
   * - xreln, xrelp
     - none
     - lv
     - 1, 3/0.13
     - ``rel``, the inverse of ``hld_b``

Thresholds and sizing against the paper
---------------------------------------

The paper's 65 nm process has a threshold of about 0.4 V at 1.2 V (its Section 2
puts the limit of the older scheme at VDD+Vth = 1.6 V). The kit's thin-oxide
devices are similar at typical but spread much more, and their threshold depends
strongly on L. The numbers below come from ``make tables`` (``tables/vth_vs_l.csv``,
constant current at 100 nA W/L and 40 nA W/L, |VDS| = 50 mV).

.. list-table:: Thresholds (V), VSB = 0
   :header-rows: 1

   * - Device
     - L (um)
     - typical
     - slow_cold
   * - lv NMOS
     - 0.13
     - 0.44
     - 0.54
   * - lv NMOS
     - 10
     - 0.16
     - 0.25
   * - lv PMOS
     - 0.13
     - -0.40
     - -0.53
   * - hv NMOS
     - 0.45
     - 0.61
     - 0.71
   * - hv PMOS
     - 0.4
     - -0.59
     - -0.73

Three consequences shaped the sizes.

* The reverse short-channel effect lowers the NMOS threshold by 0.28 V from
  0.13 um to 10 um. A long device is therefore leakier, not safer. We keep
  every device that must block at L = 0.13 um and use a long L only where we
  want a slow device (the input gate ``xtgbn``, the delay stages).
* At slow_cold and 1.08 V the main switch keeps only about 0.4 V of overdrive at
  Vin = VDD once body effect is counted. Ron·W of the lv NMOS at VGS = 1.05 V
  is 828 ohm·um with VSB = 0 and 1117 ohm·um with VSB = 1.0 V at typical (1237 at
  slow_cold), so meeting 60 ohm over the range takes W = 24 um, about four times
  the paper's ratio of switch width to sampling capacitance.
* Ron's second difference over the input range is small in this kit: 0.75 ohm
  at W = 10 um and 0.88 VDD at typical, 4.2 ohm at slow_cold
  (``tables/ron_vs_vin_d2.csv``). At W = 24 um that is 0.3 ohm and 1.8 ohm,
  well inside the 7 ohm that the HD3 budget allows.

Source-tied bulks
-----------------

Every PMOS whose terminals go above VDD sits in one n-well on CB's top
(``cbt``): ``xpre``, ``xprot``, ``xlift``, ``xguard`` and ``xrech``. CB's top is
the highest node of the switch in every phase. It holds VDD through hold and
precharge, when the gate and ``pmid`` are at or below VDD, and in track it
drives the gate through ``xlift``. A well on the gate itself, as ``xprot`` and
``xguard`` first had, sat 0.8 V below ``pmid`` at the start of every precharge,
which forward biases ``xprot``'s source (the note "Precharge device's well
below its source").

The junction from the well to the p-substrate is reverse biased by up to
VDD+Vin, at most 2.64 V, which the well diode stands. It adds about 29 fF to
CB's top, which counts in the charge balance below. Magic's extraction rules
for this kit carry no n-well capacitance, so the layout script writes the
drawn area and perimeter of each well on ``cbt`` as the kit's ``ddnwpsub``
junction into ``spice/sarp_pair_wells.spice``, and ``sarp_frontend`` hangs it
on the pair's ports ``cbtp`` and ``cbtn``. Every netlist that the sign-off
simulates, schematic or extracted, carries it. The PMOS of the input
transmission gates and the lift-node pull-ups never see more than VDD and
share the VDD well. The NMOS bulks, the main switch's included, stay at VSS.

While the supply ramps up, the well on CB's top lags VDD by 0.4 to 0.76 V,
because the p+ drain of ``xrech`` on VDD charges CB before the thick-oxide
``xrech`` conducts. The note "Well on CB's top behind VDD during the supply
ramp" shows why no design of this kind avoids it, and the row
``junction_forward`` stays open for it.

Thick-oxide devices
-------------------

A device stays thin-oxide (``sg13_lv``) only where its VGS, VGD and VDS stay
below VDD+0.1 V in every phase and edge, power-up included. Six devices are
``sg13_hv``:

.. list-table::
   :header-rows: 1

   * - Device
     - Why
   * - xgdhv
     - its drain is the gate, at up to VDD+Vin (2.64 V at 1.32 V)
   * - xgrhv
     - its drain is the guard node, at up to VDD+Vin
   * - xgpre
     - its source is the guard node, at up to VDD+Vin while its gate is at VSS
       after trk falls
   * - xprot
     - ``pmid`` floats in track and in hold while the gate swings between VSS
       and VDD+Vin
   * - xlift, xrech
     - at the release the gate is pulled to VSS while CB's top still holds
       VDD plus part of the input, which puts up to VDD+Vin across them

The thin-oxide devices stay within their rating for inputs that move by at
most 1 V in 6 ns in track. A faster full-scale step late in track leaves CB's
bottom behind the input and the top plate on the weak reset path alone, and
takes ``xtgbn`` and ``xmain`` far past the rating (the note "Full-scale input
steps in track").

``xpre`` went back to thin oxide: with its well on CB's top and no drag at the
release, ``pmid`` stays within about 0.5 V of VDD. ``xguard`` stays thin
because the guard and the gate fall together; as a thick-oxide device it could
not follow the gate early in track at slow_cold (the note "Thick-oxide guard
device too slow at slow_cold").

The table below gives each device's largest VGS / VGD / VDS in each phase,
from the stress bench at typical. Columns are the phases by the state of
``pre``, ``trk`` and ``hld``. "edges" holds the instants when none of them is
high, and "power-up" the supply ramp. The table comes from a run of the whole
front end with the pair's schematic.

.. include:: stress_typical.rst

Stress figures and the time step
--------------------------------

The edge kicks that set most lv margins last 20 to 30 ps, and at reltol 1e-4
with ngspice's default trtol the stress bench stepped over their peaks and read
them up to 8 mV low. The stress bench therefore runs at reltol 1e-6 and
trtol 1, and the function bench at trtol 1. To show that the figure no longer
moves, the worst phase generator node (``hld``, lifted above VDD before it
falls at slow_cold) was rerun on a copy of ``benches/stress.sp`` with
``tran 20p 250n 0 1p uic`` and only the phase generator's nodes saved, through
``signoff sim`` at ``--corner slow_cold``. It read 14.1 mV of margin against
14.2 mV from the bench, and a full-length run at reltol 1e-5 with a 2 ps step
read 14.4 mV (schematic). The note "Stress peaks read low at the bench's time
step" has the table of settings.

Junction bias and device names
------------------------------

The stress bench also reports ``junction_forward_mv``, the largest forward bias
of any source or drain junction over the whole record, and
``junction_operating_mv``, the same from the end of the supply ramp on (210 ns).
Both are held to 300 mV. The floating wells of the
bootstrapped nodes make this worth watching, since a kick that takes a p+ region
above its n-well injects into the substrate. Every junction is read with the
anode first:

.. list-table::
   :header-rows: 1

   * - Device
     - Junctions read (anode - cathode)
   * - sg13_lv_pmos, sg13_hv_pmos
     - s - b, d - b, and 0 - b for the n-well on the substrate
   * - sg13_lv_nmos, sg13_hv_nmos
     - b - s, b - d
   * - ddnwpsub
     - substrate - NWell

The figure is negative when no junction is ever forward biased. The lines
``junction worst:`` and ``operating junction worst:`` below them name the
device, the terminal (``s``, ``d`` or ``well``), the bias and its time.

With the pair extracted, Magic gives every finger its own device (``x18``), so
the post renames them after ``spice/sarp_pair.spice``. The fingers with the
same model, gate, bulk, l and source and drain in either order are summed, and
they take the name of the one schematic device with those terminals whose w
the sum matches within 1 %. Source and drain are turned to face as drawn, so
a finger reports ``vgs`` and ``s`` as the schematic device would. A finger that
matches nothing, such as a tied-off dummy, keeps its own name with ``(no
schematic match)`` after it, and one whose terminals fit several schematic
devices gets ``(several schematic matches)``.

Bootstrap capacitor
-------------------

CB is sized from the full charge balance of the gate node at Vin = VDD. Before
the lift, CB holds VDD and the gate sits at VDD with the main switch's channel
not yet formed. After it, with VGS = Vg - Vin:

.. math::

   C_B (V_{DD} - V_{GS}) = (C_{fix} + C_{ov}) V_{GS} + C_{ch} (V_{GS} - V_T)

where Cfix is the fixed capacitance on the gate, the guard and CB's top, Cov the
main switch's overlaps and Cch its channel. The design target is 0.88 VDD at
every corner. ``tools/cb_sweep.py`` runs the whole front end with the positive
input at VDD and reads VGS at the third sampling edge for several unit counts.

.. list-table:: VGS (V) at Vin = VDD against CB, from tools/cb_sweep.py on the schematic with the wire loads it had before the pair was drawn
   :header-rows: 1

   * - Units
     - CB (fF)
     - typical, 1.2 V
     - slow_cold, 1.08 V
     - fast, 1.32 V
   * - 6
     - 375
     - 1.035 (0.862 VDD)
     - 0.943 (0.873 VDD)
     - 1.115 (0.845 VDD)
   * - 8
     - 500
     - 1.071 (0.892 VDD)
     - 0.973 (0.901 VDD)
     - 1.159 (0.878 VDD)
   * - 10
     - 625
     - 1.094 (0.911 VDD)
     - 0.992 (0.919 VDD)
     - 1.187 (0.900 VDD)
   * - 12
     - 750
     - 1.110 (0.925 VDD)
     - 1.006 (0.931 VDD)
     - 1.207 (0.914 VDD)
   * - 14
     - 875
     - 1.122 (0.935 VDD)
     - 1.015 (0.940 VDD)
     - 1.222 (0.926 VDD)

Fitting the balance to the typical column gives Cfix + Cov + Cch = 75 fF and
Cch·VT = 15.5 fC. CB = 500 fF would give 0.89 VDD at typical but only 0.878 VDD
at fast, where the cap corner takes 10 % off CB, so the first bootstrap used ten
units, which kept 0.90 VDD at fast and left room for the 15 mV of gate droop
over the track window. By the same fit a CB of one unit would give about 0.55
VDD.

The table and the fit belong to the first bootstrap. The present one carries
more fixed capacitance on the gate and CB's top: the thick-oxide ``xlift``,
``xrech`` and the wider ``xprot``, and the junction of the well on CB's top
(about 29 fF). On the release bench with estimated wiring, ten units gave
0.825 VDD at fast_hot and fourteen 0.858 VDD, so CB is eighteen units
(1125 fF). With the pair extracted and the well junctions hung on it,
``pair_vgs`` reads 0.883 VDD at slow, its worst corner, and the vgs bench of
the front end gives the figures in the README.

Top-plate reset
---------------

The bottom plate moves from the previous sample's level to the new input when
the switch turns on, and the current that charges it flows out of the top plate
through the reset switch. A single reset switch must be weak enough that its own
channel charge keeps the differential pedestal below 1 mV at 3 sigma, which with
this kit's mismatch means W = 20 um or less (264 uV sigma at W = 20 um, 341 uV at
W = 30 um, from the pedestal bench), and then 1 pF at 1 V/ns lifts the top
plate 100 mV above VDD, past the reset PMOS's rating.

``sarp_bpswitch`` therefore has two PMOS switches. The strong one (60 um) is on
from the clock's rising edge until ``rst`` falls about 2.1 ns into track, after
precharge and lift are over. The weak path stays on until ``smp`` falls,
returns the strong switch's charge to VDD in the time left (2.8 ns at slow),
and alone sets the sampling instant and the pedestal. Each switch has a driver
of three inverters, so the PMOS is on while its phase is high.

The weak path is a 16 um lv PMOS behind a 500 ohm rppd resistor. The kit's lv
PMOS model scales its thermal noise by 1.85 (its FNTO parameter), and at the
sampling instant the weak path carries most of the loop's resistance, so a
PMOS alone (8 um, about 240 ohm) put the sampled noise at 140 uV at fast,
125 C. The resistor now takes most of the resistance and makes only 4kTR,
while the PMOS keeps about 90 ohm and sees only a few mV, which keeps it linear.
A thick-oxide PMOS, whose model has no excess noise, was tried first. With only
about 0.35 V of overdrive at slow_cold its resistance moved with the top plate's
excursion, and SFDR fell to 51 dB there. The notes "Sampled noise above kT/C"
and "Thick-oxide weak switch nonlinear at slow_cold" give the figures.

The strong driver's last NMOS is only 1 um, so the strong switch turns on over
about 250 ps. Its gate edge couples into the top plate before the channel
forms, and when that edge was fast it pulled the top plate, and with it the
bottom plate that floats before precharge, 0.1 V below VSS.

Pedestal and mismatch
---------------------

The pedestal row takes 30 mismatch seeds of the pedestal bench at typical with
the pair extracted. In run R4 of the README they give a mean of 148 uV and a
sigma of 60 uV, so the mean plus and minus 3 sigma spans -33 to 329 uV against
the 1000 uV limit.

To see which devices set it, the bench's deck from that run was rerun with the
kit's mismatch left on for one group of devices only: the MOS of every other
group carry ``mm_ok=0``, and the resistor and capacitor libraries are switched
to their nominal sections unless the group is theirs. Each line below is 8 to
24 seeds of ngspice on copies of the deck, read with the bench's own post
(``python3 -m sarp.post pedestal``).

.. list-table:: Pedestal spread by the devices whose mismatch is on, typical, pair extracted
   :header-rows: 1

   * - Mismatch on
     - Seeds
     - Sigma (uV)
   * - none (all nominal)
     - 1
     - 0, pedestal 146.8 uV
   * - the weak top-plate PMOS of both sides (``xweak``, four halves)
     - 24
     - 46.0
   * - every other MOS of the pair
     - 24
     - 17.1
   * - the resistors (the weak paths' rppd)
     - 24
     - 17.8
   * - the capacitors (CB and both arrays)
     - 8
     - 4.0
   * - the phase generator's MOS
     - 8
     - 2.0
   * - the fixture's MOS (comparator and CDAC stand-ins)
     - 8
     - 0.1

Their root sum of squares is 52 uV, against the 60 uV of the 30 seeds with
all of them on; with 24 seeds a sigma is known to about 15 %. The weak
switches' mismatch sets about three quarters of the variance: the weak switch
alone sets the sampling instant, and part of its channel charge goes to the
top plate as it turns off. Its resistor and the other devices of the pair add
most of the rest. The mean, 147 uV, is the same with every device nominal, so it is not
mismatch but a systematic difference between the sides of the extracted pair;
where in the layout it comes from was not traced.

Phases
------

``sarp_phasegen`` makes every phase from the clock through cross-coupled NOR
gates and delay chains. ``s = NOR(ckb, hld)`` and ``h = NOR(ck, sfb)`` form the
non-overlapping pair, so ``s`` cannot rise until ``hld`` is really low and ``hld``
cannot rise until ``s`` has been low for a stage. ``pre``, ``trk`` and ``rst``
are gated from ``s`` by chains of long-channel delay stages, and ``hold`` rises
two stages after ``hld``. ``smp`` is two gates from the clock, so it always falls
first.

.. list-table:: Phase timing at typical, from the phases bench in run R6 (signoff run signoff/sarp.toml), schematic
   :header-rows: 1

   * - Interval
     - Value
   * - hold low to pre high
     - 220 ps
   * - precharge width
     - 1.39 ns
   * - pre low to trk high
     - 179 ps
   * - track window
     - 8.19 ns
   * - rst low after trk high
     - 2.11 ns
   * - smp low before trk low
     - 274 ps
   * - trk low to hld high
     - 189 ps
   * - hld high to hold high
     - 703 ps
   * - hold window
     - 9.13 ns

Layout
------

``sarp_pair`` holds both bootstraps and both top-plate switches with their
drivers. ``layout/sarp_pair.py`` draws it with gdstk, taking the transistors, the
MIM units and the weak-switch resistors from the kit's PCells. The p side lies left of a vertical centre
line and the n side is its mirror image. Four rows of devices run across both
sides, from the bottom up: the bootstrap NMOS, the bootstrap PMOS in their
wells, the top-plate PMOS in one n-well on VDD, and the driver NMOS. The
channels between the rows hold the wiring as Metal2 tracks, with Metal1 stubs up
from the row below, Metal3 stubs down from the row above, and Metal3 columns
where a net crosses a row. Each CB is a block of 3 by 6 units beyond the outer
end of the rows, with its top plate on TopMetal1 and its bottom plate on Metal5.
A p+ tie ring on VSS surrounds the pair.

.. image:: plots/sarp_pair.png

The main switches and the weak top-plate switches are split into halves in the
middle of their rows, in the order dummy, p, n, n, p, dummy, so that both
sides' halves share a centroid on the centre line. The dummies have gate, source
and drain on the row's supply. The two sides' gates, inputs and bottom plates
cross the centre for this, and so do the weak switches' drives (``drvw``) and
drains (``topw``, between the PMOS and its resistor). They run on tracks that
span the whole centre, so that both sides' copies have the same length, and lie
in mirror order, so that each couples to the same kind of neighbour. Above the
top-plate row, for example, the order is ``drvw_p``, ``topw_p``, one track with
``topp`` on the left and ``topn`` on the right, ``topw_n`` and ``drvw_n``.
Everything else of the n side is the p side's mirror image.

Each weak switch's rppd (1 um by 1.65 um, 500 ohm) lies straight across the
driver row, beside the centre line and above the weak switches' halves. The two
resistors are mirror images with the same orientation and the same neighbours.
The inner head of each goes down to its ``topw`` track, and the outer head to
its top plate, which runs out to the strong switch and the port. They lie over
the substrate, outside every well, so their body is VSS as in the netlist.

The inner halves turn their gate contacts to the centre line, so that no gate
contact lies beside the other side's half. With every contact turned outwards,
the n side's weak-switch drive lay beside the p side's top plate, and the
pedestal's mean over 30 seeds rose by about 340 uV to a mean plus 3 sigma of
1.08 mV. With the contacts turned in and the present weak path, the 30 seeds
of the pedestal bench in run R4 of the README (``signoff run
signoff/sarp.toml``) on the extracted pair give a mean plus and minus 3 sigma of -33 to 329 uV (mean 148 uV, sigma 60 uV).

Within a channel no two nets that switch together lie side by side, and the
nodes that float for a moment lie beside quiet ones. The lift node and the
guard both float between ``pre`` falling and ``trk`` rising. With the lift's
track beside ``trk`` and ``hld_b``, and the p side's guard beside ``pre``, the
wiring of the first pair kicked them 0.19 V apart at that instant, 103 mV
past ``xguard``'s rating at slow_cold (the note "Lift and guard kicked by the
phase tracks, pair extracted"). Each gate lies between its guard and a quiet
track: ``gate_p`` beside ``vdd`` and ``gate_n`` beside ``hld_b``. With
``gate_n`` beside ``trk`` instead, the rise of ``trk`` kicked the n side's
gate 50 mV higher than the p side's at the start of track, to 131 mV above
VDD at fast with the input at VSS.

The wells follow the source-tied bulks:

.. list-table::
   :header-rows: 1

   * - n-well on
     - Devices of each side
   * - vdd
     - xrelp, xlifth, xliftp, xtglp, xtgbp, and the whole top-plate row (one
       well for both sides)
   * - cbt
     - xpre, xprot, xrech, xlift, xguard, with an n-well tie at each end of
       the group for LU.a

Magic's technology for the kit extracts no capacitance between an n-well and the
substrate. The script therefore measures each merged n-well shape on a ``cbt``
net and writes it as the kit's ``ddnwpsub`` junction into
``spice/sarp_pair_wells.spice``, with w and l chosen so that w·l is the drawn
area and 2(w+l) the drawn perimeter. Each side's well is 117.3 um2 with 78.9 um
of edge, about 29 fF at 2 V by the junction's parameters. ``sarp_frontend`` and
the pair's own bench hang these junctions on the ports ``cbtp`` and ``cbtn``.

The supply reaches each strong top-plate switch, whose surge in precharge is
several mA, through a Metal4 strap 4.5 um wide that runs over the top-plate
row from one end of the rows to the other, with a vdd label at each end.
Metal2 and Metal3 bands under it join the strap to every PMOS source bar of
the row, through Via1 along each bar and two rows of Via2 and Via3. From the
middle of ``xstrong``'s source bar (x = 11.8 to 27.2 um) to the nearer label
(x = 55.4 um) the strap is 36 um long, 8.0 squares. With the nominal values
of Magic's extraction rules for the kit (88 mohm a square on Metal2 to
Metal4, 9 ohm a via), that is 0.70 ohm of strap and about 0.5 ohm of vias in
parallel, so about 1.2 ohm to each strong switch, and 1.4 ohm from the inner
end of its bar. With the rules' largest values (103 mohm a square, 20 ohm a
via) it is about 1.9 ohm. The extraction is capacitance only, so these
figures come from this hand count and not from a simulation. vss runs on
Metal4 over the tie ring, joined to the ring's Metal2 tracks wherever Metal3
is free, and is labelled at both bottom corners.

Every NMOS sits in the bottom or the top row, next to the ring, and no part of
an N+ area is farther than about 10 um from it, so the ring alone meets the
20 um of LU.b and there is no substrate tie inside the pair.

Each device is drawn from one table of names and sizes at the top of the
script, and the rows and tracks are placed from it. A new size or kind of device
is therefore a one-line change there. The weak switch as a thick-oxide 30 um
PMOS in eight fingers was drawn that way, and passed DRC and LVS, and so did
the release devices at their present sizes.

.. list-table:: Checks of the drawn pair, from signoff run signoff/sarp_pair.toml (SIGNOFF PASS)
   :header-rows: 1

   * - Check
     - Result
   * - DRC, the kit's KLayout deck
     - no violation
   * - LVS, Magic and netgen
     - 99 devices, 51 nets and 17 ports match
   * - extraction, capacitance only
     - 447.8 fF of wiring
   * - area
     - 9265.5 um2, 160.9 um by 57.6 um
   * - pair_vgs, the pair alone, with its well junctions
     - 0.909 VDD at typical, least 0.896 VDD at fast_hot
   * - fault_tie_ring, the pair without its tie ring
     - caught, ``make rules`` reports LU.b for 46 N+ areas

The function bench at typical reads almost the same with the pair extracted as
with its schematic, except for the release. Both columns come from ``signoff
sim signoff/sarp.toml function --corner typical``, the schematic one with
``--schematic``, which leaves out every wire load inside the pair but keeps
the well junctions.

.. list-table:: Function bench at typical
   :header-rows: 1

   * - Figure
     - Schematic
     - Extracted pair
   * - error_uv
     - 33.9
     - 36.2
   * - gain
     - -0.948
     - -0.933
   * - offset_mv
     - 0.000
     - 0.036
   * - hold_margin_ps
     - 279
     - 174
   * - cbb_pre_mv
     - 32.1
     - 28.7

The gain is 1.6 % lower with the pair extracted, because each top plate carries
about 12 fF of wiring, and the weak switch's drain ``topw``, which the resistor
keeps joined to the plate in hold, carries more. The release is the real
difference. The extraction puts two to four times the capacitance that was
estimated before the pair was drawn on the release path (CB's bottom, the gate,
the lift node and ``rel``), so the lift rises and the gate falls later. The
first pair's release grew for that reason (the notes "CB's bottom dragged below
VSS at release, pair extracted" and "Gate pull-down fighting the lift PMOS" have
its history). With the present release, which starts at ``hld_b`` and no longer
waits for CB's bottom, the hold margin is 127 ps at fast, its worst corner, and
174 ps at typical (the README's table of rows gives the run).

Note that Magic, as signoff runs it on the flattened layout, gives a MOS whose
source and drain are one net the whole Metal1 area and perimeter of that net as
its source junction. For ``xliftc``, while it was drawn, that was 10.5 um2 and
87 um on CB's bottom, where the drawn source had 0.68 um2 and 4.7 um. With
these two values put right by hand in a copy of the extracted netlist, the
function bench at typical gave a hold margin 23 ps larger, and its other
figures moved by less than 0.2 mV. No device of the pair as it is now has its
source and drain on one net, except the dummies, whose three terminals are on
a supply.
