#!/usr/bin/env python3
"""Enatrim offset bench: one mismatch sample of one DFE phase, offsets before and after trim."""

import argparse
import concurrent.futures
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

SEARCH_RANGE = 0.127
FULL_RANGE = 0.2
RESOLUTION = 0.5e-3
OPEN_SPAN = 2e-3
SETTLE = 2
CYCLES = 120

# thresholds move by less than 0.5 mV from a 10 ps to a 20 ps maximum step, at a third less CPU
STEP = 20e-12

# trim transfer at codes 1 and -1, whose step is far larger than the mean, and on the coarse
# grid out past the codes where the threshold reaches the largest calibration residue,
# because the state machine's fine search ends there
GRID = 8
RESIDUE = 30e-3
TRANSFER_HALF = 12e-3
TRANSFER_RESOLUTION = 0.8e-3
FIRST_STEP = 12e-3
TRIM_ROUNDS = 3
TRIM_END = 63
NOMINAL_STEP = 2.5e-3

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
    """Next code of one slicer after a task, and its bracket from the codes measured so far."""
    s = slicer
    lines = [
        f"if active{s} gt 0.5",
        f"  if code{s} eq 0",
        f"    let off{s} = th{s}",
        "  end",
        f"  let next{s} = 99",
        f"  if walk{s} eq 1",
        f"    if (th{s} gt {-RESIDUE:g}) & (code{s} lt 63)",
        f"      let next{s} = code{s} + {GRID} - {GRID - 1} * (code{s} eq 0) - (code{s} eq 1)",
        f"      if next{s} gt 63",
        f"        let next{s} = 63",
        "      end",
        "    else",
        f"      let walk{s} = -1",
        f"      if off{s} lt {RESIDUE:g}",
        f"        let next{s} = -1",
        "      else",
        f"        let walk{s} = 0",
        "      end",
        "    end",
        "  else",
        f"    if walk{s} eq -1",
        f"      if (th{s} lt {RESIDUE:g}) & (code{s} gt -63)",
        f"        let next{s} = code{s} - {GRID} + (code{s} eq -1)",
        f"        if next{s} lt -63",
        f"          let next{s} = -63",
        "        end",
        "      else",
        f"        let walk{s} = 0",
        "      end",
        "    end",
        "  end",
        f"  if next{s} ne 99",
        f"    if (code{s} eq 0) | ((next{s} lt 0) & (code{s} gt 0))",
        f"      let pred{s} = off{s} - {FIRST_STEP:g} * ((next{s} gt 0) - (next{s} lt 0))",
        "    else",
        f"      if abs(code{s}) lt 1.5",
        f"        let pred{s} = th{s} - {NOMINAL_STEP:g} * (next{s} - code{s})",
        "      else",
        f"        let pred{s} = off{s} + (th{s} - off{s}) * next{s} / code{s}",
        "      end",
        "    end",
        f"    let code{s} = next{s}",
        *[f"    {line}" for line in phase.set_code(s, f"code{s}", supply)],
        f"    let low{s} = pred{s} - {TRANSFER_HALF:g}",
        f"    let high{s} = pred{s} + {TRANSFER_HALF:g}",
        "  else",
        f"    let active{s} = 0",
        "  end",
        "end",
    ]
    return lines


