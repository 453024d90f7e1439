#!/usr/bin/env python3
# ==============================================================================
# datasheet_plots.py    Draws the datasheet PNGs in doc/ from sign-off runs
# ==============================================================================
"""Writes doc/vref_temperature.png, doc/vref_supply.png,
doc/ripple_rejection.png, doc/startup.png, doc/trim.png and doc/mismatch.png
from the run folders of a sign-off run (default build/signoff/bravtr/spec).
Generated files; rerun after each sign-off run."""
import argparse
import csv
import dataclasses
import glob
import math
import re
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_SPEC = ROOT / "build" / "signoff" / "bravtr" / "spec"
DOC = ROOT / "doc"
GENERATOR = "doc/datasheet_plots.py"

CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "black", "slow_cold": "tab:blue", "fast_hot": "tab:red"}
SPARE_COLOURS = ("tab:green", "tab:purple", "tab:orange", "tab:brown")
MARKERS = ("o", "v", "^", "s", "D")
CODE_STYLES = {0: ":", 16: "-", 31: "-."}

UNTRIMMED = 16
MODEL_TEMP = 27

# figure size in inches at 100 dpi
WIDTH = 6.4
HEIGHT = 4.0
DPI = 100

PARAM_NAMES = ("t_nom", "vdd_nom", "k_ratio", "r1", "n0", "n1", "n2", "n3",
               "r2", "vsg0", "vsg1", "vsg2", "vsg3", "a0", "a1", "a2", "a3",
               "b0", "b1", "b2", "b3", "m0", "m1", "m2", "m3",
               "r_base", "r_unit", "r_switch", "s_vdd",
               "r_filter", "c_filter", "c_load", "t_delay", "direct",
               "pole_count")
MODEL_HEADER = "temp_c,model_v,transistor_v"
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15}


class PlotError(Exception):
    pass


@dataclass
class Run:
    bench: str
    name: str
    folder: Path
    spec: Path
    corner: str
    conditions: dict
    sample: int | None


@dataclass
class Model:
    table: dict | None
    params: dict | None
    poles: list | None


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------
def read_columns(path, count):
    """Rows of numbers from a curve file, # lines skipped."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from error
    rows = []
    for number, line in enumerate(lines, start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split()
        if len(fields) != count:
            raise PlotError(f"{path}, line {number}: {len(fields)} columns, "
                            f"{count} expected")
        try:
            values = tuple(float(field) for field in fields)
        except ValueError:
            raise PlotError(f"{path}, line {number}: not a number: "
                            f"{line.strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise PlotError(f"{path}, line {number}: {line.strip()}")
        rows.append(values)
    if len(rows) < 2:
        raise PlotError(f"{path} holds {len(rows)} data rows, no curve")
    return rows


def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise PlotError(f"not a SPICE number: {text}")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def ramp_end(deck_text):
    """End of the supply ramp vsup pwl (0 0 T {vdd}), in seconds."""
    match = re.search(r"(?im)^vsup\s+\S+\s+\S+.*?\bpwl\s*\(\s*0\s+0\s+(\S+)",
                      deck_text)
    if not match:
        raise PlotError("no supply ramp 'vsup ... pwl (0 0 T ...)' in the deck")
    return spice_number(match[1])


def parse_run_name(name):
    """Folder name -> corner, conditions and mismatch sample."""
    pair = re.compile(r"_([a-z]+)_(-?\d+(?:\.\d+)?(?:e[-+]?\d+)?)$")
    conditions = {}
    rest = name
    while match := pair.search(rest):
        conditions[match[1]] = float(match[2])
        rest = rest[:match.start()]
    if not rest:
        raise PlotError(f"run folder {name} names no corner")
    sample = conditions.pop("sample", None)
    return rest, conditions, None if sample is None else int(sample)


def run_conditions(deck_text):
    """Process, supply and temperature from signoff's title of a run deck."""
    first = deck_text.splitlines()[0] if deck_text else ""
    match = re.match(r"\*\s*run at (\w+), ([-\d.]+) V, ([-\d.]+) C", first,
                     re.I)
    if not match:
        raise PlotError(f"run deck title '{first}' gives no conditions")
    return match[1], float(match[2]), float(match[3])


