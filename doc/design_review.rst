=========================
Bravtr design review table
=========================

1. Findings on the plan
=======================

The plan was reviewed before any circuit existed. Each finding is listed
with the case that failed on paper, its severity, the fix built into the
first transistor cut, and the test or run that covers it. Results are from
the schematic, from ``signoff run signoff/bravtr.toml`` in CI unless another
command is named.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 26 36

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run, result now
   * - R1
     - The vtp_source stack (VSG5 + VSG6 + the NMOS mirror) does not fit in
       3.0 V at slow_cold, so VREF sags at low supply.
     - high
     - M5 and M6 in own wells on their sources and wide; the NMOS mirror
       under M5 at about 0.1 V overdrive.
     - line_reg met at every corner and at -40, 27 and 125 C. Headroom run
       (``make headroom``, slow_cold, 3.0 V): every analog MOS is at least
       0.098 V above its saturation voltage (the PTAT units M1), and M7 has
       0.124 V.
   * - R2
     - The filter ignored the tap's own resistance, so the settling at
       slow_cold would miss 300 us.
     - high
     - Rf is 0.2 Mohm, so the tap (about 0.8 Mohm), the tree and Rf make
       about 1 Mohm with Cf of 20 pF.
     - startup_settle met at every corner (worst at slow_cold). psrr at
       fast_hot with code 00000 (``signoff sim signoff/bravtr.toml psrr
       --corner fast_hot --at code=0``): 46.5 dB at 1 MHz.
   * - R3
     - The first mirror areas gave about 4 % VREF sigma.
     - high
     - Gate areas from the kit's matching coefficients: M11 and M12 256 um2, M10 272 um2, M9 120 um2, PTAT unit 128 um2.
     - vref_sigma (30 samples at tt) and vref_trimmed (30 samples at every
       corner), see the results table of the README.
   * - R4
     - Benches pass on a dead reference.
     - high
     - Every bench checks VREF, the voltage across R1 and across R2 in the
       state that it measures and prints no figure otherwise. psrr first
       ramps vdd from 0 V and sweeps only if the ramp reaches the AC
       operating point.
     - The start-up fault entered twice (startup_vtp and idd), both caught
       in CI. psrr and ripple run at tt on a copy with the start-up patch
       applied (``patch -p1 < tests/faults/startup_vtp_senses_drive.patch``,
       then ``signoff sim signoff/bravtr.toml psrr --corner tt`` and the
       same for ripple): neither printed a figure (VREF 0.38 V after the
       ramp, 19 uV across R2).
   * - R5
     - A start-up that does not raise the cascode gate cannot start the
       loop.
     - high
     - Each start-up senses a copy of its loop current against a fraction
       of the mirror current, and injects into both the NMOS diode and the
       cascode gate. Once the loop runs, the sense node sits at vdd and the
       injectors are off.
     - startup_ptat and startup_vtp met at every corner from the dead
       state. The injectors' current in the running state was read from an
       operating point at each corner with the sign-off header (a scratch
       deck, not committed): at most 0.074 pA, at fast_hot, against 1 nA.
       The crossings run (slow and cold, fast and hot at 3.0 V) has not been
       made yet.
   * - R6
     - Weights set from the fixed-current VSG slope leave 80 to 105 ppm/C.
     - medium
     - Kit bench in the loop's own configuration (doc/kit.rst); M5 wide.
     - Kit bench (``make kit``): loop slope -2.21 mV/C against -2.03 mV/C
       at a fixed current at tt. tc_typ met.
   * - R7
     - ngspice drops the res_xhigh_po temperature coefficient, which hides
       a silicon drift of M5's overdrive.
     - high
     - M5 wide; tc_rtc repeats the tc sweep with the kit's stated
       coefficients restored.
     - tc_typ_rtc met with little margin (144 ppm/C against 150 ppm/C).
   * - R8
     - 0.1 pF from vdd to vref caps the 10 MHz rejection near 48 dB.
     - medium
     - At most 0.03 pF from vdd to vref; vref shielded in the layout.
     - psrr_10m (stretch) met on the schematic. The extracted core does not
       exist yet, so the coupling itself is not checked.

2. Cases from the second review
===============================

Two further cases were worked through the plan and the specification, and
were checked on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - Test or run, result now
   * - 1
     - The M5-M6 loop is a feedback amplifier with a gain in the hundreds.
       Breaking the NMOS mirror reads 1 / (gm5 R2) and never tests it, and
       with parasitic poles alone it can ring near a few MHz.
     - The loop is treated as an amplifier. A 1.8 pF MIM capacitor from M5's
       drain to vdd is its dominant pole, and the loop is broken at M6's
       gate, which includes the mirror path.
     - Project row vtp_loop_pm (loop bench, at least 45 degrees at every
       corner) met in CI.
   * - 2
     - The rows limit the untrimmed shift over corners and the mismatch
       sigma separately, so a 4 sigma part at a slow corner can stay
       beyond the reach of code 11111.
     - Two project rows hold the end codes of the nominal part at 3.6 V
       and 27 C at every corner (trim_top, VREF at code 11111 over 0.80 V,
       and trim_bottom, code 00000). Two goals then apply 4 sigma from
       vref_sigma: (1 - 4 sigma) times the lowest trim_top must be at least
       0.99, and (1 + 4 sigma) times the highest trim_bottom at most 1.01.
     - Met in CI: trim_cover_low 1.031 and trim_cover_high 0.944, from
       trim_top 1.098 (fast_hot), trim_bottom 0.889 (slow_cold) and a sigma
       of 1.52 %.
