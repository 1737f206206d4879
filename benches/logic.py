#!/usr/bin/env python3
"""Logic bench: rx_logic in Icarus under cocotb, closed around the lane model."""

import argparse
import concurrent.futures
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
    "settle_positive", "settle_negative", "calibration_short", "offset_beyond_range", "preamble_even",
    "preamble_odd", "crossing_low_end", "crossing_high_end", "long_preamble", "lock_retry", "traffic_1100_1010",
    "traffic_repeating_bytes", "offset_step_tracked", "late_from_early", "late_from_late", "search_long",
    "search_short", "search_no_code", "search_known_pulses",
)
GROUPS = (
    ("settle_positive", "settle_negative", "calibration_short", "offset_beyond_range", "preamble_even",
     "preamble_odd", "crossing_low_end", "crossing_high_end", "long_preamble", "lock_retry", "search_no_code",
     "search_known_pulses"),
    ("traffic_1100_1010", "traffic_repeating_bytes", "offset_step_tracked", "late_from_early", "late_from_late",
     "search_long", "search_short"),
)
DEFAULT_OFFSETS_MV = [12.0, -8.0, 5.0, -15.0]
DEFAULT_CHANNEL = "long"
TYPICAL_PARAMETERS = ROOT / "tests" / "cases" / "link_typical.json"
RESET_BOOST = 2
STEP_WORDS = 4000


def build(rundir):
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    runner.build(sources=sorted((ROOT / "rtl").glob("*.sv")), hdl_toplevel="rx_logic",
                 build_dir=rundir / "sim_build", always=True, timescale=("1ns", "1ps"),
                 build_args=["-g2012"], log_file=rundir / "build.log")
    return runner


def write_config(parameters, channel, offsets_mv, rundir, output=None, **extra):
    from enatrim import link

    parameters_path = rundir / "parameters.json"
    link.save_parameters(parameters, parameters_path)
    settings = dict(parameters_path=str(parameters_path), channel=channel, offsets_mv=list(offsets_mv),
                    sampling_phase_ps=link.sampling_phase_ps(parameters, channel, RESET_BOOST),
                    output=str(output) if output else None, **extra)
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


def train(parameters, channel, offsets_mv, rundir, until="track", step_mv=None, step_words=STEP_WORDS,
          trim_transfers=None):
    """One training run on the model: the codes reached, the settle figures and the trace.

    until "lock" ends the run with the offset step. step_mv adds an offset step in tracking and
    records the bit errors over the next step_words word clocks.
    """
    rundir = pathlib.Path(rundir).absolute()
    rundir.mkdir(parents=True, exist_ok=True)
    output = rundir / "training.json"
    if output.exists():
        output.unlink()
    runner = build(rundir)
    settings = write_config(parameters, channel, offsets_mv, rundir, output=output, until=until,
                            step_mv=step_mv, step_words=step_words, trim_transfers=trim_transfers)
    outcome = run_cases(runner, rundir, settings, ["training_run"], {"ENATRIM_LOGIC_TRAIN": "1"})
    if not outcome["training_run"] or not output.exists():
        raise RuntimeError(f"training run failed, see {rundir / 'cases.log'}")
    return json.loads(output.read_text())


def train_offset(parameters, offsets_mv, trim_transfers, rundir, channel=DEFAULT_CHANNEL):
    """Signed trim codes and flags that the offset step reaches, slicers with their own trim transfers.

    offsets_mv and trim_transfers hold four entries in slicer order; a transfer is a dict of
    codes and shift_mv as measured, or None for the model's own.
    """
    if len(offsets_mv) != 4 or len(trim_transfers) != 4:
        raise ValueError("need four offsets and four trim transfers")
    result = train(parameters, channel, offsets_mv, rundir, until="lock", trim_transfers=list(trim_transfers))
    return dict(trims=result["offset_trims"], flags=result["offset_flag"], cph=result["cph"], qsel=result["qsel"],
                residuals_mv=result["offset_residuals_mv"], settle_words=result["settle_words"])


