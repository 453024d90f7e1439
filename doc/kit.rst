=====================================
Bravtr kit bench: weights from the kit
=====================================

1. Method
=========

The kit bench (``benches/kit/vsg_slope.sp``) measures the g5v0d10v5 PMOS in
the two configurations that set the weights of VREF:

* M5 as drawn (W 240 um, L 2 um, 12 fingers) with R2 across its source and
  gate, so that its current is VSG5 / R2 (R2 = 1.25 Mohm, the drawn value).
  A behavioural current source closes this loop on the bench only.
* The PTAT unit (W 64 um, L 2 um, 4 fingers) as a diode at 1 uA and at
  1/8 uA, whose VSG difference is the PTAT voltage n Vt ln 8.

Each is swept from -40 to 125 C. The bench was run with ``make kit``, which
calls ``signoff sim signoff/bravtr.toml kit --corner C`` for tt, slow_cold
and fast_hot (process ss and ff, supply 3.0 and 5.5 V). The figures below
are from those runs on this machine, on the kit's models alone (no circuit of
the project is involved).

2. Results
==========

The table gives the figures at 27 C and the slopes over -40 to 125 C.

=====================================  ========  ==========  =========
Figure                                 tt        slow_cold   fast_hot
=====================================  ========  ==========  =========
VSG5 in the loop, 27 C (V)             0.892     0.937       0.847
I5 = VSG5 / R2, 27 C (uA)              0.714     0.750       0.678
VSG5 slope in the loop (mV/C)          -2.214    -2.197      -2.231
VSG5 slope at a fixed 1 uA (mV/C)      -2.033    -2.030      -2.035
PTAT voltage, 27 C (mV)                102.97    103.16      102.68
PTAT slope (uV/C)                      246.7     246.1       247.9
PTAT ratio, 125 C over -40 C           1.463     1.461       1.467
Slope factor n, 27 C                   1.91      1.92        1.91
PTAT share of VREF for zero slope      0.509     0.496       0.522
=====================================  ========  ==========  =========

The loop slope is 9 % steeper than the fixed-current slope, which by
1 / (1 - 1 / (gm5 R2)) corresponds to gm5 R2 near 12. The PTAT voltage rises
only 1.46 times from -40 to 125 C
(an ideal PTAT would rise 1.71 times), because the pair runs in moderate
inversion with n near 1.9. This curvature is what limits the temperature
coefficient of the schematic.

3. Weights
==========

With the PTAT share near 0.5, the two currents into R3 must be about equal.
The weights are set by whole mirror units, a = 1/2 (M9 is one of the two
units of M3 and M4) and b = 2/3 (M10 is two of the three units of M7 and
M8). The ratio of the two currents was first trimmed by the length of the R1
units. R1 and R2 are now chains of one unit (res_xhigh_po_1p41, l 10.8 um),
seven for R1 and 72 for R2 (about 1.15 Mohm), and the ratio was centred
between the kit's two statements of the resistor coefficient by R2's unit
count on the whole reference at tt, 3.6 V (doc/design_review.rst, R9). R3
was last scaled so that code 10000 gives 0.800 V at tt.

The figures of section 2 were taken with R2 at 1.25 Mohm, the value of the
first cut. The kit bench has not been rerun at 1.15 Mohm.
