Lift node tied to the input
===========================

At the start of track the lift node falls from VDD, and with the thick-oxide
``xlift`` its charge, dumped into CB's bottom, raised that node by 0.4 to
0.5 V at inputs near VSS, which lifted the gate 0.25 V past the thin-oxide
rating of the main switch. We tied the lift's transmission gate to the input
instead, so that the charge went to the 25 ohm source. At inputs near VDD the
lift node then sat at the input while CB's bottom was still at VSS, ``xlift``
stayed off and the gate never lifted (VGS 0.31 V at typical).

Fix: the lift gate is tied to CB's bottom again. CB's bottom is held at VSS
by ``xcbd`` through the precharge, and the bump at the start of track is within
the ratings (``lv_stress``). ``xtglt`` is 1 um for another reason (the note
"Slow track at slow_cold").
