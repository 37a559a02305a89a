"""Helpers of the command benches: the signoff environment, deck fragments inlined, ngspice runs.

A command bench (signoff's `command = ...`) writes its own decks: each one includes $SIGNOFF_HEADER
(models, corner, temperature, seed) and $SIGNOFF_NETLIST (the cells signoff supplies: the drawn core
extracted, the rest as their schematics) and runs in $SIGNOFF_DIR. A run that fails raises RecordError,
so the bench exits non-zero.
"""
from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

from .records import RecordError

ROOT = Path(__file__).resolve().parents[2]


def env(name: str) -> str:
    """A variable that signoff sets for a command bench."""
    val = os.environ.get(name)
    if not val:
        raise RecordError(f"{name} is not set (run by signoff)")
    return val


def supplied() -> set[str]:
    """The subcircuits in $SIGNOFF_NETLIST, in lower case."""
    text = Path(env("SIGNOFF_NETLIST")).read_text()
    return {m.lower() for m in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}


def inline(path: Path) -> str:
    """A deck fragment with its project .include lines expanded (ngspice in the run folder would not find
    them) and $ROOT set for d_cosim. An include of a generated cell netlist (build/netlist/CELL.spice) is
    dropped where signoff supplies CELL, as signoff does for plain decks, so the deck simulates the
    supplied view (the extracted shaper_core) and no second definition."""
    cells = supplied()
    out = []
    for line in path.read_text().splitlines():
        m = re.match(r"\.include\s+(\S+)\s*$", line.strip())
        cell = re.fullmatch(r"build/netlist/(\w+)\.spice", m.group(1)) if m else None
        if cell and cell.group(1).lower() in cells:
            out.append(f"* {line.strip()}: supplied by signoff")
        elif m and not m.group(1).startswith("/"):
            out.append(inline(ROOT / m.group(1)))
        else:
            out.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(out)


def head(title: str) -> str:
    """Title line and the two includes every deck of a command bench starts with."""
    return "\n".join([title, f".include {env('SIGNOFF_HEADER')}", f".include {env('SIGNOFF_NETLIST')}"])


def run(deck: str, name: str, workdir: Path) -> str:
    """Run one deck in batch mode in workdir; its stdout, or RecordError when ngspice fails."""
    path = workdir / f"{name}.sp"
    path.write_text(deck)
    res = subprocess.run(["ngspice", "-b", str(path)], cwd=workdir, capture_output=True, text=True)
    (workdir / f"{name}.log").write_text(res.stdout + res.stderr)
    if res.returncode != 0 or re.search(r"^Error|fatal error|simulation\(s\) aborted|doAnalyses:",
                                        res.stdout + res.stderr, flags=re.M | re.I):
        raise RecordError(f"ngspice failed on {name} (see {workdir / (name + '.log')})")
    return res.stdout
