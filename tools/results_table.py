"""Write the README's results table from what a `signoff run` left behind.

    python3 tools/results_table.py build/signoff/atalaia > doc/results_table.md

Reads the run's spec/values.csv (each row's figure at each corner and sample, and the netlist it was read
on) and spec/table.md (signoff's own table, whose Status column is copied unchanged), and the rows' names,
limits and words from the configuration (signoff/atalaia.toml and the files it includes). It judges
nothing: the status is signoff's. signoff calls a row's netlist "schematic" while any block of its bench
has no layout (only shaper_core is drawn); the netlist column then also names the blocks that every run
of the row's bench simulated from an extraction, as its cells.spice says ("* CELL, extracted ..."). A row
with several values at one corner (mismatch samples) shows their least and greatest. Exits non-zero if a file is missing or a line cannot be read.
"""
import csv
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

CORNERS = ["tt", "slow", "fast", "slow_hot"]


def rows_of(config):
    """name -> spec table of the configuration and every file it includes, in order."""
    data = tomllib.loads(Path(config).read_text())
    rows = {}
    for inc in [data.get("include", [])] if isinstance(data.get("include"), str) else data.get("include", []):
        rows.update(rows_of(inc))
    for spec in data.get("spec", []):
        rows[spec["name"]] = spec
    return rows


def limit_text(spec):
    lo, hi = spec.get("min"), spec.get("max")
    if lo is not None and hi is not None:
        return f"{lo:g} to {hi:g}"
    if lo is not None:
        return f">= {lo:g}"
    return f"<= {hi:g}"


def fmt(v):
    return f"{v:.4g}" if abs(v) < 1e4 else f"{v:.3e}"


def extracted_cells(run, figure):
    """The cells that every run of the figure's bench simulated from an extraction (empty if none ran)."""
    runs = sorted((run / "spec" / figure.split(".")[0]).glob("*/cells.spice"))
    found = [set(re.findall(r"(?m)^\* (\S+), extracted\b", f.read_text())) for f in runs]
    return sorted(set.intersection(*found)) if found else []


def main(run_dir, config="signoff/atalaia.toml"):
    run = Path(run_dir)
    values = defaultdict(lambda: defaultdict(list))
    views = defaultdict(set)
    with open(run / "spec" / "values.csv", newline="") as f:
        for rec in csv.DictReader(f):
            corner = re.split(r"[ /]", rec["where"])[0]  # "tt", "tt/temp=85" or "tt sample 3"
            values[rec["row"]][corner].append(float(rec["value"]))
            views[rec["row"]].add(rec["netlist"])
    status = {}
    for line in (run / "spec" / "table.md").read_text().splitlines()[2:]:
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            sys.exit(f"results_table: unreadable line of table.md: {line!r}")
        status[cells[0]] = cells[7]
    specs = rows_of(config)
    print("| row | limit | unit | figure (bench.name) | " + " | ".join(CORNERS) + " | netlist | status (signoff) |")
    print("|---|---|---|---|" + "---|" * len(CORNERS) + "---|---|")
    for name, spec in specs.items():
        about = spec.get("about", name)
        cells = []
        for c in CORNERS:
            v = values.get(name, {}).get(c, [])
            if not v:
                cells.append("")
            elif len(v) == 1:
                cells.append(fmt(v[0]))
            else:
                cells.append(f"{fmt(min(v))} to {fmt(max(v))} ({len(v)} samples)")
        view = ", ".join(sorted(views.get(name, []))) or "not run"
        ext = extracted_cells(run, spec.get("figure", "")) if name in values else []
        if ext:
            view += " (" + ", ".join(ext) + " extracted)"
        st = status.get(about, "not in signoff's table")
        print(f"| {name} | {limit_text(spec)} | {spec.get('unit', '')} | {spec.get('figure', '')} | "
              + " | ".join(cells)
              + f" | {view} | {st} |")


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        sys.exit(__doc__)
    main(*sys.argv[1:])
