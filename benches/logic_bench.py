#!/usr/bin/env python3
"""logic_bench: the control's self-checking testbench and its reset test in Icarus; prints failures."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import run_model  # noqa: E402

SOURCES = [ROOT / "rtl/mocza_ctrl.sv", ROOT / "model/mocza_analog.sv"]
BENCHES = {
    "mocza_ctrl_tb": ROOT / "tb/mocza_ctrl_tb.sv",
    "mocza_ctrl_reset_tb": ROOT / "tb/mocza_ctrl_reset_tb.sv",
}


def read_summary(text):
    """Failures of one testbench from its log; a log without exactly one count of each, or no check, is an error."""
    checks = re.findall(r"^checks = (\d+)\s*$", text, re.M)
    failures = re.findall(r"^failures = (\d+)\s*$", text, re.M)
    if len(checks) != 1 or len(failures) != 1:
        raise ValueError(f"expected one 'checks =' and one 'failures =' line, found {len(checks)} and {len(failures)}")
    if int(checks[0]) == 0:
        raise ValueError("the testbench ran no check")
    return int(failures[0])


def simulate(top, bench, folder):
    """Compiles and runs one testbench; returns its log."""
    binary = folder / f"{top}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary), "-s", top,
                               *map(str, SOURCES), str(bench)], capture_output=True, text=True)
    if compiled.returncode:
        raise RuntimeError(f"{top} does not build:\n{compiled.stderr[-3000:]}")
    ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=folder)
    (folder / f"{top}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode:
        raise RuntimeError(f"{top} stopped with exit code {ran.returncode}:\n{ran.stdout[-3000:]}{ran.stderr[-3000:]}")
    return ran.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic_bench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        # the model with exact capacitors and no offset or noise: the testbench judges the control's sequences
        (folder / "mocza_params.txt").write_text(run_model.parameter_text(run_model.ideal()))
        with ThreadPoolExecutor(max_workers=2) as pool:
            logs = dict(zip(BENCHES, pool.map(lambda item: simulate(*item, folder), BENCHES.items())))
        counts = {top: read_summary(text) for top, text in logs.items()}
    except (OSError, RuntimeError, ValueError, run_model.ModelError) as error:
        sys.exit(f"logic_bench: {error}")

    for top, text in logs.items():
        for line in text.splitlines():
            if line.startswith("FAIL"):
                print(f"{top}: {line}")
        print(f"{top}: {counts[top]} failures")
    print(f"failures = {sum(counts.values())}")


if __name__ == "__main__":
    main()
