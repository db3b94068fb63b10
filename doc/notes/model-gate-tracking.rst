Model SFDR off by up to 12 dB before the gate's tracking was fitted
===================================================================

The first fits of the real-number model missed the transistors' SFDR by far
more than the 3 dB that the model may differ. The transistor figures were
those of run R4 (pair extracted: 85.2 dB at typical, 76.9 dB at slow, 82.2 dB
at fast and 78.7 dB at slow_cold, HD3 everywhere). The model figures below
come from the model bench's fit code of the time, run by hand on the ramp
runs of the four corners, with the pair extracted.

Three causes came out, one after the other.

The held value was first fitted as a cubic in the sampled input on each side,
with the CDAC step in every second hold. The two sides' cubics differed by
more than the ramp could resolve, so the model showed an HD2 of -84 dB at
typical that the transistors (-100 dB) do not have. The held values also
carry a ripple of about 60 uV with a period of about 0.5 V of input, from
the top plate's junctions and the comparator's gate, which a cubic folds into
its third-order term. Fix: one fit for both sides, with an offset of their
own that the model leaves out, a CDAC step inside every hold read before and
after it, and the injection as a Chebyshev series of degree 8.

The switch conductance was then taken as linear in the gate's shortfall from
its final VGS. Near the final VGS this is within 0.5 % of the kit's switch,
but early in track, with the gate 0.3 V short, it gave up to 70 % too much
resistance at the top of the range. At slow the gate is still settling at
the sampling instant, so that early part reaches the sample: the model gave
65.0 dB against 76.9 dB. Fix: the conductance scales by an exponential of a
polynomial in the shortfall, fitted from -0.45 V to +0.1 V, which holds the
kit's switch within 1 %.

Last, CB's bottom plate was made to follow the input with one time constant,
taken from its settling early in track. The model's SFDR then moved by 2 dB
for 10 % in that time constant and stood 3.8 dB off at slow_cold. The
settling slows towards its end, and a ramp is followed with less lag than the
settling time constant times its slope, because part of each step reaches
the plate through capacitance (at slow, 0.74 to 0.99 ns of ramp lag against a
1.1 to 1.3 ns decay). Fix: the decay is fitted below a tenth of the input,
where it is one exponential, and the ramp lag from the two sides' ramps in
opposite directions, with the rest of each step passed straight through.

With the three fixes the same hand runs gave 86.3 dB at typical, 75.7 dB at
slow, 82.0 dB at fast and 78.4 dB at slow_cold, within 1.2 dB of the
transistors, and 10 % in the decay time moved the model's SFDR by at most
0.7 dB. The model bench's own figures are in the datasheet.
