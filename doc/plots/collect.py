#!/usr/bin/env python3
"""Gathers the datasheet's plot data from signoff run folders, and runs the model's sweep of conversion error.

    collect.py stair FOLDER CORNER      int1_stair's gain points, into data/int1_stair_CORNER.txt
    collect.py inl FOLDER               each model_inl sample's chopped outputs, into data/inl_tt.txt
    collect.py noise FOLDER             model_noise's .noise breakdown at 27 and 70 C, into data/noise_tt.txt
    collect.py power STAIR BIAS INT2 COMP CLKGEN
                                        each block's own bench figure at tt, into data/power_tt.txt
    collect.py model PARAMS.json        the model's conversion error at N = 128 and 2048, into data/conv_error_model.txt

FOLDER is the --out folder of `signoff sim`; each data file names the run in its first lines.
"""

import datetime
import json
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
DATA = HERE / "data"
sys.path.insert(0, str(ROOT / "model"))


class CollectError(RuntimeError):
    pass


def inl_curves(rows, full_scale=1.6):
    """Each sample's distance from its own best straight line, in ppm of full scale, from rows of (sample, input,
    output); returns the curves by sample and the worst sample with its INL."""
    import numpy as np
    curves = {}
    for sample in sorted({int(row[0]) for row in rows}):
        points = np.array([(float(row[1]), float(row[2])) for row in rows if int(row[0]) == sample])
        if len(points) < 3 or np.ptp(points[:, 0]) == 0:
            raise CollectError(f"sample {sample} has {len(points)} points: a line needs 3 distinct inputs")
        gain, offset = np.polyfit(points[:, 0], points[:, 1], 1)
        curves[sample] = (points[:, 0], (points[:, 1] - (gain * points[:, 0] + offset)) / full_scale * 1e6)
    if not curves:
        raise CollectError("no sample to fit")
    worst = max(curves, key=lambda sample: float(np.max(np.abs(curves[sample][1]))))
    return curves, worst, float(np.max(np.abs(curves[worst][1])))


def figures(log):
    """'name = number' lines of a bench log; a log with none fails."""
    text = Path(log).read_text()
    found = {name: float(value) for name, value in
             re.findall(r"(?m)^\s*([A-Za-z]\w*)\s*=\s*([-+]?\d[\d.]*(?:[eE][-+]?\d+)?)\s*$", text)}
    if not found:
        raise CollectError(f"{log} holds no figures")
    return found


def need(found, names, where):
    missing = [name for name in names if name not in found]
    if missing:
        raise CollectError(f"{where}: no {', '.join(missing)}")
    return [found[name] for name in names]


def logs(folder, bench, name="command.log"):
    found = sorted((Path(folder) / "spec" / bench).glob(f"*/{name}"))
    if not found:
        raise CollectError(f"{folder} holds no {bench} run")
    return found


def stamp(path):
    return datetime.datetime.fromtimestamp(Path(path).stat().st_mtime, datetime.timezone.utc).strftime("%Y-%m-%d")


def write(name, header, rows):
    DATA.mkdir(exist_ok=True)
    lines = [f"# {line}" for line in header] + [" ".join(str(item) for item in row) for row in rows]
    (DATA / name).write_text("\n".join(lines) + "\n")
    print(f"wrote doc/plots/data/{name} ({len(rows)} rows)")


def stair(folder, corner):
    log = logs(folder, "int1_stair")[0]
    found = figures(log)
    count = len([name for name in found if name.startswith("level_mv_")])
    if count < 3:
        raise CollectError(f"{log}: {count} gain points")
    rows = [need(found, [f"level_mv_{i}", f"gain_db_{i}"], log) for i in range(1, count + 1)]
    reach = need(found, ["reach_low_mv", "reach_high_mv"], log)
    write(f"int1_stair_{corner}.txt", [
        f"run: signoff sim signoff/mocza.toml int1_stair --corner {corner}, {stamp(log)}; int1 extracted, bias schematic",
        f"reach_mv {reach[0]} {reach[1]}",
        "level_mv gain_db"], rows)


