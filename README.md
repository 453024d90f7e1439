# Bravtr

Bravtr is an always-on 0.80 V voltage reference for a battery power-management chip on SKY130, with a brown-out comparator fed from it that holds the chip in reset while the supply is too low. It runs from 3.0 to 5.5 V on g5v0d10v5 transistors, res_xhigh_po resistors and cap_mim_m3_1 capacitors, and draws about 8 uA. It is a current-mode enhancement-MOS reference: a thermal-voltage current from a subthreshold PMOS pair across R1 and a |VTP| current from a self-biased loop across R2 are copied with weights a = 1/2 and b = 2/3 and summed into the tapped resistor R3.

    VREF = R3 * ( a * n * Vt * ln(8) / R1  +  b * VSG5 / R2 )

Because R1, R2 and R3 are one resistor type, VREF depends on resistor ratios only. R1 and R2 are chains of one resistor unit, drawn interdigitated over an n-well on vdd, and their ratio sets the temperature coefficient. A 5-bit code selects the tap of R3 through a tree of NMOS switches, whose gates are driven by buffers on a quiet, twice-filtered copy of vdd, and an RC filter of about 1 Mohm and 20 pF cleans the output. The reference sits beside a switching buck controller, so no node behind R1 or R2 carries capacitance to vss, the PTAT pair's gate and the summing gate are held to vdd above their loops' bandwidth, and the summing branch's node xs is held still against vss. The whole reference is drawn as one core in Magic, and every figure below comes from the netlist extracted from it.

The brown-out comparator (block brownout) compares 2/7 or 8/29 of vdd with VREF, so its thresholds of 2.80 V falling and 2.90 V rising carry VREF's trimmed accuracy. A reference-valid detector that does not use VREF and a power-up hold keep bor_n low wherever VREF itself is not yet valid. It is simulated as a schematic beside the extracted core until it is drawn, and the top cell bravtr_bor in `cells/bravtr_bor.spice` wires the two and holds nothing else.

## 1 Block diagram

The four blocks are wired by `cells/bravtr.spice`.

    vdd ──┬───────────────┬────────────────────┬──────────────────────────
          │               │                    │
    ┌─────┴──────┐  ┌─────┴──────┐  ┌──────────┴──────────┐  ┌──────────────┐
    │ ptat_source│  │ vtp_source │  │ sum_mirror          │  │ output_filter│
    │ M1 M2, R1  │  │ M5 M6, R2  │  │ a*Iptat + b*Ivtp    │  │ Rf 0.2 Mohm  │
    │ start-up   │  │ start-up   │  │ into R3, 32 taps    ├─►│ Cf 20 pF     ├─► vref
    └──┬───┬─────┘  └──┬───┬─────┘  └──▲───▲────────▲────┘  └──────────────┘
       │   └ptat_cas   │   └vtp_cas    │   │        │ vtap
       └ptat_gate ─────┼───────────────┘   │        trim4..trim0
                       └vtp_gate ──────────┘
    vss ──────────────────────────────────────────────────────────────────

| Block | File | Function |
|---|---|---|
| ptat_source | cells/ptat_source.spice | PMOS pair M1 (8 units, n-wells on vdd) and M2 (1 unit) in weak inversion, R1 (5 units) in M1's source, PMOS and NMOS cascodes, 5.4 pF from the pair's gate to vdd, start-up that acts while its capacitor holds the sense node low after the supply rises |
| vtp_source | cells/vtp_source.spice | M5 with R2 (70 units) across its source and gate, follower M6 in a small n-well on g5, NMOS cascode mirror, 1.8 pF compensation on M5's drain, start-up that acts while its capacitor holds the sense node low after the supply rises |
| sum_mirror | cells/sum_mirror.spice | NMOS copies of both loops, high-voltage cascode XM17 with its gate on the filtered 0.6 vdd tap, PMOS cascode mirror with 5.4 pF from its gate to vdd and two stacked high-voltage cascodes into R3, 5-level NMOS tap tree, trim buffers on a quiet level filtered in two RC stages |
| output_filter | cells/output_filter.spice | Rf of 0.2 Mohm and Cf of 20 pF, top plate on vref |
| brownout | cells/brownout.spice | Divider of 29 units with taps at 8/29 and 2/7 of vdd, selected by the output state; 1.9 pF deglitch at the comparator's input; PMOS-input comparator in its own well on the common source, tail copied from the PTAT unit; bias detector; reference-valid detector (a replica of the VTP stack) with its own deglitch; power-up hold timer; AND and output to vdd |

