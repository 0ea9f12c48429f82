#!/usr/bin/env python3
"""model_noise: input-referred noise of one 40 ms conversion, from seeded model conversions with .noise's figures."""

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
VIN_FRAC = 0.1328125                            # 0.10625 V: a quarter unit past a coarse boundary, as far from the next half-LSB one
PAIRS = 64                                      # 128 conversions: the rms is good to 1 / sqrt(2 x 126), 6 %


def spread(values_by_polarity):
    """rms about each polarity's own mean, pooled: the chopped pair's two offsets do not count as noise."""
    squares, degrees = 0.0, 0
    for values in values_by_polarity:
        if len(values) < 2:
            raise ValueError(f"a polarity holds {len(values)} conversions, not 2 or more")
        mean = sum(values) / len(values)
        squares += sum((value - mean) ** 2 for value in values)
        degrees += len(values) - 1
    return math.sqrt(squares / degrees)


def main():
    began, used = time.monotonic(), resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        env = params.environment()
        parameters, details = params.extract_here(env, with_noise=True)
        span = parameters["vrefp"] - parameters["vrefn"]
        records = run_model.convert(parameters, [VIN_FRAC * span] * PAIRS, FINE, SEED, env["folder"])
        single, _ = run_model.results(parameters, records, FINE)
        rms = spread([[value for value, record in zip(single, records) if record["chop"] == polarity]
                      for polarity in (0, 1)])
    except (OSError, ValueError, params.SimulationError, run_model.ModelError) as error:
        sys.exit(f"model_noise: {error}")
    ended = resource.getrusage(resource.RUSAGE_CHILDREN)
    decimation = FINE // 2
    print("# estimate from .noise: per-integration noise at the input, then the model's conversions")
    for key in ("noise_sampled", "noise_int1", "noise_transfer", "input_noise", "noise_comparator"):
        print(f"{key}_uvrms = {details[key] * 1e6:.2f}")
    print(f"sinc2_estimate_uvrms = {details['input_noise'] * math.sqrt(2 / (3 * decimation)) * 1e6:.3f}")
    print(f"conversions = {len(single)}")
    print(f"noise_uvrms = {rms * 1e6:.3f}")
    print(f"sim_seconds = {time.monotonic() - began:.1f}")
    print(f"cpu_seconds = {ended.ru_utime + ended.ru_stime - used.ru_utime - used.ru_stime:.1f}")


if __name__ == "__main__":
    main()
