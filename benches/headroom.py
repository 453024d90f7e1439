#!/usr/bin/env python3
# ==============================================================================
# headroom.py    VDS less VDSAT of every analog MOS
# ==============================================================================

import re
import sys

from command_bench import (SEED, BenchError, environment, fail, fixture,
                           run_ngspice)

INSTANCES = {"ptat_source": "xptat", "vtp_source": "xvtp",
             "sum_mirror": "xsum", "output_filter": "xfilter"}
MOS = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+"
                 r"sky130_fd_pr__([np])fet_g5v0d10v5\b", re.IGNORECASE)

# Switches, logic and start-up devices are on or off by design, and diodes
# are saturated by construction.
SKIPPED = re.compile(r"^x(s\d|i\d|b\d|ms$|mn$|mi\d)", re.IGNORECASE)
VALUE = re.compile(r"^@m\.(\S+)\.msky130_fd_pr__[np]fet_g5v0d10v5\[(\w+)\]\s*=\s*(\S+)")

WINDOW = re.compile(r"^(vop|vr1|vr2)\s*=\s*(\S+)")

CONTROL = """\
{fixture}
.control
{seed}
op
let vop = v(vref)
let vr1 = v(vdd) - v(xdut.xptat.src1)
let vr2 = v(vdd) - v(xdut.xvtp.g5)
print vop vr1 vr2
{prints}
.endc
.end
"""


def devices(netlist):
    """(path, kind) of every MOS that must stay saturated."""
    found, cell = [], None
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cell = words[1].lower()
        elif words and words[0].lower() == ".ends":
            cell = None
        elif cell in INSTANCES:
            match = MOS.match(line.strip())
            if not match:
                continue
            name, drain, gate = (match.group(i).lower() for i in (1, 2, 3))
            if SKIPPED.match(name) or drain == gate:
                continue
            found.append((f"xdut.{INSTANCES[cell]}.{name}", match.group(6).lower()))
    return found


def main():
    from command_bench import ROOT
    try:
        header, netlist, folder = environment()
        mos = devices(netlist.read_text())
        if not mos:
            raise BenchError("no MOS found in the netlist")
        prints = "\n".join(
            f"print @m.{path}.msky130_fd_pr__{kind}fet_g5v0d10v5[isub] "
            f"@m.{path}.msky130_fd_pr__{kind}fet_g5v0d10v5[id] "
            f"@m.{path}.msky130_fd_pr__{kind}fet_g5v0d10v5[vds] "
            f"@m.{path}.msky130_fd_pr__{kind}fet_g5v0d10v5[vdsat]" for path, kind in mos)
        deck = (f"headroom: VDS less VDSAT at the operating point\n"
                f".include {header}\n.include {netlist}\n"
                + CONTROL.format(fixture=fixture(ROOT), seed=SEED, prints=prints))
        output = run_ngspice(deck, folder, "headroom")
    except (BenchError, OSError) as error:
        fail(error)

    state = {}
    for line in output.splitlines():
        match = WINDOW.match(line.strip())
        if match:
            state[match.group(1)] = float(match.group(2))
    # a dead reference has no headroom figure
    if len(state) != 3:
        fail("the operating point was not printed")
    if not (0.704 <= state["vop"] <= 0.896 and state["vr1"] >= 0.020
            and state["vr2"] >= 0.5):
        fail(f"a loop is outside its operating window: {state}")

    values = {}
    for line in output.splitlines():
        match = VALUE.match(line.strip())
        if match:
            values.setdefault(match.group(1).lower(), {})[match.group(2)] = float(match.group(3))
    rows = []
    for path, _ in mos:
        entry = values.get(path.lower(), {})
        if "vds" not in entry or "vdsat" not in entry:
            fail(f"no VDS or VDSAT printed for {path}")
        rows.append((abs(entry["vds"]) - abs(entry["vdsat"]), path,
                     abs(entry["vds"]), abs(entry["vdsat"])))
    rows.sort()
    for margin, path, vds, vdsat in rows:
        print(f"# {path:28s} vds {vds:7.3f}  vdsat {vdsat:6.3f}  margin {margin:7.3f} V")
    print(f"headroom_min_v = {rows[0][0]:.4f}")

    # substrate current of the output cascodes, which leaves into R3
    output = values.get("xdut.xsum.xm12b", {})
    cascodes = [values.get(f"xdut.xsum.{name}", {}) for name in ("xm12b", "xm12c")]
    if not output.get("id") or any("isub" not in entry for entry in cascodes):
        fail("no substrate current printed for the output cascodes")
    share = sum(abs(entry["isub"]) for entry in cascodes) / abs(output["id"]) * 100
    print(f"isub_output_pct = {share:.3e}")


if __name__ == "__main__":
    main()
