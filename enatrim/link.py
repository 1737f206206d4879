"""Enatrim link model: parameters from block simulations, the peak-distortion eye and the lane for cocotb."""

import concurrent.futures
import json
import math
import os
import pathlib
import re
import resource
import time as clock

import numpy as np
from scipy.special import erfc

from enatrim import channel, measure, prbs, spice

UI = prbs.UNIT_INTERVAL
UI_PS = UI * 1e12
PERIOD = 2 * UI
FORMAT = "enatrim link parameters 1"
GENERATOR = "benches/model.py (make link-parameters writes tests/cases/link_typical.json)"
CHANNELS = ("short", "long")
BOOSTS = 4
SLICERS = ("evenp", "evenm", "oddp", "oddm")
POLARITY = np.array([1, -1, 1, -1])
THRESHOLD_RANGE = 31
TRIM_RANGE = 63
LATE_BITS = 7
LATE_CODES = 1 << LATE_BITS
CPH_CODES = 64
CPH_BITS = 6
QSEL_CHECK = 16

# pd_clr holds every pd clear for the first half of each word clock, so a read holds only the
# decisions of the second half, taken here as word positions 4 to 7
READ_POSITIONS = range(4, 8)

# front end
TX_DELAY = 1e-9
PAD_CAPACITANCE = 200e-15
BIAS_CURRENT = 100e-6
BIAS_SHUNT = 1e6
CONTROL_RESISTANCE = 1e3
FIT_BITS = 100
PULSE_STEP = 20e-12
PULSE_BEFORE = 2
PULSE_SPAN = {"short": 24, "long": 64}

# slicer and dacs
SLICER_CLOCK_EDGE = 50e-12
SLICER_CLOCK_RESISTANCE = 200.0
SLICER_FIRST_EDGE = 0.1e-9
# the short channel's selected decisions reach 400 to 800 mV, where the search still reads late flags
OVERDRIVES_MV = (0.1, 1.0, 3.0, 10.0, 30.0, 100.0, 300.0, 500.0, 1000.0)
OFFSET_STEPS = 12
OFFSET_BRACKET = 0.1
# each code's bracket is centred where the codes below it point, and 6 steps over +-12.5 mV
# give the 0.39 mV that 11 steps over +-400 mV gave; the top code lies up to 12 mV off its
# centre (trim code 63 at slow), so it takes 7 steps over +-25 mV
TRANSFER_STEPS = 6
TRANSFER_BRACKET = 0.0125
TOP_STEPS = 7
TOP_BRACKET = 0.025
THRESHOLD_CODES = (1, 2, 4, 8, 16, 31)
TRIM_CODES = (1, 2, 4, 8, 16, 32, 63)
BISECTION_STEP = "10p"

# clocks
CLOCK_EDGE = 50e-12 / 0.6
CLOCK_SETTLE = 24e-9
WINDOW_PERIODS = 3
CLOCK_STEP = "2p"
CLOCK_MAXIMUM_STEP = "10p"

# codes change half a period into a window, clear of the clk_late edge that follows the
# previous window's last clk_s edge by up to 0.6 ns on the drawn core's wire at slow
CODE_CHANGE = PERIOD / 2

# wire of clk_s and clk_late in the drawn core, extracted
CORE_CLOCK_WIRE = 89e-15
CORE_LATE_WIRE = 42e-15

# decks a parameter set can hold, longest first
PARTS = ("clocks", "threshold_dac", "trim_dac",
         *[f"front_{name}_{boost}" for name in ("long", "short") for boost in range(BOOSTS)], "decision")

# assumptions of the budgets and the lane
NOISE_MV = 1.0
JITTER_PS = 2.0
TARGET_RATE = 1e-12


class ParameterError(ValueError):
    pass


# decks

def includes(setup, extra=()):
    return spice.design_includes(setup["header"], setup["netlists"], extra)


def bias_lines():
    return [
        f"ibias 0 ibias {BIAS_CURRENT:g}",
        f"rbias ibias 0 {BIAS_SHUNT:g}",
        "xbias ibias nbias_ctle nbias_dac vdd 0 bias",
        "cwnctle nbias_ctle 0 40f",
        "cwndac nbias_dac 0 40f",
    ]


def bits_of(name, code, width):
    return {f"{name}{bit}": (code >> bit) & 1 for bit in range(width)}


