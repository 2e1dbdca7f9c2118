#!/usr/bin/env python3
import argparse
import sys

import numpy as np

from records import read_lines

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
COLUMNS = ["peak", "gap", "sink_detector", "sink_replica", "gate_replica", "gate_detector", "gate_swing",
           "ota_current"]


def read_cases(path):
    path, lines = read_lines(path)
    lines = [line.split() for line in lines]
    if not lines or lines[0] != COLUMNS:
        raise ValueError(f"{path}: the header must be '{' '.join(COLUMNS)}'")
    try:
        rows = np.array([[float(cell) for cell in line] for line in lines[1:]])
    except ValueError:
        raise ValueError(f"{path}: unreadable data row") from None
    if rows.ndim != 2 or rows.shape[1] != len(COLUMNS) or not np.isfinite(rows).all():
        raise ValueError(f"{path}: every row needs {len(COLUMNS)} finite numbers")
    cases = {name: rows[:, index] for index, name in enumerate(COLUMNS)}
    if np.count_nonzero(cases["peak"] == 0) != 1 or np.count_nonzero(cases["peak"] > 0) < 2:
        raise ValueError(f"{path}: needs one case without swing and at least two with")
    return cases


def weak_inversion_gap(gate_amplitude, set_point, slope, temperature):
    # followers in weak inversion: the average of exp(a cos/nUt) is the Bessel function I0
    thermal = slope * BOLTZMANN * (temperature + 273.15) / CHARGE
    return (thermal * np.log(np.i0(gate_amplitude / thermal)) - set_point) / slope


def figures(cases, temperature):
    still = cases["peak"] == 0
    driven = ~still

    # set point and subthreshold slope from the case without swing
    set_point = float(cases["gate_replica"][still][0] - cases["gate_detector"][still][0])
    gap_still = float(cases["gap"][still][0])
    if set_point <= 0 or gap_still >= 0:
        raise ValueError("without swing the detector must sit below the replica")
    slope = set_point / -gap_still

    predicted = weak_inversion_gap(cases["gate_swing"][driven] / 2, set_point, slope, temperature)
    error_mv = (cases["gap"][driven] - predicted) * 1000

    # amplitude at which the ota's output current crosses zero, between the driven cases
    order = np.argsort(cases["peak"][driven])
    peaks = cases["peak"][driven][order]
    currents = cases["ota_current"][driven][order]
    if not (np.all(np.diff(currents) < 0) and currents[0] >= 0 >= currents[-1]):
        raise ValueError("the ota's current does not fall through zero inside the driven amplitudes")
    balance = float(np.interp(0.0, -currents, peaks))

    sinks = np.concatenate([cases["sink_detector"], cases["sink_replica"]])
    return {
        "set_point_v": set_point,
        "balance_amplitude_v": balance,
        "deficit_error_mv": error_mv,
        "sink_vds_v": float(sinks.min()),
    }


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("file")
    parser.add_argument("--temp", required=True, help="temperature in C, SIGNOFF_TEMP under the tool")
    arguments = parser.parse_args(argv)
    try:
        temperature = float(arguments.temp)
        result = figures(read_cases(arguments.file), temperature)
    except ValueError as error:
        print(f"detector: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        for item in np.atleast_1d(value):
            print(f"{name} = {item:.6g}")
    worst = float(np.max(np.abs(result["deficit_error_mv"])))
    print(f"deficit_error_worst_mv = {worst:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