def read_figure(log_text, name):
    """The value printed as 'name = number' in a run log."""
    if re.search(r"(?m)^no figure", log_text):
        raise PlotError("the run printed no figure")
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", log_text)
    if not found:
        raise PlotError(f"the run printed no {name}")
    try:
        value = float(found[-1])
    except ValueError:
        raise PlotError(f"{name} = {found[-1]} is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{name} = {found[-1]}")
    return value


def read_params(path):
    """Model parameters and the pole set, pairs listed once."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from error
    values = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        name, equals, text = line.partition("=")
        name = name.strip()
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not equals or not re.fullmatch(r"[a-z]\w*", name) \
                or not math.isfinite(value):
            raise PlotError(f"{path}, line {number}: not 'name = value': "
                            f"{line.strip()}")
        if name in values:
            raise PlotError(f"{path} gives {name} twice")
        values[name] = value
    missing = [name for name in PARAM_NAMES if name not in values]
    if missing:
        raise PlotError(f"{path} lacks {', '.join(missing)}")

    count = values["pole_count"]
    if count != int(count) or count < 0:
        raise PlotError(f"{path}: pole_count = {count}")
    poles = []
    for k in range(1, int(count) + 1):
        names = [f"pole_{k}_re", f"pole_{k}_im",
                 f"residue_{k}_re", f"residue_{k}_im"]
        if any(name not in values for name in names):
            raise PlotError(f"{path} lacks pole {k} of {int(count)}")
        pole_re, pole_im, residue_re, residue_im = (values[n] for n in names)
        poles.append((complex(pole_re, pole_im), complex(residue_re, residue_im)))
    extra = [name for name in values if re.fullmatch(r"(pole|residue)_(\d+)_\w+",
                                                      name)
             and int(name.split("_")[1]) > count]
    if extra:
        raise PlotError(f"{path} lists {extra[0]} beyond pole_count")
    return values, poles


def read_model_table(path):
    """temperature -> (model VREF, transistor VREF)."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from error
    if not lines or lines[0].strip() != MODEL_HEADER:
        raise PlotError(f"{path} has no header {MODEL_HEADER}")
    table = {}
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            temperature, model, transistor = (float(f) for f in line.split(","))
        except ValueError:
            raise PlotError(f"{path}, line {number}: {line.strip()}") from None
        if not (math.isfinite(model) and math.isfinite(transistor)):
            raise PlotError(f"{path}, line {number}: {line.strip()}")
        table[temperature] = (model, transistor)
    if len(table) < 2:
        raise PlotError(f"{path} holds no curve")
    return table


