#!/usr/bin/env python3
# ==============================================================================
# command_bench.py    shared steps of the command benches
# ==============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


INNER = re.compile(r"\bxdut\.(x[a-z0-9]+)\.([a-z0-9_]+)", re.IGNORECASE)


def is_flat(netlist_text):
    """True for an extracted netlist, which has no block subcircuits."""
    return re.search(r"^\.subckt\s+ptat_source\b", netlist_text,
                     re.IGNORECASE | re.MULTILINE) is None


def probes(text, flat):
    """Inner net names as the netlist has them: xdut.xptat.src1 stays in a
    schematic and becomes xdut.xptat_src1 in an extracted netlist."""
    return INNER.sub(r"xdut.\1_\2", text) if flat else text


def fixture(root=ROOT, flat=False):
    """Supply, trim pins, load and the reference at code 10000, with nodesets.

    An extracted netlist defines bravtr itself, so the top wiring of the
    schematic is left out there."""
    nodesets = (root / "benches" / "nodeset.spice").read_text()
    top = "" if flat else f".include {root}/cells/bravtr.spice\n"
    return (".param code = 16\n"
            "vsup    supply 0 dc {vdd}\n"
            f".include {root}/benches/fixture.spice\n"
            + top + probes(nodesets, flat))


# First lines of a control block. An instance reports the circuit temperature
# only after an analysis, and the nodesets follow it through tnode.
SEED = """\
set num_threads=1
option reltol=1e-5
op
let tcircuit = @rsup[temp]
alterparam tnode = $&tcircuit
reset
destroy all
"""


class BenchError(RuntimeError):
    """A run that cannot give its figure."""


def environment():
    """Header, netlist and run folder that signoff hands to a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    header, netlist, folder = (Path(os.environ[name]) for name in names)
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"missing file {path}")
    folder.mkdir(parents=True, exist_ok=True)
    return header, netlist, folder


def deck_body(deck, flat=False):
    """A project deck without its title line, for the netlist in force.

    Project includes are made absolute, the nodesets are inlined, inner net
    names follow the netlist (see probes), and an extracted netlist, which
    defines bravtr itself, drops the include of the schematic's top wiring."""
    lines = (ROOT / deck).read_text().splitlines()[1:]
    body = []
    for line in lines:
        match = re.match(r"^\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match and not match.group(1).startswith("/"):
            name = match.group(1)
            if name == "cells/bravtr.spice" and flat:
                continue
            if name == "benches/nodeset.spice":
                body.append((ROOT / name).read_text())
                continue
            line = f".include {ROOT / name}"
        body.append(line)
    return probes("\n".join(body) + "\n", flat)


def run_ngspice(deck_text, folder, name):
    """Run one deck in folder and return its output; fail on any error."""
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True, timeout=1500)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}, see {name}.log")
    for line in output.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "no error" not in line.lower():
            raise BenchError(f"ngspice reported: {line.strip()}")
    return output


def figures(output):
    """Every 'name = number' line of an ngspice output."""
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def fail(message):
    print(f"command bench failed: {message}", file=sys.stderr)
    sys.exit(1)
