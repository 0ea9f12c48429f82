#!/usr/bin/env python3
"""Compares the records (k, half bit, chop, fine bits) that two conv runs wrote; exits 1 if they differ."""

import sys
from pathlib import Path


def read(folder):
    found = sorted(Path(folder).rglob("record.txt"))
    if len(found) != 1:
        raise ValueError(f"{folder} holds {len(found)} conversion records, not 1")
    record = {}
    for line in found[0].read_text().splitlines():
        key, _, value = line.partition(" ")
        record[key] = value
    missing = {"tolerance", "k", "half", "chop", "bits"} - set(record)
    if missing:
        raise ValueError(f"{found[0]} has no {', '.join(sorted(missing))}")
    return record


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: same_record.py FOLDER FOLDER")
    try:
        first, second = read(sys.argv[1]), read(sys.argv[2])
    except (OSError, ValueError) as error:
        sys.exit(f"same_record: {error}")
    for key in ("k", "half", "chop", "bits"):
        print(f"{key}: {first[key]} ({first['tolerance']}), {second[key]} ({second['tolerance']})")
    differ = [key for key in ("k", "half", "chop", "bits") if first[key] != second[key]]
    if differ:
        flips = sum(a != b for a, b in zip(first["bits"], second["bits"]))
        print(f"DIFFERENT: {', '.join(differ)} ({flips} fine bits differ)")
        sys.exit(1)
    print("SAME: k, half bit, chop and every fine bit")


if __name__ == "__main__":
    main()
