# Bravtr 0.80 V voltage reference, datasheet

Bravtr is an always-on 0.80 V voltage reference for a battery power-management chip on SKY130. It runs from 3.0 to 5.5 V, draws about 8 uA and is built from g5v0d10v5 MOS transistors, res_xhigh_po resistors and cap_mim_m3_1 capacitors only. A 5-bit trim code scales VREF by about ±12 % in steps of 0.785 %, and an RC filter of about 1 Mohm and 20 pF cleans the output.

Every figure below names its source. "Extracted" figures come from the netlist that signoff extracts from the drawn core (capacitance only) and simulates in ngspice, "model" figures from the real-number model, and "schematic" figures from the hand-written SPICE cells. Unless another run is named, a figure comes from the CI run, `bash .ci/run` on a fresh clone on 2026-12-24, whose `signoff run signoff/bravtr.toml` (signoff 1.6c) ended SIGNOFF PASS. The three corners of that run are given in this table.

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

Each loop has its own start-up, which senses the loop's zero-current state by level and injects into the loop's diode and cascode gate until the loop runs. The switch gates are driven by buffers on a quiet, filtered copy of vdd, so supply ripple does not reach the taps through the gates.

## 2 Pins

The pins of the core are given in this table.

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 3.0 to 5.5 V | Supply |
| vss | supply | 0 V | Ground and substrate |
| trim4 to trim0 | input | vss or vdd | Trim code, unsigned, 10000 untrimmed; must be driven |
| vref | output | 0.80 V | Reference, about 1 Mohm source; at most 5 pF and no DC load |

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

Min and max are the extremes over the three corners, and typ is the figure at tt, unless the conditions fix a corner. Every bench loads vref with 5 pF, feeds vdd through 1 ohm and drives the trim pins through 1 kohm.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| VREF, untrimmed | code 10000, each corner's supply and temperature | 0.7834 | 0.8000 | 0.8225 | V | extracted, vref bench |
| VREF mismatch, sigma over mean | code 10000, tt, 30 fixed-seed samples | | 1.386 | | % | extracted, vref bench |
| VREF after trim, distance from 0.80 V | best code, 3.6 V, 27 C, 30 samples at each corner | 0.0002 | | 0.397 | % | extracted, trim bench |
| Temperature coefficient, box method | -40 to 125 C, 3.6 V, code 10000 | 89.0 | 100.6 | 106.2 | ppm/C | extracted, tc bench |
| Temperature coefficient at the end codes | codes 00000 and 11111, tt, 3.6 V | | 100.6 | | ppm/C | extracted, tc bench |
| Temperature coefficient, combined-library resistor coefficients restored | -40 to 125 C, 3.6 V | 59.0 | 62.8 | 73.0 | ppm/C | extracted, tc_rtc bench |
| Temperature coefficient, reference-library resistor coefficient restored | tt, 3.6 V | | 38.2 | | ppm/C | extracted, tc_rtc bench |
| Line regulation | 3.0 to 5.5 V, at -40, 27 and 125 C | 0.086 | 0.093 | 0.121 | %/V | extracted, line bench |
| Largest local supply slope | points 0.1 V apart, at -40, 27 and 125 C | 0.140 | 0.215 | 0.382 | %/V | extracted, line bench |
| Ripple rejection at 1 MHz | AC, each corner's supply, code 10000 | 46.3 | 47.3 | 50.0 | dB | extracted, psrr bench |
| Ripple rejection at 1 MHz | 100 mV sine on vdd through 1 ohm | 42.9 | 45.5 | 49.3 | dB | extracted, ripple bench |
| Ripple rejection at 10 MHz | AC, code 10000 | 89.2 | 92.3 | 95.0 | dB | extracted, psrr bench |
| Worst ripple rejection, 1 Hz to 100 MHz | AC, codes 00000, 10000 and 11111 | 41.0 | 41.3 | 43.5 | dB | extracted, psrr bench |
| Start-up, VREF within 1 % | vdd 0 to 3.0 V in 10 us | 110.3 | 141.6 | 177.5 | us | extracted, startup bench |
| Supply current | each corner's supply and temperature | 6.67 | 7.87 | 10.03 | uA | extracted, idd bench |
| Trim reach either side of the midpoint | codes 00000 and 11111, each corner | 12.15 | 12.16 | 12.16 | % | extracted, trim bench |
| Trim step over the range midpoint | adjacent codes, each corner | 0.7836 | | 0.7859 | % | extracted, trim bench |
| Phase margin of the M5-M6 loop | loop broken at M6's gate | 65.0 | 66.1 | 69.5 | deg | extracted, loop bench |
| Model against transistors, largest difference | -40 to 125 C by 1 C, 3.6 V, code 10000 | 0.028 | 0.031 | 0.072 | % | model against extracted, model bench |
| Temperature coefficient of the model | -40 to 125 C by 1 C, tt, 3.6 V | | 98.4 | | ppm/C | model, model bench |