def inl(folder):
    rows = []
    for log in logs(folder, "model_inl"):
        sample = re.search(r"sample_(\d+)", str(log))
        if not sample:
            raise CollectError(f"{log} is not a sample's run")
        points = re.findall(r"(?m)^# vin ([-+\d.]+) V: .* chopped ([-+\d.]+) V$", log.read_text())
        if len(points) < 3:
            raise CollectError(f"{log}: {len(points)} chopped outputs")
        rows += [(int(sample.group(1)), vin, out) for vin, out in points]
    if len({row[0] for row in rows}) < 2:
        raise CollectError(f"{folder}: fewer than two samples")
    write("inl_tt.txt", [
        f"run: signoff sim signoff/mocza.toml model_inl --corner tt --samples {len({r[0] for r in rows})} -j 1, "
        f"{stamp(log)}; model, parameters from int1 extracted and the other blocks' schematics in each sample",
        "sample vin_v chopped_v"], sorted(rows, key=lambda row: (row[0], float(row[1]))))


def noise(folder):
    keys = ["noise_sampled_uvrms", "noise_transfer_uvrms", "noise_int1_uvrms", "input_noise_uvrms",
            "noise_comparator_uvrms", "sinc2_estimate_uvrms", "noise_uvrms"]
    rows = []
    for log in logs(folder, "model_noise"):
        temp = re.search(r"temp_(\d+)", str(log))
        if not temp:
            raise CollectError(f"{log} names no temperature")
        rows.append([temp.group(1)] + need(figures(log), keys, log))
    write("noise_tt.txt", [
        f"run: signoff sim signoff/mocza.toml model_noise --corner tt -j 1, {stamp(log)}; .noise of the blocks "
        "(int1 extracted) held in PH1, and 128 seeded model conversions",
        "temp_c " + " ".join(keys)], rows)


def power(stair_folder, bias_folder, int2_folder, comp_folder, clkgen_folder):
    vdd = 1.2
    stair_log = logs(stair_folder, "int1_stair")[0]
    bias_log = logs(bias_folder, "bias_startup", "run.log")[0]
    int2_log = logs(int2_folder, "int2_loop", "run.log")[0]
    comp_log = logs(comp_folder, "comp_decide", "run.log")[0]
    clkgen_log = logs(clkgen_folder, "clkgen_gaps", "run.log")[0]
    supply, = need(figures(stair_log), ["supply_ua"], stair_log)
    bias = re.search(r"IB_INT2 ([-+\d.eE]+) A, IB_COMP ([-+\d.eE]+) A", bias_log.read_text())
    if not bias:
        raise CollectError(f"{bias_log} gives no bias currents")
    outputs = (float(bias.group(1)) + float(bias.group(2))) * 1e6
    int2, = need(figures(int2_log), ["supply_ua"], int2_log)
    comp, = need(figures(comp_log), ["iq_ua"], comp_log)
    clkgen, = need(figures(clkgen_log), ["power_uw"], clkgen_log)
    rows = [("int1_and_bias", f"{(supply - outputs) * vdd:.4f}", "int1_stair_supply_less_bias_startup_IB_INT2_IB_COMP"),
            ("int2", f"{int2 * vdd:.4f}", "int2_loop_supply_ua"),
            ("comp", f"{comp * vdd:.4f}", "comp_decide_iq_ua"),
            ("clkgen", f"{clkgen:.4f}", "clkgen_gaps_power_uw")]
    write("power_tt.txt", [
        f"run: signoff sim signoff/mocza.toml int1_stair, bias_startup (ramp 1u), int2_loop, comp_decide "
        f"(--samples 0), clkgen_gaps, each --corner tt, {stamp(stair_log)}; int1 extracted, the rest schematic",
        "block power_uw bench"], rows)


