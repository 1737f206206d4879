#!/usr/bin/env python3
"""Slicer threshold at every code of the trim and threshold DACs, by bisection in one ngspice session."""

import argparse
import csv
import pathlib
import sys

ROOT = pathlib.Path(__file__).absolute().parent.parent
sys.path.insert(0, str(ROOT))

from enatrim import dac, spice  # noqa: E402

BIAS_CURRENT = 100e-6
BIAS_SHUNT = 1e6
CONTROL_RESISTANCE = 1e3
SOURCE_RESISTANCE = 350
CLOCK_RESISTANCE = 50
CLOCK_RISE = 300e-12
INPUT_EDGE = 50e-12
EDGE = 50e-12
STOP = 1.0e-9

# bisection: a wide first search, then a window about the code's predicted threshold
FIRST_LIMIT = 0.3
FIRST_STEPS = 13
WINDOW = {"trim": 4e-3, "threshold": 8e-3}
WINDOW_STEPS = 8

SHORT_CODES = [0, 1, -1, 2, -2, 3, -3, 4, -4, 7, -7, 8, -8, 15, -15, 16, -16, 31, -31, 32, -32, 63, -63]
BITS = {"trim": 6, "threshold": 5}
FULL = {"trim": 63, "threshold": 31}


def codes_for(which, short):
    if short:
        return [code for code in SHORT_CODES if abs(code) <= FULL[which]]
    return list(range(-FULL[which], FULL[which] + 1))


def deck(corner_vcm, measured):
    """A p slicer with both dacs, loaded and clocked as in the dfe phase."""
    swept = {"trim": [f"tr{bit}" for bit in range(6)] + ["trsign"],
             "threshold": [f"th{bit}" for bit in range(5)] + ["thsign"]}[measured]
    held = {"threshold": [f"th{bit}" for bit in range(5)] + ["thsign"],
            "trim": [f"tr{bit}" for bit in range(6)] + ["trsign"]}
    other = "trim" if measured == "threshold" else "threshold"
    lines = [
        f"Enatrim {measured} dac transfer on a p slicer",
        f".param vcm = {corner_vcm}",
        ".param vdiff = 0",
        ".param " + " ".join(f"b_{name} = 0" for name in swept),
        "vdd vdd 0 {vdd}",
        *spice.control_sources({name: 0 for name in held[other]}, CONTROL_RESISTANCE),
        "",
        "* code from the logic through its output resistance",
    ]
    for name in swept:
        lines += [f"vb_{name} s_{name} 0 {{vdd*b_{name}}}",
                  f"rb_{name} s_{name} {name} {CONTROL_RESISTANCE:g}"]
    lines += [
        "",
        "* ctle-like source, the input steps to its value before the clock",
        f"vinp srcp 0 pwl(0 {{vcm}} 100p {{vcm}} {100e-12 + INPUT_EDGE:g} {{vcm + vdiff/2}})",
        f"vinn srcn 0 pwl(0 {{vcm}} 100p {{vcm}} {100e-12 + INPUT_EDGE:g} {{vcm - vdiff/2}})",
        f"rinp srcp inp {SOURCE_RESISTANCE}",
        f"rinn srcn inn {SOURCE_RESISTANCE}",
        "cwinp inp 0 8f",
        "cwinn inn 0 8f",
        "",
        "* clock path: the clkmux driver stage into the phase's slicer clock load",
        f"vclk sclk 0 pwl(0 0 {CLOCK_RISE:g} 0 {CLOCK_RISE + EDGE:g} {{vdd}})",
        f"rclk sclk clk_data {CLOCK_RESISTANCE}",
        "xpre1 clkb clk_data vdd vdd sg13_lv_pmos w=7u l=0.13u ng=2 m=1",
        "xpre2 clkb clk_data 0 0 sg13_lv_nmos w=2.8u l=0.13u ng=1 m=1",
        "xdrv1 clk clkb vdd vdd sg13_lv_pmos w=27.5u l=0.13u ng=4 m=1",
        "xdrv2 clk clkb 0 0 sg13_lv_nmos w=11u l=0.13u ng=2 m=1",
        "cwclks clk 0 16f",
        "",
        f"ib 0 ibias {BIAS_CURRENT:g}",
        f"rb ibias 0 {BIAS_SHUNT:g}",
        "xbias ibias nctle ndac vdd 0 bias",
        "cwndac ndac 0 40f",
        "",
        "* slicer under test, threshold current on thn",
        "xslicer inp inn clk op on thp thn trp trn vdd 0 slicer",
        "xthdac th0 th1 th2 th3 th4 thsign clk ndac thn thp vdd 0 thdac",
        "xtrimdac tr0 tr1 tr2 tr3 tr4 tr5 trsign clk ndac trp trn vdd 0 trimdac",
        "cwthp thp 0 2f",
        "cwthn thn 0 2f",
        "cwtrp trp 0 2f",
        "cwtrn trn 0 2f",
        "",
        "* the m slicer on the same clock and inputs",
        "xslicerm inp inn clk opm onm thmp thmn trmp trmn vdd 0 slicer",
        "* clock inputs of its two dacs (local inverter and seven latches each)",
        "cdacclkm clk 0 8f",
        "",
        "* pd and mux inputs and wire on each output",
        ".subckt rzload in vdd vss",
        "xmuxn muxn in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1",
        "xmuxp muxp in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1",
        "xpdn pdck in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1",
        "xpdp pdck in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1",
        "cwire in vss 8f",
        ".ends",
        "xloadp op vdd 0 rzload",
        "xloadn on vdd 0 rzload",
        "xloadmp opm vdd 0 rzload",
        "xloadmn onm vdd 0 rzload",
    ]
    return lines, swept


