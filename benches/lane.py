#!/usr/bin/env python3
"""Enatrim lane bench: PRBS7 through a channel into the whole receiver lane."""

import argparse
import json
import os
import pathlib
import re
import resource
import sys

import numpy as np

ROOT = pathlib.Path(__file__).absolute().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from enatrim import agreement, channel, link, measure, parallel, prbs, spice  # noqa: E402

UI = prbs.UNIT_INTERVAL
CLOCK_PERIOD = 2 * UI
WORD_PERIOD = 8 * UI
BIT_RATE = 1 / UI
SETTLE = 16
COMPARE = 127
SEED = 0x7F
TX_DELAY = 200e-12
CLOCK_EDGE = 50e-12 / 0.6
RESET_CYCLES = 3
PAD_CAPACITANCE = 200e-15
BIAS_CURRENT = 100e-6
BIAS_SHUNT = 1e6
CONTROL_RESISTANCE = 1e3
WORD_READ_DELAY = WORD_PERIOD / 4
SLICERS = ("evenp", "evenm", "oddp", "oddm")

# words read before the data reached the slicers are aligned against the PRBS7 period
# ahead of the first bit, so that they fall into the settling bits
EARLY_BITS = 40
SCAN_SHIFTS = np.arange(-400e-12, 400e-12, 50e-12)

# the transistor lane carries no mismatch
MODEL_OFFSETS_MV = [0.0, 0.0, 0.0, 0.0]

# mid code, the pds count nothing while track is low
LATE_CODE = 64
LATE_BITS = link.LATE_BITS

# gates of one core on clk_s (about 30 fF) and its extracted wire, as the clock mux's load in
# the input deck
SLICER_CLOCK_LOAD = 30e-15 + link.CORE_CLOCK_WIRE

# nets inside one dfe_phase
PHASE_CLOCK = "clk_s"
PHASE_OUTPUTS = {"p": ("xcore.opp", "xcore.onp"), "m": ("xcore.opm", "xcore.onm")}

# threshold search ahead of the data, differential drive at the slicer inputs
SEARCH_LIMIT = 0.3
SEARCH_STEPS = 10
SEARCH_TURNS = 2 + SEARCH_STEPS
SEARCH_SETTLE = 2

# lane transient step and maximum step
STEP = 2e-12
MAX_STEP = 30e-12


class BenchError(Exception):
    pass


def slicer_phase(slicer):
    return slicer[:-1], slicer[-1]


def bus(name, code, width):
    return {f"{name}{bit}": (code >> bit) & 1 for bit in range(width)}


def control_values(boost, h1_code, trims):
    values = {"pre": 0, "cal": 0, "qsel": 0, "track": 0, "clr": 0}
    values.update(bus("cph", 0, 6))
    values.update(bus("late", LATE_CODE, LATE_BITS))
    values.update(bus("boost", boost, 2))
    for slicer, trim in zip(SLICERS, trims, strict=True):
        values.update(bus(f"th_{slicer}", abs(h1_code), 5))
        values[f"th_{slicer}_sign"] = int(h1_code < 0)
        values.update(bus(f"tr_{slicer}", abs(trim), 6))
        values[f"tr_{slicer}_sign"] = int(trim < 0)
    return values


def lane_ports(values):
    codes = []
    for slicer in SLICERS:
        codes += [f"th_{slicer}{bit}" for bit in range(5)] + [f"th_{slicer}_sign"]
        codes += [f"tr_{slicer}{bit}" for bit in range(6)] + [f"tr_{slicer}_sign"]
    flags = [f"{flag}_{slicer}" for slicer in SLICERS for flag in ("up", "dn", "lateup", "latedn")]
    ports = ["padp", "padn", "ckp", "ckn", "ibias", "pre", "cal", "qsel"]
    ports += [f"cph{bit}" for bit in range(6)] + [f"late{bit}" for bit in range(LATE_BITS)]
    ports += ["boost0", "boost1"] + codes + ["track", "clr", "rst"]
    ports += [f"word{bit}" for bit in range(8)] + ["wclk"] + flags + ["vdd", "0"]
    missing = [name for name in codes if name not in values]
    if missing:
        raise BenchError(f"no value for {missing}")
    return ports


def clock_sources(delay):
    start = (TX_DELAY + delay - CLOCK_EDGE / 2) % CLOCK_PERIOD
    width = CLOCK_PERIOD / 2 - CLOCK_EDGE
    timing = f"{start:.6g} {CLOCK_EDGE:.6g} {CLOCK_EDGE:.6g} {width:.6g} {CLOCK_PERIOD:.6g}"
    return [
        f"vckp cksp 0 pulse(0 {{vdd}} {timing})",
        f"vckn cksn 0 pulse({{vdd}} 0 {timing})",
    ], start + CLOCK_EDGE / 2


def includes(setup, extra=()):
    try:
        return spice.design_includes(setup["header"], setup["netlists"],
                                     [ROOT / "spice" / "dfe_phase.sp", *extra])
    except RuntimeError as error:
        raise BenchError(str(error)) from error


# clock pair through 50 ohm into the pads' esd and clkbuf, with the wire on its outputs
CLOCK_FRONT = (
    "rckp cksp ckp 50",
    "rckn cksn ckn 50",
    "xesdckp ckp vdd 0 rx_esd",
    "xesdckn ckn vdd 0 rx_esd",
    "xclk ckp ckn qsel cph0 cph1 cph2 cph3 cph4 cph5 clk_i clk_ib clk_cal vdd 0 clkbuf",
    "cwclki clk_i 0 50f",
    "cwclkib clk_ib 0 50f",
    "cwclkcal clk_cal 0 30f",
)


