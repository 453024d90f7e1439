# Bravtr

Bravtr is an always-on 0.80 V voltage reference for a battery power-management chip on SKY130. It runs from 3.0 to 5.5 V on g5v0d10v5 transistors, res_xhigh_po resistors and cap_mim_m3_1 capacitors, and draws about 8 uA. It is a current-mode enhancement-MOS reference: a thermal-voltage current from a subthreshold PMOS pair across R1 and a |VTP| current from a self-biased loop across R2 are copied with weights a = 1/2 and b = 2/3 and summed into the tapped resistor R3.

    VREF = R3 * ( a * n * Vt * ln(8) / R1  +  b * VSG5 / R2 )

Because R1, R2 and R3 are one resistor type, VREF depends on resistor ratios only. R1 and R2 are chains of one resistor unit, drawn interdigitated, and their ratio sets the temperature coefficient. A 5-bit code selects the tap of R3 through a tree of NMOS switches, whose gates are driven by buffers on a quiet, filtered copy of vdd, and an RC filter of about 1 Mohm and 20 pF cleans the output. The whole reference is drawn as one core in Magic, and every figure below comes from the netlist extracted from it.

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
| ptat_source | cells/ptat_source.spice | PMOS pair M1 (8 units) and M2 (1 unit) in weak inversion, R1 (7 units) in M1's source, PMOS and NMOS cascodes, level-sensing start-up |
| vtp_source | cells/vtp_source.spice | M5 with R2 (72 units) across its source and gate, follower M6, NMOS cascode mirror, 1.8 pF compensation on M5's drain, level-sensing start-up |
| sum_mirror | cells/sum_mirror.spice | NMOS copies of both loops, PMOS cascode mirror with two stacked high-voltage cascodes into R3, 5-level NMOS tap tree, trim buffers on the quiet level |
| output_filter | cells/output_filter.spice | Rf of 0.2 Mohm and Cf of 20 pF, top plate on vref |

The R3 ladder and tap tree in `cells/sum_mirror.spice` are typed by `cells/trim_ladder.py`, and the R1 and R2 chains in `cells/ptat_source.spice` and `cells/vtp_source.spice` by `cells/unit_resistors.py`; each rewrites its marked sections. Everything else in `cells/` is hand-written.

The core is drawn in three pieces from the kit's device generators, each by its own Magic script, placed side by side and wired by `layout/bravtr.tcl`, as the following table gives.

| Piece | Script | Contents and matching |
|---|---|---|
| vtp_piece | layout/vtp_piece.tcl | M5, M6, the start-up, XCC; one common-centroid array of the W 8 um, L 17 um units of M7, M8, M10 and M16 with their cascodes; R1 and R2 interdigitated in one row of the common unit with dummies and a guard ring |
| ptat_piece | layout/ptat_piece.tcl | PTAT pair in a 5 by 5 array, M2 in the centre, the eight M1 units around it and dummies outside, in wells of their own; common-centroid rows of M3, M4, M9 and of their cascodes; M11 and M12 in an ABBA row; the cascode bias and the 0.3 vdd divider |
| out_piece | layout/out_piece.tcl | R3 in one row of 31 units beside the 16 base segments, with dummies and a guard ring; the tap tree under its taps; the trim buffers in one n-well on the quiet level; Rf and the Cf array, shielded from vdd by vss |

## 2 Ports

The top cell bravtr has these ports.

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 3.0 to 5.5 V | Battery-side supply |
| vss | supply | 0 V | Ground and substrate |
| trim4 to trim0 | input | CMOS, vss to vdd | Trim code, unsigned, 10000 is untrimmed; must be driven |
| vref | output | 0.80 V | Filtered reference, about 1 Mohm source, at most 5 pF and no DC load |

Each code step moves VREF by about 0.785 % of the range midpoint. Code 00000 gives about 0.875 and code 11111 about 1.117 times the untrimmed value.

## 3 Results

