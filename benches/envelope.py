#!/usr/bin/env python3
import argparse
import sys

import numpy as np

from records import read_lines

MINIMUM_POINTS = 16


def read_wrdata(path, column=None):
    path, lines = read_lines(path)

    # header from set wr_vecnames and set wr_singlescale
    names = lines[0].split()
    if names[0] != "time":
        raise ValueError(f"{path}: no header row starting with 'time' (the deck must set wr_vecnames)")
    vectors = names[1:]
    if not vectors:
        raise ValueError(f"{path}: the header names no vector")
    if "time" in vectors:
        raise ValueError(f"{path}: more than one time column (the deck must set wr_singlescale)")

    # data rows
    if len(lines) - 1 < MINIMUM_POINTS:
        raise ValueError(f"{path}: {len(lines) - 1} data rows, fewer than {MINIMUM_POINTS}")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: unreadable data row ({error})") from None
    if data.shape[1] != len(names):
        raise ValueError(f"{path}: rows have {data.shape[1]} columns but the header names {len(names)}"
                         " (vector expressions must not contain spaces)")
    if not np.isfinite(data).all():
        raise ValueError(f"{path}: NaN or infinite value in the data")
    time = data[:, 0]
    stalled = np.flatnonzero(np.diff(time) <= 0)
    if stalled.size:
        raise ValueError(f"{path}: time does not increase after data row {stalled[0] + 1}")

    # the vector asked for
    if column is None and len(vectors) > 1:
        raise ValueError(f"{path}: several vectors ({' '.join(vectors)}), name the one to read")
    if column is not None and column not in vectors:
        raise ValueError(f"{path}: no vector {column} among {' '.join(vectors)}")
    return time, data[:, 1 + (vectors.index(column) if column else 0)]


def rising_crossings(time, value, minimum_cycles):
    """The rising zero crossings of a run, interpolated, and the samples just before them."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or not np.isfinite(value).all():
        raise ValueError("time and value must be one finite run")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must rise")

    rising = np.flatnonzero((value[:-1] < 0) & (value[1:] >= 0))
    step = time[rising + 1] - time[rising]
    crossings = time[rising] - value[rising] * step / (value[rising + 1] - value[rising])

    # Solver noise around a swing of a few mV can cross zero twice within a few samples.
    # Crossings closer than half the median period are dropped to keep such false cycles out.
    if len(crossings) > 2:
        shortest = 0.5 * np.median(np.diff(crossings))
        kept = [0]
        for index in range(1, len(crossings)):
            if crossings[index] - crossings[kept[-1]] >= shortest:
                kept.append(index)
        rising, crossings = rising[kept], crossings[kept]
    if len(crossings) - 1 < minimum_cycles:
        raise ValueError(f"{max(len(crossings) - 1, 0)} full cycles found, fewer than {minimum_cycles}")
    return rising, crossings


def cycle_frequencies(time, value, minimum_cycles=20):
    """Each whole cycle's frequency, at its midpoint."""
    _, crossings = rising_crossings(time, value, minimum_cycles)
    return 0.5 * (crossings[1:] + crossings[:-1]), 1 / np.diff(crossings)


def cycle_envelope(time, value, minimum_cycles=4):
    value = np.asarray(value, dtype=float)
    rising, crossings = rising_crossings(time, value, minimum_cycles)

    # half the swing within each cycle
    starts = rising + 1
    highs = np.maximum.reduceat(value, starts)[:-1]
    lows = np.minimum.reduceat(value, starts)[:-1]
    return 0.5 * (crossings[:-1] + crossings[1:]), 0.5 * (highs - lows)


def settled_amplitude(times, amplitudes, tail_fraction=0.2):
    times = np.asarray(times, dtype=float)
    amplitudes = np.asarray(amplitudes, dtype=float)
    if not times.size:
        raise ValueError("no envelope to settle")
    if not 0 < tail_fraction <= 1:
        raise ValueError(f"tail fraction {tail_fraction} outside (0, 1]")
    tail = times >= times[-1] - tail_fraction * (times[-1] - times[0])
    return float(np.mean(amplitudes[tail]))


def rise_time_90(times, amplitudes, t_start, final):
    if final <= 0:
        raise ValueError(f"final amplitude {final:.4g} V is not positive")
    threshold = 0.9 * final
    times = np.asarray(times, dtype=float)
    after = times >= t_start
    times, amplitudes = times[after], np.asarray(amplitudes, dtype=float)[after]
    reached = np.flatnonzero(amplitudes >= threshold)
    if not reached.size:
        raise ValueError(f"envelope never reaches 90% of {final:.4g} V after {t_start:.4g} s")

    index = reached[0]
    if index == 0:
        return float(times[0] - t_start)
    fraction = (threshold - amplitudes[index - 1]) / (amplitudes[index] - amplitudes[index - 1])
    return float(times[index - 1] + fraction * (times[index] - times[index - 1]) - t_start)


