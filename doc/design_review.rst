=========================
Bravtr design review table
=========================

1. Findings on the plan
=======================

The plan was reviewed before any circuit existed. Each finding is listed
with the case that failed on paper, its severity, the fix built into the
first transistor cut, and the test or run that covers it. Results are from
the schematic of the first cut, from ``signoff run signoff/bravtr.toml`` in
CI unless another command is named, except where a row names the extracted
core. The locked rows that these findings name are met on the extracted core
in the results table of the README.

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
       (``make headroom``, slow_cold, 3.0 V, schematic): every analog MOS is
       at least 0.090 V above its saturation voltage (M11a and M12a, after
       the cascodes of R11; 0.098 V for the PTAT units M1), 10 mV short of
       the 0.1 V design target.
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
     - tc_typ_rtc met: 62.8 ppm/C on the extracted core after R9 (it was
       144.7 ppm/C on the first cut).
   * - R8
     - 0.1 pF from vdd to vref caps the 10 MHz rejection near 48 dB.
     - medium
     - At most 0.03 pF from vdd to vref; vref shielded in the layout.
     - The netlist extracted by signoff (capacitance only) holds no
       capacitance from vdd to vref; the largest coupling to vref from a
       pin is 0.06 fF, from trim0. psrr_10m (stretch) on the extracted core:
       89.2 dB worst (fast_hot).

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

3. Review of the first transistor cut and of its repairs
=========================================================

The landed first cut was measured at review, and five findings (R9 to R13)
were repaired on the schematic before the core was drawn. A second reading
of the repairs added R14 to R18. Results are from the extracted core in the
CI run of ``signoff run signoff/bravtr.toml`` unless another command is
named.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 26 36

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run, result now
   * - R9
     - The temperature coefficient was centred on ngspice's resistor, which
       has no temperature coefficient: 30.9 ppm/C plain, but 144.7 ppm/C
       with the kit's combined-library coefficient restored.
     - high
     - R1 and R2 are chains of one res_xhigh_po_1p41 unit (l 10.8 um), and
       R2 went from 78 to 72 units, which raises the PTAT share. R3 was
       scaled by 0.957 to bring VREF back to 0.80 V. tc_rtc prints both
       library figures.
     - tc_typ 100.6, tc_typ_rtc 62.8, tc_typ_rtc_ref 38.2 ppm/C at tt
       (targets 125, 75 and 75); tc_corners_rtc 73.0 ppm/C worst. R2 at
       74 and 70 units was tried on the schematic: 68.3 / 86.3 / 35.3 and
       no plain figure / 41.1 / 55.5 ppm/C. The stretch row tc_typ_stretch
       reads the plain figure and misses by 0.6 ppm/C.
   * - R10
     - The switch gates sat on vdd and on the trim pins and coupled the
       supply ripple into the tap: 41.2 dB worst near 400 kHz.
     - high
     - Both polarities of each bit come from two inverters on a quiet
       level, vdd through 4.4 Mohm with 3.6 pF (16 us).
     - psrr_band met at every corner and at codes 00000, 10000 and 11111:
       41.0 dB worst (slow_cold, code 11111), 1.0 dB from the limit.
       psrr_1m 46.3 dB and psrr_10m 89.2 dB worst.
   * - R11
     - The output cascode M12a took 4.1 to 4.3 V at 5.5 V, and its
       substrate current bent VREF above 4.5 V.
     - medium
     - M11b and M12b (L 8 um) on pcas2, 0.3 V below pcas through XRC, so
       that M11a and M12a see the same voltage, and XM12c (L 8 um, own
       well) on a 0.3 vdd divider, so that no cascode takes more than
       about 2 V (doc/failures.rst, note 12).
     - line_local met at every corner and temperature: 0.38 %/V worst
       (fast_hot, 125 C). Substrate current of XM12b and XM12c into R3 at
       5.5 V (``make isub``, schematic): 4.2e-6 % (tt), 8.6e-6 %
       (slow_cold), 8.3e-7 % (fast_hot) of the output current.
   * - R12
     - The vref bench repeated a non-physical run on a finer grid, and 3 of
       300 mismatch samples stopped with a timestep too small.
     - medium
     - The cause lies in the kit's models (doc/failures.rst, note 5): the
       g5v0d10v5 charge partition lifts the NMOS cascode drains above vdd on
       the ramp, and the res_xhigh_po voltage coefficient turns a body
       negative beyond about 75 V. Neither can be changed by the project.
       Every transient bench (vref, startup, idd, ripple, psrr) repeats a
       run only when VREF, src1, g5, the tap or the ladder top leaves the
       rails by more than 0.5 V,
       stops such a run early, and prints repeated_runs. signoff/pending
       carries the row transient_runaway.
     - ``signoff sim -j 7 signoff/bravtr.toml vref --corner tt --samples
       300`` on the extracted core: every sample printed a figure, none
       failed, 7 were repeated after the physical-range test (samples 2,
       52, 109, 199, 212, 256 and 262), and sigma over mean is 1.30 %.
       Before the tap and the ladder top joined the test, sample 256
       stopped with a timestep too small (doc/failures.rst, note 5); before
       the runs started from uic, 4 samples printed a model error (note 16).
   * - R13
     - Start-up had not been run at the crossings of process and resistor.
     - medium
     - Run on the extracted core with ``make crossings``
       (benches/crossings.toml).
     - Both loops start and VREF settles at every crossing, 3.0 and 5.5 V:
       settle 104 to 112 us at ss with low resistors, 164 to 176 us at ff
       with high resistors; at least 84.5 mV across R1 and 0.616 V across
       R2 at 300 us. Two of the eight runs were repeated after the
       physical-range test.
   * - R14
     - No coefficient at all is not an end of the kit's bracket.
     - medium
     - Centred between the two library statements (R9).
     - See R9.
   * - R15
     - Half the switch gates still sat on the pins.
     - high
     - Every switch gate is a buffer output (trimK_buf or trimK_bar).
     - psrr_band at three codes, see R10.
   * - R16
     - A 2.5 V gate level leaves little overdrive at slow_cold.
     - high
     - The quiet level is vdd in DC (the gates draw no current): 0.17 mV
       below vdd at tt from the buffers' leakage.
     - trim_step and trim_monotonic met at every corner (0.784 to 0.786 %);
       startup_settle 177.5 us worst (slow_cold).
   * - R17
     - The new high-voltage cascode's own substrate current reaches R3.
     - medium
     - Two stacked cascodes of L 8 um (R11).
     - See R11.
   * - R18
     - One mis-solved point can fail or pass the local line slope.
     - medium
     - Each supply point is read twice: held 300 us from its operating
       point, and carried by a transient that climbs the supply in 0.1 V
       steps. No figure where the two differ by more than 50 uV. Operating
       points alone were found 0.27 to 0.35 mV off (doc/failures.rst,
       note 14).
     - line_reg and line_local printed at every corner and temperature.

