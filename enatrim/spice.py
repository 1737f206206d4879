"""Hand runs of ngspice decks with the kit's corner models and the project's netlists."""

import argparse
import os
import pathlib
import re
import subprocess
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
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def header(name, seed=None):
    corner = corners()[name] if name not in CROSSED else CROSSED[name]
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


def netlists():
    found = sorted((ROOT / "build" / "netlist").glob("*.spice"))
    if not found:
        raise RuntimeError("no leaf netlists in build/netlist; run make netlists")
    return found + sorted((ROOT / "spice").glob("*.sp"))


def spiceinit():
    return (pdk_root() / KIT / "libs.tech" / "ngspice" / ".spiceinit").read_text()


def run(deck, rundir, minutes=30):
    """Run one deck in its own folder on one thread; raise if ngspice fails."""
    rundir = pathlib.Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / ".spiceinit").write_text(spiceinit() + "\nset num_threads=1\n")
    (rundir / "deck.sp").write_text(deck)
    environment = dict(os.environ, PDK=KIT)
    result = subprocess.run(
        ["ngspice", "-b", "deck.sp"], cwd=rundir, env=environment,
        capture_output=True, text=True, timeout=60 * minutes,
    )
    log = result.stdout + result.stderr
    (rundir / "ngspice.log").write_text(log)
    if result.returncode != 0 or failed(log):
        raise RuntimeError(f"ngspice failed in {rundir}, see ngspice.log")
    return log


def failed(log):
    """True where ngspice reported an error, a stalled step or an aborted analysis."""
    for line in log.splitlines():
        text = line.strip().lower()
        if text.startswith(("error", "fatal")) or "timestep too small" in text:
            return True
        if "simulation interrupted" in text or "aborted" in text:
            return True
    return False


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
    arguments = parser.parse_args()
    body = pathlib.Path(arguments.deck).read_text()
    deck = assemble(body, header(arguments.corner, arguments.seed), netlists())
    print(run(deck, arguments.rundir))


if __name__ == "__main__":
    main()
