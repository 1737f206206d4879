"""Exact merging of the parallel devices of an extracted SPICE netlist.

Under the kit's mismatch sections every instance draws its own deviations, so merged units would
no longer average them. A bench with mismatch therefore keeps the netlist as extracted.
"""

import argparse
import dataclasses
import pathlib
import re
import sys

# kit devices whose subcircuit passes m on to every element inside (checked in tests/test_parallel.py)
MERGEABLE = frozenset({"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim"})
MOS = frozenset({"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"})

PASSED_CARDS = {".param", ".global", ".model", ".include", ".inc", ".lib", ".option", ".options"}
TOKEN = re.compile(r"""(?:[^\s'"{}]|'[^']*'|"[^"]*"|\{[^{}]*\})+""")
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}
MISMATCH = re.compile(r"^\s*\.(lib\s.*(_mismatch|_mm|_stat)\s*$|param\s.*mc_(mm|pr)_switch\s*=\s*1)",
                      re.IGNORECASE | re.MULTILINE)


class NetlistError(ValueError):
    pass


def value_of(text):
    """A SPICE number with its scale suffix, or None for an expression or a name."""
    match = NUMBER.match(text)
    if not match:
        return None
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def formatted(value):
    if value == int(value) and abs(value) < 1e15:
        return str(int(value))
    return f"{value:.15g}"


@dataclasses.dataclass
class Device:
    name: str
    nodes: tuple
    model: str
    parameters: list
    line: str
    value: float = None

    @property
    def kind(self):
        return self.name[0].lower()

    def parameter(self, key):
        for name, value in self.parameters:
            if name == key:
                return value
        return None

    def multiplier(self):
        text = self.parameter("m")
        if text is None:
            return 1.0
        value = value_of(text)
        if value is None or value <= 0:
            raise NetlistError(f"{self.name}: m={text} is not a positive number")
        return value

    def group(self):
        """Devices with equal groups are exactly parallel, or None for a device kept alone."""
        if self.kind == "x" and self.model in MERGEABLE:
            rest = tuple(sorted((key, value) for key, value in self.parameters if key != "m"))
            return ("x", self.model, self.nodes, rest)
        if self.kind == "c" and self.value is not None and not self.parameters:
            return ("c", tuple(sorted(self.nodes)))
        return None


@dataclasses.dataclass
class Subcircuit:
    name: str
    items: list

    def devices(self):
        return [item for item in self.items if isinstance(item, Device)]