4. The drawn core
=================

The core is drawn by ``layout/bravtr.tcl`` from three pieces, extracted with
capacitance and simulated by every bench of signoff/bravtr.toml. In the CI
run signoff/bravtr_core.toml passed DRC (KLayout deck and Magic's full rules),
LVS, the row vref_core at tt, slow_cold and fast_hot, and its layout fault
(the drain strap of XM7_2 left out, caught by lvs).

5. The reference beside a switching buck
========================================

The review of the drawn core (R19 to R27) and of the first buck-ripple
landing (R28 to R31) was worked on the extracted core. R21 to R25 concern the
brown-out comparator and are listed in section 6. Results are from the
extracted core in the CI run of ``signoff run
signoff/bravtr.toml`` unless another command is named.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 26 36

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run, result now
   * - R19
     - The sine bench read the start-up drift as ripple.
     - medium
     - The sine starts at 300 us and is read from 320 to 340 us, with the
       window's trend taken out (doc/failures.rst, note 26).
     - psrr_1m_sine 64.4, 64.1 and 65.0 dB at tt, slow_cold and fast_hot,
       against psrr_1m 64.2, 64.0 and 64.7 dB by AC sweep, within 0.4 dB.
   * - R20
     - The summing mirror carried mid-band ripple into R3: xs followed vdd
       and the summing gate stopped following it from 100 kHz.
     - medium
     - XCS1 to XCS3 (5.4 pF) hold the summing gate to vdd, shared by both
       halves of the mirror (note 23). XM17's gate is the 0.6 vdd tap of
       the hvc divider, filtered by XCH1 (1.8 pF), so xs stays still
       against vss, and XM15, XM16 and XM16a are gone.
     - psrr_band_50 met, 52.8 dB worst (slow_cold, code 11111). Supply
       transfer at the tap, tt, code 10000 (``make transfer``): -64.9 dB at
       1 kHz, -54.9 dB at 10 kHz and -32.5 dB at 500 kHz, against -57, -47
       and -26 dB at review.
   * - R26
     - Fast-edged square ripple moved VREF's mean by up to 2 %.
     - high
     - M1 in n-wells on vdd and R1 cut from seven units to five (R28); pg
       held to vdd by XCP1 to XCP3 (5.4 pF); R1 and R2 over an n-well on
       vdd (R31).
     - ripple_square met: 0.015, 0.0066 and 0.062 % at tt, slow_cold and
       fast_hot, 0.17 mV of ripple left on VREF at worst. At 300 kHz and
       3 MHz (``make square``): -0.013, -0.016 and -0.021 % at 300 kHz
       and +0.074, +0.099 and -0.054 % at 3 MHz (tt, slow_cold, fast_hot),
       so at slow_cold and 3 MHz the shift is just inside the 0.1 % that
       the row holds at 1 MHz; 0.39 mV of ripple left at 300 kHz and
       0.02 mV at 3 MHz at worst.
   * - R27
     - Fast supply steps disturbed VREF.
     - medium
     - None needed beyond the ripple repairs.
     - line_step met: 0.22, 0.23 and 0.27 % at tt, slow_cold and fast_hot.
       2.5 V steps in 100 ns, 5.5 to 3.0 V and back (``make steps``):
       VREF moved by 2.5, 2.7 and 2.7 % on the step down and by 7.5, 6.5
       and 9.1 % on the step back up (tt, slow_cold, fast_hot), and was
       back within 0.01 % 233, 284 and 186 us after the second step. At
       review the step down moved VREF by 6.3, 11.3 and 4.6 % and the step
       up by 3.9 % at slow_cold, so the step up is now larger, as R27
       expected from the new capacitance to vdd; the path was not traced.
       No row holds these steps.
   * - R28
     - The n-wells behind R1 and R2 caused R26 and most of R20.
     - high
     - M1's wells on vdd, R1 five units, R2 70 units, R3 scaled by 0.964
       to centre VREF. M6's well stays on g5, where its impact-ionisation
       current returns through R2 (note 21), and M6 was cut from W 240 um
       to W 64 um: the extracted capacitance from g5 to vss fell from 162
       to 66 fF. src1 keeps 21 fF of wiring to vss.
     - ripple_square and psrr_band_50 met on the extracted core. The
       schematic was not run against the extracted core on these figures:
       it carries no well or wire loads, because it is the LVS reference of
       the drawn core, and every probe was made on the extracted core.
       tc_typ 96.3, tc_typ_rtc 72.2, tc_typ_rtc_ref 36.2 ppm/C.
   * - R29
     - The low-kHz band minimum came through quiet.
     - medium
     - The quiet level is filtered in two stages (4.4 Mohm and 3.6 pF,
       then 8.8 Mohm and 3.6 pF), and the tree switches are W 0.42 um,
       L 0.5 um, which cuts their gate coupling.
     - psrr_band_50 met at codes 00000, 10000 and 11111. startup_settle
       225.1 us worst (slow_cold), against 177.5 us before.
   * - R30
     - Repairing g5 deepened the kHz dip, and M6's well on vdd let its
       substrate current in.
     - high
     - The quiet filter of R29; M6's well kept on g5 (note 21).
     - Rejection at 1 Hz, fast_hot, code 11111 (``make transfer``): 78.4 dB
       at 4.0 V and 58.3 dB at 5.5 V; the band's worst point at 5.5 V is
       52.8 dB near 5.6 kHz.
   * - R31
     - R2's own body capacitance sat behind R2 too.
     - medium
     - R1 and R2 lie in an n-well on vdd with their substrate terminal on
       vdd (note 22).
     - See R28. line_reg 0.032 %/V and line_local 0.125 %/V worst (fast_hot,
       125 C).
   * - R32
     - The datasheet called the start-ups level-sensing and gave the nominal
       part's temperature coefficients as if they bounded every part.
     - low
     - Datasheet sections 1 and 4 and the README's block table corrected;
       no circuit change.
     - None run; documents only.

The records of the same state made outside CI are these. Start-up at the
crossings (``make crossings``, extracted): both loops start and VREF settles
at every crossing, 121 to 143 us at ss with low resistors and 188 to 215 us
at ff with high resistors, with at least 63.3 mV across R1 and 0.617 V
across R2 at 300 us. Headroom at slow_cold, 3.0 V (``make headroom``,
schematic): every analog MOS at least 0.098 V above its saturation voltage.
At 5.5 V (``make isub``, schematic) the output cascodes' substrate current
into R3 is 3.4e-6 % (tt), 7.5e-6 % (slow_cold) and 5.8e-7 % (fast_hot) of the
output current; in the same run at fast_hot XM11b, the diode side's second
cascode, sits 13 mV below its saturation voltage.

6. The brown-out comparator
===========================

The brown-out comparator of the plan is built as the schematic leaf brownout,
with estimated wire loads, beside the extracted core, and bravtr_bor wires
the two; the benches attach the block as bravtr_bor does
(benches/comparator.spice). R21 to R25, from the review of the plan's section on the
comparator, are listed here with their tests. Results are from the CI run of
``signoff run signoff/bravtr.toml``, the comparator as a schematic on the
extracted core, unless another command is named. Figures at tt, slow_cold
and fast_hot are given in that order.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 26 36

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run, result now
   * - R21
     - A brown-out might not re-arm the loops' start-ups.
     - medium
     - None in the reference. The detector and the hold reset whenever the
       detector reads low, so every brown-out gives the power-up sequence
       again.
     - bor_recover met at every corner: after 3.6 to 1.5 to 3.0 V (1 ms
       ramps, 0.3 ms at the bottom) bor_n is high within 500 us of vdd
       reaching 3.0 V, with VREF within 2 % of its value before.
   * - R22
     - Release at 3.0 V fails on the untrimmed code at slow_cold.
     - high
     - The trim code is on the pins from power-up (bravtr_bor's port
       table). The threshold rows run at the code that each bench finds
       from the untrimmed VREF.
     - bor_release met at every corner (bor_n high at 3.0 V with 200 mV of
       1 MHz square ripple). bor_dip met: no edge of bor_n for a 1 us dip to
       2.6 V or for the ripple at 3.0 V. bor_fall 2.791, 2.793, 2.788 V and bor_rise
       2.908, 2.914, 2.902 V; over 30 samples at tt 2.775 to 2.819 V and
       2.893 to 2.939 V; bor_hyst 117.2, 120.5, 113.4 mV.
   * - R23
     - The reference-valid detector's window is narrow and it had no
       deglitch.
     - medium
     - A replica of the VTP stack with a PTAT drop in res_xhigh_po, whose
       threshold falls towards fast_hot as VREF's 2 % point does, and a
       deglitch charged by bias currents only.
     - bor_valid met: VREF 0.10, 0.04, 0.60 % from its final value where the
       detector releases. bor_dip met. bor_low met, 2.4e-04 worst (bor_n
       over vdd; 2.5e-06 in the run before the decks started from the
       operating point).
   * - R24
     - The comparator's input couples vdd into vref.
     - medium
     - The input pair lies in its own well on its common source, and clamps
       keep the first stage off the rails. The pair is 48 um2 a device and
       the detector's sinks sit on a local bias (design failures, notes 31
       and 36).
     - bor_vref_kick met, 0.227, 0.217, 0.250 mV against a bare core on the same
       supply. psrr_band_50 met with the comparator attached, 51.5 dB
       worst.
   * - R25
     - The brown-out rows would not fit the CI budget.
     - medium
     - Corner rows and sample rows at tt apart; one ramp, slow only near the
       thresholds, gives both thresholds and the hysteresis; every deck
       finds its code from an operating point at code 10000, and the decks
       whose rows do not concern power-up, the two ripple decks of the
       reference among them, start from the operating point (design
       failures, note 39); the slow leg of bor_low is a make target; the
       fault is aimed at bor_low at 1 V/ms.
     - Before that change the CI run took 26 min 52 s on this machine and
       1912 s where the build was closed, over the 30 minutes allowed. The
       CI run after it (``bash .ci/run`` on a fresh clone, 8 cores) took
       15 min 39 s, ``make check`` 939 s, with 5472 s of simulation in the
       spec group against 9894 s before, 17 min 11 s in a repeat after a
       change of file layout only, and 19 min 58 s on the final commit, with
       two more checks in the brown-out decks (7665 s of simulation; the
       untouched line bench took 867 s against 463 s, so the machine ran
       slower); bravtr ended SIGNOFF PASS, with
       every row met and the four faults caught. ``make``, every bench at
       tt in one parallel ``signoff sim`` call, took 5 min 29 s on a fresh
       clone (6 min 46 s at review, before the brown-out benches existed);
       bor_release, which powers up under ripple, is its longest run.

The planted fault leaves the reference-valid detector out of the block's
output logic, and bor_low catches it (the faults group of the same run).
With the detector's output left out of the AND alone, a run of bor_low at
slow_cold on a patched copy read 1.9e-8, met: the hold is reset by the
detector too, so it still holds bor_n low wherever VREF has collapsed. The
fault therefore also ties the hold's reset off.

``make bor_slow``, bor_low's ramp from 3.6 V to 1.0 V and back at 0.1 V/ms
on a 2 us grid at the three corners (comparator schematic on the extracted
core, starting from the operating point), was run on 2026-12-25 and took
362 s: the largest bor_n over vdd between 1.2 V and the lowest falling
threshold read 7.1e-5 at tt, 5.9e-5 at slow_cold and 9.4e-5 at fast_hot,
against at most 0.2, so bor_n stayed low through the slow brown-out at every
corner. The records of section 5 were made before the comparator was
attached and were not repeated with it.
