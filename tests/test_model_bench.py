# ==============================================================================
# test_model_bench.py    Model parameter extraction and comparison
# ==============================================================================

import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
from command_bench import BenchError  # noqa: E402

TEMPERATURES = [-40, -15, 0, 27, 50, 85, 125]


def block_lines(r1=1.0e5, n0=1.8, n1=2e-4, r2=1.2e6, vsg0=0.9, vsg1=-1.2e-3,
                a=0.5, b=2 / 3, m=1.0, r_base=7.2e5, r_unit=6.4e3):
    """Block run lines built from known parameters."""
    lines = []
    for t in TEMPERATURES:
        delta = t - 27
        vt = model.thermal_voltage(t)
        v_r1 = (n0 + n1 * delta) * vt * math.log(8)
        i_r1 = v_r1 / r1
        v_sg = vsg0 + vsg1 * delta
        i_r2 = v_sg / r2
        i_m9 = a * i_r1
        i_m10 = b * i_r2
        i_out = m * (i_m9 + i_m10)
        tap0 = i_out * r_base
        tap31 = i_out * (r_base + 31 * r_unit)
        tap = i_out * (r_base + 16 * r_unit)
        lines.append((t, i_r1, v_r1, i_r2, v_sg, i_m9, i_m10, i_out, i_out,
                      tap0, tap31, tap))
    return lines


def extract(lines, supply=((3.0, 0.7995, 0.89, 0.1), (5.5, 0.8015, 0.89, 0.1))):
    vtap = [line for line in lines if line[0] == 27][0][11]
    tap = (vtap, vtap - 10e-9 * 8.5e5, 10e-9)
    return model.block_parameters(lines, tap, list(supply), 27, 3.6)


class Rows(unittest.TestCase):
    def test_known_lines(self):
        text = "noise\nblock 27 1.5E-07 0.1\nblock -40 2 3\n"
        self.assertEqual(model.rows(text, "block", 3),
                         [(27.0, 1.5e-7, 0.1), (-40.0, 2.0, 3.0)])

    def test_garbled_line_fails(self):
        with self.assertRaises(BenchError):
            model.rows("block 27 1.5E-07 nan\n", "block", 3)
        with self.assertRaises(BenchError):
            model.rows("block 27 1.5E-07\n", "block", 3)

    def test_missing_tag_fails(self):
        with self.assertRaises(BenchError):
            model.rows("blocks 27 1 2\n", "block", 3)


class Cubic(unittest.TestCase):
    def test_known_coefficients(self):
        values = [1.0 + 2e-3 * (t - 27) - 3e-6 * (t - 27) ** 2 + 4e-9 * (t - 27) ** 3
                  for t in TEMPERATURES]
        c0, c1, c2, c3 = model.cubic(TEMPERATURES, values, 27)
        self.assertAlmostEqual(c0, 1.0, places=12)
        self.assertAlmostEqual(c1, 2e-3, places=12)
        self.assertAlmostEqual(c2, -3e-6, places=12)
        self.assertAlmostEqual(c3, 4e-9, places=14)

    def test_too_few_points(self):
        with self.assertRaises(BenchError):
            model.cubic([-40, 0, 27, 50, 125], [1, 2, 3, 4, 5], 27)


class BlockParameters(unittest.TestCase):
    def test_known_answer(self):
        params = extract(block_lines())
        self.assertAlmostEqual(params["r1"] / 1.0e5, 1.0, places=9)
        self.assertAlmostEqual(params["n0"], 1.8, places=9)
        self.assertAlmostEqual(params["n1"], 2e-4, places=11)
        self.assertAlmostEqual(params["r2"] / 1.2e6, 1.0, places=9)
        self.assertAlmostEqual(params["vsg0"], 0.9, places=9)
        self.assertAlmostEqual(params["vsg1"], -1.2e-3, places=11)
        self.assertAlmostEqual(params["a0"], 0.5, places=9)
        self.assertAlmostEqual(params["b0"], 2 / 3, places=9)
        self.assertAlmostEqual(params["m0"], 1.0, places=9)
        self.assertAlmostEqual(params["r_base"] / 7.2e5, 1.0, places=9)
        self.assertAlmostEqual(params["r_unit"] / 6.4e3, 1.0, places=9)
        self.assertAlmostEqual(params["r_switch"], 8.5e5 - 7.2e5 - 16 * 6.4e3,
                               places=3)

    def test_factor_of_two_in_a_copy(self):
        single = extract(block_lines(a=0.5))
        double = extract(block_lines(a=1.0))
        self.assertAlmostEqual(double["a0"] / single["a0"], 2.0, places=9)
        self.assertAlmostEqual(double["b0"], single["b0"], places=9)

    def test_supply_slope_sign(self):
        rising = extract(block_lines())
        falling = extract(block_lines(), supply=((3.0, 0.8015, 0.89, 0.1),
                                                 (5.5, 0.7995, 0.89, 0.1)))
        vtap = block_lines()[3][11]
        self.assertAlmostEqual(rising["s_vdd"], 0.002 / (2.5 * vtap), places=12)
        self.assertAlmostEqual(falling["s_vdd"], -rising["s_vdd"], places=12)

    def test_dead_loop_fails(self):
        lines = block_lines()
        lines[2] = lines[2][:1] + (1e-12,) + lines[2][2:]
        with self.assertRaises(BenchError):
            extract(lines)

    def test_false_solution_fails(self):
        lines = block_lines()
        lines[5] = lines[5][:4] + (3.2,) + lines[5][5:]
        with self.assertRaisesRegex(BenchError, "VSG5"):
            extract(lines)
        with self.assertRaisesRegex(BenchError, "R1"):
            extract(block_lines(), supply=((3.0, 0.7995, 0.89, 0.001),
                                           (5.5, 0.8015, 0.89, 0.1)))

    def test_tap_run_off_the_block_run_fails(self):
        lines = block_lines()
        vtap = lines[3][11]
        with self.assertRaises(BenchError):
            model.block_parameters(lines, (vtap + 0.01, vtap, 1e-8),
                                   [(3.0, 0.8, 0.89, 0.1), (5.5, 0.8, 0.89, 0.1)],
                                   27, 3.6)

    def test_no_nominal_temperature_fails(self):
        lines = [line for line in block_lines() if line[0] != 27]
        with self.assertRaises(BenchError):
            model.block_parameters(lines, (0.8, 0.79, 1e-8),
                                   [(3.0, 0.8, 0.89, 0.1), (5.5, 0.8, 0.89, 0.1)],
                                   27, 3.6)


