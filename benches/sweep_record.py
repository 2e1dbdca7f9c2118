#!/usr/bin/env python3
import argparse
import pathlib
import re
import sys

from sweep import CONTROLS, curve, least_step, read_rows, slopes

CODES = (0, 7, 8, 15)

# the cross-checks the sweep is held to: freq's static figures, and the model's kvco at every step at tt
FREQ_ALLOWED_PCT = 0.1
KVCO_ALLOWED_PCT = 20.0

# freq's two static cases by code and control, the band's two ends
FREQ_FIGURES = {(15, 0.2): "f_low_ghz", (0, 1.6): "f_high_ghz"}


def collect(folder, codes=CODES):
    """Curves of one corner's run folder by code, one settled run a point; a code whose runs are missing
    or garbled keeps its error."""
    runs = {}
    for path in pathlib.Path(folder).glob("spec/sweep/*/sweep.txt"):
        match = re.search(r"code_(\d+)(\.0)?(_|$)", path.parent.name)
        if match:
            runs.setdefault(int(match.group(1)), []).append(path)
    found = {}
    for code in codes:
        try:
            points = [point for path in runs.get(code, []) for point in read_rows(str(path))]
            found[code] = curve(points, f"code {code}")
        except ValueError as error:
            found[code] = str(error)
    return found


def read_freq(folder):
    """freq's static figures from the log of its run at Q 6 under a folder."""
    logs = list(pathlib.Path(folder).glob("spec/freq/*qcoil_6*/run.log"))
    if len(logs) != 1:
        raise ValueError(f"{folder}: {len(logs)} freq runs at Q 6, not one")
    text = logs[0].read_text(errors="replace")
    figures = {}
    for key, name in FREQ_FIGURES.items():
        match = re.search(rf"^{name} = ([-+0-9.eE]+)\s*$", text, re.MULTILINE)
        if not match:
            raise ValueError(f"{logs[0]}: no {name}")
        figures[key] = float(match.group(1)) * 1e9
    return figures


def read_model(path):
    """The model's tuning curves by code, from its model_curves.txt."""
    text = pathlib.Path(path).read_text().splitlines()
    if not text or text[0].split() != ["code", "control", "f_hz"]:
        raise ValueError(f"{path}: the header must be 'code control f_hz'")
    curves = {}
    for number, line in enumerate(text[1:], start=2):
        fields = line.split()
        if fields in (["modulation_hz", "kvco_share"], ["offset_hz", "pn_dbc"]):
            break
        try:
            code, control, frequency = int(fields[0]), round(float(fields[1]), 1), float(fields[2])
        except (ValueError, IndexError):
            raise ValueError(f"{path}: line {number} is not a code, a control and a frequency") from None
        curves.setdefault(code, []).append((control, frequency))
    return {code: curve(points, f"{path}, code {code}") for code, points in curves.items()}


def freq_error(found, figures):
    """Largest departure of the sweep from freq's static figures, in percent, with where it is."""
    worst = (0.0, None)
    for (code, control), static in figures.items():
        points = found.get(code)
        if isinstance(points, str) or points is None:
            raise ValueError(f"code {code} has no sweep to hold against freq")
        swept = dict(points)[control]
        error = 100 * abs(swept / static - 1)
        if error >= worst[0]:
            worst = (error, (code, control))
    return worst


def kvco_error(points, model):
    """Largest departure of the sweep's kvco from the model's over every 0.1 V step, in percent."""
    worst = (0.0, None)
    for index, (swept, modelled) in enumerate(zip(slopes(points), slopes(model))):
        if modelled <= 0:
            raise ValueError(f"the model's curve does not rise from {CONTROLS[index]} V")
        error = 100 * abs(swept / modelled - 1)
        if error >= worst[0]:
            worst = (error, CONTROLS[index])
    return worst


def overlap(upper, lower):
    """Overlap of codes 7 and 8 as a share of their step at 0.9 V, in percent."""
    middle = CONTROLS.index(0.9)
    step = upper[middle][1] - lower[middle][1]
    return 100 * (lower[-1][1] - upper[0][1]) / step