SWEEP = [round(-0.975 + 0.025 * i, 4) for i in range(79)] + [-0.7, 0.05, 0.6]


def model(parameter_file):
    import run_model
    loaded = json.loads(Path(parameter_file).read_text())
    parameters = dict(loaded.get("parameters", loaded))
    # the transistor conversion is noiseless in transient, so is this sweep
    parameters["input_noise"] = 0.0
    parameters["comp_noise"] = 0.0
    span = parameters["vrefp"] - parameters["vrefn"]
    inputs = sorted(set(SWEEP))
    columns = {}
    for fine in (128, 2048):
        records = run_model.convert(parameters, [fraction * span for fraction in inputs], fine, 1, DATA)
        single, pairs = run_model.results(parameters, records, fine)
        direct = [value for value, record in zip(single, records) if record["chop"] == 0]
        if len(direct) != len(inputs):
            raise CollectError(f"N = {fine}: {len(direct)} direct conversions for {len(inputs)} inputs")
        columns[fine] = (direct, pairs)
        if fine == 2048:
            swings = [int1_swing(parameters, record) for record in records]
    rows = []
    for i, fraction in enumerate(inputs):
        vin = fraction * span
        rows.append((f"{fraction:+.4f}", f"{(columns[128][0][i] - vin) / (2 * span) * 1e6:.3f}",
                     f"{(columns[2048][1][i] - vin) / (2 * span) * 1e6:.3f}"))
    write("conv_error_model.txt", [
        f"run: python3 doc/plots/collect.py model {parameter_file}, {datetime.date.today()}; model with the "
        "parameters that model_noise simulated at tt, 27 C (int1 extracted), noise off",
        "vin_frac error_ppm_n128_unchopped error_ppm_n2048_chopped"], rows)
    write("int1_swing_model.txt", [
        f"run: python3 doc/plots/collect.py model {parameter_file}, {datetime.date.today()}; int1's differential "
        "output over the fine cycles of each chopped pair at N = 2048, as (Cs / Ci) times the running sum of the input "
        "less the fed-back level, from the model's fine bits",
        "vin_frac int1_low_mv int1_high_mv"],
        [(f"{fraction:+.4f}", f"{min(swings[2 * i][0], swings[2 * i + 1][0]) * 1e3:.1f}",
          f"{max(swings[2 * i][1], swings[2 * i + 1][1]) * 1e3:.1f}") for i, fraction in enumerate(inputs)])


def int1_swing(parameters, record):
    """Lowest and highest int1 output over a record's fine cycles: each integration adds (Cs / Ci) (vin - level), in
    the record's own polarity, with the level of the fine bit that it applied."""
    import decimate
    span = parameters["vrefp"] - parameters["vrefn"]
    cs = sum(parameters["unit_p"]) + parameters["half_p"]
    gain = cs / parameters["ci_p"]
    vin = -record["vin"] if record["chop"] else record["vin"]
    low, high = decimate.fine_range(record["k"], record["half"])
    level, lowest, highest = 0.0, 0.0, 0.0
    for bit in record["bits"]:
        fed = ((high if bit else low) - decimate.UNITS / 2) * 2 * span / decimate.UNITS
        level += gain * (vin - fed)
        lowest, highest = min(lowest, level), max(highest, level)
    return lowest, highest


def main():
    actions = {"stair": (stair, 2), "inl": (inl, 1), "noise": (noise, 1), "power": (power, 5), "model": (model, 1)}
    if len(sys.argv) < 2 or sys.argv[1] not in actions or len(sys.argv) - 2 != actions[sys.argv[1]][1]:
        sys.exit(__doc__)
    action, _ = actions[sys.argv[1]]
    try:
        action(*sys.argv[2:])
    except (OSError, ValueError, KeyError, CollectError, RuntimeError) as error:
        sys.exit(f"collect: {error}")


if __name__ == "__main__":
    main()
