"""Values that the benches take from the logic's sources."""

import argparse
import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOP = ROOT / "rtl" / "rx_logic.sv"


def parameter(name, source=TOP):
    """The decimal value of a sized parameter or localparam (16'd32768); raise where there is none."""
    text = pathlib.Path(source).read_text()
    pattern = rf"\b(?:localparam|parameter)\b[^;=]*\b{re.escape(name)}\s*=\s*\d+'d(\d+)\s*(?:[;,)]|$)"
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise RuntimeError(f"{source} defines {name} {len(found)} times as a sized decimal")
    return int(found[0])


def main():
    parser = argparse.ArgumentParser(description="print a parameter of rx_logic")
    parser.add_argument("name")
    print(parameter(parser.parse_args().name))


if __name__ == "__main__":
    main()
