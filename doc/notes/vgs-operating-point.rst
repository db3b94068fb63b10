VGS bench without an operating point under the guard-gate fault
===============================================================

The planted fault ``fault_guard_gate`` ties ``xrech``'s gate to VDD. CB's top
then has no DC path at all: ``xrech`` is off, and only CB, the n-well
junctions and ngspice's 1e12 ohm shunt hold it. At slow_cold the junction
leakage is so small that the operating point of the vgs bench did not converge
(gmin and source stepping both failed, "timestep too small"), so the sign-off
counted the fault as an error and not as caught.

Fix: the vgs bench starts its transient from ``uic``, a power-up with every
node at 0 V, and CB is charged in the first precharge, 10 ns before the first
sample. That first sample is still low: with the pair extracted at slow_cold
(``signoff sim signoff/sarp.toml vgs --corner slow_cold`` on a copy of the
project) it read 0.869 VDD on the n side, at 1.08 V input, where the run from
an operating point read 0.879 VDD. Every later sample agreed within 0.1 mV.
The post therefore leaves the first edge out, as the pair's own bench does, and
power-up stays with the startup row. With the fault patched in, the same run
gave 0.022 VDD, so ``vgs_track`` fails as it should.
