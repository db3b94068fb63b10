Top-plate surge against the pedestal
====================================

With one reset PMOS, the stress bench put the top plate 90 to 118 mV above VDD
while the bottom plate charged in precharge and lift, and the pedestal bench
gave 341 uV sigma (1.02 mV at 3 sigma) at W = 30 um. A wider switch lowers the
surge and raises the pedestal, a narrower one does the reverse, and slowing the
lift through a longer input gate only brought the surge to 84 mV at W = 30 um.

Fix: a strong reset switch (40 um) carries the surge and opens about 2.1 ns into
track, and a weak one (12 um) stays on until ``smp`` falls and alone sets the
pedestal. The phase generator got the ``rst`` output for it. The surge is now
about 50 mV and the pedestal 255 uV sigma.