def table(label, found, figures=None, model=None):
    lines = [label, "-" * len(label), ""]
    failures = [f"code {code}: {value}" for code, value in found.items() if isinstance(value, str)]
    good = {code: value for code, value in found.items() if not isinstance(value, str)}
    if good:
        lines += [".. list-table::", "   :header-rows: 1", "", "   * - control (V)"]
        lines += [f"     - code {code} (GHz)" for code in good]
        for index, control in enumerate(CONTROLS):
            lines.append(f"   * - {control:.1f}")
            lines += [f"     - {points[index][1] / 1e9:.4f}" for points in good.values()]
        lines.append("")
        for code, points in good.items():
            step = least_step(points) / 1e6
            verdict = "monotonic" if step > 0 else "not monotonic"
            rates = slopes(points)
            lines.append(f"Code {code}: least rise per 0.1 V step {step:.2f} MHz, {verdict}; kvco from "
                         f"{min(rates) / 1e6:.1f} to {max(rates) / 1e6:.1f} MHz/V.")
        lines.append("")
        if 7 in good and 8 in good:
            lines.append(f"Codes 7 and 8 overlap by {overlap(good[7], good[8]):.0f}% of their step at 0.9 V.")
            lines.append("")
    if figures is not None:
        try:
            error, (code, control) = freq_error(found, figures)
            verdict = "met" if error <= FREQ_ALLOWED_PCT else "missed"
            lines.append(f"Against the freq bench's static runs at the band's two ends (code 15 at 0.2 V, code 0 "
                         f"at 1.6 V): at most {error:.3f}% apart (code {code} at {control:.1f} V); at most {FREQ_ALLOWED_PCT:g}% "
                         f"allowed, {verdict}.")
        except ValueError as error:
            failures.append(f"freq comparison: {error}")
        lines.append("")
    if model is not None:
        for code, points in good.items():
            if code not in model:
                failures.append(f"model comparison: the model has no code {code}")
                continue
            try:
                error, control = kvco_error(points, model[code])
                verdict = "met" if error <= KVCO_ALLOWED_PCT else "missed"
                lines.append(f"Code {code}: kvco at most {error:.1f}% from the model's, at the step from {control:.1f} V; "
                             f"at most {KVCO_ALLOWED_PCT:g}% allowed, {verdict}.")
            except ValueError as error:
                failures.append(f"model comparison, code {code}: {error}")
        lines.append("")
    for failure in failures:
        lines.append(f"Failed: {failure}.")
    if failures:
        lines.append("")
    return lines, failures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", required=True)
    parser.add_argument("--run", nargs=2, action="append", metavar=("LABEL", "FOLDER"), required=True)
    parser.add_argument("--codes", nargs="+", type=int, action="append",
                        help="codes swept in each run, in the order of --run; all four where not given")
    parser.add_argument("--freq", nargs=2, action="append", default=[], metavar=("LABEL", "FOLDER"),
                        help="a freq run folder to hold a run's codes 0 and 15 against")
    parser.add_argument("--model", nargs=2, action="append", default=[], metavar=("LABEL", "CURVES"),
                        help="the model's model_curves.txt to hold a run's kvco against")
    arguments = parser.parse_args(argv)
    codes = arguments.codes or []
    freq = dict(arguments.freq)
    model = dict(arguments.model)

    lines = [
        "Tuning sweep on the extracted core and tuning network",
        "=====================================================",
        "",
        "Generated by ``benches/sweep_record.py`` from ``make sweep``: the whole circuit at coil Q 6, each",
        "code and control in a run of its own from enable, 50 cycles read from 251 ns as the ``freq`` bench",
        "reads them. A control stepped faster than the varactor gates' feeds (about 0.47 us) read the range",
        "short, so no run steps it.",
        "",
    ]
    failed = 0
    for index, (label, folder) in enumerate(arguments.run):
        found = collect(folder, tuple(codes[index]) if index < len(codes) else CODES)
        try:
            figures = read_freq(freq[label]) if label in freq else None
            curves = read_model(model[label]) if label in model else None
        except (ValueError, OSError) as error:
            figures, curves = None, None
            lines.append(f"Failed: {label}: {error}.")
            failed += 1
        section, failures = table(label, found, figures, curves)
        lines += section
        failed += len(failures)
    pathlib.Path(arguments.out).write_text("\n".join(lines))
    print(f"sweep_record: wrote {arguments.out}, {failed} failed runs or comparisons")
    return 0


if __name__ == "__main__":
    sys.exit(main())
