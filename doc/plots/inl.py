#!/usr/bin/env python3
"""INL of the model's chopped output in each mismatch sample: distance from the sample's best straight line."""

import numpy as np

import common

fig, axes = common.figure()
runs, rows = common.read("inl_tt.txt")
samples = sorted({int(r[0]) for r in rows})
worst = (0.0, None)
curves = {}
for sample in samples:
    points = np.array([(float(r[1]), float(r[2])) for r in rows if int(r[0]) == sample])
    gain, offset = np.polyfit(points[:, 0], points[:, 1], 1)
    error = (points[:, 1] - (gain * points[:, 0] + offset)) / 1.6 * 1e6
    curves[sample] = (points[:, 0], error)
    if np.max(np.abs(error)) > worst[0]:
        worst = (np.max(np.abs(error)), sample)
for sample, (inputs, error) in curves.items():
    axes.plot(inputs, error, color="tab:blue" if sample != worst[1] else "tab:orange",
              linewidth=0.6 if sample != worst[1] else 1.6, marker=".", markersize=2)
axes.plot([], [], color="tab:blue", linewidth=0.6, label=f"{len(samples)} samples")
axes.plot([], [], color="tab:orange", linewidth=1.6, label=f"worst, sample {worst[1]}: {worst[0]:.1f} ppm")
axes.axhline(100, color="tab:red", linestyle="--", linewidth=1, label="stretch: +-100 ppm (the limit is +-400)")
axes.axhline(-100, color="tab:red", linestyle="--", linewidth=1)
axes.set_ylim(-120, 120)
axes.set_xlabel("differential input (V)")
axes.set_ylabel("INL (ppm of full scale)")
axes.set_title("INL over mismatch samples at tt (model, N = 2048, chopped)", fontsize=10)
axes.grid(alpha=0.3)
axes.legend(fontsize=7, loc="lower right")
common.save(fig, "inl.png", runs)
