import os
import re
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RUN = ROOT / "build" / "signoff" / "tvc.sim.logic" / "spec" / "logic" / "tt"


def bench_at(corner):
    done = subprocess.run(["signoff", "sim", "signoff/tvc.toml", "logic", "--corner", corner, "--schematic"],
                          cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise AssertionError(f"the logic bench failed:\n{done.stdout}\n{done.stderr}")
    line = re.search(rf"^logic {corner}: (.*)$", done.stdout, re.M)
    if not line:
        raise AssertionError(f"no figures from the logic bench:\n{done.stdout}")
    return {name: float(value) for name, value in re.findall(r"(\w+)=([-+\d.eE]+)", line[1])}


def stage_delays(body, stages, vdd):
    """Delays in ns from each node to the next through half the supply, on the bench's header and cells."""
    measures = "\n".join(
        f"meas tran d{index} trig v({source}) val={vdd / 2} {edge}=1 targ v({target}) val={vdd / 2} {next_edge}=1"
        for index, ((source, edge), (target, next_edge)) in enumerate(zip(stages, stages[1:])))
    with tempfile.TemporaryDirectory() as folder:
        deck = Path(folder) / "deck.spice"
        deck.write_text(f"""* logic gate delays
.include "{RUN / 'header.spice'}"
.include "{RUN / 'cells.spice'}"
vdd avdd 0 {vdd}
{body}
.control
tran 0.01n 20n 0 0.02n
{measures}
.endc
.end
""")
        (Path(folder) / ".spiceinit").write_text("set num_threads=1\n")
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                              env=os.environ | {"SPICE_USERINIT_DIR": folder})
    delays = [re.search(rf"^d{index}\s*=\s*(\S+)", done.stdout, re.M) for index in range(len(stages) - 1)]
    if done.returncode != 0 or not all(delays):
        raise AssertionError(f"the gate delay run failed:\n{done.stdout[-3000:]}\n{done.stderr[-2000:]}")
    return [float(delay[1]) * 1e9 for delay in delays]


class LogicBench(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.tt = bench_at("tt")

    def test_skew_against_gate_delays(self):
        # Each path is a flop, cleared first, the steering nand and three driver
        # inverters, every gate with the fan-out it has in tvc_logic; the STOP path
        # adds the flop's output inverter, which also drives xpd's two inputs. The
        # skew is the sum of the START path's stage delays less the sum of the STOP
        # path's.
        vdd = 1.2
        drivers = "\n".join(f"xd{index} avdd 0 g out logic_inv" for index in range(3))
        start_side = stage_delays(f"""vc clk 0 pwl(0 0 5n 0 5.2n {vdd})
vr rn 0 pwl(0 0 2n 0 2.2n {vdd})
xflop avdd 0 avdd clk rn avdd q qb logic_dff
xr avdd 0 q avdd r1 logic_nand2
xh avdd 0 q avdd r2 logic_nand2
xds avdd 0 avdd qb r3 logic_nand2
xrs avdd 0 qb r4 logic_inv
xnand avdd 0 q avdd g logic_nand2
{drivers}
cl out 0 40f""", [("clk", "rise"), ("q", "rise"), ("g", "fall"), ("out", "rise")], vdd)
        stop_side = stage_delays(f"""vc clk 0 pwl(0 0 5n 0 5.2n {vdd})
vr rn 0 pwl(0 0 2n 0 2.2n {vdd})
xflop avdd 0 avdd clk rn avdd q pb logic_dff
xpd avdd 0 pb pb pd logic_nand2
xnand avdd 0 avdd pb g logic_nand2
{drivers}
cl out 0 40f""", [("clk", "rise"), ("q", "rise"), ("pb", "fall"), ("g", "rise"), ("out", "fall")], vdd)
        hand = sum(start_side) - sum(stop_side)
        self.assertLess(hand, 0)
        self.assertLess(self.tt["skew_ns"], 0)
        self.assertAlmostEqual(self.tt["skew_ns"], hand, delta=0.35 * abs(hand))


if __name__ == "__main__":
    unittest.main()
