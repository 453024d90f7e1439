# ==============================================================================
# test_pole_fit.py    tests of the pole-residue fit
# ==============================================================================

import io
import math
import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import pole_fit  # noqa: E402

CASES = ROOT / "tests" / "cases"
TWO_PI = 2 * math.pi

# -64 dB at DC, -22 dB near 1 MHz, -58 dB at 100 MHz
POLES = np.array([-TWO_PI * 300, -TWO_PI * 2e4, TWO_PI * complex(-5e5, 1e6)])
RESIDUES = np.array([TWO_PI * 0.3, -TWO_PI * 28, TWO_PI * complex(4e4, 2e4)])
DIRECT = 1e-3


def grid():
    return np.logspace(0, 8, 161)


def known():
    return pole_fit.evaluate(POLES, RESIDUES, DIRECT, grid())


def by_pole(poles, residues):
    order = np.lexsort((poles.imag, poles.real))
    return poles[order], residues[order]


class KnownSet(unittest.TestCase):
    def test_recovers_poles(self):
        result = pole_fit.fit(grid(), known(), 4)
        found, _ = by_pole(result.poles, result.residues)
        expected, _ = by_pole(POLES, RESIDUES)
        self.assertEqual(found.size, 3)
        np.testing.assert_allclose(found, expected, rtol=1e-3)
        self.assertLess(result.rms_db, 0.01)

    def test_real_poles_are_real(self):
        result = pole_fit.fit(grid(), known(), 4)
        real = result.poles.imag == 0
        self.assertEqual(int(np.sum(real)), 2)
        self.assertTrue(np.all(result.residues[real].imag == 0))
        self.assertTrue(np.all(result.poles[~real].imag > 0))
        self.assertTrue(np.all(result.poles.real < 0))

    def test_response_matches(self):
        result = pole_fit.fit(grid(), known(), 4)
        model = pole_fit.evaluate(result.poles, result.residues, result.direct, grid())
        error = 20 * np.log10(np.abs(model / known()))
        self.assertLess(math.sqrt(np.mean(error ** 2)), 0.01)


class ScaleAndSign(unittest.TestCase):
    def setUp(self):
        self.single = pole_fit.fit(grid(), known(), 4)

    def test_double_response(self):
        double = pole_fit.fit(grid(), 2 * known(), 4)
        self.assertAlmostEqual(double.direct / self.single.direct, 2.0, places=6)
        ratio = (pole_fit.dc_value(double.poles, double.residues, double.direct)
                 / pole_fit.dc_value(self.single.poles, self.single.residues,
                                     self.single.direct))
        self.assertLess(abs(ratio - 2), 2e-6)
        _, single = by_pole(self.single.poles, self.single.residues)
        _, twice = by_pole(double.poles, double.residues)
        np.testing.assert_allclose(twice, 2 * single, rtol=1e-6)

    def test_negated_response(self):
        negated = pole_fit.fit(grid(), -known(), 4)
        _, single = by_pole(self.single.poles, self.single.residues)
        _, flipped = by_pole(negated.poles, negated.residues)
        np.testing.assert_allclose(flipped, -single, rtol=1e-6)
        self.assertAlmostEqual(negated.direct / self.single.direct, -1.0, places=6)


class Normalise(unittest.TestCase):
    def test_unit_dc_and_same_shape(self):
        poles, residues, direct = pole_fit.normalise(POLES, RESIDUES, DIRECT)
        self.assertAlmostEqual(pole_fit.dc_value(poles, residues, direct), 1.0, places=12)
        ratio = pole_fit.evaluate(poles, residues, direct, grid()) / known()
        np.testing.assert_allclose(ratio, ratio[0], rtol=1e-9)
        self.assertAlmostEqual(ratio[0].real, 1 / 6e-4, delta=1e-6 / 6e-4)

    def test_zero_dc_rejected(self):
        with self.assertRaises(ValueError):
            pole_fit.normalise([-1.0], [1.0], -1.0)

    def test_pole_at_origin_rejected(self):
        with self.assertRaises(ValueError):
            pole_fit.normalise([0.0, -1.0], [1.0, 1.0], 0.0)


