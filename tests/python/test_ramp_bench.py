import os
import re
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RUN = ROOT / "build" / "signoff" / "tvc.sim.ramp" / "spec" / "ramp" / "tt"
CASES = ROOT / "tests" / "cases"


def bench_at_tt():
    done = subprocess.run(["signoff", "sim", "signoff/tvc.toml", "ramp", "--corner", "tt", "--schematic"],
                          cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise AssertionError(f"the ramp bench failed:\n{done.stdout}\n{done.stderr}")
    line = re.search(r"^ramp tt: (.*)$", done.stdout, re.M)
    if not line:
        raise AssertionError(f"no figures from the ramp bench:\n{done.stdout}")
    return {name: float(value) for name, value in re.findall(r"(\w+)=([-+\d.eE]+)", line[1])}


def patched_bench(case):
    """Figures of a copy of bench/ with one patch from tests/cases, run at tt on the netlists of bench_at_tt."""
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        shutil.copytree(ROOT / "bench", folder / "bench")
        done = subprocess.run(["patch", "--batch", "--forward", "--fuzz=0", "-p1", "-d", str(folder), "-i", str(CASES / case)],
                              capture_output=True, text=True)
        if done.returncode != 0:
            raise AssertionError(f"{case} does not apply to bench/conversion.tcl:\n{done.stdout}\n{done.stderr}")

        # the environment that signoff gives a command bench
        (folder / "run").mkdir()
        environment = os.environ | {
            "SIGNOFF_NETLIST": str(RUN / "cells.spice"), "SIGNOFF_HEADER": str(RUN / "header.spice"),
            "SIGNOFF_DIR": str(folder / "run"), "SIGNOFF_VDD": "1.2", "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt",
            "SIGNOFF_TEMP": "27", "SPICE_USERINIT_DIR": str(RUN.parents[2] / "spice"), "OPENBLAS_NUM_THREADS": "1"}
        done = subprocess.run(["tclsh", str(folder / "bench" / "ramp.tcl")], cwd=ROOT, env=environment,
                              capture_output=True, text=True)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}
    if done.returncode != 0 or not {"slope_mv_per_ns", "armed_shift_ns", "hold_creep_ns"} <= figures.keys():
        raise AssertionError(f"the ramp bench with {case} failed:\n{done.stdout}\n{done.stderr}")
    return figures


def batch(deck):
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "deck.spice"
        path.write_text(deck)
        (Path(folder) / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
        return subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True,
                              env=os.environ | {"SPICE_USERINIT_DIR": folder})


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
vhold hold 0 0
vholdb holdb 0 1.2
xdut avdd 0 vbp vbc gramp gdump reset dump ramp hold holdb tvc_ramp
.control
op
print 1.2 - v(xdut.src) - abs(@m.xdut.xsrc.xb1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
.endc
.end
"""
    done = batch(deck)
    found = re.search(r"^1\.2 - v\(xdut\.src\).* = (\S+)", done.stdout, re.M)
    if done.returncode != 0 or not found:
        raise AssertionError(f"the operating point failed:\n{done.stdout}\n{done.stderr}")
    return float(found[1])


def independent_run(clamp=True, ramp_on_while_armed=True):
    """Three 300 ns conversions drawn apart from the bench: held outputs after 50 ns and 10 us armed, and 2 us after stop.

    clamp=False leaves HOLD low and HOLDB high throughout. ramp_on_while_armed=False turns the ramp switch off from
    the end of reset until 1 ns before START, with the reset and dump switches still on.
    """
    vdd, edge, times = 1.2, 0.2, []
    reset, gramp, gdump, hold, holdb = [(0, vdd)], [(0, 0)], [(0, 0)], [(0, 0)], [(0, vdd)]

    def step(points, time, level):
        points += [(time, points[-1][1]), (time + edge, level)]

    time = 10.0
    for armed in (50, 50, 10000):
        if reset[-1][1] != vdd:
            step(reset, time, vdd)
            step(hold, time, 0)
            step(holdb, time, vdd)
            step(gramp, time + 1, 0)
        start = time + 200 + armed
        if not ramp_on_while_armed:
            step(gramp, time + 200, vdd)
            step(gramp, start - 1, 0)
        step(reset, start, 0)
        step(gdump, start, vdd)
        stop = start + 300
        step(gdump, stop, 0)
        step(gramp, stop + 1, vdd)
        if clamp:
            step(hold, stop + 2, vdd)
            step(holdb, stop + 2, 0)
        times.append(stop)
        time = stop + 155
    pwl = lambda points: " ".join(f"{t:.3f}n {v}" for t, v in points)
    reads = {"short": times[1] + 150, "long": times[2] + 150, "late": times[2] + 2000}
    deck = f"""* three conversions
.include "{RUN / 'header.spice'}"
.include "{RUN / 'cells.spice'}"
vdd avdd 0 {vdd}
ibp vbp 0 3.72u
ibc vbc 0 1u
edump dump 0 ramp 0 1
vreset reset 0 pwl({pwl(reset)})
vgramp gramp 0 pwl({pwl(gramp)})
vgdump gdump 0 pwl({pwl(gdump)})
vhold hold 0 pwl({pwl(hold)})
vholdb holdb 0 pwl({pwl(holdb)})
xdut avdd 0 vbp vbc gramp gdump reset dump ramp hold holdb tvc_ramp
.control
tran 1n {reads['late'] + 10}n 0 1n
""" + "".join(f"meas tran {name} find v(ramp) at={at}n\n" for name, at in reads.items()) + ".endc\n.end\n"
    done = batch(deck)
    found = {name: float(value) for name, value in re.findall(r"^(short|long|late)\s+=\s+(\S+)", done.stdout, re.M)}
    if done.returncode != 0 or len(found) != 3:
        raise AssertionError(f"the three conversions failed:\n{done.stdout}\n{done.stderr}")
    return found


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

    def test_armed_shift_and_hold_creep_against_a_second_run(self):
        held = independent_run()
        volts_per_ns = self.figures["slope_mv_per_ns"] / 1000
        # all three figures sit near the simulator's resolution, so they are compared in absolute terms
        creep = abs(held["late"] - held["long"]) / volts_per_ns
        self.assertLess(abs(self.figures["hold_creep_ns"] - creep), 0.01)
        shift = abs(held["long"] - held["short"]) / volts_per_ns
        self.assertLess(abs(self.figures["armed_shift_ns"] - shift), 0.01)

    # With each patch the figure is some 30 times the absolute tolerance above, and both runs agree to
    # better than 0.1 % at tt, so 10 % still fails a halved or doubled figure.
    def test_hold_creep_with_the_clamp_open(self):
        bench = patched_bench("ramp_clamp_open.patch")
        held = independent_run(clamp=False)
        creep = abs(held["late"] - held["long"]) / (bench["slope_mv_per_ns"] / 1000)
        self.assertGreater(creep, 0.1)
        self.assertLess(abs(bench["hold_creep_ns"] / creep - 1), 0.1)

    def test_armed_shift_with_the_ramp_switch_off_while_armed(self):
        bench = patched_bench("ramp_armed_ramp_off.patch")
        held = independent_run(ramp_on_while_armed=False)
        shift = abs(held["long"] - held["short"]) / (bench["slope_mv_per_ns"] / 1000)
        self.assertGreater(shift, 0.1)
        self.assertLess(abs(bench["armed_shift_ns"] / shift - 1), 0.1)


if __name__ == "__main__":
    unittest.main()
