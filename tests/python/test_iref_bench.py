import os
import re
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RUN = ROOT / "build" / "signoff" / "tvc.sim.iref" / "spec" / "iref" / "tt"


def bench_at_tt(bench):
    done = subprocess.run(["signoff", "sim", "signoff/tvc.toml", bench, "--corner", "tt", "--schematic"],
                          cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise AssertionError(f"the {bench} bench failed:\n{done.stdout}\n{done.stderr}")
    line = re.search(rf"^{bench} tt: (.*)$", done.stdout, re.M)
    if not line:
        raise AssertionError(f"no figures from the {bench} bench:\n{done.stdout}")
    return {name: float(value) for name, value in re.findall(r"(\w+)=([-+\d.eE]+)", line[1])}


def batch(deck, names):
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "deck.spice"
        path.write_text(deck)
        (Path(folder) / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True,
                              env=os.environ | {"SPICE_USERINIT_DIR": folder})
    found = {name: float(value) for name, value in re.findall(r"^(\w+)\s+=\s+(\S+)", done.stdout, re.M) if name in names}
    if done.returncode != 0 or set(found) != set(names):
        raise AssertionError(f"the second run failed:\n{done.stdout[-3000:]}\n{done.stderr[-2000:]}")
    return found


def second_run():
    """Follower VDS, supply and the VBC sink at 0.12 V and 0.4 V, drawn apart from the bench."""
    deck = f"""* tvc_iref at tt
.include "{RUN / 'header.spice'}"
.include "{RUN / 'cells.spice'}"
vdd avdd 0 1.2
vt0 t0 0 0
vt1 t1 0 0
xmirror top top avdd avdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35
vmeter top iu 0
vsink vbc 0 0.4
xdut avdd 0 t0 t1 iu vbc tvc_iref
.control
dc vsink 0.12 0.4 0.28
let vds_v = v(iu) - v(xdut.fs)
meas dc vds find vds_v at=0.4
let supply_i = -i(vdd)
let sink_i = -i(vsink)
meas dc supply find supply_i at=0.4
meas dc sinkhigh find sink_i at=0.4
meas dc sinklow find sink_i at=0.12
.endc
.end
"""
    return batch(deck, {"vds", "supply", "sinkhigh", "sinklow"})


def second_start():
    """IU after a 1 us supply ramp and the start-up branch's current at the end, drawn apart from the bench."""
    devices = " ".join(f"@m.xdut.{name}.msky130_fd_pr__nfet_01v8_lvt[id]" for name in ("xs2", "xs3"))
    deck = f"""* tvc_iref start-up at tt
.include "{RUN / 'header.spice'}"
.include "{RUN / 'cells.spice'}"
vdd avdd 0 pwl(0 0 1u 0 2u 1.2)
vt0 t0 0 0
vt1 t1 0 0
xmirror top top avdd avdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35
vmeter top iu 0
vsink vbc 0 0.4
xdut avdd 0 t0 t1 iu vbc tvc_iref
.control
save i(vmeter) {devices}
tran 0.1u 152u 0 0.1u uic
meas tran early find i(vmeter) at=3u
meas tran late find i(vmeter) at=152u
meas tran pulldown find @m.xdut.xs2.msky130_fd_pr__nfet_01v8_lvt[id] at=152u
meas tran injector find @m.xdut.xs3.msky130_fd_pr__nfet_01v8_lvt[id] at=152u
.endc
.end
"""
    return batch(deck, {"early", "late", "pulldown", "injector"})


class IrefBench(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.figures = bench_at_tt("iref")

    def test_drift_against_a_hand_combination_of_the_branches(self):
        share = self.figures["share_ptat"]
        hand = (1 - share) * self.figures["tc_vgs_branch_ppm_per_c"] + share * self.figures["tc_ptat_branch_ppm_per_c"]
        self.assertAlmostEqual(self.figures["drift_0c_ppm_per_c"], hand, delta=2)
        # the two branches pull in opposite directions, so a swapped sign moves the sum by far more
        swapped = (1 - share) * self.figures["tc_vgs_branch_ppm_per_c"] - share * self.figures["tc_ptat_branch_ppm_per_c"]
        self.assertGreater(abs(swapped - hand), 500)

    def test_operating_figures_against_a_second_run(self):
        run = second_run()
        self.assertAlmostEqual(self.figures["follower_vds_v"], run["vds"], delta=2e-3)
        self.assertLess(abs(self.figures["supply_ua"] / (run["supply"] * 1e6) - 1), 0.01)
        self.assertLess(abs(self.figures["vbc_ua"] / (run["sinkhigh"] * 1e6) - 1), 0.01)
        error = abs(run["sinklow"] / run["sinkhigh"] - 1) * 100
        self.assertLess(abs(self.figures["vbc_error_pct"] / error - 1), 0.05)

    def test_start_up_against_a_second_run(self):
        figures = bench_at_tt("startup")
        run = second_start()
        self.assertLessEqual(figures["settle_1us_ramp_us"], 1)
        self.assertLess(abs(run["early"] / run["late"] - 1), 0.01)
        branch = (abs(run["pulldown"]) + abs(run["injector"])) * 1e9
        self.assertAlmostEqual(figures["branch_1us_ramp_na"], branch, delta=max(0.1 * branch, 1e-4))


if __name__ == "__main__":
    unittest.main()
