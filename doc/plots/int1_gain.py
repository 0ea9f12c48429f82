#!/usr/bin/env python3
"""int1's gain against its differential output at ss_cold and tt, with the swing that the fine conversion uses."""

import common

SWING = "int1_swing_model.txt"

fig, axes = common.figure()
runs = []
for corner, style, label in (("ss_cold", "o-", "ss_cold: 1.08 V, 0 C"), ("tt", "s--", "tt: 1.2 V, 27 C")):
    run, rows = common.read(f"int1_stair_{corner}.txt")
    runs += run
    low, high = (float(value) for value in common.header(f"int1_stair_{corner}.txt", "reach_mv"))
    axes.plot([float(r[0]) for r in rows], [float(r[1]) for r in rows], style, markersize=4,
              label=f"{label}, reach {low:.0f} .. {high:.0f} mV")

run, rows = common.read(SWING)
runs += run
swing = max(max(abs(float(r[1])), abs(float(r[2]))) for r in rows)
axes.axvspan(-swing, swing, color="tab:green", alpha=0.2, label=f"fine conversion's swing, +-{swing:.0f} mV (model)")
axes.axhline(60, color="tab:red", linewidth=1, label="specification: 60 dB")
axes.set_xlim(-1100, 1100)
axes.set_ylim(0, 80)
common.label(axes, "int1 differential output (mV)", "DC gain (dB)", "int1 gain against output level (extracted int1)", fontsize=7, loc="lower center")
common.save(fig, "int1_gain.png", runs)
