#!/usr/bin/env python3
"""Preamble residue at the calibration clock over qsel and the cph delay code."""

import argparse
import hashlib
import json
import pathlib
import resource
import sys

import numpy as np

ROOT = pathlib.Path(__file__).absolute().parent.parent
sys.path.insert(0, str(ROOT))

from enatrim import channel, measure, prbs, residue, spice  # noqa: E402

UI = prbs.UNIT_INTERVAL
PERIOD = 2 * UI
TX_DELAY = 1e-9
CLOCK_EDGE = 50e-12 / 0.6
CODE_EDGE = 20e-12
PAD_CAPACITANCE = 200e-15
BIAS_CURRENT = 100e-6
BIAS_SHUNT = 1e6
CONTROL_RESISTANCE = 1e3
BOOST = {"long": 3, "short": 1}
SETTLE_UI = 40
READ_PERIODS = 4
WINDOW_PERIODS = 3
CHECK_PERIODS = 4
CODES = 64
LIMIT_MV = 30.0
PLACEMENT_TOLERANCE = 20e-12
PHASE_STEP = 5e-12
CLOCK_SETTLE = 16e-9
CHECKS = [(0, 0), (1, 0), (0, 16), (1, 16)]
SLICERS = ("evenp", "evenm", "oddp", "oddm")


class BenchError(Exception):
    pass


def pwl(points, repeat=None):
    words = ["pwl("] + [f"{time:.6e} {level}" for time, level in points] + [")"]
    if repeat is not None:
        words.append(f"r={repeat:.6e}")
    return spice.continued(words)


def deck(title, corner, body, channel_file=None):
    text = title + "\n" + "\n".join(body) + "\n"
    extra = [channel_file] if channel_file else []
    return spice.assemble(text, spice.header(corner), spice.netlists() + extra)


# stimulus

def clock_sources(delay):
    """Rail-to-rail pair whose ckp rises through vdd/2 at TX_DELAY + delay + k * PERIOD.

    Both sides rest at vdd/2 up to the first edge, which is a half edge, so that the clock
    receiver's coupling starts at its steady charge.
    """
    first = TX_DELAY + delay
    rise = [(0.0, "{vdd/2}"), (first, "{vdd/2}"), (first + CLOCK_EDGE / 2, "{vdd}"),
            (first + PERIOD / 2 - CLOCK_EDGE / 2, "{vdd}"), (first + PERIOD / 2 + CLOCK_EDGE / 2, "0"),
            (first + PERIOD - CLOCK_EDGE / 2, "0"), (first + PERIOD + CLOCK_EDGE / 2, "{vdd}")]
    opposite = {"{vdd}": "0", "0": "{vdd}", "{vdd/2}": "{vdd/2}"}
    fall = [(time, opposite[level]) for time, level in rise]
    repeat = first + CLOCK_EDGE / 2
    return [
        f"vckp cksp 0 {pwl(rise, repeat)}",
        f"vckn cksn 0 {pwl(fall, repeat)}",
        "rckp cksp ckp 50",
        "rckn cksn ckn 50",
    ]


def preamble_sources(stop):
    count = int(np.ceil((stop - TX_DELAY) / UI)) + 4
    count += -count % 4
    times, high, low = prbs.waveform(prbs.preamble(count), delay=TX_DELAY, rest=True)
    return [
        f"vtxp txsp 0 {prbs.pwl_text(times, high)}",
        f"vtxn txsn 0 {prbs.pwl_text(times, low)}",
    ]


def pulse_sources():
    """One bit at the preamble's level from rest at zero differential, centred on TX_DELAY + UI/2."""
    edge = prbs.EDGE
    times = [0.0, TX_DELAY - edge / 2, TX_DELAY + edge / 2, TX_DELAY + UI - edge / 2, TX_DELAY + UI + edge / 2]
    steps = [0.0, 0.0, prbs.SWING, prbs.SWING, 0.0]
    high = [prbs.COMMON + step for step in steps]
    low = [prbs.COMMON - step for step in steps]
    return [
        f"vtxp txsp 0 {prbs.pwl_text(times, high)}",
        f"vtxn txsn 0 {prbs.pwl_text(times, low)}",
    ]


