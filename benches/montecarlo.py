#!/usr/bin/env python3
import argparse
import glob
import os
import re
import sys

import numpy as np

LOGS = ("run.log", "post.log")


def read_samples(folder, bench, figure, expected):
    # each sample's run folder is spec/BENCH/CORNER[_AT]_sample_K; its figures are "name = value" lines
    pattern = re.compile(r"^\s*" + re.escape(figure) + r"\s*=\s*(\S+)\s*$")
    samples = {}
    runs = os.path.join(folder, "spec", bench)
    if not os.path.isdir(runs):
        raise ValueError(f"{runs}: no runs of bench {bench}")
    for sample in range(1, expected + 1):
        matches = glob.glob(os.path.join(runs, f"*_sample_{sample}"))
        if len(matches) > 1:
            raise ValueError(f"{runs}: more than one run folder for sample {sample}")
        values = []
        for log in LOGS:
            path = os.path.join(matches[0], log) if matches else ""
            if not os.path.exists(path):
                continue
            with open(path) as handle:
                for line in handle:
                    found = pattern.match(line)
                    if found:
                        try:
                            values.append(float(found.group(1)))
                        except ValueError:
                            raise ValueError(f"{path}: {figure} is '{found.group(1)}', not a number") from None
        if values:
            samples[sample] = values
    return samples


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
    parser.add_argument("--run", action="append", nargs=5, metavar=("LABEL", "BENCH", "FIGURE", "FOLDER", "SAMPLES"),
                        required=True, help="a signoff sim folder, the bench and figure read and the samples asked for")
    arguments = parser.parse_args(argv)

    lines = []
    try:
        for label, bench, figure, folder, expected in arguments.run:
            figures = summary(read_samples(folder, bench, figure, int(expected)), int(expected))
            missing = ", ".join(str(sample) for sample in figures["missing"]) or "none"
            lines.append(f"   * - {label}\n     - {bench}.{figure}\n     - {figures['samples']} of {expected}\n"
                         f"     - {missing}\n     - {figures['mean']:.4g}\n     - {figures['sigma']:.3g}\n"
                         f"     - {figures['least']:.4g} to {figures['greatest']:.4g}\n"
                         f"     - {figures['low']:.4g} to {figures['high']:.4g}")
    except ValueError as error:
        print(f"montecarlo: {error}", file=sys.stderr)
        return 1

    text = """Mismatch runs
=============

This file is written by ``benches/montecarlo.py`` from the runs of ``make montecarlo``, which
simulates the ``detector`` bench with 100 fixed-seed mismatch samples at each locked corner and the
``startup`` bench with 20 samples at tt and coil Q 6, on the netlists of ``signoff/vco.toml`` (the
core and the tuning network extracted). A sample that gave no value is listed as missing and counts
as a failure. The start-up runs give one amplitude for each of their two cases (code 15 at 0.2 V and
code 0 at 1.6 V), so each sample holds two values.

.. list-table::
   :header-rows: 1

   * - Run
     - Figure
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