class PoleOrder(unittest.TestCase):
    def test_either_order(self):
        forward = pole_fit.evaluate(POLES, RESIDUES, DIRECT, grid())
        backward = pole_fit.evaluate(POLES[::-1], RESIDUES[::-1], DIRECT, grid())
        mixed = [2, 0, 1]
        shuffled = pole_fit.evaluate(POLES[mixed], RESIDUES[mixed], DIRECT, grid())
        np.testing.assert_allclose(backward, forward, rtol=1e-12)
        np.testing.assert_allclose(shuffled, forward, rtol=1e-12)


class Lines(unittest.TestCase):
    def test_round_trip(self):
        buffer = io.StringIO()
        pole_fit.write(buffer, POLES, RESIDUES, DIRECT)
        values = dict(line.split(" = ") for line in buffer.getvalue().splitlines())
        self.assertEqual(values["pole_count"], "3")
        self.assertEqual(values["pole_3_im"], "%.12e" % (TWO_PI * 1e6))
        count = int(values["pole_count"])
        poles = [complex(float(values["pole_%d_re" % k]), float(values["pole_%d_im" % k]))
                 for k in range(1, count + 1)]
        residues = [complex(float(values["residue_%d_re" % k]),
                            float(values["residue_%d_im" % k])) for k in range(1, count + 1)]
        again = pole_fit.evaluate(poles, residues, float(values["direct"]), grid())
        np.testing.assert_allclose(again, known(), rtol=1e-11)


class GarbledInput(unittest.TestCase):
    def assertRejected(self, frequency, response, count=4):
        with self.assertRaises(ValueError):
            pole_fit.fit(frequency, response, count)

    def test_length_mismatch(self):
        self.assertRejected(grid(), known()[:-1])

    def test_frequency_not_positive(self):
        frequency = grid()
        frequency[0] = 0.0
        self.assertRejected(frequency, known())
        self.assertRejected(-grid()[::-1], known())

    def test_frequency_not_increasing(self):
        frequency = grid()
        frequency[[10, 11]] = frequency[[11, 10]]
        self.assertRejected(frequency, known())
        frequency = grid()
        frequency[11] = frequency[10]
        self.assertRejected(frequency, known())

    def test_nan_and_inf(self):
        for bad in (math.nan, math.inf):
            frequency = grid()
            frequency[50] = bad
            self.assertRejected(frequency, known())
            response = known()
            response[50] = bad
            self.assertRejected(grid(), response)

    def test_count_out_of_range(self):
        self.assertRejected(grid(), known(), 0)
        self.assertRejected(grid(), known(), 13)

    def test_too_few_points(self):
        # 4 poles and direct need 15 points
        self.assertRejected(grid()[::12], known()[::12])
        self.assertEqual(grid()[::11].size, 15)
        pole_fit.fit(grid()[::11], known()[::11], 4)


class SupplyTransfer(unittest.TestCase):
    def setUp(self):
        data = np.loadtxt(CASES / "supply_transfer.txt")
        self.frequency = data[:, 0]
        self.response = data[:, 1] + 1j * data[:, 2]

    def test_eight_poles(self):
        self.assertAlmostEqual(20 * math.log10(abs(self.response[0])), -64.5, delta=0.5)
        result = pole_fit.fit(self.frequency, self.response, 8)
        self.assertLess(result.rms_db, 1.0)
        self.assertTrue(np.all(result.poles.real < 0))

    def test_relative_weight(self):
        # The weighted fit reaches 0.19 dB here, and the same fit with unit
        # weights only 0.57 dB, which this limit catches.
        result = pole_fit.fit(self.frequency, self.response, 8)
        self.assertLess(result.rms_db, 0.3)


if __name__ == "__main__":
    unittest.main()