def pad_deck(setup):
    lines = [
        "Enatrim link, pad capacitance",
        *includes(setup),
        "vdd vdd 0 {vdd}",
        "vpre pre 0 0",
        "xterm padp padn vcm pre vdd 0 rx_term",
        "vesd pad 0 dc 0.8 ac 1",
        "xesd pad vdd 0 rx_esd",
        ".control",
        "op",
        "let common = v(vcm)",
        "print common",
        "alter vesd dc = common",
        "ac lin 1 625meg 625meg",
        "let esd = -imag(i(vesd)) / (2 * pi * 625e6)",
        "print esd",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def fit_bits():
    return prbs.prbs7(FIT_BITS, 0x7F)


def front_window(name):
    """Start (s after the bit's start at the transmitter) and length of the fitted pulse."""
    start = UI * (math.floor(channel.LINES[name].delay / UI) - PULSE_BEFORE)
    return start, PULSE_SPAN[name] * UI


def front_deck(setup, name, boost, pad_bench):
    start, _ = front_window(name)
    stop = TX_DELAY + (FIT_BITS + 1) * UI + start
    channel_file = setup["channels"] / f"channel_{name}.sp"
    controls = {"pre": 0, **bits_of("boost", boost, 2)}
    lines = [
        f"Enatrim link, front end pulse, {name} channel, boost {boost}",
        *includes(setup, [channel_file]),
        "vdd vdd 0 {vdd}",
        prbs.transmitter(fit_bits(), delay=TX_DELAY),
        "rtxp txsp txp 50",
        "rtxn txsn txn 50",
        f"xchannel txp txn padp padn 0 channel_{name}",
        "xesdp padp vdd 0 rx_esd",
        "xesdn padn vdd 0 rx_esd",
        f"cpadp padp 0 {pad_bench:.6g}",
        f"cpadn padn 0 {pad_bench:.6g}",
        "cwpadp padp 0 15f",
        "cwpadn padn 0 15f",
        "xterm padp padn vcm pre vdd 0 rx_term",
        *bias_lines(),
        "xctle padp padn datap datan boost0 boost1 nbias_ctle vdd 0 ctle",
        "cwdatap datap 0 46f",
        "cwdatan datan 0 46f",
        *spice.control_sources(controls, CONTROL_RESISTANCE),

        # input pairs of the four slicers, whose tails are off in precharge
        "xgatep vdd datap tailp 0 sg13_lv_nmos w=6u l=0.2u ng=2 m=4",
        "xgaten vdd datan tailn 0 sg13_lv_nmos w=6u l=0.2u ng=2 m=4",
        "rtailp tailp 0 1meg",
        "rtailn tailn 0 1meg",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 5p {stop:.6g} 0 20p",
        "let data = v(datap) - v(datan)",
        "wrdata front.txt data",
        "rusage time",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# slicer copies, each with its own source pair at the ctle's common mode and output resistance

RZ_LOAD = [
    ".subckt rzload in vdd vss",
    "xmuxn muxn in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1",
    "xmuxp muxp in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1",
    "xpdn pdck in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1",
    "xpdp pdck in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1",
    "cwire in vss 5f",
    ".ends",
]


def signed_pins(code, width):
    names = [("vdd" if (abs(code) >> bit) & 1 else "0") for bit in range(width)]
    return names + ["vdd" if code < 0 else "0"]


def walking_pins(index, width):
    """Code pins of a copy's walking DAC, each from a source that the deck alters, and those sources."""
    pins = [f"code_{index}_{bit}" for bit in range(width)] + [f"code_{index}_sign"]
    return pins, [f"v{pin} {pin} 0 dc 0" for pin in pins]


def slicer_copy(index, threshold_code=0, trim_code=0, walking=None):
    """One slicer copy; walking names the DAC ("threshold_dac" or "trim_dac") whose code pins
    the deck sets, the other DAC staying at its code."""
    k = f"_{index}"
    threshold_pins, trim_pins, sources = signed_pins(threshold_code, 5), signed_pins(trim_code, 6), []
    if walking == "threshold_dac":
        threshold_pins, sources = walking_pins(index, 5)
    elif walking == "trim_dac":
        trim_pins, sources = walking_pins(index, 6)
    return [*sources,
        f"vsp{k} sp{k} 0 dc 0.9",
        f"vsn{k} sn{k} 0 dc 0.9",
        f"rsp{k} sp{k} inp{k} 350",
        f"rsn{k} sn{k} inn{k} 350",
        f"cwp{k} inp{k} 0 8f",
        f"cwn{k} inn{k} 0 8f",
        f"rclk{k} clksrc clk{k} {SLICER_CLOCK_RESISTANCE:g}",
        f"xslicer{k} inp{k} inn{k} clk{k} op{k} on{k} thp{k} thn{k} trp{k} trn{k} vdd 0 slicer",
        spice.continued([f"xthdac{k}", *threshold_pins, f"clk{k}", "nbias_dac",
                         f"thn{k}", f"thp{k}", "vdd", "0", "thdac"]),
        spice.continued([f"xtrim{k}", *trim_pins, f"clk{k}", "nbias_dac",
                         f"trp{k}", f"trn{k}", "vdd", "0", "trimdac"]),
        f"xloadp{k} op{k} vdd 0 rzload",
        f"xloadn{k} on{k} vdd 0 rzload",
    ]


NODESET = re.compile(r"^\.ic\s+v\((\S+)\)\s*=\s*(\S+)\s*$", re.IGNORECASE)


def operating_point_deck(deck):
    """The deck's circuit with a control section that saves its operating point to nodes.ic."""
    circuit = deck[:deck.index("\n.control\n")]
    return circuit + "\n.control\nop\nwrnodev nodes.ic\n.endc\n.end\n"


def nodesets(path):
    """.nodeset lines from the node voltages that wrnodev saved; raise on a missing or garbled file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RuntimeError(f"no saved operating point {path}")
    lines = []
    for raw in path.read_text().splitlines():
        if not raw.strip() or raw.startswith("*"):
            continue
        match = NODESET.match(raw.strip())
        if not match:
            raise RuntimeError(f"unreadable line {raw!r} in {path}")
        value = float(match.group(2))
        if not math.isfinite(value):
            raise RuntimeError(f"node {match.group(1)} has no finite voltage in {path}")
        lines.append(f".nodeset v({match.group(1)})={value:.6g}")
    if not lines:
        raise RuntimeError(f"no node voltages in {path}")
    return lines


class GuidedDeck:
    """A deck whose every operating point starts from node guesses.

    ngspice recomputes the operating point at the start of each transient, which took about
    half the cost of a bisection step from scratch. The guesses are the operating point of the same circuit,
    solved once in a deck of its own, and the solution each transient finds is unchanged.
    """

    def __init__(self, deck):
        self.deck = deck

    def __call__(self, folder):
        folder = pathlib.Path(folder)
        _, seconds = spice.execute(operating_point_deck(self.deck), folder / "operating_point")
        guesses = nodesets(folder / "operating_point" / "nodes.ic")
        start = self.deck.index("\n.control\n")
        return self.deck[:start] + "\n" + "\n".join(guesses) + self.deck[start:], seconds


def slicer_bench(setup, title, copies, walking=None):
    """Common part of the slicer decks: the ctle that sets common mode and source resistance."""
    period = PERIOD * 1e9
    high = (UI - SLICER_CLOCK_EDGE) * 1e9
    edge = SLICER_CLOCK_EDGE * 1e9
    first = SLICER_FIRST_EDGE * 1e9
    lines = [
        title,
        *includes(setup),
        "vdd vdd 0 {vdd}",
        *bias_lines(),
        "vpre pre 0 0",
        "xterm padp padn vcm_pad pre vdd 0 rx_term",
        "xctle padp padn ctlep ctlen 0 0 nbias_ctle vdd 0 ctle",
        "cctlep ctlep 0 46f",
        "cctlen ctlen 0 46f",
        "iprobe 0 ctlep dc 0 ac 1",
        f"vclk clksrc 0 pulse(0 {{vdd}} {first}n {edge}n {edge}n {high}n {period}n)",
        *RZ_LOAD,
    ]
    for index, (threshold_code, trim_code) in enumerate(copies):
        lines += slicer_copy(index, threshold_code, trim_code, walking)
    lines += [
        ".control",
        "let cm = 0",
        "let rout = 0",
        "let half = 0",
        "let vp = 0",
        "let vn = 0",
    ]
    return lines


def common_mode_steps(count):
    lines = [
        "op",
        "let cm = (v(ctlep) + v(ctlen)) / 2",
        "let half = v(vdd) / 2",
        "ac lin 1 1meg 1meg",
        "let rout = real(v(ctlep))",
        "print cm rout half",
    ]
    for index in range(count):
        lines += [f"alter @rsp_{index}[resistance] = $&rout", f"alter @rsn_{index}[resistance] = $&rout"]
    return lines


def drive(index, value):
    """Control lines that set copy index to the differential input held in vector value."""
    return [
        f"let vp = cm + {value} / 2",
        f"let vn = cm - {value} / 2",
        f"alter @vsp_{index}[dc] = $&vp",
        f"alter @vsn_{index}[dc] = $&vn",
    ]


def evaluation():
    """The evaluation that decides (ns): the first, from the precharged operating point."""
    return SLICER_FIRST_EDGE * 1e9, (SLICER_FIRST_EDGE + UI) * 1e9


def bisection(count, steps, bracket):
    """Control lines that bisect every copy's input threshold in the same transients.

    Returns the declarations, which must come before the first analysis so that the vectors
    live in the constant plot, and the loop.
    """
    edge, stop = evaluation()
    declarations = [
        f"let low = 0 * vector({max(count, 2)})",
        f"let high = 0 * vector({max(count, 2)})",
        "let both = 0",
        "let step = 0",
        *[f"let m{index} = 0" for index in range(count)],
        *[f"let threshold{index} = 0" for index in range(count)],
    ]
    lines = [
        f"let low = 0 * vector({max(count, 2)}) - {bracket}",
        f"let high = 0 * vector({max(count, 2)}) + {bracket}",
        *bisection_loop(count, steps),
        *[f"let threshold{index} = 500 * (low[{index}] + high[{index}])" for index in range(count)],
    ]
    return declarations, lines


def bisection_loop(count, steps):
    """The steps of a bisection from the brackets in vectors low and high."""
    edge, stop = evaluation()
    lines = ["let step = 0", f"while step lt {steps}"]
    for index in range(count):
        lines += [f"  let m{index} = (low[{index}] + high[{index}]) / 2", *drive(index, f"m{index}")]
    lines += [f"  tran {BISECTION_STEP} {stop:.4g}n"]
    for index in range(count):
        lines += [
            f"  meas tran p{index} max v(op_{index}) from={edge:.4g}n to={stop:.4g}n",
            f"  meas tran n{index} max v(on_{index}) from={edge:.4g}n to={stop:.4g}n",
            f"  if p{index} gt half & n{index} gt half",
            "    let both = both + 1",
            "  end",
            f"  if p{index} gt n{index}",
            f"    let high[{index}] = m{index}",
            "  else",
            f"    let low[{index}] = m{index}",
            "  end",
        ]
    lines += ["  let step = step + 1", "end"]
    return lines


def transfer_deck(setup, part):
    """Two slicer copies that walk one DAC's codes upward, copy 0 the positive codes and copy 1
    the negative ones. Each code is bisected in a bracket centred on the line from the copy's
    code 0 through the code below it.
    """
    width, codes = TRANSFER_WALKS[part]
    lines = slicer_bench(setup, "Enatrim link, threshold and trim dac transfer", [(0, 0), (0, 0)], walking=part)
    declarations, _ = bisection(2, TRANSFER_STEPS, TRANSFER_BRACKET)
    steps, bracket = TRANSFER_STEPS, TRANSFER_BRACKET
    names = [f"{index}_{code}" for index in range(2) for code in codes]
    lines += declarations + ["let supply = 0", "let centre = 0"]
    lines += [f"let {kind}{name} = 0" for kind in ("threshold", "centre") for name in names]
    lines += common_mode_steps(2) + ["let supply = 2 * half"]
    for stage, code in enumerate(codes):
        if code == codes[-1]:
            steps, bracket = TOP_STEPS, TOP_BRACKET
        for index, sign in enumerate((1, -1)):
            levels = [(code >> bit) & 1 for bit in range(width)] + [int(sign < 0 and code > 0)]
            pins = [f"code_{index}_{bit}" for bit in range(width)] + [f"code_{index}_sign"]
            lines += [f"alter @v{pin}[dc] = {'$&supply' if level else '0'}" for pin, level in zip(pins, levels)]
            zero = f"threshold{index}_0"
            if stage == 0:
                lines.append("let centre = 0")
            elif stage == 1:
                lines.append(f"let centre = {zero} / 1000")
            else:
                below = f"threshold{index}_{codes[stage - 1]}"
                lines.append(f"let centre = ({zero} + ({below} - {zero}) * {code / codes[stage - 1]:.6g}) / 1000")
            lines += [f"let low[{index}] = centre - {bracket}", f"let high[{index}] = centre + {bracket}",
                      f"let centre{index}_{code} = 1000 * centre"]
        lines += bisection_loop(2, steps)
        lines += [f"let threshold{index}_{code} = 500 * (low[{index}] + high[{index}])" for index in range(2)]
    lines += [f"print threshold{name} centre{name}" for name in names]
    lines += ["print both", "rusage time", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def decision_deck(setup):
    """Offset at codes zero, then decision time at each overdrive and polarity."""
    _, stop = evaluation()
    lines = slicer_bench(setup, "Enatrim link, slicer offset and decision time", [(0, 0)])
    declarations, loop = bisection(1, OFFSET_STEPS, OFFSET_BRACKET)
    lines += declarations
    lines += ["let value = 0", "set wr_singlescale", "set wr_vecnames"]
    lines += common_mode_steps(1) + loop
    for case, overdrive in enumerate(OVERDRIVES_MV):
        for sign in (1, -1):
            name = f"{'positive' if sign > 0 else 'negative'}{case}"
            lines += [
                f"let value = threshold0 / 1000 + {sign * overdrive * 1e-3:.6g}",
                *drive(0, "value"),
                f"tran {BISECTION_STEP} {stop:.4g}n",
                "let clock = v(clk_0)",
                "let outp = v(op_0)",
                "let outn = v(on_0)",
                f"wrdata {name}.txt clock outp outn",
            ]
    lines += ["print threshold0", "print both", "rusage time", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# clocks: the cal path's slicer clock against the data path's for every qsel and cph, clk_late
# after clk_s for every late code

def pwl_control(name, changes, edge=20e-12):
    points, level = ["0 0"], 0
    for at, wanted in changes:
        if wanted != level:
            points += [f"{at:.6e} {'{vdd}' if level else '0'}", f"{at + edge:.6e} {'{vdd}' if wanted else '0'}"]
            level = wanted
    return [spice.continued([f"vs_{name}", f"s_{name}", "0", "pwl(", *points, ")"]),
            f"rc_{name} s_{name} {name} {CONTROL_RESISTANCE:g}"]


def clock_schedule():
    """(qsel, cph, late) per window.

    Every cph code is measured at qsel 0, from the top down, because the logic scans them all.
    qsel swaps the interpolator's two outputs after it, so qsel 1 is measured every QSEL_CHECK
    codes and at code 63, each time right after the same code at qsel 0. The code steps by one
    from window to window, because a jump across the range disturbs the interpolator's coupling
    for about two windows. A carry through three bits gets one more window and a longer carry
    two more, since at the slow corner such a carry disturbs the coupling for several periods,
    and only the last window of a code counts. Code 63 holds for four windows first, while the
    receiver settles. Late codes hold the fine bits below the coarse ones, and the fine bits are
    taken alone at coarse code 0 and together at coarse code 4, where the late code sits on the
    long channel.
    """
    late = [120, 64, 32, 16, 8, 0, 1, 2, 4, 39, 40, 80, 120]
    top = CPH_CODES - 1
    cal = [(0, top)] * 3
    for code in reversed(range(CPH_CODES)):
        flipped = ((code + 1) ^ code).bit_length() if code < top else 0
        cal += [(0, code)] * (1 + (flipped >= 3) + (flipped >= 4))
        if code % QSEL_CHECK == 0 or code == top:
            cal += [(1, code)]
    late += [40] * (len(cal) - len(late))
    return [(qsel, code, late_code) for (qsel, code), late_code in zip(cal, late)]


def clock_pair(first=0.2e-9):
    """ckp and ckn from half supply, first edge a half edge, so the receiver's coupling starts settled.

    After the first edge the pair is the square clock of CLOCK_EDGE edges with rising ckp
    crossings at first + CLOCK_EDGE / 2 + k PERIOD.
    """
    times = [0.0, first + CLOCK_EDGE / 2, first + CLOCK_EDGE, first + UI, first + UI + CLOCK_EDGE,
             first + PERIOD, first + PERIOD + CLOCK_EDGE]
    sources = []
    for name, high in (("vckp cksp", True), ("vckn cksn", False)):
        levels = ["{vdd/2}", "{vdd/2}"] + ["{vdd}" if level else "0" for level in
                                           (high, high, not high, not high, high)]
        points = " ".join(f"{at:.6g} {level}" for at, level in zip(times, levels))
        sources.append(f"{name} 0 pwl({points}) r={first + CLOCK_EDGE:.6g}")
    return sources


def subckt_lines(paths, name):
    """The logical lines of the first definition of a subcircuit in the files, .subckt to .ends."""
    for path in paths:
        lines, inside = [], False
        for raw in pathlib.Path(path).read_text().splitlines():
            line = raw.strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
                continue
            words = line.split()
            if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
                inside = True
            if inside:
                lines.append(line)
                if words[0].lower() == ".ends":
                    return lines
    raise RuntimeError(f"no subcircuit {name} in {', '.join(map(str, paths))}")


def pd_clock_load(paths):
    """The pd's clk_late input alone: its clock inverter and every transistor that clk_late or
    the inverter's output gates, as subcircuit pd_clock_load (clk_late vdd vss).

    Every other drain and source is tied to the device's bulk, where the clock deck's pd rests
    (op, on, track and sel low, cal high). Four whole pds as clk_late's load held 428 of the
    clock deck's 610 transistors.
    """
    lines = subckt_lines(paths, "pd")
    pins = lines[0].split()[2:]
    clock, vdd, vss = pins[2], pins[-2], pins[-1]
    devices = []
    for line in lines[1:-1]:
        words = line.split()
        if words[0][0].lower() != "x" or len(words) < 6 or "mos" not in words[5]:
            raise RuntimeError(f"pd line {line!r} is not a transistor, so its clock load is unknown")
        devices.append(words)

    # the clock inverter's output: the drain of a pmos and an nmos on clk_late, each from a rail
    driven = {kind: {words[1] for words in devices if words[2] == clock and kind in words[5] and words[3] in (vdd, vss)}
              for kind in ("pmos", "nmos")}
    gates = {clock} | (driven["pmos"] & driven["nmos"])
    body = [".subckt pd_clock_load clk_late vdd vss"]
    for words in devices:
        if words[2] not in gates:
            continue
        bulk = words[4]
        nets = [net if net in gates | {vdd, vss} else bulk for net in (words[1], words[3])]
        rename = {clock: "clk_late", vdd: "vdd", vss: "vss"}
        body.append(" ".join([words[0], rename.get(nets[0], nets[0]), rename.get(words[2], words[2]),
                              rename.get(nets[1], nets[1]), rename.get(bulk, bulk), *words[5:]]))
    body.append(".ends")
    if len(body) < 4:
        raise RuntimeError("the pd has no transistor on clk_late")
    return body


def clock_deck(setup, pd_load="gates"):
    """The clock deck with the pd's clock input (pd_load "gates") or four whole pds ("pd") on clk_late."""
    schedule = clock_schedule()
    start = CLOCK_SETTLE

    # clk_late at the top late code follows the last window's clk_s by up to 0.7 ns at slow
    stop = start + len(schedule) * WINDOW_PERIODS * PERIOD + PERIOD
    changes = {name: [] for name in ["qsel"] + [f"cph{bit}" for bit in range(CPH_BITS)]
               + [f"late{bit}" for bit in range(LATE_BITS)]}
    for window, (qsel, code, late) in enumerate(schedule):
        at = start + window * WINDOW_PERIODS * PERIOD + CODE_CHANGE
        changes["qsel"].append((at, qsel))
        for bit in range(CPH_BITS):
            changes[f"cph{bit}"].append((at, (code >> bit) & 1))
        for bit in range(LATE_BITS):
            changes[f"late{bit}"].append((at, (late >> bit) & 1))
    lines = [
        "Enatrim link, clock delays",
        *includes(setup),
        "vdd vdd 0 {vdd}",
        *clock_pair(),
        "rckp cksp ckp 50",
        "rckn cksn ckn 50",
        "cwckp ckp 0 16f",
        "cwckn ckn 0 16f",
        "xesdckp ckp vdd 0 rx_esd",
        "xesdckn ckn vdd 0 rx_esd",
        *spice.control_sources({"cal": 0, "cal_odd": 1}, CONTROL_RESISTANCE),
        "xclkbuf ckp ckn qsel cph0 cph1 cph2 cph3 cph4 cph5 clk_i clk_ib clk_cal vdd 0 clkbuf",
        "cwclki clk_i 0 50f",
        "cwclkib clk_ib 0 50f",
        "cwclkcal clk_cal 0 30f",
        "xmux_even clk_i clk_cal cal late0 late1 late2 late3 late4 late5 late6 s_even late_even vdd 0 clkmux",
        "xmux_odd clk_ib clk_cal cal_odd late0 late1 late2 late3 late4 late5 late6 s_odd late_odd vdd 0 clkmux",
    ]
    for name, steps in changes.items():
        lines += pwl_control(name, steps)

    # deserialiser and divider clock inputs as inverters of the same gate width
    for net, flops in (("clk_i", 4), ("clk_ib", 8)):
        lines += [
            f"xffn_{net} ff_{net} {net} 0 0 sg13_lv_nmos w={0.75 * flops:g}u l=0.13u ng=1 m=1",
            f"xffp_{net} ff_{net} {net} vdd vdd sg13_lv_pmos w={1.05 * flops:g}u l=0.13u ng=1 m=1",
            f"cff_{net} ff_{net} 0 5f",
        ]

    # two slicers and four dacs on each clk_s, two pds on each clk_late, with the drawn
    # core's wires (python3 -m enatrim.wireload on its extraction)
    for phase in ("even", "odd"):
        lines += [
            f"xtail_{phase} 0 s_{phase} 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 m=2",
            f"xpre_{phase} vdd s_{phase} vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=8",
            f"xdac_{phase} 0 s_{phase} 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=8",
            f"cws_{phase} s_{phase} 0 {CORE_CLOCK_WIRE:g}",
            f"cwl_{phase} late_{phase} 0 {CORE_LATE_WIRE:g}",
        ]
        for pd in ("a", "b"):
            if pd_load == "pd":
                lines.append(f"xpd{pd}_{phase} 0 0 late_{phase} vdd 0 0 0 up{pd}_{phase} dn{pd}_{phase} "
                             f"lu{pd}_{phase} ld{pd}_{phase} vdd 0 pd")
            else:
                lines.append(f"xpd{pd}_{phase} late_{phase} vdd 0 pd_clock_load")
    if pd_load != "pd":
        lines += pd_clock_load([*setup["netlists"], spice.ROOT / "build" / "netlist" / "pd.spice"])
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {CLOCK_STEP} {stop:.6g} {start - 2 * PERIOD:.6g} {CLOCK_MAXIMUM_STEP}",
        "let clock_p = v(ckp)",
        "let clock_i = v(clk_i)",
        "let clock_cal = v(s_odd)",
        "let clock_s = v(s_even)",
        "let clock_late = v(late_even)",
        "let vdd_level = v(vdd)",
        "wrdata clocks.txt clock_p clock_i clock_cal clock_s clock_late vdd_level",
        "rusage time",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def clock_figures(record):
    """The odd clk_s on clk_cal after the even clk_s before it, and clk_late after clk_s, per window's codes.

    The odd clkmux holds cal high, so its clk_s carries clk_cal through the cal path, and the
    delay is the shift of the slicers' instant from the data clock to the calibration clock.
    """
    time = record["time"]
    level = 0.5 * float(np.mean(record["vdd_level"]))
    edges = {name: measure.crossings(time, record[name], level, "rise")
             for name in ("clock_p", "clock_i", "clock_cal", "clock_s", "clock_late")}
    cal = {0: {}, 1: {}}
    late = {}
    for window, (qsel, code, late_code) in enumerate(clock_schedule()):
        end = CLOCK_SETTLE + (window + 1) * WINDOW_PERIODS * PERIOD
        inside = edges["clock_cal"][(edges["clock_cal"] >= end - PERIOD) & (edges["clock_cal"] < end)]
        if inside.size != 1:
            raise RuntimeError(f"clk_cal has {inside.size} edges in the last period at qsel {qsel} cph {code}")
        before = edges["clock_s"][edges["clock_s"] <= inside[0]]
        if before.size == 0:
            raise RuntimeError("clk_cal edge before the first clk_s edge")
        cal[qsel][code] = (inside[0] - before[-1]) * 1e12
        slicer = edges["clock_s"][(edges["clock_s"] >= end - PERIOD) & (edges["clock_s"] < end)]
        if slicer.size != 1:
            raise RuntimeError(f"clk_s has {slicer.size} edges in the last period of a window")
        after = edges["clock_late"][edges["clock_late"] > slicer[0]]
        if after.size == 0 or after[0] - slicer[0] > PERIOD:
            raise RuntimeError(f"clk_late has no edge within a period of clk_s at late code {late_code}")
        late.setdefault(late_code, []).append((after[0] - slicer[0]) * 1e12)
    path = []
    for edge in edges["clock_s"][edges["clock_s"] > CLOCK_SETTLE]:
        before = edges["clock_p"][edges["clock_p"] <= edge]
        path.append(edge - before[-1])
    if not path:
        raise RuntimeError("clk_s never rose after the settling time")
    return ({"codes": [sorted(cal[qsel]) for qsel in (0, 1)],
             "delay_ps": [[cal[qsel][code] for code in sorted(cal[qsel])] for qsel in (0, 1)]},
            {"codes": sorted(late), "delay_ps": [float(np.mean(late[code])) for code in sorted(late)]},
            float(np.median(path)) * 1e12)


# pulse fit

def symbols(bits):
    return 2 * np.asarray(bits, dtype=float) - 1


def fit_pulse(time, data, bits, start, span, step=PULSE_STEP, delay=TX_DELAY):
    """Least-squares pulse response of a record driven by bits from rest.

    Bit m starts at delay + m UI and is a symbol of +-1 (zero before the first bit). At every
    phase of a step grid the samples one UI apart are fitted with span cursors and a constant.
    Returns the pulse on the grid from start (s after a bit's start), the constant (V) and the
    rms residual (V).
    """
    time, data = measure._record(time, data)
    symbol = symbols(measure._bits(bits, "fit bits"))
    count = symbol.size
    phases = int(round(UI / step))
    if abs(phases * step - UI) > 1e-15 or count < span + 32:
        raise ValueError("pulse fit needs a step that divides the UI and 32 more bits than cursors")
    rows = np.arange(count)
    history = rows[:, None] - np.arange(span)[None, :]
    design = np.where(history >= 0, symbol[np.clip(history, 0, None)], 0.0)
    design = np.hstack([design, np.ones((count, 1))])
    pulse = np.zeros(span * phases)
    constant, squares = [], []
    for phase in range(phases):
        at = delay + start + phase * step + rows * UI
        samples = measure.sample(time, data, at)
        solution, *_ = np.linalg.lstsq(design, samples, rcond=None)
        pulse[phase::phases] = solution[:span]
        constant.append(solution[span])
        squares.append(np.mean((design @ solution - samples) ** 2))
    return pulse, float(np.mean(constant)), float(np.sqrt(np.mean(squares)))


def additive_table(codes, delays, bits, period=None):
    """Delay at every code from a least-squares fit of a base and bit weights.

    Measured codes keep their measured delays. Returns the table and the largest error of the
    fit at a measured code. With a period the measured delays are taken as known modulo it, as
    a periodic clock sees them, and unwrapped against the single-bit codes before the fit.
    """
    measured = dict(zip(codes, delays))
    missing = [1 << bit for bit in range(bits) if 1 << bit not in measured]
    if 0 not in measured or missing:
        raise ValueError(f"codes 0 and {missing} are needed for an additive table")
    if period:
        base = measured[0]
        single = {1 << bit: base + (measured[1 << bit] - base) % period for bit in range(bits)}
        for code, delay in measured.items():
            if code and code not in single:
                guess = base + sum(single[1 << bit] - base for bit in range(bits) if (code >> bit) & 1)
                measured[code] = guess + (delay - guess + period / 2) % period - period / 2
            elif code:
                measured[code] = single[code]
    order = sorted(measured)
    design = np.array([[1.0] + [(code >> bit) & 1 for bit in range(bits)] for code in order])
    values = np.array([measured[code] for code in order])
    solution, *_ = np.linalg.lstsq(design, values, rcond=None)
    every = np.array([[1.0] + [(code >> bit) & 1 for bit in range(bits)] for code in range(2 ** bits)])
    table = every @ solution
    error = float(np.max(np.abs(design @ solution - values)))
    table[order] = values
    return table, error


def measured_table(codes, delays, size, period):
    """Delay at every code from a measurement of every code, unwrapped from code 0 upwards.

    Each step is taken as the one of least magnitude modulo the period. Returns the table and
    zero, since no code is fitted.
    """
    measured = dict(zip(codes, delays))
    missing = [code for code in range(size) if code not in measured]
    if missing:
        raise ValueError(f"codes {missing} are not measured")
    table = np.zeros(size)
    table[0] = measured[0]
    for code in range(1, size):
        step = (measured[code] - measured[code - 1] + period / 2) % period - period / 2
        table[code] = table[code - 1] + step
    return table, 0.0


def shifted_table(table, codes, delays, period):
    """The same line behind another source, moved to its measured codes.

    The shift from the table is taken at every measured code, each modulo the period near the
    shift at code 0, and interpolated linearly in the code between them. Codes 0 and the top
    code are needed. Returns the table and the largest change of the shift from code 0.
    """
    measured = dict(zip(codes, delays))
    top = len(table) - 1
    if 0 not in measured or top not in measured:
        raise ValueError(f"codes 0 and {top} are needed to place the table")
    table = np.asarray(table, dtype=float)
    base = measured[0] - table[0]
    points = sorted(measured)
    shifts = [base + (measured[code] - table[code] - base + period / 2) % period - period / 2 for code in points]
    moved = table + np.interp(np.arange(top + 1), points, shifts)
    return moved, float(np.max(np.abs(np.asarray(shifts) - base)))


# parameters from the decks

def header_path(header, rundir):
    if isinstance(header, str) and "\n" in header:
        path = rundir / "header.spice"
        path.write_text(header)
        return path
    path = pathlib.Path(header)
    if not path.is_file():
        raise RuntimeError(f"missing header {path}")
    return path.absolute()


TRANSFER_WALKS = {"threshold_dac": (5, (0, *THRESHOLD_CODES)), "trim_dac": (6, (0, *TRIM_CODES))}


def front_part(name, boost):
    return f"front_{name}_{boost}"


def decks_of(parts):
    """The parts in the order their decks start, longest first; raise on an unknown part."""
    unknown = sorted(set(parts) - set(PARTS))
    if unknown or not parts:
        raise ValueError(f"unknown parts {unknown}" if unknown else "no parts given")
    return [part for part in PARTS if part in parts]


def transfer_figures(log, part):
    """(signed code, shift in mV from the same copy's code 0) of every code but 0 that the deck walked."""
    _, codes = TRANSFER_WALKS[part]
    names = [f"{kind}{index}_{code}" for kind in ("threshold", "centre") for index in range(2) for code in codes]
    found = spice.numbers(log, names + ["both"])
    if found["both"] > 0:
        raise RuntimeError("a slicer fired both outputs in the dac transfer")
    for index in range(2):
        for code in codes:
            steps, bracket = (TOP_STEPS, TOP_BRACKET) if code == codes[-1] else (TRANSFER_STEPS, TRANSFER_BRACKET)
            edge = bracket * 1e3 * (1 - 2.0 ** (1 - steps))
            if abs(found[f"threshold{index}_{code}"] - found[f"centre{index}_{code}"]) >= edge:
                raise RuntimeError(f"the {part} transfer at code {code * (1 - 2 * index)} reached the end of its bracket")
    return [(sign * code, found[f"threshold{index}_{code}"] - found[f"threshold{index}_0"])
            for index, sign in enumerate((1, -1)) for code in codes[1:]]


def decision_ps(record, sign, half):
    """Clock at half supply to the firing output at half supply (ps), both interpolated, in the
    evaluation's window; infinite where the wrong output reached half supply or the right one never did."""
    edge, stop = evaluation()
    start, stop = (edge - 0.05) * 1e-9, stop * 1e-9
    time = record["time"]
    own, other = (record["outp"], record["outn"]) if sign > 0 else (record["outn"], record["outp"])
    inside = (time > start) & (time < stop)
    if not np.any(inside):
        raise RuntimeError("the decision record does not cover the evaluation")
    clock = measure.crossings(time, record["clock"], half, "rise")
    clock = clock[(clock > start) & (clock < stop)]
    if clock.size == 0:
        raise RuntimeError("the slicer clock did not rise in the evaluation")
    fired = measure.crossings(time, own, half, "rise")
    fired = fired[(fired > start) & (fired < stop)]
    if fired.size == 0 or np.max(other[inside]) > half:
        return math.inf
    return float(fired[0] - clock[0]) * 1e12


def decision_figures(log, folder):
    found = spice.numbers(log, ["threshold0", "half", "both", "cm", "rout"])
    if found["both"] > 0:
        raise RuntimeError("the slicer fired both outputs in the offset search")
    decision = []
    for case in range(len(OVERDRIVES_MV)):
        worst = 0.0
        for sign, polarity in ((1, "positive"), (-1, "negative")):
            path = pathlib.Path(folder) / f"{polarity}{case}.txt"
            try:
                record = measure.read_wrdata(path, ["clock", "outp", "outn"])
            except ValueError as error:
                raise RuntimeError(f"no decision record {path}: {error}") from error
            worst = max(worst, decision_ps(record, sign, found["half"]))
        decision.append(worst)
    return {"offset_mv": found["threshold0"], "decision_ps": decision,
            "common_mode_v": found["cm"], "source_ohm": found["rout"]}


def sensitivity_mv(overdrive_mv, decision_ps, window_ps=UI_PS):
    """Smallest overdrive decided within the window, on the log-linear decision-time curve."""
    overdrive = np.log(np.asarray(overdrive_mv, dtype=float))
    decision = np.asarray(decision_ps, dtype=float)
    if not np.all(np.isfinite(decision[1:])):
        raise ValueError("the slicer did not decide above the smallest overdrive")
    if np.all(decision < window_ps) and np.isfinite(decision[0]):
        slope = (decision[1] - decision[0]) / (overdrive[1] - overdrive[0])
        if slope >= 0:
            raise ValueError("decision time does not fall with overdrive")
        return float(np.exp(overdrive[0] + (window_ps - decision[0]) / slope))
    late = np.flatnonzero(~(decision < window_ps))
    index = int(late[-1])
    if index + 1 >= decision.size:
        raise ValueError("no overdrive is decided within the window")
    if not np.isfinite(decision[index]):
        return float(np.exp(overdrive[index + 1]))
    share = (window_ps - decision[index + 1]) / (decision[index] - decision[index + 1])
    return float(np.exp(overdrive[index + 1] + share * (overdrive[index] - overdrive[index + 1])))


def run_decks(jobs, workers):
    """Run (name, deck, folder) jobs, workers of them side by side; returns logs, wall and CPU seconds by name.

    A deck may be a callable that prepares the text in its folder and returns it with the CPU
    seconds it spent.
    """
    logs, walls, cpu = {}, {}, {}

    def one(job):
        name, deck, folder = job
        began = clock.monotonic()
        before = 0.0
        if callable(deck):
            deck, before = deck(folder)
        logs[name], seconds = spice.execute(deck, folder)
        cpu[name] = before + seconds
        walls[name] = clock.monotonic() - began

    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        for future in [pool.submit(one, job) for job in jobs]:
            future.result()
    return logs, walls, cpu


def side_by_side():
    """Processes a bench may run at once: 1 unless ENATRIM_LINK_WORKERS asks for more on a hand run.

    The sign-off command runs benches side by side already, so each of them runs one
    simulation at a time there.
    """
    text = os.environ.get("ENATRIM_LINK_WORKERS", "1")
    if not text.strip().isdigit() or int(text) < 1:
        raise ValueError(f"ENATRIM_LINK_WORKERS must be a whole number from 1 up, not {text!r}")
    return int(text)


def analysis_seconds(log):
    match = re.search(r"Total analysis time \(seconds\) = (\S+)", log)
    return float(match.group(1)) if match else None


def measure_parameters(header, netlists, rundir, workers=None, corner=None, parts=PARTS):
    """Block simulations at one corner, as a dict that save_parameters writes as JSON.

    parts names the decks to run (PARTS, all by default). A set with fewer parts leaves the
    figures of the others out, and the model raises where it would need them.
    """
    parts = decks_of(parts)
    rundir = pathlib.Path(rundir).absolute()
    rundir.mkdir(parents=True, exist_ok=True)
    workers = workers or side_by_side()
    channels = spice.ROOT / "build" / "channel"
    for name in CHANNELS:
        if not (channels / f"channel_{name}.sp").is_file():
            raise RuntimeError(f"missing channel_{name}.sp in {channels}, run make channels")
    setup = {"header": header_path(header, rundir), "netlists": [pathlib.Path(path) for path in netlists],
             "channels": channels}
    if not setup["netlists"]:
        raise RuntimeError("no netlists given")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    began = clock.monotonic()

    pad_bench, pad_cpu = None, {}
    if any(part.startswith("front_") for part in parts):
        log, pad_cpu["pad"] = spice.execute(pad_deck(setup), rundir / "pad")
        pad = spice.numbers(log, ["esd", "common"])
        pad_bench = PAD_CAPACITANCE - pad["esd"]
        if not 0 < pad_bench < PAD_CAPACITANCE:
            raise RuntimeError(f"rx_esd capacitance {pad['esd']:.3g} F leaves no bench capacitor")

    jobs = []
    for part in parts:
        if part == "clocks":
            deck = clock_deck(setup)
        elif part in TRANSFER_WALKS:
            deck = GuidedDeck(transfer_deck(setup, part))
        elif part == "decision":
            deck = GuidedDeck(decision_deck(setup))
        else:
            _, name, boost = part.split("_")
            deck = front_deck(setup, name, int(boost), pad_bench)
        jobs.append((part, deck, rundir / part))
    logs, walls, deck_cpu = run_decks(jobs, workers)

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cost = {"cpu_s": (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime),
            "wall_s": clock.monotonic() - began, "workers": workers, "deck_wall_s": walls, "deck_cpu_s": {**pad_cpu, **deck_cpu},
            "parts": parts}
    (rundir / "cost.json").write_text(json.dumps(cost, indent=1) + "\n")
    header_text = setup["header"].read_text()
    named = re.match(r"\*\s*(\S+)", header_text)
    return read_parameters(rundir, corner or (named.group(1) if named else "unknown"))


def read_parameters(rundir, corner):
    """The parameter set from the records and logs of a finished run folder."""
    rundir = pathlib.Path(rundir)
    try:
        cost = json.loads((rundir / "cost.json").read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise RuntimeError(f"no cost record in {rundir}") from error
    parts = decks_of(cost.get("parts", PARTS))
    logs = {}
    for folder in sorted(path for path in rundir.iterdir() if (path / "ngspice.log").is_file()):
        logs[folder.name] = (folder / "ngspice.log").read_text()
    parameters = {"format": FORMAT, "generated_by": GENERATOR, "corner": corner, "unit_interval_ps": UI_PS,
                  "parts": parts, "pad": None, "pulse": {}, "slicer": None, "threshold_dac": None,
                  "trim_dac": None, "clocks": None}

    # pulses
    if any(part.startswith("front_") for part in parts):
        pad = spice.numbers(logs.get("pad", ""), ["esd", "common"])
        pad_bench = PAD_CAPACITANCE - pad["esd"]
        parameters["pad"] = {"esd_ff": pad["esd"] * 1e15, "bench_ff": pad_bench * 1e15,
                             "common_mode_v": pad["common"]}
    for name in CHANNELS:
        start, _ = front_window(name)
        entry = {"start_ps": start * 1e12, "step_ps": PULSE_STEP * 1e12, "mv": [None] * BOOSTS,
                 "constant_mv": [None] * BOOSTS, "residual_mv": [None] * BOOSTS}
        for boost in range(BOOSTS):
            if front_part(name, boost) not in parts:
                continue
            record = measure.read_wrdata(rundir / front_part(name, boost) / "front.txt", ["data"])
            pulse, constant, residual = fit_pulse(record["time"], record["data"], fit_bits(), start,
                                                  PULSE_SPAN[name])
            entry["mv"][boost] = [round(value * 1e3, 4) for value in pulse]
            entry["constant_mv"][boost] = constant * 1e3
            entry["residual_mv"][boost] = residual * 1e3
        parameters["pulse"][name] = entry

    # slicer and dacs
    if "decision" in parts:
        slicer = decision_figures(logs.get("decision", ""), rundir / "decision")
        slicer["overdrive_mv"] = list(OVERDRIVES_MV)
        slicer["sensitivity_mv"] = sensitivity_mv(OVERDRIVES_MV, slicer["decision_ps"])
        slicer["decision_ps"] = [value if math.isfinite(value) else None for value in slicer["decision_ps"]]
        parameters["slicer"] = slicer
    for part in TRANSFER_WALKS:
        if part not in parts:
            continue
        table = {"codes": [0], "shift_mv": [0.0]}
        for code, shift in transfer_figures(logs.get(part, ""), part):
            table["codes"].append(code)
            table["shift_mv"].append(shift)
        parameters[part] = table

    # clocks
    if "clocks" in parts:
        record = measure.read_wrdata(rundir / "clocks" / "clocks.txt",
                                     ["clock_p", "clock_i", "clock_cal", "clock_s", "clock_late", "vdd_level"])
        cal, late, clock_path = clock_figures(record)
        cal_tables = [measured_table(cal["codes"][0], cal["delay_ps"][0], CPH_CODES, PERIOD * 1e12)]
        cal_tables.append(shifted_table(cal_tables[0][0], cal["codes"][1], cal["delay_ps"][1], PERIOD * 1e12))
        late_table = additive_table(late["codes"], late["delay_ps"], LATE_BITS)
        parameters["clocks"] = {"cal_measured": cal, "late_measured": late,
                                "cal_after_clk_i_ps": [(table % (PERIOD * 1e12)).tolist() for table, _ in cal_tables],
                                "cal_additivity_error_ps": max(error for _, error in cal_tables),
                                "late_after_clk_s_ps": late_table[0].tolist(),
                                "late_additivity_error_ps": late_table[1],
                                "clk_s_after_ckp_ps": clock_path}

    cost["deck_analysis_s"] = {name: analysis_seconds(log) for name, log in logs.items()}
    parameters["cost"] = cost
    return parameters


# saved parameters

def save_parameters(parameters, path):
    check(parameters)
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(parameters, indent=1) + "\n")
    return path


def load_parameters(path):
    path = pathlib.Path(path)
    try:
        parameters = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ParameterError(f"cannot read link parameters from {path}: {error}") from error
    return check(parameters)


def finite(values, what, count=None):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ParameterError(f"{what} is not numeric") from error
    if array.ndim != 1 or array.size == 0 or not np.all(np.isfinite(array)):
        raise ParameterError(f"{what} must be a non-empty list of finite numbers")
    if count is not None and array.size != count:
        raise ParameterError(f"{what} has {array.size} values, not {count}")
    return array


def parts_of(parameters):
    """The decks a parameter set holds, all of them for a set written before parts existed."""
    return tuple(parameters.get("parts", PARTS))


def has(parameters, *parts):
    return all(part in parts_of(parameters) for part in parts)


def check(parameters):
    """Raise ParameterError unless the dict holds every figure of the parts it names."""
    if not isinstance(parameters, dict) or parameters.get("format") != FORMAT:
        raise ParameterError(f"not a parameter set of format {FORMAT!r}")
    try:
        parts = parts_of(parameters)
        try:
            decks_of(parts)
        except ValueError as error:
            raise ParameterError(str(error)) from error
        if parameters["unit_interval_ps"] != UI_PS:
            raise ParameterError("unit interval differs from the model's")
        for name in CHANNELS:
            entry = parameters["pulse"][name]
            if len(entry["mv"]) != BOOSTS or len(entry["constant_mv"]) != BOOSTS:
                raise ParameterError(f"{name} channel needs a place for each of {BOOSTS} boost codes")
            measured = [boost for boost in range(BOOSTS) if front_part(name, boost) in parts]
            if any(entry["mv"][boost] is not None for boost in range(BOOSTS) if boost not in measured):
                raise ParameterError(f"{name} channel holds a pulse of a part it does not name")
            lengths = {len(finite(entry["mv"][boost], f"{name} pulse")) for boost in measured}
            if len(lengths) > 1:
                raise ParameterError(f"{name} pulses differ in length")
            finite([entry["start_ps"], entry["step_ps"]], f"{name} pulse grid")
            if measured:
                finite([entry["constant_mv"][boost] for boost in measured], f"{name} constant")
            if entry["step_ps"] <= 0 or round(UI_PS / entry["step_ps"]) * entry["step_ps"] != UI_PS:
                raise ParameterError(f"{name} pulse step does not divide the UI")
        if "decision" in parts:
            slicer = parameters["slicer"]
            finite([slicer["offset_mv"], slicer["sensitivity_mv"]], "slicer offset and sensitivity")
            overdrive = finite(slicer["overdrive_mv"], "slicer overdrives")
            decision = np.array([np.inf if value is None else value for value in slicer["decision_ps"]],
                                dtype=float)
            if decision.size != overdrive.size or np.any(np.diff(overdrive) <= 0) or np.any(overdrive <= 0):
                raise ParameterError("slicer overdrives must rise and match the decision times")
            if not np.all(np.isfinite(decision[1:])) or np.any(decision[1:] <= 0):
                raise ParameterError("slicer decision times must be positive")
        for name, size in (("threshold_dac", THRESHOLD_RANGE), ("trim_dac", TRIM_RANGE)):
            if name not in parts:
                continue
            codes = finite(parameters[name]["codes"], f"{name} codes")
            finite(parameters[name]["shift_mv"], f"{name} shifts", codes.size)
            if np.any(np.abs(codes) > size) or np.any(codes != np.round(codes)) or 0 not in codes:
                raise ParameterError(f"{name} codes must be integers within +-{size}, zero included")
        if "clocks" in parts:
            clocks = parameters["clocks"]
            for qsel in (0, 1):
                finite(clocks["cal_after_clk_i_ps"][qsel], f"clk_cal at qsel {qsel}", CPH_CODES)
            finite(clocks["late_after_clk_s_ps"], "clk_late delays", LATE_CODES)
    except (KeyError, TypeError, IndexError) as error:
        raise ParameterError(f"parameter set lacks {error}") from error
    return parameters


def need(parameters, *parts):
    """Raise ParameterError unless the set holds these parts."""
    missing = [part for part in parts if not has(parameters, part)]
    if missing:
        raise ParameterError(f"the parameter set holds no {', '.join(missing)}")


# pulses and cursors

class Pulse:
    """Pulse response (mV) on a grid of ps after the start of a bit at the transmitter."""

    def __init__(self, parameters, name, boost):
        need(parameters, front_part(name, boost))
        entry = parameters["pulse"][name]
        self.values = np.asarray(entry["mv"][boost], dtype=float)
        self.start = float(entry["start_ps"])
        self.step = float(entry["step_ps"])
        self.constant = float(entry["constant_mv"][boost])
        self.time = self.start + self.step * np.arange(self.values.size)
        self.slope = np.gradient(self.values, self.step)

    def at(self, time_ps):
        return np.interp(time_ps, self.time, self.values, left=0.0, right=0.0)

    def slope_at(self, time_ps):
        return np.interp(time_ps, self.time, self.slope, left=0.0, right=0.0)

    def peak_ps(self):
        return float(self.time[np.argmax(self.values)])

    def cursors(self, phase_ps, before=2):
        """Cursors h[k] for k = -before .. last, sampled at phase_ps + k UI; returns (h, index of h0)."""
        last = int(math.ceil((self.time[-1] - phase_ps) / UI_PS))
        offsets = np.arange(-before, last + 1)
        return self.at(phase_ps + offsets * UI_PS), before


def dac_table(entry, bits):
    """Shift (mV) at every signed code: measured codes as measured, the rest interpolated.

    The bit currents are exact binary ratios in the schematic, so the shift is a smooth function
    of the code, compressed at high codes and with a step off zero from switch charge. A fit of
    bit weights through such a transfer is not monotonic, so each sign is interpolated linearly
    in the code between its own measured codes.
    """
    codes = np.asarray(entry["codes"], dtype=int)
    shifts = np.asarray(entry["shift_mv"], dtype=float)
    top = 2 ** bits - 1
    table = np.zeros(2 * top + 1)
    for sign in (1, -1):
        chosen = codes * sign > 0
        magnitude = np.abs(codes[chosen])
        if np.unique(magnitude).size < bits + 1 or 1 not in magnitude or top not in magnitude:
            raise ParameterError(f"a {bits}-bit dac needs {bits + 1} measured codes of each sign, "
                                 f"1 and {top} among them")
        order = np.argsort(magnitude)
        values = np.arange(1, top + 1)
        table[top + sign * values] = np.interp(values, magnitude[order], shifts[chosen][order])
    table[top + codes] = shifts
    table[top] = 0.0
    return table


def transfer_table(entry, bits):
    """Shift (mV) at every signed code of a transfer measured at a few codes only.

    Between measured codes the shift is interpolated linearly. Beyond the outermost measured
    code of a sign it continues with the mean slope from that sign's smallest code to its
    outermost one. A sign with one measured code continues with the other sign's mean slope,
    and a sign with none takes the other sign's transfer mirrored.
    """
    codes = np.asarray(entry["codes"], dtype=int)
    shifts = finite(entry["shift_mv"], "transfer shifts")
    top = 2 ** bits - 1
    if codes.size != shifts.size or np.any(np.abs(codes) > top) or np.unique(codes).size != codes.size:
        raise ParameterError(f"a {bits}-bit transfer needs distinct codes within +-{top}, one shift each")
    if not np.any(codes != 0):
        raise ParameterError("a transfer needs at least one code besides 0")
    table = np.zeros(2 * top + 1)
    values = np.arange(1, top + 1)
    points = {}
    for sign in (1, -1):
        chosen = codes * sign > 0
        magnitude = np.concatenate([[0], np.abs(codes[chosen])])
        shift = np.concatenate([[0.0], sign * shifts[chosen]])
        order = np.argsort(magnitude)
        points[sign] = magnitude[order], shift[order]

    # the slope past the last code is taken from code 1 or the nearest code above it, because
    # the step off zero is far larger than the rest and a carry can reverse a short segment
    slopes = {sign: (shift[-1] - shift[1]) / (magnitude[-1] - magnitude[1]) if magnitude.size > 2 else None
              for sign, (magnitude, shift) in points.items()}
    for sign in (1, -1):
        magnitude, shift = points[sign]
        if magnitude.size == 1:
            magnitude, shift = points[-sign]
        slope = slopes[sign] if slopes[sign] is not None else slopes[-sign]
        if slope is None:
            slope = shift[-1] / magnitude[-1]
        shift = sign * shift
        slope = sign * slope
        inside = np.interp(values, magnitude, shift)
        table[top + sign * values] = np.where(values > magnitude[-1],
                                              shift[-1] + slope * (values - magnitude[-1]), inside)
    return table


def tables(parameters):
    """Threshold and trim DAC tables, None for a DAC the set does not hold."""
    return tuple(dac_table(parameters[name], bits) if has(parameters, name) else None
                 for name, bits in (("threshold_dac", 5), ("trim_dac", 6)))


def thresholds_mv(parameters, threshold_codes, trim_codes, offsets_mv=(0, 0, 0, 0), dac=None):
    """Input-referred thresholds of the four slicers (order evenp, evenm, oddp, oddm)."""
    need(parameters, "decision")
    threshold_table, trim_table = dac or tables(parameters)
    threshold_codes = np.asarray(threshold_codes, dtype=int)
    trim_codes = np.asarray(trim_codes, dtype=int)
    if np.any(np.abs(threshold_codes) > THRESHOLD_RANGE) or np.any(np.abs(trim_codes) > TRIM_RANGE):
        raise ValueError("code out of range")
    result = parameters["slicer"]["offset_mv"] + np.asarray(offsets_mv, dtype=float)
    for table, codes, middle, name, polarity in ((threshold_table, threshold_codes, THRESHOLD_RANGE,
                                                   "threshold_dac", POLARITY),
                                                  (trim_table, trim_codes, TRIM_RANGE, "trim_dac", 1)):
        if table is not None:
            result = result + polarity * table[codes + middle]
        elif np.any(codes != 0):
            raise ParameterError(f"the parameter set holds no {name}, so its codes must stay at 0")
    return result


# peak-distortion eye with the unrolled first tap

def eye_parts(h, main):
    h0, h1 = h[main], h[main + 1]
    rest = np.sum(np.abs(h)) - abs(h0) - abs(h1)
    return h0, h1, rest


def unrolled_eye_mv(h, main, threshold_p, threshold_m, constant=0.0):
    """Peak-distortion eye (mV) relative to the two unrolled thresholds, worst of the two slicers.

    The p slicer decides after a 1 (its input carries +h1), the m slicer after a 0 (-h1); each
    eye is twice the smaller distance from its threshold to the worst one or the worst zero.
    """
    h0, h1, rest = eye_parts(h, main)
    eyes = []
    for sign, threshold in ((1, threshold_p), (-1, threshold_m)):
        centre = constant + sign * h1
        lowest_one = centre + h0 - rest
        highest_zero = centre - h0 + rest
        eyes.append(2 * min(lowest_one - threshold, threshold - highest_zero))
    return min(eyes)


def best_code(parameters, h, main, constant, dac=None):
    """The signed threshold code whose unrolled thresholds give the widest eye, and that eye.

    Without a threshold DAC in the set the code is None and the eye is the one of thresholds
    exactly at the constant plus and minus h1.
    """
    threshold_table, trim_table = dac or tables(parameters)
    if threshold_table is None:
        h0, _, rest = eye_parts(h, main)
        return None, float(2 * (h0 - rest))
    need(parameters, "decision")
    offset = parameters["slicer"]["offset_mv"]
    codes = np.arange(-THRESHOLD_RANGE, THRESHOLD_RANGE + 1)
    eyes = [unrolled_eye_mv(h, main, offset + threshold_table[code + THRESHOLD_RANGE],
                            offset - threshold_table[code + THRESHOLD_RANGE], constant) for code in codes]
    index = int(np.argmax(eyes))
    return int(codes[index]), float(eyes[index])


def phase_scan(parameters, name, boost, dac=None, reach=0.5):
    """Eye with the best code at every grid phase within reach UI of the pulse peak."""
    pulse = Pulse(parameters, name, boost)
    dac = dac or tables(parameters)
    peak = pulse.peak_ps()
    count = int(round(reach * UI_PS / pulse.step))
    phases = peak + pulse.step * np.arange(-count, count + 1)
    scan = []
    for phase in phases:
        h, main = pulse.cursors(phase)
        code, eye = best_code(parameters, h, main, pulse.constant, dac)
        h0, h1, rest = eye_parts(h, main)
        scan.append({"phase_ps": float(phase), "code": code, "eye_mv": eye, "ideal_eye_mv": 2 * (h0 - rest)})
    return scan


def sampling_phase_ps(parameters, channel, boost, dac=None):
    """Sampling instant (ps after a bit starts at the transmitter) with the widest eye at its best code."""
    scan = phase_scan(parameters, channel, boost, dac)
    return max(scan, key=lambda row: (row["eye_mv"], row["ideal_eye_mv"]))["phase_ps"]


def channel_summary(parameters, name, dac=None):
    """Best boost code, its sampling phase, h1 code, eye and cursors."""
    dac = dac or tables(parameters)
    rows = []
    for boost in measured_boosts(parameters, name):
        pulse = Pulse(parameters, name, boost)
        phase = sampling_phase_ps(parameters, name, boost, dac)
        h, main = pulse.cursors(phase)
        code, eye = best_code(parameters, h, main, pulse.constant, dac)
        h0, h1, rest = eye_parts(h, main)
        rows.append({"boost": boost, "phase_ps": phase, "code": code, "eye_mv": eye,
                     "ideal_eye_mv": 2 * (h0 - rest), "h0_mv": h0, "h1_mv": h1, "rest_mv": rest,
                     "precursor_mv": float(h[main - 1]), "h2_mv": float(h[main + 2]),
                     "h3_mv": float(h[main + 3])})
    best = max(rows, key=lambda row: row["eye_mv"])
    return best, rows


def code_eye_mv(parameters, name, boost, code, phase_ps=None, dac=None):
    """Peak-distortion eye at one boost and signed threshold code, at the boost's own sampling phase by default."""
    dac = dac or tables(parameters)
    if dac[0] is None:
        raise ParameterError("the parameter set holds no threshold_dac")
    need(parameters, "decision")
    code = int(code)
    if abs(code) > THRESHOLD_RANGE or boost not in measured_boosts(parameters, name):
        raise ValueError(f"no eye at boost {boost} and code {code}")
    if phase_ps is None:
        phase_ps = sampling_phase_ps(parameters, name, boost, dac)
    pulse = Pulse(parameters, name, boost)
    h, main = pulse.cursors(phase_ps)
    offset = parameters["slicer"]["offset_mv"]
    shift = dac[0][code + THRESHOLD_RANGE]
    return float(unrolled_eye_mv(h, main, offset + shift, offset - shift, pulse.constant))


def training_loss(parameters, name, boost, code, dac=None):
    """Eye at trained codes against the model's best over every boost and code, each at its own phase."""
    dac = dac or tables(parameters)
    best, _ = channel_summary(parameters, name, dac)
    trained = code_eye_mv(parameters, name, boost, code, dac=dac)
    if best["eye_mv"] <= 0:
        raise ValueError(f"the {name} channel has no open eye at any code")
    return {"boost": int(boost), "code": int(code), "eye_mv": trained, "best_boost": best["boost"],
            "best_code": best["code"], "best_eye_mv": best["eye_mv"],
            "loss_pct": 100.0 * (1.0 - trained / best["eye_mv"])}


def measured_boosts(parameters, name):
    boosts = [boost for boost in range(BOOSTS) if has(parameters, front_part(name, boost))]
    if not boosts:
        raise ParameterError(f"the parameter set holds no {name} channel pulse")
    return boosts


def h1_parts(channel):
    """The parts that model_h1_code reads for one channel."""
    return (*[front_part(channel, boost) for boost in range(BOOSTS)], "threshold_dac", "decision")


def lane_parts(channel):
    """The parts that a training run on one channel reads: that channel's front ends and every other deck."""
    return tuple(part for part in PARTS if not part.startswith("front_") or part.startswith(f"front_{channel}_"))


def model_h1_code(parameters, channel):
    need(parameters, *h1_parts(channel))
    return channel_summary(parameters, channel)[0]["code"]


# residue at the calibration clock

def preamble_qsel(pulse, phase, alignment):
    """qsel as the logic takes it: clk_qb when an even decision equals the odd one after it."""
    even = preamble_voltage(pulse, phase, alignment)
    odd = preamble_voltage(pulse, phase + UI_PS, alignment)
    return int(np.sign(even) == np.sign(odd))


def preamble_voltage(pulse, time_ps, alignment):
    """Slicer input at time_ps after the start of bit 0 of a steady 1100 preamble.

    alignment shifts the pattern so that bit 0 is bit alignment of 1100.
    """
    pattern = np.array([1.0, 1.0, -1.0, -1.0])
    reach = int(math.ceil((pulse.time[-1] + 2 * PERIOD * 1e12) / UI_PS)) + 4
    bits = np.arange(-reach, 8)
    symbol = pattern[(bits + alignment) % 4]
    return float(np.sum(symbol * pulse.at(time_ps - bits * UI_PS)) + pulse.constant)


def residue_mv(parameters, name, boost, phase_ps):
    """Residue s (mV) at clk_cal for every cph code, with the qsel the logic picks.

    The even data clock samples bit 0 at phase_ps and clk_cal follows each clk_i edge by the
    measured delay. The worse of the two alignments of the preamble to the even phase is kept.
    """
    pulse = Pulse(parameters, name, boost)
    cal = np.asarray(parameters["clocks"]["cal_after_clk_i_ps"], dtype=float)
    worst = np.zeros(CPH_CODES)
    chosen = []
    for alignment in (0, 1):
        qsel = preamble_qsel(pulse, phase_ps, alignment)
        chosen.append(qsel)
        for code in range(CPH_CODES):
            at = phase_ps + cal[qsel, code]
            values = [preamble_voltage(pulse, at + shift, alignment) for shift in (0.0, PERIOD * 1e12)]
            worst[code] = max(worst[code], 0.5 * (abs(values[0]) + abs(values[1])))
    return worst, chosen


# budgets and the rate estimate

def q_factor(rate):
    from scipy.special import erfcinv
    return float(np.sqrt(2) * erfcinv(2 * rate))


def voltage_budget(parameters, summary, dac=None):
    """Vertical budget (mV, one side of the eye) at the channel's best boost, phase and code."""
    threshold_table, _ = dac or tables(parameters)
    quantisation = abs(abs(threshold_table[summary["code"] + THRESHOLD_RANGE]) - abs(summary["h1_mv"]))
    noise = q_factor(TARGET_RATE) * NOISE_MV
    sensitivity = parameters["slicer"]["sensitivity_mv"]
    offset = 10.0
    margin = summary["h0_mv"] - summary["rest_mv"] - quantisation - offset - noise - sensitivity
    return [
        ("main cursor h0", summary["h0_mv"]),
        ("residual ISI after the unrolled tap", -summary["rest_mv"]),
        ("threshold quantisation, |h1| against the dac step", -quantisation),
        ("offset after trim (the specification's limit)", -offset),
        (f"noise, {NOISE_MV:g} mV rms at Q = {q_factor(TARGET_RATE):.2f}", -noise),
        ("slicer sensitivity within the half period", -sensitivity),
        ("margin to the unrolled threshold", margin),
    ]


def eye_width_ps(scan):
    """Width of the run of open phases around the widest eye of a scan."""
    eyes = np.array([row["eye_mv"] for row in scan])
    centre = int(np.argmax(eyes))
    if eyes[centre] <= 0:
        return 0.0
    low, high = centre, centre
    while low > 0 and eyes[low - 1] > 0:
        low -= 1
    while high < eyes.size - 1 and eyes[high + 1] > 0:
        high += 1
    step = scan[1]["phase_ps"] - scan[0]["phase_ps"]
    return float((high - low + 1) * step)


def timing_budget(parameters, name, summary, dac=None):
    """Horizontal budget (ps) at the channel's best boost and code."""
    scan = phase_scan(parameters, name, summary["boost"], dac, reach=1.0)
    width = eye_width_ps(scan)
    jitter = 2 * q_factor(TARGET_RATE) * JITTER_PS
    return [
        ("peak-distortion eye width, thresholds of the best code", width),
        (f"clock jitter, {JITTER_PS:g} ps rms at Q = {q_factor(TARGET_RATE):.2f}, both edges", -jitter),
        ("remaining width", width - jitter),
    ]


def rate_estimate(parameters, name, summary, dac=None):
    """Error rate estimate over one PRBS7 period with Gaussian noise and jitter (NOISE_MV, JITTER_PS).

    Each bit goes to the slicer that its transmitted previous bit selects, so error
    propagation through the unrolled tap is not counted.
    """
    threshold_table, _ = dac or tables(parameters)
    pulse = Pulse(parameters, name, summary["boost"])
    phase = summary["phase_ps"]
    shift = threshold_table[summary["code"] + THRESHOLD_RANGE]
    offset = parameters["slicer"]["offset_mv"]
    bits = np.array(prbs.prbs7(4 * prbs.PERIOD))
    symbol = symbols(bits)
    h, main = pulse.cursors(phase)
    slope = pulse.slope_at(phase + (np.arange(h.size) - main) * UI_PS)
    rates = []
    for index in range(2 * prbs.PERIOD, 3 * prbs.PERIOD):
        taps = np.arange(h.size) - main
        history = symbol[np.clip(index - taps, 0, symbol.size - 1)]
        voltage = history @ h + pulse.constant
        gradient = history @ slope
        threshold = offset + (shift if bits[index - 1] else -shift)
        margin = (voltage - threshold) * symbol[index]
        sigma = math.hypot(NOISE_MV, gradient * JITTER_PS)
        rates.append(0.5 * erfc(margin / (sigma * math.sqrt(2))))
    return float(np.mean(rates))


# per-bit slicer

class Slicer:
    """Decision and decision time of one StrongARM slicer from its measured curve.

    The decision time follows the measured points against the log of the overdrive and
    continues their first segment below the smallest one. A decision that would take longer
    than the half period never comes, and neither output fires.
    """

    def __init__(self, parameters):
        slicer = parameters["slicer"]
        decision = np.array([np.inf if value is None else value for value in slicer["decision_ps"]], dtype=float)
        overdrive = np.log(np.asarray(slicer["overdrive_mv"], dtype=float))
        usable = np.isfinite(decision)
        self.overdrive = overdrive[usable]
        self.decision = decision[usable]
        self.slope = (self.decision[1] - self.decision[0]) / (self.overdrive[1] - self.overdrive[0])
        self.window = UI_PS

    def delay_ps(self, overdrive_mv):
        size = np.log(np.maximum(np.abs(overdrive_mv), 1e-12))
        inside = np.interp(size, self.overdrive, self.decision)
        below = self.decision[0] + self.slope * (size - self.overdrive[0])
        return np.where(size < self.overdrive[0], below, inside)

    def __call__(self, input_mv, threshold_mv):
        """(op fired, on fired, decision time in ps) for inputs against thresholds."""
        overdrive = np.asarray(input_mv, dtype=float) - np.asarray(threshold_mv, dtype=float)
        delay = self.delay_ps(overdrive)
        decided = delay < self.window
        return decided & (overdrive > 0), decided & (overdrive < 0), delay


# lane for the logic bench

class LaneModel:
    """The analog lane, stepped once a word clock with the 8 bits sent in it (oldest first).

    A step returns the word of the bits sent in the step before, because their decisions need
    the following bits' precursors, and the flags that the pds hold when the logic samples them:
    those of the decisions at READ_POSITIONS of the same word.
    """

    def __init__(self, parameters, channel, sampling_phase_ps=None, seed=1):
        check(parameters)
        if channel not in CHANNELS:
            raise ValueError(f"channel must be one of {CHANNELS}, not {channel!r}")
        need(parameters, "decision", "clocks")
        self.parameters = parameters
        self.channel = channel
        self.dac = tables(parameters)
        if sampling_phase_ps is None:
            sampling_phase_ps = channel_summary(parameters, channel, self.dac)[0]["phase_ps"]
        self.sampling_phase_ps = float(sampling_phase_ps)
        self.offsets_mv = [0.0, 0.0, 0.0, 0.0]
        self.extra_taps_mv = {}
        self.trim_transfers = [None, None, None, None]
        self.random = np.random.default_rng(seed)
        self.slicer = Slicer(parameters)
        self.pulses = [Pulse(parameters, channel, boost) if boost in measured_boosts(parameters, channel) else None
                       for boost in range(BOOSTS)]
        self.cal_after = np.asarray(parameters["clocks"]["cal_after_clk_i_ps"], dtype=float)
        self.late_after = np.asarray(parameters["clocks"]["late_after_clk_s_ps"], dtype=float)
        self.cache = {}

        # precursors reach 2 bits ahead, clk_cal up to 2 more
        self.before = 4
        self.reach = max(pulse.cursors(self.sampling_phase_ps)[0].size for pulse in self.pulses if pulse) + 8
        self.history = np.full(self.reach + 16, -1.0)
        end = self.history.size - 8
        self.index = np.arange(end - 8, end)[:, None] - (np.arange(self.reach)[None, :] - self.before)
        self.noise = np.zeros((0, 2, 8))
        self.threshold_key = None
        self.latch = [0, 0]

    def taps(self, boost, qsel=None, cph=None):
        """Cursors and their slopes from 4 bits ahead back, at the data clock or at clk_cal."""
        key = (boost, qsel, cph)
        if key not in self.cache:
            pulse = self.pulses[boost]
            if pulse is None:
                raise ParameterError(f"the parameter set holds no {self.channel} pulse at boost {boost}")
            phase = self.sampling_phase_ps
            if qsel is not None:
                phase += self.cal_after[qsel, cph]
            offsets = np.arange(-self.before, self.reach - self.before)
            self.cache[key] = (pulse.at(phase + offsets * UI_PS), pulse.slope_at(phase + offsets * UI_PS))
        cursors, slopes = self.cache[key]
        if self.extra_taps_mv:
            cursors = cursors.copy()
            for tap, value in self.extra_taps_mv.items():
                cursors[self.before + int(tap)] += value
        return cursors, slopes, self.pulses[boost].constant

    def inputs(self, cursors, slopes, constant):
        """Slicer inputs (mV) for the 8 bits of the previous step."""
        window = self.history[self.index]
        if self.noise.size == 0:
            self.noise = self.random.standard_normal((1024, 2, 8))
        noise, self.noise = self.noise[0], self.noise[1:]
        return window @ cursors + constant + NOISE_MV * noise[0] + JITTER_PS * noise[1] * (window @ slopes)

    def set_trim_transfers(self, transfers):
        """Own trim DAC transfers ({codes, shift_mv} or None for the model's) of the four slicers.

        An own transfer may hold a few codes only (transfer_table).
        """
        if len(transfers) != len(SLICERS):
            raise ValueError(f"need {len(SLICERS)} trim transfers, not {len(transfers)}")
        self.trim_transfers = [None if entry is None else transfer_table(entry, 6) for entry in transfers]
        self.threshold_key = None

    def thresholds(self, controls):
        key = (tuple(controls["th"]), tuple(controls["tr"]), tuple(self.offsets_mv))
        if key != self.threshold_key:
            trims = np.asarray(controls["tr"], dtype=int)
            if np.any(np.abs(trims) > TRIM_RANGE):
                raise ValueError("code out of range")
            threshold = thresholds_mv(self.parameters, controls["th"], [0] * len(SLICERS), self.offsets_mv,
                                      self.dac)
            for slicer, table in enumerate(self.trim_transfers):
                table = self.dac[1] if table is None else table
                if table is None:
                    if trims[slicer]:
                        raise ParameterError("the parameter set holds no trim_dac and the slicer has no own transfer")
                    continue
                threshold[slicer] += table[trims[slicer] + TRIM_RANGE]
            self.threshold_key = key
            self.threshold = threshold
        return self.threshold

    def residuals_mv(self, trims):
        """Input-referred offset of each slicer at these trims, thresholds at zero."""
        return self.thresholds(dict(th=[0] * len(SLICERS), tr=list(trims))).tolist()

    def step(self, bits, controls):
        bits = [int(bit) for bit in bits]
        if len(bits) != 8 or any(bit not in (0, 1) for bit in bits):
            raise ValueError(f"a step takes 8 bits of 0 or 1, not {bits}")
        self.history[:-8] = self.history[8:]
        self.history[-8:] = [2.0 * bit - 1.0 for bit in bits]

        cal, track = bool(controls["cal"]), bool(controls["track"])
        boost, late = int(controls["boost"]), int(controls["late"])
        if not 0 <= boost < BOOSTS or not 0 <= late < LATE_CODES:
            raise ValueError("boost or late code out of range")
        threshold = self.thresholds(controls)
        if cal:
            qsel, cph = int(controls["qsel"]), int(controls["cph"])
            if qsel not in (0, 1) or not 0 <= cph < CPH_CODES:
                raise ValueError("qsel or cph out of range")
            voltage = self.inputs(*self.taps(boost, qsel, cph))
        else:
            voltage = self.inputs(*self.taps(boost))

        # every slicer decides on every sample of its phase; on clk_cal all four take the even samples
        fired_p, fired_n, delay = self.slicer(voltage[:, None], threshold[None, :])
        late_flag = (delay > self.late_after[late]).tolist()
        fired_p, fired_n = fired_p.tolist(), fired_n.tolist()
        word, up, down, late_up, late_down = 0, 0, 0, 0, 0
        latch = self.latch
        for position in range(8):
            phase = position & 1
            sample = position - phase if cal else position
            previous = latch[1 - phase]
            chosen = 2 * phase + (0 if previous else 1)
            if fired_p[sample][chosen]:
                latch[phase] = 1
            elif fired_n[sample][chosen]:
                latch[phase] = 0
            word |= latch[phase] << position
            if position not in READ_POSITIONS:
                continue
            for slicer in (2 * phase, 2 * phase + 1):
                if not (cal or (track and (slicer & 1) != previous)):
                    continue
                bit = 1 << slicer
                if fired_p[sample][slicer]:
                    up |= bit
                    if late_flag[sample][slicer]:
                        late_up |= bit
                if fired_n[sample][slicer]:
                    down |= bit
                    if late_flag[sample][slicer]:
                        late_down |= bit
        return {"word": word, "up": up, "dn": down, "lateup": late_up, "latedn": late_down}


def pattern_inputs_mv(parameters, name, boost, bits, times_ps):
    """Slicer input (mV) at times_ps after bit 0 of the pattern starts at the transmitter.

    The transmitter rests at zero differential before bit 0, as the lane bench's does.
    """
    bits = measure._bits(bits, "pattern")
    times = np.asarray(times_ps, dtype=float)
    if times.ndim != 1 or times.size == 0 or not np.all(np.isfinite(times)):
        raise ValueError("sampling times must be a non-empty list of finite numbers")
    pulse = Pulse(parameters, name, boost)
    lag = times[:, None] - UI_PS * np.arange(bits.size)[None, :]
    return pulse.at(lag) @ symbols(bits) + pulse.constant


def pattern_eye_mv(parameters, name, boost, phase_ps, code, bits, settle=16):
    """Eye (mV) over a transmitted pattern relative to the unrolled thresholds, as the lane measures it.

    Each bit after the settling bits goes to the slicer that its transmitted previous bit
    selects; the eye is the worst of the two slicers' (measure.eye_mv).
    """
    bits = measure._bits(bits, "pattern")
    if bits.size <= settle + 2:
        raise ValueError("pattern too short for its settling bits")
    threshold_table, _ = tables(parameters)
    pulse = Pulse(parameters, name, boost)
    h, main = pulse.cursors(phase_ps)
    symbol = symbols(bits)
    taps = np.arange(h.size) - main
    index = np.arange(settle, bits.size - main)
    history = np.where((index[:, None] - taps[None, :] >= 0), symbol[np.clip(index[:, None] - taps[None, :], 0, None)], 0.0)
    voltage = (history @ h + pulse.constant) * 1e-3
    offset = parameters["slicer"]["offset_mv"]
    shift = threshold_table[code + THRESHOLD_RANGE]
    previous = bits[index - 1]
    samples = [voltage, voltage]
    sent = [bits[index], bits[index]]
    thresholds = [(offset + shift) * 1e-3, (offset - shift) * 1e-3]
    selected = [previous, 1 - previous]
    eye, _ = measure.eye_mv(samples, sent, thresholds, selected)
    return eye
