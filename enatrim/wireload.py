"""Wire capacitance of each net of an extracted netlist, with the estimates it replaces."""

import argparse
import pathlib
import re
import sys

# estimates that the hand-written dfe phase carried before its core was drawn, F
ESTIMATES = {
    "inp": 8e-15, "inn": 8e-15, "clk_s": 16e-15, "clk_late": 8e-15,
    "opp": 8e-15, "onp": 8e-15, "opm": 8e-15, "onm": 8e-15,
    "xslicerp_thp": 2e-15, "xslicerp_thn": 2e-15, "xslicerp_trp": 2e-15, "xslicerp_trn": 2e-15,
    "xslicerm_thp": 2e-15, "xslicerm_thn": 2e-15, "xslicerm_trp": 2e-15, "xslicerm_trn": 2e-15,
    "yp": 2e-15, "yn": 2e-15, "sel": 8e-15, "selb": 8e-15, "nbias": 12e-15,
}

WIRE = re.compile(r"^Cw\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def wire_loads(text):
    """Total wire capacitance on each net, coupling counted on both of its nets, and of all wires."""
    loads = {}
    total = 0.0
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("Cw"):
            continue
        match = WIRE.match(line)
        if not match:
            raise ValueError(f"line {number}: unreadable wire capacitor {line.strip()!r}")
        first, second, value = match.groups()
        try:
            farad = float(value)
        except ValueError as error:
            raise ValueError(f"line {number}: unreadable value {value!r}") from error
        if farad < 0:
            raise ValueError(f"line {number}: negative capacitance")
        total += farad
        for net in {first, second} - {"0"}:
            loads[net] = loads.get(net, 0.0) + farad
    if not loads:
        raise ValueError("no wire capacitors in the netlist")
    return loads, total


def table(loads, aliases):
    rows = []
    for net, estimate in ESTIMATES.items():
        name = aliases.get(net, net)
        if name not in loads:
            raise ValueError(f"net {name} is not in the extracted netlist")
        rows.append((net, estimate, loads[name]))
    return rows


def main():
    parser = argparse.ArgumentParser(description="wire capacitance of the drawn core against the estimates")
    parser.add_argument("netlist", type=pathlib.Path)
    arguments = parser.parse_args()
    try:
        loads, total = wire_loads(arguments.netlist.read_text())
        # the integrating nodes of each slicer carry the names of the core's own nets
        aliases = {
            "xslicerp_thp": "thnodep", "xslicerp_thn": "thnoden", "xslicerp_trp": "trnodep",
            "xslicerp_trn": "trnoden", "xslicerm_thp": "thnodemp", "xslicerm_thn": "thnodemn",
            "xslicerm_trp": "trnodemp", "xslicerm_trn": "trnodemn",
        }
        rows = table(loads, aliases)
    except (OSError, ValueError) as error:
        print(f"wireload: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"{'net':14s} {'estimate_fF':>11s} {'extracted_fF':>12s}")
    for net, estimate, extracted in rows:
        print(f"{aliases.get(net, net):14s} {estimate * 1e15:11.1f} {extracted * 1e15:12.1f}")
    print(f"all wires: {total * 1e15:.0f} fF")


if __name__ == "__main__":
    main()