The typ of the worst ripple rejection is the least of the three codes at tt. The supply current at tt comes from the CI run; at slow_cold (6.67 uA) and fast_hot (10.03 uA) it comes from `signoff sim signoff/bravtr.toml idd --corner slow_cold` and `--corner fast_hot` on the extracted core on 2026-12-24, which CI does not run because the specification states the current at tt.

ngspice applies no temperature coefficient to the res_xhigh_po body, while the kit states it twice, as -2.47e-3 per C in its combined library and -1.47e-3 per C in its reference library. The tc_rtc bench restores each statement on a copy of the netlist. Silicon lies between the two, so the coefficient of a real part is expected between 38 and 63 ppm/C at tt, and the figure on ngspice's coefficient-free resistor (100.6 ppm/C) lies outside that bracket.

The tc, trim and model benches read plain operating points, which can land a few tenths of a millivolt off the state that a transient settles to (doc/failures.rst, note 14). At fast_hot the extracted core's operating points from 92 C upward sit 0.45 mV under the trend of the cooler points, and this step is most of the model difference of 0.072 % at that corner.

## 5 Untrimmed VREF and mismatch

The untrimmed VREF of 30 fixed-seed mismatch samples at tt is shown in the histogram below (extracted, vref bench of the CI run). Their mean is 0.7990 V and their sigma 11.07 mV, a sigma over mean of 1.386 %. Four sigma is 5.5 %, which leaves the trim reach of 12 % either side to cover the process shift (0.7834 to 0.8225 V over the corners). The sign-off goals of the CI run add four sigma to the end codes at each corner: a part 4 sigma low still reaches 1.036 times 0.80 V at code 11111, and a part 4 sigma high 0.940 times 0.80 V at code 00000.

![Untrimmed VREF of the mismatch samples](mismatch.png)

## 6 Trim

VREF at every code is given in the table below, at 3.6 V and 27 C at each corner's process, resistors and capacitors (extracted, trim bench of the CI run). The step is the change from the code above it over the midpoint of codes 00000 and 11111. Every one of the 31 steps is positive at every corner, so VREF rises monotonically with the code. The table was printed by `python3 doc/datasheet_plots.py SPEC --trim-table` from that run's trim curves.

| Code | tt VREF (V) | step (%) | slow_cold VREF (V) | step (%) | fast_hot VREF (V) | step (%) |
|---|---|---|---|---|---|---|
| 00000 | 0.70000 |  | 0.71277 |  | 0.68739 |  |
| 00001 | 0.70625 | 0.784 | 0.71913 | 0.784 | 0.69353 | 0.784 |
| 00010 | 0.71250 | 0.784 | 0.72550 | 0.784 | 0.69967 | 0.785 |
| 00011 | 0.71875 | 0.784 | 0.73186 | 0.784 | 0.70581 | 0.784 |
| 00100 | 0.72501 | 0.784 | 0.73822 | 0.784 | 0.71195 | 0.785 |
| 00101 | 0.73126 | 0.784 | 0.74459 | 0.784 | 0.71808 | 0.784 |
| 00110 | 0.73751 | 0.784 | 0.75095 | 0.784 | 0.72423 | 0.785 |
| 00111 | 0.74376 | 0.784 | 0.75731 | 0.784 | 0.73037 | 0.785 |
| 01000 | 0.75001 | 0.785 | 0.76368 | 0.785 | 0.73650 | 0.785 |
| 01001 | 0.75626 | 0.784 | 0.77004 | 0.784 | 0.74264 | 0.785 |
| 01010 | 0.76251 | 0.784 | 0.77641 | 0.784 | 0.74879 | 0.785 |
| 01011 | 0.76876 | 0.784 | 0.78277 | 0.784 | 0.75492 | 0.784 |
| 01100 | 0.77502 | 0.785 | 0.78914 | 0.784 | 0.76106 | 0.785 |
| 01101 | 0.78126 | 0.784 | 0.79550 | 0.784 | 0.76720 | 0.785 |
| 01110 | 0.78752 | 0.785 | 0.80187 | 0.784 | 0.77334 | 0.784 |
| 01111 | 0.79377 | 0.784 | 0.80823 | 0.784 | 0.77948 | 0.785 |
| 10000 | 0.80002 | 0.785 | 0.81459 | 0.785 | 0.78562 | 0.785 |
| 10001 | 0.80627 | 0.784 | 0.82096 | 0.784 | 0.79176 | 0.785 |
| 10010 | 0.81252 | 0.784 | 0.82732 | 0.784 | 0.79790 | 0.784 |
| 10011 | 0.81877 | 0.784 | 0.83369 | 0.784 | 0.80404 | 0.785 |
| 10100 | 0.82503 | 0.785 | 0.84005 | 0.785 | 0.81018 | 0.785 |
| 10101 | 0.83127 | 0.784 | 0.84642 | 0.784 | 0.81632 | 0.784 |
| 10110 | 0.83753 | 0.784 | 0.85278 | 0.784 | 0.82246 | 0.785 |
| 10111 | 0.84378 | 0.784 | 0.85914 | 0.784 | 0.82860 | 0.784 |
| 11000 | 0.85003 | 0.785 | 0.86551 | 0.785 | 0.83474 | 0.785 |
| 11001 | 0.85628 | 0.784 | 0.87187 | 0.784 | 0.84088 | 0.785 |
| 11010 | 0.86253 | 0.784 | 0.87824 | 0.784 | 0.84702 | 0.784 |
| 11011 | 0.86878 | 0.784 | 0.88460 | 0.784 | 0.85316 | 0.784 |
| 11100 | 0.87503 | 0.785 | 0.89097 | 0.784 | 0.85930 | 0.785 |
| 11101 | 0.88128 | 0.784 | 0.89733 | 0.784 | 0.86544 | 0.784 |
| 11110 | 0.88753 | 0.784 | 0.90369 | 0.784 | 0.87158 | 0.785 |
| 11111 | 0.89379 | 0.784 | 0.91006 | 0.784 | 0.87772 | 0.784 |

