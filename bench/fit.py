#!/usr/bin/env python3
import argparse
import math
import sys

import numpy

TOLERANCE_NS = 1e-6


class FitError(Exception):
    pass


def read_points(path):
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.readlines()
    except (OSError, UnicodeDecodeError) as error:
        raise FitError(f"{path}: cannot read: {getattr(error, 'strerror', None) or error}")

    points = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if len(fields) != 2:
            raise FitError(f"{path}:{number}: expected 'delay_ns held_v', found {len(fields)} columns")
        try:
            delay, held = float(fields[0]), float(fields[1])
        except ValueError:
            raise FitError(f"{path}:{number}: not a number: {text}") from None
        if not (math.isfinite(delay) and math.isfinite(held)):
            raise FitError(f"{path}:{number}: not a finite number: {text}")
        points.append((number, delay, held))

    if not points:
        raise FitError(f"{path}: no conversions")
    return points


def place_on_grid(path, points, start, stop, step):
    count = round((stop - start) / step) + 1
    placed = {}
    for number, delay, held in points:
        index = round((delay - start) / step)
        if not 0 <= index < count or abs(start + index * step - delay) > TOLERANCE_NS:
            raise FitError(f"{path}:{number}: delay {delay:.10g} ns is off the grid {start:.10g} to {stop:.10g} ns by {step:.10g} ns")
        if index in placed:
            raise FitError(f"{path}:{number}: delay {delay:.10g} ns repeats line {placed[index][0]}")
        placed[index] = (number, held)

    if len(placed) < count:
        missing = []
        for index in range(count):
            if index not in placed:
                missing.append(f"{start + index * step:.10g}")
                if len(missing) == 5:
                    break
        raise FitError(f"{path}: no conversion at {', '.join(missing)} ns ({count - len(placed)} missing)")

    delays = start + step * numpy.arange(count)
    return delays, numpy.array([placed[index][1] for index in range(count)])


def regression(path, what, delays, volts):
    if len(delays) < 3:
        raise FitError(f"{path}: {what} holds {len(delays)} conversions, at least 3 are needed")
    centred = delays - delays.mean()
    slope = centred @ (volts - volts.mean()) / (centred @ centred)
    if not slope > 0:
        raise FitError(f"{path}: the output does not rise over {what} (slope {slope * 1e3:.10g} mV/ns)")
    return volts.mean() - slope * delays.mean(), slope


def figures(path, delays, volts, start, stop, step, droop_window):
    intercept, slope = regression(path, f"{start:.10g} to {stop:.10g} ns", delays, volts)
    inl = numpy.max(numpy.abs(volts - (intercept + slope * delays))) / slope
    dnl = numpy.max(numpy.abs((numpy.diff(volts) / slope - step) / step))

    bottom = delays <= start + droop_window + TOLERANCE_NS
    top = delays >= stop - droop_window - TOLERANCE_NS
    _, slope_bottom = regression(path, f"{start:.10g} to {start + droop_window:.10g} ns", delays[bottom], volts[bottom])
    _, slope_top = regression(path, f"{stop - droop_window:.10g} to {stop:.10g} ns", delays[top], volts[top])
    droop = abs(slope_top / slope_bottom - 1) * 100
    if not all(math.isfinite(value) for value in (slope, inl, dnl, droop)):
        raise FitError(f"{path}: the held outputs overflow the fit")

    return {
        "slope_mv_per_ns": slope * 1e3,
        "inl_ns": inl,
        "dnl": dnl,
        "slope_droop_pct": droop,
        "points": len(delays),
    }


def main():
    parser = argparse.ArgumentParser(description="Fit the regression line to held outputs and report INL, DNL and droop.")
    parser.add_argument("file", help="text file of 'delay_ns held_v' lines")
    parser.add_argument("--start", type=float, default=100.0, help="first delay of the window, ns")
    parser.add_argument("--stop", type=float, default=500.0, help="last delay of the window, ns")
    parser.add_argument("--step", type=float, default=10.0, help="delay step, ns")
    parser.add_argument("--droop-window", type=float, default=100.0, help="length of the droop sub-windows, ns")
    arguments = parser.parse_args()

    start, stop, step, window = arguments.start, arguments.stop, arguments.step, arguments.droop_window
    if not all(math.isfinite(value) for value in (start, stop, step, window)):
        parser.error("window bounds, step and droop window must be finite")
    if step <= 0 or stop <= start or window <= 0:
        parser.error("need step > 0, stop > start and droop window > 0")
    if abs((stop - start) / step - round((stop - start) / step)) * step > TOLERANCE_NS:
        parser.error(f"{start:.10g} to {stop:.10g} ns is not a whole number of {step:.10g} ns steps")

    try:
        points = read_points(arguments.file)
        delays, volts = place_on_grid(arguments.file, points, start, stop, step)
        results = figures(arguments.file, delays, volts, start, stop, step, window)
    except FitError as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value}" if name == "points" else f"{name} = {value:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
