#!/usr/bin/env python3
# ==============================================================================
# model.py    model parameters from block runs, model against transistors
# ==============================================================================

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from command_bench import (ROOT, BenchError, deck_body, environment, fail,
                           is_flat, run_ngspice)
import pole_fit

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

K_RATIO = 8        # M1 to M2, eight units against one
UNTRIMMED = 16
TOP_CODE = 31
POLES = 10
WINDOW = (0.704, 0.896)   # VREF of a running reference, as in the benches
VSG_WINDOW = (0.3, 2.0)   # VSG5 of a running VTP loop
R1_WINDOW = (0.02, 0.5)   # drop across R1 of a running PTAT loop
SPAN = 165.0       # -40 to 125 C
GRID = list(range(-40, 126))

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# ------------------------------------------------------------------------------
# Reading the runs
# ------------------------------------------------------------------------------
def rows(output, tag, width):
    """Every line 'tag n1 n2 ...' of an ngspice output, as float tuples.

    A tagged line with the wrong count of numbers, or no tagged line at all,
    means the deck did not run as written."""
    found = []
    pattern = re.compile(rf"^{tag}((?:\s+{NUMBER})+)\s*$")
    for line in output.splitlines():
        if not line.startswith(tag + " "):
            continue
        match = pattern.match(line.strip())
        values = match.group(1).split() if match else []
        if len(values) != width:
            raise BenchError(f"garbled '{tag}' line: {line.strip()}")
        found.append(tuple(float(value) for value in values))
    if not found:
        raise BenchError(f"no '{tag}' line in the run's output")
    return found


def thermal_voltage(temperature):
    return BOLTZMANN * (np.asarray(temperature) + 273.15) / CHARGE


def cubic(temperature, values, t_nom):
    """c0 to c3 of values = c0 + c1 dT + c2 dT^2 + c3 dT^3, dT = T - t_nom.

    A quadratic slope factor leaves 0.45 % of n between the block run's
    points at tt, because the PTAT pair runs in moderate inversion."""
    delta = np.asarray(temperature, dtype=float) - t_nom
    if len(delta) < 6:
        raise BenchError("fewer than six temperatures to fit")
    return tuple(np.polyfit(delta, np.asarray(values, dtype=float), 3)[::-1])


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------
def block_parameters(block, tap, supply, t_nom, vdd_nom):
    """Model parameters of the current sources, mirror and ladder.

    block holds the lines of model_blocks.sp, one per temperature; tap the
    tap voltage unloaded and loaded; supply the supply, the tap voltage,
    VSG5 and the drop across R1 at the supply ends. The model's equations are exact at every temperature of the run,
    and the cubics carry them in between."""
    data = np.array(block, dtype=float)
    (temperature, i_r1, v_r1, i_r2, v_sg, i_m9, i_m10, i_m11, i_out,
     tap0, tap31, v_tap) = data.T
    if np.any(np.diff(temperature) <= 0):
        raise BenchError("block temperatures are not in rising order")
    for name, current in (("I(R1)", i_r1), ("I(R2)", i_r2), ("I(M9)", i_m9),
                          ("I(M10)", i_m10), ("ladder", i_out)):
        if np.any(current < 1e-8) or np.any(current > 1e-5):
            raise BenchError(f"{name} outside 10 nA to 10 uA: loop not running")
    ends = {row[0]: row[1] for row in supply}
    if set(ends) != {3.0, 5.5}:
        raise BenchError("supply points are not 3.0 and 5.5 V")
    running_loops(np.concatenate([v_sg, [row[2] for row in supply]]),
                  np.concatenate([v_r1, [row[3] for row in supply]]))
    nominal = np.flatnonzero(temperature == t_nom)
    if len(nominal) != 1:
        raise BenchError(f"no block run at {t_nom} C")
    k = nominal[0]

    r1 = v_r1[k] / i_r1[k]
    r2 = v_sg[k] / i_r2[k]
    slope = i_r1 * r1 / (thermal_voltage(temperature) * math.log(K_RATIO))
    vsg = i_r2 * r2
    weight_a = i_m9 / i_r1
    weight_b = i_m10 / i_r2
    ratio_m = i_out / (i_m9 + i_m10)
    r_base = tap0[k] / i_out[k]
    r_unit = (tap31[k] - tap0[k]) / (TOP_CODE * i_out[k])

    unloaded, loaded, drawn = tap
    if abs(unloaded - v_tap[k]) > 1e-3:
        raise BenchError(f"tap at {unloaded} V in its resistance run, "
                         f"{v_tap[k]} V in the block run at {t_nom} C")
    r_switch = (unloaded - loaded) / drawn - (r_base + UNTRIMMED * r_unit)
    s_vdd = (ends[5.5] - ends[3.0]) / (2.5 * v_tap[k])

    params = {"t_nom": t_nom, "vdd_nom": vdd_nom, "k_ratio": K_RATIO,
              "r1": r1, "r2": r2, "r_base": r_base, "r_unit": r_unit,
              "r_switch": r_switch, "s_vdd": s_vdd}
    for prefix, values in (("n", slope), ("vsg", vsg), ("a", weight_a),
                           ("b", weight_b), ("m", ratio_m)):
        for order, value in enumerate(cubic(temperature, values, t_nom)):
            params[f"{prefix}{order}"] = value
    return params