def transfer_deck(setup, data, delay):
    """Offsets at trim zero, then the trim transfer on the grid, in one paused transient."""
    supply = setup["vdd"]
    variables = []
    for slicer in SLICERS:
        variables += [f"let walk{slicer} = 1", f"let off{slicer} = 0", f"let next{slicer} = 0",
                      f"let pred{slicer} = 0"]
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
    program = phase.search_program(setup, delay, STEP, CYCLES, SETTLE, brackets, {"p": 0, "m": 0},
                                   RESOLUTION, FULL_RANGE, variables, task_end)
    lines = [
        "Enatrim dfe phase, slicer offsets and trim transfer",
        *phase.phase_lines(setup, False, controls(), trim_sources({"p": 0, "m": 0}), data, 0.0),
        ".control",
        *program,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def trimmed_deck(setup, data, delay, codes, brackets, active):
    program = phase.search_program(setup, delay, STEP, CYCLES, SETTLE, brackets, codes, RESOLUTION,
                                   FULL_RANGE, task_end=["let stage = 3"], active=active)
    lines = [
        "Enatrim dfe phase, slicer offsets at the trim codes",
        *phase.phase_lines(setup, False, controls(), trim_sources(codes), data, 0.0),
        ".control",
        *program,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def measured(log, half, resolution):
    spice.numbers(log, ["search_done"])
    found = decision.thresholds(decision.read_trail(log), half, resolution, OPEN_SPAN)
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
    """The sample's header without mismatch.

    The seed drives mismatch alone, so it is set to 1, and every sample of a corner shares the
    model's decks with the model bench.
    """
    text = re.sub(r"^(\.lib\s+\S+\s+mos_\w+?)_mismatch[ \t]*$", r"\1", text, flags=re.MULTILINE)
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


def measure_codes(setup, data, delay, codes, missing, offsets, transfers, folder):
    """Thresholds of the missing slicers at these codes, added to their transfers."""
    brackets = {}
    for slicer in SLICERS:
        guess = predicted(transfers[slicer], offsets[slicer], codes[slicer])
        brackets[slicer] = ((-FULL_RANGE, FULL_RANGE) if guess is None
                            else (guess - TRANSFER_HALF, guess + TRANSFER_HALF))
    log = spice.run(trimmed_deck(setup, data, delay, codes, brackets, missing), folder, paused=True)
    after = measured(log, 0.5 * setup["vdd"], RESOLUTION)
    for slicer in missing:
        if list(after[slicer]) != [codes[slicer]]:
            raise BenchError(f"slicer {slicer} was measured at codes {list(after[slicer])}")
        transfers[slicer][codes[slicer]] = after[slicer][codes[slicer]] - offsets[slicer]


def run(setup, arguments):
    if arguments.trim and setup["signoff"]:
        raise BenchError("--trim is for development runs only")
    rundir = setup["rundir"]
    half = 0.5 * setup["vdd"]
    data = phase.ctle_output(setup)
    delay = phase.slicer_clock_delay(setup, False, controls())

    # offsets and transfer, beside the model's decks when two workers are allowed
    workers = 2 if int(os.environ.get("ENATRIM_LINK_WORKERS", "2")) > 1 else 1
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        session = pool.submit(spice.run, transfer_deck(setup, data, delay), rundir / "transfer", paused=True)
        model = None if arguments.trim else pool.submit(model_parameters, setup)
        log = session.result()
        parameters = model and model.result()
    found = measured(log, half, TRANSFER_RESOLUTION)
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
            wanted = [codes]
        else:
            codes, reached, ends = state_machine(setup, parameters, offsets, transfers, round_index)
            wanted = [codes, {slicer: ends[slicer][0] for slicer in SLICERS},
                      {slicer: ends[slicer][1] for slicer in SLICERS}]
        for slicer in SLICERS:
            phase.signed(codes[slicer], 6)
        if all(chosen[slicer] in transfers[slicer] for chosen in wanted for slicer in SLICERS):
            break
        if round_index == TRIM_ROUNDS:
            raise BenchError(f"the state machine still moved to new codes after {TRIM_ROUNDS} rounds")
        for layer, chosen in enumerate(wanted):
            missing = tuple(slicer for slicer in SLICERS if chosen[slicer] not in transfers[slicer])
            if missing:
                measure_codes(setup, data, delay, chosen, missing, offsets, transfers,
                              rundir / f"trimmed{round_index}_{layer}")
    trimmed = {slicer: offsets[slicer] + transfers[slicer][codes[slicer]] for slicer in SLICERS}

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
        "cpu_s": resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime,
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
