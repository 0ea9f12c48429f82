#!/usr/bin/env python3
"""Runs Mocza's real-number model with the conversion control in Icarus, and decimates its records."""

import argparse
import json
import subprocess
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))

import decimate  # noqa: E402

UNITS = 64
SCALARS = ["vrefp", "vrefn", "half_p", "half_n", "top_parasitic", "ci_p", "ci_n", "cm_load", "swing1_low",
           "swing1_high", "settle_error", "gain2", "swing2", "add1", "add2", "comp_offset", "comp_noise",
           "input_noise", "gap"]
ARRAYS = {"unit_p": UNITS, "unit_n": UNITS}


class ModelError(RuntimeError):
    pass


def ideal(vrefp=1.0, vrefn=0.2):
    """Parameters of a converter with exact capacitors, a very high int1 gain and no offset or noise."""
    return {
        "vrefp": vrefp, "vrefn": vrefn,
        "unit_p": [100e-15] * UNITS, "unit_n": [100e-15] * UNITS, "half_p": 50e-15, "half_n": 50e-15,
        "top_parasitic": 100e-15, "ci_p": 3.2e-12, "ci_n": 3.2e-12, "cm_load": 3.2e-12,
        "gain_level": [-1.0, 1.0], "gain_value": [1e9, 1e9], "swing1_low": -1.2, "swing1_high": 1.2,
        "settle_error": 0.0, "gain2": 1.0, "swing2": 0.9, "add1": 0.6, "add2": 0.3,
        "comp_offset": 0.0, "comp_noise": 0.0, "input_noise": 0.0, "gap": 24e-9,
    }


def parameter_text(parameters):
    """The model's parameter file: 'name index value' a line."""
    lines = []
    for name in SCALARS:
        if name not in parameters:
            raise ModelError(f"the parameters have no {name}")
        lines.append(f"{name} 0 {float(parameters[name]):.12e}")
    for name, size in ARRAYS.items():
        if len(parameters.get(name, [])) != size:
            raise ModelError(f"{name} needs {size} values")
        lines += [f"{name} {i} {float(value):.12e}" for i, value in enumerate(parameters[name])]
    levels, gains = parameters.get("gain_level", []), parameters.get("gain_value", [])
    if len(levels) < 2 or len(levels) != len(gains) or len(levels) > 32 or list(levels) != sorted(levels):
        raise ModelError("the gain curve needs 2 to 32 points in rising order, each with a gain")
    if min(gains) <= 0:
        raise ModelError("a gain of the curve is not positive")
    lines += [f"gain_level {i} {float(level):.12e}" for i, level in enumerate(levels)]
    lines += [f"gain_value {i} {float(gain):.12e}" for i, gain in enumerate(gains)]
    return "\n".join(lines) + "\n"


def build(fine):
    """The model top for a number of fine cycles, built from source by make."""
    target = f"build/model/mocza_model_n{fine}.vvp"
    done = subprocess.run(["make", "-s", "-C", str(ROOT), target], capture_output=True, text=True)
    if done.returncode:
        raise ModelError(f"the model did not build:\n{done.stdout}{done.stderr}")
    return ROOT / target


def read_records(text, fine):
    """Records of the top: input, k, half bit, chop polarity and fine bits, a line each."""
    records = []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if len(words) != 5:
            raise ModelError(f"record line {number} has {len(words)} fields, not 5")
        vin, k, half, chop, bits = words
        if len(bits) != fine or set(bits) - {"0", "1"}:
            raise ModelError(f"record line {number} holds {len(bits)} bits, not {fine} of 0 and 1")
        records.append({"vin": float(vin), "k": int(k), "half": int(half), "chop": int(chop),
                        "bits": [int(bit) for bit in bits]})
    return records


