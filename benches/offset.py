#!/usr/bin/env python3
"""Enatrim offset bench: one mismatch sample of one DFE phase, offsets before and after trim."""

import argparse
import concurrent.futures
import itertools
import json
import os
import pathlib
import re
import resource
import sys

import numpy as np

import phase
from phase import BenchError, SLICERS

from enatrim import decision, link, spice

# an offset beyond the first bracket is found by the one search over the full range
SEARCH_RANGE = 0.032
FULL_RANGE = 0.2
RESOLUTION = 0.5e-3
OPEN_SPAN = 2e-3
SETTLE = 2

# stop points for every task list of the one session; a sample needs about 60 periods
CYCLES = 400

# Against a 10 ps maximum step, 20 ps moves the offsets by up to 0.75 mV and the trim transfer
# by about a tenth (slow), at 55 % of the CPU time. 40 ps moved the transfer by another 2 to 3 mV.
STEP = 20e-12

# trim transfer on the coarse search's grid, from code 0 toward the code that cancels the
# offset and one grid code past it; the state machine's codes are measured in later rounds
GRID = 8
TRANSFER_RESOLUTION = 1e-3
TRIM_ROUNDS = 3
TRIM_END = 63

# the first grid code is bracketed from a nominal step (about 1 mV at fast to 2.2 mV at
# slow), the later ones from the mean step measured so far, which the DAC's compression at
# slow leaves about 4 mV out at code 16
NOMINAL_STEP = 1.5e-3
FIRST_HALF = 8e-3
TRANSFER_HALF = 6e-3

# a code between two measured ones is interpolated to within about 1 mV
INSIDE_HALF = 3e-3

# the search ends enter the model's votes only, so they are taken coarser, and not at all
# where measured codes at most 4 apart bracket them (interpolated to about 0.3 mV)
END_RESOLUTION = 1.5e-3
END_SPAN = 4

# the logic leaves reset at boost 2, and the offset step uses no threshold or trim DAC of the model
RESET_BOOST = 2
MODEL_PARTS = (link.front_part("long", RESET_BOOST), "clocks", "decision")

# the other phase of the model carries a copy of this one
MODEL_SLICERS = ("p", "m", "p", "m")


def controls():
    static = {"cal": 0, "track": 0, "clr": 0, "sel": 1, "selb": 0}
    static.update(phase.bus("late", phase.LATE_CODE, phase.LATE_BITS))
    for slicer in SLICERS:
        static.update(phase.code_values(slicer, "th", 0))
    return static


def trim_sources(codes):
    driven = {}
    for slicer in SLICERS:
        driven.update(phase.code_values(slicer, "tr", codes[slicer]))
    return driven


def walk_lines(slicer, supply):
    """Next grid code of one slicer after a task, and its bracket from the step measured so far.

    The walk leaves code 0 toward the code that cancels the offset and jumps by whole grid
    steps to the first grid code past it, which ends the walk.
    """
    s = slicer
    lines = [
        f"if active{s} gt 0.5",
        f"  let next{s} = 99",
        f"  if code{s} eq 0",
        f"    let off{s} = th{s}",
        f"    let direction{s} = (th{s} gt 0) - (th{s} le 0)",
        f"    let next{s} = {GRID} * direction{s}",
        "  else",
        f"    let slope{s} = (off{s} - th{s}) / code{s}",
        f"    let half{s} = {TRANSFER_HALF:g}",
        f"    if (th{s} * direction{s} gt 0) & (abs(code{s}) lt {TRIM_END}) & (slope{s} gt 0)",
        f"      let next{s} = code{s} + direction{s} * {GRID} * (floor(abs(th{s}) / ({GRID} * slope{s})) + 1)",
        f"      if abs(next{s}) gt {TRIM_END}",
        f"        let next{s} = {TRIM_END} * direction{s}",
        "      end",
        "    end",
        "  end",
        f"  if next{s} ne 99",
        f"    let pred{s} = off{s} - slope{s} * next{s}",
        f"    let code{s} = next{s}",
        *[f"    {line}" for line in phase.set_code(s, f"code{s}", supply)],
        f"    let low{s} = pred{s} - half{s}",
        f"    let high{s} = pred{s} + half{s}",
        "  else",
        f"    let active{s} = 0",
        "  end",
        "end",
    ]
    return lines