def control(codes, swept, measured):
    bits = BITS[measured]
    window = WINDOW[measured]
    lines = [
        ".control",
        "save v(op) v(on) v(clk)",
        "compose codes values " + " ".join(f"({code})" for code in codes),
        "let count = length(codes)",
        "let threshold = vector(count)",
        "let undecided = 0",
        "let widened = 0",
        "let low = 0", "let high = 0", "let middle = 0", "let steps = 0", "let step = 0",
        "let centre = 0", "let slope = 0", "let magnitude = 0", "let rest = 0", "let value = 0",
        "let touched = 0", "let code = 0", "let n = 0",
        "while n lt count",
        "  let code = codes[n]",
        "  let magnitude = abs(code)",
        "  let rest = magnitude",
    ]
    for bit in range(bits):
        lines += [
            "  let value = rest - 2*floor(rest/2)",
            f"  alterparam b_{swept[bit]} = $&value",
            "  let rest = floor(rest/2)",
        ]
    lines += [
        "  let value = code lt 0",
        f"  alterparam b_{swept[bits]} = $&value",
        "",
        "  * window about the prediction from the codes measured so far",
        "  let low = -" + repr(FIRST_LIMIT),
        "  let high = " + repr(FIRST_LIMIT),
        f"  let steps = {FIRST_STEPS}",
        "  if n gt 1",
        "    let slope = (threshold[n-1] - threshold[0])/(codes[n-1] - codes[0])",
        "    let centre = threshold[n-1] + slope*(code - codes[n-1])",
        f"    let low = centre - {window!r} - abs(slope*(code - codes[n-1]))/2",
        f"    let high = centre + {window!r} + abs(slope*(code - codes[n-1]))/2",
        f"    let steps = {WINDOW_STEPS}",
        "  end",
        "  let touched = 1",
        "  while touched gt 0",
        "    let touched = 0",
        "    let step = 0",
        "    let edgelow = low",
        "    let edgehigh = high",
        "    while step lt steps",
        "      let middle = (low + high)/2",
        "      alterparam vdiff = $&middle",
        "      reset",
        f"      tran 10p {STOP:g}",
        f"      meas tran opmax max v(op) from={CLOCK_RISE:g} to={STOP:g}",
        f"      meas tran onmax max v(on) from={CLOCK_RISE:g} to={STOP:g}",
        "      if opmax lt 0.5 & onmax lt 0.5",
        "        let undecided = undecided + 1",
        "      end",
        "      if opmax gt onmax",
        "        let high = middle",
        "      else",
        "        let low = middle",
        "      end",
        "      let step = step + 1",
        "    end",
        "    * a result against a window edge is searched again over the whole range",
        "    if (low eq edgelow | high eq edgehigh) & steps lt " + str(FIRST_STEPS),
        "      let touched = 1",
        "      let widened = widened + 1",
        "      let low = -" + repr(FIRST_LIMIT),
        "      let high = " + repr(FIRST_LIMIT),
        f"      let steps = {FIRST_STEPS}",
        "    end",
        "  end",
        "  let threshold[n] = (low + high)/2",
        "  let n = n + 1",
        "end",
        "",
        "let n = 0",
        "while n lt count",
        "  let code = codes[n]",
        "  let value = 1000*threshold[n]",
        "  echo \"point $&code $&value\"",
        "  let n = n + 1",
        "end",
        "print undecided widened",
        ".endc",
        ".end",
    ]
    return lines


