#!/usr/bin/env python3
"""Generator of doc/plots/tuning.png, doc/plots/kvco.png, doc/plots/kvco_modulation.png and
doc/plots/phase_noise.png: the model's tuning curves at tt, coil Q 6, with the transistor sweep of
`make sweep` at tt over them; K_VCO against VCTRL at codes 0 and 15 from the model at each locked
corner, with the sweep's at tt; K_VCO against modulation frequency from the model's AC run of the
tuning network at tt; and the model's phase-noise estimate against offset at tt. It reads the model bench's runs of the last `signoff run`
(build/signoff/vco/spec/model) and build/sweep. Run it after `make signoff` and `make sweep`; it
needs matplotlib, which CI does not install because CI does not draw plots."""
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

root = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(root / "benches"))
import sweep_record  # noqa: E402

models = root / "build" / "signoff" / "vco" / "spec" / "model"


def read_curves(path, with_modulation=False):
    tuning, noise, modulation = {}, [], []
    section = None
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields in (["code", "control", "f_hz"], ["offset_hz", "pn_dbc"], ["modulation_hz", "kvco_share"]):
            section = fields[0]
            continue
        if section == "code":
            tuning.setdefault(int(fields[0]), []).append((float(fields[1]), float(fields[2])))
        elif section == "offset_hz":
            noise.append((float(fields[0]), float(fields[1])))
        elif section == "modulation_hz":
            modulation.append((float(fields[0]), float(fields[1])))
    if with_modulation:
        return tuning, noise, modulation
    return tuning, noise


def finish(figure, axis, xlabel, ylabel, title, name, legend=8):
    # labels, a legend where the plot has one, and the file under doc/plots
    axis.set_xlabel(xlabel, fontsize=8)
    axis.set_ylabel(ylabel, fontsize=8)
    axis.tick_params(labelsize=8)
    if legend:
        axis.legend(fontsize=legend, ncol=2 if legend < 8 else 1)
    axis.set_title(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(root / "doc" / "plots" / name, dpi=100)


def slopes(points):
    # kvco between neighbouring points, in MHz/V, at the midpoint of each step
    return [((a[0] + b[0]) / 2, (b[1] - a[1]) / (b[0] - a[0]) / 1e6) for a, b in zip(points, points[1:])]


tuning, _ = read_curves(next(models.glob("tt_qcoil_6*")) / "model_curves.txt")
figure, axis = plt.subplots(figsize=(5.5, 4.0))
for code, points in tuning.items():
    controls, frequencies = zip(*points)
    axis.plot(controls, [f / 1e9 for f in frequencies], color="0.6" if code not in (0, 7, 15) else "tab:blue",
              linewidth=0.8)
for code, points in sweep_record.collect(root / "build" / "sweep" / "tt", (0, 7, 15)).items():
    if isinstance(points, str):
        print(f"plot_model: the sweep at tt, code {code}, is left out: {points}")
        continue
    controls, frequencies = zip(*points)
    axis.plot(controls, [f / 1e9 for f in frequencies], "o", color="tab:red", markersize=3)
axis.axhspan(2.35, 2.55, color="0.93", zorder=0)
finish(figure, axis, "VCTRL, V", "frequency, GHz", "Tuning at tt, coil Q 6: model, codes 0 to 15 (lines, codes 0, "
       "7, 15 in blue),\ntransistor sweep of codes 0, 7, 15 (dots); grey band: 2.35 to 2.55 GHz", "tuning.png", legend=0)

figure, axis = plt.subplots(figsize=(5.5, 4.0))
styles = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}
for corner, style in styles.items():
    curves, _ = read_curves(next(models.glob(f"{corner}_qcoil_6*")) / "model_curves.txt")
    for code, colour in ((0, "tab:blue"), (15, "tab:red")):
        points = slopes(sorted(curves[code]))
        axis.plot([p[0] for p in points], [p[1] for p in points], style, color=colour, linewidth=1.0,
                  label=f"model, code {code}, {corner}")
swept = sweep_record.collect(root / "build" / "sweep" / "tt", (0, 15))
for code, colour in ((0, "tab:blue"), (15, "tab:red")):
    if isinstance(swept[code], str):
        print(f"plot_model: the sweep at tt, code {code}, is left out: {swept[code]}")
        continue
    points = slopes(swept[code])
    axis.plot([p[0] for p in points], [p[1] for p in points], "o", color=colour, markersize=3)
axis.set_ylim(bottom=0)
finish(figure, axis, "VCTRL, V", "K_VCO, MHz/V", "K_VCO against VCTRL, coil Q 6: the model's swing-averaged curves "
       "(lines)\nand the transistor sweep at tt (dots)", "kvco.png", legend=6)

figure, axis = plt.subplots(figsize=(5.0, 3.5))
for quality, colour in ((6, "tab:red"), (8, "tab:blue")):
    _, _, modulation = read_curves(next(models.glob(f"tt_qcoil_{quality}*")) / "model_curves.txt", True)
    axis.semilogx([m[0] for m in modulation], [m[1] for m in modulation], "o-", color=colour, markersize=3,
                  label=f"coil Q {quality}")
finish(figure, axis, "modulation frequency of VCTRL, Hz", "K_VCO over its static value",
       "K_VCO against modulation frequency at tt, 2.44 GHz (model,\nAC run of the tuning network through each "
       "group's gate feed)", "kvco_modulation.png")

figure, axis = plt.subplots(figsize=(5.0, 3.5))
for quality, colour in ((6, "tab:red"), (8, "tab:blue")):
    _, noise = read_curves(next(models.glob(f"tt_qcoil_{quality}*")) / "model_curves.txt")
    offsets, values = zip(*noise)
    axis.semilogx(offsets, values, "o-", color=colour, label=f"coil Q {quality}", markersize=4)
axis.axhline(-108, color="0.5", linestyle="--", linewidth=0.8)
finish(figure, axis, "offset from the carrier, Hz", "phase noise, dBc/Hz",
       "Phase noise at tt, 2.44 GHz, estimated from .noise\n(dashed: the -108 dBc/Hz limit at 1 MHz)", "phase_noise.png")
print("wrote doc/plots/tuning.png, kvco.png, kvco_modulation.png and phase_noise.png")