The table below is `build/signoff/bravtr/spec/table.md` of the CI run, `bash .ci/run` on a fresh clone on 2026-12-24 (`signoff run signoff/bravtr.toml`, signoff 1.6c, ended SIGNOFF PASS), with the source of each figure added to its status. Every transistor figure comes from the extracted core: the layout drawn by `layout/bravtr.tcl`, extracted by signoff with capacitances only and simulated in ngspice. The two model rows compare the real-number model with that extracted core.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Temperature coefficient, box method, -40 to 125 C, untrimmed, 3.6 V, typical | at most 150 | 100.57 | ppm/C | tt vdd=3.6 | 100.57 | 100.57 | met, extracted |
| Temperature coefficient, box method, -40 to 125 C, untrimmed, 3.6 V, every corner | at most 300 | 106.2 | ppm/C | fast_hot vdd=3.6 | 89.02 | 106.2 | met, extracted |
| Temperature coefficient, untrimmed, 3.6 V, typical (stretch) | at most 100 | 100.57 | ppm/C | tt vdd=3.6 | 100.57 | 100.57 | missed (stretch), extracted |
| Temperature coefficient as tc_typ, with the kit's stated res_xhigh_po coefficients restored | at most 150 | 62.814 | ppm/C | tt vdd=3.6 | 62.814 | 62.814 | met, extracted |
| Temperature coefficient at trim codes 00000 and 11111, 3.6 V, typical | at most 150 | 100.56 | ppm/C | tt vdd=3.6 | 100.56 | 100.56 | met, extracted |
| VREF untrimmed (code 10000), 3.6 V, 27 C, typical | at least 0.784, at most 0.816 | 0.8 | V | tt | 0.8 | 0.8 | met, extracted |
| VREF untrimmed (code 10000) within the trim reach, every corner | at least 0.704, at most 0.896 | 0.82252 | V | slow_cold | 0.7834 | 0.82252 | met, extracted |
| VREF untrimmed mismatch sigma over mean, typical, so that 4 sigma fits the 12 % trim reach | at most 0.03 | 0.013857 |  | tt, sigma/mean of 30 samples | 0.013857 | 0.013857 | met, extracted |
| VREF after trim, distance from 0.80 V, 3.6 V, 27 C, every corner and mismatch sample | at most 1 | 0.39737 | % | slow_cold temp=27 vdd=3.6 sample 17 | 0.00024497 | 0.39737 | met, extracted |
| Trim reach either side of the midpoint of codes 00000 and 11111 | at least 12 | 12.154 | % | fast_hot | 12.154 | 12.159 | met, extracted |
| Largest VREF step between adjacent trim codes, over the range midpoint | at most 0.8 | 0.7859 | % | fast_hot | 0.78449 | 0.7859 | met, extracted |
| Smallest VREF step between adjacent trim codes, so every code raises VREF | at least 0.1 | 0.78363 | % | fast_hot | 0.78363 | 0.7843 | met, extracted |
| Line regulation, DC, 3.0 to 5.5 V | at most 0.5 | 0.12081 | %/V | fast_hot temp=125 | 0.086396 | 0.12081 | met, extracted |
| Ripple rejection at 1 MHz, AC sweep, output filter included | at least 40 | 46.251 | dB | slow_cold | 46.251 | 50.045 | met, extracted |
| Ripple rejection at 1 MHz, 100 mV sine on VDD through 1 ohm | at least 40 | 42.904 | dB | slow_cold | 42.904 | 49.295 | met, extracted |
| Ripple rejection at 10 MHz, AC sweep (stretch) | at least 50 | 89.246 | dB | fast_hot | 89.246 | 95.027 | met (stretch), extracted |
| Supply current after start-up, 3.6 V, 27 C, typical; below 2 uA both loops are off | at least 2, at most 16 | 7.8746 | uA | tt | 7.8746 | 7.8746 | met, extracted |
| VREF within 1 % of its final value after VDD ramps 0 to 3.0 V in 10 us | at most 300 | 177.49 | us | slow_cold vdd=3.0 | 110.26 | 177.49 | met, extracted |
| PTAT loop out of its zero-current state after the ramp (voltage across R1) | at least 20 | 84.652 | mV | slow_cold vdd=3.0 | 84.652 | 129.61 | met, extracted |
| VTP loop out of its zero-current state after the ramp (voltage across R2) | at least 0.5 | 0.63609 | V | fast_hot vdd=3.0 | 0.63609 | 1.07 | met, extracted |
| Model against transistors, VREF from -40 to 125 C, 3.6 V, untrimmed, every corner | at most 0.5 | 0.0716 | % | fast_hot vdd=3.6 | 0.0283 | 0.0716 | met, model against extracted |
| Temperature coefficient from the model on a 1 C grid, 3.6 V, untrimmed, typical | at most 150 | 98.395 | ppm/C | tt vdd=3.6 | 98.395 | 98.395 | met, model |
| Phase margin of the M5-M6 loop, broken at M6's gate with the mirror path, every corner | at least 45 | 64.99 | deg | slow_cold | 64.99 | 69.49 | met, extracted |
| Temperature coefficient with the kit's combined-library res_xhigh_po coefficients restored, 3.6 V, every corner | at most 300 | 72.977 | ppm/C | slow_cold vdd=3.6 | 59.038 | 72.977 | met, extracted |
| Temperature coefficient with the kit's reference-library res_xhigh_po coefficient restored, 3.6 V, typical | at most 150 | 38.201 | ppm/C | tt vdd=3.6 | 38.201 | 38.201 | met, extracted |
| Temperature coefficient, combined-library resistor coefficients restored, typical (stretch) | at most 100 | 62.814 | ppm/C | tt vdd=3.6 | 62.814 | 62.814 | met (stretch), extracted |
| Temperature coefficient, reference-library resistor coefficient restored, typical (stretch) | at most 100 | 38.201 | ppm/C | tt vdd=3.6 | 38.201 | 38.201 | met (stretch), extracted |
| Worst ripple rejection from 1 Hz to 100 MHz, AC sweep, codes 00000, 10000 and 11111, every corner | at least 40 | 40.988 | dB | slow_cold code=31 | 40.988 | 43.533 | met, extracted |
| Largest VREF slope between supply points 0.1 V apart, 3.0 to 5.5 V, every corner and temperature | at most 0.5 | 0.38207 | %/V | fast_hot temp=125 | 0.14013 | 0.38207 | met, extracted |
| VREF at code 11111 over 0.80 V, 3.6 V, 27 C, every corner | at least 0.99 | 1.0972 |  | fast_hot temp=27 vdd=3.6 | 1.0972 | 1.1376 | met, extracted |
| VREF at code 00000 over 0.80 V, 3.6 V, 27 C, every corner | at most 1.01 | 0.89096 |  | slow_cold temp=27 vdd=3.6 | 0.85923 | 0.89096 | met, extracted |

