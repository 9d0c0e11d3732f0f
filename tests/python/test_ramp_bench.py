import os
import re
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RUN = ROOT / "build" / "signoff" / "tvc.sim.ramp" / "spec" / "ramp" / "tt"


def bench_at_tt():
    done = subprocess.run(["signoff", "sim", "signoff/tvc.toml", "ramp", "--corner", "tt", "--schematic"],
                          cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise AssertionError(f"the ramp bench failed:\n{done.stdout}\n{done.stderr}")
    line = re.search(r"^ramp tt: (.*)$", done.stdout, re.M)
    if not line:
        raise AssertionError(f"no figures from the ramp bench:\n{done.stdout}")
    return {name: float(value) for name, value in re.findall(r"(\w+)=([-+\d.eE]+)", line[1])}


def operating_point(ramp_volts):
    """VSD - VDSAT of one source output device, with the array held at ramp_volts."""
    deck = f"""* source margin at a held ramp voltage
.include "{RUN / 'header.spice'}"
.include "{RUN / 'cells.spice'}"
vdd avdd 0 1.2
ibp vbp 0 3.72u
ibc vbc 0 1u
vramp ramp 0 {ramp_volts}
vdump dump 0 {ramp_volts}
vgramp gramp 0 0
vgdump gdump 0 1.2
vreset reset 0 0
xdut avdd 0 vbp vbc gramp gdump reset dump ramp tvc_ramp
.control
op
print 1.2 - v(xdut.src) - abs(@m.xdut.xsrc.xb1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
.endc
.end
"""
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "op.spice"
        path.write_text(deck)
        (Path(folder) / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True,
                              env=os.environ | {"SPICE_USERINIT_DIR": folder})
    found = re.search(r"^1\.2 - v\(xdut\.src\).* = (\S+)", done.stdout, re.M)
    if done.returncode != 0 or not found:
        raise AssertionError(f"the operating point failed:\n{done.stdout}\n{done.stderr}")
    return float(found[1])


class RampBench(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.figures = bench_at_tt()

    def test_slope_against_hand_value(self):
        # 3.72 uA into 3.1 pF
        hand = 3.72e-6 / 3.1e-12 * 1e-6
        self.assertAlmostEqual(hand, 1.2, places=6)
        self.assertLess(abs(self.figures["slope_mv_per_ns"] / hand - 1), 0.05)

    def test_source_margin_against_operating_point(self):
        held = [line.split() for line in (RUN / "ramp_held.txt").read_text().splitlines() if not line.startswith("#")]
        top = float(held[-1][1])
        self.assertAlmostEqual(operating_point(top), self.figures["headroom_source_v"], delta=0.01)


if __name__ == "__main__":
    unittest.main()
