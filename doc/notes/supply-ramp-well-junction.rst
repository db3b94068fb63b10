Well on CB's top behind VDD during the supply ramp
==================================================

The n-well on CB's top holds two p+ regions on VDD, the drain of ``xrech``
and the source of ``xpre``. While the supply ramps from 0 V (the first 200 ns
of the stress bench), the well must follow VDD, and with it CB, whose bottom
the phases pull to VSS every period. Below about 0.7 V of supply the
thick-oxide ``xrech`` does not conduct, so the charge comes through the p+
junction itself, and the well falls 0.4 to 0.7 V behind VDD. Once the supply
is up, ``xrech`` recharges CB every hold and the worst junction of the front
end is the precharge midpoint at 0.27 V (``junction_operating``).

Three attempts, each with the stress bench's first 235 ns on the schematic
(``signoff sim`` with ``--schematic``):

1. The design before this one, ``xrech`` thin-oxide in its own well on CB's
   top: 530 mV at fast with that pair extracted.
2. One well on CB's top for every bootstrapped PMOS, ``xrech`` thick-oxide:
   625 mV at fast and 717 mV at slow_cold.
3. A diode-connected thin-oxide PMOS of 4 um from VDD to CB's top, off in
   track because its gate and source are both on CB's top: 439 mV at fast and
   554 mV at slow_cold.

The limit is physical. At -40 C a p+ junction needs about 0.6 V to pass even
a nanoampere, and any MOS device that could carry the charge instead needs a
gate drive beyond its threshold (about 0.5 V at slow_cold) that a supply of
0.3 to 0.6 V cannot give. A well that holds a p+ region on VDD and floats on
a node with hundreds of fF to ground must lag a supply ramp by more than
0.3 V at the cold corners. Only coupling the well to VDD with a capacitor much
larger than its load would avoid it, and that capacitor would load CB's top
in track and cost the bootstrap its gate drive.

The row ``junction_forward`` (the whole stress run) therefore stays in the
pending list with its figures, and ``junction_operating`` holds the same
junctions from the end of the ramp on. The current that flows during the ramp
is the few microamperes that charge CB.