def schedule_sources(start, schedule, periods=WINDOW_PERIODS):
    """qsel and cph held for one window per (qsel, cph) pair, from start on."""
    changes = {name: [] for name in ["qsel"] + [f"cph{bit}" for bit in range(6)]}
    for window, (qsel, code) in enumerate(schedule):
        levels = {"qsel": qsel, **{f"cph{bit}": (code >> bit) & 1 for bit in range(6)}}
        for name, level in levels.items():
            changes[name].append((start + window * periods * PERIOD, level))
    lines = []
    for name, steps in changes.items():
        points, level = [(0.0, "0")], 0
        for time, wanted in steps:
            if wanted != level:
                points += [(time, "{vdd}" if level else "0"), (time + CODE_EDGE, "{vdd}" if wanted else "0")]
                level = wanted
        lines += [f"vs_{name} s_{name} 0 {pwl(points)}", f"rc_{name} s_{name} {name} {CONTROL_RESISTANCE:g}"]
    return lines


# receiver and its loads

def receiver(name, pad_bench, slicers, clocked):
    lines = [
        "rtxp txsp txp 50",
        "rtxn txsn txn 50",
        f"xchannel txp txn padp padn 0 channel_{name}",
        "xesdp padp vdd 0 rx_esd",
        "xesdn padn vdd 0 rx_esd",
        f"cpadp padp 0 {pad_bench:.6g}",
        f"cpadn padn 0 {pad_bench:.6g}",
        "xterm padp padn vcm pre vdd 0 rx_term",
        f"ibias 0 ibias {BIAS_CURRENT:g}",
        f"rbias ibias 0 {BIAS_SHUNT:g}",
        "xbias ibias nbias_ctle nbias_dac vdd 0 bias",
        "cwnctle nbias_ctle 0 40f",
        "xctle padp padn datap datan boost0 boost1 nbias_ctle vdd 0 ctle",
        "cwdatap datap 0 30f",
        "cwdatan datan 0 30f",
    ]

    # slicers on clk_s during calibration, held in precharge for the pulse
    if slicers:
        for slicer in SLICERS:
            clock = ("s_even" if slicer.startswith("even") else "s_odd") if clocked else "control_low"
            lines += [
                f"x{slicer} datap datan {clock} op_{slicer} on_{slicer} thp_{slicer} thn_{slicer} "
                f"trp_{slicer} trn_{slicer} vdd 0 slicer",
                f"cop_{slicer} op_{slicer} 0 5f",
                f"con_{slicer} on_{slicer} 0 5f",
            ]
    else:
        lines += [
            "vgatedrain gatedrain 0 1",
            "xgatep gatedrain datap 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=4",
            "xgaten gatedrain datan 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=4",
        ]
    return lines


def clocks(delay, slicers_clocked):
    lines = clock_sources(delay) + [
        "xesdckp ckp vdd 0 rx_esd",
        "xesdckn ckn vdd 0 rx_esd",
        "xclkbuf ckp ckn qsel cph0 cph1 cph2 cph3 cph4 cph5 clk_i clk_ib clk_cal vdd 0 clkbuf",
        "cwclki clk_i 0 50f",
        "cwclkib clk_ib 0 50f",
        "cwclkcal clk_cal 0 30f",
        "xmux_even clk_i clk_cal cal late0 late1 late2 late3 late4 late5 late6 s_even late_even vdd 0 clkmux",
        "xmux_odd clk_ib clk_cal cal late0 late1 late2 late3 late4 late5 late6 s_odd late_odd vdd 0 clkmux",
    ]

    # flip-flop clock inputs of the deserialiser and divider (4 on clk_i, 8 on clk_ib) as
    # inverters of the same gate width, to keep the long sweeps short
    for net, flops in (("clk_i", 4), ("clk_ib", 8)):
        lines += [
            f"xffn_{net} ff_{net} {net} 0 0 sg13_lv_nmos w={0.75 * flops:g}u l=0.13u ng=1 m=1",
            f"xffp_{net} ff_{net} {net} vdd vdd sg13_lv_pmos w={1.05 * flops:g}u l=0.13u ng=1 m=1",
            f"cff_{net} ff_{net} 0 5f",
        ]

    # clk_s: the slicers where they are clocked, else tails and precharge devices of that size
    for phase in ("even", "odd"):
        net = f"s_{phase}"
        lines += [
            f"xdacgate_{phase} 0 {net} 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=8",
            f"cws_{phase} {net} 0 20f",
            f"cwl_{phase} late_{phase} 0 20f",
        ]
        if not slicers_clocked:
            lines += [
                f"xtail_{phase} 0 {net} 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 m=4",
                f"xpre_{phase} vdd {net} vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=8",
            ]
    return lines


