#!/usr/bin/env python3
"""model: the channel's Python model fitted on block runs at one corner, against the transistors there.

One corner per call (a command bench). In $SIGNOFF_DIR, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST:
  1. channel: the whole channel (benches/inc/channel.inc, as the ac bench) with the trim search
     (benches/inc/trim_search.inc): the trimmed code and the transistors' AC cutoff at it;
  2. dac: bias, trim_string and xy_follower with the quads' stand-in loads (as benches/follower_block.sp, at the carried core's 52 fingers a node), one operating point
     a code, 0..63: VX, VY and VCM per code;
  3. quad_dc: one gm_cell (nf = 6) swept device by device: with INN at 0 V (M3, M4 off) INP sweeps and
     OUTP's current is M1's alone (source X), OUTN's M2's (source Y); then INP at 0 V and INN sweeps (M3,
     M4). X and Y are shifted together (body effect) and the drains are moved (channel-length modulation).
     The fit (atalaia_ppg.model.fit_quad) gives each device's beta and VT, and lambda, theta, gamma;
  4. quad_ac: the same quad at the code's operating point: the gate and drain capacitance of a pin (AC
     probe), the quad's transconductance (a check on the fit), its output noise current (.noise), and the
     capacitance of one MIM unit of each size that the drawn core holds;
  5. load1, load2: each cmfb_shaper as in the shaper (int1: nl = 21, nb = 1; int2: nl = 6, nb = 8) with
     ideal current sinks of the quads' resting current: differential conductance, capacitance (AC probe)
     and noise current (.noise, no KLU); core_cm: shaper_core's operating point with its inputs at the
     tia's output common mode: the common modes of V1 and OUT;
  6. tia: the tia with the photodiode's 10 pF and the gin quad as its load: Zt, its poles (the -90 degree
     frequency and the gain there), its output noise split into Rf and the rest (the OTA).
C1 and C2 are read from the extracted core in $SIGNOFF_NETLIST: the MIM units and the wiring capacitors
between V1P and V1N (floating) and from each of them to every other net (grounded), the same for OUTP and
OUTN. The parameter file model_params.json is written into $SIGNOFF_DIR; the model reads it back and
prints its figures (`name = value`). Exits non-zero when a simulation, a fit or a reading fails.
"""
from __future__ import annotations

import json
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from atalaia_ppg import decks, model  # noqa: E402
from atalaia_ppg.records import RecordError, printed_figures  # noqa: E402

NF_REF = 6          # the gm_cell swept and probed: nf = 6 as gin, gfb and g2 in shaper_core
QUADS = {"gin": 6, "gfb": 6, "gq": 8, "g2": 6}   # shaper_core's quads (checked against the netlist)
LOADS = {"load1": (21, 1), "load2": (6, 8)}      # cmfb_shaper nl, nb of int1 and int2 (checked too)
IB_LOAD = 2.5e-6    # each cmfb_shaper's share of the 5 uA IB_SH (two diodes in parallel on IB)
F_AC = 100e3        # frequency of the AC probes (capacitance read as Im(Y) / w)
DRAIN_STEP = 0.1     # drains moved +-0.1 V around VCM for lambda (the outputs swing +-75 mV a side)
FIT_MARGIN = 0.15    # the fit window: X pair overdrive - 0.15 V to Y pair overdrive + 0.15 V (twice the swing)


def figures(out: str, names: list[str], deck: str) -> dict:
    figs = printed_figures(out)
    missing = [n for n in names if n not in figs]
    if missing:
        raise RecordError(f"{deck}: not printed: {', '.join(missing)}")
    return figs


