"""Model tables shared within a corner"""

import fcntl
import hashlib
import json
import os
import re
import shutil
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
STORE = ROOT / "build/tables"

# Project sources that the tables' decks and scripts read
SOURCES = ("benches", "measure", "spice", "netlist", "rtl")

# Settings that name the run's own folder and files, whose contents are digested instead
OWN_FILES = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")

INCLUDE = re.compile(r'(?im)^\s*\.(?:include|inc|lib)\s+"?([^"\s]+)"?')
DONE = "done.json"


class CacheError(RuntimeError):
    pass


def digest_file(digest, path):
    path = Path(path)
    if not path.is_file():
        raise CacheError(f"no file at {path}")
    digest.update(str(path.name).encode() + b"\0")
    digest.update(path.read_bytes())


def key(root=None, environment=None):
    """Digest of every input of the tables runs: the corner's settings, the header and the files that it
    includes, the leaf netlist without its title line, and the project's sources."""
    root = ROOT if root is None else root
    environment = os.environ if environment is None else environment
    digest = hashlib.sha256()

    # Corner settings
    for name in sorted(environment):
        if name.startswith("SIGNOFF_") and name not in OWN_FILES:
            digest.update(f"{name}={environment[name]}\n".encode())

    # Header and what it includes
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not environment.get(name):
            raise CacheError(f"{name} is not set; run the tables through signoff")
    header = Path(environment["SIGNOFF_HEADER"])
    digest_file(digest, header)
    for included in INCLUDE.findall(header.read_text()):
        digest_file(digest, included)

    # Netlist, whose title names the bench
    netlist = Path(environment["SIGNOFF_NETLIST"])
    if not netlist.is_file():
        raise CacheError(f"no netlist at {netlist}")
    lines = netlist.read_text().splitlines(keepends=True)
    if lines and lines[0].startswith("*"):
        lines = lines[1:]
    digest.update("".join(lines).encode())

    # Sources
    for top in SOURCES:
        for path in sorted(Path(root, top).rglob("*")):
            if path.is_file() and "__pycache__" not in path.parts:
                digest.update(str(path.relative_to(root)).encode() + b"\0")
                digest.update(path.read_bytes())
    return digest.hexdigest()[:20]


def shared_tables(folder, make, log=print, store=STORE, environment=None):
    """The tables file for the run's inputs, copied into FOLDER.

    The first run to ask makes them with MAKE(tables_folder) in the store, and later runs with the same inputs
    take that file. A run that finds them being made waits for it. Returns the copy's path and the CPU seconds
    that making them took.
    """
    folder = Path(folder)
    name = key(environment=environment)
    place = Path(store) / name
    place.parent.mkdir(parents=True, exist_ok=True)
    with open(place.parent / f"{name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        record = place / DONE
        if record.is_file():
            made = json.loads(record.read_text())
            source = place / made["file"]
            log(f"model: tables {name} taken from {place}, made there in {made['cpu_s']:.1f} CPU s")
        else:
            if place.exists():
                shutil.rmtree(place)
            place.mkdir()
            log(f"model: making tables {name} in {place}")
            source, cpu = make(place)
            source = Path(source)
            made = {"file": source.name, "cpu_s": cpu}
            record.write_text(json.dumps(made) + "\n")
    if not source.is_file():
        raise CacheError(f"the tables record names {source}, which is missing")
    copy = folder / source.name
    shutil.copyfile(source, copy)
    return copy, float(made["cpu_s"])
