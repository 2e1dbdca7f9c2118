#!/usr/bin/env python3
"""Generator of doc/plots/startup.png: the per-cycle envelope of the tank swing
from enable, read from the startup bench's runs of the last `signoff run`
(build/signoff/vco/spec/startup). Run it after `make signoff`; it needs
matplotlib, which CI does not install because CI does not draw plots."""
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

root = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(root / "benches"))
import envelope  # noqa: E402

runs = root / "build" / "signoff" / "vco" / "spec" / "startup"
cases = [
    ("startup_low.txt", 6, "code 15, VCTRL 0.2 V, coil Q 6"),
    ("startup_high.txt", 8, "code 0, VCTRL 1.6 V, coil Q 8"),
]
corners = [("ss_cold", "tab:blue"), ("tt", "tab:green"), ("ff_hot", "tab:red")]

figure, axes = plt.subplots(1, 2, figsize=(7.5, 3.0), sharey=True)
for axis, (name, quality, title) in zip(axes, cases):
    for corner, colour in corners:
        path = runs / f"{corner}_qcoil_{quality}" / name
        time, value = envelope.read_wrdata(path)
        times, amplitudes = envelope.cycle_envelope(time, value)
        axis.plot(times * 1e9, amplitudes, color=colour, label=corner, linewidth=1.2)
    axis.axhspan(0.64, 0.96, color="0.9", zorder=0)
    axis.set_title(title, fontsize=9)
    axis.set_xlabel("time from enable ramp start, ns", fontsize=8)
    axis.tick_params(labelsize=8)
    axis.set_xlim(0, 250)
axes[0].set_ylabel("differential peak, V", fontsize=8)
axes[1].legend(fontsize=8, loc="lower right")
figure.suptitle("Start-up from enable, extracted core and tuning network (grey: amplitude limits)", fontsize=9)
figure.tight_layout()
figure.savefig(root / "doc" / "plots" / "startup.png", dpi=80)
