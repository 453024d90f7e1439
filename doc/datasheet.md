# Bravtr 0.80 V voltage reference, datasheet

Bravtr is an always-on 0.80 V voltage reference for a battery power-management chip on SKY130. It runs from 3.0 to 5.5 V, draws about 8 uA and is built from g5v0d10v5 MOS transistors, res_xhigh_po resistors and cap_mim_m3_1 capacitors only. A 5-bit trim code scales VREF by about ±12 % in steps of 0.785 %, and an RC filter of about 1 Mohm and 20 pF cleans the output. A brown-out comparator fed from VREF (section 14) holds bor_n low while the supply is below 2.80 V, and draws about 1 uA more.

Every figure below names its source. "Extracted" figures come from the netlist that signoff extracts from the drawn core (capacitance only) and simulates in ngspice, "model" figures from the real-number model, and "schematic" figures from the hand-written SPICE cells. The brown-out comparator is not drawn yet, so its figures come from its schematic, with estimated wire loads, beside the extracted core. The transient and AC benches of the reference run with the comparator attached. Unless another run is named, a figure comes from the CI run, `bash .ci/run` on a fresh clone on 2026-12-25 (README section 4), whose `signoff run signoff/bravtr.toml` (signoff 1.6c) ended SIGNOFF PASS. The three corners of that run are given in this table.

| Corner | Process | Resistors and capacitors | Supply | Temperature |
|---|---|---|---|---|
| tt | typical | typical | 3.6 V | 27 C |
| slow_cold | ss | high | 3.0 V | -40 C |
| fast_hot | ff | low | 5.5 V | 125 C |

## 1 Description

Bravtr is a current-mode enhancement-MOS reference after Kwon, Park and Yu (Low-Power CMOS On-Chip Voltage Reference Circuits, section IV). A thermal-voltage current from a subthreshold PMOS pair across R1 and a |VTP| current from a self-biased loop across R2 are copied with weights a = 1/2 and b = 2/3, summed in a PMOS cascode mirror and driven into the tapped resistor R3.

    VREF = R3(code) * ( a * n * Vt * ln(8) / R1  +  b * VSG5 / R2 )

R1, R2 and R3 are one resistor type, so VREF depends on resistor ratios only. The PTAT term rises with temperature and the VSG5 term falls, and the ratio of R1 to R2 sets their balance. The trim code selects a tap of R3 through a tree of NMOS switches. The current into R3 does not depend on the code, so the temperature coefficient is the same at every code.

The four blocks are shown in the following diagram.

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

Each loop has its own start-up, which injects into the loop's diode and cascode gate while its capacitor XCS holds the sense node su low after the supply rises. It does not restart a loop that stops while the supply stays up, and at slow_cold such a loop stays off. The switch gates are driven by buffers on a quiet copy of vdd, filtered in two RC stages, so supply ripple does not reach the taps through the gates. Because a buck controller switches beside the reference, no node behind R1 or R2 carries capacitance to vss (M1's wells and R1 and R2 lie on vdd), the PTAT pair's gate and the summing gate are held to vdd by MIM capacitors above their loops' bandwidth, and the summing branch's node xs is held still against vss by the filtered 0.6 vdd tap on XM17's gate.

## 2 Pins

The pins of the core are given in this table.

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 3.0 to 5.5 V | Supply |
| vss | supply | 0 V | Ground and substrate |
| trim4 to trim0 | input | vss or vdd | Trim code, unsigned, 10000 untrimmed; must be driven |
| vref | output | 0.80 V | Reference, about 1 Mohm source; at most 5 pF and no DC load |
| ptat_gate, ptat_cas | output | about 1.0 and 1.3 V | PTAT mirror gate and cascode gate, for the brown-out comparator's copies; gates only |

The top cell bravtr_bor adds the brown-out comparator of section 14, with the pins of this table.

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss, trim4 to trim0, vref | | | As for the core. The final trim code must be on the pins from power-up |
| bor_n | output | vss or vdd | Low while the supply is too low or VREF is not yet valid; load 0.1 pF |

## 3 Operating conditions

No overstress run was made, so no absolute maximum rating beyond the recommended range is stated. The recommended operating conditions are given in this table.