def transfer_program(setup, delay):
    """Offsets at trim zero, then the trim transfer on the grid, leaving the transient paused."""
    supply = setup["vdd"]
    variables = []
    for slicer in SLICERS:
        variables += [f"let direction{slicer} = 1", f"let off{slicer} = 0", f"let next{slicer} = 0",
                      f"let pred{slicer} = 0", f"let slope{slicer} = {NOMINAL_STEP:g}",
                      f"let half{slicer} = {FIRST_HALF:g}"]
    task_end = []
    for slicer in SLICERS:
        task_end += walk_lines(slicer, supply)
    task_end += [
        *phase.task_reset(),
        f"let res = {TRANSFER_RESOLUTION:g}",
        "let count = 0",
        "let stage = 2",
        "if (activep + activem) lt 0.5",
        "  let stage = 3",
        "end",
    ]
    brackets = {slicer: (-SEARCH_RANGE, SEARCH_RANGE) for slicer in SLICERS}
    return phase.search_program(setup, delay, STEP, CYCLES, SETTLE, brackets, {"p": 0, "m": 0},
                                RESOLUTION, FULL_RANGE, variables, task_end, trail=trail_name(0))


def phase_deck(setup, data):
    """The phase with its surroundings and no control section; the session drives it."""
    lines = [
        "Enatrim dfe phase, slicer offsets and trim transfer",
        *phase.phase_lines(setup, False, controls(), trim_sources({"p": 0, "m": 0}), data, 0.0),
        ".end",
    ]
    return "\n".join(lines) + "\n"


def trail_name(batch):
    return f"trail{batch}.txt"


def task_program(setup, delay, tasks, batch):
    """Thresholds at the codes of each task in turn, the two slicers of a task together.

    A task is a dict of slicer to (code, bracket, resolution); a slicer left out is idle.
    """
    supply = setup["vdd"]

    def start(task):
        codes = {slicer: task[slicer][0] if slicer in task else 0 for slicer in SLICERS}
        brackets = {slicer: task[slicer][1] if slicer in task else (0.0, 0.0) for slicer in SLICERS}
        resolution = min(task[slicer][2] for slicer in task)
        return codes, brackets, resolution, tuple(slicer for slicer in SLICERS if slicer in task)

    def settings(task):
        codes, brackets, resolution, active = start(task)
        lines = [f"let res = {resolution:g}", *phase.task_reset()]
        for slicer in SLICERS:
            lines += [f"let low{slicer} = {brackets[slicer][0]:g}", f"let high{slicer} = {brackets[slicer][1]:g}",
                      f"let active{slicer} = {int(slicer in active)}"]
            if slicer in active:
                lines += [f"let code{slicer} = {codes[slicer]}", *phase.set_code(slicer, f"code{slicer}", supply)]
        return lines

    task_end = ["let task = task + 1", "let count = 0", "let stage = 2"]
    for index, task in enumerate(tasks[1:], start=1):
        task_end += [f"if task eq {index}", *[f"  {line}" for line in settings(task)], "end"]
    task_end += [f"if task ge {len(tasks)}", "  let stage = 3", "end"]
    codes, brackets, resolution, active = start(tasks[0])
    lines = ["let task = 0"]
    lines += phase.search_resume(brackets, {slicer: codes[slicer] for slicer in SLICERS}, resolution, supply,
                                 active)
    lines += phase.search_loop(delay, CYCLES, SETTLE, FULL_RANGE, task_end, trail=trail_name(batch))
    return lines


def measured(text, half, resolution):
    """Thresholds of every slicer and code in the trail of one finished task list."""
    if not re.search(r"^search_done = 1$", text, re.MULTILINE):
        raise BenchError("the task list did not finish")
    # the trail prints six digits, so a bracket of exactly the resolution can read a little wider
    found = decision.thresholds(decision.read_trail(text), half, resolution * 1.01, OPEN_SPAN)
    thresholds = {slicer: {} for slicer in SLICERS}
    for (index, code), value in found.items():
        if index not in (0, 1):
            raise BenchError(f"the deck printed slicer {index}")
        thresholds[SLICERS[index]][code] = value
    return thresholds


def predicted(transfer, offset, code):
    """Threshold at a code from the measured grid, None outside it."""
    codes = sorted(transfer)
    if not codes[0] <= code <= codes[-1]:
        return None
    return offset + float(np.interp(code, codes, [transfer[value] for value in codes]))


