#!/usr/bin/env python3
"""Enatrim resolve bench: a 20 mV overdrive on the selected slicer of one DFE phase, clk_s to the mux output."""

import argparse
import json
import resource
import sys

import phase
from phase import BenchError, SLICERS

from enatrim import measure, spice
from enatrim import decision

OVERDRIVE = 20e-3
SEARCH_RANGE = 0.25
RESOLUTION = 0.5e-3
OPEN_SPAN = 2e-3
SETTLE = 2
CYCLES = 60
WINDOW = 1.0e-9
STEP = 10e-12

CHANNELS = ("long", "short")

# select, slicer it passes, sign of the overdrive
CASES = ((1, "p", 1), (1, "p", -1), (0, "m", 1), (0, "m", -1))


def h1_codes(setup, arguments):
    """The model's h1 code of each channel, or the code given by hand."""
    if arguments.h1_code is not None:
        if setup["signoff"]:
            raise BenchError("--h1-code is for development runs only")
        return {"given": arguments.h1_code}
    try:
        from enatrim import link
    except ImportError as error:
        raise BenchError(f"no link model for the h1 code ({error}); give --h1-code outside the "
                         "sign-off command") from error
    parts = {part for channel in CHANNELS for part in link.h1_parts(channel)}
    parameters = link.measure_parameters(setup["header"], setup["netlists"], setup["rundir"] / "model",
                                         corner=setup["corner"], parts=parts)
    codes = {}
    for channel in CHANNELS:
        code = link.model_h1_code(parameters, channel)
        if int(code) != code or not -31 <= code <= 31:
            raise BenchError(f"the link model gave h1 code {code} on the {channel} channel")
        codes[channel] = int(code)
    return codes


def controls(code):
    static = {"cal": 0, "track": 0, "clr": 0, "qsel": 0}
    static.update(phase.bus("cph", 0, 6))
    static.update(phase.bus("late", phase.LATE_CODE, phase.LATE_BITS))
    for slicer in SLICERS:
        static.update(phase.code_values(slicer, "th", code))
        static.update(phase.code_values(slicer, "tr", 0))
    return static


def case_lines(supply):
    lines = []
    for index, (select, slicer, sign) in enumerate(CASES):
        lines += [
            f"if case eq {index}",
            f"  alter vc_sel dc = {supply * select:g}",
            f"  alter vc_selb dc = {supply * (1 - select):g}",
            f"  let applied = th{slicer} + {sign * OVERDRIVE:g}",
            "  alter vlevel dc = $&applied",
            f"  echo case {index} $&finish {select} $&applied",
            "end",
        ]
    return lines


