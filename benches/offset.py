#!/usr/bin/env python3
"""Enatrim offset bench: one mismatch sample of one DFE phase, offsets before and after trim."""

import argparse
import json
import resource
import sys

import numpy as np

import phase
from phase import BenchError, SLICERS

from enatrim import decision, spice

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
NOMINAL_STEP = 2.5e-3


def controls():
    static = {"cal": 0, "track": 0, "clr": 0, "sel": 1, "selb": 0}
    static.update(phase.bus("late", phase.LATE_CODE, 4))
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


def trim_codes(setup, arguments, offsets, transfers):
    """Trim codes of the two slicers from the offset state machine on the model."""
    if arguments.trim:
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
    try:
        import logic
    except ImportError as error:
        raise BenchError(f"no offset state machine for the trim codes ({error}); give --trim "
                         "outside the sign-off command") from error
    offsets_mv = {slicer: value * 1e3 for slicer, value in offsets.items()}
    transfer_mv = {slicer: {code: shift * 1e3 for code, shift in transfers[slicer].items()}
                   for slicer in SLICERS}
    codes = logic.train_offset(offsets_mv, transfer_mv, header=setup["header"],
                               netlists=setup["netlists"], rundir=setup["rundir"] / "logic")
    return {slicer: int(codes[slicer]) for slicer in SLICERS}


def run(setup, arguments):
    rundir = setup["rundir"]
    half = 0.5 * setup["vdd"]
    data = phase.ctle_output(setup)
    delay = phase.slicer_clock_delay(setup, False, controls())

    # offsets and transfer
    log = spice.run(transfer_deck(setup, data, delay), rundir / "transfer", paused=True)
    found = measured(log, half, TRANSFER_RESOLUTION)
    offsets, transfers = {}, {}
    for slicer in SLICERS:
        if 0 not in found[slicer] or len(found[slicer]) < 2:
            raise BenchError(f"slicer {slicer} has no offset or no trim transfer")
        offsets[slicer] = found[slicer][0]
        transfers[slicer] = {code: value - offsets[slicer] for code, value in found[slicer].items()}

    # offsets at the codes that the state machine reaches, every new code measured and
    # added to the transfer until it picks measured codes only
    for round_index in range(TRIM_ROUNDS + 1):
        codes = trim_codes(setup, arguments, offsets, transfers)
        for slicer in SLICERS:
            phase.signed(codes[slicer], 6)
        missing = tuple(slicer for slicer in SLICERS if codes[slicer] not in transfers[slicer])
        if not missing:
            break
        if round_index == TRIM_ROUNDS:
            raise BenchError(f"the state machine still moved to new codes after {TRIM_ROUNDS} rounds")
        brackets = {}
        for slicer in SLICERS:
            guess = predicted(transfers[slicer], offsets[slicer], codes[slicer])
            brackets[slicer] = ((-FULL_RANGE, FULL_RANGE) if guess is None
                                else (guess - TRANSFER_HALF, guess + TRANSFER_HALF))
        folder = rundir / f"trimmed{round_index}"
        log = spice.run(trimmed_deck(setup, data, delay, codes, brackets, missing), folder, paused=True)
        after = measured(log, half, RESOLUTION)
        for slicer in missing:
            if list(after[slicer]) != [codes[slicer]]:
                raise BenchError(f"slicer {slicer} was measured at codes {list(after[slicer])}")
            transfers[slicer][codes[slicer]] = after[slicer][codes[slicer]] - offsets[slicer]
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
    (rundir / "results.json").write_text(json.dumps(results, indent=2) + "\n")
    print(f"before_mv = {before_mv:.2f}")
    print(f"after_mv = {after_mv:.2f}")


def main():
    parser = argparse.ArgumentParser(description="offsets of one DFE phase before and after trim")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--seed", type=int, help="mismatch sample outside the sign-off command")
    parser.add_argument("--rundir")
    parser.add_argument("--trim", metavar="P,M|nearest",
                        help="trim codes while the offset state machine is missing")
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
