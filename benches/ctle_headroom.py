#!/usr/bin/env python3
"""CTLE pair and tail headroom at 0.5 V of differential input, one corner a run."""

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).absolute().parent.parent
sys.path.insert(0, str(ROOT))

from enatrim import headroom, spice  # noqa: E402

DECK = ROOT / "benches" / "ctle_headroom.sp"
OPERATING_POINT = ("ctle_ocm_v", "ctle_icm_v", "ctle_source_v")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--rundir", required=True)
    parser.add_argument("--level", type=float, default=0.5, help="differential input (V) at the pads")
    arguments = parser.parse_args()

    deck = spice.assemble(DECK.read_text(), spice.header(arguments.corner), spice.netlists())
    log = spice.run(deck, arguments.rundir)
    found = spice.numbers(log, OPERATING_POINT)
    found.update(headroom.figures(headroom.read_sweep(pathlib.Path(arguments.rundir) / "ctle_headroom.txt"),
                                  arguments.level))

    print(f"corner = {arguments.corner}")
    for name, value in found.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
