#!/usr/bin/env python3
"""Icarus reset test of rx_logic: output bits left unknown after reset."""

import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).absolute().parent.parent
TESTBENCH = ROOT / "benches" / "logic_reset.sv"


def sources():
    files = sorted((ROOT / "rtl").glob("*.sv"))
    if not files:
        raise RuntimeError("no SystemVerilog sources in rtl/")
    return files


def reset_unknowns(rundir):
    """Compile and run the reset testbench in rundir and return its count of unknown bits."""
    rundir = pathlib.Path(rundir).absolute()
    rundir.mkdir(parents=True, exist_ok=True)
    image = rundir / "logic_reset.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-s", "logic_reset", "-o", str(image), str(TESTBENCH),
         *map(str, sources())],
        capture_output=True, text=True)
    if compiled.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{compiled.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=rundir)
    if run.returncode != 0:
        raise RuntimeError(f"vvp failed:\n{run.stderr}")
    match = re.search(r"^reset_unknowns = (\d+)$", run.stdout, re.MULTILINE)
    if match is None:
        raise RuntimeError(f"no reset_unknowns line in the simulation output:\n{run.stdout}")
    return int(match.group(1))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rundir", default=os.environ.get("SIGNOFF_DIR", "build/runs/logic_reset"))
    arguments = parser.parse_args()
    try:
        count = reset_unknowns(arguments.rundir)
    except (OSError, RuntimeError) as error:
        print(f"logic reset test cannot run: {error}", file=sys.stderr)
        return 1
    print(f"reset_unknowns = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
