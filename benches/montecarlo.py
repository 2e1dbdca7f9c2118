#!/usr/bin/env python3
import argparse
import csv
import os
import re
import sys

import numpy as np

SAMPLE = re.compile(r"^(?P<corner>\S+)(?P<at>(?: \S+=\S+)*) sample (?P<sample>\d+)$")


def read_samples(folder, row):
    path = os.path.join(folder, "spec", "values.csv")
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise ValueError(f"{path}: cannot read the file ({error.strerror})") from None
    if not records or set(records[0]) < {"row", "where", "value", "unit"}:
        raise ValueError(f"{path}: not a values file with row, where, value and unit columns")
    samples = {}
    unit = None
    for record in records:
        if record["row"] != row:
            continue
        match = SAMPLE.match(record["where"])
        if not match:
            continue
        try:
            value = float(record["value"])
        except ValueError:
            raise ValueError(f"{path}: row {row} holds '{record['value']}', not a number") from None
        samples.setdefault(int(match["sample"]), []).append(value)
        unit = record["unit"]
    return samples, unit


def summary(samples, expected):
    missing = [sample for sample in range(1, expected + 1) if sample not in samples]
    values = np.array([value for sample in sorted(samples) for value in samples[sample]])
    if not values.size:
        raise ValueError("no sample gave a value")
    mean = float(values.mean())
    sigma = float(values.std(ddof=1)) if values.size > 1 else 0.0
    return {"values": int(values.size), "samples": len(samples), "missing": missing, "mean": mean, "sigma": sigma,
            "least": float(values.min()), "greatest": float(values.max()),
            "low": mean - 3 * sigma, "high": mean + 3 * sigma}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", required=True)
    parser.add_argument("--run", action="append", nargs=4, metavar=("LABEL", "ROW", "FOLDER", "SAMPLES"),
                        required=True, help="a signoff sim folder, the row it judges and the samples asked for")
    arguments = parser.parse_args(argv)

    lines = []
    try:
        for label, row, folder, expected in arguments.run:
            samples, unit = read_samples(folder, row)
            figures = summary(samples, int(expected))
            missing = ", ".join(str(sample) for sample in figures["missing"]) or "none"
            lines.append(f"   * - {label}\n     - {row}\n     - {figures['samples']} of {expected}\n"
                         f"     - {missing}\n     - {figures['mean']:.4g}\n     - {figures['sigma']:.3g}\n"
                         f"     - {figures['least']:.4g} to {figures['greatest']:.4g}\n"
                         f"     - {figures['low']:.4g} to {figures['high']:.4g} {unit}")
    except ValueError as error:
        print(f"montecarlo: {error}", file=sys.stderr)
        return 1

    text = """Mismatch runs
=============

This file is written by ``benches/montecarlo.py`` from the runs of ``make montecarlo``, which
simulates the ``detector`` bench with 100 fixed-seed mismatch samples at each locked corner and the
``startup`` bench with 20 samples at tt and coil Q 6, on the netlists of ``signoff/vco.toml``. A sample
that gave no value is listed as missing; it counts as a failure.

.. list-table::
   :header-rows: 1

   * - Run
     - Row
     - Samples with a value
     - Missing samples
     - Mean
     - Sigma
     - Range
     - Mean +/- 3 sigma
""" + "\n".join(lines) + "\n"
    with open(arguments.out, "w") as handle:
        handle.write(text)
    print(f"montecarlo: wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