The top cell bravtr_bor joins the reference and the comparator as the following diagram shows.

    vdd ──┬──────────────────────────────┬──────────────────────────────────
          │                              │
    ┌─────┴──────────┐ vref     ┌────────┴─────────────────────────────────┐
    │ bravtr         ├─────────►│ brownout                                 │
    │ (drawn core)   │          │ divider ─► deglitch ─► comparator ─┐     │
    │                ├─────────►│ tap select ◄── bor_n               │     │
    └────────────────┘ptat_gate │ reference-valid detector, hold ─► AND ├──► bor_n
                       ptat_cas └──────────────────────────────────────────┘

The R3 ladder and tap tree in `cells/sum_mirror.spice` are typed by `cells/trim_ladder.py`, the R1 and R2 chains in `cells/ptat_source.spice` and `cells/vtp_source.spice` by `cells/unit_resistors.py`, and the divider and bias-detector chains in `cells/brownout.spice` by `cells/brownout_chains.py`; each rewrites its marked sections. Everything else in `cells/` is hand-written.

The core is drawn in three pieces from the kit's device generators, each by its own Magic script, placed side by side and wired by `layout/bravtr.tcl`, as the following table gives. The scripts share their drawing primitives (grid snap, rectangles, pads, wires, vias and generator placement) from `layout/draw.tcl`. `layout/bravtr.tcl` also places the pair-gate and summing-gate capacitors (XCP1 to XCP3, XCS1 to XCS3) above vtp_piece, with their bottom plates on the vdd risers.

| Piece | Script | Contents and matching |
|---|---|---|
| vtp_piece | layout/vtp_piece.tcl | M5, M6, the start-up, XCC; one common-centroid array of the W 8 um, L 17 um units of M7, M8 and M10 with their cascodes and dummies; R1 and R2 interdigitated in one row of the common unit with dummies, in an n-well on vdd with an n-tap ring |
| ptat_piece | layout/ptat_piece.tcl | PTAT pair in a 5 by 5 array, M2 in the centre, the eight M1 units around it and dummies outside, in wells on vdd; common-centroid rows of M3, M4, M9 and of their cascodes; M11 and M12 in an ABBA row; the cascode bias, the divider with its 0.3 and 0.6 vdd taps, and XCH1 on the 0.6 vdd tap |
| out_piece | layout/out_piece.tcl | R3 in one row of 31 units beside the 16 base segments, with dummies and a guard ring; the tap tree under its taps; the trim buffers in one n-well on the quiet level and the two stages of the quiet filter; Rf and the Cf array, shielded from vdd by vss |

## 2 Ports

The top cell bravtr has these ports.

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 3.0 to 5.5 V | Battery-side supply |
| vss | supply | 0 V | Ground and substrate |
| trim4 to trim0 | input | CMOS, vss to vdd | Trim code, unsigned, 10000 is untrimmed; must be driven |
| vref | output | 0.80 V | Filtered reference, about 1 Mohm source, at most 5 pF and no DC load |
| ptat_gate, ptat_cas | output | about 1.0 and 1.3 V | PTAT mirror gate and cascode gate, for the comparator's local copies; gates only |

The top cell bravtr_bor has these ports.

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 3.0 to 5.5 V | As for bravtr |
| trim4 to trim0 | input | CMOS, vss to vdd | As for bravtr. The code moves both thresholds with VREF, so the final code must be on the pins from power-up (fuses or straps sensed without bor_n) |
| vref | output | 0.80 V | As for bravtr; the comparator's gate is its only added load |
| bor_n | output | CMOS, vss to vdd | Low while the supply is too low or VREF is not yet valid, high when the supply is good; load 0.1 pF |

Each code step moves VREF by about 0.785 % of the range midpoint. Code 00000 gives about 0.875 and code 11111 about 1.117 times the untrimmed value.

## 3 Results