# runs

def pad_capacitor(corner, folder):
    body = [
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
    log = spice.run(deck("Enatrim pad capacitance", corner, body), folder)
    esd = spice.numbers(log, ["esd"])["esd"]
    if not 0 < esd < PAD_CAPACITANCE:
        raise BenchError(f"rx_esd capacitance {esd:.3g} F leaves no bench capacitor")
    return esd


def codes(boost=None, **extra):
    values = {"pre": 0, "cal": 1}
    if boost is not None:
        values.update(boost0=boost & 1, boost1=boost >> 1)
    values.update({f"late{bit}": 0 for bit in range(7)})
    values.update(extra)
    return values


def channel_file(name):
    path = ROOT / "build" / "channel" / f"channel_{name}.sp"
    if not path.is_file():
        raise BenchError(f"missing {path}, run make channels")
    return path


def probe(corner, name, boost, pad_bench, slicers, folder):
    """Pulse at the CTLE output and the clock receiver's latency from ckp to clk_i."""
    arrival = TX_DELAY + channel.LINES[name].delay
    stop = max(arrival + 16 * UI, 16e-9)
    static = {"qsel": 0, **{f"cph{bit}": 0 for bit in range(6)}}
    body = [
        "vdd vdd 0 {vdd}",
        *pulse_sources(),
        *receiver(name, pad_bench, slicers, clocked=False),
        *clocks(0.0, slicers_clocked=False),
        *spice.control_sources(codes(boost, **static), CONTROL_RESISTANCE),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 2p {stop:.6g} 0 10p",
        "let data = v(datap) - v(datan)",
        "let clock_i = v(clk_i)",
        "wrdata probe.txt data clock_i",
        ".endc",
        ".end",
    ]
    spice.run(deck(f"Enatrim pulse probe, {name} channel", corner, body, channel_file(name)), folder)
    record = measure.read_wrdata(pathlib.Path(folder) / "probe.txt", ["data", "clock_i"])
    time, data = record["time"], record["data"]

    # centre between the half-height points, because a saturated pulse peaks at its front
    base = float(measure.sample(time, data, [TX_DELAY])[0])
    inside = (time > TX_DELAY) & (time < stop - 4 * UI)
    index = np.flatnonzero(inside)[np.argmax(data[inside])]
    peak = parabolic_peak(time, data, index)
    half = base + 0.5 * (float(np.max(data[inside])) - base)
    before = measure.crossings(time, data, half, "rise")
    after = measure.crossings(time, data, half, "fall")
    before, after = before[before <= peak], after[after >= peak]
    if before.size == 0 or after.size == 0:
        raise BenchError("pulse has no half-height points around its peak")
    centre = 0.5 * (before[-1] + after[0])
    if centre + 3 * UI > time[-1]:
        raise BenchError("pulse centre too close to the end of the probe")
    cursors = measure.sample(time, data, [centre - UI, centre, centre + UI, centre + 2 * UI]) - base

    edges = residue.rising_edges(time, record["clock_i"], start=stop - 2.5 * PERIOD,
                                 level=0.5 * spice.corners()[corner]["vdd"])
    if edges.size < 2:
        raise BenchError("clk_i has too few edges at the end of the probe")
    return {
        "centre_s": centre, "peak_s": peak, "width_s": after[0] - before[-1],
        "h_minus1_v": float(cursors[0]), "h0_v": float(cursors[1]),
        "h1_v": float(cursors[2]), "h2_v": float(cursors[3]),
        "clock_latency_s": float(np.mod(edges[-1] - TX_DELAY, PERIOD)),
    }


def parabolic_peak(time, data, index):
    if not 0 < index < time.size - 1:
        raise BenchError("pulse peak at the edge of the record")
    t0, t1, t2 = time[index - 1:index + 2]
    v0, v1, v2 = data[index - 1:index + 2]
    fit = np.polyfit([t0 - t1, 0.0, t2 - t1], [v0, v1, v2], 2)
    if fit[0] >= 0:
        return float(t1)
    return float(t1 - fit[1] / (2 * fit[0]))


def sweep_schedule():
    gray = [index ^ (index >> 1) for index in range(CODES)]
    return [(0, code) for code in gray] + [(1, code) for code in reversed(gray)]


def clock_sweep(corner, delay, folder):
    """Offset of the clk_cal edge from the clk_i edge before it, per (qsel, cph).

    The codes go in Gray order, forward at qsel 0 and back at qsel 1, and only the last edge
    of a window is used, because a switched delay capacitor needs about two clock periods to
    settle after its switch opens.
    """
    start = CLOCK_SETTLE
    schedule = sweep_schedule()
    stop = start + len(schedule) * WINDOW_PERIODS * PERIOD + 0.2e-9
    body = [
        "vdd vdd 0 {vdd}",
        *clocks(delay, slicers_clocked=False),
        *spice.control_sources(codes(), CONTROL_RESISTANCE),
        *schedule_sources(start, schedule),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 2p {stop:.6g} {start - 2 * PERIOD:.6g} 10p",
        "let clock_i = v(clk_i)",
        "let clock_cal = v(clk_cal)",
        "wrdata clocks.txt clock_i clock_cal",
        ".endc",
        ".end",
    ]
    spice.run(deck("Enatrim calibration clock sweep", corner, body), folder)
    return clock_offsets(folder, corner)


def clock_offsets(folder, corner):
    """Offsets from a clock sweep's record; they do not depend on the channel or the clock delay."""
    folder = pathlib.Path(folder).absolute()
    header = (folder / "deck.sp").read_text().splitlines()[1]
    if header != f"* {corner}":
        raise BenchError(f"clock sweep in {folder} was run at {header[2:]!r}, not {corner}")
    start = CLOCK_SETTLE
    schedule = sweep_schedule()
    record = measure.read_wrdata(folder / "clocks.txt", ["clock_i", "clock_cal"])
    time = record["time"]
    level = 0.5 * spice.corners()[corner]["vdd"]
    data_edges = residue.rising_edges(time, record["clock_i"], level=level)

    offsets = np.zeros((2, CODES))
    for window, (qsel, code) in enumerate(schedule):
        end = start + (window + 1) * WINDOW_PERIODS * PERIOD
        cal = residue.rising_edges(time, record["clock_cal"], end - PERIOD, end, level)
        if cal.size == 0:
            offsets[qsel, code] = np.nan
            continue
        before = np.searchsorted(data_edges, cal, side="right") - 1
        if before[-1] < 0:
            raise BenchError("clk_cal edge before the first clk_i edge")
        offsets[qsel, code] = float(cal[-1] - data_edges[before[-1]])
    return offsets


def steady_run(corner, name, boost, pad_bench, slicers, delay, folder):
    steady = TX_DELAY + channel.LINES[name].delay + SETTLE_UI * UI
    start = steady + READ_PERIODS * PERIOD
    stop = start + len(CHECKS) * CHECK_PERIODS * PERIOD + 0.2e-9
    body = [
        "vdd vdd 0 {vdd}",
        *preamble_sources(stop),
        *receiver(name, pad_bench, slicers, clocked=True),
        *clocks(delay, slicers_clocked=slicers),
        *spice.control_sources(codes(boost), CONTROL_RESISTANCE),
        *schedule_sources(start, CHECKS, CHECK_PERIODS),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 2p {stop:.6g} {steady - 4 * UI:.6g} 10p",
        "let data = v(datap) - v(datan)",
        "let clock_i = v(clk_i)",
        "let clock_ib = v(clk_ib)",
        "let clock_cal = v(clk_cal)",
        "wrdata steady.txt data clock_i clock_ib clock_cal",
        ".endc",
        ".end",
    ]
    spice.run(deck(f"Enatrim preamble residue, {name} channel", corner, body, channel_file(name)),
              folder)
    record = measure.read_wrdata(pathlib.Path(folder) / "steady.txt", ["data", "clock_i", "clock_ib", "clock_cal"])
    return record, steady, start


def analyse(record, offsets, corner, steady, start, target):
    time, data = record["time"], record["data"]
    level = 0.5 * spice.corners()[corner]["vdd"]

    # data clocks before the checks, with cph 0 and qsel 0
    first, second = residue.run_samples(time, data, record["clock_i"], record["clock_ib"],
                                        start=steady, stop=start, level=level)
    edges = residue.rising_edges(time, record["clock_i"], steady, start, level)
    placement = float(np.mod(edges[0] - target + UI, PERIOD) - UI)

    # largest |v| between crossings, against clk_i
    zeros = np.sort(np.concatenate([measure.crossings(time, data, 0.0, way) for way in ("rise", "fall")]))
    zeros = zeros[(zeros >= steady) & (zeros < start)]
    if zeros.size < 3:
        raise BenchError("too few preamble crossings before the checks")
    peaks = []
    for left, right in zip(zeros[:-1], zeros[1:]):
        inside = np.flatnonzero((time > left) & (time < right))
        if inside.size:
            peaks.append(time[inside[np.argmax(np.abs(data[inside]))]])
    peak_offset = float(np.median(np.mod(np.array(peaks) - edges[0] + UI, PERIOD) - UI))

    # every code from the steady waveform, each clk_i edge moved by that code's clk_cal offset
    def folded(offset):
        shifted = np.interp(time - offset, time, record["clock_i"])
        return residue.residue(time, data, shifted, start=edges[0] + offset - PERIOD / 4,
                               stop=edges[-1] + offset + PERIOD / 4, level=level)

    table = np.array([[folded(offsets[qsel, code]) if np.isfinite(offsets[qsel, code]) else np.nan
                       for code in range(CODES)] for qsel in (0, 1)])
    at_sine_peak = min(folded(offsets[qsel, 0] + peak_offset) for qsel in (0, 1))
    plan = min(folded(PERIOD / 4), folded(3 * PERIOD / 4))

    # phases around the best one where s stays within the limit, against the largest cph step
    grid = np.arange(0.0, PERIOD, PHASE_STEP)
    curve = np.array([folded(offset) for offset in grid])
    lowest = int(np.argmin(curve))
    inside = np.roll(curve, -lowest) <= LIMIT_MV * 1e-3
    if inside.all():
        window = PERIOD
    else:
        window = (int(np.argmin(inside)) + int(np.argmin(inside[::-1]))) * PHASE_STEP
    steps = []
    for qsel in (0, 1):
        live = offsets[qsel][np.isfinite(offsets[qsel])]
        steps.append(np.diff(np.unwrap(live * 2 * np.pi / PERIOD)) * PERIOD / (2 * np.pi))
    step_max = float(max(np.max(np.abs(step)) for step in steps))

    # the same codes at the real clk_cal edges
    direct, placed = {}, {}
    for index, (qsel, code) in enumerate(CHECKS):
        end = start + (index + 1) * CHECK_PERIODS * PERIOD
        direct[(qsel, code)] = residue.residue(time, data, record["clock_cal"], start=end - 2 * PERIOD,
                                               stop=end, level=level)
        cal = residue.rising_edges(time, record["clock_cal"], end - PERIOD, end, level)
        before = residue.rising_edges(time, record["clock_i"], end - 2 * PERIOD, cal[0], level)
        placed[(qsel, code)] = float(cal[0] - before[-1])
    mismatch = max(abs(direct[key] - table[key]) for key in direct)

    best_qsel, best_cph = np.unravel_index(np.nanargmin(table), table.shape)
    return {
        "h0_minus_h1_mv": first * 1e3, "h0_plus_h1_mv": second * 1e3,
        "h0_mv": 0.5 * (first + second) * 1e3, "h1_mv": 0.5 * (second - first) * 1e3,
        "clk_i_placement_error_ps": placement * 1e12,
        "sine_peak_after_clk_i_ps": peak_offset * 1e12,
        "residue_mv": [[None if np.isnan(value) else value * 1e3 for value in row] for row in table],
        "cal_offset_ps": [[None if np.isnan(value) else value * 1e12 for value in row] for row in offsets],
        "dead_codes": [f"qsel{qsel}_cph{code}" for qsel in (0, 1) for code in range(CODES)
                       if not np.isfinite(offsets[qsel, code])],
        "direct_mv": {f"qsel{qsel}_cph{code}": value * 1e3 for (qsel, code), value in direct.items()},
        "fold_mismatch_mv": mismatch * 1e3,
        "direct_offset_ps": {f"qsel{qsel}_cph{code}": value * 1e12 for (qsel, code), value in placed.items()},
        "residue_mv_cph0_qsel0": direct[(0, 0)] * 1e3, "residue_mv_cph0_qsel1": direct[(1, 0)] * 1e3,
        "residue_mv_cph0": min(direct[(0, 0)], direct[(1, 0)]) * 1e3,
        "residue_mv_cph0_clk_i_at_sine_peak": at_sine_peak * 1e3,
        "residue_mv_plan_quadrature": plan * 1e3,
        "residue_mv_any_phase": float(curve[lowest]) * 1e3,
        "best_phase_after_clk_i_ps": float(grid[lowest]) * 1e12,
        "residue_mv_phase": (curve * 1e3).tolist(),
        "window_within_limit_ps": window * 1e12,
        "cph_step_max_ps": step_max * 1e12,
        "cal_offset_cph0_qsel0_ps": offsets[0, 0] * 1e12,
        "residue_mv_best": float(table[best_qsel, best_cph]) * 1e3,
        "best_cph": int(best_cph), "best_qsel": int(best_qsel),
    }


def plot(path, results, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (codes_axes, phase_axes) = plt.subplots(1, 2, figsize=(9.0, 3.4), dpi=90)
    for qsel, style in ((0, "o-"), (1, "s--")):
        values = [np.nan if value is None else value for value in results["residue_mv"][qsel]]
        codes_axes.plot(range(CODES), values, style, markersize=3, label=f"qsel {qsel}")
    codes_axes.set_xlabel("cph code")
    codes_axes.set_ylabel("residue s at clk_cal (mV)")
    codes_axes.set_title(f"{title}, clk_cal offsets from the clock sweep", fontsize=9)
    codes_axes.legend(fontsize=8)

    phase = np.arange(len(results["residue_mv_phase"])) * PHASE_STEP * 1e12
    phase_axes.plot(phase, results["residue_mv_phase"], linewidth=1.0)
    phase_axes.axvline(PERIOD / 4 * 1e12, color="gray", linewidth=0.6)
    phase_axes.set_xlabel("sampling instant after clk_i (ps)")
    phase_axes.set_title("residue against sampling phase, 90 degrees in gray", fontsize=9)
    for axes in (codes_axes, phase_axes):
        axes.axhline(LIMIT_MV, color="tab:red", linewidth=0.8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def run(arguments):
    name, corner = arguments.channel, arguments.corner
    boost = BOOST[name] if arguments.boost is None else arguments.boost
    rundir = pathlib.Path(arguments.rundir).absolute()
    channel_file(name)
    slicers = (ROOT / "build" / "netlist" / "slicer.spice").is_file()

    esd = pad_capacitor(corner, rundir / "pad")
    pad_bench = PAD_CAPACITANCE - esd

    # clk_i on the second bit of a run, at the centre of the pulse
    found = probe(corner, name, boost, pad_bench, slicers, rundir / "probe")
    chain = found["centre_s"] - (TX_DELAY + UI / 2)
    target = TX_DELAY + 1.5 * UI + chain
    delay = float(np.mod(target - TX_DELAY - found["clock_latency_s"], PERIOD))

    if arguments.reuse_clocks:
        offsets = clock_offsets(pathlib.Path(arguments.reuse_clocks) / "clocks", corner)
    else:
        offsets = clock_sweep(corner, delay, rundir / "clocks")
    record, steady, start = steady_run(corner, name, boost, pad_bench, slicers, delay, rundir / "steady")
    results = analyse(record, offsets, corner, steady, start, target)
    if abs(results["clk_i_placement_error_ps"]) > PLACEMENT_TOLERANCE * 1e12:
        raise BenchError(f"clk_i landed {results['clk_i_placement_error_ps']:.1f} ps from the pulse centre")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    results.update(
        corner=corner, channel=name, boost=boost, slicer_load="slicer" if slicers else "gate pairs",
        esd_ff=esd * 1e15, pad_bench_ff=pad_bench * 1e15,
        clock_delay_ps=delay * 1e12, chain_delay_ps=chain * 1e12,
        pulse_width_ps=found["width_s"] * 1e12, pulse_peak_after_centre_ps=(found["peak_s"] - found["centre_s"]) * 1e12,
        pulse_h_minus1_mv=found["h_minus1_v"] * 1e3, pulse_h0_mv=found["h0_v"] * 1e3,
        pulse_h1_mv=found["h1_v"] * 1e3, pulse_h2_mv=found["h2_v"] * 1e3,
        cpu_s=usage.ru_utime + usage.ru_stime,
        netlist_md5={path.stem: hashlib.md5(path.read_bytes()).hexdigest()
                     for path in sorted((ROOT / "build" / "netlist").glob("*.spice"))},
    )
    (rundir / "results.json").write_text(json.dumps(results, indent=2) + "\n")
    if arguments.plot:
        plot(arguments.plot, results, f"{name} channel, {corner}, boost {boost}")

    for key in ("boost", "slicer_load", "esd_ff", "pad_bench_ff", "clock_delay_ps", "chain_delay_ps",
                "pulse_width_ps", "pulse_peak_after_centre_ps",
                "pulse_h_minus1_mv", "pulse_h0_mv", "pulse_h1_mv", "pulse_h2_mv",
                "h0_minus_h1_mv", "h0_plus_h1_mv", "h0_mv", "h1_mv",
                "clk_i_placement_error_ps", "sine_peak_after_clk_i_ps", "fold_mismatch_mv",
                "residue_mv_cph0_qsel0", "residue_mv_cph0_qsel1", "residue_mv_cph0",
                "residue_mv_cph0_clk_i_at_sine_peak", "cal_offset_cph0_qsel0_ps",
                "residue_mv_plan_quadrature", "residue_mv_any_phase", "best_phase_after_clk_i_ps",
                "window_within_limit_ps", "cph_step_max_ps", "residue_mv_best", "best_cph", "best_qsel", "cpu_s"):
        value = results[key]
        print(f"{key} = {value:.2f}" if isinstance(value, float) else f"{key} = {value}")
    print(f"dead_codes = {' '.join(results['dead_codes']) or 'none'}")
    if results["dead_codes"]:
        raise BenchError("clk_cal does not toggle at " + ", ".join(results["dead_codes"]))


def main():
    parser = argparse.ArgumentParser(description="preamble residue at clk_cal over qsel and cph")
    parser.add_argument("--channel", choices=sorted(channel.LINES), required=True)
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--rundir", required=True)
    parser.add_argument("--boost", type=int, choices=range(4), help="boost code other than the channel's own")
    parser.add_argument("--plot", help="residue against cph (png)")
    parser.add_argument("--reuse-clocks", metavar="RUNDIR",
                        help="clock sweep of an earlier run folder at the same corner")
    arguments = parser.parse_args()
    try:
        run(arguments)
    except (BenchError, RuntimeError, ValueError, OSError, KeyError, TypeError) as error:
        print(f"preamble residue bench failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
