#!/usr/bin/env python3
"""Judges two conv runs of the same conversion against each other; exits 1 if they disagree.

A 1-bit second-order loop flips a bit wherever two runs differ by more than the adder's distance from the threshold,
and the bitstreams then part, so they are not compared bit for bit. The runs agree when they have the same k and
half bit, their adder inputs lie within 50 uV at every strobe before the first decision that differs, and their
estimates are equal where every decision agrees, else within the 128-cycle quantisation share (25 ppm of full scale).
"""

import sys
from pathlib import Path

ADDER_V = 50e-6
QUANTISATION_PPM = 25.0


def read(folder):
    found = sorted(Path(folder).rglob("record.txt"))
    if len(found) != 1:
        raise ValueError(f"{folder} holds {len(found)} conversion records, not 1")
    record = {}
    for line in found[0].read_text().splitlines():
        key, _, value = line.partition(" ")
        record[key] = value
    missing = {"k", "half", "bits", "estimate", "span"} - set(record)
    if missing:
        raise ValueError(f"{found[0]} has no {', '.join(sorted(missing))}")
    strobes = []
    table = found[0].with_name("strobes.txt")
    for line in table.read_text().splitlines()[1:]:
        words = line.split()
        if len(words) != 3:
            raise ValueError(f"{table} has a garbled line: {line}")
        strobes.append((float(words[0]), float(words[1]), None if words[2] == "-" else int(words[2])))
    if not strobes:
        raise ValueError(f"{table} lists no strobe")
    return record, strobes


def compare(first, second):
    """The judgement as lines, and whether the two runs agree."""
    (record_a, strobes_a), (record_b, strobes_b) = first, second
    lines, agree = [], True
    for key in ("k", "half"):
        same = record_a[key] == record_b[key]
        agree &= same
        lines.append(f"{key}: {record_a[key]} and {record_b[key]}{'' if same else ', DIFFERENT'}")
    differs = next((i for i, (a, b) in enumerate(zip(strobes_a, strobes_b)) if a[2] != b[2]), None)
    compared = min(len(strobes_a), len(strobes_b)) if differs is None else differs
    gaps = [abs(a[1] - b[1]) for a, b in zip(strobes_a[:compared], strobes_b[:compared])]
    worst = max(gaps, default=0.0)
    agree &= worst <= ADDER_V and compared > 0
    lines.append(f"strobes: {len(strobes_a)} and {len(strobes_b)}; first differing decision "
                 f"{'none' if differs is None else differs + 1}; largest adder difference before it "
                 f"{worst * 1e6:.2f} uV over {compared} strobes (limit {ADDER_V * 1e6:.0f} uV)")
    span = float(record_a["span"])
    error = abs(float(record_a["estimate"]) - float(record_b["estimate"])) / (2 * span) * 1e6
    same_bits = record_a["bits"] == record_b["bits"]
    allowed = 0.0 if same_bits and differs is None else QUANTISATION_PPM
    agree &= error <= allowed + 1e-9
    lines.append(f"estimates: {record_a['estimate']} and {record_b['estimate']} V, {error:.2f} ppm apart "
                 f"(limit {allowed:g} ppm{'' if allowed else ', every decision the same'})")
    lines.append("AGREE" if agree else "DISAGREE")
    return lines, agree


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: same_record.py FOLDER FOLDER")
    try:
        lines, agree = compare(read(sys.argv[1]), read(sys.argv[2]))
    except (OSError, ValueError) as error:
        sys.exit(f"same_record: {error}")
    print("\n".join(lines))
    sys.exit(0 if agree else 1)


if __name__ == "__main__":
    main()
