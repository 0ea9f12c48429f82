#!/usr/bin/env python3
"""Conversion error against input: the model's sweep at tt and the transistor conversions of the CI run."""

import common

FLOOR = 0.01                                    # ppm; smaller errors are drawn here on the log scale

fig, axes = common.figure(7.2, 3.4)
run_model, rows = common.read("conv_error_model.txt")
inputs = [0.8 * float(r[0]) for r in rows]
for column, style, label in ((1, "o-", "model, N = 128, unchopped (as conv)"), (2, "s-", "model, N = 2048, chopped pair")):
    axes.plot(inputs, [max(abs(float(r[column])), FLOOR) for r in rows], style, markersize=2.5, linewidth=0.8,
              label=label)

run_ci, rows = common.read("conv_ci.txt")
stopped = []
for corner, marker in (("tt", "D"), ("ss_cold", "v"), ("ff_hot", "^")):
    points = [(0.8 * float(r[1]), float(r[2])) for r in rows if r[0] == corner and r[2] != "-"]
    stopped += [f"{corner} {float(r[1]):+.0%}" for r in rows if r[0] == corner and r[2] == "-"]
    if points:
        axes.plot(*zip(*points), marker, markersize=7, label=f"transistors, {corner} (CI run)")
axes.axhline(150, color="tab:red", linewidth=1, label="150 ppm, tt")
axes.axhline(400, color="tab:red", linestyle="--", linewidth=1, label="400 ppm, every corner")
axes.set_yscale("log")
axes.set_ylim(FLOOR / 2, 1e4)
common.label(axes, "differential input (V)", "|error| (ppm of full scale)", "Conversion error", fontsize=6.5, loc="upper left", bbox_to_anchor=(1.01, 1))
notes = [f"stopped before their end: {', '.join(stopped)}"] if stopped else []
common.save(fig, "conv_error.png", run_model + run_ci + notes)