# ---- 1. the whole channel: trim search and AC cutoff -------------------------------------------------
def run_channel(workdir: Path) -> dict:
    fixture = "\n".join(decks.inline(ROOT / f) for f in (
        "benches/inc/channel.inc", "benches/inc/clock.inc", "benches/inc/idle_pins.inc",
        "benches/inc/logic_in_reset.inc"))
    lines = [decks.head("model: the whole channel, trim search and cutoff"), fixture, ".control",
             "set num_threads=1", (ROOT / "benches/inc/trim_search.inc").read_text(),
             # the shaper alone at the code, as the ac bench reads it: its -90 degree frequency and Q
             "ac dec 200 1k 10Meg",
             "let hs = (v(outp) - v(outn)) / (v(xdut.tp) - v(xdut.tn))", "let hsp = 180 / pi * cph(hs)",
             "let hsm = mag(hs)", "meas ac hs0 find hsm at=1k", "meas ac f90 when hsp = -90 fall=1",
             "meas ac hs90 find hsm at=$&f90", "let qs = hs90 / hs0",
             'echo "ch_f90_hz = $&f90"', 'echo "ch_q = $&qs"', 'echo "ch_gain = $&hs0"',
             "op",
             'echo "ch_vx = $&v(xdut.x)"', 'echo "ch_vy = $&v(xdut.y)"', 'echo "ch_vcm = $&v(xdut.vcm)"',
             'echo "ch_v1cm = $&v(xdut.v1p)"', 'echo "ch_tpcm = $&v(xdut.tp)"',
             ".endc", ".end"]
    out = decks.run("\n".join(lines) + "\n", "channel", workdir)
    return figures(out, ["trim_code", "trim_fc_khz", "ch_vx", "ch_vy", "ch_vcm", "ch_v1cm", "ch_f90_hz", "ch_q",
                         "ch_gain"], "channel")


# ---- 2. the DAC over the codes -------------------------------------------------------------------------
DAC_FIXTURE = """* bias, trim_string and xy_follower as benches/follower_block.sp: the quads' stand-in devices on X and Y (the carried core's 52 fingers a node)
.param code=0
Vdd vdd 0 {vdd}
Ibias 0 ibias 5u
Rbias ibias 0 1G
VT0 t0 0 {vdd*(floor(code/1)-2*floor(code/2))}
VT1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VT2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
VT3 t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
VT4 t4 0 {vdd*(floor(code/16)-2*floor(code/32))}
VT5 t5 0 {vdd*(floor(code/32)-2*floor(code/64))}
Xb ibias vcm ib_tia ib_sh ib_tp istr vdd 0 bias
Xs t0 t1 t2 t3 t4 t5 yg vcm istr vdd 0 trim_string
Xf t5 yg x y vcm vdd 0 xy_follower
Xl1 ib_tia ib_tia 0 0 sky130_fd_pr__nfet_01v8 L=2 W=5 nf=5 ad=1.45 as=1.74 pd=12.9 ps=15.5
Xl2 ib_sh ib_sh 0 0 sky130_fd_pr__nfet_01v8 L=2 W=5 nf=5 ad=1.45 as=1.74 pd=12.9 ps=15.5
Xl3 ib_tp ib_tp 0 0 sky130_fd_pr__nfet_01v8 L=2 W=5 nf=5 ad=1.45 as=1.74 pd=12.9 ps=15.5
Eq vq 0 vcm 0 1
XMQX vq vcm x 0 sky130_fd_pr__nfet_01v8_lvt L=16 W=111.8 nf=52 ad=16.24 as=16.86 pd=141.88 ps=147.29
XMQY vq vcm y 0 sky130_fd_pr__nfet_01v8_lvt L=16 W=111.8 nf=52 ad=16.24 as=16.86 pd=141.88 ps=147.29
"""


def run_dac(workdir: Path) -> dict:
    lines = [decks.head("model: trim_string, xy_follower and bias, operating point per code"), DAC_FIXTURE, ".control",
             "set num_threads=1", "let k = 0", "while k < 64", "alterparam code = $&k", "reset", "op",
             'echo "dac_$&k = $&v(x) $&v(y) $&v(vcm)"', "let k = k + 1", "end", ".endc", ".end"]
    out = decks.run("\n".join(lines) + "\n", "dac", workdir)
    rows = {int(m.group(1)): [float(m.group(k)) for k in (2, 3, 4)]
            for m in re.finditer(r"^dac_(\d+) = (\S+) (\S+) (\S+)\s*$", out, flags=re.M)}
    if sorted(rows) != list(range(64)):
        raise RecordError(f"dac: {len(rows)} codes read, expected 64")
    vx = [rows[k][0] for k in range(64)]
    vy = [rows[k][1] for k in range(64)]
    vcm = [rows[k][2] for k in range(64)]
    if not all(math.isfinite(v) for v in vx + vy + vcm):
        raise RecordError("dac: a value is not finite")
    return {"vx": vx, "vy": vy, "vcm": vcm}


