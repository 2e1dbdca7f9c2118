#!/usr/bin/env python3
from records import read_lines

CONTROLS = [round(0.2 + 0.1 * k, 1) for k in range(15)]


def read_rows(path):
    """Rows of control and frequency under a 'control f_hz' header."""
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
    if not points:
        raise ValueError(f"{path}: no point")
    return points


def curve(points, where="the sweep"):
    """The points of one code sorted by control; they must be 0.2 to 1.6 V in 0.1 V steps, once each."""
    points = sorted(points)
    if [control for control, _ in points] != CONTROLS:
        raise ValueError(f"{where}: the controls are not 0.2 to 1.6 V in 0.1 V steps, once each")
    return points


def read_sweep(path):
    """A whole curve from one file, in any order."""
    return curve(read_rows(path), str(path))


def least_step(points):
    """Smallest rise of frequency from one control step to the next; negative where tuning folds back."""
    return min(second - first for (_, first), (_, second) in zip(points, points[1:]))


def slopes(points):
    """Frequency's rise per volt over each 0.1 V step."""
    return [(second - first) / (c2 - c1) for (c1, first), (c2, second) in zip(points, points[1:])]
