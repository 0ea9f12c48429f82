#!/usr/bin/env python3
"""int1_stair: int1's differential gain against its output level, and its reach, for the datasheet."""

import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import params  # noqa: E402

# Moves asked of each output, V: past the low reach, back into range, 0.2 V differential steps across it, past the
# high reach. The model's own stair takes five of these; this one walks the range in twelve.
params.STAIR = [-0.7, 0.2] + [0.1] * 10 + [0.7]
STAIR_DECK = params.stair_deck


def stair_deck(env):
    """The model's stair deck, with the mean supply current of int1 and the bias over the cycles after the first.
    The bias's IB_INT2 and IB_COMP outputs into their diode loads are in it too."""
    start = params.START + params.STAIR_PERIOD
    stop = params.START + (len(params.STAIR) + 1) * params.STAIR_PERIOD
    measure = (f"meas tran supply_a avg i(Vdd) from={start:.9g} to={stop:.9g}\n"
               'let supply_ua = -supply_a * 1e6\necho "supply_ua = $&supply_ua"\n.endc')
    return STAIR_DECK(env).replace("save v(outp)", "save i(Vdd) v(outp)").replace(".endc", measure)


params.stair_deck = stair_deck


def main():
    try:
        env = params.environment()
        int1 = params.stair(env)
        supply = params.values((env["folder"] / "model_stair.log").read_text(), ["supply_ua"])["supply_ua"]
    except (OSError, ValueError, params.SimulationError) as error:
        sys.exit(f"int1_stair: {error}")
    for number, (level, gain) in enumerate(int1["gain_curve"], start=1):
        print(f"level_mv_{number} = {level * 1e3:.1f}")
        print(f"gain_db_{number} = {20 * math.log10(gain):.2f}")
    print(f"reach_low_mv = {int1['swing1_low'] * 1e3:.1f}")
    print(f"reach_high_mv = {int1['swing1_high'] * 1e3:.1f}")
    print(f"supply_ua = {supply:.4f}")
    print(f"settle_us = {int1['settle_s'] * 1e6:.3f}")


if __name__ == "__main__":
    main()