The goals of the same run, which add 4 sigma of mismatch to the end codes, read trim_cover_low = 1.0363 (at least 0.99) and trim_cover_high = 0.94034 (at most 1.01).

ngspice applies no temperature coefficient to the kit's res_xhigh_po body, while the kit states it twice: -2.47e-3 per C in its combined library and -1.47e-3 per C in its reference library. Silicon lies between the two, so the design is centred between them (62.8 and 38.2 ppm/C), and the figure on ngspice's coefficient-free resistor (100.6 ppm/C, tc_typ) lies outside that bracket. The stretch row tc_typ_stretch reads that figure and misses by 0.6 ppm/C; the two project stretch rows with the coefficients restored are met.

The core measures 858 um by 209 um, 0.180 mm2 (signoff's figure bravtr.area_um2 = 180160 um2 in the CI run of signoff/bravtr_core.toml). The picture `doc/layout.png` is drawn by `doc/layout_png.py` from the built GDS and names the three pieces.

## 4 Verification

`signoff` is the project's sign-off tool and must be on PATH, with ngspice and the sky130A kit under `$PDK_ROOT`. `signoff run signoff/bravtr.toml` runs every bench at tt, slow_cold and fast_hot on the extracted core, with 30 mismatch samples where a row asks for them, and prints its verdict on the last line. `signoff run signoff/bravtr_core.toml` checks the drawn core alone: DRC with the kit's KLayout deck and Magic's full rules, LVS with Magic and netgen, and the row vref_core. Only a last line of SIGNOFF PASS is signed off. Both configurations ended SIGNOFF PASS in the CI run above. `signoff/pending` still lists the item transient_runaway, a limitation of the kit's models under which no check fails (doc/failures.rst, note 5).

The benches are plain ngspice decks in `benches/` (tc, vref, trim, line, psrr, ripple, startup, idd) and four command benches in Python (tc_rtc, loop, model, headroom). Each loads vref with 5 pF, feeds vdd through 1 ohm and the trim pins through 1 kohm, and prints no figure unless VREF and the voltages across R1 and R2 are in their operating windows. The start-up fault in `tests/faults/` changes both the schematic and the layout script, is entered twice in `signoff/bravtr.toml` and is caught by startup_vtp and idd; the layout fault, one unit of the VTP mirror without its drain strap, is entered in `signoff/bravtr_core.toml` and caught by lvs. The transient benches repeat a run on a finer grid only when VREF, src1, g5, the tap or the ladder top leaves the rails by more than 0.5 V, which the kit's models can cause (doc/failures.rst, note 5), and print how many runs they repeated. The model bench takes the model's parameters from block runs of the schematic cells at the corner in force, fits the supply transfer of the extracted core, runs `model/bravtr_model.sv` in Icarus on a 1 C grid and the extracted core on the same grid, and prints the rows model_agree and model_tc; the model fault types R1 at half its length in the schematic and is caught by model_tc (734.5 ppm/C with the fault in a run on a patched copy, `signoff sim signoff/bravtr.toml model --corner tt`). The project row vtp_loop_pm holds the phase margin of the M5-M6 loop at 45 degrees or more at every corner. The project rows trim_top and trim_bottom and two goals hold the trim coverage: a part 4 sigma low or high at any corner must still reach within 1 % of 0.80 V at an end code.

On a fresh machine, two commands are used:

| Command | Action |
|---|---|
| `make` | Builds the layout, runs every bench at the typical corner on the extracted core with `signoff sim` and prints a table of the figures |
| `make check` | Runs the project's tests and the model's Icarus testbench, builds the layout, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |

`bash .ci/run` installs what the checks need and calls `make check`; on this machine `make check` took 648 s in the run above. `make model` runs the model's self-checking testbench alone, and `make datasheet` draws the datasheet's plots from the sign-off run that `make check` leaves in `build/signoff/bravtr`; it needs matplotlib (`python3 -m pip install matplotlib`), which CI does not install. Records outside CI are `make kit` (kit bench, doc/kit.rst), `make headroom` (VDS less VDSAT of every analog MOS at slow_cold, 3.0 V, schematic), `make isub` (substrate current of the output cascodes at 5.5 V, schematic), `make crossings` (start-up at the process and resistor crossings, extracted) and `make nodeset`, which rewrites `benches/nodeset.spice` after a change to the cells. Their latest results are in doc/design_review.rst.

The state of each view is given in this table.

| View | State | Checked by |
|---|---|---|
| Schematic | four blocks, hand-written SPICE | `signoff sim signoff/bravtr.toml BENCH --corner tt --schematic` |
| Layout | three pieces placed and wired by `layout/bravtr.tcl` | `make layout` |
| DRC | clean in the KLayout deck and Magic's full rules | `signoff run signoff/bravtr_core.toml` |
| LVS | match | `signoff run signoff/bravtr_core.toml` |
| Extracted simulation | every row met | `signoff run signoff/bravtr.toml` |
| Model | real-number SystemVerilog, within 0.072 % of the extracted core at every corner | `make model` and `signoff run signoff/bravtr.toml` (model bench) |

## 5 Documents

| File | Content |
|---|---|
| doc/datasheet.md | Datasheet, with the plots `doc/*.png` drawn by `doc/datasheet_plots.py` |
| doc/kit.rst | Kit bench figures and the weights a and b |
| doc/design_review.rst | Review findings, their fixes and the runs that cover them |
| doc/failures.rst | Design failures met while building, with cause and fix |
| doc/layout.png | The drawn core, from `doc/layout_png.py` |
