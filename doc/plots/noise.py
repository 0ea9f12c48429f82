#!/usr/bin/env python3
"""Noise budget at tt: .noise's share of each source per integration, and the conversion's noise."""

import common

# per integration at the differential input, uVrms: the plan's budget
BUDGET = {"kT/C sampled": 54, "int1, auto-zero folded": 80, "total": 118}

runs, rows = common.read("noise_tt.txt")
fig, (left, right) = common.figure(7.2, 3.2, columns=2)
names = ["kT/C sampled", "units' kT/C\nafter transfer", "int1, auto-zero folded", "total"]
columns = [1, 2, 3, 4]
for offset, row, color in ((-0.2, rows[0], "tab:blue"), (0.2, rows[1], "tab:orange")):
    left.barh([i + offset for i in range(len(names))], [float(row[c]) for c in columns], height=0.4, color=color,
              label=f"{row[0]} C")
for i, name in enumerate(names):
    if name in BUDGET:
        left.plot([BUDGET[name]] * 2, [i - 0.45, i + 0.45], color="tab:red", linewidth=1.5)
left.plot([], [], color="tab:red", label="plan's budget")
left.set_yticks(range(len(names)), names, fontsize=7)
left.invert_yaxis()
left.set_xlabel("uVrms per integration, at the input")
left.legend(fontsize=7)
left.grid(alpha=0.3, axis="x")

labels = ["sinc^2 estimate", "128 model\nconversions"]
for offset, row, color in ((-0.2, rows[0], "tab:blue"), (0.2, rows[1], "tab:orange")):
    right.barh([offset, 1 + offset], [float(row[6]), float(row[7])], height=0.4, color=color)
right.axvline(3, color="tab:red", linewidth=1.5, label="specification: 3 uVrms")
right.set_yticks([0, 1], labels, fontsize=7)
right.invert_yaxis()
right.set_xlabel("uVrms per 40 ms conversion")
right.legend(fontsize=7, loc="lower right")
right.grid(alpha=0.3, axis="x")
fig.suptitle("Noise at tt, estimated from .noise (model)", fontsize=10)
common.save(fig, "noise.png", runs)
