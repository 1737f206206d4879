#!/usr/bin/env python3
"""The link model's clock deck with the pd's clock input as clk_late's load, against four whole pds."""

import argparse
import json
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).absolute().parent.parent
sys.path.insert(0, str(ROOT))

from enatrim import link, measure, spice  # noqa: E402

NAMES = ["clock_p", "clock_i", "clock_cal", "clock_s", "clock_late", "vdd_level"]


def figures(folder):
    record = measure.read_wrdata(folder / "clocks.txt", NAMES)
    cal, late, path = link.clock_figures(record)
    return {"cal_ps": cal["delay_ps"], "late_codes": late["codes"], "late_ps": late["delay_ps"], "path_ps": path}


def compare(full, gates):
    """Largest differences of the gates deck from the full one (ps), late, cal and clk_s path."""
    if full["late_codes"] != gates["late_codes"] or len(full["cal_ps"]) != len(gates["cal_ps"]):
        raise ValueError("the two decks measured different codes")
    late = np.asarray(gates["late_ps"]) - np.asarray(full["late_ps"])
    cal = np.concatenate([np.asarray(a) - np.asarray(b) for a, b in zip(gates["cal_ps"], full["cal_ps"])])
    return {"late_error_ps": float(np.max(np.abs(late))), "late_mean_error_ps": float(np.mean(late)),
            "cal_error_ps": float(np.max(np.abs(cal))), "path_error_ps": abs(gates["path_ps"] - full["path_ps"])}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--rundir", required=True)
    arguments = parser.parse_args()
    rundir = pathlib.Path(arguments.rundir).absolute()
    rundir.mkdir(parents=True, exist_ok=True)
    header = rundir / "header.spice"
    header.write_text(spice.header(arguments.corner))
    setup = {"header": header, "netlists": sorted((ROOT / "build" / "netlist").glob("*.spice"))}
    jobs = [(load, link.clock_deck(setup, pd_load=load), rundir / load) for load in ("pd", "gates")]
    logs, _, cpu = link.run_decks(jobs, link.side_by_side())
    results = {load: figures(rundir / load) for load in ("pd", "gates")}
    errors = compare(results["pd"], results["gates"])
    (rundir / "clock_load.json").write_text(json.dumps({"results": results, "errors": errors, "cpu_s": cpu},
                                                       indent=1) + "\n")
    for load in ("pd", "gates"):
        print(f"{load}: {cpu[load]:.0f} CPU s, late {', '.join(f'{value:.1f}' for value in results[load]['late_ps'])} ps")
    for name, value in errors.items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    main()