class FilterAndStart(unittest.TestCase):
    def test_filter_capacitance(self):
        params = model.filter_parameters(2e5, 1 / (2 * math.pi * 2e5 * 25e-12), 5e-12)
        self.assertAlmostEqual(params["c_filter"] / 20e-12, 1.0, places=9)

    def test_filter_garbled(self):
        with self.assertRaises(BenchError):
            model.filter_parameters(-2e5, 3e4, 5e-12)

    def test_delay(self):
        self.assertAlmostEqual(model.start_delay(12e-6, 0.8, 10e-6), 2e-6)
        self.assertEqual(model.start_delay(9e-6, 0.8, 10e-6), 0.0)
        with self.assertRaises(BenchError):
            model.start_delay(12e-6, 0.01, 10e-6)


class Compare(unittest.TestCase):
    def curve(self, tc=100e-6):
        return {t: 0.8 * (1 + tc * (t - 27)) for t in model.GRID}

    def test_known_tc(self):
        transistors = self.curve()
        _, tc_ppm = model.compare(self.curve(), transistors)
        self.assertAlmostEqual(tc_ppm, 100.0, places=6)
        _, tc_ppm = model.compare(self.curve(-50e-6), transistors)
        self.assertAlmostEqual(tc_ppm, 50.0, places=6)

    def test_largest_error_either_sign(self):
        transistors = self.curve()
        for sign in (1, -1):
            for where, other in ((-40, 125), (125, -40)):
                curve = self.curve()
                curve[where] *= 1 + sign * 0.004
                curve[other] *= 1 - sign * 0.001
                error, _ = model.compare(curve, transistors)
                self.assertAlmostEqual(error, 0.4, places=9)

    def test_missing_degree_fails(self):
        curve = self.curve()
        del curve[3]
        with self.assertRaises(BenchError):
            model.compare(curve, self.curve())


class Sweep(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".csv", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(Path(handle.name).unlink)
        return handle.name

    def test_known_file(self):
        path = self.write("temp_c,vref_v\n-40,7.98e-01\n27,8.0e-01\n")
        self.assertEqual(model.read_sweep(path), {-40: 0.798, 27: 0.8})

    def test_bad_header_and_nan(self):
        with self.assertRaises(BenchError):
            model.read_sweep(self.write("t,v\n27,0.8\n"))
        with self.assertRaises(BenchError):
            model.read_sweep(self.write("temp_c,vref_v\n27,nan\n"))
        with self.assertRaises(BenchError):
            model.read_sweep(self.write("temp_c,vref_v\n27;0.8\n"))

    def test_missing_file(self):
        with self.assertRaises(BenchError):
            model.read_sweep("/nonexistent/model_sweep.csv")


class Transfer(unittest.TestCase):
    def test_garbled_transfer(self):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write("1 2\n3 4\n")
        handle.close()
        self.addCleanup(Path(handle.name).unlink)
        with self.assertRaises(BenchError):
            model.read_transfer(handle.name)

    def test_known_transfer(self):
        frequency = np.logspace(0, 8, 161)
        with tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False) as handle:
            for f in frequency:
                handle.write(f"{f:.6e} {1e-3:.6e} {-2e-3:.6e}\n")
        self.addCleanup(Path(handle.name).unlink)
        read, response = model.read_transfer(handle.name)
        self.assertEqual(len(read), 161)
        self.assertAlmostEqual(response[0], 1e-3 - 2e-3j)


if __name__ == "__main__":
    unittest.main()