def overshoot_percent(amplitudes, final):
    if final <= 0:
        raise ValueError(f"final amplitude {final:.4g} V is not positive")
    return max(0.0, float((np.max(amplitudes) - final) / final * 100))


def moving_average(values, width):
    half = width // 2
    total = np.concatenate(([0.0], np.cumsum(values)))
    index = np.arange(len(values))
    low = np.maximum(index - half, 0)
    high = np.minimum(index + half + 1, len(values))
    return (total[high] - total[low]) / (high - low)


def ring_percent(times, amplitudes, t_step, t_end, tail_fraction=0.2, smooth_cycles=9, hysteresis_fraction=0.05,
                 least_excursion_fraction=0.02):
    times = np.asarray(times, dtype=float)
    amplitudes = np.asarray(amplitudes, dtype=float)
    inside = (times >= t_step) & (times <= t_end)
    if inside.sum() < 4 * smooth_cycles:
        raise ValueError(f"{inside.sum()} cycles between {t_step:.4g} s and {t_end:.4g} s, too few to judge ringing")

    # Cycle-to-cycle ripple is removed by a centred average over smooth_cycles, and what is left of it
    # is ignored by a hysteresis of hysteresis_fraction of the first excursion.
    smoothed = moving_average(amplitudes[inside], smooth_cycles)
    settled = settled_amplitude(times[inside], smoothed, tail_fraction)
    deviation = smoothed - settled

    # first excursion, then the next extreme of the opposite sign; a step that barely moves the
    # swing leaves the ratio to ripple and numerical noise, so it gives no figure
    first_index = np.argmax(np.abs(deviation))
    first = deviation[first_index]
    if abs(first) < least_excursion_fraction * abs(settled):
        raise ValueError(f"first excursion {abs(first):.3g} V is under {100 * least_excursion_fraction:g}% of the "
                         f"settled {settled:.3g} V, too small to judge ringing")
    hysteresis = hysteresis_fraction * abs(first)
    opposite = -np.sign(first) * deviation[first_index:]
    beyond = np.flatnonzero(opposite > hysteresis)
    if not beyond.size:
        return 0.0
    opposite = opposite[beyond[0]:]
    peak = np.maximum.accumulate(opposite)
    turned = np.flatnonzero(opposite < peak - hysteresis)
    second = peak[turned[0]] if turned.size else peak[-1]
    return float(second / abs(first) * 100)


def worst(values, larger_is_worse=True):
    values = np.asarray(values, dtype=float)
    if not values.size or np.isnan(values).any():
        raise ValueError("no valid case to take the worst of")
    return float(values.max() if larger_is_worse else values.min())


def startup_figures(times, amplitudes, arguments):
    final = settled_amplitude(times, amplitudes)
    return {
        "amp_v": final,
        "t90_ns": rise_time_90(times, amplitudes, arguments.t_start, final) * 1e9,
        "overshoot_pct": overshoot_percent(amplitudes, final),
    }


def step_figures(times, amplitudes, arguments):
    if not arguments.t_down < arguments.t_up < arguments.t_end:
        raise ValueError("the step times must satisfy t_down < t_up < t_end")
    before = times < arguments.t_down
    rings = [ring_percent(times, amplitudes, arguments.t_down, arguments.t_up),
             ring_percent(times, amplitudes, arguments.t_up, arguments.t_end)]
    return {"ring_pct": worst(rings), "amp_v": settled_amplitude(times[before], amplitudes[before])}


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise ValueError(message)


def main(argv=None):
    parser = Parser(description="figures from the per-cycle envelope of an ngspice wrdata file")
    commands = parser.add_subparsers(dest="command", required=True)
    startup = commands.add_parser("startup", help="settled amplitude, 90% time and overshoot from enable")
    startup.add_argument("--t-start", type=float, required=True, help="enable time in seconds")
    step = commands.add_parser("step", help="ringing of the envelope after a step down and back up")
    step.add_argument("--t-down", type=float, required=True, help="time of the step down in seconds")
    step.add_argument("--t-up", type=float, required=True, help="time of the step back up in seconds")
    step.add_argument("--t-end", type=float, required=True, help="end of the settle after the step up in seconds")
    for command in (startup, step):
        command.add_argument("file", help="wrdata file, looked up in SIGNOFF_DIR first when relative")
        command.add_argument("--column", help="vector to read when the file holds several")

    try:
        arguments = parser.parse_args(argv)
        time, value = read_wrdata(arguments.file, arguments.column)
        times, amplitudes = cycle_envelope(time, value)
        figures = (startup_figures if arguments.command == "startup" else step_figures)(times, amplitudes, arguments)
    except ValueError as error:
        print(f"envelope: {error}", file=sys.stderr)
        return 1

    for name, figure in figures.items():
        print(f"{name} = {figure:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
