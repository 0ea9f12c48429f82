#!/usr/bin/env python3
"""INL of the model's chopped output in each mismatch sample: distance from the sample's best straight line."""

import collect
import common

fig, axes = common.figure()
runs, rows = common.read("inl_tt.txt")
curves, worst_sample, worst_ppm = collect.inl_curves(rows)
for sample, (inputs, error) in curves.items():
    axes.plot(inputs, error, color="tab:blue" if sample != worst_sample else "tab:orange",
              linewidth=0.6 if sample != worst_sample else 1.6, marker=".", markersize=2)
axes.plot([], [], color="tab:blue", linewidth=0.6, label=f"{len(curves)} samples")
axes.plot([], [], color="tab:orange", linewidth=1.6, label=f"worst, sample {worst_sample}: {worst_ppm:.1f} ppm")
axes.axhline(100, color="tab:red", linestyle="--", linewidth=1, label="stretch: +-100 ppm (the limit is +-400)")
axes.axhline(-100, color="tab:red", linestyle="--", linewidth=1)
axes.set_ylim(-120, 120)
common.label(axes, "differential input (V)", "INL (ppm of full scale)", "INL over mismatch samples at tt (model, N = 2048, chopped)", fontsize=7, loc="lower right")
common.save(fig, "inl.png", runs)