def read_sigma_row(path):
    """(sample count, sigma/mean) of the vref_sigma row of values.csv."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from error
    if not rows or rows[0] != ["row", "where", "value", "unit", "netlist"]:
        raise PlotError(f"{path} has no header row,where,value,unit,netlist")
    found = [row for row in rows[1:] if row and row[0] == "vref_sigma"]
    if not found:
        return None
    row = found[0]
    count = re.search(r"of (\d+) samples", row[1]) if len(row) > 2 else None
    try:
        value = float(row[2])
    except (ValueError, IndexError):
        raise PlotError(f"{path}: garbled vref_sigma row {row}") from None
    if not count:
        raise PlotError(f"{path}: vref_sigma row names no sample count")
    return int(count[1]), value


def sample_statistics(values):
    """Mean, sample sigma and sigma over mean."""
    if len(values) < 2:
        raise PlotError(f"{len(values)} mismatch samples, 2 or more needed")
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    return mean, sigma, sigma / abs(mean)


# ------------------------------------------------------------------------------
# Model curves
# ------------------------------------------------------------------------------
def filter_tau(params):
    return ((params["r_base"] + UNTRIMMED * params["r_unit"]
             + params["r_switch"] + params["r_filter"])
            * (params["c_filter"] + params["c_load"]))


def supply_transfer(params, poles, frequency):
    """G(j w), conjugates added for the listed pairs."""
    s = 2j * math.pi * frequency
    total = complex(params["direct"])
    for pole, residue in poles:
        total += residue / (s - pole)
        if pole.imag > 0:
            total += residue.conjugate() / (s - pole.conjugate())
    return total


def model_rejection_db(params, poles, v_nom, frequencies):
    """The pole set is the supply transfer to vref, filter included."""
    rejection = []
    for frequency in frequencies:
        gain = v_nom * params["s_vdd"] * supply_transfer(params, poles, frequency)
        if abs(gain) == 0:
            raise PlotError(f"model gain is zero at {frequency:g} Hz")
        rejection.append(-20 * math.log10(abs(gain)))
    return rejection


def model_startup(params, v_nom, ramp_end_s, times):
    tau = filter_tau(params)
    start = ramp_end_s + params["t_delay"]
    return [0.0 if t < start else v_nom * (1 - math.exp(-(t - start) / tau))
            for t in times]


def nominal_vref(table, temperature=MODEL_TEMP):
    """The model's VREF at code 10000 and 3.6 V at a whole temperature."""
    key = round(temperature)
    if key not in table:
        raise PlotError(f"model table has no row at {key} C")
    return table[key][0]


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------
def expand(arguments):
    folders = []
    for argument in arguments:
        if any(mark in argument for mark in "*?["):
            matches = sorted(glob.glob(argument))
            if not matches:
                raise PlotError(f"nothing matches {argument}")
            folders += [Path(match) for match in matches]
        else:
            folders.append(Path(argument))
    for folder in folders:
        if not folder.is_dir():
            raise PlotError(f"no folder {folder}")
    return folders


def is_run(folder):
    # decks leave run.log, command benches command.log
    return any((folder / name).is_file()
               for name in ("run.sp", "run.log", "command.log"))


def bench_folders(folder):
    """(bench folder, spec folder) pairs under a spec or bench folder."""
    if (folder / "spec").is_dir():
        folder = folder / "spec"
    children = sorted(child for child in folder.iterdir() if child.is_dir())
    if any(is_run(child) for child in children):
        return [(folder, folder.parent)]
    return [(child, folder) for child in children]


def find_runs(folders):
    runs = {}
    for folder in folders:
        for bench, spec in bench_folders(folder):
            for child in sorted(bench.iterdir()):
                if not child.is_dir() or not is_run(child):
                    continue
                key = (bench.name, child.name)
                if key in runs:
                    raise PlotError(f"{bench.name}/{child.name} is both in "
                                    f"{runs[key].spec} and in {spec}")
                corner, conditions, sample = parse_run_name(child.name)
                runs[key] = Run(bench.name, child.name, child, spec, corner,
                                conditions, sample)
    return list(runs.values())


def corner_rank(corner):
    return (CORNERS.index(corner) if corner in CORNERS else len(CORNERS)), corner


def corner_order(run):
    return corner_rank(run.corner), sorted(run.conditions.items())


def nominal_runs(runs, bench, corners):
    """The bench's runs without mismatch, every corner present."""
    chosen = sorted((run for run in runs if run.bench == bench
                     and run.sample is None), key=corner_order)
    missing = [corner for corner in corners
               if not any(run.corner == corner for run in chosen)]
    if missing:
        raise PlotError(f"no {bench} run at {', '.join(missing)} "
                        "in the given folders")
    return chosen


def checked(run, file_name):
    """Path of a run's curve file, refused where the run printed no figure."""
    log = run.folder / "run.log"
    try:
        text = log.read_text(errors="replace")
    except OSError:
        raise PlotError(f"{run.bench}/{run.name} has no run.log") from None
    if re.search(r"(?m)^no figure", text):
        raise PlotError(f"{run.bench}/{run.name} printed no figure, "
                        "so its curve is not drawn")
    path = run.folder / file_name
    if not path.is_file():
        raise PlotError(f"{run.bench}/{run.name} has no {file_name}; "
                        "rerun the bench with the current deck")
    return path


