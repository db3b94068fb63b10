Settling read across the input step
===================================

The settling bench stepped its input 3 ns before the clock's rising edge,
which at slow is inside the read of the held value (hold rise + 4 ns, 1 ns
long, 61.1 to 62.1 ns for the third sample). The step kicked the bottom
plate through the off main switch while the CDAC stand-in drove it, and the
kick reached the top plate. Samples 2 and 6 read 200 uV away from their
neighbours, and the row's 193 uV was that kick, not settling. The function
bench stepped at the same instants.

Fix: both benches step 1.5 ns before the clock's rising edge, after every
read at every corner. The posts now fail when either source moves by more
than 1 uV during a read, and the settling error is taken against a sample
three periods after each step, in both directions. ``signoff sim
signoff/sarp.toml settling --corner slow`` (schematic) then gives 1.1 uV. We
also print the error of the sampled charge at the sampling instant against
its settled value (``track_error_uv``): 18 uV at slow with the 8 um lv weak
switch and 56 uV with the 20 um hv one.

The kick itself is real: an input that moves in hold moves the bottom plate
while the CDAC drives it, so the datasheet states the input slew allowed in
hold.