| Parameter | Min | Max | Unit |
|---|---|---|---|
| Supply voltage vdd | 3.0 | 5.5 | V |
| Junction temperature | -40 | 125 | C |
| Load capacitance on vref | | 5 | pF |
| DC load current on vref | | 0 | A |
| Trim pin level, low | vss | vss | V |
| Trim pin level, high | vdd | vdd | V |

The trim pins were simulated only at the rails, driven through 1 kohm, so no margin is stated for them.

## 4 Electrical characteristics

The transient and AC benches (vref, startup, idd, line_step, psrr, ripple, ripple_square) run with the brown-out comparator attached, so their figures are those of the reference as the top cell bravtr_bor carries it; the supply current includes the comparator's. The DC benches (tc, tc_rtc, line, trim, loop, model) run the reference alone (signoff/pending, comparator_dc_benches).

Min and max are the extremes over the three corners, and typ is the figure at tt, unless the conditions fix a corner. Every bench loads vref with 5 pF, feeds vdd through 1 ohm and drives the trim pins through 1 kohm.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| VREF, untrimmed | code 10000, each corner's supply and temperature | 0.7816 | 0.7986 | 0.8203 | V | extracted, vref bench |
| VREF mismatch, sigma over mean | code 10000, tt, 30 fixed-seed samples | | 1.610 | | % | extracted, vref bench |
| VREF after trim, distance from 0.80 V | best code, 3.6 V, 27 C, 30 samples at each corner | 0.0022 | | 0.385 | % | extracted, trim bench |
| Temperature coefficient, box method | -40 to 125 C, 3.6 V, code 10000 | 86.8 | 96.3 | 100.4 | ppm/C | extracted, tc bench |
| Temperature coefficient at the end codes | codes 00000 and 11111, tt, 3.6 V | | 96.8 | | ppm/C | extracted, tc bench |
| Temperature coefficient, combined-library resistor coefficients restored | -40 to 125 C, 3.6 V | 69.6 | 72.2 | 80.8 | ppm/C | extracted, tc_rtc bench |
| Temperature coefficient, reference-library resistor coefficient restored | tt, 3.6 V | | 36.2 | | ppm/C | extracted, tc_rtc bench |
| Line regulation | 3.0 to 5.5 V, at -40, 27 and 125 C | 0.020 | 0.021 | 0.032 | %/V | extracted, line bench |
| Largest local supply slope | points 0.1 V apart, at -40, 27 and 125 C | 0.038 | 0.060 | 0.125 | %/V | extracted, line bench |
| VREF deviation, 1 V supply step in 1 us and back | each corner | 0.224 | 0.224 | 0.277 | % | extracted, line_step bench |
| Ripple rejection at 1 MHz | AC, each corner's supply, code 10000 | 66.8 | 67.3 | 68.0 | dB | extracted, psrr bench |
| Ripple rejection at 1 MHz | 100 mV sine on vdd through 1 ohm | 66.9 | 67.6 | 68.4 | dB | extracted, ripple bench |
| Ripple rejection at 10 MHz | AC, code 10000 | 75.6 | 77.7 | 80.5 | dB | extracted, psrr bench |
| Worst ripple rejection, 1 Hz to 100 MHz | AC, codes 00000, 10000 and 11111 | 51.5 | 53.6 | 55.0 | dB | extracted, psrr bench |
| VREF mean shift under square ripple | 200 mV peak to peak, 1 MHz, 10 ns edges, code 10000 | 0.033 | 0.033 | 0.051 | % | extracted, ripple_square bench |
| Start-up, VREF within 1 % | vdd 0 to 3.0 V in 10 us | 134.7 | 176.0 | 224.9 | us | extracted, startup bench |
| Supply current | each corner's supply and temperature, comparator included | 7.44 | 9.54 | 13.26 | uA | extracted, idd bench |
| Trim reach either side of the midpoint | codes 00000 and 11111, each corner | 12.15 | 12.16 | 12.16 | % | extracted, trim bench |
| Trim step over the range midpoint | adjacent codes, each corner | 0.7837 | | 0.7845 | % | extracted, trim bench |
| Phase margin of the M5-M6 loop | loop broken at M6's gate | 62.2 | 62.4 | 63.8 | deg | extracted, loop bench |
| Model against transistors, largest difference | -40 to 125 C by 1 C, 3.6 V, code 10000 | 0.041 | 0.043 | 0.052 | % | model against extracted, model bench |
| Temperature coefficient of the model | -40 to 125 C by 1 C, tt, 3.6 V | | 95.1 | | ppm/C | model, model bench |

