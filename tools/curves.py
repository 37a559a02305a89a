#!/usr/bin/env python3
"""The datasheet's curves, from the run folders that `signoff sim` leaves (`make curves`).

    python3 tools/curves.py response RUNDIR PNG   # |Zt| against frequency at codes 0, 16, 32, 48, 63
    python3 tools/curves.py noise RUNDIR PNG      # input-referred noise density at the four corners, 85 C
    python3 tools/curves.py step RUNDIR PNG       # the test-mode step read at TOUT and at OUTP - OUTN

RUNDIR is the bench's folder under the run (`--out DIR` gives DIR/spec/BENCH): for response, the folder
of the tt run (response_cN.txt and run.log); for noise, the folder holding CORNER_temp_85/ for the four
corners (noise_density.txt and run.log, whose trim_code is that corner's trimmed code); for step, the trim
bench's tt folder (command.log's trim_code, and codeNN/step.txt of that code). Each figure prints what it read,
and the script exits non-zero when a record or a figure is missing. PNGs about 800 x 500 px.
"""
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from atalaia_ppg import step, trim  # noqa: E402
from atalaia_ppg.records import RecordError, printed_figures, read_wrdata  # noqa: E402

CORNERS = ("tt", "slow", "fast", "slow_hot")
CODES = (0, 16, 32, 48, 63)
SIZE, DPI = (8, 5), 100


def figures(log: Path) -> dict:
    if not log.is_file():
        sys.exit(f"curves: no run log at {log}")
    try:
        return printed_figures(log.read_text())
    except RecordError as err:
        sys.exit(f"curves: {log}: {err}")


def record(path: Path, nvec: int):
    try:
        return read_wrdata(path, nvec)
    except RecordError as err:
        sys.exit(f"curves: {err}")


def save(fig, png):
    fig.tight_layout()
    fig.savefig(png, dpi=DPI)
    plt.close(fig)
    print(f"wrote {png}")


def response(rundir, png):
    """|Zt| in kOhm against frequency, one curve a code."""
    run = Path(rundir)
    figs = figures(run / "run.log")
    fig, ax = plt.subplots(figsize=SIZE)
    for c in CODES:
        f, (zt,) = record(run / f"response_c{c}.txt", 1)
        fc, z1k = figs.get(f"fc_khz_c{c}"), figs.get(f"zt_kohm_c{c}")
        if fc is None or z1k is None:
            sys.exit(f"curves: run.log lacks fc_khz_c{c} or zt_kohm_c{c}")
        print(f"code {c}: zt {z1k:.2f} kOhm at 1 kHz, fc {fc:.2f} kHz")
        ax.loglog(f, [z / 1e3 for z in zt], label=f"code {c}: fc {fc:.1f} kHz")
    ax.axvline(100e3, color="0.5", lw=0.8)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("|Zt| = |V(OUTP) - V(OUTN)| / Ipd (kOhm)")
    ax.set_title("Channel transimpedance at five trim codes (AC, tt)", fontsize=10)
    ax.set_ylim(bottom=0.03)
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=9)
    save(fig, png)


def noise(rundir, png):
    """Input-referred current noise density in pA/rtHz, one curve a corner at its trimmed code."""
    run = Path(rundir)
    fig, ax = plt.subplots(figsize=SIZE)
    for c in CORNERS:
        folder = run / f"{c}_temp_85"
        figs = figures(folder / "run.log")
        if "trim_code" not in figs or "in_pa" not in figs:
            sys.exit(f"curves: {folder}/run.log lacks trim_code or in_pa")
        f, (dens,) = record(folder / "noise_density.txt", 1)
        code, tot = int(figs["trim_code"]), figs["in_pa"]
        at10k = min(zip(f, dens), key=lambda p: abs(p[0] - 1e4))[1] * 1e12
        print(f"{c}: code {code}, in_pa {tot:.1f} pA rms (1-100 kHz), density at 10 kHz {at10k:.3f} pA/rtHz")
        # slow read at 85 C is slow_hot's process, supply, R and C and temperature: its curve lies under
        # slow_hot's, so it is dashed to stay visible
        ax.loglog(f, [d * 1e12 for d in dens], ls="--" if c == "slow" else "-", lw=2.2 if c == "slow" else 1.4,
                  zorder=3 if c == "slow" else 2, label=f"{c}, code {code}: {tot:.0f} pA rms (1-100 kHz)")
    ax.axvspan(1e3, 1e5, color="0.93", label="the noise row's band, 1-100 kHz")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("input-referred noise density (pA/rtHz)")
    ax.set_title("Input-referred current noise, 10 pF photodiode, 85 C, each corner's trimmed code",
                 fontsize=10)
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=9)
    save(fig, png)


