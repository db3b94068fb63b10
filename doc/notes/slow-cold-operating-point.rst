No operating point at slow_cold
===============================

At ss and -40 C the operating point of the whole front end failed with
"timestep too small", with the default sparse solver. The stack nodes of gates
with both series devices off and the bootstrap's floating nodes have almost no
conductance there.

Fix: the transient benches run with ``rshunt=1e12`` and the KLU solver, which
finds the operating point at every corner. The noise bench keeps the default
solver, because KLU breaks .noise.
