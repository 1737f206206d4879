#!/usr/bin/env python3
"""Trim code stepped between 31 and 32 at swept phases of the slicer clock."""

import argparse
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).absolute().parent.parent
sys.path.insert(0, str(ROOT))

from enatrim import spice  # noqa: E402

import dac_transfer  # noqa: E402

PERIOD = 1.6e-9
FIRST_EDGE = 0.5e-9
CYCLES = 6
EDGE = 50e-12
INPUT_EDGE = 50e-12
BIT_EDGE = 30e-12
STOP = FIRST_EDGE + (CYCLES - 0.3) * PERIOD
SETTLE_STEPS = 14

# bit 5 moves ahead of bits 0 to 4, so a code caught between them is 0 or 63
BIT5_LEAD = 40e-12

# change times after a rising clock edge, coarse over the period and fine about the next edge
PHASES_PS = list(range(0, 1600, 200)) + [1500, 1540, 1560, 1570, 1580, 1590, 1610, 1620]


def deck(corner):
    body, _ = dac_transfer.deck(dac_transfer.common_mode(corner), "trim")
    text = "\n".join(body)
    # the swept trim code is replaced by the two code transitions
    text = re.sub(r"^vb_tr\d .*\n^rb_tr\d .*\n", "", text, flags=re.MULTILINE)
    text = re.sub(r"^vb_trsign .*\n^rb_trsign .*\n", "", text, flags=re.MULTILINE)
    text = text.replace(
        "vclk sclk 0 pwl(0 0 {:g} 0 {:g} {{vdd}})".format(dac_transfer.CLOCK_RISE,
                                                          dac_transfer.CLOCK_RISE + dac_transfer.EDGE),
        f"vclk sclk 0 pulse(0 {{vdd}} {FIRST_EDGE:g} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:g} {PERIOD:g})")
    lines = [
        text,
        ".param first = 2n second = 5n",
        "",
        "* code bus from logic output inverters, 31 before the first change, 32 until the second",
        ".subckt drive in out vdd vss",
        "rs in a 200",
        "xp1 b a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1",
        "xn1 b a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1",
        "xp2 out b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1",
        "xn2 out b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1",
        ".ends",
        "vsign strsp 0 0",
        "xdsign strsp trsign vdd 0 drive",
    ]
    for bit in range(6):
        lead = BIT5_LEAD if bit == 5 else 0.0
        low, high = ("0", "{vdd}") if bit == 5 else ("{vdd}", "0")
        first = f"{{first - {lead:g}}}"
        second = f"{{second - {lead:g}}}"
        lines.append(
            f"vtr{bit} str{bit} 0 pwl(0 {low} {first} {low} {{first - {lead:g} + {BIT_EDGE:g}}} {high}"
            f" {second} {high} {{second - {lead:g} + {BIT_EDGE:g}}} {low})")
        lines.append(f"xdtr{bit} str{bit} tr{bit} vdd 0 drive")
    return "\n".join(lines)


