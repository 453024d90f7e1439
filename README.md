# Bravtr

Bravtr is an always-on 0.80 V voltage reference for a battery power-management chip on SKY130. It runs from 3.0 to 5.5 V on g5v0d10v5 transistors, res_xhigh_po resistors and cap_mim_m3_1 capacitors, and draws about 7 uA. It is a current-mode enhancement-MOS reference: a thermal-voltage current from a subthreshold PMOS pair across R1 and a |VTP| current from a self-biased loop across R2 are copied with weights a = 1/2 and b = 2/3 and summed into the tapped resistor R3.

    VREF = R3 * ( a * n * Vt * ln(8) / R1  +  b * VSG5 / R2 )

Because R1, R2 and R3 are one resistor type, VREF depends on resistor ratios only. A 5-bit code selects the tap of R3, and an RC filter of about 1 Mohm and 20 pF cleans the output.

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
| ptat_source | cells/ptat_source.spice | PMOS pair M1 (8 units) and M2 (1 unit) in weak inversion, R1 in M1's source, PMOS and NMOS cascodes, level-sensing start-up |
| vtp_source | cells/vtp_source.spice | M5 with R2 across its source and gate, follower M6, NMOS cascode mirror, 1.8 pF compensation on M5's drain, level-sensing start-up |
| sum_mirror | cells/sum_mirror.spice | NMOS copies of both loops, PMOS cascode mirror into R3, 5-level NMOS tap tree with its inverters |
| output_filter | cells/output_filter.spice | Rf of 0.2 Mohm and Cf of 20 pF, top plate on vref |

The R3 ladder and tap tree in `cells/sum_mirror.spice` are typed by `cells/trim_ladder.py`, which rewrites the marked section. Everything else in `cells/` is hand-written.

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

The table below is `build/signoff/bravtr/spec/table.md` of the CI run of `bash .ci/run` on a fresh clone made on 2026-12-23 (`signoff run signoff/bravtr.toml`, signoff 1.6c). Every figure comes from the schematic (the four blocks simulated from their SPICE netlists with junction areas and estimated wire loads; nothing is drawn or extracted yet). The model rows are not measured because the model does not exist yet.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Temperature coefficient, box method, -40 to 125 C, untrimmed, 3.6 V, typical | at most 150 | 30.926 | ppm/C | tt vdd=3.6 | 30.926 | 30.926 | met on the schematic |
| Temperature coefficient, box method, -40 to 125 C, untrimmed, 3.6 V, every corner | at most 300 | 33.032 | ppm/C | fast_hot vdd=3.6 | 29.641 | 33.032 | met on the schematic |
| Temperature coefficient, untrimmed, 3.6 V, typical (stretch) | at most 100 | 30.926 | ppm/C | tt vdd=3.6 | 30.926 | 30.926 | met on the schematic (stretch) |
| Temperature coefficient as tc_typ, with the kit's stated res_xhigh_po coefficients restored | at most 150 | 144.67 | ppm/C | tt vdd=3.6 | 144.67 | 144.67 | met on the schematic |
| Temperature coefficient at trim codes 00000 and 11111, 3.6 V, typical | at most 150 | 31.065 | ppm/C | tt vdd=3.6 | 31.065 | 31.065 | met on the schematic |
| VREF untrimmed (code 10000), 3.6 V, 27 C, typical | at least 0.784, at most 0.816 | 0.79936 | V | tt | 0.79936 | 0.79936 | met on the schematic |
| VREF untrimmed (code 10000) within the trim reach, every corner | at least 0.704, at most 0.896 | 0.81612 | V | slow_cold | 0.79204 | 0.81612 | met on the schematic |
| VREF untrimmed mismatch sigma over mean, typical, so that 4 sigma fits the 12 % trim reach | at most 0.03 | 0.015218 |  | tt, sigma/mean of 30 samples | 0.015218 | 0.015218 | met on the schematic |
| VREF after trim, distance from 0.80 V, 3.6 V, 27 C, every corner and mismatch sample | at most 1 | 0.3952 | % | slow_cold temp=27 vdd=3.6 sample 14 | 0.0012733 | 0.3952 | met on the schematic |
| Trim reach either side of the midpoint of codes 00000 and 11111 | at least 12 | 12.157 | % | fast_hot | 12.157 | 12.161 | met on the schematic |
| Largest VREF step between adjacent trim codes, over the range midpoint | at most 0.8 | 0.78612 | % | fast_hot | 0.78468 | 0.78612 | met on the schematic |
| Smallest VREF step between adjacent trim codes, so every code raises VREF | at least 0.1 | 0.78381 | % | fast_hot | 0.78381 | 0.78442 | met on the schematic |
| Line regulation, DC, 3.0 to 5.5 V | at most 0.5 | 0.2206 | %/V | slow_cold temp=-40 | 0.16827 | 0.2206 | met on the schematic |
| Ripple rejection at 1 MHz, AC sweep, output filter included | at least 40 | 45.491 | dB | fast_hot | 45.491 | 46.695 | met on the schematic |
| Ripple rejection at 1 MHz, 100 mV sine on VDD through 1 ohm | at least 40 | 45.546 | dB | fast_hot | 45.546 | 46.644 | met on the schematic |
| Ripple rejection at 10 MHz, AC sweep (stretch) | at least 50 | 60.258 | dB | fast_hot | 60.258 | 66.022 | met on the schematic (stretch) |
| Supply current after start-up, 3.6 V, 27 C, typical; below 2 uA both loops are off | at least 2, at most 16 | 7.2947 | uA | tt | 7.2947 | 7.2947 | met on the schematic |
| VREF within 1 % of its final value after VDD ramps 0 to 3.0 V in 10 us | at most 300 | 158.28 | us | slow_cold vdd=3.0 | 100.99 | 158.28 | met on the schematic |
| PTAT loop out of its zero-current state after the ramp (voltage across R1) | at least 20 | 84.652 | mV | slow_cold vdd=3.0 | 84.652 | 129.6 | met on the schematic |
| VTP loop out of its zero-current state after the ramp (voltage across R2) | at least 0.5 | 0.63063 | V | fast_hot vdd=3.0 | 0.63063 | 1.0666 | met on the schematic |
| Model against transistors, VREF from -40 to 125 C, 3.6 V, untrimmed, every corner | at most 0.5 |  | % |  |  |  | not measured |
| Temperature coefficient from the model on a 1 C grid, 3.6 V, untrimmed, typical | at most 150 |  | ppm/C |  |  |  | not measured |
| Phase margin of the M5-M6 loop, broken at M6's gate with the mirror path, every corner | at least 45 | 68.4 | deg | slow_cold | 68.4 | 73 | met on the schematic |
| VREF at code 11111 over 0.80 V, 3.6 V, 27 C, every corner | at least 0.99 | 1.0975 |  | fast_hot temp=27 vdd=3.6 | 1.0975 | 1.1356 | met on the schematic |
| VREF at code 00000 over 0.80 V, 3.6 V, 27 C, every corner | at most 1.01 | 0.88937 |  | slow_cold temp=27 vdd=3.6 | 0.85943 | 0.88937 | met on the schematic |