def expected(transfer, offset, code):
    """Threshold at a code, continued past the grid with the mean step of its outermost code."""
    inside = predicted(transfer, offset, code)
    if inside is not None:
        return inside
    outer = max((value for value in transfer if value * code > 0), key=abs, default=None)
    if outer is None:
        outer = max(transfer, key=abs)
    if outer == 0:
        return offset - NOMINAL_STEP * code
    return offset + transfer[outer] * code / outer


def nearest_codes(offsets, transfers):
    codes = {}
    for slicer in SLICERS:
        grid = sorted(transfers[slicer])
        candidates = range(grid[0], grid[-1] + 1)
        codes[slicer] = min(candidates, key=lambda code: abs(predicted(transfers[slicer], offsets[slicer], code)))
    return codes


def model_parameters(setup):
    """The block simulations of this corner that the offset step reads, one deck at a time.

    The decks run without mismatch, because the sample enters the model through the offsets
    and transfers measured here, and the slicer deck's offset search misjudges a slicer
    whose own mismatch offset is large.
    """
    folder = setup["rundir"] / "model"
    return link.measure_parameters(nominal_header(pathlib.Path(setup["header"]).read_text()), setup["netlists"],
                                   folder, workers=1, corner=setup["corner"], parts=MODEL_PARTS)


def nominal_header(text):
    """The header with every library's mismatch section replaced by its corner section.

    The sign-off command's header takes the mismatch sections of the resistor, capacitor and
    bipolar libraries too. The seed drives mismatch alone, so it is set to 1.
    """
    text = re.sub(r"^(\.lib\s+\S+\s+\w+?)_mismatch[ \t]*$", r"\1", text, flags=re.MULTILINE)
    return re.sub(r"^(\.option\s+seed\s*=\s*)\d+", r"\g<1>1", text, flags=re.MULTILINE | re.IGNORECASE)


def state_machine(setup, parameters, offsets, transfers, round_index):
    """Trim codes of the two slicers from the offset step of the logic on the model."""
    try:
        import logic
    except ImportError as error:
        raise BenchError(f"no offset state machine for the trim codes ({error}); give --trim "
                         "outside the sign-off command") from error
    systematic = parameters["slicer"]["offset_mv"]
    offsets_mv = [offsets[slicer] * 1e3 - systematic for slicer in MODEL_SLICERS]
    trim_transfers = []
    for slicer in MODEL_SLICERS:
        codes = sorted(transfers[slicer])
        trim_transfers.append({"codes": codes, "shift_mv": [transfers[slicer][code] * 1e3 for code in codes]})
    folder = setup["rundir"] / f"logic{round_index}"
    reached = logic.train_offset(parameters, offsets_mv, trim_transfers, folder)
    trims = [phase.signed(int(code), 6) for code in reached["trims"]]
    return {"p": trims[0], "m": trims[1]}, reached, search_ends(folder / "training.json")


def search_ends(path):
    """Lowest and highest trim of each slicer in the search after the cph scan.

    The fine search sets the trim between these two codes, so they decide where it ends as
    much as the final code does.
    """
    try:
        training = json.loads(path.read_text())
        trace = training["trace"]
        start = training["offset_start"]
    except (OSError, ValueError, KeyError) as error:
        raise BenchError(f"no trim trace in {path}: {error}") from error
    scan = [entry["word"] for entry in trace
            if entry["state"] == "offset" and all(abs(code) == TRIM_END for code in entry["tr"])]
    if not scan:
        raise BenchError("the trace shows no cph scan")
    codes = {slicer: [entry["tr"][index] for entry in trace
                      if entry["word"] > max(scan) and entry["word"] >= start and entry["state"] == "offset"]
             for index, slicer in enumerate(SLICERS)}
    if not all(codes.values()):
        raise BenchError("the trace shows no search after the cph scan")
    return {slicer: (min(values), max(values)) for slicer, values in codes.items()}


def trim_codes(setup, arguments, offsets, transfers):
    """Trim codes given by hand: P,M or the nearest code on the measured transfer."""
    if setup["signoff"]:
        raise BenchError("--trim is for development runs only")
    if arguments.trim == "nearest":
        return nearest_codes(offsets, transfers)
    try:
        values = [int(value) for value in arguments.trim.split(",")]
    except ValueError as error:
        raise BenchError(f"--trim takes P,M or nearest, not {arguments.trim}") from error
    if len(values) != 2:
        raise BenchError(f"--trim takes two codes, not {arguments.trim}")
    return dict(zip(SLICERS, values))


