# ==============================================================================
# test_datasheet_plots.py    tests of the datasheet plot inputs
# ==============================================================================

import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import datasheet_plots as plots  # noqa: E402

CASES = ROOT / "tests" / "cases"

# 0.80 V times 1e-3 per volt
DC_REJECTION_DB = -20 * math.log10(0.8e-3)


def run(name, bench="psrr"):
    corner, conditions, sample = plots.parse_run_name(name)
    return plots.Run(bench, name, ROOT, ROOT, corner, conditions, sample)


def make_run(folder, bench, name, log, files=()):
    path = folder / bench / name
    path.mkdir(parents=True)
    (path / "run.sp").write_text("* run at tt, 3.6 V, 27 C\n")
    (path / "run.log").write_text(log)
    for file_name in files:
        (path / file_name).write_text("# x y\n1 2\n3 4\n")
    return path


class Curves(unittest.TestCase):
    def test_known_file(self):
        rows = plots.read_columns(CASES / "datasheet_tc_curve.txt", 2)
        self.assertEqual(rows, [(-40, 0.809105), (27, 0.800021),
                                (125, 0.795829)])

    def test_wrdata_file(self):
        rows = plots.read_columns(CASES / "datasheet_psrr_curve.txt", 2)
        self.assertEqual(len(rows), 3)
        self.assertEqual(rows[1], (1e6, 47.2749))

    def test_wrong_column_count(self):
        with self.assertRaises(plots.PlotError):
            plots.read_columns(CASES / "datasheet_tc_curve.txt", 3)

    def test_garbled_file_fails(self):
        with self.assertRaisesRegex(plots.PlotError, "line 3"):
            plots.read_columns(CASES / "datasheet_garbled_curve.txt", 2)

    def test_empty_file_fails(self):
        with self.assertRaisesRegex(plots.PlotError, "0 data rows"):
            plots.read_columns(CASES / "datasheet_empty_curve.txt", 2)

    def test_missing_file_fails(self):
        with self.assertRaises(plots.PlotError):
            plots.read_columns(CASES / "no_such_curve.txt", 2)


class RunNames(unittest.TestCase):
    def test_corner_alone(self):
        self.assertEqual(plots.parse_run_name("fast_hot"),
                         ("fast_hot", {}, None))

    def test_conditions(self):
        self.assertEqual(plots.parse_run_name("slow_cold_temp_-40"),
                         ("slow_cold", {"temp": -40.0}, None))
        self.assertEqual(plots.parse_run_name("tt_code_31"),
                         ("tt", {"code": 31.0}, None))

    def test_sample(self):
        self.assertEqual(plots.parse_run_name("tt_temp_27_vdd_3.6_sample_12"),
                         ("tt", {"temp": 27.0, "vdd": 3.6}, 12))

    def test_deck_title(self):
        self.assertEqual(
            plots.run_conditions("* run at ss, 3.6 V, 27 C, res high\n.temp 27"),
            ("ss", 3.6, 27.0))
        self.assertEqual(plots.run_conditions("* run at ff, 5.5 V, -40 C"),
                         ("ff", 5.5, -40.0))
        with self.assertRaises(plots.PlotError):
            plots.run_conditions("startup: VDD ramped 0 to 3.0 V")

    def test_ramp_end(self):
        self.assertAlmostEqual(
            plots.ramp_end("vsup    supply 0 pwl (0 0 10u {vdd})"), 10e-6)
        self.assertAlmostEqual(
            plots.ramp_end("vsup supply 0 dc {vdd * (1 - ramp)} ac 1 "
                           "pwl (0 0 2.5meg {vdd})"), 2.5e6)
        with self.assertRaises(plots.PlotError):
            plots.ramp_end("vsup    supply 0 dc {vdd}")