The table below is `build/signoff/bravtr/spec/table.md` of the CI run, `bash .ci/run` on a fresh clone on 2026-12-25 (`signoff run signoff/bravtr.toml`, signoff 1.6c, ended SIGNOFF PASS), with the source of each figure added to its status. Every transistor figure of the reference comes from the extracted core: the layout drawn by `layout/bravtr.tcl`, extracted by signoff with capacitances only and simulated in ngspice. The brown-out rows (bor_) come from the comparator's schematic, with estimated wire loads, beside that extracted core. The two model rows compare the real-number model with that extracted core.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Temperature coefficient, box method, -40 to 125 C, untrimmed, 3.6 V, typical | at most 150 | 96.33 | ppm/C | tt vdd=3.6 | 96.33 | 96.33 | met, extracted |
| Temperature coefficient, box method, -40 to 125 C, untrimmed, 3.6 V, every corner | at most 300 | 100.44 | ppm/C | fast_hot vdd=3.6 | 86.806 | 100.44 | met, extracted |
| Temperature coefficient, untrimmed, 3.6 V, typical (stretch) | at most 100 | 96.33 | ppm/C | tt vdd=3.6 | 96.33 | 96.33 | met (stretch), extracted |
| Temperature coefficient as tc_typ, with the kit's stated res_xhigh_po coefficients restored | at most 150 | 72.222 | ppm/C | tt vdd=3.6 | 72.222 | 72.222 | met, extracted |
| Temperature coefficient at trim codes 00000 and 11111, 3.6 V, typical | at most 150 | 96.766 | ppm/C | tt vdd=3.6 | 96.766 | 96.766 | met, extracted |
| VREF untrimmed (code 10000), 3.6 V, 27 C, typical | at least 0.784, at most 0.816 | 0.79862 | V | tt | 0.79862 | 0.79862 | met, extracted |
| VREF untrimmed (code 10000) within the trim reach, every corner | at least 0.704, at most 0.896 | 0.82029 | V | slow_cold | 0.78159 | 0.82029 | met, extracted |
| VREF untrimmed mismatch sigma over mean, typical, so that 4 sigma fits the 12 % trim reach | at most 0.03 | 0.016098 |  | tt, sigma/mean of 30 samples | 0.016098 | 0.016098 | met, extracted |
| VREF after trim, distance from 0.80 V, 3.6 V, 27 C, every corner and mismatch sample | at most 1 | 0.38538 | % | fast_hot temp=27 vdd=3.6 sample 5 | 0.0022002 | 0.38538 | met, extracted |
| Trim reach either side of the midpoint of codes 00000 and 11111 | at least 12 | 12.15 | % | fast_hot | 12.15 | 12.159 | met, extracted |
| Largest VREF step between adjacent trim codes, over the range midpoint | at most 0.8 | 0.78452 | % | tt | 0.78398 | 0.78452 | met, extracted |
| Smallest VREF step between adjacent trim codes, so every code raises VREF | at least 0.1 | 0.78367 | % | fast_hot | 0.78367 | 0.7844 | met, extracted |
| Line regulation, DC, 3.0 to 5.5 V | at most 0.5 | 0.032419 | %/V | fast_hot temp=125 | 0.020179 | 0.032419 | met, extracted |
| Ripple rejection at 1 MHz, AC sweep, output filter included | at least 40 | 66.844 | dB | slow_cold | 66.844 | 68.013 | met, extracted |
| Ripple rejection at 1 MHz, 100 mV sine on VDD through 1 ohm | at least 40 | 66.904 | dB | slow_cold | 66.904 | 68.396 | met, extracted |
| Ripple rejection at 10 MHz, AC sweep (stretch) | at least 50 | 75.602 | dB | fast_hot | 75.602 | 80.522 | met (stretch), extracted |
| Supply current after start-up, 3.6 V, 27 C, typical; below 2 uA both loops are off | at least 2, at most 16 | 9.5389 | uA | tt | 9.5389 | 9.5389 | met, extracted |
| VREF within 1 % of its final value after VDD ramps 0 to 3.0 V in 10 us | at most 300 | 224.85 | us | slow_cold vdd=3.0 | 134.7 | 224.85 | met, extracted |
| PTAT loop out of its zero-current state after the ramp (voltage across R1) | at least 20 | 63.403 | mV | slow_cold vdd=3.0 | 63.403 | 96.456 | met, extracted |
| VTP loop out of its zero-current state after the ramp (voltage across R2) | at least 0.5 | 0.63721 | V | fast_hot vdd=3.0 | 0.63721 | 1.0706 | met, extracted |
| Model against transistors, VREF from -40 to 125 C, 3.6 V, untrimmed, every corner | at most 0.5 | 0.0517 | % | fast_hot vdd=3.6 | 0.041 | 0.0517 | met, model against extracted |
| Temperature coefficient from the model on a 1 C grid, 3.6 V, untrimmed, typical | at most 150 | 95.055 | ppm/C | tt vdd=3.6 | 95.055 | 95.055 | met, model |
| Phase margin of the M5-M6 loop, broken at M6's gate with the mirror path, every corner | at least 45 | 62.17 | deg | slow_cold | 62.17 | 63.77 | met, extracted |
| Temperature coefficient with the kit's combined-library res_xhigh_po coefficients restored, 3.6 V, every corner | at most 300 | 80.774 | ppm/C | slow_cold vdd=3.6 | 69.618 | 80.774 | met, extracted |
| Temperature coefficient with the kit's reference-library res_xhigh_po coefficient restored, 3.6 V, typical | at most 150 | 36.179 | ppm/C | tt vdd=3.6 | 36.179 | 36.179 | met, extracted |
| Temperature coefficient, combined-library resistor coefficients restored, typical (stretch) | at most 100 | 72.222 | ppm/C | tt vdd=3.6 | 72.222 | 72.222 | met (stretch), extracted |
| Temperature coefficient, reference-library resistor coefficient restored, typical (stretch) | at most 100 | 36.179 | ppm/C | tt vdd=3.6 | 36.179 | 36.179 | met (stretch), extracted |
| Worst ripple rejection from 1 Hz to 100 MHz, AC sweep, codes 00000, 10000 and 11111, every corner | at least 40 | 51.475 | dB | slow_cold code=31 | 51.475 | 54.954 | met, extracted |
| Worst ripple rejection from 1 Hz to 100 MHz, AC sweep, codes 00000, 10000 and 11111, every corner, design target | at least 50 | 51.475 | dB | slow_cold code=31 | 51.475 | 54.954 | met, extracted |
| VREF mean shift under 200 mV of 1 MHz square ripple with 10 ns edges on VDD, every corner | at most 0.1 | 0.051342 | % | slow_cold | 0.032693 | 0.051342 | met, extracted |
| Largest VREF slope between supply points 0.1 V apart, 3.0 to 5.5 V, every corner and temperature | at most 0.5 | 0.12477 | %/V | fast_hot temp=125 | 0.037818 | 0.12477 | met, extracted |
| VREF deviation from its value before a 1 V supply step in 1 us and the step back, every corner | at most 1 | 0.27729 | % | fast_hot | 0.22412 | 0.27729 | met, extracted |
| VREF at code 11111 over 0.80 V, 3.6 V, 27 C, every corner | at least 0.99 | 1.096 |  | fast_hot temp=27 vdd=3.6 | 1.096 | 1.135 | met, extracted |
| VREF at code 00000 over 0.80 V, 3.6 V, 27 C, every corner | at most 1.01 | 0.88891 |  | slow_cold temp=27 vdd=3.6 | 0.85829 | 0.88891 | met, extracted |
| Falling brown-out threshold at the trimmed code, times 0.800 V over VREF at the trip, every corner | at least 2.758, at most 2.842 | 2.7882 | V | fast_hot vdd=3.6 | 2.7882 | 2.7934 | met, schematic comparator on the extracted core |
| Falling brown-out threshold as bor_fall, 30 mismatch samples, typical | at least 2.758, at most 2.842 | 2.775 | V | tt vdd=3.6 sample 19 | 2.775 | 2.8188 | met, schematic comparator on the extracted core |
| Rising brown-out threshold at the trimmed code, times 0.800 V over VREF at the trip, every corner | at least 2.8565, at most 2.9435 | 2.9139 | V | slow_cold vdd=3.6 | 2.9016 | 2.9139 | met, schematic comparator on the extracted core |
| Rising brown-out threshold as bor_rise, 30 mismatch samples, typical | at least 2.8565, at most 2.9435 | 2.9387 | V | tt vdd=3.6 sample 23 | 2.8926 | 2.9387 | met, schematic comparator on the extracted core |
| Rising less falling brown-out threshold, both scaled to 0.800 V, every corner | at least 70, at most 130 | 120.52 | mV | slow_cold vdd=3.6 | 113.41 | 120.52 | met, schematic comparator on the extracted core |
| Falling brown-out threshold at code 10000, supply at the trip, typical | at least 2.744, at most 2.856 | 2.7855 | V | tt search=0 vdd=3.6 | 2.7855 | 2.7855 | met, schematic comparator on the extracted core |
| bor_n high over the last 100 us at 3.0 V with 200 mV of 1 MHz square ripple from power-up, trimmed code, every corner | at least 1 | 1 |  | tt vdd=3.0 | 1 | 1 | met, schematic comparator on the extracted core |
| Delay from vdd crossing 2.6 V to bor_n falling, supply stepped 3.3 to 2.6 V in 1 us, every corner | at most 20 | 7.2637 | us | fast_hot vdd=3.3 | 6.722 | 7.2637 | met, schematic comparator on the extracted core |
| Edges of bor_n for a 1 us dip from 3.3 to 2.6 V and for 200 mV of 1 MHz square ripple at 3.0 V, trimmed code, every corner | at most 0 | 0 |  | tt vdd=3.3 | 0 | 0 | met, schematic comparator on the extracted core |
| Largest bor_n over vdd between 1.2 V and the lowest falling threshold, 3.6 to 1.0 to 3.6 V at 1 V/ms, every corner | at most 0.2 | 0.00024048 |  | fast_hot vdd=3.6 | 0.00013579 | 0.00024048 | met, schematic comparator on the extracted core |
| bor_n high again within 500 us of vdd returning to 3.0 V from 1.5 V, with VREF within 2 %, trimmed code, every corner | at least 1 | 1 |  | tt vdd=3.6 | 1 | 1 | met, schematic comparator on the extracted core |
| Release of bor_n after vdd ramps 0 to 3.6 V in 10 us, every corner | at most 500 | 403.59 | us | slow_cold vdd=3.6 | 138.86 | 403.59 | met, schematic comparator on the extracted core |
| VREF's distance from its final value at the release of bor_n after a 10 us ramp to 3.6 V, every corner | at most 2 | 0.58776 | % | fast_hot vdd=3.6 | 0.0007671 | 0.58776 | met, schematic comparator on the extracted core |
| VREF's distance from its final value where the reference-valid detector releases, vdd rising at 0.5 V/ms, every corner | at most 2 | 0.60158 | % | fast_hot vdd=3.6 | 0.039052 | 0.60158 | met, schematic comparator on the extracted core |
| Supply current of the brown-out comparator, bravtr_bor less a bare core on the same supply, 3.6 V, typical | at most 1.5 | 1.0994 | uA | tt vdd=3.6 | 1.0994 | 1.0994 | met, schematic comparator on the extracted core |
| Largest VREF difference between bravtr_bor and a bare core on the same supply, through a 3.3 to 2.6 V step in 1 us, every corner | at most 1 | 0.25043 | mV | fast_hot vdd=3.3 | 0.21718 | 0.25043 | met, schematic comparator on the extracted core |

