#!/usr/bin/env python3
"""logic: the test logic's two Icarus runs (a command bench with no corners).

1. verif/tb_test_ctrl.sv: rtl/test_ctrl.sv against its reference model verif/test_ctrl_ref.sv (every
   field, the step timer at DIV 0 and 31, read-back, garbled frames, RSTN mid-run, random frames with a
   fixed seed). Prints failures and checks.
2. verif/tb_reset.sv: the reset test, every output sampled with $isunknown while RSTN is held (from time 0,
   and from a falling edge) and after its release, and after RSTN low mid-run. Prints unknown_outputs and
   reset_samples.

Both compiled with iverilog -g2012 from the sources (not from build/), in $SIGNOFF_DIR (build/logic when
run by hand). Exits non-zero if a compilation or a run fails or an expected line is missing.
"""
from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUNS = [
    # (name, sources, {line printed: figure printed by this bench})
    ("tb_test_ctrl", ["verif/tb_test_ctrl.sv", "verif/test_ctrl_ref.sv", "rtl/test_ctrl.sv"],
     {"failures": "failures", "checks": "checks"}),
    ("tb_reset", ["verif/tb_reset.sv", "rtl/test_ctrl.sv"],
     {"unknown_outputs": "unknown_outputs", "samples": "reset_samples"}),
]


def run(cmd: list[str], log: Path, cwd: Path) -> str:
    res = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True)
    log.write_text(" ".join(cmd) + "\n" + res.stdout + res.stderr)
    if res.returncode != 0:
        sys.exit(f"logic: {cmd[0]} failed (exit {res.returncode}), see {log}")
    return res.stdout


def main() -> None:
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    work.mkdir(parents=True, exist_ok=True)
    figures = []
    for name, sources, wanted in RUNS:
        vvp = work / f"{name}.vvp"
        run(["iverilog", "-g2012", "-Wall", "-o", str(vvp)] + [str(ROOT / s) for s in sources],
            work / f"{name}.compile.log", ROOT)
        out = run(["vvp", "-n", str(vvp)], work / f"{name}.log", work)
        if "$finish called" not in out:
            sys.exit(f"logic: {name} did not reach its $finish")
        for line, figure in wanted.items():
            found = re.findall(rf"^{line} = (\d+)\s*$", out, re.M)
            if len(found) != 1:
                sys.exit(f"logic: {name} printed {len(found)} lines '{line} = N' (one expected)")
            figures.append((figure, int(found[0])))
    for figure, value in figures:
        print(f"{figure} = {value}")


if __name__ == "__main__":
    main()