class Figures(unittest.TestCase):
    def test_known_log(self):
        text = (CASES / "datasheet_run.log").read_text()
        self.assertEqual(plots.read_figure(text, "vref_v"), 0.78666)

    def test_dead_run_fails(self):
        text = (CASES / "datasheet_run_dead.log").read_text()
        with self.assertRaisesRegex(plots.PlotError, "no figure"):
            plots.read_figure(text, "vref_v")

    def test_missing_figure_fails(self):
        text = (CASES / "datasheet_run.log").read_text()
        with self.assertRaises(plots.PlotError):
            plots.read_figure(text, "settle_us")

    def test_sigma_row(self):
        self.assertEqual(plots.read_sigma_row(CASES / "datasheet_values.csv"),
                         (30, 0.013857447590040496))

    def test_values_without_header_fails(self):
        with self.assertRaises(plots.PlotError):
            plots.read_sigma_row(CASES / "datasheet_tc_curve.txt")

    def test_sample_statistics(self):
        for values in ([0.79, 0.80, 0.81], [0.81, 0.80, 0.79]):
            mean, sigma, ratio = plots.sample_statistics(values)
            self.assertAlmostEqual(mean, 0.80, places=12)
            self.assertAlmostEqual(sigma, 0.01, places=12)
            self.assertAlmostEqual(ratio, 0.0125, places=12)

    def test_one_sample_fails(self):
        with self.assertRaises(plots.PlotError):
            plots.sample_statistics([0.8])


class Params(unittest.TestCase):
    def test_known_file(self):
        params, poles = plots.read_params(CASES / "datasheet_params.txt")
        self.assertEqual(params["s_vdd"], 1e-3)
        self.assertEqual(params["c_filter"], 15e-12)
        self.assertEqual(len(poles), 1)
        self.assertAlmostEqual(poles[0][0], complex(-6283.185307180, 0))
        self.assertAlmostEqual(plots.filter_tau(params), 20e-6, delta=1e-12)

    def test_garbled_value_fails(self):
        with self.assertRaisesRegex(plots.PlotError, "s_vdd"):
            plots.read_params(CASES / "datasheet_params_garbled.txt")

    def test_missing_name_fails(self):
        with self.assertRaisesRegex(plots.PlotError, "lacks s_vdd"):
            plots.read_params(CASES / "datasheet_params_no_svdd.txt")

    def test_missing_pole_fails(self):
        with self.assertRaisesRegex(plots.PlotError, "pole 2"):
            plots.read_params(CASES / "datasheet_params_no_pole.txt")

    def test_model_table(self):
        table = plots.read_model_table(CASES / "datasheet_model.csv")
        self.assertEqual(table[27], (0.80005, 0.800021))
        self.assertEqual(plots.nominal_vref(table), 0.80005)
        self.assertEqual(sorted(table), [-40, 27, 125])

    def test_model_table_without_header_fails(self):
        with self.assertRaises(plots.PlotError):
            plots.read_model_table(CASES / "datasheet_model_garbled.csv")


class ModelCurves(unittest.TestCase):
    def setUp(self):
        self.params, self.poles = plots.read_params(CASES / "datasheet_params.txt")

    def test_rejection_at_dc_and_pole(self):
        low, pole = plots.model_rejection_db(self.params, self.poles, 0.8,
                                             [1e-3, 1e3])
        self.assertAlmostEqual(low, DC_REJECTION_DB, places=4)
        # pole at 1 kHz adds 3.01 dB, and the filter is in the pole set
        expected = DC_REJECTION_DB + 10 * math.log10(2)
        self.assertAlmostEqual(pole, expected, places=4)

    def test_pair_adds_conjugate(self):
        params, poles = plots.read_params(CASES / "datasheet_params_pair.txt")
        low, = plots.model_rejection_db(params, poles, 0.8, [1e-3])
        self.assertAlmostEqual(low, DC_REJECTION_DB, places=4)
        pole = poles[0][0]
        s = 2j * math.pi * 1e3
        closed = (abs(pole) ** 2 - s * pole.real) \
            / ((s - pole) * (s - pole.conjugate()))
        self.assertAlmostEqual(plots.supply_transfer(params, poles, 1e3),
                               closed, places=9)

    def test_startup(self):
        times = [29.9e-6, 30.1e-6, 50e-6]
        vref = plots.model_startup(self.params, 0.8, 10e-6, times)
        self.assertEqual(vref[0], 0.0)
        self.assertGreater(vref[1], 0.0)
        self.assertAlmostEqual(vref[2], 0.8 * (1 - math.exp(-1)), places=9)