# input, ctle output and slicer clocks

def input_deck(setup, values):
    clocks, _ = clock_sources(0.0)
    lines = [
        "Enatrim lane, input capacitance, common modes, ctle output resistance, slicer clock delay",
        *includes(setup),
        "vdd vdd 0 {vdd}",
        *spice.control_sources(values, CONTROL_RESISTANCE),
        "xterm padp padn vcm pre vdd 0 rx_term",
        f"ib 0 ibias {BIAS_CURRENT:g}",
        f"rb ibias 0 {BIAS_SHUNT:g}",
        "xbias ibias nctle ndac vdd 0 bias",
        "xctle padp padn datap datan boost0 boost1 nctle vdd 0 ctle",
        "iprobe 0 datap dc 0 ac 1",
        "vesd pad 0 dc 0.8 ac 1",
        "xesd pad vdd 0 rx_esd",
        *clocks,
        *CLOCK_FRONT,
        "xmuxeven clk_i clk_cal cal late0 late1 late2 late3 late4 late5 late6 clk_even late_even vdd 0 clkmux",
        "xmuxodd clk_ib clk_cal cal late0 late1 late2 late3 late4 late5 late6 clk_odd late_odd vdd 0 clkmux",
        f"cclkeven clk_even 0 {SLICER_CLOCK_LOAD:g}",
        f"cclkodd clk_odd 0 {SLICER_CLOCK_LOAD:g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        "let common = v(vcm)",
        "let data_common = v(datap)",
        "print common data_common",
        "alter vesd dc = common",
        "ac lin 1 625meg 625meg",
        "let esd = -imag(i(vesd)) / (2 * pi * 625e6)",
        "print esd",
        "ac lin 1 1meg 1meg",
        "let output_resistance = real(v(datap))",
        "print output_resistance",
        f"tran 2p {4 * CLOCK_PERIOD:.6g} 0 10p",
        "let clock_even = v(clk_even)",
        "let clock_odd = v(clk_odd)",
        "let vdd_level = v(vdd)",
        "wrdata clocks.txt clock_even clock_odd vdd_level",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def clock_delays(record):
    """Delay of each phase's slicer clock after its source edge, modulo the clock period."""
    _, first_clock = clock_sources(0.0)
    half = 0.5 * float(np.mean(record["vdd_level"]))
    delays = {}
    for phase in ("even", "odd"):
        edges = measure.crossings(record["time"], record[f"clock_{phase}"], half, "rise")
        if edges.size == 0:
            raise BenchError(f"the {phase} slicer clock never rose")
        delays[phase] = float((edges[-1] - sampling_edge(first_clock, phase)) % CLOCK_PERIOD)
    return delays


# thresholds, taken in the lane session ahead of the data with quiet pads

def sampling_edge(first_clock, phase):
    return first_clock + (0 if phase == "even" else UI)


def search_plan(clock_delay, delays):
    """Nominal slicer clock edges of the search in time order, as (time, phase, slicers, turn).

    Both slicers of a phase take its first two edges, at the ends of the search range, because
    they share their input. After that the p and m slicers take its edges in turn, and every
    later turn halves the slicer's bracket.
    """
    _, first_clock = clock_sources(clock_delay)
    plan = []
    for phase in ("even", "odd"):
        both = (phase + "p", phase + "m")
        turns = [(both, 0), (both, 1)]
        turns += [((phase + "pm"[index % 2],), 2 + index // 2) for index in range(2 * SEARCH_STEPS)]
        for index, (slicers, turn) in enumerate(turns):
            edge = sampling_edge(first_clock, phase) + delays[phase] + (SEARCH_SETTLE + index) * CLOCK_PERIOD
            plan.append((edge, phase, slicers, turn))
    plan.sort()
    if np.any(np.diff([edge for edge, *_ in plan]) < UI / 2):
        raise BenchError("even and odd slicer clocks lie too close for the threshold search")
    return plan


def search_lead(plan, channel_delay):
    """Time by which the transmitter and the rst release are held back, in whole words.

    Whole words keep the word phase of the data. The transmitter may start before the search
    ends, as long as the channel delay keeps its first edge off the pads until 2 UI after the
    last search edge.
    """
    first_edge = TX_DELAY - prbs.EDGE / 2 + channel_delay
    return WORD_PERIOD * max(0.0, np.ceil((plan[-1][0] + 2 * UI - first_edge) / WORD_PERIOD))


def level_set(levels, slicers, turn):
    return all((slicer, turn) in levels for slicer in slicers)


def change_time(plan, position):
    """Middle of the drive's change from the level of one search edge to the level of the next."""
    if position == 0:
        return plan[0][0] - UI / 2
    return 0.5 * (plan[position - 1][0] + plan[position][0])


def search_drive(plan, levels, resistance):
    """PWL corners of the search current, held after the last level set and zero after the search.

    The current steps in one clock edge after time zero: at slow the lane's operating point with
    the first level already applied does not converge once the DFE core is drawn.
    """
    times, values = [0.0, CLOCK_EDGE], [0.0, levels[plan[0][2][0], plan[0][3]]]
    for position, (_, _, slicers, turn) in enumerate(plan):
        if not level_set(levels, slicers, turn):
            break
        if position:
            middle = change_time(plan, position)
            times += [middle - CLOCK_EDGE / 2, middle + CLOCK_EDGE / 2]
            values += [values[-1], levels[slicers[0], turn]]
    else:
        middle = plan[-1][0] + UI / 2
        times += [middle - CLOCK_EDGE / 2, middle + CLOCK_EDGE / 2]
        values += [values[-1], 0.0]
    return times, [value / (2 * resistance) for value in values]


def alter_drive(times, currents):
    corners = " ".join(f"{time:.6e} {current:.6e}" for time, current in zip(times, currents))
    return f"alter @isearch[pwl] = [ {corners} ]"


def search_nodes():
    """Nodes written at every pause of the search, by the names the search reads them."""
    nodes = {
        "data_p": "xlane.datap", "data_n": "xlane.datan", "vdd_level": "vdd",
        "clock_even": f"xlane.xeven.{PHASE_CLOCK}", "clock_odd": f"xlane.xodd.{PHASE_CLOCK}",
    }
    for slicer in SLICERS:
        phase, polarity = slicer_phase(slicer)
        positive, negative = PHASE_OUTPUTS[polarity]
        nodes[f"op_{slicer}"] = f"xlane.x{phase}.{positive}"
        nodes[f"on_{slicer}"] = f"xlane.x{phase}.{negative}"
    return nodes


def search_record(path):
    nodes = search_nodes()
    columns = measure.read_wrdata(path, list(nodes.values()))
    record = {"time": columns["time"]}
    record.update({name: columns[node] for name, node in nodes.items()})
    record["data"] = record["data_p"] - record["data_n"]
    return record


def edge_decision(record, nominal, phase, slicer):
    """Sampled input and decision at the clock edge near nominal, None when neither output fired."""
    time = record["time"]
    half = 0.5 * float(np.mean(record["vdd_level"]))
    edges = measure.crossings(time, record[f"clock_{phase}"], half, "rise")
    inside = edges[np.abs(edges - nominal) < UI / 2]
    if inside.size != 1 or inside[0] + 1.5 * UI > time[-1]:
        raise BenchError(f"{inside.size} {phase} clock edges at {nominal * 1e9:.3f} ns of the threshold search")
    edge = inside[0]
    window = (time >= edge) & (time <= edge + 1.5 * UI)
    fired_p = np.max(record[f"op_{slicer}"][window]) > half
    fired_n = np.max(record[f"on_{slicer}"][window]) > half
    if fired_p and fired_n:
        raise BenchError(f"{slicer} fired both outputs in the threshold search")
    sampled = float(measure.sample(time, record["data"], [edge])[0])
    return sampled, 1 if fired_p else 0 if fired_n else None


def bracket(low, high, slicer, turn, level, sampled, decision):
    """Narrow a slicer's bracket by one decision; the range ends must decide 0 and 1."""
    if turn < 2 and decision != turn:
        raise BenchError(f"{slicer} threshold lies outside the search range")
    if decision in (0, None) and (slicer not in low or level > low[slicer][0]):
        low[slicer] = (level, sampled)
    if decision in (1, None) and (slicer not in high or level < high[slicer][0]):
        high[slicer] = (level, sampled)
    if slicer in low and slicer in high and low[slicer][0] > high[slicer][0]:
        raise BenchError(f"{slicer} decided 0 above a level at which it decided 1")


def analysis_seconds(log):
    """ngspice's analysis times, one a rusage report, in the order printed."""
    return [float(value) for value in re.findall(r"Total analysis time \(seconds\) = (\S+)", log)]


def search_thresholds(session, plan, resistance, stop, folder):
    """Bisect every slicer's threshold, pausing the transient to set each next level from the last decision.

    The threshold is the middle of the sampled inputs at the bracket ends.
    """
    levels = {}
    for slicer in SLICERS:
        levels[slicer, 0], levels[slicer, 1], levels[slicer, 2] = -SEARCH_LIMIT, SEARCH_LIMIT, 0.0
    low, high = {}, {}
    done = 0
    pauses = 0
    while done < len(plan):
        pending = [position for position, (_, _, slicers, turn) in enumerate(plan)
                   if not level_set(levels, slicers, turn)]
        if pending:
            pause = change_time(plan, pending[0]) - CLOCK_EDGE / 2 - UI / 4
        else:
            pause = plan[-1][0] + 2 * UI
        command = f"tran {STEP:.6g} {stop:.6g} 0 {MAX_STEP:.6g}" if pauses == 0 else "resume"
        pauses += 1
        path = pathlib.Path(folder) / "search.txt"
        session.send(alter_drive(*search_drive(plan, levels, resistance)), "delete all",
                     f"stop when time > {pause:.6e}", command,
                     " ".join(["wrdata", str(path), *search_nodes().values()]))
        record = search_record(path)
        if record["time"][-1] < pause:
            raise BenchError(f"the threshold search stopped at {record['time'][-1] * 1e9:.3f} ns")
        while done < len(plan) and plan[done][0] + 2 * UI <= record["time"][-1]:
            nominal, phase, slicers, turn = plan[done]
            for slicer in slicers:
                sampled, decision = edge_decision(record, nominal, phase, slicer)
                bracket(low, high, slicer, turn, levels[slicer, turn], sampled, decision)
                if turn + 1 < SEARCH_TURNS and (slicer, turn + 1) not in levels:
                    levels[slicer, turn + 1] = 0.5 * (low[slicer][0] + high[slicer][0])
            done += 1
        if pending and not level_set(levels, *plan[pending[0]][2:]):
            raise BenchError("a threshold search level was due before the decision it rests on")
    session.send("delete all", "rusage time")
    return {slicer: 0.5 * (low[slicer][1] + high[slicer][1]) for slicer in SLICERS}, pauses


# lane transient

def operating_point(deck, folder):
    """.nodeset lines from the deck's operating point, solved in a folder of its own."""
    circuit = deck[:deck.rindex("\n.end")]
    spice.run(circuit + "\n.control\nop\nwrnodev nodes.ic\n.endc\n.end\n", folder)
    return link.nodesets(pathlib.Path(folder) / "nodes.ic")


def guided(deck, guesses):
    """The deck with node guesses for its operating point, which leave its solution unchanged."""
    if not guesses:
        raise BenchError("no node guesses for the lane's operating point")
    end = deck.rindex("\n.end")
    return deck[:end] + "\n" + "\n".join(guesses) + deck[end:]


def lane_deck(setup, values, name, clock_delay, pad_bench, bits, lead, drive):
    """The lane with the search current at the slicer inputs, then PRBS7 at the pads after lead.

    The deck has no control section, the session runs it.
    """
    clocks, first_clock = clock_sources(clock_delay)
    release = first_clock + (RESET_CYCLES + 0.5) * CLOCK_PERIOD + lead
    channel_file = ROOT / "build" / "channel" / f"channel_{name}.sp"
    flags = [f"{flag}_{slicer}" for slicer in SLICERS for flag in ("up", "dn", "lateup", "latedn")]
    lines = [
        f"Enatrim lane, {name} channel, {setup['corner']}",
        *includes(setup, [ROOT / "spice" / "rx_lane.sp", channel_file]),
        "vdd vdd 0 {vdd}",
        "",
        prbs.transmitter(bits, delay=TX_DELAY + lead),
        "rtxp txsp txp 50",
        "rtxn txsn txn 50",
        f"xchannel txp txn padp padn 0 channel_{name}",
        f"cpadp padp 0 {pad_bench:.6g}",
        f"cpadn padn 0 {pad_bench:.6g}",
        "",
        *clocks,
        "rckp cksp ckp 50",
        "rckn cksn ckn 50",
        "",
        f"ibias 0 ibias {BIAS_CURRENT:g}",
        f"rbias ibias 0 {BIAS_SHUNT:g}",
        "",
        *spice.control_sources(values, CONTROL_RESISTANCE),
        f"vrst rst_source 0 pwl(0 {{vdd}} {release:.6g} {{vdd}} {release + CLOCK_EDGE:.6g} 0)",
        f"rc_rst rst_source rst {CONTROL_RESISTANCE:g}",
        "",
        spice.continued(["xlane", *lane_ports(values), "rx_lane"]),
        *[f"cword{bit} word{bit} 0 10f" for bit in range(8)],
        "cwclk wclk 0 10f",
        *[f"c{flag} {flag} 0 5f" for flag in flags],
        "",
        "* twice the default truncation error, which moved the eye by 0.9 %",
        ".option trtol=14",
        "",
        "* threshold search current, zero once the search is over",
        f"isearch xlane.datan xlane.datap {prbs.pwl_text(*drive)}",
        ".end",
    ]
    vectors = {
        "pad": "v(padp) - v(padn)",
        "data": "v(xlane.datap) - v(xlane.datan)",
        "supply": "-i(vdd)",
        "bias_voltage": "v(ibias)",
        "vdd_level": "v(vdd)",
        "wclk": "v(wclk)",
        "clock_even": f"v(xlane.xeven.{PHASE_CLOCK})",
        "clock_odd": f"v(xlane.xodd.{PHASE_CLOCK})",
        "sel_even": "v(xlane.q_odd)",
        "sel_odd": "v(xlane.q_even)",
    }
    for slicer in SLICERS:
        phase, polarity = slicer_phase(slicer)
        positive, negative = PHASE_OUTPUTS[polarity]
        vectors[f"op_{slicer}"] = f"v(xlane.x{phase}.{positive})"
        vectors[f"on_{slicer}"] = f"v(xlane.x{phase}.{negative})"
    for bit in range(8):
        vectors[f"word{bit}"] = f"v(word{bit})"
    return "\n".join(lines) + "\n", vectors


def lane_stop(name, clock_delay, compare, lead):
    _, first_clock = clock_sources(clock_delay)
    release = first_clock + (RESET_CYCLES + 0.5) * CLOCK_PERIOD + lead
    arrival = TX_DELAY + lead + channel.LINES[name].delay
    words = -(-(SETTLE + compare) // 8)
    return max(arrival, release + 3 * CLOCK_PERIOD) + words * WORD_PERIOD + WORD_READ_DELAY


# measurements

def channel_delay(record, bits, start):
    """Pad crossings against the transmitter's bit boundaries, the first bit starting at start."""
    time = record["time"]
    boundaries = np.array([start + index * UI for index in range(1, len(bits))
                           if bits[index] != bits[index - 1]])
    pad = np.concatenate([measure.crossings(time, record["pad"], 0.0, way) for way in ("rise", "fall")])
    pad = np.sort(pad[pad > start])
    if pad.size < 10:
        raise BenchError("too few pad crossings to measure the channel delay")

    # coarse delay by correlation of the signs, then the median of matched crossings
    grid = np.arange(0.0, time[-1], 5e-12)
    index = np.clip(((grid - start) // UI).astype(int), 0, len(bits) - 1)
    sent = np.where(np.array(bits)[index] == 1, 1.0, -1.0)
    sent[grid < start] = 0.0
    received = np.sign(np.interp(grid, time, record["pad"]))
    size = 2 * grid.size
    score = np.fft.irfft(np.conj(np.fft.rfft(sent, size)) * np.fft.rfft(received, size), size)
    coarse = int(np.argmax(score[:grid.size // 2])) * 5e-12

    shifted = boundaries + coarse
    nearest = np.abs(pad[:, None] - shifted[None, :]).argmin(axis=1)
    error = pad - shifted[nearest]
    matched = np.abs(error) < UI / 2
    if np.count_nonzero(matched) < 10:
        raise BenchError("pad crossings do not follow the transmitter")
    return coarse + float(np.median(error[matched]))


def slicer_decisions(record, phase, level):
    time = record["time"]
    edges = measure.crossings(time, record[f"clock_{phase}"], level, "rise")
    edges = edges[edges + 1.5 * UI <= time[-1]]
    decided = {}
    for polarity in "pm":
        slicer = phase + polarity
        values = []
        for edge in edges:
            window = (time >= edge) & (time <= edge + 1.5 * UI)
            fired_p = np.max(record[f"op_{slicer}"][window]) > level
            fired_n = np.max(record[f"on_{slicer}"][window]) > level
            values.append(1 if fired_p and not fired_n else 0 if fired_n and not fired_p else -1)
        decided[polarity] = np.array(values)
    select = measure.sample(time, record[f"sel_{phase}"], edges + UI / 2) > level
    samples = measure.sample(time, record["data"], edges)
    return edges, decided, select, samples


def cursors(samples, sent, offset, count):
    """Least-squares pulse cursors (pre, main, h1, h2) of the slicer-input samples."""
    rows, values = [], []
    for index in range(count):
        position = offset + index
        if position - 2 < 0 or position + 1 >= len(sent):
            continue
        rows.append([2 * sent[position + 1] - 1, 2 * sent[position] - 1,
                     2 * sent[position - 1] - 1, 2 * sent[position - 2] - 1, 1.0])
        values.append(samples[index])
    fit, *_ = np.linalg.lstsq(np.array(rows), np.array(values), rcond=None)
    return dict(zip(("pre_mv", "main_mv", "h1_mv", "h2_mv", "offset_mv"), (1e3 * fit).tolist()))


def analyse(record, bits, early, threshold, compare, start):
    time = record["time"]
    vdd = float(np.mean(record["vdd_level"]))
    level = vdd / 2
    sent = early + list(bits)
    lead = len(early)

    delay = channel_delay(record, bits, start)
    arrival = start + delay
    results = {"channel_delay_ps": delay * 1e12, "vdd": vdd}

    # words
    last_read = time[-1] - WORD_READ_DELAY
    held = record["wclk"].copy()
    held[time > last_read] = np.interp(last_read, time, record["wclk"])
    edges = measure.crossings(time, held, level, "rise")
    words = measure.words_at_edges(time, held, [record[f"word{bit}"] for bit in range(8)],
                                   level, WORD_READ_DELAY)
    keep = edges > arrival
    edges = edges[keep]
    words = [word for word, kept in zip(words, keep) if kept]
    stream = [(word >> bit) & 1 for word in words for bit in range(8)]
    if len(stream) <= SETTLE:
        raise BenchError(f"only {len(stream)} word bits after the data reached the pads")
    offset, errors, compared = measure.align(sent, stream, SETTLE, compare)
    if offset + SETTLE < lead:
        raise BenchError("compared bits start before the first transmitted bit")
    results.update(errors=errors, bits=compared, word_offset=offset - lead)

    # latency and energy over the compared words
    first_word = SETTLE // 8
    last_word = (SETTLE + compared - 1) // 8
    indices = np.arange(first_word, last_word + 1)
    first_bits = offset - lead + 8 * indices
    pad_times = start + first_bits * UI + delay
    results["latency_ui"] = measure.latency_ui(pad_times, edges[indices], UI)
    bias_current = BIAS_CURRENT - record["bias_voltage"] / BIAS_SHUNT
    results["energy_pj"] = measure.energy_pj(
        time, record["supply"], record["vdd_level"], bias_current, record["bias_voltage"],
        BIT_RATE, edges[first_word], edges[last_word])

    # slicer decisions in time order, the selected slicer's for the stream
    phases = {phase: slicer_decisions(record, phase, level) for phase in ("even", "odd")}
    order = []
    for phase, (edges_phase, decided, select, samples) in phases.items():
        for index, edge in enumerate(edges_phase):
            if edge > arrival:
                order.append((edge, phase, index))
    order.sort()
    chosen = []
    for _, phase, index in order:
        _, decided, select, _ = phases[phase]
        chosen.append(int(decided["p" if select[index] else "m"][index]))
    slicer_offset, slicer_errors, slicer_bits = measure.align(sent, chosen, SETTLE, len(chosen) - SETTLE)
    if slicer_offset + SETTLE < lead:
        raise BenchError("compared decisions start before the first transmitted bit")
    undecided = chosen[SETTLE:SETTLE + slicer_bits].count(-1)
    results.update(slicer_errors=slicer_errors, slicer_bits=slicer_bits, slicer_undecided=undecided)

    # eye of every slicer over its selected decisions
    samples, expected, selected, limits, instants = [], [], [], [], []
    for slicer in SLICERS:
        phase, polarity = slicer_phase(slicer)
        _, _, select, values = phases[phase]
        voltage, bit, mask, instant = [], [], [], []
        for position, (edge, owner, index) in enumerate(order):
            if owner != phase or position < SETTLE:
                continue
            voltage.append(values[index])
            bit.append(sent[slicer_offset + position])
            mask.append(int(select[index] == (polarity == "p")))
            instant.append((edge - start) * 1e12)
        samples.append(voltage)
        expected.append(bit)
        selected.append(mask)
        limits.append(threshold[slicer])
        instants.append(instant)
    eye, per_slicer = measure.eye_mv(samples, expected, limits, selected)
    results["eye_mv"] = eye
    results["eye_per_slicer_mv"] = dict(zip(SLICERS, per_slicer))
    eye_inputs = dict(instants_ps=instants, expected=expected, thresholds=limits, selected=selected)

    all_samples = np.array([phases[phase][3][index] for _, phase, index in order])
    results["cursors"] = cursors(all_samples[SETTLE:], sent, slicer_offset + SETTLE, len(order) - SETTLE)
    results["fold_reference"] = float(next(edge for edge, phase, _ in order if phase == "even"))
    results["phase_scan"] = phase_scan(record, phases, order, sent, slicer_offset, threshold)
    return results, eye_inputs


def phase_scan(record, phases, order, sent, offset, threshold):
    """Eye and cursors with every sampling edge moved by a shift, from the same slicer-input record.

    The slicer is chosen by the previous transmitted bit, and kickback at the moved edges is not
    simulated, so the scan only ranks sampling phases.
    """
    time = record["time"]
    scan = []
    for shift in SCAN_SHIFTS:
        times = np.array([phases[phase][0][index] for _, phase, index in order]) + shift
        if times[-1] > time[-1] or times[SETTLE] < time[0]:
            continue
        values = measure.sample(time, record["data"], times[SETTLE:])
        bits = np.array(sent[offset + SETTLE:offset + len(order)])
        previous = np.array(sent[offset + SETTLE - 1:offset + len(order) - 1])
        owners = [phase for _, phase, _ in order[SETTLE:]]
        samples, expected, selected, limits = [], [], [], []
        for slicer in SLICERS:
            phase, polarity = slicer_phase(slicer)
            mine = np.array([owner == phase for owner in owners])
            samples.append(values[mine])
            expected.append(bits[mine])
            selected.append((previous[mine] == (polarity == "p")).astype(int))
            limits.append(threshold[slicer])
        eye, _ = measure.eye_mv(samples, expected, limits, selected)
        fit = cursors(values, sent, offset + SETTLE, len(values))
        scan.append({"shift_ps": shift * 1e12, "eye_mv": eye, **fit})
    return scan


def plot_eye(path, record, results, threshold, start):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time = record["time"]
    reference = results["fold_reference"]
    inside = time >= start
    fold = (time[inside] - reference + UI / 2) % (2 * UI)
    data = record["data"][inside] * 1e3
    breaks = np.flatnonzero(np.diff(fold) < 0) + 1

    figure, axes = plt.subplots(figsize=(6.0, 3.6), dpi=90)
    for segment_time, segment_data in zip(np.split(fold, breaks), np.split(data, breaks)):
        axes.plot(segment_time * 1e12, segment_data, color="tab:blue", linewidth=0.4, alpha=0.5)
    for slicer, style in zip(SLICERS, ("-", "--", "-", "--")):
        phase, _ = slicer_phase(slicer)
        centre = UI / 2 if phase == "even" else 3 * UI / 2
        axes.hlines(threshold[slicer] * 1e3, (centre - UI / 2) * 1e12, (centre + UI / 2) * 1e12,
                    colors="tab:red", linestyles=style, linewidth=1.0)
    for centre in (UI / 2, 3 * UI / 2):
        axes.axvline(centre * 1e12, color="gray", linewidth=0.6)
    axes.set_xlim(0, 2 * UI * 1e12)
    axes.set_xlabel("time in two UI, even sampling edge at 400 ps (ps)")
    axes.set_ylabel("slicer input (mV)")
    axes.set_title(f"slicer input, eye {results['eye_mv']:.0f} mV, thresholds in red", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# setup

def setup_from(arguments):
    signoff = {name: os.environ.get(name) for name in
               ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")}
    if any(signoff.values()):
        missing = [name for name, value in signoff.items() if not value]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set")
        if arguments.standins is not None:
            raise BenchError("stand-ins are never used under the sign-off command")
        hand = [option for option, value in (("--boost", arguments.boost), ("--h1-code", arguments.h1_code),
                                              ("--clock-delay-ps", arguments.clock_delay_ps),
                                              ("--parameters", arguments.parameters)) if value is not None]
        if hand:
            raise BenchError(f"{', '.join(hand)} are for hand sweeps, the sign-off command trains the codes")
        rundir = pathlib.Path(signoff["SIGNOFF_DIR"])
        # the extracted arrays' parallel units as one device each, exact without mismatch
        merged = parallel.for_bench(signoff["SIGNOFF_NETLIST"], signoff["SIGNOFF_HEADER"], rundir)
        return {"header": pathlib.Path(signoff["SIGNOFF_HEADER"]),
                "netlists": [merged],
                "corner": signoff["SIGNOFF_CORNER"], "rundir": rundir}

    if not arguments.rundir:
        raise BenchError("--rundir is needed outside the sign-off command")
    rundir = pathlib.Path(arguments.rundir).absolute()
    rundir.mkdir(parents=True, exist_ok=True)
    header = rundir / "header.spice"
    header.write_text(spice.header(arguments.corner))
    netlists = sorted((ROOT / "build" / "netlist").glob("*.spice"))
    if arguments.standins is not None:
        text, blocks = standins(arguments.standins)
        path = rundir / "standins.sp"
        path.write_text(text)
        netlists = [netlist for netlist in netlists if netlist.stem not in blocks] + [path]
    elif not netlists:
        raise BenchError("no leaf netlists in build/netlist, run make netlists")
    return {"header": header, "netlists": netlists, "corner": arguments.corner, "rundir": rundir}


def standins(selection):
    """The stand-ins named in selection (all when empty), with the shared functions and models."""
    text = (ROOT / "benches" / "standins.sp").read_text()
    pieces = re.split(r"(?m)^(?=\.subckt )", text)
    shared = [line for line in pieces[0].splitlines() if line.startswith((".func", ".model"))]
    found = {piece.split()[1]: piece[:piece.index(".ends")] + ".ends\n" for piece in pieces[1:]}
    wanted = [name for name in selection.split(",") if name] or list(found)
    unknown = [name for name in wanted if name not in found]
    if unknown:
        raise BenchError(f"no stand-in for {', '.join(unknown)}")
    return "\n".join(shared) + "\n\n" + "\n".join(found[name] for name in wanted), set(wanted)


def main():
    parser = argparse.ArgumentParser(description="PRBS7 through a channel into the whole lane")
    parser.add_argument("--channel", choices=sorted(channel.LINES), required=True)
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--rundir")
    parser.add_argument("--standins", nargs="?", const="", metavar="BLOCKS",
                        help="behavioural leaves (all, or a comma list), bench bring-up only")
    parser.add_argument("--plot", help="slicer-input eye plot (png)")
    parser.add_argument("--clock-delay-ps", type=float, help="sampling delay instead of the trained one (sweeps)")
    parser.add_argument("--boost", type=int, choices=range(4), help="boost code instead of the trained one (sweeps)")
    parser.add_argument("--h1-code", type=int, choices=range(-31, 32), metavar="CODE",
                        help="signed threshold code instead of the trained one (sweeps)")
    parser.add_argument("--parameters", help="model parameters (JSON) instead of the block simulations (by hand)")
    parser.add_argument("--compare", type=int, default=COMPARE, help="compared bits, short sweep runs")
    arguments = parser.parse_args()

    try:
        setup = setup_from(arguments)
        run(setup, arguments)
    except (BenchError, RuntimeError, ValueError, OSError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        sys.exit(1)


def user_seconds():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime + resource.getrusage(resource.RUSAGE_SELF).ru_utime


def trained_codes(setup, name, arguments):
    """Block simulations at the lane's corner, one training run of rx_logic on that model, and its codes."""
    import logic

    rundir = setup["rundir"]
    began = user_seconds()
    if arguments.parameters:
        parameters = link.load_parameters(arguments.parameters)
    else:
        parameters = link.measure_parameters(setup["header"], setup["netlists"], rundir / "blocks",
                                             corner=setup["corner"], parts=link.lane_parts(name))
    link.save_parameters(parameters, rundir / "link_parameters.json")
    measured = user_seconds()

    # any failure of the training fails the bench, so the lane never runs on codes it did not find
    try:
        training = logic.train(parameters, name, MODEL_OFFSETS_MV, rundir / "training")
    except Exception as error:
        raise BenchError(f"the training run on the model failed: {error!r}") from error
    trained = user_seconds()
    missing = [key for key in ("boost", "h1", "trims", "no_code", "lock_timeout", "trace") if key not in training]
    if missing:
        raise BenchError(f"the training run ended before tracking, it has no {', '.join(missing)}")
    if training["no_code"] or training["lock_timeout"]:
        raise BenchError(f"the training run found no codes (no_code {training['no_code']}, "
                         f"lock_timeout {training['lock_timeout']})")

    # the clock source leads clk_s by the measured clock path, so the delay is taken modulo one UI
    phase = link.sampling_phase_ps(parameters, name, training["boost"])
    delay = (phase - parameters["clocks"]["clk_s_after_ckp_ps"]) % link.UI_PS
    codes = dict(boost=int(training["boost"]), h1_code=int(training["h1"]),
                 trims=[int(code) for code in training["trims"]], sampling_phase_ps=phase, clock_delay_ps=delay)
    cpu = dict(blocks_s=measured - began, training_s=trained - measured)
    return parameters, codes, training, cpu


def run(setup, arguments):
    name = arguments.channel
    compare = arguments.compare
    rundir = setup["rundir"]
    parameters, codes, training, cpu = trained_codes(setup, name, arguments)
    print(f"trained codes: boost {codes['boost']}, h1 {codes['h1_code']}, trims "
          f"{' '.join(str(code) for code in codes['trims'])}, sampling phase {codes['sampling_phase_ps']:.0f} ps, "
          f"clock delay {codes['clock_delay_ps']:.0f} ps")
    used = dict(codes)
    for key, value in (("boost", arguments.boost), ("h1_code", arguments.h1_code),
                       ("clock_delay_ps", arguments.clock_delay_ps)):
        if value is not None:
            used[key] = value
    if used != codes:
        print(f"hand codes: boost {used['boost']}, h1 {used['h1_code']}, clock delay {used['clock_delay_ps']:.0f} ps")
    boost, h1_code, clock_delay = used["boost"], used["h1_code"], used["clock_delay_ps"] * 1e-12
    values = control_values(boost, h1_code, used["trims"])
    lane_began = user_seconds()

    # pad capacitance, ctle output and slicer clock delays
    log = spice.run(input_deck(setup, values), rundir / "input")
    found = spice.numbers(log, ["common", "data_common", "esd", "output_resistance"])
    delays = clock_delays(measure.read_wrdata(rundir / "input" / "clocks.txt",
                                              ["clock_even", "clock_odd", "vdd_level"]))
    pad_bench = PAD_CAPACITANCE - found["esd"]
    if not 0 < pad_bench < PAD_CAPACITANCE:
        raise BenchError(f"rx_esd capacitance {found['esd']:.3g} F leaves no bench capacitor")

    plan = search_plan(clock_delay, delays)
    lead = search_lead(plan, channel.LINES[name].delay)
    start = TX_DELAY + lead
    stop = lane_stop(name, clock_delay, compare, lead)
    count = int(np.ceil((stop - start) / UI)) + 2
    bits = prbs.prbs7(count, SEED)
    early = prbs.prbs7(prbs.PERIOD, SEED)[-EARLY_BITS:]
    deck, vectors = lane_deck(setup, values, name, clock_delay, pad_bench, bits, lead, ([0.0, stop], [0.0, 0.0]))

    # The operating point starts from that of the reset codes (h1 and trims at 0), because at
    # slow some trained codes leave gmin and source stepping without a solution.
    reset, _ = lane_deck(setup, control_values(boost, 0, [0] * len(SLICERS)), name, clock_delay, pad_bench, bits,
                         lead, ([0.0, stop], [0.0, 0.0]))
    deck = guided(deck, operating_point(reset, rundir / "operating_point"))

    # thresholds first, then the data in the same transient
    session = spice.Session(deck, rundir / "lane")
    try:
        session.send("set wr_singlescale", "set wr_vecnames")
        threshold, pauses = search_thresholds(session, plan, found["output_resistance"], stop, rundir / "lane")
        session.send("resume", "rusage time",
                     *[f"let {vector} = {expression}" for vector, expression in vectors.items()],
                     " ".join(["wrdata", "lane.txt", *vectors]))
    except BaseException:
        session.abort()
        raise
    log = session.close()
    seconds = analysis_seconds(log)
    if len(seconds) != 2:
        raise BenchError(f"ngspice reported {len(seconds)} analysis times, not 2")

    record = measure.read_wrdata(rundir / "lane" / "lane.txt", list(vectors))
    results, eye_inputs = analyse(record, bits, early, threshold, compare, start)
    cpu["lane_s"] = user_seconds() - lane_began
    results.update(
        corner=setup["corner"], channel=name, boost=boost, h1_code=h1_code, trims=used["trims"],
        trained_codes=codes, training_trace=training["trace"], training_states=training.get("state_words"),
        model_parameters=arguments.parameters or "block simulations at this corner",
        clock_delay_ps=clock_delay * 1e12, pad_bench_ff=pad_bench * 1e15,
        esd_ff=found["esd"] * 1e15, common_v=found["common"],
        data_common_v=found["data_common"], ctle_output_ohm=found["output_resistance"],
        slicer_clock_delay_ps={phase: delay * 1e12 for phase, delay in delays.items()},
        thresholds_mv={slicer: value * 1e3 for slicer, value in threshold.items()},
        simulated_ui=stop / UI, search_ui=lead / UI, search_pauses=pauses,
        search_analysis_s=seconds[0], lane_analysis_s=seconds[1],
        standins=arguments.standins, cpu_user_s=cpu,
    )

    # model eye at the lane's own sampling instants, codes and thresholds
    try:
        model_eye, model_per_slicer = agreement.model_eye_mv(parameters, name, boost, bits, **eye_inputs)
        results.update(model_eye_mv=model_eye, model_eye_per_slicer_mv=dict(zip(SLICERS, model_per_slicer)),
                       model_error_pct=agreement.error_pct(model_eye, results["eye_mv"]))
    except ValueError as error:
        results["model_error"] = str(error)
    (rundir / "results.json").write_text(json.dumps(results, indent=2) + "\n")

    print(f"errors = {results['errors']}")
    print(f"bits = {results['bits']}")
    print(f"eye_mv = {results['eye_mv']:.1f}")
    print(f"latency_ui = {results['latency_ui']:.2f}")
    print(f"energy_pj = {results['energy_pj']:.2f}")
    print(f"cpu user s: blocks {cpu['blocks_s']:.0f}, training {cpu['training_s']:.0f}, lane {cpu['lane_s']:.0f}")
    if "model_error" in results:
        raise BenchError(f"no model comparison: {results['model_error']}")
    print(f"model_eye_mv = {results['model_eye_mv']:.1f}")
    print(f"model_error_pct = {results['model_error_pct']:.1f}")
    if arguments.plot:
        plot_start = start + results["channel_delay_ps"] * 1e-12 + (SETTLE + 8) * UI
        plot_eye(arguments.plot, record, results, threshold, plot_start)
    if results["bits"] < compare:
        raise BenchError(f"only {results['bits']} bits compared")


if __name__ == "__main__":
    main()
