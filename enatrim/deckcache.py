"""Results of nominal block decks, kept by the hash of everything the deck reads.

The link model's block decks are the same for every bench and mismatch sample of one corner, so
the model, lane, offset and resolve benches of one run simulate each of them once. A deck's key
holds its own text, the spiceinit, every project file it includes and the text of every
subcircuit that its instances reach; the kit's files are taken by path, because the kit does not
change under a run. A patched subcircuit therefore changes the key of every deck that uses it and
of no other.
"""

import fcntl
import hashlib
import os
import pathlib
import re
import shutil

from enatrim import spice

FORMAT = "enatrim deck cache 1"
FOLDER = spice.ROOT / "build" / "cache" / "decks"
KEPT_OUT = {"deck.sp", ".spiceinit"}

INCLUDE = re.compile(r"^\s*\.inc(?:lude)?\s+(\S+)", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)


class Busy(Exception):
    """Another process is running the same deck."""


def joined(text):
    """Logical lines: continuations joined, blank and comment lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line)
    return lines


def instance_of(line):
    """The subcircuit an x line instantiates, lower case, or None."""
    words = line.split()
    if not words or not words[0].lower().startswith("x"):
        return None
    names = [word for word in words[1:] if "=" not in word and word.lower() != "params:"]
    return names[-1].lower() if names else None


def in_kit(path):
    root = os.environ.get("PDK_ROOT")
    return bool(root) and str(pathlib.Path(path).resolve()).startswith(str(pathlib.Path(root).resolve()))


def read_sources(lines, folder, definitions, rest, seen):
    """Split lines into subcircuits and other lines, following project includes."""
    body = None
    for line in lines:
        include = INCLUDE.match(line)
        if include and body is None:
            path = pathlib.Path(include.group(1).strip("'\""))
            if not path.is_absolute():
                path = folder / path
            if in_kit(path):
                rest.append(f".include {path}")
                continue
            if not path.is_file():
                raise RuntimeError(f"the deck includes {path}, which does not exist")
            resolved = path.resolve()
            if resolved in seen:
                continue
            seen.add(resolved)
            read_sources(joined(resolved.read_text()), resolved.parent, definitions, rest, seen)
            continue
        start = SUBCKT.match(line)
        if start and body is None:
            body = [line]
            name = start.group(1).lower()
            continue
        if body is not None:
            body.append(line)
            if ENDS.match(line):
                definitions.setdefault(name, []).append("\n".join(body))
                body = None
            continue
        rest.append(line)
    if body is not None:
        raise RuntimeError(f"subcircuit {name} has no .ends")


def reached(names, definitions):
    """Every project subcircuit that the named ones instantiate, themselves included."""
    found, queue = set(), list(names)
    while queue:
        name = queue.pop()
        if name in found or name not in definitions:
            continue
        found.add(name)
        for text in definitions[name]:
            queue += [child for child in map(instance_of, text.splitlines()[1:]) if child]
    return sorted(found)


def key(deck, folder):
    definitions, rest = {}, []
    read_sources(joined(deck), pathlib.Path(folder), definitions, rest, set())
    top = [name for name in map(instance_of, rest) if name]
    digest = hashlib.sha256()
    for part in [FORMAT, spice.spiceinit(), *rest]:
        digest.update(part.encode() + b"\n")
    for name in reached(top, definitions):
        for text in definitions[name]:
            digest.update(text.encode() + b"\n")
    return digest.hexdigest()


def run(deck, rundir, minutes=30, paused=False, wait=True):
    """spice.run, taking the results of an earlier run of the same deck where there is one.

    With wait false, raise Busy instead of waiting for another process on the same deck.
    """
    rundir = pathlib.Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    entry = FOLDER / key(deck, rundir)
    FOLDER.mkdir(parents=True, exist_ok=True)
    with open(entry.with_suffix(".lock"), "w") as lock:
        try:
            fcntl.flock(lock, fcntl.LOCK_EX | (0 if wait else fcntl.LOCK_NB))
        except BlockingIOError as error:
            raise Busy(entry.name) from error
        if not entry.is_dir():
            (rundir / "cached_from").unlink(missing_ok=True)
            log = spice.run(deck, rundir, minutes, paused)
            store(rundir, entry)
            return log
    return restore(entry, rundir, deck)


def store(rundir, entry):
    partial = entry.with_suffix(".partial")
    shutil.rmtree(partial, ignore_errors=True)
    partial.mkdir()
    for path in rundir.iterdir():
        if path.is_file() and path.name not in KEPT_OUT:
            shutil.copy2(path, partial / path.name)
    partial.rename(entry)


def restore(entry, rundir, deck):
    for path in entry.iterdir():
        shutil.copy2(path, rundir / path.name)
    (rundir / "deck.sp").write_text(deck)
    (rundir / "cached_from").write_text(f"{entry}\n")
    return (rundir / "ngspice.log").read_text()
