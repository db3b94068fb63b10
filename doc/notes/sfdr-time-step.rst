SFDR moved with the time step
=============================

The sfdr bench ran at ngspice's default maximum step, the 20 ps of its TSTEP,
and reltol 1e-4. Its third-harmonic spur is small (145 uV at slow, 54 uV at
typical), and at that step the integration leaves 5 to 20 uV of error in
every bin of the held samples' spectrum. The SFDR then moved up or down by
up to 0.7 dB with the step, with no trend. These runs were made with
``signoff sim signoff/sarp.toml sfdr`` on copies of the project, pair
extracted:

.. list-table::
   :header-rows: 1

   * - Maximum step
     - reltol
     - SFDR at slow (dB)
     - SFDR at typical (dB)
   * - 5 ps
     - 1e-4
     - 76.13
     -
   * - 10 ps
     - 1e-4
     - 76.13
     - 84.80
   * - 20 ps
     - 1e-4
     - 76.85
     - 85.16
   * - 40 ps
     - 1e-4
     - 76.24
     - 84.24
   * - 100 ps
     - 1e-4
     - 75.57
     - 84.72
   * - 20 ps
     - 1e-5
     - 76.14
     - 84.70

A 10 ps maximum step holds the figure within 0.01 dB of 5 ps, at about 1.7
times the CPU time. With it in both the sfdr bench and the model bench, which
runs the same deck, a whole sign-off took 217.5 CPU minutes (run R6), over
the 200 that CI may take. The sfdr bench therefore stays at 20 ps, and its
figures carry up to 0.7 dB of numerical error, against a margin of more than
10 dB over the 66 dB row. Run R6's 10 ps figures are 84.80 dB at typical,
76.13 dB at slow, 82.63 dB at fast and 78.21 dB at slow_cold, and its model
agreement at 10 ps is recorded in the datasheet beside the 20 ps one. The
sfdr100 bench already ran at 10 ps.

To keep CI's CPU time in bounds, three benches whose figures do not move got
larger steps. The vgs bench's every sample at 100 ps lies within 0.0006 VDD
of a 10 ps run (fast and slow_cold), the start-up bench's held samples move
by at most 3.4 uV at 100 ps, and the model fitted from a ramp at 50 ps gives
an SFDR within 0.05 dB of one fitted at 10 ps. The planted guard-gate fault
is now judged by the settling row at slow, one run where vgs_track took four,
which it misses by 108.7 mV against 200 uV.

The pedestal bench was checked the same way and is not converged at its
10 ps step. On seeds 1 and 2 at typical it reads 119.0 and 182.4 uV, where
5 ps gives 129.2 and 187.9 uV and 2.5 ps moves them by at most 1.1 uV. A
20 ps step is far worse (20 to 46 uV). The error is below a sixth of the
seeds' sigma (60 uV) and a hundredth of the 1 mV limit, and 5 ps would cost
about 25 more CPU minutes over the 30 seeds, which CI's budget does not
leave. The bench stays at 10 ps, and the pedestal figures carry this error.
