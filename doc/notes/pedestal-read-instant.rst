Pedestal read while the bottom plates settled
=============================================

The pedestal bench took the step of the differential top-plate voltage from
just before smp falls to just before trk falls. The weak switch's charge kicks
both plates of each side by about 10 mV, and the bottom plates then settle
back through the main switches, whose resistance differs between the two
sides at +0.9 of full scale. At the later instant the bottom plates were still
moving, so the top plates followed them, and the figure read a mean of 340 to
390 uV with every weak switch that we tried. Read at 200 ps after smp falls,
the same waveform gave -11 uV.

The SAR reads the top plates with the bottom plates at VSS, and from smp
falling on each top plate keeps its charge. We now take each side's step of
``top - g * bottom``, where g is how far the floating top plate follows its
bottom plate, found in the same run between the sampling edge and the read in
hold. With the 20 um hv weak switch at typical this gives -42 uV on the
nominal die (the old measure gave about +350 uV), and over 30 seeds a sigma of
87 uV with a 3 sigma band of -287 to +237 uV (``signoff sim signoff/sarp.toml
pedestal --corner typical``, schematic).