class Folders(unittest.TestCase):
    def test_code_runs(self):
        runs = [run("tt"), run("tt_code_16"), run("tt_code_0"),
                run("fast_hot")]
        kept = plots.rejection_runs(runs, ["tt", "fast_hot"])
        self.assertEqual([(item.name, item.conditions["code"]) for item in kept],
                         [("tt_code_0", 0), ("tt_code_16", 16),
                          ("fast_hot", 16)])

    def test_missing_corner_fails(self):
        with self.assertRaisesRegex(plots.PlotError, "slow_cold"):
            plots.nominal_runs([run("tt"), run("tt_sample_1")], "psrr",
                               ["tt", "slow_cold"])

    def test_spec_and_bench_folders(self):
        with tempfile.TemporaryDirectory() as name:
            spec = Path(name) / "spec"
            make_run(spec, "tc", "tt_vdd_3.6", "tc_ppm = 100\n")
            make_run(spec, "vref", "tt_sample_2", "vref_v = 0.8\n")
            model = spec / "model" / "fast_hot_vdd_3.6"
            model.mkdir(parents=True)
            (model / "command.log").write_text("err_pct = 0.1\n")
            runs = plots.find_runs([spec.parent])
            self.assertEqual(sorted((item.bench, item.corner, item.sample)
                                    for item in runs),
                             [("model", "fast_hot", None), ("tc", "tt", None),
                              ("vref", "tt", 2)])
            runs = plots.find_runs([spec / "vref"])
            self.assertEqual([(item.bench, item.spec) for item in runs],
                             [("vref", spec)])
            with self.assertRaisesRegex(plots.PlotError, "both"):
                plots.find_runs([spec, spec / "vref"])

    def test_dead_run_refused(self):
        with tempfile.TemporaryDirectory() as name:
            make_run(Path(name), "tc", "tt", "no figure: a loop is outside\n",
                     ["tc_curve.txt"])
            make_run(Path(name), "tc", "fast_hot", "tc_ppm = 100\n")
            runs = {item.corner: item for item in plots.find_runs([Path(name)])}
            with self.assertRaisesRegex(plots.PlotError, "no figure"):
                plots.checked(runs["tt"], "tc_curve.txt")
            with self.assertRaisesRegex(plots.PlotError, "no tc_curve.txt"):
                plots.checked(runs["fast_hot"], "tc_curve.txt")

    def trim_runs(self, folder, falling_code=None):
        for corner in ("tt", "fast_hot"):
            path = folder / "trim" / f"{corner}_temp_27_vdd_3.6"
            path.mkdir(parents=True)
            (path / "run.sp").write_text(f"* run at {corner}, 3.6 V, 27 C\n")
            (path / "run.log").write_text("reach_pct = 12\n")
            levels = [0.7 + 0.00625 * code for code in range(32)]
            if falling_code is not None and corner == "fast_hot":
                levels[falling_code] = levels[falling_code - 1] - 1e-4
            (path / "trim_curve.txt").write_text(
                "# code vref_v\n" + "".join(f"{code} {level}\n"
                                            for code, level in enumerate(levels)))
        return plots.find_runs([folder])

    def test_trim_table_steps(self):
        with tempfile.TemporaryDirectory() as name:
            table = plots.trim_table(self.trim_runs(Path(name)),
                                     ["tt", "fast_hot"]).splitlines()
        self.assertEqual(len(table), 34)
        # 6.25 mV over the 0.796875 V midpoint
        self.assertEqual(table[3], "| 00001 | 0.70625 | 0.784 | 0.70625 | 0.784 |")

    def test_trim_table_refuses_a_falling_code(self):
        for code in (1, 31):
            with tempfile.TemporaryDirectory() as name:
                runs = self.trim_runs(Path(name), falling_code=code)
                with self.assertRaisesRegex(plots.PlotError, "does not rise"):
                    plots.trim_table(runs, ["tt", "fast_hot"])

    def test_no_matplotlib_needed(self):
        probe = ("import sys; sys.path.insert(0, 'doc'); "
                 "import datasheet_plots; print('matplotlib' in sys.modules)")
        result = subprocess.run([sys.executable, "-c", probe], cwd=ROOT,
                                capture_output=True, text=True, check=True)
        self.assertEqual(result.stdout.strip(), "False")


if __name__ == "__main__":
    unittest.main()