The temperature coefficients are those of the nominal part. Mismatch spreads them, and at tt some fixed-seed samples exceed 150 ppm/C.

The typ of the worst ripple rejection is the least of the three codes at tt. The supply current at tt comes from the CI run; at slow_cold (7.44 uA, 3.0 V, -40 C) and fast_hot (13.26 uA, 5.5 V, 125 C) it comes from `signoff sim signoff/bravtr.toml idd --corner slow_cold` and `--corner fast_hot` on the extracted core with the comparator attached on 2026-12-25, which CI does not run because the specification states the current at tt. The comparator's divider draws more at 5.5 V.

ngspice applies no temperature coefficient to the res_xhigh_po body, while the kit states it twice, as -2.47e-3 per C in its combined library and -1.47e-3 per C in its reference library. The tc_rtc bench restores each statement on a copy of the netlist. Silicon lies between the two, so the coefficient of the nominal part on silicon is expected between 36 and 72 ppm/C at tt. The figure on ngspice's coefficient-free resistor is 96.3 ppm/C.

The tc and model benches read plain operating points, which can land a few tenths of a millivolt off the state that a transient settles to (doc/failures.rst, note 14). The trim bench reads every code from the taps of one state held 300 us (note 28).

## 5 Untrimmed VREF and mismatch

The untrimmed VREF of 30 fixed-seed mismatch samples at tt is shown in the histogram below (extracted, vref bench of the CI run). Their mean is 0.7997 V and their sigma 12.87 mV, a sigma over mean of 1.610 %. Four sigma is 6.4 %, which leaves the trim reach of 12 % either side to cover the process shift (0.7816 to 0.8203 V over the corners). The sign-off goals of the CI run add four sigma to the end codes at each corner: a part 4 sigma low still reaches 1.025 times 0.80 V at code 11111, and a part 4 sigma high 0.946 times 0.80 V at code 00000.

![Untrimmed VREF of the mismatch samples](mismatch.png)

## 6 Trim

VREF at every code is given in the table below, at 3.6 V and 27 C at each corner's process, resistors and capacitors (extracted, trim bench of the CI run, every code read from its tap in one settled state, VREF checked against its tap at codes 00000, 10000 and 11111). The step is the change from the code above it over the midpoint of codes 00000 and 11111. Every one of the 31 steps is positive at every corner, so VREF rises monotonically with the code. The table was printed by `python3 doc/datasheet_plots.py SPEC --trim-table` from that run's trim curves.