def deck_text(run):
    try:
        return (run.folder / "run.sp").read_text(errors="replace")
    except OSError:
        raise PlotError(f"{run.bench}/{run.name} has no run.sp") from None


def colours_of(runs):
    corners = sorted({run.corner for run in runs}, key=corner_rank)
    spare = iter(SPARE_COLOURS * len(corners))
    return {corner: COLOURS.get(corner) or next(spare) for corner in corners}


def label_of(run, varying):
    words = [run.corner]
    units = {"temp": "°C"}
    for key in varying:
        if key in run.conditions:
            value = run.conditions[key]
            if key == "code":
                words.append(f"code {int(value):05b}")
            elif key == "vdd":
                words.append(f"{value:.1f} V")
            else:
                words.append(f"{value:g} {units.get(key, key)}")
    return ", ".join(words)


def varying_keys(runs):
    keys = sorted({key for run in runs for key in run.conditions})
    return [key for key in keys
            if len({run.conditions.get(key) for run in runs}) > 1]


def find_models(runs, corners):
    """Model results by corner, with a note for each one missing."""
    found = {}
    model_runs = [run for run in runs if run.bench == "model"
                  and run.sample is None]
    if not model_runs:
        print("datasheet_plots.py: note: no model runs, plots drawn "
              "without the model")
        return found
    for corner in corners:
        matching = [run for run in model_runs if run.corner == corner]
        if not matching:
            print(f"datasheet_plots.py: note: no model run at {corner}")
            continue
        folder = matching[0].folder
        table_path = folder / "model_vs_transistors.csv"
        params_path = folder / "bravtr_params.txt"
        table = read_model_table(table_path) if table_path.is_file() else None
        params, poles = (read_params(params_path) if params_path.is_file()
                         else (None, None))
        for path, value in ((table_path, table), (params_path, params)):
            if value is None:
                print(f"datasheet_plots.py: note: no {path.name} in "
                      f"{matching[0].bench}/{matching[0].name}")
        found[corner] = Model(table, params, poles)
    return found


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------
# Every input is read and checked before the first PNG is written, so a
# missing file leaves the old plots as they were.
@dataclass
class Curve:
    x: list
    y: list
    label: str
    colour: str
    style: str = "-"
    marker: str = ""
    panel: int = 0
    step: bool = False


@dataclass
class Plot:
    name: str
    title: str
    x_label: str
    y_labels: tuple
    curves: list
    log_x: bool = False
    legend_columns: int = 1
    legend_outside: bool = False
    ratios: tuple = (1,)
    x_ticks: tuple = ()


@dataclass
class Histogram:
    name: str
    title: str
    x_label: str
    values: list
    label: str
    note: str


def column(rows, index, scale=1.0):
    return [row[index] * scale for row in rows]


def temperature_plot(runs, models, corners, colours):
    chosen = nominal_runs(runs, "tc", corners)
    varying = varying_keys(chosen)
    curves = []
    for run in chosen:
        rows = read_columns(checked(run, "tc_curve.txt"), 2)
        colour = colours[run.corner]
        curves.append(Curve(column(rows, 0), column(rows, 1),
                            label_of(run, varying), colour))
        model = models.get(run.corner)
        if model and model.table:
            temperatures = sorted(model.table)
            curves.append(Curve(temperatures,
                                [model.table[t][0] for t in temperatures],
                                f"{run.corner} model", colour, "--"))
    return Plot("vref_temperature.png", "VREF against temperature, code 10000",
                "Temperature (°C)", ("VREF (V)",), curves)


