import math
import os
import re
import subprocess
import tempfile
import unittest
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[2]
RUNS = ROOT / "build" / "signoff" / "tvc.sim.ota" / "spec" / "ota"


def bench_at(corner):
    done = subprocess.run(["signoff", "sim", "signoff/tvc.toml", "ota", "--corner", corner, "--schematic"],
                          cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise AssertionError(f"the ota bench failed:\n{done.stdout}\n{done.stderr}")
    line = re.search(rf"^ota {corner}: (.*)$", done.stdout, re.M)
    if not line:
        raise AssertionError(f"no figures from the ota bench:\n{done.stdout}")
    return {name: float(value) for name, value in re.findall(r"(\w+)=([-+\d.eE]+)", line[1])}


def batch(corner, body, data):
    """Runs a deck on the bench's own header and cells and reads the columns that wrdata wrote."""
    run = RUNS / corner
    vdd = re.search(r"^\.param vdd=(\S+)", (run / "header.spice").read_text(), re.M)[1]
    with tempfile.TemporaryDirectory() as folder:
        deck = Path(folder) / "deck.spice"
        table = Path(folder) / "table.txt"
        deck.write_text(f"""* tvc_ota second run
.include "{run / 'header.spice'}"
.include "{run / 'cells.spice'}"
vdd avdd 0 {vdd}
ib ibias 0 1u
cl out 0 2p
{body}
.control
{data.format(table=table)}
.endc
.end
""")
        (Path(folder) / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                              env=os.environ | {"SPICE_USERINIT_DIR": folder})
        if done.returncode != 0 or not table.exists():
            raise AssertionError(f"the second run failed:\n{done.stdout[-3000:]}\n{done.stderr[-2000:]}")
        return numpy.loadtxt(table)


def margin_for(overshoot):
    """Phase margin of the standard second-order loop with this step overshoot, in percent."""
    zeta = -math.log(overshoot / 100) / math.sqrt(math.pi ** 2 + math.log(overshoot / 100) ** 2)
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))


class SecondOrder(unittest.TestCase):
    def test_textbook_points(self):
        # damping 0.7 and 0.5
        self.assertAlmostEqual(margin_for(4.6), 65.2, delta=0.05)
        self.assertAlmostEqual(margin_for(16.3), 51.8, delta=0.05)
        self.assertGreater(margin_for(1.0), margin_for(2.0))


class OtaBench(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.tt = bench_at("tt")

    def test_margin_against_the_overshoot_of_a_step(self):
        # into 2 pF the step barely overshoots, so the relation is read into the bench's heavier load
        self.assertGreater(self.tt["heavy_overshoot_pct"], 1)
        self.assertAlmostEqual(self.tt["heavy_margin_deg"], margin_for(self.tt["heavy_overshoot_pct"]), delta=5)
        self.assertLess(self.tt["overshoot_pct"], 10)

    def test_current_and_settling_against_a_second_run(self):
        sweep = batch("tt", "vin inp 0 0.35\nxdut avdd 0 inp out out ibias tvc_ota",
                      "dc vin 0.10 0.65 0.01\nlet supply = -i(vdd)\nwrdata {table} supply")
        self.assertLess(abs(self.tt["current_ua"] / (sweep[:, 1].max() * 1e6) - 1), 0.01)
        ramp = batch("tt", "vin inp 0 pwl(0 0.12 2u 0.12 2.4u 0.6)\nxdut avdd 0 inp out out ibias tvc_ota",
                     "tran 0.2n 4.6u 0 0.2n\nlinearize v(out)\nwrdata {table} v(out)")
        times, volts = ramp[:, 0], ramp[:, 1]
        late = numpy.interp(2.55e-6, times, volts)
        final = numpy.interp(4.4e-6, times, volts)
        self.assertLess(abs(self.tt["settling_mv"] / (abs(late - final) * 1e3) - 1), 0.2)

    def test_transfer_and_window_at_ss_against_a_second_run(self):
        ss = bench_at("ss_1v1_0c")
        sweep = batch("ss_1v1_0c", "vin inp 0 0.35\nxdut avdd 0 inp out out ibias tvc_ota",
                      "dc vin 0 1.1 0.005\nlet error = v(out) - v(inp)\nwrdata {table} error")
        inputs, errors = sweep[:, 0], sweep[:, 1]
        window = (inputs > 0.1 - 1e-6) & (inputs < 0.65 + 1e-6) & (numpy.round(inputs * 1000) % 10 == 0)
        outputs = inputs[window] + errors[window]
        slope, intercept = numpy.polyfit(inputs[window] / 0.0012, outputs, 1)
        inl = numpy.abs(outputs - (slope * inputs[window] / 0.0012 + intercept)).max() / slope
        self.assertLess(abs(ss["transfer_ns"] / inl - 1), 0.1)
        centre = numpy.argmin(abs(inputs - 0.35))
        top = centre
        while top + 1 < len(inputs) and abs(errors[top + 1] - errors[centre]) < 1e-3:
            top += 1
        self.assertAlmostEqual(ss["window_top_v"], inputs[top], delta=0.0051)


class BufferedRamp(unittest.TestCase):
    def test_linearity_against_a_second_fit(self):
        done = subprocess.run(["signoff", "sim", "signoff/tvc.toml", "buffered_ramp", "--corner", "tt", "--schematic"],
                              cwd=ROOT, capture_output=True, text=True)
        line = re.search(r"^buffered_ramp tt: (.*)$", done.stdout, re.M)
        if done.returncode != 0 or not line:
            raise AssertionError(f"the buffered_ramp bench failed:\n{done.stdout}\n{done.stderr}")
        figures = {name: float(value) for name, value in re.findall(r"(\w+)=([-+\d.eE]+)", line[1])}
        held = numpy.loadtxt(ROOT / "build" / "signoff" / "tvc.sim.buffered_ramp" / "spec" / "buffered_ramp" / "tt" / "buffered_held.txt")
        delays, volts = held[:, 0], held[:, 1]
        slope, intercept = numpy.polyfit(delays, volts, 1)
        inl = numpy.abs(volts - (slope * delays + intercept)).max() / slope
        dnl = numpy.abs(numpy.diff(volts) / slope / 10 - 1).max()
        self.assertLess(abs(figures["inl_ns"] / inl - 1), 0.01)
        self.assertLess(abs(figures["dnl"] / dnl - 1), 0.01)
        # the buffer follows the ramp to within its offset, so the slope is the ramp's own
        self.assertLess(abs(figures["slope_mv_per_ns"] / (slope * 1e3) - 1), 1e-3)
        self.assertGreater(figures["slope_mv_per_ns"], 1.0)


if __name__ == "__main__":
    unittest.main()
