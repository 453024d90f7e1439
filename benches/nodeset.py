#!/usr/bin/env python3
# ==============================================================================
# nodeset.py    Writes nodeset.spice from a typical operating point
# ==============================================================================
"""Solve the reference at tt, 3.6 V and -40, 27 and 125 C, and at 27 C and
3.0 and 5.5 V, and write every loop node as a nodeset: quadratic in the
parameter tnode (the temperature that the deck sets) and linear in {vdd}.
Three files: the core's nets as the benches name them (xdut), the brown-out
block's as they attach it (xbor), and the core's again for the bare core
that the brown-out step bench carries beside it (xbare).
Rerun after any change to the cells."""
import os
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "benches" / "nodeset.spice"
COMPARATOR = ROOT / "benches" / "nodeset_comparator.spice"
BARE = ROOT / "benches" / "nodeset_bare.spice"
CELLS = ["ptat_source", "vtp_source", "sum_mirror", "output_filter", "bravtr", "brownout"]
VDD = 3.6
TEMPS = (-40, 27, 125)
SUPPLIES = (3.0, 5.5)

# typical corner of the kit, as the sign-off header loads it
KIT = "{pdk}/sky130A/libs.tech/combined"
MODELS = [
    "continuous/parameters_fet_tt.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/tt.spice",
    "corners/tt/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
]
SWITCHES = ["MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1",
            "process_mc_factor=1", "mismatch_factor=1"]
# The ladder, the tap tree and the filter carry no loop, and their voltages
# follow the trim code. A nodeset on them biases the solution of another code
# (vtap 0.65 mV off the selected tap), so they are left to the solver.
FREE = re.compile(r"\.(tap\d+|base\d+|level\d+_\d+|trim\d_bar|trim\d_buf|vtap)$|\.xfilter\.")
# Inner nodes of resistor chains: LVS merges series resistors, so the
# extracted netlist does not name them, and a nodeset on them is an error.
CHAIN = re.compile(r"\.(r1_\d+|r2_\d+|hvc_\d+|quiet_\d+)$")
LINE = re.compile(r"^(xdut\.[\w.]+|xbor\.[\w.]+|ptat_gate|ptat_cas)\s*=\s*([-+0-9.eE]+)\s*$")


