#!/usr/bin/env python3
"""Preamble residue at the calibration clock over qsel and the cph delay code."""

import argparse
import json
import pathlib
import re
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
CODES = 32
LIMIT_MV = 30.0
PLACEMENT_TOLERANCE = 20e-12
SLICERS = ("evenp", "evenm", "oddp", "oddm")


class BenchError(Exception):
    pass


def numbers(log, names):
    found = {}
    for name in names:
        match = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.MULTILINE)
        if not match:
            raise BenchError(f"ngspice printed no {name}")
        found[name] = float(match.group(1))
    return found


def continued(words, width=100):
    lines, line = [], ""
    for word in words:
        if line and len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+"
        line = f"{line} {word}" if line else word
    lines.append(line)
    return "\n".join(lines)


def pwl(points, repeat=None):
    words = ["pwl("] + [f"{time:.6e} {level}" for time, level in points] + [")"]
    if repeat is not None:
        words.append(f"r={repeat:.6e}")
    return continued(words)


def deck(title, corner, body, channel_file):
    text = title + "\n" + "\n".join(body) + "\n"
    return spice.assemble(text, spice.header(corner), spice.netlists() + [channel_file])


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
    times, high, low = prbs.waveform(prbs.preamble(count), delay=TX_DELAY)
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


def control_sources(values):
    lines = ["vhigh control_high 0 {vdd}", "vlow control_low 0 0"]
    for name, level in values.items():
        rail = "control_high" if level else "control_low"
        lines.append(f"rc_{name} {rail} {name} {CONTROL_RESISTANCE:g}")
    return lines


def sweep_sources(start):
    """qsel and cph stepped through every code, one window each, qsel 0 first."""
    changes = {name: [] for name in ["qsel"] + [f"cph{bit}" for bit in range(5)]}
    for window in range(2 * CODES):
        qsel, code = divmod(window, CODES)
        levels = {"qsel": qsel, **{f"cph{bit}": (code >> bit) & 1 for bit in range(5)}}
        for name, level in levels.items():
            changes[name].append((start + window * WINDOW_PERIODS * PERIOD, level))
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
        for index, slicer in enumerate(SLICERS):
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


def clocks(delay, slicers, clocked):
    lines = clock_sources(delay) + [
        "xclkbuf ckp ckn qsel cph0 cph1 cph2 cph3 cph4 clk_i clk_ib clk_cal vdd 0 clkbuf",
        "cwclki clk_i 0 50f",
        "cwclkib clk_ib 0 50f",
        "cwclkcal clk_cal 0 30f",
        "xmux_even clk_i clk_cal cal late0 late1 late2 late3 s_even late_even vdd 0 clkmux",
        "xmux_odd clk_ib clk_cal cal late0 late1 late2 late3 s_odd late_odd vdd 0 clkmux",
        "xdeser control_low control_low clk_i clk_ib control_low w0 w1 w2 w3 w4 w5 w6 w7 vdd 0 deser",
        "xdiv clk_i control_low wclk vdd 0 clkdiv",
    ]

    # clk_s: two slicers where they are clocked, else tails and precharge devices of that size
    for phase in ("even", "odd"):
        net = f"s_{phase}"
        lines += [
            f"xdacgate_{phase} 0 {net} 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=8",
            f"cws_{phase} {net} 0 20f",
            f"cwl_{phase} late_{phase} 0 20f",
        ]
        if not (slicers and clocked):
            lines += [
                f"xtail_{phase} 0 {net} 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 m=4",
                f"xpre_{phase} vdd {net} vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=8",
            ]
    return lines


# runs

def pad_capacitor(corner, name, folder):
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
    channel_file = ROOT / "build" / "channel" / f"channel_{name}.sp"
    log = spice.run(deck("Enatrim pad capacitance", corner, body, channel_file), folder)
    esd = numbers(log, ["esd"])["esd"]
    if not 0 < esd < PAD_CAPACITANCE:
        raise BenchError(f"rx_esd capacitance {esd:.3g} F leaves no bench capacitor")
    return esd


def codes(boost, **extra):
    values = {"pre": 0, "cal": 1, "boost0": boost & 1, "boost1": boost >> 1}
    values.update({f"late{bit}": 0 for bit in range(4)})
    values.update(extra)
    return values