def close(transfer, code, span):
    """True where measured codes no more than span apart lie on both sides of the code."""
    if span is None:
        return False
    below = [value for value in transfer if value < code]
    above = [value for value in transfer if value > code]
    return bool(below and above) and min(above) - max(below) <= span


def code_tasks(wanted, offsets, transfers):
    """Tasks for every wanted code not yet in the transfer, the two slicers paired.

    wanted holds code sets in order of need, each with its resolution and the span of measured
    codes around it within which it is interpolated instead (None to measure it always); a code
    is measured once.
    Both slicers decide on every input level, so the codes whose brackets overlap most are
    paired, and each pair saves a settling period.
    """
    queues = {slicer: [] for slicer in SLICERS}
    for codes, resolution, span in wanted:
        for slicer in SLICERS:
            code = codes[slicer]
            queued = [entry[0] for entry in queues[slicer]]
            if code in transfers[slicer] or code in queued or close(transfers[slicer], code, span):
                continue
            guess = expected(transfers[slicer], offsets[slicer], code)
            half = TRANSFER_HALF if predicted(transfers[slicer], offsets[slicer], code) is None else INSIDE_HALF
            queues[slicer].append((code, (guess - half, guess + half), resolution))
    longer, shorter = sorted(SLICERS, key=lambda slicer: -len(queues[slicer]))

    def overlap(first, second):
        return max(0.0, min(first[1][1], second[1][1]) - max(first[1][0], second[1][0]))

    order = max(itertools.permutations(range(len(queues[longer]))),
                key=lambda order: sum(overlap(queues[longer][index], entry)
                                      for index, entry in zip(order, queues[shorter])))
    tasks = []
    for position, index in enumerate(order):
        task = {longer: queues[longer][index]}
        if position < len(queues[shorter]):
            task[shorter] = queues[shorter][position]
        tasks.append(task)
    return tasks


def last_tasks(codes, offsets, transfers):
    """Tasks for the final codes of the last round, which are measured without another run.

    The state machine may still move after the last round, as each round's measurements shift
    the model's votes near its search ends. Its final code is the one the logic reached, so it
    is measured and judged as it is.
    """
    return code_tasks([(codes, RESOLUTION, None)], offsets, transfers)


def run_tasks(session, setup, delay, tasks, batch, offsets, transfers):
    """Measure the tasks in the paused session and add their thresholds to the transfers."""
    session.send(*task_program(setup, delay, tasks, batch))
    text = read_trail(session.rundir / trail_name(batch))
    coarsest = max(entry[2] for task in tasks for entry in task.values())
    found = measured(text, 0.5 * setup["vdd"], coarsest)
    for slicer in SLICERS:
        asked = sorted(task[slicer][0] for task in tasks if slicer in task)
        if sorted(found[slicer]) != asked:
            raise BenchError(f"slicer {slicer} was measured at codes {sorted(found[slicer])}, not {asked}")
        for code, value in found[slicer].items():
            transfers[slicer][code] = value - offsets[slicer]


