CB's bottom dragged below VSS at release, pair extracted
========================================================

With the pair extracted, the stress bench at fast puts CB's bottom about 0.2 V
below VSS for some 100 ps after ``rel`` rises: ``xcbd``'s VGS reaches 1.54 V,
124 mV past the lv rating (run R4 of the README, ``signoff run
signoff/sarp.toml``, the stress bench's release at 415.6 ns). The worst lv
figure of every corner and every crossing is this edge. With the release
devices at their present sizes the pair's schematic shows it too, 24 mV past
the rating at typical (``xtgbp``); with the smaller release devices of the
first circuit it stayed inside.

Cause: ``xgdhv`` and ``xgdlv`` pull the gate down while the lift node is still
low, so ``xlift`` still joins CB's top to the gate and CB's top follows the
gate down. CB's bottom is then already near VSS, held only by ``xcbd`` (1 um)
and the lift's transmission gate, which cannot return charge as fast as CB's
top falls, so CB's bottom is pulled below VSS. The extraction put two to four times the estimated wiring on the
gate, CB's bottom and ``rel`` (18, 28 and 10 fF), and the release devices were
made larger to keep ``hold`` 100 ps behind the gates at slow_cold
(``hold_gap``), which made the gate fall faster against the lift.

Three attempts, each on the extracted netlist of the pair with the devices
changed in place, and each run with the stress bench at fast and the function
bench at slow_cold and fast for the hold gap:

1. Larger release devices (``xrelp1`` and ``xrelp2`` five times, ``xreln2``
   3.3 times, ``xcbd`` five times, ``xgdhv`` and ``xgdlv`` twice), so that
   ``rel`` trips and CB's bottom is held sooner: lv margin -112 mV at fast,
   CB's bottom still dragged below VSS.
2. An NMOS clamp from CB's bottom to VSS gated by ``rel``, 2 um and 4 um: the
   drag was gone, and the worst margin, -76 mV at fast, was then on ``xtgln``
   and ``xguard`` at the start of track (the track coupling since fixed in the
   layout), but the hold gap at slow_cold fell to 63 and 23 ps (row: at least
   100 ps).
3. ``xtgln`` cut from the lift in hold by an NMOS gated by ``hld_b``, and the
   gate pull-down waiting for the lift to rise: the worst lv margin was
   -26 mV at fast, but the hold gap went to -180 ps at slow_cold and -4 ps at
   fast. Without the lift capacitor of the time (since removed) it gave
   -52 mV at fast and -93 ps at slow_cold.

A fourth attempt let the drag happen and made every device with a terminal on
CB's bottom or the lift node thick-oxide (ten devices). The oxide then stood
it, but on the schematic at fast CB's bottom and the lift node went 0.34 V
below VSS, which forward biases their n+ junctions past the 0.3 V that
``junction_forward`` allows.

Fix: a release of a different kind, in which the gate is never pulled down
while ``xlift`` can join CB's top to it.

* ``hld_b`` falling cuts the lift's transmission gate from CB's bottom
  (``xtgc``) and raises the lift node through ``xlifth`` at once.
* The gate's pull-down has a third device, ``xgdlf``, whose gate is the lift
  node, so it conducts only once the lift is high and ``xlift`` is off.
* The release no longer waits for CB's bottom to fall. CB's bottom is pulled
  down by ``xcbr`` in parallel with the gate, so for a while the gate is at
  VSS while CB's top still holds VDD plus part of the input. ``xlift`` and
  ``xrech`` are thick-oxide for that reason, and ``xrech`` is 24 um so that
  it still refills CB within the hold at slow.

With the pair extracted, CB's bottom stays above -55 mV at the release, and
the hold gap is 127 ps at fast and 201 ps at slow_cold against 113 ps before
(``signoff sim`` of the stress and function benches at every corner). The
worst lv margin of the bootstrap is now at the start of track, and the worst
of the whole front end is in the phase generator and the strong switch's
driver (the README gives the figures of the run).
