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
and ``xtgbp``, ``xtglp`` and ``xcbd`` then saw CB's bottom 15 mV past their
rating at the release.

Fix on the schematic: ``xliftc``, an NMOS capacitor of 4 um by 1 um from the
lift node to CB's bottom, which ``xcbd`` holds at VSS through hold and
precharge. It brought the kick to 60 mV and the margin to 16 mV at fast. A
capacitor of 1 um by 1 um left the kick at 71 mV.

``xliftc`` was later removed. With the pair extracted it slowed the lift's rise
at the release, and the function bench's hold margin at slow_cold was 0 ps
with it and 58 ps without it (row: at least 100 ps, met since with a longer
hold delay in ``sarp_phasegen``). With the pair drawn, the clock-edge kick no
longer sets the worst lv margin of any corner: the release does (the note
"CB's bottom dragged below VSS at release, pair extracted").
