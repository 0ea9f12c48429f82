#!/usr/bin/env python3
"""model_inl: INL of the model's chopped output over a sweep of the input, in this sample's mismatch draw."""

import math
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import params  # noqa: E402
import run_model  # noqa: E402

FINE = 2048
SEED = 1
# Fractions of full scale: both ends, +-0.795 V (k = 63 and 0 with the half unit), +-0.78 V (the other half bit
# at each end), a coarse boundary (0.1 V), a half-LSB boundary (-0.1125 V) and points across the range.
SWEEP = [-1.0, -0.99375, -0.975, -0.8, -0.6, -0.4, -0.2, -0.140625, 0.0, 0.125, 0.2, 0.4, 0.6, 0.8, 0.975,
         0.99375, 1.0]

# MIRRORED SWEEP
# Without noise the model's chop only swaps the input at the sampling switches, so the swapped conversion at v is
# the direct conversion at -v, bit for bit, and the chopped output at -v is minus that at v. Of each mirrored pair
# of points only the positive one is converted, except at MIRROR_CHECK, where both are and must agree so.
MIRROR_CHECK = 1.0


def mirrored(sweep, check=MIRROR_CHECK):
    """The sweep points to convert, and for each sweep point the converted one that gives it and its sign."""
    if len(set(sweep)) != len(sweep):
        raise ValueError("the sweep holds a point twice")
    if check <= 0 or check not in sweep or -check not in sweep:
        raise ValueError(f"the sweep needs +-{check}, whose pairs check the mirror")
    converted = [x for x in sweep if x >= 0 or -x not in sweep or x == -check]
    return converted, [(converted.index(x), 1) if x in converted else (converted.index(-x), -1) for x in sweep]


def check_mirror(parameters, pair, mirror_pair):
    """Chopped pairs (direct, swapped) at +v and -v: each swapped conversion must be the other's direct one."""
    if parameters["input_noise"] or parameters["comp_noise"]:
        raise ValueError("a model with noise is not mirror-symmetric: convert every point")
    for one, other in ((pair, mirror_pair), (mirror_pair, pair)):
        if any(one[1][key] != other[0][key] for key in ("k", "half", "bits")):
            raise ValueError(f"the swapped conversion at {one[1]['vin']:+.6f} V is not the direct one at "
                             f"{other[0]['vin']:+.6f} V: the model is not mirror-symmetric")


def line(inputs, outputs):
    """Least-squares straight line through the points: (gain, offset)."""
    count = len(inputs)
    if count < 3 or count != len(outputs):
        raise ValueError(f"{count} inputs and {len(outputs)} outputs: a line needs at least 3 pairs")
    mean_in = sum(inputs) / count
    mean_out = sum(outputs) / count
    spread = sum((x - mean_in) ** 2 for x in inputs)
    if spread == 0:
        raise ValueError("every input is the same")
    gain = sum((x - mean_in) * (y - mean_out) for x, y in zip(inputs, outputs)) / spread
    return gain, mean_out - gain * mean_in


def inl(inputs, outputs, full_scale):
    """Largest distance of an output from the best straight line, in ppm of full scale, and where it lies."""
    if full_scale <= 0:
        raise ValueError(f"full scale {full_scale} is not positive")
    gain, offset = line(inputs, outputs)
    worst_error, worst_input = 0.0, inputs[0]
    for x, y in zip(inputs, outputs):
        error = y - (gain * x + offset)
        if abs(error) > abs(worst_error):
            worst_error, worst_input = error, x
    return abs(worst_error) / full_scale * 1e6, worst_input, worst_error


def main():
    began, used = time.monotonic(), resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        env = params.environment()
        parameters, details = params.extract_here(env, with_noise=False)
        span = parameters["vrefp"] - parameters["vrefn"]
        converted, mirror = mirrored(SWEEP)
        records = run_model.convert(parameters, [fraction * span for fraction in converted], FINE, SEED,
                                    env["folder"])
        _, pairs = run_model.results(parameters, records, FINE)
        pairs_records = list(zip(records[0::2], records[1::2]))
        check_mirror(parameters, pairs_records[converted.index(MIRROR_CHECK)],
                     pairs_records[converted.index(-MIRROR_CHECK)])
        inputs = [fraction * span for fraction in SWEEP]
        outputs = [sign * pairs[index] for index, sign in mirror]
        figure, where, error = inl(inputs, outputs, 2 * span)
    except (OSError, ValueError, params.SimulationError, run_model.ModelError) as error:
        sys.exit(f"model_inl: {error}")
    ended = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# {len(converted)} chopped pairs converted; the sweep's other points are their mirror images")
    for vin, (index, sign), output in zip(inputs, mirror, outputs):
        first, second = pairs_records[index][::sign]
        print(f"# vin {vin:+.6f} V: k {first['k']}/{second['k']}, half {first['half']}/{second['half']}, "
              f"{'' if sign > 0 else 'mirrored, '}chopped {output:+.9f} V")
    print(f"comp_offset_mv = {parameters['comp_offset'] * 1e3:.4f}")
    middle = min(range(len(parameters["gain_level"])), key=lambda i: abs(parameters["gain_level"][i]))
    print(f"int1_gain_db_mid = {20 * math.log10(parameters['gain_value'][middle]):.2f}")
    print(f"settle_us = {details['settle_us']:.3f}")
    print(f"inl_worst_vin = {where:.6f}")
    print(f"inl_ppm = {figure:.3f}")
    print(f"sim_seconds = {time.monotonic() - began:.1f}")
    print(f"cpu_seconds = {ended.ru_utime + ended.ru_stime - used.ru_utime - used.ru_stime:.1f}")


if __name__ == "__main__":
    main()
