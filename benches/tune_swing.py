#!/usr/bin/env python3
import argparse
import sys

import numpy as np

from records import read_lines

FREQUENCY = 2.44e9
MINIMUM_CYCLES = 10

# code 15 at 0.2 and 1.6 V, code 14 at 0.2 V, code 1 at 1.6 V
RANGE_POINTS = ["c15low", "c15high", "c14low", "c1high"]


def read_points(path):
    path, lines = read_lines(path)

    # header: time, then a vdNAME ipNAME pair for each point; the sweep's points are named 0, 1, 2, ...
    names = lines[0].split()
    pairs = [(names[index], names[index + 1]) for index in range(1, len(names) - 1, 2)]
    if names[0] != "time" or len(names) % 2 != 1 or not pairs or any(
            not (voltage.startswith("vd") and current == "ip" + voltage[2:]) for voltage, current in pairs):
        raise ValueError(f"{path}: the header must be time followed by vdNAME ipNAME pairs")
    points = [voltage[2:] for voltage, _ in pairs]
    sweep = [point for point in points if point.isdigit()]
    if len(sweep) < 2 or sweep != [str(index) for index in range(len(sweep))] or points[:len(sweep)] != sweep:
        raise ValueError(f"{path}: the header must name the sweep's points 0, 1, 2, ... in order, first")
    if len(set(points)) != len(points):
        raise ValueError(f"{path}: a point is named twice")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: unreadable data row ({error})") from None
    if data.shape[1] != len(names) or not np.isfinite(data).all():
        raise ValueError(f"{path}: every row needs {len(names)} finite numbers")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: time does not increase")
    if (time[-1] - time[0]) * FREQUENCY < MINIMUM_CYCLES:
        raise ValueError(f"{path}: fewer than {MINIMUM_CYCLES} cycles of data")
    return time, {point: (data[:, 1 + 2 * index], data[:, 2 + 2 * index]) for index, point in enumerate(points)}


def fundamental(time, value, frequency=FREQUENCY):
    # whole cycles only, trapezoidal on the simulator's own time points
    cycles = np.floor((time[-1] - time[0]) * frequency)
    keep = time >= time[-1] - cycles / frequency
    time, value = time[keep], value[keep]
    phase = np.exp(-2j * np.pi * frequency * time)
    return 2 * np.trapezoid(value * phase, time) / (time[-1] - time[0])


def capacitance(time, voltage, current, frequency=FREQUENCY):
    admittance = fundamental(time, current, frequency) / fundamental(time, voltage, frequency)
    return float(admittance.imag / (2 * np.pi * frequency))


def figures(time, points, ranges=False):
    values = {point: capacitance(time, *pair) * 1e15 for point, pair in points.items()}
    sweep = np.array([values[str(index)] for index in range(sum(point.isdigit() for point in points))])
    drops = sweep[:-1] - sweep[1:]
    result = {
        "c_swing_max_ff": float(sweep.max()),
        "c_swing_min_ff": float(sweep.min()),
        "c_drop_min_ff": float(drops.min()),
    }
    if ranges:
        # the sweep runs at code 0 from 0.2 to 1.6 V; the neighbours give one code step at each end
        missing = [point for point in RANGE_POINTS if point not in values]
        if missing:
            raise ValueError(f"no point {' '.join(missing)} for the tuning ranges")
        step_low = values["c15low"] - values["c14low"]
        step_high = values["c1high"] - sweep[-1]
        if step_low <= 0 or step_high <= 0:
            raise ValueError(f"a code step is not positive ({step_low:.3g} and {step_high:.3g} fF)")
        result["range_steps_low"] = float((values["c15low"] - values["c15high"]) / step_low)
        result["range_steps_high"] = float((sweep[0] - sweep[-1]) / step_high)
    return sweep, result


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("file")
    parser.add_argument("--ranges", action="store_true", help="also the tuning range at codes 15 and 0 in code steps")
    arguments = parser.parse_args(argv)
    try:
        values, result = figures(*read_points(arguments.file), ranges=arguments.ranges)
    except ValueError as error:
        print(f"tune_swing: {error}", file=sys.stderr)
        return 1

    print("tune_swing: capacitance in fF at code 0 over control: " + " ".join(f"{value:.1f}" for value in values))
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
