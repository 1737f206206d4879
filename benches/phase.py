"""Decks around one DFE phase for the resolve and offset benches."""

import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).absolute().parent.parent
sys.path.insert(0, str(ROOT))

from enatrim import link, measure, parallel, spice  # noqa: E402

PERIOD = 1.6e-9
CLOCK_START = 0.5e-9
CLOCK_EDGE = 50e-12 / 0.6
BIAS_CURRENT = 100e-6
BIAS_SHUNT = 1e6
CONTROL_RESISTANCE = 1e3
LATE_CODE = 64
LATE_BITS = link.LATE_BITS

# the slicer resets when clk_s falls, so the input moves in the middle of the low half
STOP_AFTER = 1.2e-9

# input edge from a 1 kohm and 40 fF low-pass ahead of the buffered drive, about 90 ps 10-90 %
INPUT_EDGE_R = 1e3
INPUT_EDGE_C = 40e-15

# the lane's wire from the ctle to both phases, and the wire and next stages on q and qb
DATA_WIRE = 30e-15
Q_WIRE = 30e-15
QB_WIRE = 20e-15
FLAG_LOAD = 20e-15

STEP_LIMIT = 40
SLICERS = ("p", "m")


class BenchError(Exception):
    pass


def setup_from(arguments, seed=False):
    """Header, netlists, corner and run folder, from the sign-off command or from the options."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"]
    if seed:
        names.append("SIGNOFF_SEED")
    found = {name: os.environ.get(name) for name in names}
    if any(found.values()):
        missing = [name for name, value in found.items() if not value]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set")
        header = pathlib.Path(found["SIGNOFF_HEADER"])
        # the extracted arrays' parallel units as one device each, exact without mismatch
        merged = parallel.for_bench(found["SIGNOFF_NETLIST"], header, found["SIGNOFF_DIR"])
        setup = {"header": header, "netlists": [merged],
                 "corner": found["SIGNOFF_CORNER"], "rundir": pathlib.Path(found["SIGNOFF_DIR"]),
                 "signoff": True, "seed": found.get("SIGNOFF_SEED")}
    else:
        if not arguments.rundir:
            raise BenchError("--rundir is needed outside the sign-off command")
        rundir = pathlib.Path(arguments.rundir).absolute()
        rundir.mkdir(parents=True, exist_ok=True)
        sample = getattr(arguments, "seed", None)
        header = rundir / "header.spice"
        header.write_text(spice.header(arguments.corner, sample))
        netlists = sorted((ROOT / "build" / "netlist").glob("*.spice"))
        if not netlists:
            raise BenchError("no leaf netlists in build/netlist, run make netlists")
        setup = {"header": header, "netlists": netlists, "corner": arguments.corner,
                 "rundir": rundir, "signoff": False, "seed": sample}
    setup["vdd"] = supply(setup["header"])
    return setup


def supply(header):
    try:
        text = pathlib.Path(header).read_text()
    except OSError as error:
        raise BenchError(f"cannot read the header: {error}") from error
    match = re.search(r"^\s*\.param\s+.*\bvdd\s*=\s*([0-9.eE+-]+)", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise BenchError("the header sets no vdd")
    return float(match.group(1))


def includes(setup):
    try:
        return spice.design_includes(setup["header"], setup["netlists"], [ROOT / "spice" / "dfe_phase.sp"])
    except RuntimeError as error:
        raise BenchError(str(error)) from error


def bus(name, code, width):
    return {f"{name}{bit}": (abs(code) >> bit) & 1 for bit in range(width)}


def signed(code, width):
    limit = (1 << width) - 1
    if not -limit <= code <= limit:
        raise BenchError(f"code {code} outside -{limit}..{limit}")
    return code


# ctle output resistance and common mode

def ctle_deck(setup):
    lines = [
        "Enatrim dfe phase bench, ctle output resistance and common mode",
        *includes(setup),
        "vdd vdd 0 {vdd}",
        *spice.control_sources({"pre": 0, "boost0": 0, "boost1": 0}, CONTROL_RESISTANCE),
        "xterm padp padn vcm pre vdd 0 rx_term",
        f"ib 0 ibias {BIAS_CURRENT:g}",
        f"rb ibias 0 {BIAS_SHUNT:g}",
        "xbias ibias nctle ndac vdd 0 bias",
        "xctle padp padn datap datan boost0 boost1 nctle vdd 0 ctle",
        "iprobe 0 datap dc 0 ac 1",
        ".control",
        "op",
        "let data_common = v(datap)",
        "print data_common",
        "ac lin 1 1meg 1meg",
        "let output_resistance = real(v(datap))",
        "print output_resistance",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ctle_output(setup):
    log = spice.run(ctle_deck(setup), setup["rundir"] / "ctle")
    found = spice.numbers(log, ["data_common", "output_resistance"])
    if not 0.3 < found["data_common"] < setup["vdd"]:
        raise BenchError(f"ctle output common mode {found['data_common']:.3f} V")
    if not 50 < found["output_resistance"] < 5e3:
        raise BenchError(f"ctle output resistance {found['output_resistance']:.0f} ohm")
    return found


# clock front ends

def clock_front(real_buffer):
    """Clock into the phase, from clkbuf or from a source through 50 ohm."""
    timing = f"{CLOCK_START:.6g} {CLOCK_EDGE:.6g} {CLOCK_EDGE:.6g} {PERIOD / 2 - CLOCK_EDGE:.6g} {PERIOD:.6g}"
    lines = [
        f"vckp cksp 0 pulse(0 {{vdd}} {timing})",
        f"vckn cksn 0 pulse({{vdd}} 0 {timing})",
        "rckp cksp ckp 50",
        "rckn cksn ckn 50",
    ]
    if real_buffer:
        lines += [
            "xesdckp ckp vdd 0 rx_esd",
            "xesdckn ckn vdd 0 rx_esd",
            "xclk ckp ckn qsel cph0 cph1 cph2 cph3 cph4 cph5 clk_i clk_ib clk_cal vdd 0 clkbuf",
            "cwclki clk_i 0 50f",
            "cwclkib clk_ib 0 50f",
            "cwclkcal clk_cal 0 30f",
        ]
    else:
        lines = lines[:2] + ["rckp cksp clk_i 50", "rckn cksn clk_ib 50", "rcal clk_cal 0 50"]
    return lines


def clock_deck(setup, real_buffer, values):
    """clk_s of one clkmux with the phase's clock load, for the delay after the source edge."""
    lines = [
        "Enatrim dfe phase bench, slicer clock delay",
        *includes(setup),
        "vdd vdd 0 {vdd}",
        *spice.control_sources(values, CONTROL_RESISTANCE),
        *clock_front(real_buffer),
        "xmux clk_i clk_cal cal late0 late1 late2 late3 late4 late5 late6 clk_s clk_late vdd 0 clkmux",
        "cload clk_s 0 80f",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 5p {CLOCK_START + 4 * PERIOD:.6g} 0 10p",
        "let clock = v(clk_s)",
        "let vdd_level = v(vdd)",
        "wrdata clock.txt clock vdd_level",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def slicer_clock_delay(setup, real_buffer, values):
    folder = setup["rundir"] / "clock"
    spice.run(clock_deck(setup, real_buffer, values), folder)
    record = measure.read_wrdata(folder / "clock.txt", ["clock", "vdd_level"])
    half = 0.5 * float(np.mean(record["vdd_level"]))
    edges = measure.crossings(record["time"], record["clock"], half, "rise")
    if edges.size < 3:
        raise BenchError("clk_s rose fewer than three times")
    return float((edges[-1] - CLOCK_START) % PERIOD)


# phase deck

def phase_lines(setup, real_buffer, static, driven, data, level):
    """One dfe_phase with its input, clock, controls and loads; driven controls can be altered."""
    vdd = setup["vdd"]
    lines = [
        *includes(setup),
        "vdd vdd 0 {vdd}",
        f"ib 0 ibias {BIAS_CURRENT:g}",
        f"rb ibias 0 {BIAS_SHUNT:g}",
        "xbias ibias nctle ndac vdd 0 bias",
        "",
        f"vlevel level 0 dc {level:.6g}",
        f"rlevel level ramp {INPUT_EDGE_R:g}",
        f"clevel ramp 0 {INPUT_EDGE_C:g}",
        f"vcommon common 0 {data['data_common']:.6g}",
        "einp srcp common ramp 0 0.5",
        "einn srcn common ramp 0 -0.5",
        f"rinp srcp inp {data['output_resistance']:.6g}",
        f"rinn srcn inn {data['output_resistance']:.6g}",
        f"cwinp inp 0 {DATA_WIRE:g}",
        f"cwinn inn 0 {DATA_WIRE:g}",
        "",
        *clock_front(real_buffer),
        "",
        *spice.control_sources(static, CONTROL_RESISTANCE),
    ]
    for name, value in driven.items():
        lines += [f"vc_{name} c_{name} 0 dc {vdd * value:g}",
                  f"rc_{name} c_{name} {name} {CONTROL_RESISTANCE:g}"]
    ports = ["inp", "inn", "clk_i", "clk_cal", "cal", *[f"late{bit}" for bit in range(LATE_BITS)], "sel", "selb"]
    for slicer in SLICERS:
        ports += [f"th{slicer}{bit}" for bit in range(5)] + [f"ths{slicer}"]
        ports += [f"tr{slicer}{bit}" for bit in range(6)] + [f"trs{slicer}"]
    flags = ["upp", "dnp", "lateupp", "latednp", "upm", "dnm", "lateupm", "latednm"]
    ports += ["track", "clr", *flags, "q", "qb", "ndac", "vdd", "0", "dfe_phase"]
    lines += [
        "",
        spice.continued(["xdut", *ports]),
        "",
        "xnext 0 0 0 0 q qb nextp nextn vdd 0 dfemux",
        "xflop q clk_ib dq vdd 0 dff",
        f"cq q 0 {Q_WIRE:g}",
        f"cqb qb 0 {QB_WIRE:g}",
        *[f"c{flag} {flag} 0 {FLAG_LOAD:g}" for flag in flags],
    ]
    return lines


def code_values(slicer, kind, code):
    width = 5 if kind == "th" else 6
    values = bus(f"{kind}{slicer}", signed(code, width), width)
    values[f"{kind}s{slicer}"] = int(code < 0)
    return values


def set_code(slicer, variable, supply_level):
    """Control lines that put the signed trim code held in variable on the slicer's trim pins."""
    lines = [
        f"let rest = abs({variable})",
        f"let bit = {variable} lt 0",
        f"let drive = {supply_level:g} * bit",
        f"alter vc_trs{slicer} dc = $&drive",
    ]
    for bit in range(6):
        lines += [
            "let bit = rest - 2 * floor(rest / 2)",
            f"let drive = {supply_level:g} * bit",
            f"alter vc_tr{slicer}{bit} dc = $&drive",
            "let rest = floor(rest / 2)",
        ]
    return lines


# bisection of both slicers on the one input, one decision a clock period

def search_program(setup, delay, step, cycles, settle, brackets, codes, resolution, full_range,
                   variables=(), task_end=(), cases=(), finish=(), active=SLICERS, trail=None):
    """Control lines of a paused transient that steps the input once a period.

    Every period both slicers decide on the same input. In stage 1 the input is the middle
    of the wider open bracket and every decision narrows each bracket it falls in. A task
    ends when both brackets are within resolution; task_end then sets the next task (stage 2,
    one period to settle new codes), the cases (stage 5) or the end (stage 3). A bracket
    that never saw one of the two decisions is searched again once over full_range.
    trail names a file for the trail lines instead of the log.
    """
    first_edge = CLOCK_START + delay
    stops = [first_edge + index * PERIOD + STOP_AFTER for index in range(cycles)]
    names = ["opp", "onp", "opm", "onm", "widthp", "widthm", "missp", "missm", "thp", "thm",
             "rest", "bit", "drive", "edge", "finish"]
    lines = [
        f"let supply = {setup['vdd']:g}",
        "let k = 0",
        "let stage = 0",
        "let count = 0",
        "let retried = 0",
        f"let res = {resolution:g}",
        *[f"let {name} = 0" for name in names],
    ]
    for slicer in SLICERS:
        low, high = brackets[slicer]
        lines += [f"let low{slicer} = {low:g}", f"let high{slicer} = {high:g}",
                  f"let one{slicer} = 0", f"let zero{slicer} = 0",
                  f"let active{slicer} = {int(slicer in active)}",
                  f"let code{slicer} = {codes[slicer]}"]
    first = brackets[active[0]]
    lines += [f"let applied = {0.5 * (first[0] + first[1]):g}", *variables]
    lines += [f"stop when time = {stop:.6g}" for stop in stops]
    lines += [
        f"alter vlevel dc = $&applied",
        f"tran {step:g} {stops[-1] + 0.1e-9:.6g}",
    ]
    return lines + search_loop(delay, cycles, settle, full_range, task_end, cases, finish, trail)


def search_resume(brackets, codes, resolution, supply, active=SLICERS):
    """Control lines that start a new task list in a transient left paused by search_loop.

    The codes of the active slicers are set and one period settles them, as between the
    tasks of one list.
    """
    lines = ["let stage = 2", "let count = 0", f"let res = {resolution:g}", *task_reset()]
    for slicer in SLICERS:
        low, high = brackets[slicer]
        lines += [f"let low{slicer} = {low:g}", f"let high{slicer} = {high:g}",
                  f"let active{slicer} = {int(slicer in active)}"]
        if slicer in active:
            lines += [f"let code{slicer} = {codes[slicer]}", *set_code(slicer, f"code{slicer}", supply)]
    first = brackets[active[0]]
    lines += [f"let applied = {0.5 * (first[0] + first[1]):g}", "alter vlevel dc = $&applied",
              "resume", "let k = k + 1"]
    return lines


def search_loop(delay, cycles, settle, full_range, task_end=(), cases=(), finish=(), trail=None):
    """The loop of search_program, which breaks with the transient paused once a task list is done."""
    first_edge = CLOCK_START + delay
    target = f" >> {trail}" if trail else ""
    lines = [
        f"while k lt {cycles}",
        f"  let edge = {first_edge:.6g} + k * {PERIOD:g}",
        f"  let finish = edge + {STOP_AFTER:g}",
    ]
    for slicer in SLICERS:
        lines += [f"  meas tran op{slicer} max v(xdut.xcore.op{slicer}) from=$&edge to=$&finish",
                  f"  meas tran on{slicer} max v(xdut.xcore.on{slicer}) from=$&edge to=$&finish"]
    lines += ["  let count = count + 1", "", "  * step that just ended", "  if stage eq 1"]
    for index, slicer in enumerate(SLICERS):
        lines += [
            f"    if active{slicer} gt 0.5",
            f"      echo trail {index} $&code{slicer} $&applied $&op{slicer} $&on{slicer}{target}",
            f"      if (applied gt low{slicer}) & (applied lt high{slicer})",
            f"        if op{slicer} gt on{slicer}",
            f"          let high{slicer} = applied",
            f"          let one{slicer} = 1",
            "        else",
            f"          let low{slicer} = applied",
            f"          let zero{slicer} = 1",
            "        end",
            "      end",
            "    end",
        ]
    lines += [
        "    let widthp = activep * (highp - lowp)",
        "    let widthm = activem * (highm - lowm)",
        f"    if ((widthp le res) & (widthm le res)) | (count ge {STEP_LIMIT})",
        "      let stage = 4",
        "    end",
        "  end",
        "",
        "  * a bracket that saw one decision only is searched again over the whole range",
        "  if stage eq 4",
        "    let missp = activep * ((onep eq 0) | (zerop eq 0))",
        "    let missm = activem * ((onem eq 0) | (zerom eq 0))",
        "    if ((missp + missm) gt 0) & (retried eq 0)",
        "      let retried = 1",
        "      let stage = 1",
        "      let count = 0",
    ]
    for slicer in SLICERS:
        lines += [
            f"      if miss{slicer} gt 0",
            f"        let low{slicer} = {-full_range:g}",
            f"        let high{slicer} = {full_range:g}",
            "      end",
        ]
    lines += [
        "    end",
        "  end",
        "  if stage eq 4",
        "    let thp = (lowp + highp) / 2",
        "    let thm = (lowm + highm) / 2",
        *[f"    {line}" for line in task_end],
        "  end",
        "",
        "  * cases after the search",
        "  if stage eq 5",
        *[f"    {line}" for line in cases],
        "  end",
        "",
        "  * settling periods",
        f"  if (stage eq 0) & (count ge {settle})",
        "    let stage = 1",
        "    let count = 0",
        "  end",
        "  if (stage eq 2) & (count ge 1)",
        "    let stage = 1",
        "    let count = 0",
        "  end",
        "",
        "  * next level",
        "  if (stage eq 1) | (stage eq 2)",
        "    let widthp = activep * (highp - lowp)",
        "    let widthm = activem * (highm - lowm)",
        "    if widthp ge widthm",
        "      let applied = (lowp + highp) / 2",
        "    else",
        "      let applied = (lowm + highm) / 2",
        "    end",
        "    alter vlevel dc = $&applied",
        "  end",
        "  if stage eq 3",
        "    break",
        "  end",
        "  resume",
        "  let k = k + 1",
        "end",
        "if stage eq 3",
        f"  echo search_done = 1{target}",
        "end",
        "rusage time",
        *finish,
    ]
    return lines


def task_reset():
    lines = ["let retried = 0"]
    for slicer in SLICERS:
        lines += [f"let one{slicer} = 0", f"let zero{slicer} = 0"]
    return lines