def deck(setup, data, delay, code):
    supply = setup["vdd"]
    start = [
        "let case = 0",
    ]
    task_end = ["let stage = 5", "let count = 0", *case_lines(supply)]
    cases = [
        "if count ge 1",
        "  let count = 0",
        "  let case = case + 1",
        f"  if case ge {len(CASES)}",
        "    let stage = 3",
        "  end",
        *[f"  {line}" for line in case_lines(supply)],
        "end",
    ]
    finish = [
        "set wr_singlescale",
        "set wr_vecnames",
        "let clock = v(xdut.clk_s)",
        "let positive = v(xdut.yp)",
        "let negative = v(xdut.yn)",
        "let vdd_level = v(vdd)",
        "wrdata resolve.txt clock positive negative vdd_level",
    ]
    brackets = {slicer: (-SEARCH_RANGE, SEARCH_RANGE) for slicer in SLICERS}
    program = phase.search_program(setup, delay, STEP, CYCLES, SETTLE, brackets, {"p": 0, "m": 0},
                                   RESOLUTION, SEARCH_RANGE, start, task_end, cases, finish)
    lines = [
        "Enatrim dfe phase, 20 mV resolve through the mux",
        *phase.phase_lines(setup, True, controls(code), {"sel": 1, "selb": 0}, data, 0.0),
        ".control",
        *program,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_cases(log):
    found = []
    for line in log.splitlines():
        fields = line.split()
        if not fields or fields[0] != "case":
            continue
        if len(fields) != 5:
            raise BenchError(f"garbled case line: {line.strip()!r}")
        found.append((int(fields[1]), float(fields[2]), int(float(fields[3])), float(fields[4])))
    if [case[0] for case in found] != list(range(len(CASES))):
        raise BenchError(f"the deck ran cases {[case[0] for case in found]}")
    return found


def analyse(log, record, threshold):
    half = 0.5 * float(record["vdd_level"].mean())
    delays = []
    for (index, start, select, level), (wanted, slicer, sign) in zip(read_cases(log), CASES):
        if select != wanted:
            raise BenchError(f"case {index} ran with select {select}")
        overdrive = level - threshold[slicer]
        if abs(overdrive - sign * OVERDRIVE) > 1e-6:
            raise BenchError(f"case {index} drove {overdrive * 1e3:.3f} mV past the threshold")
        expected = 1 if overdrive > 0 else 0
        try:
            delay = decision.resolve_delay(record["time"], record["clock"], record["positive"],
                                           record["negative"], half, start, expected, WINDOW)
        except decision.Unresolved as error:
            # a decision that never arrived counts as the whole window, a failing figure
            print(f"case {index}: {error}", file=sys.stderr)
            delay = WINDOW
        delays.append(delay)
    return delays


def resolve(setup, data, code, folder):
    """Thresholds, clk_s delay and the delay of every case at one h1 code."""
    delay = phase.slicer_clock_delay(setup, True, controls(code))
    log = spice.run(deck(setup, data, delay, code), folder, paused=True)
    spice.numbers(log, ["search_done"])
    half = 0.5 * setup["vdd"]
    found = decision.thresholds(decision.read_trail(log), half, RESOLUTION, OPEN_SPAN)
    if sorted(found) != [(0, 0), (1, 0)]:
        raise BenchError(f"the search measured {sorted(found)}")
    threshold = {"p": found[(0, 0)], "m": found[(1, 0)]}
    record = measure.read_wrdata(folder / "resolve.txt", ["clock", "positive", "negative", "vdd_level"])
    return threshold, delay, analyse(log, record, threshold)


def run(setup, arguments):
    rundir = setup["rundir"]
    codes = h1_codes(setup, arguments)
    data = phase.ctle_output(setup)

    # each channel's h1 code, the same code once
    measured = {}
    for code in sorted(set(codes.values())):
        measured[code] = resolve(setup, data, code, rundir / f"phase_h1_{code}")
    worst = decision.worst([value for _, _, delays in measured.values() for value in delays])

    results = {
        "corner": setup["corner"], "h1_codes": codes,
        "ctle_common_v": data["data_common"], "ctle_output_ohm": data["output_resistance"],
        "codes": {str(code): {
            "slicer_clock_delay_ps": delay * 1e12,
            "threshold_mv": {slicer: value * 1e3 for slicer, value in threshold.items()},
            "delays_ps": {f"sel{select} {slicer} {'+' if sign > 0 else '-'}20mV": value * 1e12
                          for (select, slicer, sign), value in zip(CASES, delays)},
        } for code, (threshold, delay, delays) in measured.items()},
        "cpu_s": resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime,
    }
    (rundir / "results.json").write_text(json.dumps(results, indent=2) + "\n")
    print(f"delay_ps = {worst * 1e12:.1f}")


def main():
    parser = argparse.ArgumentParser(description="20 mV resolve of one DFE phase through its mux")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--rundir")
    parser.add_argument("--h1-code", type=int, choices=range(-31, 32), metavar="CODE",
                        help="signed threshold code instead of the link model's of each channel")
    arguments = parser.parse_args()
    try:
        run(phase.setup_from(arguments), arguments)
    except (BenchError, RuntimeError, ValueError, OSError, KeyError) as error:
        print(f"resolve bench failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
