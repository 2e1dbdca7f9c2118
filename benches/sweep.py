#!/usr/bin/env python3
import argparse
import sys

from records import read_lines

CONTROLS = [round(0.2 + 0.1 * k, 1) for k in range(15)]


def read_sweep(path):
    """Frequency at each control of the 0.1 V staircase, in order."""
    path, lines = read_lines(path)
    if not lines or lines[0].split() != ["control", "f_hz"]:
        raise ValueError(f"{path}: the header must be 'control f_hz'")
    points = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != 2:
            raise ValueError(f"{path}: line {number} has {len(fields)} fields, not 2")
        try:
            control, frequency = (float(field) for field in fields)
        except ValueError:
            raise ValueError(f"{path}: line {number} holds a value that is not a number") from None
        if not frequency > 0:
            raise ValueError(f"{path}: line {number} has no frequency")
        points.append((round(control, 1), frequency))
    if [control for control, _ in points] != CONTROLS:
        raise ValueError(f"{path}: the controls are not 0.2 to 1.6 V in 0.1 V steps")
    return points


def least_step(points):
    """Smallest rise of frequency from one control step to the next; negative where tuning folds back."""
    return min(second - first for (_, first), (_, second) in zip(points, points[1:]))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("file")
    arguments = parser.parse_args(argv)
    try:
        points = read_sweep(arguments.file)
    except ValueError as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    print(f"least_step_mhz = {least_step(points) / 1e6:.6g}")
    print(f"f_low_ghz = {points[0][1] / 1e9:.6g}")
    print(f"f_high_ghz = {points[-1][1] / 1e9:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
