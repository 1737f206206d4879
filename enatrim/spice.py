"""Hand runs of ngspice decks with the kit's corner models and the project's netlists."""

import argparse
import os
import pathlib
import re
import subprocess
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "lane.limits.toml"
KIT = "ihp-sg13g2"

# crossings of the specification's ranges that no locked corner reaches, run outside sign-off
CROSSED = {
    "slow_cold": {"process": "ss", "vdd": 1.14, "temp": -40, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
    "fast_hot": {"process": "ff", "vdd": 1.14, "temp": 105, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
    "slow_bcs": {"process": "ss", "vdd": 1.14, "temp": 105, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
    "fast_wcs": {"process": "ff", "vdd": 1.26, "temp": -40, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
    "skew_sf": {"process": "sf", "vdd": 1.2, "temp": 27},
    "skew_fs": {"process": "fs", "vdd": 1.2, "temp": 27},
}


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    return pathlib.Path(root)


def corners():
    with open(LIMITS, "rb") as handle:
        locked = {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}
    return locked


def header(name, seed=None):
    locked = corners()
    corner = locked[name] if name in locked else CROSSED[name]
    models = pdk_root() / KIT / "libs.tech" / "ngspice" / "models"
    mos = corner["process"] + ("_mismatch" if seed is not None else "")
    res = corner.get("res", "typ")
    cap = corner.get("cap", "typ")
    hbt = corner.get("hbt", "typ")
    diode = {"tt": "tt", "ss": "ss", "ff": "ff"}.get(corner["process"], "tt")
    lines = [
        f"* {name}",
        f".lib {models}/cornerMOSlv.lib mos_{mos}",
        f".lib {models}/cornerMOShv.lib mos_{corner['process']}",
        f".lib {models}/cornerRES.lib res_{res}",
        f".lib {models}/cornerCAP.lib cap_{cap}",
        f".lib {models}/cornerHBT.lib hbt_{hbt}",
        f".lib {models}/cornerDIO.lib dio_{diode}",
        f".option seed={seed if seed is not None else 1}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def netlists(drawn=()):
    """Leaf netlists and the levels above; a cell in drawn comes from its extracted layout."""
    found = sorted((ROOT / "build" / "netlist").glob("*.spice"))
    if not found:
        raise RuntimeError("no leaf netlists in build/netlist; run make netlists")
    for cell in drawn:
        extracted = ROOT / "build" / "extracted" / f"{cell}.spice"
        if not extracted.exists():
            raise RuntimeError(f"no extracted netlist for {cell}; run make build/extracted/{cell}.spice")
        found = [extracted if path.stem == cell else path for path in found]
    return found + sorted((ROOT / "spice").glob("*.sp"))


SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.MULTILINE | re.IGNORECASE)


def defined_subckts(paths):
    names = set()
    for path in paths:
        names.update(name.lower() for name in SUBCKT.findall(pathlib.Path(path).read_text()))
    return names


def design_includes(header_path, netlist_paths, levels=()):
    """Include lines for a bench: the header, the netlists given, then the schematic of every
    leaf and of the drawn core that those netlists lack, then the hand-written levels above.

    The drawn core's own configuration hands over the extracted core alone, so the
    blocks round it come from their schematics there."""
    paths = [pathlib.Path(header_path), *map(pathlib.Path, netlist_paths)]
    for path in paths:
        if not path.is_file():
            raise RuntimeError(f"missing {path}")
    defined = defined_subckts(paths[1:])
    added = []
    for leaf in sorted(path.stem for path in (ROOT / "xschem").glob("*.sch")):
        if leaf not in defined:
            added.append(ROOT / "build" / "netlist" / f"{leaf}.spice")
    if "dfe_core" not in defined:
        added.append(ROOT / "spice" / "dfe_core.sp")
    added += [pathlib.Path(level) for level in levels]
    for path in added:
        if not path.is_file():
            raise RuntimeError(f"missing {path}; run make netlists")
    return [f".include {path}" for path in [*paths, *added]]


def spiceinit():
    return (pdk_root() / KIT / "libs.tech" / "ngspice" / ".spiceinit").read_text()


def run(deck, rundir, paused=False):
    """Run one deck in its own folder on one thread; raise if ngspice fails.

    paused allows the messages that ngspice prints when a transient stops at a
    "stop when" condition, for decks that alter sources and resume.
    """
    return execute(deck, rundir, paused)[0]


def execute(deck, rundir, paused=False):
    """run, returning the log and the CPU seconds (user and system) of its ngspice process.

    There is no time-out: a stalled deck ends on ngspice's own step and iteration limits.
    """
    rundir = pathlib.Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / ".spiceinit").write_text(spiceinit() + "\nset num_threads=1\n")
    (rundir / "deck.sp").write_text(deck)
    environment = dict(os.environ, PDK=KIT)
    with open(rundir / "ngspice.out", "w") as out, open(rundir / "ngspice.err", "w") as err:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=rundir, env=environment,
                                   stdout=out, stderr=err, stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    log = (rundir / "ngspice.out").read_text() + (rundir / "ngspice.err").read_text()
    (rundir / "ngspice.out").unlink()
    (rundir / "ngspice.err").unlink()
    (rundir / "ngspice.log").write_text(log)
    if process.returncode != 0 or failed(log, paused):
        raise RuntimeError(f"ngspice failed in {rundir}, see ngspice.log")
    return log, usage.ru_utime + usage.ru_stime


PAUSE_MESSAGES = (
    "doanalyses: pause requested",
    "doanalyses: too many iterations without convergence",
    "tran simulation interrupted",
    "simulation interrupted",
)


def failed(log, paused=False):
    """True where ngspice reported an error, a stalled step or an aborted analysis."""
    lines = [line.strip().lower() for line in log.splitlines() if line.strip()]
    if paused:
        lines = without_pauses(lines)
    for text in lines:
        if text.startswith(("error", "fatal")) or "timestep too small" in text:
            return True
        if "simulation interrupted" in text or "aborted" in text:
            return True
    return False


def without_pauses(lines):
    """Lines with the messages of each stop condition removed; at most two follow each stop."""
    kept, after_stop = [], 0
    for text in lines:
        if after_stop and text in PAUSE_MESSAGES:
            after_stop -= 1
            continue
        after_stop = 2 if "condition met: stop" in text else 0
        kept.append(text)
    return kept

class Session:
    """One ngspice process fed command by command, so that a transient can pause and resume.

    Every batch of commands ends with an echo into a marker file, and the batch counts as
    carried out once the marker exists. ngspice buffers its log, so the log is checked for
    errors when the session closes.
    """

    PAUSE_LINES = ("doanalyses: pause requested", "simulation interrupted", "tran simulation interrupted")

    def __init__(self, deck, rundir):
        self.rundir = pathlib.Path(rundir)
        self.rundir.mkdir(parents=True, exist_ok=True)
        (self.rundir / ".spiceinit").write_text(spiceinit() + "\nset num_threads=1\n")
        (self.rundir / "deck.sp").write_text(deck)
        self.record = open(self.rundir / "commands.txt", "w")
        self.log = open(self.rundir / "ngspice.log", "w")
        self.process = subprocess.Popen(
            ["ngspice", "-p", "deck.sp"], cwd=self.rundir, env=dict(os.environ, PDK=KIT),
            stdin=subprocess.PIPE, stdout=self.log, stderr=subprocess.STDOUT, text=True,
        )
        self.batches = 0

    def send(self, *commands):
        """Carry out the commands and wait for them; raise if ngspice stops."""
        self.batches += 1
        marker = self.rundir / f"done{self.batches}"
        text = "\n".join(commands) + f"\necho done > {marker.name}\n"
        self.record.write(text)
        self.record.flush()
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except BrokenPipeError as error:
            raise RuntimeError(f"ngspice stopped in {self.rundir}, see ngspice.log") from error
        while not marker.exists():
            if self.process.poll() is not None:
                raise RuntimeError(f"ngspice stopped in {self.rundir}, see ngspice.log")
            time.sleep(0.1)
        marker.unlink()

    def abort(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        self.record.close()
        self.log.close()

    def close(self):
        """Quit ngspice and return its log; raise on any error that it reported."""
        if self.process.poll() is None:
            self.process.communicate("quit\n")
        self.record.close()
        self.log.close()
        log = (self.rundir / "ngspice.log").read_text()
        kept = [line for line in log.splitlines() if line.strip().lower() not in self.PAUSE_LINES]
        if self.process.returncode != 0 or failed("\n".join(kept)):
            raise RuntimeError(f"ngspice failed in {self.rundir}, see ngspice.log")
        return log


def numbers(log, names):
    """The figures that a deck printed as "name = value"; raise if one is missing."""
    found = {}
    for name in names:
        match = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.MULTILINE)
        if not match:
            raise RuntimeError(f"ngspice printed no {name}")
        found[name] = float(match.group(1))
    return found


def control_sources(values, resistance=1e3):
    """Static control levels from the rails through a resistance, as a logic output drives them."""
    lines = ["vhigh control_high 0 {vdd}", "vlow control_low 0 0"]
    for name, level in values.items():
        rail = "control_high" if level else "control_low"
        lines.append(f"rc_{name} {rail} {name} {resistance:g}")
    return lines


def continued(words, width=100):
    """One SPICE line of the words, folded with + continuation lines."""
    lines, line = [], ""
    for word in words:
        if line and len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+"
        line = f"{line} {word}" if line else word
    lines.append(line)
    return "\n".join(lines)


def parameters(settings):
    """.param lines for NAME=VALUE settings; raise on one without a name or a value."""
    lines = []
    for setting in settings:
        name, _, value = setting.partition("=")
        if not re.fullmatch(r"[A-Za-z_]\w*", name.strip()) or not value.strip():
            raise ValueError(f"parameter {setting!r} is not NAME=VALUE")
        lines.append(f".param {name.strip()}={value.strip()}")
    return "".join(line + "\n" for line in lines)


def assemble(body, header_text, netlist_paths):
    title, _, rest = body.partition("\n")
    parts = [title, header_text]
    parts += [f".include {path}" for path in netlist_paths]
    parts.append(rest)
    return "\n".join(parts)


def main():
    parser = argparse.ArgumentParser(description="run a block deck at one corner")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--seed", type=int)
    parser.add_argument("--rundir", required=True)
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE",
                        help="a parameter that the deck leaves to its caller")
    parser.add_argument("--drawn", action="append", default=[],
                        help="a leaf cell taken from its extracted layout in build/extracted")
    arguments = parser.parse_args()
    body = pathlib.Path(arguments.deck).read_text()
    deck = assemble(body, header(arguments.corner, arguments.seed) + parameters(arguments.param),
                    netlists(arguments.drawn))
    print(run(deck, arguments.rundir))


if __name__ == "__main__":
    main()
