#!/usr/bin/env python3
"""fc(code) at each corner from the range bench's logs, and the spread of fc per code across corners.

    python3 tools/fc_spread.py RUNDIR [PNG]

RUNDIR holds one folder per corner of the lock (tt, slow, fast, slow_hot), each with the range bench's
run.log. The trim range can close at every corner only if the spread stays at or below the string's span
over the 1.5625x that the 80-125 kHz window needs; the plan allows 2.2.
"""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from atalaia_ppg.records import RecordError, printed_figures  # noqa: E402

CORNERS = ("tt", "slow", "fast", "slow_hot")
sys.path.insert(0, str(Path(__file__).resolve().parent))
import size_string  # noqa: E402

SPAN = size_string.span()  # Vc(63) / Vc(0)
PLAN_SPREAD, MAX_SPREAD = 2.2, round(SPAN / 1.5625, 3)


def read(rundir):
    fc = {}
    for c in CORNERS:
        log = Path(rundir) / c / "run.log"
        if not log.is_file():
            sys.exit(f"fc_spread: no range log for corner {c} at {log}")
        try:
            figs = printed_figures(log.read_text())
        except RecordError as err:
            sys.exit(f"fc_spread: corner {c}: {err}")
        vals = {int(m.group(1)): v for k, v in figs.items() if (m := re.fullmatch(r"fc_khz_c(\d+)", k))}
        if sorted(vals) != list(range(64)):
            sys.exit(f"fc_spread: corner {c}: {len(vals)} of 64 codes read")
        fc[c] = vals
    return fc


def main(rundir, png=None):
    fc = read(rundir)
    print("code  " + "  ".join(f"{c:>8}" for c in CORNERS) + "  spread")
    worst = 0.0
    for k in range(64):
        row = [fc[c][k] for c in CORNERS]
        sp = max(row) / min(row)
        worst = max(worst, sp)
        if k % 7 == 0 or k == 63:
            print(f"{k:4d}  " + "  ".join(f"{v:8.2f}" for v in row) + f"  {sp:6.3f}")
    print(f"fc_spread_max = {worst:.4f} (over {', '.join(CORNERS)})")
    print(f"fc_spread_plan = {PLAN_SPREAD} ({'within' if worst <= PLAN_SPREAD else 'above'})")
    if worst > MAX_SPREAD:
        print(f"spread above {MAX_SPREAD}: the trim range cannot close at every corner")
    if png:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        fig, ax = plt.subplots(figsize=(5, 3), dpi=100)
        for c in CORNERS:
            ax.semilogy(range(64), [fc[c][k] for k in range(64)], label=c)
        ax.axhspan(80, 125, color="0.9", label="80-125 kHz")
        ax.axhline(100, color="0.5", lw=0.8)
        ax.set_xlabel("trim code")
        ax.set_ylabel("fc (kHz)")
        ax.legend(fontsize=8)
        ax.grid(alpha=0.3, which="both")
        fig.tight_layout()
        fig.savefig(png)
        print(f"wrote {png}")


if __name__ == "__main__":
    main(*sys.argv[1:])
