#!/usr/bin/env python3
import argparse
import sys

from records import read_lines

COLUMNS = ["case", "code", "control", "first", "second", "peak_max", "peak_min", "settled_max", "settled_min"]

# a pair whose settled peak-to-peak stays under this carries no swing, only static levels
STATIC_RIPPLE = 0.1


def read_pairs(path):
    path, lines = read_lines(path)
    lines = [line.split() for line in lines]
    if not lines or lines[0] != COLUMNS:
        raise ValueError(f"{path}: the header must be '{' '.join(COLUMNS)}'")
    pairs = []
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(COLUMNS):
            raise ValueError(f"{path}: line {number} has {len(line)} fields, not {len(COLUMNS)}")
        try:
            values = [float(cell) for cell in line[5:]]
        except ValueError:
            raise ValueError(f"{path}: line {number} holds a value that is not a number") from None
        peak_max, peak_min, settled_max, settled_min = values
        # a measure that failed keeps the deck's starting marks of -99 and 99
        if peak_max < peak_min or settled_max < settled_min or max(abs(value) for value in values) >= 99:
            raise ValueError(f"{path}: line {number} holds an unmeasured pair")
        pairs.append({"case": line[0], "first": line[3], "second": line[4], "peak": max(abs(peak_max), abs(peak_min)),
                      "ripple": settled_max - settled_min})
    if not pairs:
        raise ValueError(f"{path}: no pair measured")
    return pairs


def figures(pairs, supply):
    if supply <= 0:
        raise ValueError(f"supply {supply} V is not positive")
    swinging = [pair for pair in pairs if pair["ripple"] >= STATIC_RIPPLE]
    static = [pair for pair in pairs if pair["ripple"] < STATIC_RIPPLE]
    if not swinging or not static:
        raise ValueError("the runs must hold pairs that carry the swing and pairs held by static levels")
    worst_swing = max(swinging, key=lambda pair: pair["peak"])
    worst_static = max(static, key=lambda pair: pair["peak"])
    return worst_swing, worst_static, {
        "stress_swing_v": worst_swing["peak"],
        "stress_static_ratio": worst_static["peak"] / supply,
    }


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("file")
    parser.add_argument("--supply", required=True, help="the corner's supply in V, SIGNOFF_VDD under the tool")
    arguments = parser.parse_args(argv)
    try:
        worst_swing, worst_static, result = figures(read_pairs(arguments.file), float(arguments.supply))
    except ValueError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1

    for label, pair in (("swing", worst_swing), ("static", worst_static)):
        print(f"stress: worst {label} pair {pair['first']} to {pair['second']} in case {pair['case']}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
