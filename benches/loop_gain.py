#!/usr/bin/env python3
# ==============================================================================
# loop_gain.py    VTP loop gain and phase margin, double injection
# ==============================================================================

import cmath
import math
import sys
from pathlib import Path

from command_bench import (SEED, BenchError, environment, fail, figures,
                           fixture, is_flat, probes, run_ngspice)
from netlist_edit import NetlistError, insert_loop_probe

# Break at the gate of follower M6, which every path of the loop passes,
# the mirror path through M8 and M7 included.
SUBCKT = "vtp_source"
NET = "d5"
INSTANCES = ["xm6"]

CONTROL = """\
.param probe_v = 1
.param probe_i = 0
{fixture}
.control
{seed}set wr_singlescale
set wr_vecnames
save vref vdd xdut.xptat.src1 xdut.xvtp.g5 {where}{net} {where}{net}_loop v.{where}vloopprobe#branch
op
let vr1 = v(vdd) - v(xdut.xptat.src1)
let vr2 = v(vdd) - v(xdut.xvtp.g5)
let vop = v(vref)
set live = 1
if vop < 0.704
  set live = 0
end
if vop > 0.896
  set live = 0
end
if vr1 < 0.020
  set live = 0
end
if vr2 < 0.5
  set live = 0
end
echo "live = $live"

ac dec 40 10 1g
wrdata {folder}/voltage.txt v({where}{net}) v({where}{net}_loop)
alterparam probe_v = 0
alterparam probe_i = 1
reset
ac dec 40 10 1g
wrdata {folder}/current.txt i(v.{where}vloopprobe)
.endc
.end
"""


# ------------------------------------------------------------------------------
# Loop gain from the two injections
# ------------------------------------------------------------------------------
def read_complex(path, columns):
    """Frequency and complex columns of a wrdata file (single scale, names)."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"missing data file {path}")
    rows = path.read_text().splitlines()
    if len(rows) < 3:
        raise BenchError(f"too few lines in {path}")
    freq, data = [], [[] for _ in range(columns)]
    for number, row in enumerate(rows[1:], start=2):
        fields = row.split()
        if len(fields) != 1 + 2 * columns:
            raise BenchError(f"{path.name} line {number}: {len(fields)} fields")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path.name} line {number}: not numbers") from None
        freq.append(values[0])
        for column in range(columns):
            data[column].append(complex(values[1 + 2 * column], values[2 + 2 * column]))
    return freq, data


def combine(v_driver, v_load, i_probe):
    """Middlebrook's T from voltage injection (Tv) and current injection (Ti)."""
    gains = []
    for vx, vy, ip in zip(v_driver, v_load, i_probe):
        tv = -vx / vy
        i_load = -ip
        i_driver = 1 + ip
        ti = i_driver / i_load
        gains.append((tv * ti - 1) / (tv + ti + 2))
    return gains


def phase_margin(freq, gains):
    """DC gain in dB, and the worst phase margin with its crossover frequency.

    The phase is unwrapped from its principal value at the lowest frequency.
    A loop whose gain at the lowest frequency is negative (positive feedback
    with a gain above 1, a latch) has no margin at all. Every crossing of
    |T| = 1 from above counts, and the smallest margin is returned.
    """
    if len(freq) != len(gains) or len(freq) < 2:
        raise BenchError("loop gain has too few points")
    if abs(gains[0]) <= 1:
        raise BenchError("loop gain is below 1 at the lowest frequency")
    phases, previous, offset = [], None, 0.0
    for gain in gains:
        raw = math.degrees(cmath.phase(gain))
        if previous is not None:
            while raw + offset - previous > 180:
                offset -= 360
            while raw + offset - previous < -180:
                offset += 360
        previous = raw + offset
        phases.append(previous)
    if abs(phases[0]) > 90:
        phases = [180.0 for _ in phases]
    worst = None
    for k in range(1, len(freq)):
        high, low = abs(gains[k - 1]), abs(gains[k])
        if high > 1 >= low:
            share = math.log(high) / (math.log(high) - math.log(low))
            f_cross = freq[k - 1] * (freq[k] / freq[k - 1]) ** share
            phase = phases[k - 1] + share * (phases[k] - phases[k - 1])
            margin = 180 - abs(phase)
            if worst is None or margin < worst[1]:
                worst = (f_cross, margin)
    if worst is None:
        raise BenchError("loop gain never falls to 1 in the sweep")
    return 20 * math.log10(abs(gains[0])), worst[0], worst[1]


def main():
    try:
        header, netlist, folder = environment()
        text = netlist.read_text()
        flat = is_flat(text)
        if flat:
            # the extracted core is one subcircuit, and M6 is its fingers
            subckt, net, instances, where = "bravtr", f"xvtp_{NET}", None, "xdut."
        else:
            subckt, net, instances, where = SUBCKT, NET, INSTANCES, "xdut.xvtp."
        edited = insert_loop_probe(text, subckt, net, instances)
        (folder / "cells_probe.spice").write_text(edited)
        root = Path(__file__).resolve().parent.parent
        deck = (f"loop: {SUBCKT} loop broken at the gate of M6\n"
                f".include {header}\n"
                f".include {folder / 'cells_probe.spice'}\n"
                + probes(CONTROL.format(fixture=fixture(root, flat), seed=SEED, net=net,
                                        where=where, folder=folder), flat))
        found = figures(run_ngspice(deck, folder, "loop"))
        if found.get("live") != 1:
            raise BenchError("a loop is outside its operating window")
        freq, (v_driver, v_load) = read_complex(folder / "voltage.txt", 2)
        freq_i, (i_probe,) = read_complex(folder / "current.txt", 1)
        if freq_i != freq:
            raise BenchError("the two sweeps have different frequencies")
        dc_db, f_cross, margin = phase_margin(freq, combine(v_driver, v_load, i_probe))
    except (BenchError, NetlistError, OSError) as error:
        fail(error)
    print(f"gain_db = {dc_db:.2f}")
    print(f"crossover_mhz = {f_cross / 1e6:.4f}")
    print(f"pm_deg = {margin:.2f}")


if __name__ == "__main__":
    main()
