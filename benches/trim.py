#!/usr/bin/env python3
"""trim: the production test-mode trim of the whole channel at one corner (a command bench).

For each code that the search asks for, one transient of the whole channel with the test path driven
through the serial register as a tester would: RSTN released, a frame selects OUTP with the step on
(DIV = 1: 32 us half period), the step's rising edge is read at TOUT (10 pF || 1 MOhm), a second frame
selects OUTN during the following low half, and the next rising edge is read at TOUT again. The two
records, aligned on their edges (the DP driver's edge), are subtracted, so the differential step is read
and the common-mode movement that each single output carries cancels. Rise time and overshoot of the
difference give fc (atalaia_ppg.trim.fc_from_step); atalaia_ppg.trim.find_code searches the code.
At the code found, an AC sweep of the same circuit gives the cutoff.

The same transients also record OUTP and OUTN, so that each reading is made twice: at TOUT (through the
mux and buffer, two single-ended records subtracted) and at the outputs themselves (OUTP - OUTN of the
first edge). A second AC run at the code found holds the controller's outputs in test mode with OUTP
selected (benches/inc/logic_test_outp.inc) and reads the cutoff of TOUT and of OUTP alone, so that a
pole or zero that only one path sees shows as its own figure.

Figures: trim_code, fc_khz (AC cutoff of OUTP - OUTN at the code: row cutoff), fc_step_khz (the step's
reading at TOUT at that code), test_err_pct (step reading against AC cutoff, in per cent: row
test_mode), q_step, reads; at the same code: fc_step_out_khz and q_step_out (the step read at
OUTP - OUTN), out_err_pct (that reading against fc_khz), fc_ac_tout_khz and fc_ac_outp_khz (AC cutoff of
TOUT and of OUTP, single-ended, buffer on), tout_ac_err_pct (TOUT's AC cutoff against OUTP's).
Exits non-zero when a simulation or a reading fails.
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from atalaia_ppg import spi, step, trim  # noqa: E402
from atalaia_ppg.decks import env, head, inline, run  # noqa: E402
from atalaia_ppg.records import RecordError, printed_figures, read_wrdata  # noqa: E402

DIV = 1
HALF_S = (DIV + 1) * 16e-6
PRE_S, TAIL_S, WIN_S = 8e-6, 5e-6, 30e-6


def deck_head(title: str, code: int, logic: str = "spice/test_ctrl_cosim.spice") -> str:
    """The deck's head (decks.head) and the channel's fixture at this code, with the controller `logic`."""
    fixture = "\n".join(inline(ROOT / f) for f in ("benches/inc/channel.inc", "benches/inc/clock.inc", logic))
    fixture, n = re.subn(r"^\.param code=\d+", f".param code={code}", fixture, flags=re.M)
    if n != 1:
        sys.exit("trim: the fixture's code parameter was not found")
    return "\n".join([head(title), fixture])


def step_deck(code: int, vdd: float) -> tuple[str, float]:
    """The transient deck of one reading, and the time at which frame 2 latches."""
    t1 = 3e-6
    e1_est = t1 + 13e-6 + 2e-6 + HALF_S            # latch, two CLK for the run enable, one half period
    t2 = e1_est + HALF_S + 6e-6                    # inside the following low half
    frames = [(t1, spi.word(1, 1, 1, 0, "OUTP", DIV)), (t2, spi.word(1, 1, 1, 0, "OUTN", DIV))]
    pwl = spi.frames_pwl(frames, vdd)
    t_end = e1_est + 2 * HALF_S + WIN_S + 4e-6
    lines = [deck_head(f"trim step reading, code {code}", code),
             f"VRST rstn_s 0 pwl(0 {vdd} 0.1u {vdd} 0.105u 0 2u 0 2.005u {vdd})", "RRST rstn_s RSTN 50",
             f"VCS scsn_s 0 {spi.pwl_text(pwl['SCSN'])}", "RCS scsn_s SCSN 50",
             f"VSK sclk_s 0 {spi.pwl_text(pwl['SCLK'])}", "RSK sclk_s SCLK 50",
             f"VSD sdi_s 0 {spi.pwl_text(pwl['SDI'])}", "RSD sdi_s SDI 50",
             ".control", "set num_threads=1", f"tran 50n {t_end:.6g} 0 50n",
             "linearize v(tout) v(xdut.dp) v(outp) v(outn)",
             "wrdata step.txt v(tout) v(xdut.dp) v(outp) v(outn)", ".endc", ".end"]
    return "\n".join(lines) + "\n", t2 + 13e-6


def window(t, y, t0):
    """The record from t0 - PRE_S to t0 + WIN_S on the time axis shifted to t0 = 0."""
    pts = [(s - t0, v) for s, v in zip(t, y) if t0 - PRE_S <= s <= t0 + WIN_S]
    return [p[0] for p in pts], [p[1] for p in pts]


def interp(ts, ys, s):
    lo, hi = 0, len(ts) - 1
    if not ts[0] <= s <= ts[-1]:
        raise RecordError("time outside the record")
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if ts[mid] <= s:
            lo = mid
        else:
            hi = mid
    f = (s - ts[lo]) / (ts[hi] - ts[lo])
    return ys[lo] + f * (ys[hi] - ys[lo])


def read_step(code: int, vdd: float, workdir: Path, log: list) -> float:
    deck, t_latch2 = step_deck(code, vdd)
    sub = workdir / f"code{code:02d}"
    sub.mkdir(exist_ok=True)
    run(deck, "step", sub)
    t, (tout, dp, outp, outn) = read_wrdata(sub / "step.txt", 4)
    edges = list(step.rising_crossings(t, dp, vdd / 2))
    if len(edges) < 2:
        raise RecordError(f"code {code}: {len(edges)} rising edges of the step driver, need 2")
    e1, e2 = edges[0], edges[1]
    if not (e1 + HALF_S < t_latch2 < e2 - 8e-6):
        raise RecordError(f"code {code}: the OUTN frame does not fall inside the low half")
    tp, yp = window(t, tout, e1)
    tn, yn = window(t, tout, e2)
    grid = [s for s in tp if tn[0] <= s <= tn[-1]]
    diff = [interp(tp, yp, s) - interp(tn, yn, s) for s in grid]
    # the settled stretch before the edge: the window's first 6 us (its first sample lies just after -PRE_S)
    fig = step.measure_step(grid, diff, 0.0, PRE_S - 2e-6, TAIL_S, min_step=0.02)
    fc, q = trim.fc_from_step(fig.rise_s, fig.overshoot)
    # the same edge read at the outputs themselves, differential, with no mux or buffer in the way
    to, yo = window(t, [a - b for a, b in zip(outp, outn)], e1)
    figo = step.measure_step(to, yo, 0.0, PRE_S - 2e-6, TAIL_S, min_step=0.02)
    fco, qo = trim.fc_from_step(figo.rise_s, figo.overshoot)
    log.append((code, fc, q, fig.rise_s, fig.overshoot, fig.step, fco, qo))
    print(f"# code {code}: TOUT rise {fig.rise_s * 1e6:.4f} us, overshoot {fig.overshoot * 100:.2f} %, "
          f"step {fig.step * 1e3:.1f} mV, fc {fc / 1e3:.3f} kHz, Q {q:.3f}; OUTP-OUTN rise "
          f"{figo.rise_s * 1e6:.4f} us, overshoot {figo.overshoot * 100:.2f} %, step {figo.step * 1e3:.1f} mV, "
          f"fc {fco / 1e3:.3f} kHz, Q {qo:.3f}", flush=True)
    return fc


def ac_cutoffs(code: int, workdir: Path, name: str, logic: str, nodes: dict) -> dict:
    """AC cutoffs (Hz) at one code: nodes maps a figure name to the expression whose magnitude is read."""
    lines = [deck_head(f"trim AC cutoff, code {code}", code, logic),
             inline(ROOT / "benches/inc/idle_pins.inc"), ".param rstpulse=1",
             ".control", "set num_threads=1", "alterparam iac = 1", "reset", "ac dec 1000 10k 1Meg"]
    for fig, expr in nodes.items():
        lines += [f"let h = mag({expr})", "let r3 = h[0] * 0.70711",
                  f"meas ac {fig} when h = $&r3 fall=1", f'echo "{fig} = $&{fig}"']
    lines += [".endc", ".end"]
    out = run("\n".join(lines) + "\n", name, workdir)
    try:
        figs = printed_figures(out)
    except RecordError as err:
        sys.exit(f"trim: AC run {name} at code {code}: {err}")
    missing = [f for f in nodes if f not in figs]
    if missing:
        sys.exit(f"trim: AC run {name} did not print {', '.join(missing)}")
    return {f: figs[f] for f in nodes}


def main():
    try:
        measure()
    except RecordError as err:
        sys.exit(f"trim: {err}")


def measure():
    workdir = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    log: list = []
    res = trim.find_code(lambda c: read_step(c, vdd, workdir, log), max_reads=5)
    fc_ac = ac_cutoffs(res.code, workdir, "ac", "spice/test_ctrl_cosim.spice",
                       {"fcac_hz": "v(outp) - v(outn)"})["fcac_hz"]
    se = ac_cutoffs(res.code, workdir, "ac_tout", "benches/inc/logic_test_outp.inc",
                    {"fctout_hz": "v(tout)", "fcoutp_hz": "v(outp)"})
    _, _, q, _, _, _, fc_out, q_out = next(row for row in log if row[0] == res.code)
    print(f"trim_code = {res.code}")
    print(f"fc_khz = {fc_ac / 1e3:.4f}")
    print(f"fc_step_khz = {res.fc_hz / 1e3:.4f}")
    print(f"test_err_pct = {(res.fc_hz / fc_ac - 1) * 100:.4f}")
    print(f"q_step = {q:.4f}")
    print(f"reads = {len(res.reads)}")
    print(f"fc_step_out_khz = {fc_out / 1e3:.4f}")
    print(f"q_step_out = {q_out:.4f}")
    print(f"out_err_pct = {(fc_out / fc_ac - 1) * 100:.4f}")
    print(f"fc_ac_tout_khz = {se['fctout_hz'] / 1e3:.4f}")
    print(f"fc_ac_outp_khz = {se['fcoutp_hz'] / 1e3:.4f}")
    print(f"tout_ac_err_pct = {(se['fctout_hz'] / se['fcoutp_hz'] - 1) * 100:.4f}")


if __name__ == "__main__":
    main()