def running_loops(v_sg, v_r1):
    """Refuse a point where either loop is dead or on a false solution."""
    if np.any(np.asarray(v_sg) < VSG_WINDOW[0]) or np.any(np.asarray(v_sg) > VSG_WINDOW[1]):
        raise BenchError(f"VSG5 outside {VSG_WINDOW[0]} to {VSG_WINDOW[1]} V")
    if np.any(np.asarray(v_r1) < R1_WINDOW[0]) or np.any(np.asarray(v_r1) > R1_WINDOW[1]):
        raise BenchError(f"drop across R1 outside {R1_WINDOW[0]} to {R1_WINDOW[1]} V")


def filter_parameters(resistance, corner, c_load):
    """Rf from the DC run, Cf from the -3 dB frequency with the load."""
    if resistance <= 0 or corner <= 0:
        raise BenchError("filter resistance or corner not positive")
    c_total = 1.0 / (2 * math.pi * resistance * corner)
    return {"r_filter": resistance, "c_filter": c_total - c_load,
            "c_load": c_load}


def start_delay(half_time, final, ramp_end):
    """Time from the end of the supply ramp to the tap's half-way point."""
    if final < 0.5:
        raise BenchError(f"tap ends at {final:.3f} V after the ramp: dead start")
    return max(half_time - ramp_end, 0.0)


def read_transfer(path):
    """Frequency and complex response from ngspice's wrdata of v(vtap)."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    if data.shape[1] < 3 or data.shape[0] < 10:
        raise BenchError(f"{path} does not hold a frequency sweep")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def format_params(params, poles, residues, direct):
    lines = ["# Bravtr model parameters, written by benches/model.py"]
    width = max(len(name) for name in params)
    for name, value in params.items():
        lines.append(f"{name:<{width}} = {value:.12e}")
    lines += pole_fit.lines(poles, residues, direct)
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Model against transistors
# ------------------------------------------------------------------------------
def read_sweep(path):
    """temperature -> VREF from the model's sweep file."""
    try:
        text = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    if not text or text[0].strip() != "temp_c,vref_v":
        raise BenchError(f"{path} has no temp_c,vref_v header")
    sweep = {}
    for line in text[1:]:
        try:
            temperature, vref = (float(field) for field in line.split(","))
        except ValueError as error:
            raise BenchError(f"garbled line in {path}: {line}") from error
        if not math.isfinite(vref):
            raise BenchError(f"model gives {vref} at {temperature} C")
        sweep[round(temperature)] = vref
    return sweep


