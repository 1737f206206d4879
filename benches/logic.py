#!/usr/bin/env python3
"""Logic bench: rx_logic in Icarus under cocotb, closed around the lane model."""

import argparse
import json
import os
import pathlib
import sys
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).absolute().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import logic_reset  # noqa: E402

CASES = (
    "settle_positive", "settle_negative", "offset_beyond_range", "preamble_even", "preamble_odd",
    "crossing_low_end", "crossing_high_end", "long_preamble", "lock_retry", "traffic_1100_1010",
    "traffic_repeating_bytes", "offset_step_tracked", "late_from_early", "late_from_late", "search_long",
    "search_short", "search_no_code",
)
DEFAULT_OFFSETS_MV = [12.0, -8.0, 5.0, -15.0]
DEFAULT_CHANNEL = "long"
RESET_BOOST = 2


def build(rundir):
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    runner.build(sources=sorted((ROOT / "rtl").glob("*.sv")), hdl_toplevel="rx_logic",
                 build_dir=rundir / "sim_build", always=True, timescale=("1ns", "1ps"),
                 build_args=["-g2012"], log_file=rundir / "build.log")
    return runner


def write_config(parameters, channel, offsets_mv, rundir, output=None):
    from enatrim import link

    parameters_path = rundir / "parameters.json"
    link.save_parameters(parameters, parameters_path)
    settings = dict(parameters_path=str(parameters_path), channel=channel, offsets_mv=list(offsets_mv),
                    sampling_phase_ps=link.sampling_phase_ps(parameters, channel, RESET_BOOST),
                    output=str(output) if output else None)
    path = rundir / "settings.json"
    path.write_text(json.dumps(settings, indent=1))
    return path


def run_cases(runner, rundir, settings, cases, extra_env=None):
    """Run the named cocotb cases and return {case: passed}; a case that did not report failed."""
    results = rundir / "results.xml"
    if results.exists():
        results.unlink()
    environment = {"ENATRIM_LOGIC_CONFIG": str(settings),
                   "PYTHONPATH": os.pathsep.join([str(ROOT / "benches"), str(ROOT)])}
    environment.update(extra_env or {})
    try:
        runner.test(test_module="logic_cases", hdl_toplevel="rx_logic", testcase=list(cases),
                    build_dir=rundir / "sim_build", test_dir=rundir, results_xml=str(results),
                    extra_env=environment, timescale=("1ns", "1ps"), log_file=rundir / "cases.log")
    except Exception as error:  # a crash of the simulator still leaves the cases to be counted
        print(f"cocotb run ended with {error!r}", file=sys.stderr)
    outcome = {case: False for case in cases}
    if results.exists():
        for testcase in ElementTree.parse(results).getroot().iter("testcase"):
            name = testcase.get("name")
            if name in outcome:
                outcome[name] = not any(child.tag in ("failure", "error", "skipped") for child in testcase)
    return outcome


def train(parameters, channel, offsets_mv, rundir):
    """One full training run on the model: the codes reached, the trace and the settle times."""
    rundir = pathlib.Path(rundir).absolute()
    rundir.mkdir(parents=True, exist_ok=True)
    output = rundir / "training.json"
    if output.exists():
        output.unlink()
    runner = build(rundir)
    settings = write_config(parameters, channel, offsets_mv, rundir, output=output)
    outcome = run_cases(runner, rundir, settings, ["training_run"], {"ENATRIM_LOGIC_TRAIN": "1"})
    if not outcome["training_run"] or not output.exists():
        raise RuntimeError(f"training run failed, see {rundir / 'cases.log'}")
    return json.loads(output.read_text())


def load_model_parameters(arguments, rundir):
    from enatrim import link

    if arguments.parameters:
        return link.load_parameters(arguments.parameters)
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise RuntimeError("no model parameters: give --parameters or run under signoff")
    return link.measure_parameters(header, netlist, rundir / "parameters")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rundir", default=os.environ.get("SIGNOFF_DIR", "build/runs/logic"))
    parser.add_argument("--parameters", help="model parameters (JSON) instead of block simulations")
    parser.add_argument("--channel", default=DEFAULT_CHANNEL)
    parser.add_argument("--case", action="append", choices=CASES, help="run only these cases")
    arguments = parser.parse_args()
    rundir = pathlib.Path(arguments.rundir).absolute()
    rundir.mkdir(parents=True, exist_ok=True)
    cases = arguments.case or list(CASES)

    try:
        parameters = load_model_parameters(arguments, rundir)
        runner = build(rundir)
        settings = write_config(parameters, arguments.channel, DEFAULT_OFFSETS_MV, rundir)
    except Exception as error:
        print(f"logic bench cannot run: {error!r}", file=sys.stderr)
        print(f"failures = {len(cases) + 1}")
        return 1

    outcome = run_cases(runner, rundir, settings, cases)
    for case in cases:
        print(f"{case}: {'pass' if outcome[case] else 'FAIL'}")
    failures = sum(not passed for passed in outcome.values())

    try:
        training = train(parameters, arguments.channel, DEFAULT_OFFSETS_MV, rundir / "training")
        codes = {key: training[key] for key in ("boost", "h1", "trims", "cph", "qsel", "late")}
        print(f"training codes: {json.dumps(codes)}")
    except Exception as error:
        print(f"training run failed: {error!r}", file=sys.stderr)
        failures += 1
    print(f"failures = {failures}")

    try:
        unknowns = logic_reset.reset_unknowns(rundir / "reset")
    except (OSError, RuntimeError) as error:
        print(f"reset test cannot run: {error}", file=sys.stderr)
        return 1
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
