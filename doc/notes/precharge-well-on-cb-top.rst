Precharge device's well below its source
========================================

``xprot`` sat in an n-well on the main gate. At the start of every precharge
the gate is at VSS while ``xpre`` has already pulled ``pmid`` to VDD, so the
p+ source of ``xprot`` was forward biased into its well by up to 0.80 V at
fast (the stress bench with the pair extracted), for about 0.5 ns a period.
That junction is the emitter of a vertical PNP to the substrate, which the
kit does not model.

Fix: the well of ``xprot`` is on CB's top, which holds VDD through the
precharge and the bootstrapped level in track, so it is never below ``pmid``
or the gate by more than a few tens of mV. ``xpre``, ``xlift``, ``xguard`` and
``xrech`` share that well.

The forward bias had also lowered the threshold of ``xprot`` and carried part
of the precharge current. Without it, the 8 um thick-oxide pair brought the
gate only to 0.3 V within the precharge at slow_cold (release bench on the
schematic, ``signoff sim`` with ``--schematic``), and the lift never started.
``xprot`` is now 16 um and ``xpre`` a thin-oxide 8 um device, since ``pmid``
now stays within about 0.5 V of VDD. A 24 um ``xprot`` with a thick-oxide
``xpre`` of the same size was tried first. It kicked the gate 0.15 V above VDD
when ``pre_b`` rose, through the overlap of the wide ``xpre``.