def read_trail(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise BenchError(f"no trail from the session: {error}") from error


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def process_seconds(pid):
    """User and system CPU seconds of a running process, None where /proc cannot tell."""
    try:
        fields = pathlib.Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")
    except (OSError, IndexError, ValueError):
        return None


def run(setup, arguments):
    if arguments.trim and setup["signoff"]:
        raise BenchError("--trim is for development runs only")
    rundir = setup["rundir"]
    half = 0.5 * setup["vdd"]
    began = child_seconds()
    data = phase.ctle_output(setup)
    delay = phase.slicer_clock_delay(setup, False, controls())
    cpu = {"setup_s": child_seconds() - began, "logic_s": 0.0}

    # offsets and transfer in one session, which stays paused for the codes reached; the
    # model's decks run beside it when two workers are allowed, before it otherwise
    workers = 2 if link.side_by_side() > 1 else 1
    parameters = None
    if not arguments.trim and workers == 1:
        parameters = model_parameters(setup)
    session = spice.Session(phase_deck(setup, data), rundir / "phase")
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
            model = pool.submit(model_parameters, setup) if not (arguments.trim or parameters) else None
            session.send(*transfer_program(setup, delay))
            session_seconds = [process_seconds(session.process.pid)]
            parameters = model.result() if model else parameters
        found = measured(read_trail(session.rundir / trail_name(0)), half, TRANSFER_RESOLUTION)
        offsets, transfers = {}, {}
        for slicer in SLICERS:
            if 0 not in found[slicer] or len(found[slicer]) < 2:
                raise BenchError(f"slicer {slicer} has no offset or no trim transfer")
            offsets[slicer] = found[slicer][0]
            transfers[slicer] = {code: value - offsets[slicer] for code, value in found[slicer].items()}

        # offsets at the codes that the state machine reaches, every new code measured and
        # added to the transfer until it picks measured codes only
        reached = None
        for round_index in range(TRIM_ROUNDS + 1):
            if arguments.trim:
                codes = trim_codes(setup, arguments, offsets, transfers)
                wanted = [(codes, RESOLUTION, None)]
            else:
                logic_began = child_seconds()
                codes, reached, ends = state_machine(setup, parameters, offsets, transfers, round_index)
                cpu["logic_s"] += child_seconds() - logic_began
                wanted = [(codes, RESOLUTION, None),
                          ({slicer: ends[slicer][0] for slicer in SLICERS}, END_RESOLUTION, END_SPAN),
                          ({slicer: ends[slicer][1] for slicer in SLICERS}, END_RESOLUTION, END_SPAN)]
            for slicer in SLICERS:
                phase.signed(codes[slicer], 6)
            tasks = code_tasks(wanted, offsets, transfers)
            if not tasks:
                break
            if round_index == TRIM_ROUNDS:
                tasks = last_tasks(codes, offsets, transfers)
                if not tasks:
                    break
            run_tasks(session, setup, delay, tasks, round_index + 1, offsets, transfers)
            session_seconds.append(process_seconds(session.process.pid))
            if round_index == TRIM_ROUNDS:
                break
    except BaseException:
        session.abort()
        raise
    session.close()
    trimmed = {slicer: offsets[slicer] + transfers[slicer][codes[slicer]] for slicer in SLICERS}

    # the session's own CPU after its first and last task lists
    cpu["model_s"] = parameters["cost"]["cpu_s"] if parameters else 0.0
    cpu["transfer_s"] = session_seconds[0]
    known = None not in session_seconds
    cpu["trimmed_s"] = session_seconds[-1] - session_seconds[0] if known else None
    cpu["task_lists"] = len(session_seconds)
    cpu["total_s"] = child_seconds() - began

    before_mv = decision.worst([abs(value) for value in offsets.values()]) * 1e3
    after_mv = decision.worst([abs(value) for value in trimmed.values()]) * 1e3
    results = {
        "corner": setup["corner"], "seed": setup["seed"],
        "ctle_common_v": data["data_common"], "ctle_output_ohm": data["output_resistance"],
        "offset_mv": {slicer: value * 1e3 for slicer, value in offsets.items()},
        "transfer_mv": {slicer: {str(code): shift * 1e3 for code, shift in sorted(transfers[slicer].items())}
                        for slicer in SLICERS},
        "trim_codes": codes,
        "rounds": round_index,
        "trimmed_mv": {slicer: value * 1e3 for slicer, value in trimmed.items()},
        "cpu_s": cpu["total_s"],
        "cpu_split_s": cpu,
    }
    if reached:
        results["state_machine"] = {"model_slicers": list(MODEL_SLICERS), "trims": reached["trims"],
                                    "flags": reached["flags"], "cph": reached["cph"], "qsel": reached["qsel"],
                                    "model_residuals_mv": reached["residuals_mv"],
                                    "settle_words": reached["settle_words"],
                                    "search_ends": ends,
                                    "model_deck_analysis_s": parameters["cost"]["deck_analysis_s"]}
    (rundir / "results.json").write_text(json.dumps(results, indent=2) + "\n")
    print(f"before_mv = {before_mv:.2f}")
    print(f"after_mv = {after_mv:.2f}")
    print("cpu s: " + ", ".join(f"{name[:-2]} {value:.0f}" if value is not None else f"{name[:-2]} unknown"
                                for name, value in cpu.items() if name.endswith("_s")))


def main():
    parser = argparse.ArgumentParser(description="offsets of one DFE phase before and after trim")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--seed", type=int, help="mismatch sample outside the sign-off command")
    parser.add_argument("--rundir")
    parser.add_argument("--trim", metavar="P,M|nearest",
                        help="trim codes by hand instead of the offset state machine")
    arguments = parser.parse_args()
    try:
        setup = phase.setup_from(arguments, seed=True)
        if setup["seed"] is None:
            raise BenchError("no mismatch sample: give --seed outside the sign-off command")
        run(setup, arguments)
    except (BenchError, RuntimeError, ValueError, OSError, KeyError) as error:
        print(f"offset bench failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
