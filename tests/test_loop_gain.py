# ==============================================================================
# test_loop_gain.py    tests of the loop-gain arithmetic
# ==============================================================================

import cmath
import math
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from command_bench import BenchError  # noqa: E402
from loop_gain import combine, phase_margin, read_complex  # noqa: E402

CASES = ROOT / "tests" / "cases"


def two_pole(f, gain=1000.0, f1=1e3, f2=1e6):
    return gain / ((1 + 1j * f / f1) * (1 + 1j * f / f2))


def grid(start=10.0, stop=1e9, per_decade=40):
    count = int(round(math.log10(stop / start) * per_decade)) + 1
    return [start * 10 ** (k / per_decade) for k in range(count)]


def exact_margin(loop, low=10.0, high=1e9):
    """Crossover by bisection on the closed form, and its margin."""
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(loop(middle)) > 1:
            low = middle
        else:
            high = middle
    return low, 180 + math.degrees(cmath.phase(loop(low)))


class Margin(unittest.TestCase):

    def test_two_pole_known_answer(self):
        freq = grid()
        dc_db, f_cross, margin = phase_margin(freq, [two_pole(f) for f in freq])
        f_exact, m_exact = exact_margin(two_pole)
        self.assertAlmostEqual(dc_db, 60.0, delta=0.01)
        self.assertAlmostEqual(f_cross / f_exact, 1, delta=0.01)
        self.assertAlmostEqual(margin, m_exact, delta=0.3)
        self.assertAlmostEqual(margin, 51.8, delta=0.5)

    def test_third_pole_lowers_margin(self):
        loop = lambda f: two_pole(f) / (1 + 1j * f / 2e6)  # noqa: E731
        freq = grid()
        _, _, margin = phase_margin(freq, [loop(f) for f in freq])
        _, m_exact = exact_margin(loop)
        self.assertAlmostEqual(margin, m_exact, delta=0.3)
        self.assertLess(margin, 35)

    def test_worst_crossing_in_both_orders(self):
        # The gain crosses 1 twice (down near 3 kHz, up again, down near
        # 3 MHz) with a different phase at each crossing, in both orders.
        freq = grid()

        def shaped(f, first, second):
            dip = 10 * 10 ** (-1.5 * math.exp(-math.log10(f / 3e3) ** 2 * 4))
            roll = 1 / (1 + (f / 3e5) ** 2)
            phase = 0 if f < 300 else first if f < 1e5 else second
            return dip * roll * cmath.exp(1j * math.radians(phase))

        for first, second in ((-150, -100), (-100, -150)):
            gains = [shaped(f, first, second) for f in freq]
            crossings = sum(1 for k in range(1, len(freq))
                            if abs(gains[k - 1]) > 1 >= abs(gains[k]))
            self.assertEqual(crossings, 2)
            _, f_cross, margin = phase_margin(freq, gains)
            self.assertAlmostEqual(margin, 30, delta=0.01)
            self.assertEqual(f_cross < 1e5, first == -150)

    def test_positive_feedback_has_no_margin(self):
        freq = grid()
        _, _, margin = phase_margin(freq, [-two_pole(f) for f in freq])
        self.assertLess(margin, 1)

    def test_gain_below_one_fails(self):
        freq = grid()
        with self.assertRaises(BenchError):
            phase_margin(freq, [0.5 * two_pole(f) / 1000 for f in freq])


class DoubleInjection(unittest.TestCase):

    def test_finite_impedances(self):
        # Driver of output impedance zx, load zy: the two injections each
        # read wrong, their combination reads the true loop gain.
        freq = grid(1e3, 1e8, 10)
        v_driver, v_load, i_probe, truth = [], [], [], []
        for f in freq:
            loop = two_pole(f)
            zx = 1e6 / (1 + 1j * f / 1e5)
            zy = 2e5 / (1 + 1j * f / 3e6)
            a = zx / zy
            tv = loop + (loop + 1) * a
            ti = loop + (loop + 1) / a
            # voltage run: vy - vx = 1 with tv = -vx / vy
            vy = 1 / (1 + tv)
            v_driver.append(-tv * vy)
            v_load.append(vy)
            # current run: ti = i_driver / i_load with i_driver + i_load = 1
            i_load = 1 / (1 + ti)
            i_probe.append(-i_load)
            truth.append(loop)
        for got, want in zip(combine(v_driver, v_load, i_probe), truth):
            self.assertAlmostEqual(abs(got - want) / abs(want), 0, delta=1e-9)

    def test_sign_of_voltage_run(self):
        # T = 3 with equal impedances: Tv = Ti = 7
        got = combine([-0.875], [0.125], [-0.125])[0]
        self.assertAlmostEqual(got, 3)
        flipped = combine([0.875], [0.125], [-0.125])[0]
        self.assertLess(flipped.real, 0)


class Reading(unittest.TestCase):

    def test_missing_file_fails(self):
        with self.assertRaises(BenchError):
            read_complex(CASES / "no_such_file.txt", 2)

    def test_garbled_file_fails(self):
        with self.assertRaises(BenchError):
            read_complex(CASES / "loop_garbled.txt", 2)

    def test_wrong_column_count_fails(self):
        with self.assertRaises(BenchError):
            read_complex(CASES / "loop_garbled.txt", 1)


if __name__ == "__main__":
    unittest.main()
