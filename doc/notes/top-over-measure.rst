top_over measured outside the reset phase
=========================================

The ``top_over`` row is there for the strong reset switch, whose gate sits at
VSS while it carries the surge of precharge and lift, so a top plate above VDD
appears across its gate and drain. The stress post took the highest top plate
of the whole powered record instead. With a near-Nyquist sine the highest
point comes after smp falls: the main switch tracks for about 1.2 ns more
(the sampling lead and the release), the bottom plate follows the input and
the floating top plate follows the bottom plate, up to 114 mV above VDD at
slow_cold. Then the strong switch is off (its gate at VDD), the weak one is
thick-oxide and the comparator's gate-drain voltage is only the excess itself,
so no device is stressed, and every device's voltages are judged by
``lv_stress`` anyway.

Fix: the row is taken while ``rst`` is high, which is exactly the strong
switch's on time. With the 20 um hv weak switch the stress bench gives 32.6 mV
at slow_cold and 32.8 mV at fast (``signoff sim signoff/sarp.toml stress
--corner slow_cold``, schematic). The old measure is still printed as
``top_track_over_mv``.
