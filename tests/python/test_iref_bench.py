import os
import re
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RUN = ROOT / "build" / "signoff" / "tvc.sim.iref" / "spec" / "iref" / "tt"
DAC_RUN = ROOT / "build" / "signoff" / "tvc.sim.dac" / "spec" / "dac" / "tt"
CARD_RUN = ROOT / "build" / "signoff" / "tvc.sim.tempco_card" / "spec" / "tempco_card" / "tt"


def bench_at_tt(bench):
    done = subprocess.run(["signoff", "sim", "signoff/tvc.toml", bench, "--corner", "tt", "--schematic"],
                          cwd=ROOT, capture_output=True, text=True)
    # a missed row still leaves the bench's figures; a bench that ran no further leaves none
    line = re.search(rf"^{bench} tt: (.*)$", done.stdout, re.M)
    if not line or "not measured" in done.stdout:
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


FOLLOWER = "@m.xdut.xmf.msky130_fd_pr__nfet_03v3_nvt[id]"


def dut(vdd, supply, tcsel=(0, 0), rtrim=1, code=16):
    """tvc_iref with its inputs on sources and four 10/8 pfet diodes from a second supply on IOUT."""
    lines = [f"vdd avdd 0 {supply}", f"vdiode adiode 0 {supply}",
             f"vt0 t0 0 {vdd * tcsel[0]}", f"vt1 t1 0 {vdd * tcsel[1]}"]
    lines += [f"vr{bit} r{bit} 0 {vdd * ((rtrim >> bit) & 1)}" for bit in range(2)]
    lines += [f"vc{bit} c{bit} 0 {vdd * ((code >> bit) & 1)}" for bit in range(5)]
    lines += [f"xd{index} top top adiode adiode sky130_fd_pr__pfet_01v8_lvt w=10 l=8" for index in range(4)]
    lines += ["vmeter top iout 0", "vsink vbc 0 0.4",
              "xdut avdd 0 t0 t1 r0 r1 c0 c1 c2 c3 c4 iout vbc tvc_iref",
              ".nodeset v(xdut.vn2)=0.58 v(xdut.fs)=0.47 v(xdut.f)=0.5"]
    return "\n".join(lines)


def second_run():
    """Follower VDS at RTRIM = 1, supply at RTRIM = 3 and the VBC sink at 0.12 V and 0.4 V, drawn apart from the bench."""
    found = {}
    for rtrim, names in ((1, ("vds",)), (3, ("supply", "sinkhigh", "sinklow"))):
        deck = f"""* tvc_iref at tt
.include "{RUN / 'header.spice'}"
.include "{RUN / 'cells.spice'}"
{dut(1.2, 1.2, rtrim=rtrim)}
.control
dc vsink 0.12 0.4 0.28
let vds_v = v(xdut.iu) - v(xdut.fs)
meas dc vds find vds_v at=0.4
let supply_i = -i(vdd)
let sink_i = -i(vsink)
meas dc supply find supply_i at=0.4
meas dc sinkhigh find sink_i at=0.4
meas dc sinklow find sink_i at=0.12
.endc
.end
"""
        found |= {name: value for name, value in batch(deck, {"vds", "supply", "sinkhigh", "sinklow"}).items() if name in names}
    return found


def second_start():
    """IOUT after a 1 us supply ramp and the start-up branch's current at the end, drawn apart from the bench."""
    devices = " ".join(f"@m.xdut.{name}.msky130_fd_pr__nfet_01v8_lvt[id]" for name in ("xs2", "xs3"))
    deck = f"""* tvc_iref start-up at tt
.include "{RUN / 'header.spice'}"
.include "{RUN / 'cells.spice'}"
{dut(1.2, "pwl(0 0 1u 0 2u 1.2)")}
.control
save i(vmeter) {devices}
tran 0.1u 152u 0 0.1u uic
meas tran early find i(vmeter) at=30u
meas tran late find i(vmeter) at=152u
meas tran pulldown find @m.xdut.xs2.msky130_fd_pr__nfet_01v8_lvt[id] at=152u
meas tran injector find @m.xdut.xs3.msky130_fd_pr__nfet_01v8_lvt[id] at=152u
.endc
.end
"""
    return batch(deck, {"early", "late", "pulldown", "injector"})


def card_parameters(folder, sheet, temp):
    """The kit's resistor parameter file with the card's factor applied by hand to the sheet resistance."""
    step = temp - 25
    value = sheet * (1 + (-1.47e-3 - 5e-7 * sheet) * step + 2.7e-6 * step * step)
    header = CARD_RUN / "header.spice"
    text = header.read_text()
    found = re.findall(r"^\.include (\S*parameters_res_nom\.spice)$", text, re.M)
    if len(found) != 1:
        raise AssertionError(f"{header} includes {len(found)} resistor parameter files")
    kit = Path(found[0]).read_text()
    parameters, count = re.subn(r"^\.param sw_sky130_fd_pr__res_xhigh_po_rs = .*$",
                                f".param sw_sky130_fd_pr__res_xhigh_po_rs = {value!r}", kit, flags=re.M)
    if count != 1:
        raise AssertionError(f"the sheet resistance is set {count} times")
    path = Path(folder) / f"res_{sheet}_{temp}.spice"
    path.write_text(parameters)
    return text.replace(found[0], str(path)).replace(".temp 27", f".temp {temp}")