def supply_plot(runs, corners, colours):
    chosen = nominal_runs(runs, "line", corners)
    varying = varying_keys(chosen)
    temperatures = sorted({run.conditions.get("temp", math.inf)
                           for run in chosen})
    curves = []
    for run in chosen:
        rows = read_columns(checked(run, "line_curve.txt"), 2)
        marker = MARKERS[temperatures.index(run.conditions.get("temp", math.inf))
                         % len(MARKERS)]
        curves.append(Curve(column(rows, 0), column(rows, 1),
                            label_of(run, varying), colours[run.corner],
                            marker=marker))
    return Plot("vref_supply.png", "VREF against supply, code 10000",
                "Supply (V)", ("VREF (V)",), curves, legend_outside=True)


def rejection_runs(runs, corners):
    """psrr runs with their code. A run without one is at code 10000, and is
    dropped where its corner also has a run named with code 10000."""
    chosen = nominal_runs(runs, "psrr", corners)
    named = {(run.corner, run.conditions.get("code")) for run in chosen}
    kept = []
    for run in chosen:
        if "code" not in run.conditions:
            if (run.corner, float(UNTRIMMED)) in named:
                continue
            run = dataclasses.replace(
                run, conditions=dict(run.conditions, code=float(UNTRIMMED)))
        kept.append(run)
    return kept


def rejection_plot(runs, models, corners, colours):
    chosen = rejection_runs(runs, corners)
    varying = [key for key in varying_keys(chosen) if key != "code"] + ["code"]
    curves = []
    modelled = []
    for run in chosen:
        rows = read_columns(checked(run, "psrr_curve.txt"), 2)
        code = int(run.conditions["code"])
        colour = colours[run.corner]
        curves.append(Curve(column(rows, 0), column(rows, 1),
                            label_of(run, varying), colour,
                            CODE_STYLES.get(code, "-")))
        model = models.get(run.corner)
        if code == UNTRIMMED and model and model.params and model.table:
            frequencies = column(rows, 0)
            rejection = model_rejection_db(model.params, model.poles,
                                           nominal_vref(model.table),
                                           frequencies)
            modelled.append(Curve(frequencies, rejection,
                                  f"{run.corner} model, code 10000", colour,
                                  "--"))
    return Plot("ripple_rejection.png",
                "Supply ripple rejection, output filter included",
                "Frequency (Hz)", ("Rejection (dB)",), curves + modelled,
                log_x=True, legend_columns=2)


def startup_plot(runs, models, corners, colours):
    chosen = nominal_runs(runs, "startup", corners)
    varying = varying_keys(chosen)
    curves = []
    ramps = set()
    for run in chosen:
        rows = read_columns(checked(run, "startup_curve.txt"), 3)
        ramp = ramp_end(deck_text(run))
        ramps.add(ramp)
        colour = colours[run.corner]
        label = label_of(run, varying)
        times_us = column(rows, 0, 1e6)
        curves.append(Curve(times_us, column(rows, 1), "", colour))
        curves.append(Curve(times_us, column(rows, 2), label, colour, panel=1))
        model = models.get(run.corner)
        if model and model.params and model.table:
            # the model's level at the run's own temperature
            _, _, temperature = run_conditions(deck_text(run))
            end = rows[-1][0]
            times = [end * k / 2000 for k in range(2001)]
            vref = model_startup(model.params,
                                 nominal_vref(model.table, temperature), ramp,
                                 times)
            curves.append(Curve([t * 1e6 for t in times], vref,
                                f"{run.corner} model", colour, "--", panel=1))
    title = "Start-up, vdd ramped from 0 V"
    if len(ramps) == 1:
        title += f" in {ramps.pop() * 1e6:g} µs"
    return Plot("startup.png", title, "Time (µs)", ("vdd (V)", "VREF (V)"),
                curves, ratios=(1, 2))