def step_curve(rundir, png):
    """The trim bench's reading at the code it found: TOUT's two single-ended records (OUTP selected on the
    first rising edge of the step driver, OUTN on the second) subtracted, as the trim reads them, and
    OUTP - OUTN of the first edge, both against the time from the edge."""
    run = Path(rundir)
    figs = figures(run / "command.log")          # a command bench: its printed lines are command.log
    if "trim_code" not in figs:
        sys.exit(f"curves: {run}/command.log lacks trim_code")
    code = int(figs["trim_code"])
    t, (tout, dp, outp, outn) = record(run / f"code{code:02d}" / "step.txt", 4)
    vdd = max(dp)
    edges = list(step.rising_crossings(t, dp, vdd / 2))
    if len(edges) < 2:
        sys.exit(f"curves: {len(edges)} rising edges of the step driver in code{code:02d}/step.txt, need 2")
    e1, e2 = edges[0], edges[1]
    pre, win = 8e-6, 30e-6

    def window(y, t0):
        pts = [(s - t0, v) for s, v in zip(t, y) if t0 - pre <= s <= t0 + win]
        return [p[0] for p in pts], [p[1] for p in pts]

    tp, yp = window(tout, e1)
    tn, yn = window(tout, e2)
    # the second window interpolated onto the first's time axis, as the trim bench does
    grid = [s for s in tp if tn[0] <= s <= tn[-1]]
    diff = list(np.interp(grid, tp, yp) - np.interp(grid, tn, yn))
    to, yo = window([a - b for a, b in zip(outp, outn)], e1)
    fit = step.measure_step(grid, diff, 0.0, pre - 2e-6, 5e-6, min_step=0.02)
    fito = step.measure_step(to, yo, 0.0, pre - 2e-6, 5e-6, min_step=0.02)
    fc, q = trim.fc_from_step(fit.rise_s, fit.overshoot)
    fco, qo = trim.fc_from_step(fito.rise_s, fito.overshoot)
    print(f"code {code}: TOUT difference rise {fit.rise_s * 1e6:.4f} us, overshoot {fit.overshoot * 100:.2f} %, "
          f"step {fit.step * 1e3:.1f} mV, fc {fc / 1e3:.2f} kHz; OUTP - OUTN rise {fito.rise_s * 1e6:.4f} us, "
          f"overshoot {fito.overshoot * 100:.2f} %, step {fito.step * 1e3:.1f} mV, fc {fco / 1e3:.2f} kHz")
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=SIZE, gridspec_kw={"height_ratios": [1, 1.6]})
    # the whole record from the first frame's latch on (TOUT is undriven before it), the driver on a
    # second axis
    keep = [i for i, s in enumerate(t) if s >= 17e-6]
    ax1.plot([t[i] * 1e6 for i in keep], [tout[i] for i in keep], lw=1.2, label="V(TOUT)")
    ax1b = ax1.twinx()
    ax1b.plot([t[i] * 1e6 for i in keep], [dp[i] for i in keep], lw=0.8, color="0.6", label="step driver DP")
    ax1b.set_ylabel("DP (V)", color="0.5")
    ax1b.set_ylim(-0.1 * vdd, 3 * vdd)
    top = max(tout[i] for i in keep)
    for e, sel in ((e1, "OUTP"), (e2, "OUTN")):
        ax1.axvspan((e - pre) * 1e6, (e + win) * 1e6, color="0.92", zorder=0)
        ax1.annotate(f"window read, {sel} selected", ((e - pre) * 1e6 + 1, top), fontsize=8, va="top")
    ax1.set_xlabel("time (us)")
    ax1.set_ylabel("TOUT (V)")
    h1, l1 = ax1.get_legend_handles_labels()
    h2, l2 = ax1b.get_legend_handles_labels()
    ax1.legend(h1 + h2, l1 + l2, fontsize=8, loc="center left")
    ax1.grid(alpha=0.3)
    ax2.plot([s * 1e6 for s in grid], [v * 1e3 for v in diff], lw=1.2,
             label=f"TOUT, OUTP record - OUTN record: rise {fit.rise_s * 1e6:.3f} us, "
                   f"overshoot {fit.overshoot * 100:.2f} %, fc {fc / 1e3:.2f} kHz")
    ax2.plot([s * 1e6 for s in to], [v * 1e3 for v in yo], lw=1, ls="--",
             label=f"OUTP - OUTN: rise {fito.rise_s * 1e6:.3f} us, overshoot {fito.overshoot * 100:.2f} %, "
                   f"fc {fco / 1e3:.2f} kHz")
    ax2.set_xlabel("time from the step driver's edge (us)")
    ax2.set_ylabel("mV")
    ax2.grid(alpha=0.3)
    ax2.legend(fontsize=8, loc="lower right")
    fig.suptitle(f"Test-mode step at the trimmed code {code} (trim bench, tt)", fontsize=10)
    save(fig, png)


def main(argv):
    cmds = {"response": response, "noise": noise, "step": step_curve}
    if len(argv) != 3 or argv[0] not in cmds:
        sys.exit(__doc__)
    cmds[argv[0]](argv[1], argv[2])


if __name__ == "__main__":
    main(sys.argv[1:])