# ---- 3. the quad's device sweeps -----------------------------------------------------------------------
def run_quad_dc(workdir: Path, vcm: float, vx: float, vy: float) -> list[tuple]:
    """Rows (device, vg, vs, vd, id) of the four devices; id is the drain current (A)."""
    lo, hi = vcm - 0.30, vcm + 0.30
    drains = [vcm - DRAIN_STEP, vcm, vcm + DRAIN_STEP]
    lines = [decks.head("model: gm_cell device sweeps"),
             f".param vx0={vx:.6f} vy0={vy:.6f}",
             "Vg1 inp 0 0", "Vg2 inn 0 0", "Vsh sh 0 0",
             "Ex x 0 vol='vx0 + v(sh)'", "Ey y 0 vol='vy0 + v(sh)'",
             f"Vop outp 0 {vcm:.6f}", f"Von outn 0 {vcm:.6f}",
             f"Xq inp inn outp outn x y 0 gm_cell nf={NF_REF}",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for j, vd in enumerate(drains):
        lines += [f"alter vop dc = {vd:.6f}", f"alter von dc = {vd:.6f}",
                  "alter vg2 dc = 0", f"dc vg1 {lo:.4f} {hi:.4f} 0.005 vsh -0.10 0.10 0.05",
                  f"wrdata sweep_p{j}.txt v(inp) v(x) v(y) v(outp) i(vop) i(von)",
                  "alter vg1 dc = 0", f"dc vg2 {lo:.4f} {hi:.4f} 0.005 vsh -0.10 0.10 0.05",
                  f"wrdata sweep_n{j}.txt v(inn) v(x) v(y) v(outp) i(vop) i(von)"]
    lines += [".endc", ".end"]
    decks.run("\n".join(lines) + "\n", "quad_dc", workdir)
    rows = []
    for j in range(len(drains)):
        for side in ("p", "n"):
            data = read_table(workdir / f"sweep_{side}{j}.txt", 7)
            for vg, vxs, vys, vd, ip, in_ in data[:, 1:]:
                # i(Vop) is the current into Vop's + terminal, i.e. out of OUTP: the drain current is -i
                if side == "p":      # INN off: OUTP carries M1 (source X), OUTN carries M2 (source Y)
                    rows += [(0, vg, vxs, vd, -ip), (2, vg, vys, vd, -in_)]
                else:                # INP off: OUTP carries M3 (source Y), OUTN carries M4 (source X)
                    rows += [(1, vg, vys, vd, -ip), (3, vg, vxs, vd, -in_)]
    return rows


def read_table(path: Path, ncol: int) -> np.ndarray:
    """A wrdata file written with wr_singlescale and wr_vecnames: a header line, then ncol numbers a row."""
    if not path.is_file():
        raise RecordError(f"no record at {path}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as err:
        raise RecordError(f"{path}: {err}") from None
    if data.shape[1] != ncol or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: {data.shape} values, expected rows of {ncol} finite numbers")
    return data


# ---- 4. the quad at its operating point; the MIM units -------------------------------------------------
def run_quad_ac(workdir: Path, vcm: float, vx: float, vy: float, mims: list[tuple]) -> dict:
    lines = [decks.head("model: gm_cell at the operating point, AC probes and noise"),
             f"Vg1 inp 0 {vcm:.6f} ac 0", f"Vg2 inn 0 {vcm:.6f} ac 0",
             f"Vx x 0 {vx:.6f}", f"Vy y 0 {vy:.6f}",
             f"Vop outp 0 {vcm:.6f} ac 0", f"Von outn 0 {vcm:.6f} ac 0",
             f"Xq inp inn outp outn x y 0 gm_cell nf={NF_REF}",
             "Hd hd 0 poly(2) vop von 0 1 -1"]
    for k, (w, l) in enumerate(mims):
        lines += [f"Vm{k} m{k} 0 0 ac 1", f"XCM{k} m{k} 0 sky130_fd_pr__cap_mim_m3_1 W={w} L={l} MF=1 m=1"]
    w = 2 * math.pi * F_AC
    lines += [".control", "set num_threads=1",
              # gate pin INP (M1, M2 gates), everything else at AC ground; MIM units on their own sources
              "alter vg1 ac = 1", f"ac lin 1 {F_AC} {F_AC}",
              f"let cg = -imag(i(vg1)) / {w}", 'echo "cgg_f = $&cg"']
    for k in range(len(mims)):
        lines += [f"let cm = -imag(i(vm{k})) / {w}", f'echo "cmim{k}_f = $&cm"']
    lines += [
        # drain pin OUTP (M1, M3 drains)
        "alter vg1 ac = 0", "alter vop ac = 1", f"ac lin 1 {F_AC} {F_AC}",
        f"let cd = -imag(i(vop)) / {w}", "let gd = -real(i(vop))",
        'echo "cdd_f = $&cd"', 'echo "gdd_s = $&gd"',
        # the quad's transconductance: vin differential 1 V, current sunk at OUTP minus OUTN
        "alter vop ac = 0", "alter vg1 ac = 0.5", "alter vg2 ac = -0.5", "ac lin 1 1k 1k",
        "let g = real(v(hd))", 'echo "gq_ac_s = $&g"',
        # output noise current of the quad: v(hd) is the differential drain current, 1 V per A
        "alter vg2 ac = 0", "alter vg1 ac = 1",
        "noise v(hd) vg1 dec 10 1k 100k", "setplot previous",
        "set wr_singlescale", "set wr_vecnames", "wrdata quad_noise.txt onoise_spectrum",
        ".endc", ".end"]
    out = decks.run("\n".join(lines) + "\n", "quad_ac", workdir)
    names = ["cgg_f", "cdd_f", "gdd_s", "gq_ac_s"] + [f"cmim{k}_f" for k in range(len(mims))]
    figs = figures(out, names, "quad_ac")
    data = read_table(workdir / "quad_noise.txt", 2)
    figs["noise_f"] = data[:, 0].tolist()
    figs["noise_s"] = (data[:, 1] ** 2).tolist()
    return figs


# ---- 4b. the quad's transfer at large signal ------------------------------------------------------------
def run_quad_transfer(workdir: Path, vcm: float, vx: float, vy: float) -> tuple[np.ndarray, np.ndarray]:
    """The differential current of one quad (outputs held at vcm) against its differential input,
    +-0.2 V around vcm: the large-signal law the model's distortion rests on."""
    lines = [decks.head("model: gm_cell differential transfer"),
             "Vd vd 0 0", f"Einp inp 0 vol='{vcm:.6f} + v(vd) / 2'", f"Einn inn 0 vol='{vcm:.6f} - v(vd) / 2'",
             f"Vx x 0 {vx:.6f}", f"Vy y 0 {vy:.6f}", f"Vop outp 0 {vcm:.6f}", f"Von outn 0 {vcm:.6f}",
             f"Xq inp inn outp outn x y 0 gm_cell nf={NF_REF}",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "dc vd -0.2 0.2 0.0025", "let idiff = i(vop) - i(von)", "wrdata quad_transfer.txt idiff",
             ".endc", ".end"]
    decks.run("\n".join(lines) + "\n", "quad_transfer", workdir)
    data = read_table(workdir / "quad_transfer.txt", 2)
    # i(Vop) - i(Von) is the current out of OUTP minus out of OUTN: the injected differential current
    return data[:, 0], data[:, 1]


def hd3_of(vin: np.ndarray, idiff: np.ndarray, amp: float) -> float:
    """HD3 (dB) of the current for a sine of amp (V, differential peak), from the transfer curve."""
    t = np.arange(512) / 512
    i = np.interp(amp * np.sin(2 * np.pi * t), vin, idiff)
    a1 = abs(np.sum(i * np.exp(-2j * np.pi * t)))
    a3 = abs(np.sum(i * np.exp(-6j * np.pi * t)))
    return 20 * math.log10(a3 / a1)


# ---- 5. the loads --------------------------------------------------------------------------------------
def run_load(workdir: Path, name: str, nl: int, nb: int, vcm: float, i_sink: float) -> dict:
    w = 2 * math.pi * F_AC
    lines = [decks.head(f"model: cmfb_shaper nl={nl} nb={nb} with ideal sinks, AC and noise"),
             f"Vdd vdd 0 {{vdd}}", f"Vcm vcm 0 {vcm:.6f}", f"Iib vdd ib {IB_LOAD}",
             f"Xl vp vn vcm ib vdd 0 cmfb_shaper nl={nl} nb={nb}",
             f"Isp vp 0 {i_sink:.6e}", f"Isn vn 0 {i_sink:.6e}",
             # differential probe: 1 A into VP, out of VN
             "Iac vn vp dc 0 ac 1",
             ".control", "set num_threads=1", "op",
             "let cmv = (v(vp) + v(vn)) / 2", 'echo "load_cm_v = $&cmv"',
             f"ac lin 1 {F_AC} {F_AC}",
             # per side: v(vp) - v(vn) = 2 / (g + j w C) for 1 A in, 1 A out
             "let y = 2 / (v(vp) - v(vn))", "let g = real(y)", f"let c = imag(y) / {w}",
             'echo "load_g_s = $&g"', 'echo "load_c_f = $&c"',
             "noise v(vp,vn) iac dec 10 1k 100k", "setplot previous",
             "set wr_singlescale", "set wr_vecnames", f"wrdata {name}_noise.txt inoise_spectrum",
             ".endc", ".end"]
    out = decks.run("\n".join(lines) + "\n", name, workdir)
    figs = figures(out, ["load_cm_v", "load_g_s", "load_c_f"], name)
    if abs(figs["load_cm_v"] - vcm) > 0.05:
        raise RecordError(f"{name}: the load's common mode {figs['load_cm_v']:.3f} V is not at VCM {vcm:.3f} V")
    data = read_table(workdir / f"{name}_noise.txt", 2)
    # inoise of the probe (1 A in at VP, out at VN): the differential current i_P - i_N is twice it
    return {"g": figs["load_g_s"], "c": figs["load_c_f"], "cm_v": figs["load_cm_v"], "noise_f": data[:, 0].tolist(),
            "noise_s": (4 * data[:, 1] ** 2).tolist()}


# ---- 5b. the shaper core's common modes -------------------------------------------------------------
def run_core_cm(workdir: Path, vcm: float, vx: float, vy: float, vtcm: float) -> dict:
    """Operating point of shaper_core alone (as supplied: the drawn core extracted), its inputs at the
    tia's output common mode, X and Y held at the code's values: the common modes of V1 and OUT, where
    the quads' gates and drains sit (each CMFB's level moves with the current its quads sink)."""
    lines = [decks.head("model: shaper_core operating point, common modes of its pairs"),
             "Vdd vdd 0 {vdd}", f"Vcm vcm 0 {vcm:.6f}", "Iib vdd ib 5u",
             f"Vtp tp 0 {vtcm:.6f}", f"Vtn tn 0 {vtcm:.6f}", f"Vx x 0 {vx:.6f}", f"Vy y 0 {vy:.6f}",
             "Xs tp tn outp outn v1p v1n x y vcm ib vdd 0 shaper_core", "Clp outp 0 2p", "Cln outn 0 2p",
             ".control", "set num_threads=1", "op",
             "let c1 = (v(v1p) + v(v1n)) / 2", "let c2 = (v(outp) + v(outn)) / 2",
             'echo "core_v1_cm = $&c1"', 'echo "core_out_cm = $&c2"', ".endc", ".end"]
    out = decks.run("\n".join(lines) + "\n", "core_cm", workdir)
    figs = figures(out, ["core_v1_cm", "core_out_cm"], "core_cm")
    for k in ("core_v1_cm", "core_out_cm"):
        if abs(figs[k] - vcm) > 0.1:
            raise RecordError(f"core_cm: {k} {figs[k]:.3f} V is far from VCM {vcm:.3f} V")
    return figs


# ---- 6. the tia ----------------------------------------------------------------------------------------
def run_tia(workdir: Path, vcm: float, vx: float, vy: float) -> dict:
    lines = [decks.head("model: tia with the photodiode and the gin quad as load"),
             "Vdd vdd 0 {vdd}", f"Vcm0 vcm0 0 {vcm:.6f}", "Rvcm vcm0 vcm 50k",
             "Iib vdd ib dc 5u", "Rib vdd ib 1G",
             "Ipd inn inp dc 0 ac 1", "Cpd inn inp 10p",
             "Xtia inp inn tp tn vcm ib vdd 0 tia",
             f"Xld tp tn ldp ldn x y 0 gm_cell nf={QUADS['gin']}",
             f"Vx x 0 {vx:.6f}", f"Vy y 0 {vy:.6f}", "Vldp ldp vcm0 0", "Vldn ldn vcm0 0",
             ".control", "set num_threads=1", "op",
             "let tcm = (v(tp) + v(tn)) / 2", 'echo "tia_cm_v = $&tcm"',
             "ac dec 100 100 100meg",
             "let h = v(tp) - v(tn)",
             "let h1 = cph(h) - cph(h[0])", "let hm = mag(h)",
             "meas ac zt0 find hm at=1k", "meas ac f90 when h1 = -1.5707963 fall=1",
             "meas ac z90 find hm at=$&f90",
             "let r3 = zt0 * 0.70711", "meas ac f3 when hm = $&r3 fall=1",
             'echo "tia_zt0_ohm = $&zt0"', 'echo "tia_f90_hz = $&f90"', 'echo "tia_z90_ohm = $&z90"',
             'echo "tia_f3_hz = $&f3"',
             "noise v(tp,tn) ipd dec 10 1k 100k 1", "setplot previous",
             "let rf = onoise_r.xtia.xrf1.x0.rbody^2 + onoise_r.xtia.xrf1.x0.rhead^2"
             " + onoise_r.xtia.xrf2.x0.rbody^2 + onoise_r.xtia.xrf2.x0.rhead^2",
             "let tot = onoise_spectrum^2",
             "set wr_singlescale", "set wr_vecnames", "wrdata tia_noise.txt tot rf",
             ".endc", ".end"]
    out = decks.run("\n".join(lines) + "\n", "tia", workdir)
    figs = figures(out, ["tia_zt0_ohm", "tia_f90_hz", "tia_z90_ohm", "tia_f3_hz", "tia_cm_v"], "tia")
    data = read_table(workdir / "tia_noise.txt", 3)
    figs.update(noise_f=data[:, 0].tolist(), noise_tot=data[:, 1].tolist(), noise_rf=data[:, 2].tolist())
    return figs


# ---- the extracted core's capacitors -------------------------------------------------------------------
def core_capacitors(netlist: Path) -> tuple[dict, list]:
    """The shaper_core subcircuit's capacitors from the extracted netlist: MIM instances as
    (net a, net b, W, L, m), plain capacitors as (net a, net b, farad)."""
    text = netlist.read_text()
    m = re.search(r"(?ims)^\.subckt\s+shaper_core\s.*?^\.ends", text)
    if not m:
        raise RecordError(f"{netlist}: no shaper_core subcircuit")
    mims, plain, quads, loads = [], [], {}, {}
    for line in m.group(0).splitlines():
        words = line.split()
        if not words:
            continue
        low = line.lower()
        if "cap_mim_m3_1" in low:
            kv = dict(re.findall(r"(\w+)=([\w.]+)", low))
            mims.append((words[1].upper(), words[2].upper(), float(kv["w"]), float(kv["l"]),
                         int(float(kv.get("m", "1")))))
        elif words[0][0] in "cC" and len(words) >= 4:
            plain.append((words[1].upper(), words[2].upper(), spice_number(words[3])))
        elif "gm_cell" in low:
            quads[words[0].lower()[1:]] = int(re.search(r"nf=(\d+)", low).group(1))
        elif "cmfb_shaper" in low:
            loads[words[0].lower()] = (int(re.search(r"nl=(\d+)", low).group(1)),
                                       int(re.search(r"nb=(\d+)", low).group(1)))
    if quads != QUADS:
        raise RecordError(f"shaper_core's quads {quads} are not the bench's {QUADS}")
    if loads != {"xcm1": LOADS["load1"], "xcm2": LOADS["load2"]}:
        raise RecordError(f"shaper_core's loads {loads} are not the bench's {LOADS}")
    if not mims:
        raise RecordError("shaper_core: no MIM capacitor found")
    return {"mims": mims, "plain": plain}, sorted({(w, l) for _, _, w, l, _ in mims})


def node_capacitance(caps: dict, mim_unit: dict, p: str, n: str) -> dict:
    """The pair (p, n) as the differential mode sees it: floating capacitance between p and n, and each
    side's capacitance to every other net (AC ground); the per-side equivalent is cg + 2 cf."""
    cf, cgp, cgn = 0.0, 0.0, 0.0
    items = [(a, b, mim_unit[(w, l)] * m) for a, b, w, l, m in caps["mims"]] + caps["plain"]
    for a, b, c in items:
        if {a, b} == {p, n}:
            cf += c
        elif p in (a, b):
            cgp += c
        elif n in (a, b):
            cgn += c
    return {"floating_f": cf, "grounded_f": (cgp + cgn) / 2, "equivalent_f": (cgp + cgn) / 2 + 2 * cf}


def spice_number(word: str) -> float:
    m = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?\w*", word.lower())
    if not m:
        raise RecordError(f"{word}: not a number")
    scale = {None: 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(m.group(1)) * scale[m.group(2)]


def channel_load() -> float:
    """The next stage's load on each output in the channel fixture (benches/inc/channel.inc, CLP)."""
    m = re.search(r"(?im)^CLP\s+OUTP\s+0\s+(\S+)", (ROOT / "benches/inc/channel.inc").read_text())
    if not m:
        raise RecordError("channel.inc: no CLP on OUTP")
    return spice_number(m.group(1))


def main():
    workdir = Path(decks.env("SIGNOFF_DIR"))
    corner = decks.env("SIGNOFF_CORNER")
    temp = float(decks.env("SIGNOFF_TEMP"))
    vdd = float(decks.env("SIGNOFF_VDD"))
    ch = run_channel(workdir)
    code = int(ch["trim_code"])
    dac = run_dac(workdir)
    vx, vy, vcm = dac["vx"][code], dac["vy"][code], dac["vcm"][code]
    rows = run_quad_dc(workdir, vcm, vx, vy)
    ut = model.K_BOLTZ * (temp + 273.15) / 1.602176634e-19
    fit = model.fit_quad(rows, vcm=vcm, vx=vx, vy=vy, ut=ut, margin=FIT_MARGIN)
    caps, mim_sizes = core_capacitors(Path(decks.env("SIGNOFF_NETLIST")))
    qac = run_quad_ac(workdir, vcm, vx, vy, mim_sizes)
    mim_unit = {size: qac[f"cmim{k}_f"] for k, size in enumerate(mim_sizes)}
    # each load carries the resting current of the quads' drains on its pair (per side)
    proc = model.Process(**fit["process"])
    devs = [model.Device(**d) for d in fit["devices"]]
    i_side = {}
    for name, nodes in (("load1", ("gin", "gfb", "gq")), ("load2", ("g2",))):
        i_side[name] = sum(model.quad_rest_current(devs, proc, QUADS[q] / NF_REF, vcm, vx, vy)
                           for q in nodes)
    loads = {name: run_load(workdir, name, nl, nb, vcm, i_side[name]) for name, (nl, nb) in LOADS.items()}
    qt_vin, qt_i = run_quad_transfer(workdir, vcm, vx, vy)
    tia = run_tia(workdir, vcm, vx, vy)
    core = run_core_cm(workdir, vcm, vx, vy, tia["tia_cm_v"])
    params = {
        "corner": corner, "vdd": vdd, "temp_c": temp, "code": code, "vcm": vcm,
        "dac": dac, "nf_ref": NF_REF, "quads": QUADS,
        "devices": fit["devices"], "process": fit["process"], "fit_rms_pct": fit["rms_pct"],
        "fit_points": fit["points"], "fit_window_v": fit["window_v"], "fit_margin_v": FIT_MARGIN,
        # the sweeps themselves (device 0..3 as M1, M3, M2, M4, VG, VS, VD, ID), for a refit at another code
        "sweeps": [[int(r[0])] + [float(f"{x:.7g}") for x in r[1:]] for r in rows],
        "quad_ref": {"cgg_f": qac["cgg_f"], "cdd_f": qac["cdd_f"], "gdd_s": qac["gdd_s"],
                     "g_ac_s": qac["gq_ac_s"], "noise_f": qac["noise_f"], "noise_s": qac["noise_s"]},
        "c1": node_capacitance(caps, mim_unit, "V1P", "V1N"),
        "c2": node_capacitance(caps, mim_unit, "OUTP", "OUTN"),
        "c_out_load_f": channel_load(),
        "loads": loads,
        # each pair's common mode from a block run: the tia's output, and V1 and OUT from shaper_core's
        # operating point (the quads' gates and drains sit there, not at VCM)
        "node_cm": {"tia": tia["tia_cm_v"], "v1": core["core_v1_cm"], "out": core["core_out_cm"]},
        "tia": {"zt0_ohm": tia["tia_zt0_ohm"], "f90_hz": tia["tia_f90_hz"], "z90_ohm": tia["tia_z90_ohm"],
                "f3_hz": tia["tia_f3_hz"], "noise_f": tia["noise_f"], "noise_tot": tia["noise_tot"],
                "noise_rf": tia["noise_rf"]},
        "transistors": {"fc_hz": ch["trim_fc_khz"] * 1e3, "vx": ch["ch_vx"], "vy": ch["ch_vy"],
                        "vcm": ch["ch_vcm"], "v1_cm": ch["ch_v1cm"], "shaper_f90_hz": ch["ch_f90_hz"],
                        "shaper_q": ch["ch_q"], "shaper_gain": ch["ch_gain"]},
    }
    path = workdir / "model_params.json"
    path.write_text(json.dumps(params, indent=1) + "\n")
    ch_model = model.Channel.from_file(path)
    lin = ch_model.linear(code)
    fc = ch_model.cutoff_hz(code)
    fc_tr = params["transistors"]["fc_hz"]
    sh = ch_model.shaper_readings(code)
    hd = ch_model.thd(code, vout_pp=0.3, f_sig=10e3)
    nz = ch_model.noise(code)
    betas = [d["beta"] for d in fit["devices"]]
    # one quad's HD3 at 75 mV peak a side (150 mV differential), transistors against the fitted law
    qm_i = model.quad_injected(qt_vin, 0.0, vcm, vx, vy, ch_model.devs, ch_model.proc)
    hd3_quad_tr, hd3_quad = hd3_of(qt_vin, qt_i, 0.15), hd3_of(qt_vin, qm_i, 0.15)
    mean_b = sum(betas) / 4
    out = [("code", code), ("fc_khz", fc / 1e3), ("fc_tr_khz", fc_tr / 1e3),
           ("fc_err_pct", (fc / fc_tr - 1) * 100), ("q", lin["q"]), ("f0_khz", lin["f0_hz"] / 1e3),
           ("shaper_f90_khz", sh["f90_hz"] / 1e3), ("shaper_f90_tr_khz", ch["ch_f90_hz"] / 1e3),
           ("shaper_q", sh["q"]), ("shaper_q_tr", ch["ch_q"]), ("shaper_gain", sh["gain"]),
           ("shaper_gain_tr", ch["ch_gain"]),
           ("thd_db", hd["thd_db"]), ("hd2_db", hd["hd2_db"]), ("hd3_db", hd["hd3_db"]),
           ("quad_hd3_db", hd3_quad), ("quad_hd3_tr_db", hd3_quad_tr),
           ("noise_out_uv", nz["out_uv"]), ("noise_in_pa", nz["in_pa"]), ("noise_in_f_pa", nz["in_f_pa"]),
           ("beta_mismatch_pct", max(abs(b / mean_b - 1) for b in betas) * 100)]
    for k, d in enumerate(fit["devices"]):
        out += [(f"beta{k + 1}_ua_v2", d["beta"] * 1e6), (f"vt{k + 1}_mv", d["vt0"] * 1e3)]
    out += [("beta_ua_v2", mean_b * 1e6), ("vt_mv", sum(d["vt0"] for d in fit["devices"]) / 4 * 1e3),
            ("lambda", fit["process"]["lam"]), ("theta", fit["process"]["theta"]),
            ("gamma", fit["process"]["gamma"]), ("lambda_v", fit["process"]["lam_v"]),
            ("n_slope", fit["process"]["n"]), ("fit_rms_pct", fit["rms_pct"]),
            ("g_quad_us", lin["g_ref_s"] * 1e6), ("g_quad_ac_us", qac["gq_ac_s"] * 1e6),
            ("g_quad_err_pct", (lin["g_ref_s"] / qac["gq_ac_s"] - 1) * 100),
            ("vc_mv", (vx - vy) * 1e3), ("c1_pf", lin["c1_f"] * 1e12), ("c2_pf", lin["c2_f"] * 1e12),
            ("a_int1", lin["a1"]), ("a_int2", lin["a2"]), ("tia_zt_kohm", tia["tia_zt0_ohm"] / 1e3),
            ("tia_f3_mhz", tia["tia_f3_hz"] / 1e6)]
    for name, val in nz["split_pa"].items():
        out.append((f"noise_{name}_pa", val))
    for name, val in out:
        print(f"{name} = {val:.6g}")


if __name__ == "__main__":
    try:
        main()
    except RecordError as err:
        sys.exit(f"model: {err}")