The goals of the same run, which add 4 sigma of mismatch to the end codes, read trim_cover_low = 1.0254 (at least 0.99) and trim_cover_high = 0.94615 (at most 1.01).

ngspice applies no temperature coefficient to the kit's res_xhigh_po body, while the kit states it twice: -2.47e-3 per C in its combined library and -1.47e-3 per C in its reference library. Silicon lies between the two, so the design is centred between them (72.2 and 36.2 ppm/C at tt), and the figure on ngspice's coefficient-free resistor is 96.3 ppm/C (tc_typ).

The rows psrr_band_50 and ripple_square hold the reference beside a switching buck controller: with the brown-out comparator attached the worst rejection from 1 Hz to 100 MHz is 51.5 dB (slow_cold code=31), and 200 mV of 1 MHz square ripple with 10 ns edges moves VREF's mean by at most 0.051 % (slow_cold). The records made outside CI for the same repairs are in doc/design_review.rst, section 5.

The core measures 860 um by 209 um, 0.181 mm2 (signoff's figure bravtr.area_um2 = 180580 um2 in the CI run of signoff/bravtr_core.toml). The picture `doc/layout.png` is drawn by `doc/layout_png.py` from the built GDS and names the three pieces.

## 4 Verification

`signoff` is the project's sign-off tool and must be on PATH, with ngspice and the sky130A kit under `$PDK_ROOT`. `signoff run signoff/bravtr.toml` runs every bench at tt, slow_cold and fast_hot on the extracted core, with 30 mismatch samples where a row asks for them, and prints its verdict on the last line. `signoff run signoff/bravtr_core.toml` checks the drawn core alone: DRC with the kit's KLayout deck and Magic's full rules, LVS with Magic and netgen, and the row vref_core. Only a last line of SIGNOFF PASS is signed off. `signoff/pending` lists the item transient_runaway, a limitation of the kit's models under which no check fails (doc/failures.rst, note 5), the item bravtr_core:spec:vref_core, whose bench now carries the comparator, which has no layout yet (met on the schematic; DRC, LVS and the layout fault passed in the same run of signoff/bravtr_core.toml), and the item comparator_dc_benches: the reference's DC benches run without the brown-out block, because their operating points with it attached did not converge reliably at slow_cold and fast_hot (note 35).

The benches are plain ngspice decks in `benches/` (tc, vref, trim, line, psrr, ripple, ripple_square, line_step, startup, idd) and four command benches in Python (tc_rtc, loop, model, headroom). Each loads vref with 5 pF, feeds vdd through 1 ohm and the trim pins through 1 kohm, and prints no figure unless VREF and the voltages across R1 and R2 are in their operating windows. The transient and AC decks (vref, idd, startup, line_step, ripple, ripple_square, psrr, transfer) include `benches/comparator.spice`, which attaches the brown-out block to vref and the PTAT bias as bravtr_bor wires it, with 0.1 pF on bor_n. vref, idd, startup and line_step power up from 0 V; ripple and ripple_square start from the operating point, seeded by the nodesets that `benches/nodeset.py` writes, and ripple_square checks that VREF is settled before its ripple. The start-up fault in `tests/faults/` changes both the schematic and the layout script, is entered twice in `signoff/bravtr.toml` and is caught by startup_vtp and idd; the layout fault, one unit of the VTP mirror without its drain strap, is entered in `signoff/bravtr_core.toml` and caught by lvs. The transient benches repeat a run on a finer grid only when VREF, src1, g5, the tap or the ladder top leaves the rails by more than 0.5 V, which the kit's models can cause (doc/failures.rst, note 5), and print how many runs they repeated. The model bench takes the model's parameters from block runs of the schematic cells at the corner in force, fits the supply transfer of the extracted core, runs `model/bravtr_model.sv` in Icarus on a 1 C grid and the extracted core on the same grid, and prints the rows model_agree and model_tc; the model fault types R1 at half its length in the schematic and is caught by model_tc (754.5 ppm/C with the fault in a run on a patched copy, `signoff sim signoff/bravtr.toml model --corner tt`). The project row vtp_loop_pm holds the phase margin of the M5-M6 loop at 45 degrees or more at every corner. The project rows trim_top and trim_bottom and two goals hold the trim coverage: a part 4 sigma low or high at any corner must still reach within 1 % of 0.80 V at an end code.

The brown-out comparator's rows are project rows of `signoff/bravtr.toml`, each from a plain deck (`benches/bor_*.sp`) on the extracted core with the block attached by `benches/comparator.spice` as bravtr_bor wires it, so that signoff maps the core's inner nets and their nodesets onto the extracted core; a test checks that the two wirings agree. bor_ramp gives both thresholds and the hysteresis from one ramp that is slow only within 3 % of each threshold; the others are bor_release, bor_dip, bor_step (response, VREF kick against a bare core in the same deck, and the block's current), bor_low, bor_recover, bor_powerup and bor_valid. Where a row needs the trimmed code, the deck solves the operating point at code 10000 and takes the code nearest 0.800 V from that VREF and the ladder's ratio (`benches/bor_start.spice`). bor_release, bor_powerup and bor_valid then power up from 0 V with the code on the pins; the others start from the operating point, bor_n released, and hold the supply for 60 us before their disturbance. Every deck prints no figure unless the reference is live and bor_n was high before a disturbance whose effect it counts, and repeats its run once on a finer grid where VREF, src1, g5, the tap or the ladder top of the core, or a resistor chain of the block, left the rails, giving no figure if it leaves them again (`benches/bor_run.spice`); a deck that starts from the operating point gives no figure unless VREF moves by at most 0.005 % over the 40 us before its disturbance. The planted fault `tests/faults/bor_valid_left_out.patch` leaves the reference-valid detector out of the block's output logic and is caught by bor_low.

On a fresh machine, two commands are used:

| Command | Action |
|---|---|
| `make` | Builds the layout, runs every bench at the typical corner on the extracted core in one parallel `signoff sim` call (`JOBS` runs at once, all cores by default, without the mismatch rows) and prints a table of the figures |
| `make check` | Runs the project's tests and the model's Icarus testbench, builds the layout, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |

`bash .ci/run` installs what the checks need and calls `make check`; on this machine `bash .ci/run` took 15 min 39 s in the run above, on a fresh clone with 8 cores (`make check` 939 s; bravtr SIGNOFF PASS, bravtr_core SIGNOFF OPEN on the pending row vref_core) 17 min 11 s in a repeat after a change of file layout only (`make check` 1030 s), and 19 min 58 s on the final commit, whose brown-out decks gained two checks (`make check` 1198 s; benches that the change did not touch ran about 1.4 times as long as in the first run, line 867 s against 463 s, so the machine was slower), each with the same verdicts; and `make` took 5 min 29 s on another fresh clone, where its longest run, bor_release, sets the time. `make model` runs the model's self-checking testbench alone, and `make datasheet` draws the datasheet's plots from the sign-off run that `make check` leaves in `build/signoff/bravtr`; it needs matplotlib (`python3 -m pip install matplotlib`), which CI does not install. Records outside CI are `make kit` (kit bench, doc/kit.rst), `make headroom` (VDS less VDSAT of every analog MOS at slow_cold, 3.0 V, schematic), `make isub` (substrate current of the output cascodes at 5.5 V, schematic), `make crossings` (start-up at the process and resistor crossings, extracted), `make square` (square ripple at 300 kHz and 3 MHz, extracted), `make steps` (2.5 V supply steps in 100 ns, extracted), `make transfer` (supply transfer to the tap, and the 1 Hz rejection at fast_hot at 4.0 and 5.5 V, extracted), `make bor_slow` (bor_low's deep ramp at 0.1 V/ms at the three corners, the comparator as a schematic on the extracted core), and `make nodeset`, which rewrites `benches/nodeset.spice`, `benches/nodeset_comparator.spice` and `benches/nodeset_bare.spice` after a change to the cells. Their latest results are in doc/design_review.rst.

The state of each view is given in this table.

| View | State | Checked by |
|---|---|---|
| Schematic | four blocks of the reference and the brown-out block, hand-written SPICE | `signoff sim signoff/bravtr.toml BENCH --corner tt --schematic` |
| Layout | three pieces placed and wired by `layout/bravtr.tcl` | `make layout` |
| DRC | clean in the KLayout deck and Magic's full rules | `signoff run signoff/bravtr_core.toml` |
| LVS | match | `signoff run signoff/bravtr_core.toml` |
| Extracted simulation | every row met, the brown-out block as a schematic beside the extracted core | `signoff run signoff/bravtr.toml` |
| Model | real-number SystemVerilog, within 0.052 % of the extracted core at every corner | `make model` and `signoff run signoff/bravtr.toml` (model bench) |

## 5 Documents

| File | Content |
|---|---|
| doc/datasheet.md | Datasheet, with the plots `doc/*.png` drawn by `doc/datasheet_plots.py` |
| doc/kit.rst | Kit bench figures and the weights a and b |
| doc/design_review.rst | Review findings, their fixes and the runs that cover them |
| doc/failures.rst | Design failures met while building, with cause and fix |
| doc/layout.png | The drawn core, from `doc/layout_png.py` |
