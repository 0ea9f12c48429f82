#!/usr/bin/env python3
"""Power at tt by block: each block's own bench, the control's bound and the conversion's total from the CI run."""

import common

NAMES = {"int1_and_bias": "int1 and bias", "int2": "int2", "comp": "comparator", "clkgen": "clkgen"}
BENCHES = {"int1_and_bias": "int1_stair less the bias's other outputs", "int2": "int2_loop", "comp": "comp_decide",
           "clkgen": "clkgen_gaps"}

runs, rows = common.read("power_tt.txt")
run_ci, conversions = common.read("conv_ci.txt")
total, logic = next((float(r[3]), float(r[4])) for r in conversions if r[0] == "tt" and r[1] == "0.05" and r[3] != "-")
blocks = [(f"{NAMES[r[0]]}\n({BENCHES[r[0]]})", float(r[1])) for r in rows]
rest = total - logic - sum(value for _, value in blocks)
blocks += [("control logic\n(conv's Yosys bound)", logic),
           ("rest of conv: DAC switches,\nreferences, drivers", rest)]

fig, axes = common.figure(7.6, 2.6)
left = 0.0
for (name, value), color in zip(blocks, ["tab:blue", "tab:green", "tab:purple", "tab:gray", "tab:orange", "tab:olive"]):
    axes.barh(0, value, left=left, color=color, height=0.5, label=f"{name.replace(chr(10), ' ')}: {value:.2f} uW")
    left += value
axes.axvline(12, color="tab:red", linewidth=1.5, label="specification: 12 uW")
axes.set_xlim(0, 13)
axes.set_ylim(-0.5, 0.5)
axes.set_yticks([0], [f"tt, +5 %\n{total:.2f} uW"], fontsize=8)
axes.set_xlabel("power (uW)")
axes.set_title("Power at tt by block", fontsize=10)
axes.legend(fontsize=6.5, loc="upper left", bbox_to_anchor=(1.01, 1.05))
axes.grid(alpha=0.3, axis="x")
common.save(fig, "power.png", runs + run_ci)
