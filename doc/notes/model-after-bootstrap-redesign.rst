Model SFDR off by up to 5 dB after the bootstrap redesign
=========================================================

With the redesigned bootstrap (thick-oxide lift, CB of 18 units, 0.4 um input
gates) and fast_hot in the sign-off, ``model_agreement`` failed in run R8. The
model stood 3.12 dB above the transistors at typical, 3.69 dB below at slow
and 5.15 dB above at fast_hot, and the transistors' spur is HD3 at every
corner. We compared the model's held samples with the transistors' side by
side on the sfdr stimulus, with the sfdr deck run by hand to save the bottom
plates, the gates and CB's bottom. Four causes came out.

At fast_hot the held top plate drifts. The off reset PMOS leak from VDD into
it, by 0.85 mV/ns near VSS and less as it comes up to VDD, where their
subthreshold current dies. The SAR reads 4 to 5 ns into hold, but the model
kept its sample flat and its testbench read it 10 ps into hold. The drift
also spoilt the attenuation, whose CDAC step is read 5 ns after the held
value: the fit gave k = 0.941 with a level term of 0.072, against 0.925 and
0.009 once the drift is taken out. Fix: each hold's slope before the step is
fitted against its held value as (d0 + d1 x + d2 x^2) (1 - exp(-x/VT)),
x = VDD - top and VT = kT/q, both reads are carried to the step along their
own slopes, the model drifts in hold, and its testbench reads as the sfdr
post does.

At slow the strong reset switch opens only 3.9 ns into a 6.5 ns track, which
leaves the weak path about three of its time constants before ``smp`` falls.
The model had the weak path from the start of track, and its third harmonic
came out at 196 uV against the transistors' 129 uV, of the opposite sign.
Fix: the top plate goes to VDD through the strong path until the strong
switch's gate rises, both fitted from the ramp run (45 ohm and 7.6 ns after
the clock edge at slow).

At typical the injection series was fitted over the whole ramp. Within 30 mV
of the rails the held value bends by up to 300 uV, and the degree 8 series
that followed it rang by 20 uV inside the range, which set most of the odd
part. A DC staircase at slow gives the same transfer as the ramp once both
leave out the rails. Fix: the hold fit takes only the samples within full
scale and 25 mV beyond.

At slow the held value also depends on the top plate's lift above VDD at
the sampling instant, which the slow ramp cannot see. The weak switch opens
100 to 200 ps after ``smp`` falls, and the charge that passes meanwhile
follows the loop's current. A slew run, whose input crosses levels across
full scale at up to 80 mV/ns as ``smp`` falls, gives a term in the lift, its
product with x^2 (x = 2u/VDD - 1) setting the odd part. It cuts the error of
the third harmonic, as a phasor, by about 40 % at slow and fast_hot (40 to
25 uV and 105 to 62 uV), but at slow_cold it raises it from 31 to 51 uV, for
a reason we have not found. In SFDR it takes slow from 2.6 to 1.8 dB above
the transistors, slow_cold from 0.0 to 1.4 dB below and fast_hot from 1.0 to
2.2 dB below, where the error left lies along the transistors' own harmonic.
We kept it for its smaller worst case.

Two other changes were tried and left out, because both moved the model's
third harmonic at slow away from the transistors'. One was a gate that rides
on the input's slope (VGS plus 0.18 ns times dVin/dt, as the transistors'
gate does late in track), the other a weak switch that opens over 100 to
400 ps in the model.

.. list-table:: Model against transistors on the sfdr stimulus, model bench (signoff sim signoff/sarp.toml model --corner CORNER), pair extracted
   :header-rows: 1

   * - Corner
     - Model SFDR (dB), run R8
     - Model SFDR (dB), with the fixes
     - Transistor SFDR (dB)
     - Model less transistors (dB), with the fixes
   * - typical
     - 88.15
     - 85.78
     - 85.03
     - +0.75
   * - slow
     - 73.47
     - 78.96
     - 77.15
     - +1.80
   * - fast
     - 82.19
     - 82.91
     - 82.27
     - +0.64
   * - slow_cold
     - 78.35
     - 75.38
     - 76.78
     - -1.40
   * - fast_hot
     - 78.88
     - 71.56
     - 73.73
     - -2.17