| Code | tt VREF (V) | step (%) | slow_cold VREF (V) | step (%) | fast_hot VREF (V) | step (%) |
|---|---|---|---|---|---|---|
| 00000 | 0.69880 |  | 0.71113 |  | 0.68663 |  |
| 00001 | 0.70504 | 0.785 | 0.71748 | 0.784 | 0.69277 | 0.785 |
| 00010 | 0.71128 | 0.784 | 0.72383 | 0.784 | 0.69890 | 0.785 |
| 00011 | 0.71752 | 0.785 | 0.73018 | 0.784 | 0.70503 | 0.785 |
| 00100 | 0.72376 | 0.785 | 0.73653 | 0.784 | 0.71117 | 0.785 |
| 00101 | 0.73000 | 0.784 | 0.74288 | 0.784 | 0.71730 | 0.785 |
| 00110 | 0.73624 | 0.785 | 0.74923 | 0.784 | 0.72343 | 0.785 |
| 00111 | 0.74248 | 0.784 | 0.75558 | 0.784 | 0.72957 | 0.785 |
| 01000 | 0.74872 | 0.785 | 0.76193 | 0.784 | 0.73570 | 0.785 |
| 01001 | 0.75496 | 0.785 | 0.76828 | 0.784 | 0.74183 | 0.785 |
| 01010 | 0.76120 | 0.784 | 0.77463 | 0.784 | 0.74797 | 0.785 |
| 01011 | 0.76744 | 0.785 | 0.78097 | 0.784 | 0.75410 | 0.785 |
| 01100 | 0.77368 | 0.784 | 0.78733 | 0.784 | 0.76023 | 0.785 |
| 01101 | 0.77992 | 0.785 | 0.79367 | 0.784 | 0.76637 | 0.785 |
| 01110 | 0.78616 | 0.784 | 0.80002 | 0.784 | 0.77250 | 0.785 |
| 01111 | 0.79241 | 0.785 | 0.80637 | 0.784 | 0.77863 | 0.785 |
| 10000 | 0.79865 | 0.784 | 0.81272 | 0.784 | 0.78477 | 0.785 |
| 10001 | 0.80489 | 0.785 | 0.81907 | 0.784 | 0.79090 | 0.785 |
| 10010 | 0.81113 | 0.785 | 0.82542 | 0.784 | 0.79703 | 0.785 |
| 10011 | 0.81737 | 0.784 | 0.83177 | 0.784 | 0.80317 | 0.785 |
| 10100 | 0.82361 | 0.785 | 0.83812 | 0.784 | 0.80930 | 0.785 |
| 10101 | 0.82985 | 0.784 | 0.84447 | 0.784 | 0.81543 | 0.785 |
| 10110 | 0.83609 | 0.785 | 0.85082 | 0.784 | 0.82157 | 0.785 |
| 10111 | 0.84233 | 0.784 | 0.85717 | 0.784 | 0.82770 | 0.785 |
| 11000 | 0.84857 | 0.785 | 0.86352 | 0.784 | 0.83383 | 0.785 |
| 11001 | 0.85481 | 0.784 | 0.86987 | 0.784 | 0.83997 | 0.785 |
| 11010 | 0.86105 | 0.785 | 0.87622 | 0.784 | 0.84610 | 0.785 |
| 11011 | 0.86729 | 0.785 | 0.88257 | 0.784 | 0.85223 | 0.785 |
| 11100 | 0.87353 | 0.784 | 0.88892 | 0.784 | 0.85837 | 0.785 |
| 11101 | 0.87977 | 0.785 | 0.89527 | 0.784 | 0.86450 | 0.785 |
| 11110 | 0.88601 | 0.784 | 0.90162 | 0.784 | 0.87063 | 0.785 |
| 11111 | 0.89225 | 0.785 | 0.90797 | 0.784 | 0.87677 | 0.785 |

The same codes are drawn in the following plot.

![VREF against trim code](trim.png)

## 7 Temperature

VREF against temperature at code 10000 and 3.6 V is shown below for the three corners (extracted, tc bench of the CI run, every 5 C), with the model's curve dashed (model bench of the same run, every 1 C).

![VREF against temperature](vref_temperature.png)

## 8 Supply

VREF against supply at code 10000 is shown below for each corner at -40, 27 and 125 C (extracted, line bench of the CI run). Each point is held for 300 us from its operating point and read at the end.

![VREF against supply](vref_supply.png)

## 9 Ripple rejection