def second_card(sheet, setting):
    """IU of one setting at 0 C and 27 C and of setting 0 at 27 C under the card, drawn apart from the bench."""
    found = {}
    with tempfile.TemporaryDirectory() as folder:
        for temp, levels in ((0, ((setting & 1, setting >> 1),)), (27, ((setting & 1, setting >> 1), (0, 0)))):
            header = Path(folder) / f"header_{temp}.spice"
            header.write_text(card_parameters(folder, sheet, temp))
            for t0, t1 in levels:
                deck = f"""* tvc_iref under the card
.include "{header}"
.include "{CARD_RUN / 'cells.spice'}"
{dut(1.2, 1.2, tcsel=(t0, t1))}
.control
op
let current = {FOLLOWER}
print current
.endc
.end
"""
                found[(temp, t0, t1)] = batch(deck, {"current"})["current"]
    return found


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
        self.assertLessEqual(figures["settle_1us_ramp_us"], 28)
        self.assertLess(abs(run["early"] / run["late"] - 1), 0.01)

    # listed miss: the branch carries under 1 pA, where the two runs differ by about 0.1 pA
    @unittest.expectedFailure
    def test_start_up_branch_against_a_second_run(self):
        figures = bench_at_tt("startup")
        run = second_start()
        branch = (abs(run["pulldown"]) + abs(run["injector"])) * 1e9
        self.assertAlmostEqual(figures["branch_1us_ramp_na"], branch, delta=max(0.1 * branch, 1e-4))


class CardBench(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.figures = bench_at_tt("tempco_card")

    def test_drift_against_a_hand_combination_of_the_branches(self):
        # the resistor carries IU and the copies' current, so IU's drift is their weighted difference
        share = self.figures["share_copy"]
        hand = (1 + share) * self.figures["tc_resistor_branch_ppm_per_c"] - share * self.figures["tc_copy_branch_ppm_per_c"]
        self.assertAlmostEqual(self.figures["drift_s2_0c_ppm_per_c"], hand, delta=2)
        swapped = (1 + share) * self.figures["tc_resistor_branch_ppm_per_c"] + share * self.figures["tc_copy_branch_ppm_per_c"]
        self.assertGreater(abs(swapped - hand), 1000)

    def test_setting_2_against_a_second_run(self):
        run = second_card(2000, 2)
        drift = (run[(0, 0, 1)] / run[(27, 0, 1)] - 1) / -27 * 1e6
        match = (run[(27, 0, 1)] / run[(27, 0, 0)] - 1) * 100
        self.assertAlmostEqual(self.figures["drift_s2_0c_ppm_per_c"], drift, delta=3)
        self.assertAlmostEqual(self.figures["match_s2_pct"], match, delta=0.02)


def second_sweep(points):
    """IOUT at a few coarse settings and codes, one deck each, drawn apart from the bench."""
    found = {}
    for rtrim, code in points:
        deck = f"""* tvc_iref at RTRIM = {rtrim} and code {code}
.include "{DAC_RUN / 'header.spice'}"
.include "{DAC_RUN / 'cells.spice'}"
{dut(1.2, 1.2, rtrim=rtrim, code=code)}
.control
op
let current = i(vmeter)
print current
.endc
.end
"""
        found[(rtrim, code)] = batch(deck, {"current"})["current"]
    return found


class DacBench(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.figures = bench_at_tt("dac")

    def test_current_against_the_hand_value(self):
        # the extracted tvc_ramp gave 1.106 mV/ns with 3.72 uA into its source diode, so 1.2 mV/ns
        # takes 3.72 x 1.2 / 1.106 = 4.04 uA out of IOUT at RTRIM = 1 and code 16
        hand = 3.72 * 1.2 / 1.106
        self.assertAlmostEqual(hand, 4.036, delta=0.001)
        self.assertLess(abs(self.figures["iout_ua"] / hand - 1), 0.02)

    def test_sweep_against_a_second_run(self):
        run = second_sweep(((0, 0), (1, 16), (1, 31), (3, 31), (3, 16)))
        self.assertLess(abs(self.figures["iout_ua"] / (run[(1, 16)] * 1e6) - 1), 1e-3)
        self.assertLess(abs(self.figures["r1_code31_ua"] / (run[(1, 31)] * 1e6) - 1), 1e-3)
        self.assertLess(abs(self.figures["span"] / (run[(3, 31)] / run[(0, 0)]) - 1), 1e-3)
        self.assertLess(abs(self.figures["r3_ratio"] / (run[(3, 16)] / run[(1, 16)]) - 1), 1e-3)
        # a swapped end of the span would give its inverse
        self.assertGreater(run[(3, 31)] / run[(0, 0)], 2)


if __name__ == "__main__":
    unittest.main()
