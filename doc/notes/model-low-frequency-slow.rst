Model too pessimistic at low input frequencies at slow
======================================================

The model sweeps (record "Model SFDR sweeps", fits of run R6) give 68.4 dB
at slow with a 1 MHz full-scale input, against 75.7 dB near Nyquist, where
the model agrees with the transistors within 1.1 dB. The transistors do not
show such a low-frequency loss: their static linearity at slow is 35 uV
(the function row, a DC staircase), while the model's third harmonic at
0.78 MHz is 357 uV.

Cause: at slow the model's bottom plate has not finished settling when smp
falls, and what is left depends on the input, up to 0.5 mV at the top of the
range. The model holds the gate at VSS until t_gate and then lets CB's
bottom plate rise with the late settling time constant, which is the part
that sets the sample near Nyquist. The transistors' gate starts to rise at
once and conducts more early in track, so their bottom plate settles fully
for a slow input. With the gate settled from the start of track the model
gives 85.0 dB at 0.78 MHz (the model run by hand at slow with the fit of
run R6 and changed gate parameters, 64 samples), which points at the early
part of the gate's rise.

Fix, not built: fit the early rise of CB's bottom plate from the ramp run
as its own segment, or fit the top-plate injection against the model's own
sampled charge on the same ramp, so that the model's static transfer is the
transistors' at every corner. Until then the model's SFDR at slow below about
20 MHz is pessimistic, by up to 7 dB at 1 MHz, and its figures near Nyquist
stand.
