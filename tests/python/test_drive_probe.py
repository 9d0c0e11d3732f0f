import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "bench"))

import drive_probe


def level(text, at):
    """The level of a PWL text just after time at, in ns."""
    words = text.split()
    points = [(float(words[k].rstrip("n")), float(words[k + 1])) for k in range(0, len(words), 2)]
    found = points[0][1]
    for time, value in points:
        if time <= at:
            found = value
    return found


class Drive(unittest.TestCase):
    def test_held_keeps_reset_and_both_switches_on_until_start(self):
        (reset, gramp, gdump, hold, holdb), reads, _ = drive_probe.drive("held", 1.2)
        start = reads[1] - 150 - 100
        self.assertEqual([level(reset, start - 10), level(gramp, start - 10), level(gdump, start - 10)], [1.2, 0, 0])
        self.assertEqual([level(reset, start + 10), level(gramp, start + 10), level(gdump, start + 10)], [0, 0, 1.2])
        stop = reads[1] - 150
        self.assertEqual([level(gramp, stop + 5), level(hold, stop + 5), level(holdb, stop + 5)], [1.2, 1.2, 0])
        self.assertEqual([level(hold, start - 10), level(holdb, start - 10)], [0, 1.2])

    def test_plan_releases_the_array_before_start(self):
        (reset, gramp, gdump, hold, holdb), reads, _ = drive_probe.drive("plan", 1.2)
        start = reads[1] - 150 - 100
        self.assertEqual([level(reset, start - 10), level(gramp, start - 10), level(gdump, start - 10)], [0, 1.2, 0])
        self.assertEqual([level(reset, start + 10), level(gramp, start + 10), level(gdump, start + 10)], [0, 0, 1.2])
        self.assertEqual([level(hold, reads[1]), level(holdb, reads[1])], [0, 1.2])

    def test_the_long_armed_conversion_waits_10_us(self):
        _, reads, _ = drive_probe.drive("held", 1.2)
        self.assertAlmostEqual((reads[7] - reads[6]) - (reads[6] - reads[5]), 10000 - 50, places=6)

    def test_a_missing_netlist_fails(self):
        done = subprocess.run([sys.executable, str(ROOT / "bench" / "drive_probe.py"), "held", str(ROOT / "tests" / "cases" / "no_such_netlist.spice")],
                              capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("offset_drift_ns", done.stdout)


if __name__ == "__main__":
    unittest.main()