def trim_plot(runs, corners, colours):
    chosen = nominal_runs(runs, "trim", corners)
    # A corner's own conditions can be those of the trim rows (tt), so each
    # corner and set of conditions is drawn once.
    seen = {}
    for run in chosen:
        _, vdd, temp = run_conditions(deck_text(run))
        seen.setdefault((run.corner, vdd, temp), run)
    # conditions that every corner was run at are drawn solid
    shared = {(vdd, temp) for _, vdd, temp in seen
              if all((corner, vdd, temp) in seen for corner in corners)}
    curves = []
    for (corner, vdd, temp), run in seen.items():
        rows = read_columns(checked(run, "trim_curve.txt"), 2)
        if [row[0] for row in rows] != list(range(32)):
            raise PlotError(f"trim/{run.name}: trim_curve.txt does not hold "
                            "codes 0 to 31 in order")
        solid = (vdd, temp) in shared
        curves.append(Curve(column(rows, 0), column(rows, 1),
                            f"{corner}, {vdd:.1f} V, {temp:g} °C",
                            colours[corner], "-" if solid else "--",
                            "o" if solid else "v", step=True))
    return Plot("trim.png", "VREF against trim code", "Trim code",
                ("VREF (V)",), curves, x_ticks=tuple(range(0, 32, 4)))


def trim_table(runs, corners):
    """Markdown table of VREF and its step at every code, 3.6 V and 27 C.

    Raises PlotError where a step is not positive, so the printed table is
    monotonic at every corner or not printed at all."""
    columns = []
    for corner in corners:
        found = None
        for run in nominal_runs(runs, "trim", corners):
            _, vdd, temp = run_conditions(deck_text(run))
            if run.corner == corner and vdd == 3.6 and temp == 27:
                found = run
        if found is None:
            raise PlotError(f"no trim run at {corner}, 3.6 V, 27 C")
        rows = read_columns(checked(found, "trim_curve.txt"), 2)
        if [row[0] for row in rows] != list(range(32)):
            raise PlotError(f"trim/{found.name}: trim_curve.txt does not hold "
                            "codes 0 to 31 in order")
        vref = column(rows, 1)
        middle = (vref[0] + vref[31]) / 2
        steps = [None] + [100 * (vref[k] - vref[k - 1]) / middle
                          for k in range(1, 32)]
        if any(step <= 0 for step in steps[1:]):
            raise PlotError(f"trim/{found.name}: VREF does not rise at every code")
        columns.append((vref, steps))

    head = "| Code |" + "".join(f" {corner} VREF (V) | step (%) |"
                                 for corner in corners)
    lines = [head, "|---" * (1 + 2 * len(corners)) + "|"]
    for code in range(32):
        cells = [f"{code:05b}"]
        for vref, steps in columns:
            cells.append(f"{vref[code]:.5f}")
            cells.append("" if steps[code] is None else f"{steps[code]:.3f}")
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def mismatch_histogram(runs):
    samples = sorted((run for run in runs if run.bench == "vref"
                      and run.corner == "tt" and run.sample is not None
                      and not run.conditions), key=lambda run: run.sample)
    if not samples:
        raise PlotError("no vref mismatch samples at tt in the given folders")
    values = []
    for run in samples:
        try:
            text = (run.folder / "run.log").read_text(errors="replace")
            values.append(read_figure(text, "vref_v"))
        except (OSError, PlotError) as error:
            raise PlotError(f"vref/{run.name}: {error}") from None
    mean, sigma, ratio = sample_statistics(values)

    table = samples[0].spec / "values.csv"
    row = read_sigma_row(table) if table.is_file() else None
    if row and row[0] == len(values) and abs(row[1] - ratio) > 1e-6 * ratio:
        raise PlotError(f"{table} gives sigma/mean {row[1]:.6g}, the sample "
                        f"logs {ratio:.6g}")
    note = (f"mean {mean:.4f} V\nsigma {sigma * 1e3:.2f} mV\n"
            f"sigma/mean {100 * ratio:.3f} %")
    return Histogram("mismatch.png",
                     "Untrimmed VREF of the mismatch samples, 3.6 V, 27 °C",
                     "VREF, code 10000 (V)", values,
                     f"tt, {len(values)} samples", note)


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------
def new_figure(ratios=(1,)):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 9, "legend.fontsize": 8,
                         "axes.titlesize": 10})
    figure, axes = plt.subplots(len(ratios), 1, figsize=(WIDTH, HEIGHT),
                                dpi=DPI, sharex=True, squeeze=False,
                                gridspec_kw={"height_ratios": ratios})
    axes = list(axes[:, 0])
    for axis in axes:
        axis.grid(True, which="major", alpha=0.5)
        axis.grid(True, which="minor", alpha=0.15)
    return figure, axes


