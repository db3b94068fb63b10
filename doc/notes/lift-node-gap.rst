Lift node floating at the clock's rising edge
=============================================

At fast, the stress bench put VDD + 96 mV from the lift node to the guard node
(``xguard``, ``xtgln``: 1.9 mV of margin). At the clock's rising edge hld_b
rises, rel falls and ``xlifth`` turns off about 100 ps before pre_b turns
``xliftp`` on. In that gap the lift node floats, rel_b's edge kicks it 76 mV
above VDD, and the guard is pulled 25 mV below VSS by rel and pre at the same
time.

We first slowed rel_b's rise with a long ``xrelbp``, so that ``xlifth`` would
stay on until ``xliftp`` is on. rel_b was then held high so weakly in track
that rel's rise at the release kicked it 0.26 V above VDD. That was reverted.
A 0.5 um ``xlifth`` kicked less but could no longer outrun ``xtgln`` in hold,
and CB's bottom went past its rating instead.

Fix: ``xliftc``, an NMOS capacitor of 4 um by 1 um from the lift node to CB's
bottom, which ``xcbd`` holds at VSS through hold and precharge. It brings the
kick to 60 mV and the margin to 16 mV at fast. In track the transmission gate
sits across it, so it does not load the lift, whose fall at track start moved
by 10 ps. A capacitor of 1 um by 1 um left the kick at 71 mV.
