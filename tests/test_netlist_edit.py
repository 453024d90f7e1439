# ==============================================================================
# test_netlist_edit.py    tests of the command benches' netlist edits
# ==============================================================================

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from netlist_edit import (NetlistError, insert_loop_probe, number,  # noqa: E402
                          restore_resistor_tc)

CASES = ROOT / "tests" / "cases"

# Kit parameters at nominal, and a stand-in for the kit's poly capacitor, so
# that the restored resistor runs without the kit's model files.
NOMINAL = """\
.param sw_sky130_fd_pr__res_xhigh_po_rs = 2000
.param sw_polycd = 0
.param sw_poly_head_res = 1
.subckt sky130_fd_pr__model__parasitic__cap_p2ps a b w=1 l=1
c1 a b {w * l * 1e-16}
.ends
"""


def resistance(netlist, temp):
    """Resistance of one_resistor at temp, from an ngspice operating point."""
    deck = ("restored resistor\n" + NOMINAL + netlist +
            "x1 a 0 0 one_resistor\n"
            "i1 0 a 1u\n"
            f".temp {temp}\n"
            ".control\nset num_threads=1\nop\nprint v(a)\n.endc\n.end\n")
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "r.sp"
        path.write_text(deck)
        result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True,
                                text=True, timeout=60, cwd=folder)
    for line in result.stdout.splitlines():
        if line.strip().startswith("v(a)"):
            return float(line.split("=")[1]) / 1e-6
    raise AssertionError("ngspice printed no v(a):\n" + result.stdout + result.stderr)


class RestoreResistor(unittest.TestCase):

    def test_ratio_over_temperature(self):
        netlist, count = restore_resistor_tc((CASES / "one_resistor.spice").read_text())
        self.assertEqual(count, 1)
        hot, cold = resistance(netlist, 125), resistance(netlist, -40)
        # body tc1 -2.47e-3 and tc2 2.7e-6 about 25 C give 0.780 / 1.172
        self.assertAlmostEqual(hot / cold, 0.666, delta=0.01)

    def test_value_at_25_c(self):
        netlist, _ = restore_resistor_tc((CASES / "one_resistor.spice").read_text())
        # 2000 ohm/sq over 19.94 um by 0.634 um, plus two heads of 92 ohm
        self.assertAlmostEqual(resistance(netlist, 25) / 63.1e3, 1, delta=0.01)

    def test_no_resistor_fails(self):
        with self.assertRaises(NetlistError):
            restore_resistor_tc((CASES / "no_resistor.spice").read_text())

    def test_garbled_line_fails(self):
        with self.assertRaises(NetlistError):
            restore_resistor_tc((CASES / "garbled_resistor.spice").read_text())

    def test_missing_length_fails(self):
        with self.assertRaises(NetlistError):
            restore_resistor_tc("xr1 a b 0 sky130_fd_pr__res_xhigh_po_0p69 w=1\n")

    def test_numbers(self):
        self.assertEqual(number("2.5k"), 2500)
        self.assertAlmostEqual(number("1.2meg"), 1.2e6)
        self.assertAlmostEqual(number("3u"), 3e-6)
        with self.assertRaises(NetlistError):
            number("1.2.3")


class LoopProbe(unittest.TestCase):

    def test_gate_moved(self):
        text = (CASES / "follower_loop.spice").read_text()
        edited = insert_loop_probe(text, "vtp_source", "d5", ["xm6"])
        self.assertIn("xm6 vtp_gate d5_loop g5 g5", edited)
        self.assertIn("xm5 d5 g5 vdd vdd", edited)
        self.assertIn("vloopprobe d5_loop d5 dc 0 ac {probe_v}", edited)
        self.assertIn("iloopprobe 0 d5 dc 0 ac {probe_i}", edited)

    def test_wrong_gate_fails(self):
        text = (CASES / "follower_loop.spice").read_text()
        with self.assertRaises(NetlistError):
            insert_loop_probe(text, "vtp_source", "d5", ["xm5"])

    def test_missing_instance_fails(self):
        text = (CASES / "follower_loop.spice").read_text()
        with self.assertRaises(NetlistError):
            insert_loop_probe(text, "vtp_source", "d5", ["xm9"])

    def test_missing_subckt_fails(self):
        text = (CASES / "follower_loop.spice").read_text()
        with self.assertRaises(NetlistError):
            insert_loop_probe(text, "ptat_source", "d5", ["xm6"])

    def test_every_finger_on_the_net_moved(self):
        text = (CASES / "flat_follower.spice").read_text()
        edited = insert_loop_probe(text, "bravtr", "xvtp_d5", None)
        self.assertIn("X1 vtp_gate xvtp_d5_loop xvtp_g5", edited)
        self.assertIn("X2 xvtp_g5 xvtp_d5_loop vtp_gate", edited)
        # the drive side and the capacitor stay on the net
        self.assertIn("X0 xvtp_d5 xvtp_g5 vdd vdd", edited)
        self.assertIn("X3 xvtp_d5 vdd sky130_fd_pr__cap_mim_m3_1", edited)
        self.assertIn("vloopprobe xvtp_d5_loop xvtp_d5 dc 0", edited)

    def test_no_gate_on_the_net_fails(self):
        text = (CASES / "flat_follower.spice").read_text()
        with self.assertRaises(NetlistError):
            insert_loop_probe(text, "bravtr", "xvtp_n7", None)


if __name__ == "__main__":
    unittest.main()