Rejection of supply ripple at vref, output filter included, is shown below against frequency (extracted, psrr bench of the CI run, AC sweep at each corner's supply and temperature, codes 00000, 10000 and 11111). The model's pole set is drawn dashed at code 10000 (model bench of the same run). It is fitted at 3.6 V and the corner's temperature, so at slow_cold (3.0 V) and fast_hot (5.5 V) it is not drawn at the psrr bench's supply. The worst rejection, 51.5 dB, lies near 14 kHz at slow_cold and code 11111. Under 200 mV of 1 MHz square ripple with 10 ns edges on vdd, VREF's mean moves by at most 0.051 % (slow_cold), and at most 0.13 mV of ripple is left on it (ripple_square bench of the same run).

![Ripple rejection against frequency](ripple_rejection.png)

## 10 Start-up

VREF after vdd ramps from 0 to 3.0 V in 10 us is shown below at the three corners (extracted, startup bench of the CI run), with the model's start-up dashed. Both loops leave their zero-current states early in the ramp, and the rest of the settling is the rise of the quiet level, which turns the tap tree on, and the output filter's rise through the tap's resistance, the switch tree and Rf. The model's delay after the ramp (its block runs give 20.9 us at tt, 35.3 us at slow_cold and 9.3 us at fast_hot) and its filter rise are taken at 3.6 V, with its level at the run's temperature. Its time to 1 % is 148.9 us at tt, 194.2 us at slow_cold and 110.5 us at fast_hot, 14 to 18 % shorter than the extracted core's 176.0, 224.9 and 134.7 us. The model draws the turn-on as a delay followed by one pole; the cause of the difference was not traced.

![Start-up](startup.png)

## 11 Supply current

The supply current after start-up, the brown-out comparator's included, is 9.54 uA at tt, 7.44 uA at slow_cold and 13.26 uA at fast_hot (extracted, idd bench, section 4); the comparator's own share at tt, 3.6 V, is 1.10 uA (section 14). The specification's limit is 16 uA at tt.

## 12 Model

The real-number model, `model/bravtr_model.sv`, gives VREF against temperature, supply and trim code, the supply ripple transfer and start-up. Its inputs and output are given in this table.

| Port | Type | Function |
|---|---|---|
| temperature | input real | Junction temperature in C, -40 to 125 |
| vdd | input real | Supply in V, 3.0 to 5.5 while enable is high |
| trim | input logic [4:0] | Trim code |
| enable | input logic | High while the supply is up |
| vref | output real | VREF in V; NaN, with an error message, for an input out of range |

The model computes the equation of section 1 with the slope factor n, VSG5, the copy weights a and b and the PMOS mirror ratio as cubics in temperature, and R3(code) as Rbase plus code times the unit. The supply enters through a pole set of the transfer from vdd to vref, normalised to the DC slope. Start-up is a delay after enable, followed by the filter's rise with the tap's resistance, the switch tree and Rf in series with Cf and the load.

The model bench (`benches/model.py`) takes every parameter but the pole set from block runs of the schematic cells at the corner in force: the currents in R1 and R2 and the voltages across them, the copies M9 and M10, the current into R3 and the voltages of its taps, the tap's resistance, the supply slope from 3.0 to 5.5 V, the filter's R and C, and the delay of the blocks on a supply ramp. The pole set is fitted with ten poles to the AC sweep of the whole extracted core from vdd to vref at 3.6 V and the corner's temperature, because the layout's coupling capacitances are not in the schematic blocks (doc/failures.rst, note 19). The bench then runs the model in Icarus on a 1 C grid and the extracted core on the same grid. The figures of the CI run are given in this table.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Largest difference from the transistors, -40 to 125 C | 0.043 % | 0.041 % | 0.052 % |
| Model's box temperature coefficient | 95.1 ppm/C | 85.5 ppm/C | 99.1 ppm/C |
| Pole set against its sweep, rms | 0.032 dB | 0.042 dB | 0.018 dB |
| Start-up delay after the ramp | 20.87 us | 35.34 us | 9.29 us |

The model's self-checking testbench (`make model`) checks VREF at 27 C against the equations, the 32 trim steps, the ripple at 1 MHz against the pole set, the start-up delay and settling, and NaN for each input out of range, on a hand-written parameter file. It also checks that a garbled parameter file, one with a missing name and a missing file each stop the run.

## 13 Layout and area

The core is drawn in Magic from the kit's device generators by `layout/bravtr.tcl` and measures 860 um by 209 um, 0.181 mm2 (signoff's bravtr.area_um2 = 180580 um2, CI run of `signoff run signoff/bravtr_core.toml`, which passed DRC and LVS). The mirrors are common-centroid, the PTAT pair sits in a 5 by 5 array with M2 at its centre, and R1 and R2 are interdigitated in one row of the common unit over an n-well on vdd. Six MIM capacitors above vtp_piece hold the pair's gate and the summing gate to vdd.

![Layout of the core](layout.png)

## 14 Brown-out comparator

