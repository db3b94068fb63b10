Top-plate surge against the pedestal
====================================

With one reset PMOS, the stress bench put the top plate 90 to 118 mV above VDD
while the bottom plate charged in precharge and lift, and the pedestal bench
gave 341 uV sigma (1.02 mV at 3 sigma) at W = 30 um. A wider switch lowers the
surge and raises the pedestal, a narrower one does the reverse, and slowing the
lift through a longer input gate only brought the surge to 84 mV at W = 30 um.

Fix: a strong reset switch carries the surge and opens about 2.1 ns into
track, and a weak one stays on until ``smp`` falls and alone sets the pedestal.
The phase generator got the ``rst`` output for it. At 40 um and 12 um the surge
was 56 mV at typical, but the pedestal's mean (272 uV, from the input's asymmetry)
plus 3 sigma still came to 1.04 mV. At 60 um and 8 um the surge is 53 mV at
typical and 92 mV at slow, and the pedestal's mean plus 3 sigma is 0.92 mV. All
four figures are from ``signoff run signoff/sarp.toml`` on the schematic.