def run(program, work, parameter_file, inputs, seed):
    """One run of the model top in a folder: the parameter file's text and the inputs in volts; returns the records'
    text. A run that stops on the model's own checks fails."""
    work = Path(work)
    (work / "params.txt").write_text(parameter_file)
    (work / "inputs.txt").write_text("".join(f"{value:.12e}\n" for value in inputs))
    (work / "records.txt").unlink(missing_ok=True)
    done = subprocess.run(["vvp", "-n", str(program), "+params=params.txt", "+inputs=inputs.txt",
                           "+records=records.txt", f"+seed={int(seed)}"], cwd=work, capture_output=True, text=True)
    said = done.stdout + done.stderr
    if done.returncode or "FATAL" in said or "ERROR" in said or not (work / "records.txt").exists():
        raise ModelError(f"the model run failed ({done.returncode}): {said[-500:]}")
    return (work / "records.txt").read_text()


def convert(parameters, inputs, fine=2048, seed=1, folder=None):
    """One chopped pair at each differential input in volts; returns the records, two an input."""
    if not inputs:
        raise ModelError("no input to convert")
    program = build(fine)
    with tempfile.TemporaryDirectory(dir=folder) as work:
        records = read_records(run(program, work, parameter_text(parameters), inputs, seed), fine)
    if len(records) != 2 * len(inputs):
        raise ModelError(f"the model wrote {len(records)} records for {len(inputs)} chopped pairs")
    return records


def results(parameters, records, fine):
    """Each conversion's estimate with its polarity undone, and each pair's chopped average, in volts."""
    span = parameters["vrefp"] - parameters["vrefn"]
    single = [decimate.convert(record, fine // 2, span) for record in records]
    pairs = []
    for first, second in zip(records[0::2], records[1::2]):
        if first["chop"] == second["chop"]:
            raise ModelError("a chopped pair holds two records of one polarity")
        direct = decimate.estimate(first["k"], first["half"], first["bits"], fine // 2, span)
        swapped = decimate.estimate(second["k"], second["half"], second["bits"], fine // 2, span)
        if first["chop"]:
            direct, swapped = swapped, direct
        pairs.append(decimate.chopped(direct, swapped))
    return single, pairs


def estimate(parameters, vin_frac, fine=2048, seed=1, folder=None, chopped=True):
    """The code estimate in volts for an input given as a fraction of full scale (+-span): the chopped average of a
    pair, or with chopped=False the first conversion alone (CHOP low), as a transistor conversion of conv runs it."""
    span = parameters["vrefp"] - parameters["vrefn"]
    records = convert(parameters, [vin_frac * span], fine, seed, folder)
    single, pairs = results(parameters, records, fine)
    if chopped:
        return pairs[0]
    if records[0]["chop"]:
        raise ModelError("the first conversion of the run is not the direct one")
    return single[0]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", help="JSON from model/params.py ('parameters' inside); ideal if left out")
    parser.add_argument("--vin-frac", type=float, required=True, help="input as a fraction of full scale")
    parser.add_argument("--fine", type=int, default=2048, help="fine cycles of a conversion (D = fine / 2)")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args()
    try:
        parameters = ideal()
        if args.params:
            loaded = json.loads(Path(args.params).read_text())
            parameters = loaded.get("parameters", loaded)
        span = parameters["vrefp"] - parameters["vrefn"]
        records = convert(parameters, [args.vin_frac * span], args.fine, args.seed)
        single, pairs = results(parameters, records, args.fine)
    except (OSError, ValueError, KeyError, ModelError) as error:
        sys.exit(f"run_model: {error}")
    vin = args.vin_frac * span
    for record, value in zip(records, single):
        print(f"conversion chop={record['chop']} k={record['k']} half={record['half']} estimate_v = {value:.9f}")
    print(f"vin_v = {vin:.9f}")
    print(f"estimate_v = {pairs[0]:.9f}")
    print(f"code = {decimate.code(pairs[0], span)}")
    print(f"error_ppm = {(pairs[0] - vin) / (2 * span) * 1e6:.3f}")


if __name__ == "__main__":
    main()