def save(figure, out, name):
    import matplotlib.pyplot as plt

    path = out / name
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": GENERATOR})
    plt.close(figure)
    try:
        shown = path.resolve().relative_to(ROOT)
    except ValueError:
        shown = path
    print(f"datasheet_plots.py: wrote {shown}")


def draw_plot(plot, out):
    figure, axes = new_figure(plot.ratios)
    for curve in plot.curves:
        axis = axes[curve.panel]
        options = {"color": curve.colour, "linestyle": curve.style,
                   "linewidth": 1.2}
        if curve.label:
            options["label"] = curve.label
        if curve.marker:
            options.update(marker=curve.marker, markersize=3)
        if curve.step:
            axis.step(curve.x, curve.y, where="mid", **options)
        else:
            axis.plot(curve.x, curve.y, **options)
    for axis, label in zip(axes, plot.y_labels):
        axis.set_ylabel(label)
        if plot.log_x:
            axis.set_xscale("log")
        if not axis.get_legend_handles_labels()[0]:
            continue
        if plot.legend_outside:
            axis.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0))
        else:
            axis.legend(ncol=plot.legend_columns)
    if plot.x_ticks:
        axes[-1].set_xticks(plot.x_ticks)
    axes[0].set_title(plot.title)
    axes[-1].set_xlabel(plot.x_label)
    save(figure, out, plot.name)


def draw_histogram(histogram, out):
    figure, (axis,) = new_figure()
    bins = max(8, round(math.sqrt(len(histogram.values))))
    axis.hist(histogram.values, bins=bins, color="tab:blue", edgecolor="black",
              linewidth=0.5, label=histogram.label)
    axis.text(0.02, 0.96, histogram.note, transform=axis.transAxes, va="top",
              ha="left", bbox={"facecolor": "white", "edgecolor": "0.7"})
    axis.set_title(histogram.title)
    axis.set_xlabel(histogram.x_label)
    axis.set_ylabel("Samples")
    axis.legend(loc="upper right")
    save(figure, out, histogram.name)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="datasheet_plots.py",
        description="Draw the datasheet plots from sign-off run folders.")
    parser.add_argument("folders", nargs="*", default=[str(DEFAULT_SPEC)],
                        help="spec folders (or bench folders within them); "
                             "globs are expanded")
    parser.add_argument("--corners", default=",".join(CORNERS),
                        help="corners every plot must show")
    parser.add_argument("--out", default=str(DOC), help="folder for the PNGs")
    parser.add_argument("--trim-table", action="store_true",
                        help="print the trim table in Markdown and draw nothing")
    args = parser.parse_args(argv)
    corners = [corner for corner in args.corners.split(",") if corner]
    out = Path(args.out)
    try:
        if not out.is_dir():
            raise PlotError(f"no folder {out}")
        runs = find_runs(expand(args.folders))
        if not runs:
            raise PlotError(f"no run folders in {', '.join(args.folders)}")
        if args.trim_table:
            print(trim_table(runs, corners))
            return
        models = find_models(runs, corners)
        colours = colours_of(runs)
        plots = [temperature_plot(runs, models, corners, colours),
                 supply_plot(runs, corners, colours),
                 rejection_plot(runs, models, corners, colours),
                 startup_plot(runs, models, corners, colours),
                 trim_plot(runs, corners, colours)]
        histogram = mismatch_histogram(runs)
    except PlotError as error:
        sys.exit(f"datasheet_plots.py: {error}")

    for plot in plots:
        draw_plot(plot, out)
    draw_histogram(histogram, out)


if __name__ == "__main__":
    main()
