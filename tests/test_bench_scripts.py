# ==============================================================================
# test_bench_scripts.py    Headroom device list, nodeset fit, bench wiring
# ==============================================================================

import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import command_bench  # noqa: E402
import headroom  # noqa: E402
import nodeset  # noqa: E402

CASES = ROOT / "tests" / "cases"


def instances(text):
    """Cell name to its instance's nets, for each line that places a cell."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "xX":
            found[words[-1]] = words[1:-1]
    return found


def top_wiring(text):
    """bravtr_bor's instances with its ports named as the fixture names them."""
    ports = next(line.split()[2:] for line in text.splitlines()
                 if line.lower().startswith(".subckt bravtr_bor"))
    outside = {port: port for port in ports}
    outside["vss"] = "0"
    return {cell: [outside.get(net, net) for net in nets]
            for cell, nets in instances(text).items()}


def fixture_wiring():
    text = ((ROOT / "benches" / "fixture.spice").read_text()
            + (ROOT / "benches" / "comparator.spice").read_text())
    return {cell: nets for cell, nets in instances(text).items()
            if cell in ("bravtr", "brownout")}


class HeadroomDevices(unittest.TestCase):
    def test_known_cell(self):
        found = headroom.devices((CASES / "headroom_cells.spice").read_text())
        self.assertEqual(found, [("xdut.xvtp.xm5", "p"), ("xdut.xvtp.xm8_1", "n"),
                                 ("xdut.xvtp.xm8a_1", "n")])

    def test_diode_and_startup_skipped(self):
        names = [path for path, _ in
                 headroom.devices((CASES / "headroom_cells.spice").read_text())]
        self.assertNotIn("xdut.xvtp.xmc", names)
        self.assertNotIn("xdut.xvtp.xms", names)

    def test_garbled_netlist_gives_nothing(self):
        self.assertEqual(headroom.devices("XM5 d5 g5\n.ends\ngarbage"), [])


class NodesetFit(unittest.TestCase):
    def test_known_quadratic(self):
        points = [(t, 1.0 - 2e-3 * t + 3e-6 * t * t) for t in (-40, 27, 125)]
        a, b, c = nodeset.fit(points)
        self.assertAlmostEqual(a, 1.0, places=9)
        self.assertAlmostEqual(b, -2e-3, places=9)
        self.assertAlmostEqual(c, 3e-6, places=12)

    def test_order_of_points(self):
        points = [(t, 0.5 + 1e-3 * t) for t in (125, -40, 27)]
        a, b, c = nodeset.fit(points)
        self.assertAlmostEqual(b, 1e-3, places=9)
        self.assertAlmostEqual(c, 0.0, places=12)

    def test_parse_rejects_kit_nodes(self):
        text = ("xdut.vtap = 8.0e-01\nxdut.xsum.xrb1.x0.t1 = 1.0\n"
                "vsup#branch = -7e-06\nxdut.xvtp.g5 = 2.7\n")
        self.assertEqual(nodeset.parse(text), {"xdut.vtap": 0.8, "xdut.xvtp.g5": 2.7})


class NetNames(unittest.TestCase):
    def test_schematic_and_extracted(self):
        schematic = (CASES / "follower_loop.spice").read_text()
        extracted = (CASES / "flat_follower.spice").read_text()
        self.assertTrue(command_bench.is_flat(extracted))
        self.assertFalse(command_bench.is_flat(
            ".subckt ptat_source vdd vss ptat_gate ptat_cas\n.ends\n" + schematic))

    def test_inner_names_follow_the_netlist(self):
        line = "let vr1 = v(vdd) - v(xdut.xptat.src1) + v(xdut.ptat_gate)"
        self.assertEqual(command_bench.probes(line, True),
                         "let vr1 = v(vdd) - v(xdut.xptat_src1) + v(xdut.ptat_gate)")
        self.assertEqual(command_bench.probes(line, False), line)

    def test_deck_body_drops_the_top_wiring_when_flat(self):
        flat = command_bench.deck_body("benches/tc.sp", True)
        self.assertNotIn("cells/bravtr.spice", flat)
        self.assertIn("xdut.xptat_src1", flat)
        self.assertNotIn("xdut.xptat.src1", flat)
        plain = command_bench.deck_body("benches/tc.sp", False)
        self.assertIn("cells/bravtr.spice", plain)
        self.assertIn(".nodeset", plain)



class BareNames(unittest.TestCase):
    def test_core_nets_move_to_the_bare_core(self):
        self.assertEqual(nodeset.bare_name("xdut.xptat.src1"), "xbare.xptat.src1")
        self.assertEqual(nodeset.bare_name("xdut.vtp_cas"), "xbare.vtp_cas")

    def test_bias_ports_take_the_bare_nets(self):
        self.assertEqual(nodeset.bare_name("ptat_gate"), "bare_gate")
        self.assertEqual(nodeset.bare_name("ptat_cas"), "bare_cas")


class BenchWiring(unittest.TestCase):
    """The benches attach brownout beside bravtr instead of placing bravtr_bor,
    so the two wirings must agree."""

    def test_fixture_wires_as_the_top_cell(self):
        top = top_wiring((ROOT / "cells" / "bravtr_bor.spice").read_text())
        self.assertEqual(top, fixture_wiring())

    def test_swapped_bias_pins_are_told_apart(self):
        swapped = top_wiring((CASES / "bravtr_bor_swapped.spice").read_text())
        self.assertNotEqual(swapped, fixture_wiring())
        self.assertEqual(swapped["bravtr"], fixture_wiring()["bravtr"])

    def test_missing_top_cell_fails(self):
        with self.assertRaises(StopIteration):
            top_wiring("* no subcircuit here\n")


if __name__ == "__main__":
    unittest.main()
