import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "bench" / "fit.py"
CASES = ROOT / "tests" / "cases"

SLOPE = 1.2e-3
SMALL_GRID = ("--start", "0", "--stop", "40", "--step", "10", "--droop-window", "20")
NAMES = ("slope_mv_per_ns", "inl_ns", "dnl", "slope_droop_pct", "points")


def grid(start=100, stop=500, step=10):
    return [start + index * step for index in range((stop - start) // step + 1)]


def parabola(curvature):
    return [(delay, SLOPE * delay + curvature * (delay - 300) ** 2) for delay in grid()]


def line_with_last_point_moved(shift):
    return [(delay, SLOPE * delay + (shift if delay == 500 else 0.0)) for delay in grid()]


def knee(change):
    return [(delay, SLOPE * delay if delay <= 300 else SLOPE * (300 + (1 + change) * (delay - 300))) for delay in grid()]


def run_fit(path, *options):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), *options], capture_output=True, text=True)


class FitTest(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = Path(folder.name)

    def write(self, rows, name="held.txt"):
        path = self.folder / name
        path.write_text("# delay_ns held_v\n" + "".join(f"{delay!r} {held!r}\n" for delay, held in rows))
        return path

    def fit(self, path, *options):
        result = run_fit(path, *options)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stderr, "")
        found = {}
        for line in result.stdout.splitlines():
            name, equals, value = line.partition(" = ")
            self.assertEqual(equals, " = ", line)
            found[name] = float(value)
        self.assertEqual(tuple(found), NAMES)
        return found

    def fit_rows(self, rows, *options):
        return self.fit(self.write(rows), *options)

    def refuse(self, path, *options, line=None, mention=None):
        result = run_fit(path, *options)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertIn(str(path), result.stderr)
        if line is not None:
            self.assertIn(f"{path}:{line}:", result.stderr)
        if mention is not None:
            self.assertIn(mention, result.stderr)

    def assertClose(self, actual, expected, relative=1e-6):
        self.assertLessEqual(abs(actual - expected), relative * abs(expected), f"{actual} against {expected}")

    # parabola, worked by hand
    def check_parabola(self, curvature, inl, dnl):
        found = self.fit_rows(parabola(curvature))
        droop = abs(600 * curvature / (SLOPE - 300 * curvature)) * 100
        self.assertClose(found["slope_mv_per_ns"], 1.2)
        self.assertClose(found["inl_ns"], 26000 * abs(curvature) / SLOPE)
        self.assertClose(found["inl_ns"], inl)
        self.assertClose(found["dnl"], 390 * abs(curvature) / SLOPE)
        self.assertClose(found["dnl"], dnl)
        self.assertClose(found["slope_droop_pct"], droop)
        self.assertEqual(found["points"], 41)
        return found

    def test_parabola_opening_up(self):
        found = self.check_parabola(6e-8, inl=1.3, dnl=0.0195)
        self.assertClose(found["slope_droop_pct"], 3.6e-5 / 1.182e-3 * 100)

    def test_parabola_opening_down(self):
        found = self.check_parabola(-6e-8, inl=1.3, dnl=0.0195)
        self.assertClose(found["slope_droop_pct"], 3.6e-5 / 1.218e-3 * 100)

    def test_straight_line(self):
        found = self.fit_rows([(delay, 0.05 + 1.23e-3 * delay) for delay in grid()])
        self.assertClose(found["slope_mv_per_ns"], 1.23)
        self.assertLess(found["inl_ns"], 1e-9)
        self.assertLess(found["dnl"], 1e-9)
        self.assertLess(found["slope_droop_pct"], 1e-9)

    def test_straight_line_by_hand(self):
        found = self.fit(CASES / "fit_line.txt", *SMALL_GRID)
        self.assertClose(found["slope_mv_per_ns"], 1.2)
        self.assertLess(found["inl_ns"], 1e-9)
        self.assertLess(found["dnl"], 1e-9)
        self.assertEqual(found["points"], 5)

    def test_source_into_array(self):
        current, capacitance = 3.72e-6, 3.1e-12
        found = self.fit_rows([(delay, current / capacitance * delay * 1e-9) for delay in grid()])
        self.assertLess(abs(found["slope_mv_per_ns"] - 1.2), 0.01)

    def test_long_range(self):
        found = self.fit_rows([(delay, 0.02 + 0.3e-3 * delay) for delay in grid(400, 2000, 40)],
                              "--start", "400", "--stop", "2000", "--step", "40")
        self.assertClose(found["slope_mv_per_ns"], 0.3)
        self.assertLess(found["inl_ns"], 1e-9)
        self.assertEqual(found["points"], 41)

    # limits: INL 1.5 ns, DNL 0.03, droop 0.2 %
    def test_inl_limit(self):
        above = self.fit_rows(parabola(1.51 * SLOPE / 26000))["inl_ns"]
        below = self.fit_rows(parabola(1.49 * SLOPE / 26000))["inl_ns"]
        self.assertClose(above, 1.51)
        self.assertClose(below, 1.49)
        self.assertGreater(above, 1.5)
        self.assertLess(below, 1.5)

    def test_dnl_limit(self):
        def shift_for(dnl):
            return 10 * SLOPE * dnl / (1 - 10 * (1 + dnl) / 2870)

        above = self.fit_rows(line_with_last_point_moved(shift_for(0.0301)))["dnl"]
        below = self.fit_rows(line_with_last_point_moved(shift_for(0.0299)))["dnl"]
        self.assertClose(above, 0.0301)
        self.assertClose(below, 0.0299)
        self.assertGreater(above, 0.03)
        self.assertLess(below, 0.03)

    def test_droop_limit(self):
        for change in (0.00201, -0.00201):
            self.assertGreater(self.fit_rows(knee(change))["slope_droop_pct"], 0.2)
        for change in (0.00199, -0.00199):
            self.assertLess(self.fit_rows(knee(change))["slope_droop_pct"], 0.2)

    # unequal worst values
    def test_dnl_worst_of_either_sign(self):
        for shift in (2.4e-4, -2.4e-4):
            with self.subTest(shift=shift):
                fitted = SLOPE + shift / 2870
                last = (10 * SLOPE + shift) / (10 * fitted) - 1
                others = SLOPE / fitted - 1
                self.assertLess(last * others, 0)
                self.assertGreater(abs(last), 100 * abs(others))
                self.assertClose(self.fit_rows(line_with_last_point_moved(shift))["dnl"], abs(last))

    def test_inl_worst_of_either_sign(self):
        for curvature in (6e-8, -6e-8):
            with self.subTest(curvature=curvature):
                found = self.fit_rows(parabola(curvature))
                self.assertClose(found["inl_ns"], 26000 * abs(curvature) / SLOPE)
                self.assertGreater(abs(found["inl_ns"] - 14000 * abs(curvature) / SLOPE), 0.5)

    def test_droop_top_above_and_below(self):
        for change in (0.003, -0.003):
            with self.subTest(change=change):
                self.assertClose(self.fit_rows(knee(change))["slope_droop_pct"], 0.3)

    # refusals
    def test_missing_file(self):
        self.refuse(self.folder / "absent.txt", mention="No such file")

    def test_unreadable_file(self):
        self.refuse(self.folder)

    def test_empty_file(self):
        self.refuse(CASES / "fit_empty.txt", *SMALL_GRID)
        self.refuse(CASES / "fit_comments.txt", *SMALL_GRID)

    def test_short_file(self):
        self.refuse(CASES / "fit_short.txt", *SMALL_GRID, mention="30")
        rows = [row for row in parabola(6e-8) if row[0] != 300]
        self.refuse(self.write(rows), mention="300")

    def test_duplicate_point(self):
        self.refuse(CASES / "fit_duplicate.txt", *SMALL_GRID, line=5)

    def test_extra_point(self):
        self.refuse(self.write(parabola(6e-8) + [(510, 0.612)]), line=43)
        self.refuse(self.write(parabola(6e-8) + [(305, 0.366)]), line=43)
        self.refuse(self.write(parabola(6e-8) + [(300 + 1e-5, 0.36)]), line=43)

    def test_grid_tolerance(self):
        rows = [(delay + 5e-7, held) for delay, held in parabola(6e-8)]
        self.assertEqual(self.fit_rows(rows)["points"], 41)

    def test_garbled_lines(self):
        for name, line in (("fit_text.txt", 4), ("fit_three_columns.txt", 5), ("fit_nan.txt", 4), ("fit_inf.txt", 6)):
            with self.subTest(name=name):
                self.refuse(CASES / name, *SMALL_GRID, line=line)

    def test_falling_ramp(self):
        self.refuse(CASES / "fit_falling.txt", *SMALL_GRID)
        self.refuse(CASES / "fit_flat.txt", *SMALL_GRID)
        self.refuse(self.write([(delay, 0.6 - SLOPE * delay) for delay in grid()]))

    def test_droop_window_too_short(self):
        self.refuse(self.write(parabola(6e-8)), "--droop-window", "10", mention="at least 3")


if __name__ == "__main__":
    unittest.main()