def common_mode(corner):
    vdd = spice.corners()[corner]["vdd"]
    return 0.70 if vdd < 1.17 else (1.05 if vdd > 1.23 else 0.90)


def measure(measured, corner, short, rundir, logs_only=False):
    codes = codes_for(measured, short)
    if logs_only:
        log = (pathlib.Path(rundir) / "ngspice.log").read_text()
    else:
        body, swept = deck(common_mode(corner), measured)
        text = "\n".join(body + control(codes, swept, measured)) + "\n"
        full = spice.assemble(text, spice.header(corner), spice.netlists())
        log = spice.run(full, rundir)
    points = dac.parse_points(log, codes)
    figures = spice.numbers(log, ["undecided", "widened"])
    print(f"{measured} {corner}: {int(figures['undecided'])} decisions still open at the end of the run,"
          f" {int(figures['widened'])} windows widened")
    return points


def main():
    parser = argparse.ArgumentParser(description="trim and threshold dac transfer on the slicer")
    parser.add_argument("--corner", action="append", required=True)
    parser.add_argument("--dac", choices=("trim", "threshold"), action="append")
    parser.add_argument("--short", action="store_true", help="the short code set")
    parser.add_argument("--rundir", required=True)
    parser.add_argument("--table", help="csv of every threshold")
    parser.add_argument("--logs-only", action="store_true",
                        help="read the ngspice logs that an earlier run left in rundir")
    arguments = parser.parse_args()
    rows = []
    for corner in arguments.corner:
        for measured in arguments.dac or ("trim", "threshold"):
            folder = pathlib.Path(arguments.rundir) / f"{measured}_{corner}"
            points = measure(measured, corner, arguments.short, folder, arguments.logs_only)
            summary = dac.summarise(points, dac.POLARITY[measured])
            print(f"{measured} {corner}: " + " ".join(f"{key}={value:.4g}" for key, value in summary.items()))
            rows += [(measured, corner, code, threshold) for code, threshold in points]
    if arguments.table:
        with open(arguments.table, "w", newline="") as handle:
            command = " ".join(["python3", "benches/dac_transfer.py", *sys.argv[1:]])
            handle.write(f"# generated by {command}, schematic, do not edit\n")
            writer = csv.writer(handle)
            writer.writerow(["dac", "corner", "code", "threshold_mv"])
            for measured, corner, code, threshold in rows:
                writer.writerow([measured, corner, code, f"{threshold:.4f}"])


if __name__ == "__main__":
    main()