def plot_trace(training, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    origin = training["offset_start"]
    shown = training["state_words"].get("search", 4000) + 600
    trace = [entry for entry in training["trace"] if entry["word"] - origin <= shown]
    words = [entry["word"] - origin for entry in trace] + [shown]
    figure, axis = plt.subplots(figsize=(7.0, 3.2), dpi=90)
    for slicer, name in enumerate(("evenp", "evenm", "oddp", "oddm")):
        codes = [entry["tr"][slicer] for entry in trace]
        axis.step(words, codes + codes[-1:], where="post", linewidth=1.0, label=name)
    steps = sorted(training["state_words"].items(), key=lambda item: item[1])
    for index, (state, begin) in enumerate(steps):
        finish = min(steps[index + 1][1] if index + 1 < len(steps) else shown, shown)
        begin = max(begin, words[0])
        if finish <= begin:
            continue
        axis.axvline(begin, color="gray", linewidth=0.6)
        if finish - begin > 0.05 * (shown - words[0]):
            axis.text(0.5 * (begin + finish), 66, state, fontsize=7, ha="center")
    axis.set_xlim(words[0], shown)
    axis.set_ylim(-70, 72)
    axis.set_xlabel("word clocks from the start of the offset step")
    axis.set_ylabel("signed trim code")
    axis.set_title(f"rx_logic on the link model, {training['channel']} channel, offsets "
                   f"{', '.join(f'{value:g}' for value in training['offsets_mv'])} mV", fontsize=9)
    axis.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def run_all(parameters, channel, rundir, cases):
    """The cases in two groups and the training run, each with its own build, one cocotb process at a time
    unless ENATRIM_LINK_WORKERS allows more.

    Returns {case: passed} and the training result (an exception when it failed).
    """
    groups = [[case for case in group if case in cases] for group in GROUPS]

    def one(index):
        folder = rundir / f"cases{index}"
        folder.mkdir(parents=True, exist_ok=True)
        try:
            runner = build(folder)
            settings = write_config(parameters, channel, DEFAULT_OFFSETS_MV, folder)
        except Exception as error:
            print(f"cases in {folder} cannot run: {error!r}", file=sys.stderr)
            return {case: False for case in groups[index]}
        return run_cases(runner, folder, settings, groups[index])

    def training():
        try:
            return train(parameters, channel, DEFAULT_OFFSETS_MV, rundir / "training")
        except Exception as error:
            return error

    outcome = {}
    from enatrim import link

    with concurrent.futures.ThreadPoolExecutor(max_workers=link.side_by_side()) as pool:
        jobs = [pool.submit(one, index) for index, group in enumerate(groups) if group]
        trained = pool.submit(training)
        for job in jobs:
            outcome.update(job.result())
        return outcome, trained.result()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rundir", default=os.environ.get("SIGNOFF_DIR", "build/runs/logic"))
    parser.add_argument("--parameters", default=str(TYPICAL_PARAMETERS),
                        help="model parameters (JSON), by default the committed typical set")
    parser.add_argument("--channel", default=DEFAULT_CHANNEL)
    parser.add_argument("--case", action="append", choices=CASES, help="run only these cases")
    parser.add_argument("--plot", help="run only the training and plot its trims (png)")
    arguments = parser.parse_args()
    rundir = pathlib.Path(arguments.rundir).absolute()
    rundir.mkdir(parents=True, exist_ok=True)
    cases = arguments.case or list(CASES)

    try:
        from enatrim import link

        parameters = link.load_parameters(arguments.parameters)
        print(f"model parameters: {arguments.parameters} ({parameters['corner']}, "
              f"written by {parameters['generated_by']})")
    except Exception as error:
        print(f"logic bench cannot run: {error!r}", file=sys.stderr)
        print(f"failures = {len(cases) + 1}")
        return 1

    if arguments.plot:
        try:
            training = train(parameters, arguments.channel, DEFAULT_OFFSETS_MV, rundir / "training")
            plot_trace(training, arguments.plot)
        except Exception as error:
            print(f"training run failed: {error!r}", file=sys.stderr)
            return 1
        print(f"wrote {arguments.plot}")
        return 0

    outcome, training = run_all(parameters, arguments.channel, rundir, cases)
    for case in cases:
        print(f"{case}: {'pass' if outcome.get(case) else 'FAIL'}")
    failures = sum(not outcome.get(case) for case in cases)
    try:
        if isinstance(training, Exception):
            raise training
        codes = {key: training[key] for key in ("boost", "h1", "trims", "cph", "qsel", "late")}
        print(f"training_run: pass, codes {json.dumps(codes)}")
    except Exception as error:
        print(f"training_run: FAIL ({error!r})")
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
