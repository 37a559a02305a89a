#!/usr/bin/env python3
"""flow: test_ctrl through OpenROAD-flow-scripts' stock flow on sky130hd (a command bench, no corners).

make -C $FLOW_HOME DESIGN_CONFIG=flow/config.mk with WORK_HOME inside the project's build/ (in
$SIGNOFF_DIR under signoff, build/flow by hand; emptied first), up to the final report (routing,
OpenRCX's parasitics in 6_final.spef). Then flow/sta.tcl times the routed design once at each corner, one
Liberty loaded at a time: slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) of sky130_fd_sc_hd, with
the SDC's 5 % derate.

Prints route_violations (the detailed router's DRC markers left in 5_route_drc.rpt plus the nets that
check_antennas reports last in the routing step), setup_slow_ns, hold_slow_ns, setup_fast_ns, hold_fast_ns, and the
slew and load violations at each corner. Exits non-zero on a failed step, a missing report or a line that
does not parse.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIB_DIR = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {"slow": "sky130_fd_sc_hd__ss_100C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}


def die(msg: str) -> None:
    sys.exit(f"flow: {msg}")


def need(path: Path) -> Path:
    if not path.is_file() or path.stat().st_size == 0:
        die(f"missing or empty: {path}")
    return path


def one(pattern: str, text: str, what: str) -> str:
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        die(f"{what}: {len(found)} matches of /{pattern}/ (one expected)")
    return found[0]


def main() -> None:
    flow_home = os.environ.get("FLOW_HOME") or die("FLOW_HOME is not set")
    pdk_root = os.environ.get("PDK_ROOT") or die("PDK_ROOT is not set")
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow") / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    env = dict(os.environ, PROJECT_ROOT=str(ROOT), PDK_ROOT=pdk_root, TMPDIR="/tmp",
               TERM=os.environ.get("TERM") or "dumb", NUM_CORES="2")
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"WORK_HOME={work}",
            "FLOW_VARIANT=base"]
    with open(work / "make.log", "w") as log:
        res = subprocess.run(make + ["finish"], env=env, stdout=log, stderr=subprocess.STDOUT)
    if res.returncode != 0:
        die(f"the flow failed (exit {res.returncode}), see {work / 'make.log'}")

    sub = Path("sky130hd") / "test_ctrl" / "base"
    results, reports, logs = work / "results" / sub, work / "reports" / sub, work / "logs" / sub

    # Routing: the DRC markers that the detailed router left, and antenna violations after routing.
    drc = reports / "5_route_drc.rpt"
    if not drc.is_file():
        die(f"missing: {drc}")
    markers = drc.read_text().count("violation type")
    route_log = need(logs / "5_2_route.log").read_text()
    last = re.findall(r"Number of violations = (\d+)", route_log)
    if not last:
        die("5_2_route.log: no 'Number of violations' line")
    if int(last[-1]) != markers:
        die(f"the router's last count ({last[-1]}) differs from 5_route_drc.rpt ({markers})")
    ant = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations", route_log)
    if not ant:
        die("5_2_route.log: no antenna check after routing")
    ant_nets = int(ant[-1])

    figures = {"route_violations": markers + ant_nets, "route_drc_markers": markers, "antenna_nets": ant_nets}
    odb, spef = need(results / "6_final.odb"), need(results / "6_final.spef")
    for corner, lib in CORNERS.items():
        rpt = work / f"sta_{corner}.rpt"
        env_c = dict(env, LIB=str(Path(pdk_root) / LIB_DIR / lib), ODB=str(odb), SPEF=str(spef),
                     SDC=str(ROOT / "flow" / "test_ctrl.sdc"), CORNER=corner, REPORT=str(rpt))
        res = subprocess.run(["openroad", "-no_init", "-exit", str(ROOT / "flow" / "sta.tcl")], env=env_c,
                             capture_output=True, text=True)
        (work / f"sta_{corner}.log").write_text(res.stdout + res.stderr)
        if res.returncode != 0 or re.search(r"^\[ERROR", res.stdout + res.stderr, re.M):
            die(f"STA at {corner} failed, see {work / f'sta_{corner}.log'}")
        need(rpt)
        for name in ("setup_ns", "hold_ns", "slew_violations", "cap_violations"):
            val = one(rf"^sta {corner} {name} (\S+)$", res.stdout, f"sta_{corner}.log")
            try:
                num = float(val)
            except ValueError:
                die(f"sta_{corner}.log: {name} is '{val}'")
            key = f"{name.split('_')[0]}_{corner}_ns" if name.endswith("_ns") else f"{name}_{corner}"
            figures[key] = num
    for key, val in figures.items():
        print(f"{key} = {val:.4f}" if isinstance(val, float) and key.endswith("_ns") else f"{key} = {int(val)}")


if __name__ == "__main__":
    main()