def control():
    lines = [
        ".control",
        "save v(op) v(on) v(clk) v(tr0) v(tr5)",
        "",
        "* thresholds at 31 and 32 with the code held, from the first decision",
        "let held = vector(2)",
        "let low = 0", "let high = 0", "let middle = 0", "let step = 0", "let n = 0",
        "let wrong = 0", "let undecided = 0", "let worst_phase = -1", "let cycle = 0", "let opening = 0",
        "let level = 0", "let want = 0", "let opening = 0", "let closing = 0", "let lsb = 0", "let runs = 0",
        "* every result is made before the first run, so that it lives in the constant plot",
        "let threshold31_mv = 0", "let threshold32_mv = 0", "let lsb_mv = 0", "let slot = 0",
        "let value = 0", "let count = 0",
        "compose phases values " + " ".join(f"{phase * 1e-12:g}" for phase in PHASES_PS),
        "let wrong_by_phase = 0*vector(length(phases))",
        "compose hold_first values 1 60e-12",
        "compose hold_second values 2 1",
        "while n lt 2",
        "  let value = hold_first[n]",
        "  alterparam first = $&value",
        "  let value = hold_second[n]",
        "  alterparam second = $&value",
        "  let low = -0.3",
        "  let high = 0.3",
        "  let step = 0",
        f"  while step lt {SETTLE_STEPS + 2}",
        "    let middle = (low + high)/2",
        "    alterparam vdiff = $&middle",
        "    reset",
        f"    tran 10p {FIRST_EDGE + 0.9 * PERIOD:g}",
        f"    meas tran opmax max v(op) from={FIRST_EDGE:g} to={FIRST_EDGE + 0.9 * PERIOD:g}",
        f"    meas tran onmax max v(on) from={FIRST_EDGE:g} to={FIRST_EDGE + 0.9 * PERIOD:g}",
        "    if opmax gt onmax",
        "      let high = middle",
        "    else",
        "      let low = middle",
        "    end",
        "    let step = step + 1",
        "  end",
        "  let held[n] = (low + high)/2",
        "  let n = n + 1",
        "end",
        "let threshold31_mv = 1000*held[0]",
        "let threshold32_mv = 1000*held[1]",
        "let lsb = held[0] - held[1]",
        "let lsb_mv = 1000*lsb",
        "",
        "* each phase at an input one lsb outside both thresholds, above and below",
        "while slot lt length(phases)",
        f"  let value = {FIRST_EDGE + PERIOD:g} + phases[slot]",
        "  alterparam first = $&value",
        f"  let value = {FIRST_EDGE + 3 * PERIOD:g} + phases[slot]",
        "  alterparam second = $&value",
        "  foreach side 1 -1",
        "    if $side gt 0",
        "      let level = held[0] + lsb",
        "    else",
        "      let level = held[1] - lsb",
        "    end",
        "    alterparam vdiff = $&level",
        "    reset",
        f"    tran 10p {STOP:g}",
        "    let runs = runs + 1",
        "    let cycle = 0",
        f"    while cycle lt {CYCLES}",
        f"      let opening = {FIRST_EDGE:g} + cycle*{PERIOD:g}",
        f"      let closing = opening + {0.7 * PERIOD:g}",
        "      meas tran opmax max v(op) from=$&opening to=$&closing",
        "      meas tran onmax max v(on) from=$&opening to=$&closing",
        "      if opmax lt 0.5 & onmax lt 0.5",
        "        let undecided = undecided + 1",
        "      end",
        "      if $side gt 0",
        "        let want = opmax gt onmax",
        "      else",
        "        let want = onmax gt opmax",
        "      end",
        "      if want eq 0",
        "        let wrong = wrong + 1",
        "        let wrong_by_phase[slot] = wrong_by_phase[slot] + 1",
        "        let worst_phase = 1e12*phases[slot]",
        "      end",
        "      let cycle = cycle + 1",
        "    end",
        "  end",
        "  let slot = slot + 1",
        "end",
        "let slot = 0",
        "while slot lt length(phases)",
        "  let value = 1e12*phases[slot]",
        "  let count = wrong_by_phase[slot]",
        "  echo \"phase $&value wrong $&count\"",
        "  let slot = slot + 1",
        "end",
        "print threshold31_mv threshold32_mv lsb_mv",
        "print runs wrong undecided worst_phase",
        ".endc",
        ".end",
    ]
    return lines


def main():
    parser = argparse.ArgumentParser(description="trim carry 31 to 32 and back at swept clock phases")
    parser.add_argument("--corner", action="append", required=True)
    parser.add_argument("--rundir", required=True)
    arguments = parser.parse_args()
    failed = False
    for corner in arguments.corner:
        text = deck(corner) + "\n" + "\n".join(control()) + "\n"
        log = spice.run(spice.assemble(text, spice.header(corner), spice.netlists()),
                        pathlib.Path(arguments.rundir) / corner)
        figures = spice.numbers(log, ["threshold31_mv", "threshold32_mv", "lsb_mv", "runs", "wrong",
                                      "undecided", "worst_phase"])
        phases = re.findall(r"^phase\s+(\S+)\s+wrong\s+(\S+)", log, re.MULTILINE)
        if len(phases) != len(PHASES_PS):
            raise RuntimeError(f"{len(phases)} phases printed, {len(PHASES_PS)} run")
        print(f"{corner}: " + " ".join(f"{key}={value:.4g}" for key, value in figures.items()))
        for phase, count in phases:
            print(f"  change {float(phase):.0f} ps after the clock edge: {int(float(count))} wrong")
        if figures["wrong"] or figures["undecided"] or figures["lsb_mv"] <= 0:
            failed = True
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    main()