The same codes are drawn in the following plot.

![VREF against trim code](trim.png)

## 7 Temperature

VREF against temperature at code 10000 and 3.6 V is shown below for the three corners (extracted, tc bench of the CI run, every 5 C), with the model's curve dashed (model bench of the same run, every 1 C).

![VREF against temperature](vref_temperature.png)

## 8 Supply

VREF against supply at code 10000 is shown below for each corner at -40, 27 and 125 C (extracted, line bench of the CI run). Each point is held for 300 us from its operating point and read at the end.

![VREF against supply](vref_supply.png)

## 9 Ripple rejection

Rejection of supply ripple at vref, output filter included, is shown below against frequency (extracted, psrr bench of the CI run, AC sweep at each corner's supply and temperature, codes 00000, 10000 and 11111). The model's pole set is drawn dashed at code 10000 (model bench of the same run). It is fitted at 3.6 V and the corner's temperature, so at slow_cold (3.0 V) and fast_hot (5.5 V) it is not drawn at the psrr bench's supply. The worst rejection, 41.0 dB, lies near 500 kHz at slow_cold and code 11111.

![Ripple rejection against frequency](ripple_rejection.png)

## 10 Start-up

VREF after vdd ramps from 0 to 3.0 V in 10 us is shown below at the three corners (extracted, startup bench of the CI run), with the model's start-up dashed. Both loops leave their zero-current states within a few microseconds of the ramp's end (the model bench's block runs give 0.85 us at tt, 3.84 us at slow_cold and none at fast_hot), and the rest of the settling is the output filter's rise through the tap's resistance, the switch tree and Rf. The model draws that rise from its own parameters, taken at 3.6 V, with its level at the run's temperature. Its time to 1 % is 130.2 us at tt, 164.3 us at slow_cold and 102.2 us at fast_hot, 7 to 8 % shorter than the extracted core's 141.6, 177.5 and 110.3 us. The cause of the difference was not traced.

![Start-up](startup.png)

## 11 Supply current

The supply current after start-up is 7.87 uA at tt, 6.67 uA at slow_cold and 10.03 uA at fast_hot (extracted, idd bench, section 4). The specification's limit is 16 uA at tt.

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
| Largest difference from the transistors, -40 to 125 C | 0.031 % | 0.028 % | 0.072 % |
| Model's box temperature coefficient | 98.4 ppm/C | 86.7 ppm/C | 105.3 ppm/C |
| Pole set against its sweep, rms | 0.027 dB | 0.079 dB | 0.040 dB |
| Start-up delay after the ramp | 0.85 us | 3.84 us | 0 us |

The model's self-checking testbench (`make model`) checks VREF at 27 C against the equations, the 32 trim steps, the ripple at 1 MHz against the pole set, the start-up delay and settling, and NaN for each input out of range, on a hand-written parameter file. It also checks that a garbled parameter file, one with a missing name and a missing file each stop the run.

## 13 Layout and area

The core is drawn in Magic from the kit's device generators by `layout/bravtr.tcl` and measures 858 um by 209 um, 0.180 mm2 (signoff's bravtr.area_um2 = 180160 um2, CI run of `signoff run signoff/bravtr_core.toml`, which passed DRC and LVS). The mirrors are common-centroid, the PTAT pair sits in a 5 by 5 array with M2 at its centre, and R1 and R2 are interdigitated in one row of the common unit.

![Layout of the core](layout.png)

## 14 Not measured

The following were not simulated, and no figure is given for them:
- Noise. ngspice's res_xhigh_po makes no noise, and the kit gives a fully-on nfet_g5v0d10v5 negative thermal noise.
- Long-term drift, ageing, package stress and temperature hysteresis.
- Operation above 5.5 V or below 3.0 V, brown-out and supply steps other than the start-up ramp.
- A DC load or a load above 5 pF on vref, and load transients.
- Mismatch at slow_cold and fast_hot for the untrimmed VREF (the 30 samples run at tt only; the trim bench runs its 30 samples at every corner).
- Trim pins at levels between the rails.
