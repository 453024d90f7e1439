#!/usr/bin/env python3
# ==============================================================================
# tc_rtc.py    tc sweep with res_xhigh_po coefficients restored
# ==============================================================================

import sys

from command_bench import (BenchError, deck_body, environment, fail, figures,
                           run_ngspice)
from netlist_edit import NetlistError, restore_resistor_tc


def main():
    try:
        header, netlist, folder = environment()
        edited, count = restore_resistor_tc(netlist.read_text())
        (folder / "cells_rtc.spice").write_text(edited)
        deck = (f"tc_rtc: tc sweep, {count} res_xhigh_po with coefficients\n"
                f".include {header}\n"
                f".include {folder / 'cells_rtc.spice'}\n"
                + deck_body("benches/tc.sp"))
        found = figures(run_ngspice(deck, folder, "tc_rtc"))
    except (BenchError, NetlistError, OSError) as error:
        fail(error)
    if "tc_ppm" not in found:
        fail("the sweep printed no tc_ppm (a loop outside its window)")
    print(f"tc_ppm = {found['tc_ppm']:.3f}")


if __name__ == "__main__":
    main()
