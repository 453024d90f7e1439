#!/usr/bin/env python3
# ==============================================================================
# tc_rtc.py    tc sweep with res_xhigh_po coefficients restored
# ==============================================================================

from command_bench import (BenchError, deck_body, environment, fail, figures,
                           is_flat, run_ngspice)
from netlist_edit import COMBINED, REFERENCE, NetlistError, restore_resistor_tc

# figure name and the kit statement of the body coefficient that it restores
LIBRARIES = [("tc_ppm", "combined", COMBINED), ("tc_ref_ppm", "reference", REFERENCE)]


def main():
    results = {}
    try:
        header, netlist, folder = environment()
        for figure, library, body_tc1 in LIBRARIES:
            text = netlist.read_text()
            edited, count = restore_resistor_tc(text, body_tc1)
            cells = folder / f"cells_rtc_{library}.spice"
            cells.write_text(edited)
            deck = (f"tc_rtc: tc sweep, {count} res_xhigh_po with the {library} "
                    f"library's coefficients\n"
                    f".include {header}\n"
                    f".include {cells}\n"
                    + deck_body("benches/tc.sp", is_flat(text)))
            found = figures(run_ngspice(deck, folder, f"tc_rtc_{library}"))
            if "tc_ppm" not in found:
                raise BenchError(f"the {library} sweep printed no tc_ppm "
                                 "(a loop outside its window)")
            results[figure] = found["tc_ppm"]
    except (BenchError, NetlistError, OSError) as error:
        fail(error)
    for figure, value in results.items():
        print(f"{figure} = {value:.3f}")


if __name__ == "__main__":
    main()