def compare(model, transistors, t_nom=27):
    """Largest difference over VREF in %, and the model's box coefficient."""
    for name, curve in (("model", model), ("transistor", transistors)):
        if sorted(curve) != GRID:
            raise BenchError(f"{name} curve does not cover -40 to 125 C by 1 C")
    error = max(abs(model[t] - transistors[t]) / transistors[t] for t in GRID)
    values = [model[t] for t in GRID]
    tc_ppm = (max(values) - min(values)) / (model[t_nom] * SPAN) * 1e6
    return 100 * error, tc_ppm


def run_model(params_path, folder):
    compiled = folder / "sweep.vvp"
    sources = [str(ROOT / "model" / "bravtr_model.sv"),
               str(ROOT / "model" / "bravtr_sweep.sv")]
    steps = [["iverilog", "-g2012", "-o", str(compiled)] + sources,
             ["vvp", "-n", str(compiled), f"+params={params_path}",
              f"+out={folder / 'model_sweep.csv'}"]]
    log = []
    for command in steps:
        result = subprocess.run(command, cwd=folder, capture_output=True,
                                text=True, timeout=600)
        log.append(result.stdout + result.stderr)
        (folder / "model.log").write_text("\n".join(log))
        if result.returncode != 0:
            raise BenchError(f"{command[0]} exited with {result.returncode}, "
                             "see model.log")
    return read_sweep(folder / "model_sweep.csv")


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def deck(name, header, netlist, flat=False):
    return (f"{name}\n.include {header}\n.include {netlist}\n"
            + deck_body(f"benches/{name}.sp", flat))


def main():
    try:
        header, netlist, folder = environment()
        vdd_nom = float(os.environ["SIGNOFF_VDD"])

        output = run_ngspice(deck("model_blocks", header, netlist), folder,
                             "model_blocks")
        retries = rows(output, "retries", 1)[0][0]
        params = block_parameters(rows(output, "block", 12),
                                  rows(output, "tap", 3)[0],
                                  rows(output, "supply", 4), 27, vdd_nom)

        output = run_ngspice(deck("model_filter", header, netlist), folder,
                             "model_filter")
        resistance = rows(output, "filter_r", 1)[0][0]
        corner, c_load = rows(output, "filter_corner", 2)[0]
        params.update(filter_parameters(resistance, corner, c_load))

        output = run_ngspice(deck("model_startup", header, netlist), folder,
                             "model_startup")
        half, final, ramp_end = rows(output, "startup", 3)[0]
        params["t_delay"] = start_delay(half, final, ramp_end)

        flat = is_flat(netlist.read_text())
        output = run_ngspice(deck("model_whole", header, netlist, flat),
                             folder, "model_whole")
        if "no figure" in output:
            raise BenchError("the whole reference left its operating window")
        transistors = {round(t): v for t, v in rows(output, "whole", 2)}
        ac_point, ac_r1, ac_r2 = rows(output, "ac_point", 3)[0]
        if not WINDOW[0] <= ac_point <= WINDOW[1]:
            raise BenchError(f"VREF {ac_point} V at the supply sweep's point")
        running_loops([ac_r2], [ac_r1])

        frequency, response = read_transfer(folder / "supply_transfer.txt")
        fit = pole_fit.fit(frequency, response, POLES)
        poles, residues, direct = pole_fit.normalise(fit.poles, fit.residues,
                                                     fit.direct)
        params_path = folder / "bravtr_params.txt"
        params_path.write_text(format_params(params, poles, residues, direct))

        model = run_model(params_path, folder)
        err_pct, tc_ppm = compare(model, transistors)
        with open(folder / "model_vs_transistors.csv", "w") as table:
            table.write("temp_c,model_v,transistor_v\n")
            for t in GRID:
                table.write(f"{t},{model[t]:.9e},{transistors[t]:.9e}\n")
    except (BenchError, ValueError, OSError) as error:
        fail(error)

    print(f"err_pct = {err_pct:.4f}")
    print(f"tc_ppm = {tc_ppm:.3f}")
    print(f"pole_fit_rms_db = {fit.rms_db:.3f}")
    print(f"start_delay_us = {params['t_delay'] * 1e6:.2f}")
    print(f"block_retries = {retries:.0f}")


if __name__ == "__main__":
    main()