def probe(corner, name, pad_bench, slicers, folder):
    """Pulse peak and cursors at the CTLE output, and the clock receiver's latency."""
    arrival = TX_DELAY + channel.LINES[name].delay
    stop = max(arrival + 16 * UI, 16e-9)
    static = {"qsel": 0, **{f"cph{bit}": 0 for bit in range(5)}}
    body = [
        "vdd vdd 0 {vdd}",
        *pulse_sources(),
        *receiver(name, pad_bench, slicers, clocked=False),
        *clocks(0.0, slicers, clocked=False),
        *control_sources(codes(BOOST[name], **static)),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 2p {stop:.6g} 0 5p",
        "let data = v(datap) - v(datan)",
        "let clock_i = v(clk_i)",
        "wrdata probe.txt data clock_i",
        ".endc",
        ".end",
    ]
    channel_file = ROOT / "build" / "channel" / f"channel_{name}.sp"
    spice.run(deck(f"Enatrim pulse probe, {name} channel", corner, body, channel_file), folder)
    record = measure.read_wrdata(pathlib.Path(folder) / "probe.txt", ["data", "clock_i"])
    time, data = record["time"], record["data"]

    base = float(measure.sample(time, data, [TX_DELAY])[0])
    inside = (time > TX_DELAY) & (time < stop - 4 * UI)
    index = np.flatnonzero(inside)[np.argmax(data[inside])]
    peak = parabolic_peak(time, data, index)
    if peak + 3 * UI > time[-1]:
        raise BenchError("pulse peak too close to the end of the probe")
    cursors = measure.sample(time, data, [peak - UI, peak, peak + UI, peak + 2 * UI]) - base

    edges = residue.rising_edges(time, record["clock_i"], start=stop - 2.5 * PERIOD,
                                 level=0.5 * spice.corners()[corner]["vdd"])
    if edges.size < 2:
        raise BenchError("clk_i has too few edges at the end of the probe")
    return {
        "peak_s": peak,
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


def sweep(corner, name, pad_bench, slicers, delay, folder):
    steady = TX_DELAY + channel.LINES[name].delay + SETTLE_UI * UI
    start = steady + READ_PERIODS * PERIOD
    stop = start + 2 * CODES * WINDOW_PERIODS * PERIOD + 0.2e-9
    body = [
        "vdd vdd 0 {vdd}",
        *preamble_sources(stop),
        *receiver(name, pad_bench, slicers, clocked=True),
        *clocks(delay, slicers, clocked=True),
        *control_sources(codes(BOOST[name])),
        *sweep_sources(start),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 2p {stop:.6g} {steady - 4 * UI:.6g} 5p",
        "let data = v(datap) - v(datan)",
        "let clock_i = v(clk_i)",
        "let clock_ib = v(clk_ib)",
        "let clock_cal = v(clk_cal)",
        "wrdata sweep.txt data clock_i clock_ib clock_cal",
        ".endc",
        ".end",
    ]
    channel_file = ROOT / "build" / "channel" / f"channel_{name}.sp"
    spice.run(deck(f"Enatrim preamble residue, {name} channel", corner, body, channel_file), folder, minutes=20)
    record = measure.read_wrdata(pathlib.Path(folder) / "sweep.txt", ["data", "clock_i", "clock_ib", "clock_cal"])
    return record, steady, start


def analyse(record, corner, steady, start, target):
    time, data = record["time"], record["data"]
    level = 0.5 * spice.corners()[corner]["vdd"]

    # data clocks before the sweep, with cph 0 and qsel 0
    first, second = residue.run_samples(time, data, record["clock_i"], record["clock_ib"],
                                        start=steady, stop=start, level=level)
    edges = residue.rising_edges(time, record["clock_i"], steady, start, level)
    placement = float(np.mod(edges[0] - target + UI, PERIOD) - UI)

    # largest |v| between crossings, against clk_i
    zeros = np.sort(np.concatenate([measure.crossings(time, data, 0.0, way) for way in ("rise", "fall")]))
    zeros = zeros[(zeros >= steady) & (zeros < start)]
    if zeros.size < 3:
        raise BenchError("too few preamble crossings before the sweep")
    peaks = []
    for left, right in zip(zeros[:-1], zeros[1:]):
        inside = np.flatnonzero((time > left) & (time < right))
        if inside.size:
            peaks.append(time[inside[np.argmax(np.abs(data[inside]))]])
    peak_offset = float(np.median(np.mod(np.array(peaks) - edges[0] + UI, 2 * UI) - UI))

    # residue per window
    table = np.zeros((2, CODES))
    shifted = np.zeros(2)
    for window in range(2 * CODES):
        qsel, code = divmod(window, CODES)
        begin = start + window * WINDOW_PERIODS * PERIOD
        table[qsel, code] = residue.residue(time, data, record["clock_cal"],
                                            start=begin + PERIOD, stop=begin + WINDOW_PERIODS * PERIOD,
                                            level=level)
        if code == 0:
            cal = residue.rising_edges(time, record["clock_cal"], begin + PERIOD,
                                       begin + WINDOW_PERIODS * PERIOD, level)
            shifted[qsel] = np.mean(np.abs(measure.sample(time, data, cal + peak_offset)))

    best_qsel, best_cph = np.unravel_index(np.argmin(table), table.shape)
    return {
        "h0_minus_h1_mv": first * 1e3, "h0_plus_h1_mv": second * 1e3,
        "h0_mv": 0.5 * (first + second) * 1e3, "h1_mv": 0.5 * (second - first) * 1e3,
        "clk_i_placement_error_ps": placement * 1e12,
        "sine_peak_after_clk_i_ps": peak_offset * 1e12,
        "residue_mv": (table * 1e3).tolist(),
        "residue_mv_cph0_qsel0": table[0, 0] * 1e3, "residue_mv_cph0_qsel1": table[1, 0] * 1e3,
        "residue_mv_cph0": float(np.min(table[:, 0])) * 1e3,
        "residue_mv_cph0_clk_i_at_sine_peak": float(np.min(shifted)) * 1e3,
        "residue_mv_best": float(table[best_qsel, best_cph]) * 1e3,
        "best_cph": int(best_cph), "best_qsel": int(best_qsel),
    }


def plot(path, results, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.0, 3.4), dpi=90)
    for qsel, style in ((0, "o-"), (1, "s--")):
        axes.plot(range(CODES), results["residue_mv"][qsel], style, markersize=3, label=f"qsel {qsel}")
    axes.axhline(LIMIT_MV, color="tab:red", linewidth=0.8)
    axes.set_xlabel("cph code")
    axes.set_ylabel("residue s at clk_cal (mV)")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def run(arguments):
    name, corner = arguments.channel, arguments.corner
    rundir = pathlib.Path(arguments.rundir).absolute()
    channel_file = ROOT / "build" / "channel" / f"channel_{name}.sp"
    if not channel_file.is_file():
        raise BenchError(f"missing {channel_file}, run make channels")
    slicers = (ROOT / "build" / "netlist" / "slicer.spice").is_file()

    esd = pad_capacitor(corner, name, rundir / "pad")
    pad_bench = PAD_CAPACITANCE - esd

    # clk_i on the second bit of a run, at the pulse peak
    found = probe(corner, name, pad_bench, slicers, rundir / "probe")
    chain = found["peak_s"] - (TX_DELAY + UI / 2)
    target = TX_DELAY + 1.5 * UI + chain
    delay = float(np.mod(target - TX_DELAY - found["clock_latency_s"], PERIOD))

    record, steady, start = sweep(corner, name, pad_bench, slicers, delay, rundir / "sweep")
    results = analyse(record, corner, steady, start, target)
    if abs(results["clk_i_placement_error_ps"]) > PLACEMENT_TOLERANCE * 1e12:
        raise BenchError(f"clk_i landed {results['clk_i_placement_error_ps']:.1f} ps from the pulse peak")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    results.update(
        corner=corner, channel=name, boost=BOOST[name], slicer_load="slicer" if slicers else "gate pairs",
        esd_ff=esd * 1e15, pad_bench_ff=pad_bench * 1e15,
        clock_delay_ps=delay * 1e12, chain_delay_ps=chain * 1e12,
        pulse_h_minus1_mv=found["h_minus1_v"] * 1e3, pulse_h0_mv=found["h0_v"] * 1e3,
        pulse_h1_mv=found["h1_v"] * 1e3, pulse_h2_mv=found["h2_v"] * 1e3,
        cpu_s=usage.ru_utime + usage.ru_stime,
    )
    (rundir / "results.json").write_text(json.dumps(results, indent=2) + "\n")
    if arguments.plot:
        plot(arguments.plot, results, f"{name} channel, {corner}")

    for key in ("slicer_load", "esd_ff", "pad_bench_ff", "clock_delay_ps", "chain_delay_ps",
                "pulse_h_minus1_mv", "pulse_h0_mv", "pulse_h1_mv", "pulse_h2_mv",
                "h0_minus_h1_mv", "h0_plus_h1_mv", "h0_mv", "h1_mv",
                "clk_i_placement_error_ps", "sine_peak_after_clk_i_ps",
                "residue_mv_cph0_qsel0", "residue_mv_cph0_qsel1", "residue_mv_cph0",
                "residue_mv_cph0_clk_i_at_sine_peak", "residue_mv_best", "best_cph", "best_qsel", "cpu_s"):
        value = results[key]
        print(f"{key} = {value:.2f}" if isinstance(value, float) else f"{key} = {value}")


def main():
    parser = argparse.ArgumentParser(description="preamble residue at clk_cal over qsel and cph")
    parser.add_argument("--channel", choices=sorted(channel.LINES), required=True)
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--rundir", required=True)
    parser.add_argument("--plot", help="residue against cph (png)")
    arguments = parser.parse_args()
    try:
        run(arguments)
    except (BenchError, RuntimeError, ValueError, OSError, KeyError) as error:
        print(f"preamble residue bench failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