The brown-out comparator holds bor_n low while the supply is too low for the reference and the buck controller. It compares 2/7 of vdd (while bor_n is high) or 8/29 of vdd (while it is low) with VREF, so that bor_n falls below 2.80 V and rises above 2.90 V at the trimmed code, and both thresholds follow VREF's trim. The divided supply is filtered for about 4 us at the comparator's input, so the buck's ripple and 1 us dips are averaged. A reference-valid detector, a replica of the VTP loop's stack that does not use VREF, and a hold timer that starts when the detector releases keep bor_n low at power-up until VREF has settled within 2 %, and after any brown-out however deep. With the loops dead every stage defaults to reset.

The trim code moves both thresholds with VREF, so the final code must be on the trim pins from power-up, from fuses or straps that are sensed without bor_n. At code 10000 the falling threshold at tt is 2.785 V (bor_centre).

The comparator's figures are given in this table. Each comes from the CI run of 2026-12-25 whose time README section 4 gives, with the comparator as a schematic, with estimated wire loads, on the extracted core; min and max are over the three corners unless the conditions fix a corner.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Falling threshold, scaled to 0.800 V by VREF at the trip | trimmed code, vdd falling at 1 V/ms near it | 2.788 | 2.791 | 2.793 | V | comparator schematic on the extracted core, bor_fall |
| Rising threshold, scaled likewise | trimmed code, vdd rising at 1 V/ms near it | 2.902 | 2.908 | 2.914 | V | comparator schematic on the extracted core, bor_rise |
| Hysteresis | rising less falling | 113.4 | 117.2 | 120.5 | mV | comparator schematic on the extracted core, bor_hyst |
| Falling threshold, 30 mismatch samples | tt, trimmed code; typ is the samples' mean | 2.775 | 2.793 | 2.819 | V | comparator schematic on the extracted core, bor_fall_mc |
| Rising threshold, 30 mismatch samples | tt, trimmed code; typ is the samples' mean | 2.893 | 2.910 | 2.939 | V | comparator schematic on the extracted core, bor_rise_mc |
| Response | vdd 3.3 to 2.6 V in 1 us, from the 2.6 V crossing | 6.72 | 7.05 | 7.26 | us | comparator schematic on the extracted core, bor_response |
| Release after power-up | vdd 0 to 3.6 V in 10 us | 139 | 241 | 404 | us | comparator schematic on the extracted core, bor_powerup |
| VREF from its final value at release | as above | 0.00 | 0.05 | 0.59 | % | comparator schematic on the extracted core, bor_powerup_vref |
| VREF from its final value where the detector releases | vdd rising at 0.5 V/ms | 0.04 | 0.10 | 0.60 | % | comparator schematic on the extracted core, bor_valid |
| Largest VREF difference from a bare core | through the 3.3 to 2.6 V step | 0.217 | 0.227 | 0.250 | mV | comparator schematic on the extracted core, bor_vref_kick |

The comparator draws 1.099 uA at tt, 3.6 V, 27 C (bor_iq, the reference with the comparator attached as bravtr_bor wires it, less a bare core in one deck), so the supply current of section 11, which the idd bench takes with the comparator attached, includes it. bor_n stays high at 3.0 V with 200 mV of 1 MHz square ripple (bor_release), does not move for a 1 us dip to 2.6 V or for that ripple (bor_dip), and stays at or below 0.00024 of vdd from 1.2 V up to the falling threshold on a 3.6 to 1.0 to 3.6 V ramp at 1 V/ms (bor_low).

## 15 Not measured

The following were not simulated, and no figure is given for them:
- Noise. ngspice's res_xhigh_po makes no noise, and the kit gives a fully-on nfet_g5v0d10v5 negative thermal noise.
- Long-term drift, ageing, package stress and temperature hysteresis.
- Operation of the reference above 5.5 V or below 3.0 V, except the brown-out behaviour of section 14. Supply steps are given in doc/design_review.rst, section 5 (R27).
- The reference's DC benches (tc, line, trim, loop, model) with the brown-out comparator attached (signoff/pending, comparator_dc_benches). The comparator loads vref and the PTAT bias with gates only.
- The comparator's thresholds over mismatch at slow_cold and fast_hot, and the comparator drawn and extracted.
- A DC load or a load above 5 pF on vref, and load transients.
- Mismatch at slow_cold and fast_hot for the untrimmed VREF (the 30 samples run at tt only; the trim bench runs its 30 samples at every corner).
- Trim pins at levels between the rails.