The goals of the same run, which add 4 sigma of mismatch to the end codes, read trim_cover_low = 1.0306 (at least 0.99) and trim_cover_high = 0.94351 (at most 1.01).

The model rows are on `signoff/pending` with the parts that are not built yet. The temperature coefficient with the resistor coefficients restored (144.7 ppm/C) is close to its limit.

## 4 Verification

`signoff` is the project's sign-off tool and must be on PATH, with ngspice and the sky130A kit under `$PDK_ROOT`. `signoff run signoff/bravtr.toml` runs every bench at tt, slow_cold and fast_hot, with 30 mismatch samples where a row asks for them, and prints its verdict on the last line. Only a last line of SIGNOFF PASS is signed off; the present state is SIGNOFF OPEN, with every failing row listed in `signoff/pending`.

The benches are plain ngspice decks in `benches/` (tc, vref, trim, line, psrr, ripple, startup, idd) and three command benches in Python (tc_rtc, loop, headroom). Each loads vref with 5 pF, feeds vdd through 1 ohm and the trim pins through 1 kohm, and prints no figure unless VREF and the voltages across R1 and R2 are in their operating windows. The start-up fault in `tests/faults/` is entered twice in `signoff/bravtr.toml` and is caught by startup_vtp and idd. The project row vtp_loop_pm holds the phase margin of the M5-M6 loop at 45 degrees or more at every corner. The project rows trim_top and trim_bottom and two goals hold the trim coverage: a part 4 sigma low or high at any corner must still reach within 1 % of 0.80 V at an end code.

On a fresh machine, two commands are used:

| Command | Action |
|---|---|
| `make` | Runs every bench at the typical corner with `signoff sim` and prints a table of the figures |
| `make check` | Runs the project's tests, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |

`bash .ci/run` installs what the checks need and calls `make check`; on this machine `make check` took 96 s in the run above. Records outside CI are `make kit` (kit bench, doc/kit.rst), `make headroom` (VDS less VDSAT of every analog MOS at slow_cold, 3.0 V) and `make nodeset`, which rewrites `benches/nodeset.spice` after a change to the cells.

## 5 Documents

| File | Content |
|---|---|
| doc/kit.rst | Kit bench figures and the weights a and b |
| doc/design_review.rst | Review findings, their fixes and the runs that cover them |
| doc/failures.rst | Design failures met while building, with cause and fix |
