#!/usr/bin/env python3
"""Lane sampling sweep at the typical corner and the table of its runs and phase scans."""

import argparse
import json
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).absolute().parent.parent
sys.path.insert(0, str(ROOT))

from enatrim import rst  # noqa: E402

TABLE = ROOT / "doc" / "tables" / "lane-sampling-sweep.rst"
CORNER = "typical"
SLICERS = ("evenp", "evenm", "oddp", "oddm")

# the trims of a hand run come from training on the committed typical set
PARAMETERS = ROOT / "tests" / "cases" / "link_typical.json"

# name, channel, boost, h1 code, clock delay (ps), compared bits
RUNS = (
    ("long_boost2", "long", 2, 0, 400, 48),
    ("long_boost3", "long", 3, 0, 400, 48),
    ("long_code0", "long", 3, 0, 600, 127),
    ("long_final", "long", 3, -3, 650, 127),
    ("short_boost0", "short", 0, 0, 400, 48),
    ("short_boost1", "short", 1, 0, 400, 48),
    ("short_final", "short", 1, -3, 600, 127),
)


def command(run, rundir):
    name, channel, boost, h1_code, delay, compare = run
    return [sys.executable, str(ROOT / "benches" / "lane.py"), "--channel", channel, "--corner", CORNER,
            "--rundir", str(rundir / name), "--boost", str(boost), "--h1-code", str(h1_code),
            "--clock-delay-ps", str(delay), "--compare", str(compare), "--parameters", str(PARAMETERS)]


def load(rundir, name):
    path = rundir / name / "results.json"
    if not path.is_file():
        return None
    results = json.loads(path.read_text())
    for key in ("errors", "bits", "eye_mv", "thresholds_mv", "phase_scan", "clock_delay_ps"):
        if key not in results:
            raise ValueError(f"{path} has no {key}")
    return results


def table(rundir):
    found = {run[0]: load(rundir, run[0]) for run in RUNS}
    rows = []
    for name, channel, boost, h1_code, delay, compare in RUNS:
        results = found[name]
        settings = [name, channel, str(boost), str(h1_code), str(delay)]
        if results is None:
            rows.append(settings + ["not run"] + [""] * 6)
            continue
        rows.append(settings + [str(results["bits"]), str(results["errors"]), f"{results['eye_mv']:.1f}"]
                    + [f"{results['thresholds_mv'][slicer]:.2f}" for slicer in SLICERS])
    header = ["Run", "Channel", "Boost", "h1 code", "Delay (ps)", "Bits", "Errors", "Eye (mV)",
              *[f"{slicer} (mV)" for slicer in SLICERS]]
    parts = [
        f".. Written by benches/lane_sweep.py (make lane-sweep) from the lane runs at {CORNER}.\n",
        "Runs\n----\n",
        rst.simple_table(header, rows),
    ]
    for name, *_ in RUNS:
        results = found[name]
        if results is None:
            continue
        scan = [[f"{results['clock_delay_ps'] + point['shift_ps']:.0f}", f"{point['eye_mv']:.1f}",
                 f"{point['main_mv']:.1f}", f"{point['h1_mv']:.1f}"] for point in results["phase_scan"]]
        title = f"Scan of {name}"
        parts += [f"{title}\n{'-' * len(title)}\n",
                  rst.simple_table(["Delay (ps)", "Eye (mV)", "Main (mV)", "h1 (mV)"], scan)]
    return "\n".join(parts)


def main():
    parser = argparse.ArgumentParser(description="lane sampling sweep at the typical corner")
    parser.add_argument("--rundir", default=str(ROOT / "build" / "runs" / "sweep"))
    parser.add_argument("--only", help="comma list of runs to simulate (all when absent)")
    parser.add_argument("--table-only", action="store_true", help="tabulate the run folders as they are")
    arguments = parser.parse_args()
    rundir = pathlib.Path(arguments.rundir).absolute()

    names = [run[0] for run in RUNS]
    wanted = arguments.only.split(",") if arguments.only else names
    unknown = sorted(set(wanted) - set(names))
    if unknown:
        sys.exit(f"lane sweep: no run named {', '.join(unknown)}")

    if not arguments.table_only:
        for run in RUNS:
            if run[0] not in wanted:
                continue
            (rundir / run[0] / "results.json").unlink(missing_ok=True)
            print(" ".join(command(run, rundir)), flush=True)
            if subprocess.run(command(run, rundir), cwd=ROOT).returncode != 0:
                sys.exit(f"lane sweep: run {run[0]} failed")

    try:
        text = table(rundir)
    except (ValueError, OSError) as error:
        sys.exit(f"lane sweep: {error}")
    TABLE.parent.mkdir(parents=True, exist_ok=True)
    TABLE.write_text(text)
    print(f"wrote {TABLE.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
