#!/usr/bin/env python3
"""List each offset sample's offset, DAC share and remainder from the run logs of `signoff sim ... offset`."""

import argparse
import re
import statistics
import sys
from pathlib import Path

FIGURES = ("offset_uv", "dac_share_uv", "int1_share_uv")
LIMIT_UV = 250.0


def read_run(log):
    """The three figures that one offset run printed; a missing or garbled one is an error."""
    found = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match and match[1] in FIGURES:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise ValueError(f"{log}: {match[1]} reads {match[2]!r}, not a number") from None
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ValueError(f"{log}: no {', '.join(missing)} (the run stopped or printed nothing)")
    return found


def read_corner(folder):
    """Samples of one corner, by sample number, from FOLDER/spec/offset/CORNER_sample_N/run.log."""
    samples = {}
    for log in sorted(Path(folder).glob("spec/offset/*_sample_*/run.log")):
        corner, number = re.fullmatch(r"(\w+)_sample_(\d+)", log.parent.name).groups()
        samples[(corner, int(number))] = log
    if not samples:
        raise ValueError(f"{folder}: no offset sample logs")
    return samples


def listing(folders):
    rows, failures = [], []
    for folder in folders:
        for (corner, number), log in sorted(read_corner(folder).items()):
            try:
                rows.append((corner, number, read_run(log)))
            except ValueError as error:
                failures.append(str(error))
    lines = ["| Corner | Sample | offset_uv | dac_share_uv | int1_share_uv | Within +-250 uV |", "|---|---|---|---|---|---|"]
    for corner, number, values in rows:
        lines.append(f"| {corner} | {number} | {values['offset_uv']:.1f} | {values['dac_share_uv']:.1f} | "
                     f"{values['int1_share_uv']:.1f} | {'yes' if abs(values['offset_uv']) <= LIMIT_UV else 'no'} |")
    lines += ["", "| Corner | Samples | sd offset_uv | sd dac_share_uv | sd int1_share_uv | mean int1_share_uv |",
              "|---|---|---|---|---|---|"]
    corners = sorted({corner for corner, _, _ in rows}) + (["all"] if len({c for c, _, _ in rows}) > 1 else [])
    for corner in corners:
        chosen = [values for name, _, values in rows if corner in ("all", name)]
        if len(chosen) < 2:
            raise ValueError(f"{corner}: {len(chosen)} sample, too few for a standard deviation")
        sd = {name: statistics.stdev(values[name] for values in chosen) for name in FIGURES}
        mean = statistics.mean(values["int1_share_uv"] for values in chosen)
        lines.append(f"| {corner} | {len(chosen)} | {sd['offset_uv']:.1f} | {sd['dac_share_uv']:.1f} | "
                     f"{sd['int1_share_uv']:.1f} | {mean:.1f} |")
    return "\n".join(lines) + "\n", failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="--out folders of signoff sim runs of the offset bench")
    args = parser.parse_args()
    text, failures = listing(args.folders)
    sys.stdout.write(text)
    for failure in failures:
        sys.stdout.write(f"\nFailed run: {failure}\n")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