def logical_lines(text):
    """Lines with their continuations joined, numbered from 1 as in the file."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if stripped.startswith("+"):
            if not lines or lines[-1][1].lstrip().startswith("*") or not lines[-1][1].strip():
                raise NetlistError(f"line {number}: continuation without a card before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:].strip())
        else:
            lines.append((number, raw.rstrip()))
    return lines


def tokens(text, number):
    if ";" in text or re.search(r"(^|\s)\$", text):
        raise NetlistError(f"line {number}: inline comments are not read: {text.strip()!r}")
    found = TOKEN.findall(text)
    if "".join(found) != re.sub(r"\s+", "", text):
        raise NetlistError(f"line {number}: unbalanced quote or brace: {text.strip()!r}")
    joined = []
    for token in found:
        if joined and (token.startswith("=") or joined[-1].endswith("=")):
            joined[-1] += token
        else:
            joined.append(token)
    return joined


def parameters_of(words, number):
    found = []
    for word in words:
        key, separator, value = word.partition("=")
        if not separator or not key or not value:
            raise NetlistError(f"line {number}: {word!r} is not a parameter")
        key = key.lower()
        if any(key == name for name, _ in found):
            raise NetlistError(f"line {number}: parameter {key} given twice")
        found.append((key, value))
    return found


def device(words, line, number):
    name = words[0]
    kind = name[0].lower()
    if kind == "x":
        split = next((index for index, word in enumerate(words) if "=" in word), len(words))
        if split < 3:
            raise NetlistError(f"line {number}: instance {name} has no nodes or no subcircuit")
        return Device(name, tuple(word.lower() for word in words[1:split - 1]), words[split - 1].lower(),
                      parameters_of(words[split:], number), line)
    if kind in "cr":
        if len(words) < 4 or "=" in "".join(words[1:4]):
            raise NetlistError(f"line {number}: {name} needs two nodes and a value")
        parameters = parameters_of(words[4:], number)
        return Device(name, (words[1].lower(), words[2].lower()), "", parameters, line, value_of(words[3]))
    raise NetlistError(f"line {number}: element {name} is not read here")


def read(text):
    """The netlist in file order as subcircuits and, named None, the stretches outside them."""
    top = Subcircuit(None, [])
    blocks = [top]
    current = top
    for number, line in logical_lines(text):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            current.items.append(line)
            continue
        words = tokens(stripped, number)
        card = words[0].lower()
        if card == ".subckt":
            if current is not top:
                raise NetlistError(f"line {number}: .subckt inside {current.name}")
            if len(words) < 2:
                raise NetlistError(f"line {number}: .subckt without a name")
            current = Subcircuit(words[1].lower(), [line])
            blocks.append(current)
        elif card == ".ends":
            if current is top:
                raise NetlistError(f"line {number}: .ends outside a subcircuit")
            if len(words) > 1 and words[1].lower() != current.name:
                raise NetlistError(f"line {number}: .ends {words[1]} closes {current.name}")
            current.items.append(line)
            top = current = Subcircuit(None, [])
            blocks.append(top)
        elif card == ".end":
            if current is not top:
                raise NetlistError(f"line {number}: .end inside {current.name}")
            current.items.append(line)
        elif card.startswith("."):
            if card not in PASSED_CARDS:
                raise NetlistError(f"line {number}: card {words[0]} is not read here")
            current.items.append(line)
        else:
            current.items.append(device(words, line, number))
    if current is not top:
        raise NetlistError(f"subcircuit {current.name} has no .ends")
    return [block for block in blocks if block.items]


def merged(first, total):
    """The first device of a group, standing for all of it."""
    words = tokens(first.line.strip(), 0)
    if first.kind == "c":
        return dataclasses.replace(first, line=" ".join([*words[:3], formatted(total), *words[4:]]), value=total)
    kept = [word for word in words if not word.lower().startswith("m=")]
    parameters = [(key, value) for key, value in first.parameters if key != "m"] + [("m", formatted(total))]
    return dataclasses.replace(first, line=" ".join([*kept, f"m={formatted(total)}"]), parameters=parameters)


def merge_block(block):
    groups = {}
    for item in block.items:
        if isinstance(item, Device) and item.group() is not None:
            groups.setdefault(item.group(), []).append(item)
    items = []
    for item in block.items:
        if not isinstance(item, Device) or item.group() is None:
            items.append(item)
            continue
        members = groups[item.group()]
        if item is not members[0]:
            continue
        if len(members) == 1:
            items.append(item)
            continue
        if item.kind == "c":
            items.append(merged(item, sum(member.value for member in members)))
        else:
            items.append(merged(item, sum(member.multiplier() for member in members)))
    return Subcircuit(block.name, items)


def write(blocks):
    lines = []
    for block in blocks:
        lines += [item.line if isinstance(item, Device) else item for item in block.items]
    return "\n".join(lines) + "\n"


def merge(text):
    return write([merge_block(block) for block in read(text)])


def counts(text):
    """Devices of the netlist: MOS instances, the sum of their m, and capacitors."""
    devices = [item for block in read(text) for item in block.devices()]
    mos = [item for item in devices if item.kind == "x" and item.model in MOS]
    return {
        "mos": len(mos),
        "mos_m": sum(item.multiplier() for item in mos),
        "capacitors": sum(1 for item in devices if item.kind == "c"),
        "cap_cmim": sum(1 for item in devices if item.kind == "x" and item.model == "cap_cmim"),
        "devices": len(devices),
    }


def for_bench(netlist, header, folder):
    """The netlist a bench includes: a merged copy in its run folder, or the netlist itself when
    the header draws mismatch."""
    netlist = pathlib.Path(netlist)
    if MISMATCH.search(pathlib.Path(header).read_text()):
        return netlist
    folder = pathlib.Path(folder).absolute()
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / f"{netlist.stem}.merged.spice"
    target.write_text(merge(netlist.read_text()))
    return target


def main():
    parser = argparse.ArgumentParser(description="merge the exactly parallel devices of a netlist")
    parser.add_argument("source")
    parser.add_argument("target")
    arguments = parser.parse_args()
    try:
        text = pathlib.Path(arguments.source).read_text()
        result = merge(text)
        pathlib.Path(arguments.target).write_text(result)
        before, after = counts(text), counts(result)
    except (NetlistError, OSError) as error:
        print(f"parallel: {error}", file=sys.stderr)
        sys.exit(1)
    for key in before:
        print(f"{key}: {formatted(before[key])} -> {formatted(after[key])}")


if __name__ == "__main__":
    main()
