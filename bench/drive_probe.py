import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

EDGE = 0.2
RESET = 200
CONVERSIONS = [(300, 50), (100, 50), (400, 50), (100, 50), (300, 50), (500, 50), (300, 50), (300, 10000)]


def drive(scheme, vdd):
    reset, gramp, gdump = [(0, vdd)], [(0, 0 if scheme == "held" else vdd)], [(0, 0)]
    hold, holdb = [(0, 0)], [(0, vdd)]
    reads, time = [], 10.0

    def step(points, at, level):
        points += [(at, points[-1][1]), (at + EDGE, level)]

    for index, (delay, armed) in enumerate(CONVERSIONS):
        if index:
            step(reset, time, vdd)
        start = time + RESET + armed
        if scheme == "held":
            if index:
                step(hold, time, 0)
                step(holdb, time, vdd)
                step(gramp, time + 1, 0)
            step(reset, start, 0)
            step(gdump, start, vdd)
        else:
            step(reset, time + RESET, 0)
            step(gramp, start, 0)
            step(gdump, start + 1, vdd)
        stop = start + delay
        step(gdump, stop, 0)
        step(gramp, stop + 1, vdd)
        if scheme == "held":
            step(hold, stop + 2, vdd)
            step(holdb, stop + 2, 0)
        reads.append(stop + 150)
        time = stop + 155
    return [" ".join(f"{at:.3f}n {level}" for at, level in points) for points in (reset, gramp, gdump, hold, holdb)], reads, time


def held_outputs(scheme, netlist, process, vdd, temperature):
    (reset, gramp, gdump, hold, holdb), reads, end = drive(scheme, vdd)
    deck = f"""* drive probe
.lib {os.environ.get('PDK_ROOT', '/opt/pdk')}/sky130A/libs.tech/combined/sky130.lib.spice {process}
.temp {temperature}
.include "{Path(netlist).resolve()}"
vdd avdd 0 {vdd}
vss avss 0 0
ibp vbp 0 3.72u
ibc vbc 0 1u
edump dump 0 ramp 0 1
vreset reset 0 pwl({reset})
vgramp gramp 0 pwl({gramp})
vgdump gdump 0 pwl({gdump})
vhold hold 0 pwl({hold})
vholdb holdb 0 pwl({holdb})
xdut avdd avss vbp vbc gramp gdump reset dump ramp hold holdb tvc_ramp
.control
tran 1n {end + 10}n 0 1n
""" + "".join(f"meas tran held{index} find v(ramp) at={at}n\n" for index, at in enumerate(reads)) + ".endc\n.end\n"
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / "probe.spice").write_text(deck)
        (Path(folder) / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
        done = subprocess.run(["ngspice", "-b", "probe.spice"], cwd=folder, capture_output=True, text=True,
                              env=os.environ | {"SPICE_USERINIT_DIR": folder})
    values = [float(value) for value in re.findall(r"^held\d+\s+=\s+(\S+)", done.stdout, re.M)]
    if done.returncode != 0 or len(values) != len(reads):
        sys.exit(f"drive_probe: ngspice failed at {process} {temperature} C:\n{done.stdout[-2000:]}")
    return values


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("scheme", choices=["plan", "held"],
                        help="plan: dump switch on until START; held: reset and both switches on until START, clamp on while holding")
    parser.add_argument("netlist")
    parser.add_argument("--process", default="tt", choices=["tt", "ss", "ff"])
    parser.add_argument("--vdd", type=float, default=1.2)
    arguments = parser.parse_args()

    offsets = {}
    for temperature in (0, 27, 50):
        held = held_outputs(arguments.scheme, arguments.netlist, arguments.process, arguments.vdd, temperature)
        slope = (held[2] - held[1]) / 300
        offsets[temperature] = (held[1] - slope * 100) / slope
        if temperature == 27:
            memory = (held[6] - held[4]) / slope
            armed = (held[7] - held[6]) / slope
    print(f"offset_drift_ns = {offsets[50] - offsets[0]:.4f}")
    print(f"memory_ns = {memory:.4f}")
    print(f"armed_shift_ns = {armed:.4f}")


if __name__ == "__main__":
    main()