def deck(temp, vdd=VDD):
    kit = KIT.format(pdk=os.environ.get("PDK_ROOT", "/opt/pdk"))
    lines = ["nodeset operating point"]
    lines += [f".param {switch}" for switch in SWITCHES]
    lines += [f".include {kit}/{model}" for model in MODELS]
    lines += [f".temp {temp}", f".param vdd={vdd}", ".param code = 16"]
    lines += [f".include {ROOT}/cells/{cell}.spice" for cell in CELLS]
    lines += ["vsup supply 0 dc {vdd}", f".include {ROOT}/benches/fixture.spice"]
    lines += ["xbor vdd 0 vref ptat_gate ptat_cas bor_n brownout", "cbor bor_n 0 0.1p"]
    lines += [f".include {OUTPUT}", f".param tnode={temp}"] if OUTPUT.exists() else []
    lines += [f".include {COMPARATOR}"] if COMPARATOR.exists() else []
    lines += [".control", "set num_threads=1", "option reltol=1e-5", "op",
              "print all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(text):
    nodes = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        # nets of the project's own cells only, not the kit models' inner nodes
        if match and "#" not in match.group(1) and match.group(1).count(".") <= 2:
            nodes[match.group(1)] = float(match.group(2))
    return nodes


def check(nodes, vdd):
    vref = nodes.get("xdut.xfilter.vref") or nodes.get("xdut.vtap")
    live = (nodes.get("xdut.xvtp.g5", vdd) < vdd - 0.5
            and nodes.get("xdut.xptat.src1", vdd) < vdd - 0.02
            and vref is not None and 0.704 < vref < 0.896)
    if not live:
        sys.exit("nodeset.py: the operating point is not the running state")


def fit(points):
    """Quadratic through three (temperature, voltage) points."""
    (t0, v0), (t1, v1), (t2, v2) = points
    c = ((v2 - v0) / (t2 - t0) - (v1 - v0) / (t1 - t0)) / (t2 - t1)
    b = (v1 - v0) / (t1 - t0) - c * (t0 + t1)
    a = v0 - b * t0 - c * t0 * t0
    return a, b, c


def bare_name(name):
    """A core net's name on the bare core xbare, whose PTAT bias nets are
    bare_gate and bare_cas."""
    if name in ("ptat_gate", "ptat_cas"):
        return "bare_" + name[len("ptat_"):]
    return "xbare." + name[len("xdut."):]


TITLES = {
    "core": "nodeset.spice    Starting guesses for the running state",
    "comparator": "nodeset_comparator.spice    Starting guesses for the brown-out block",
    "bare": "nodeset_bare.spice    Starting guesses for the bare core",
}


def render(runs, supplies, kind="core"):
    title = TITLES[kind]
    out = ["* " + "=" * 78,
           f"* {title}",
           "* " + "=" * 78,
           "* Generated by benches/nodeset.py from operating points at tt: 3.6 V at",
           "* -40, 27 and 125 C, and 3.0 and 5.5 V at 27 C. Do not edit by hand.",
           "* Both loops are self-biased, and a DC solution that starts from zero often",
           "* needs gmin stepping, which can land in the dead state or on a false",
           "* solution of the poly resistor model. These guesses only seed the solver,",
           "* and every bench still checks the state that it measures. A deck that",
           "* runs at another temperature sets tnode to it and resets.",
           "* With uic, ngspice takes nodesets as initial values, so a power-up deck",
           "* must not carry them."]
    out.append("* tnode is that of nodeset.spice, which a deck includes first."
               if kind == "bare" else ".param tnode = 27")
    every = list(runs.values()) + list(supplies.values())
    names = sorted(name for name in set.intersection(*(set(nodes) for nodes in every))
                   if not FREE.search(name) and not CHAIN.search(name))
    names = [name for name in names if name.startswith("xbor.") == (kind == "comparator")]
    for name in names:
        a, b, c = fit([(temp, runs[temp][name]) for temp in TEMPS])
        low, high = (supplies[vdd][name] for vdd in SUPPLIES)
        slope = (high - low) / (SUPPLIES[1] - SUPPLIES[0])
        guess = (f"{{{a:.5f}{b:+.4e}*tnode{c:+.4e}*tnode*tnode"
                 f"{slope:+.4f}*(vdd-{VDD})}}")
        out.append(f".nodeset v({bare_name(name) if kind == 'bare' else name})={guess}")
    if kind != "comparator":
        out += buffers("xbare" if kind == "bare" else "xdut")
    return "\n".join(out) + "\n"


def buffers(instance):
    """Logic levels of the trim buffers, from the parameter code.

    The buffer outputs sit exactly at quiet (vdd in DC) or at 0 V. Left to
    the solver, each new code starts with every switch off and falls into
    gmin stepping, where the poly resistor model fails."""
    lines = ["* trim buffers, quiet is vdd in DC"]
    for bit in range(5):
        level = (f"(floor(code/{2 ** bit}+1e-3)"
                 f"-2*floor(code/{2 ** (bit + 1)}+1e-3))")
        lines.append(f".nodeset v({instance}.xsum.trim{bit}_buf)={{vdd*{level}}}")
        lines.append(f".nodeset v({instance}.xsum.trim{bit}_bar)={{vdd*(1-{level})}}")
    return lines


def solve(temp, vdd=VDD):
    with tempfile.TemporaryDirectory() as work:
        path = pathlib.Path(work) / "op.sp"
        path.write_text(deck(temp, vdd))
        (pathlib.Path(work) / ".spiceinit").write_text(
            "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=work,
                                capture_output=True, text=True, timeout=300)
    nodes = parse(result.stdout)
    if not nodes:
        sys.exit(f"nodeset.py: no node voltages at {temp} C\n"
                 + result.stdout[-2000:] + result.stderr[-2000:])
    check(nodes, vdd)
    return nodes


def main():
    runs = {temp: solve(temp) for temp in TEMPS}
    supplies = {vdd: solve(27, vdd) for vdd in SUPPLIES}
    OUTPUT.write_text(render(runs, supplies))
    COMPARATOR.write_text(render(runs, supplies, "comparator"))
    BARE.write_text(render(runs, supplies, "bare"))
    print(f"nodeset.py: {len(runs[27])} nodes written to {OUTPUT.relative_to(ROOT)}, "
          f"{COMPARATOR.relative_to(ROOT)} and {BARE.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
