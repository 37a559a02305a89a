"""The channel's behavioural model: Oki quads with their second-order effects, the gm-C biquad, the tia.

Converter (the thesis cited below: "A new linear voltage-to-current conversion cell based on the
square-law characteristic of the MOS transistor, and applications", doctoral thesis, UNICAMP, 1989, in
Portuguese; and the plan's section "The converter"). Each device of a quad carries

    I = beta (VGS - VT)^2 / (1 + theta (VGS - VT)) * (1 + lambda VDS)            (2.4.1, 2.4.2)
    VT = VT0 + gamma (sqrt(2phi + VSB) - sqrt(2phi)),  bulk at VSS = 0           (2.4.4)

with beta = mu Cox W / 2L and its own beta and VT0 (mismatch, 2.4.3). The quad M1 (OUTP, INP, X),
M3 (OUTP, INN, Y), M2 (OUTN, INP, Y), M4 (OUTN, INN, X) sinks i(OUTP) - i(OUTN) = -2 beta Vc vin for equal
square-law devices (eq. 2.17), Vc = VX - VY: it injects +2 beta Vc vin into the pair it drives.

Shaper (the plan's section "Shaper"; shaper_core): per differential pair, C dv/dt = sum of the injected
differential currents - g_load v, with v = vP - vN and C = Cg + 2 Cf the per-side equivalent capacitance:

    C1 dv1/dt = gin(vt) - gfb(v2) - gq(v1) - gL1 v1          (gfb and gq crossed: damping on node 1)
    C2 dv2/dt = g2(v1) - gL2 v2

where each g(.) is the quad's full nonlinear current (its drains on the node voltages, so the quads' own
output conductance comes from lambda). The linear model is this system's Jacobian at rest; its cutoff is
the -3 dB of Zt(s) H(s), Zt the tia's transimpedance with its two poles. THD integrates the two state
equations to steady state (fixed-step RK4) and takes a DFT; noise sends each source through the node
transfers and integrates 1 kHz to 100 kHz.

All numbers come from the parameter file (model_params.json) that benches/model.py writes from block runs
at one corner; a missing, garbled or incomplete file raises RecordError.
"""
from __future__ import annotations

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .records import RecordError

K_BOLTZ = 1.380649e-23
PHI2 = 0.8          # 2 phi_F (V) of the body-effect law, fixed: gamma is fitted at this value
NOISE_BAND = (1e3, 100e3)


@dataclass(frozen=True)
class Device:
    """One quad device: beta (A/V^2, I = beta Vov^2) and VT0 (V, at VSB = 0)."""
    beta: float
    vt0: float


@dataclass(frozen=True)
class Process:
    """The parameters the four devices share: lambda (1/V), theta (1/V), gamma (V^0.5)."""
    lam: float = 0.0
    theta: float = 0.0
    gamma: float = 0.0
    phi2: float = PHI2
    n: float = 0.0          # slope factor of the moderate-inversion interpolation; 0: the plain square law
    lam_v: float = 0.0      # lambda falls with the overdrive as lam lam_v / (Vov + lam_v); 0: constant
    ut: float = 0.025852    # kT/q at the corner's temperature (V)


def threshold(vs, vt0, proc: Process):
    """VT with the body effect, bulk at VSS = 0 and the source at vs (thesis 2.4.4)."""
    return vt0 + proc.gamma * (np.sqrt(proc.phi2 + np.maximum(vs, -proc.phi2 * 0.99)) - math.sqrt(proc.phi2))


def effective_overdrive(vov, proc: Process):
    """The overdrive the square law sees: vov itself (n = 0: zero below threshold), or the
    moderate-inversion interpolation 2 n UT ln(1 + exp(vov / (2 n UT))), which tends to vov in strong
    inversion and to an exponential below threshold (the X pair works near 0.13 V, where it matters)."""
    if proc.n <= 0:
        return np.maximum(vov, 0.0)
    x = 2.0 * proc.n * proc.ut
    return x * np.logaddexp(0.0, vov / x)


def device_current(vg, vs, vd, beta, vt0, proc: Process):
    """Drain current of one device: square law with mobility reduction (2.4.2) and channel-length
    modulation (2.4.1), on the effective overdrive."""
    vov = effective_overdrive(vg - vs - threshold(vs, vt0, proc), proc)
    return beta * vov * vov / (1.0 + proc.theta * vov) * (1.0 + clm(vov, proc) * (vd - vs))


def clm(vov, proc: Process):
    """lambda (1/V): the thesis's constant (2.4.1), or, with lam_v > 0, falling with the overdrive as the
    kit's long devices show it (the Early voltage grows with the saturation voltage)."""
    if proc.lam_v <= 0:
        return proc.lam
    return proc.lam * proc.lam_v / (vov + proc.lam_v)


def quad_currents(vinp, vinn, voutp, voutn, vx, vy, devs, proc: Process, scale=1.0):
    """Currents sunk at OUTP and OUTN by a quad of devices devs = (M1, M3, M2, M4), each a Device (or
    arrays of them by field), betas times scale (the quad's fingers over the reference quad's)."""
    m1, m3, m2, m4 = devs
    i1 = device_current(vinp, vx, voutp, m1.beta * scale, m1.vt0, proc)
    i3 = device_current(vinn, vy, voutp, m3.beta * scale, m3.vt0, proc)
    i2 = device_current(vinp, vy, voutn, m2.beta * scale, m2.vt0, proc)
    i4 = device_current(vinn, vx, voutn, m4.beta * scale, m4.vt0, proc)
    return i1 + i3, i2 + i4


def quad_injected(vin, vout, vcm, vx, vy, devs, proc, scale=1.0, crossed=False, cm_out=None):
    """Differential current injected into the pair the quad drives (into P minus into N), for the
    differential input vin around vcm and the driven pair's differential voltage vout around cm_out
    (vcm if not given)."""
    co = vcm if cm_out is None else cm_out
    if crossed:       # outputs crossed: OUTP on the pair's N side
        sp, sn = quad_currents(vcm + vin / 2, vcm - vin / 2, co - vout / 2, co + vout / 2, vx, vy, devs,
                               proc, scale)
        return sp - sn
    sp, sn = quad_currents(vcm + vin / 2, vcm - vin / 2, co + vout / 2, co - vout / 2, vx, vy, devs,
                           proc, scale)
    return sn - sp


def quad_rest_current(devs, proc, scale, vcm, vx, vy) -> float:
    """Current sunk at each output pin of a quad at rest (gates and drains at vcm): what its load carries."""
    sp, sn = quad_currents(vcm, vcm, vcm, vcm, vx, vy, devs, proc, scale)
    return float((sp + sn) / 2)


# ---- the fit of the device sweeps --------------------------------------------------------------------
def fit_quad(rows, vcm: float, vx: float, vy: float, ut: float, margin: float = 0.1) -> dict:
    """Fit beta and VT0 of each of the four devices and the shared lambda, theta, gamma to the sweeps.

    rows: (device 0..3 as M1, M3, M2, M4, vg, vs, vd, id). The points used are those whose overdrive
    (from the fit) lies in the quads' working range at the operating point (gates at vcm, sources at vx
    and vy): from the X pair's overdrive less margin to the Y pair's plus margin (the signal is +-75 mV a
    side); the residual is relative. Levenberg-Marquardt on 12 parameters
    (four betas, four VT0, lambda, theta, gamma, n); ut is kT/q at the corner."""
    data = np.array([r for r in rows if r[4] > 0], dtype=float)
    if data.shape[0] < 50:
        raise RecordError("fit_quad: fewer than 50 points with current")
    dev, vg, vs, vd, ids = (data[:, k] for k in range(5))
    dev = dev.astype(int)
    # starting point: per device, sqrt(I) against vg at the middle drain and source levels
    npar = 12
    p = np.zeros(npar)
    for k in range(4):
        sel = (dev == k) & (ids > 0.02 * ids[dev == k].max())
        a, b = np.polyfit(vg[sel] - vs[sel], np.sqrt(ids[sel]), 1)
        p[k], p[4 + k] = math.log(a * a), -b / a
    p[8:] = [0.02, 0.1, 0.4, 1.3]

    lam_v = 0.0

    def unpack(q):
        return np.exp(q[:4]), q[4:8], Process(lam=q[8], theta=q[9], gamma=q[10], n=q[11], ut=ut, lam_v=lam_v)

    def model_i(q, idx):
        betas, vts, proc = unpack(q)
        return device_current(vg[idx], vs[idx], vd[idx], betas[dev[idx]], vts[dev[idx]], proc)

    # lambda from the drains alone (2.4.1): at each gate and source point swept at three drain voltages,
    # dI/dVD = lambda I' and I = I' (1 + lambda VDS); the median over the working window, then held
    groups: dict = {}
    for k in range(len(ids)):
        groups.setdefault((dev[k], round(vg[k], 5), round(vs[k], 5)), []).append((vd[k], ids[k]))
    lams = []
    for (kdev, g_, s_), pts in groups.items():
        if len(pts) != 3:
            continue
        (d0, i0), (d1, i1), (d2, i2) = sorted(pts)
        gds = (i2 - i0) / (d2 - d0)
        lams.append((g_, s_, gds / (i1 - gds * (d1 - s_)), kdev))
    if len(lams) < 20:
        raise RecordError("fit_quad: the sweeps hold too few points at three drain voltages")
    lams = np.array(lams)
    idx = np.ones(len(ids), dtype=bool)
    for _ in range(3):                        # the window follows the fitted VT
        betas, vts, proc = unpack(p)
        vov = vg - vs - threshold(vs, vts[dev], proc)
        vov_x = vcm - vx - threshold(vx, vts.mean(), proc)
        vov_y = vcm - vy - threshold(vy, vts.mean(), proc)
        idx = (vov >= max(vov_x - margin, 0.0)) & (vov <= vov_y + margin)
        # lambda's law: 1 / lambda = (Vov + lam_v) / (lam lam_v), a line in the effective overdrive
        lv = effective_overdrive(lams[:, 0] - lams[:, 1]
                                 - threshold(lams[:, 1], vts[lams[:, 3].astype(int)], proc), proc)
        in_win = (lv >= max(vov_x - margin, 0.0)) & (lv <= vov_y + margin) & (lams[:, 2] > 0)
        if in_win.sum() < 10:
            raise RecordError("fit_quad: too few drain points in the working window")
        slope, icpt = np.polyfit(lv[in_win], 1 / lams[in_win, 2], 1)
        p[8], lam_v = 1 / icpt, icpt / slope
        if idx.sum() < 40:
            raise RecordError("fit_quad: fewer than 40 points in the working window")
        lam_ = 1e-3
        for _it in range(60):
            r = model_i(p, idx) / ids[idx] - 1
            jac = np.empty((idx.sum(), npar))
            for j in range(npar):
                if j == 8:                    # lambda held (from the drains above)
                    jac[:, j] = 0.0
                    continue
                dp = np.zeros(npar)
                dp[j] = 1e-6
                jac[:, j] = ((model_i(p + dp, idx) - model_i(p - dp, idx)) / ids[idx]) / 2e-6
            a = jac.T @ jac
            g = jac.T @ r
            a[8, 8] = 1.0
            step = np.linalg.solve(a + lam_ * np.diag(np.diag(a)), -g)
            r_new = model_i(p + step, idx) / ids[idx] - 1
            if r_new @ r_new < r @ r:
                p, lam_ = p + step, lam_ / 3
                if np.max(np.abs(step)) < 1e-9:
                    break
            else:
                lam_ *= 5
    r = model_i(p, idx) / ids[idx] - 1
    betas, vts, proc = unpack(p)
    if not np.all(np.isfinite(p)):
        raise RecordError("fit_quad: the fit did not converge")
    return {"devices": [{"beta": float(b), "vt0": float(v)} for b, v in zip(betas, vts)],
            "process": {"lam": float(proc.lam), "theta": float(proc.theta), "gamma": float(proc.gamma),
                        "phi2": proc.phi2, "n": float(proc.n), "ut": ut, "lam_v": float(proc.lam_v)},
            "rms_pct": float(np.sqrt(np.mean(r * r)) * 100), "points": int(idx.sum()),
            "window_v": [float(max(vov_x - margin, 0.0)), float(vov_y + margin)]}


# ---- the parameter file -------------------------------------------------------------------------------
REQUIRED = {
    "corner": str, "temp_c": float, "code": int, "vcm": float, "dac": dict, "nf_ref": int, "quads": dict,
    "devices": list, "process": dict, "quad_ref": dict, "c1": dict, "c2": dict, "c_out_load_f": float,
    "loads": dict, "tia": dict, "transistors": dict,
}


def load_params(path) -> dict:
    """The parameter file, checked: RecordError if it is missing, not JSON, or lacks a field."""
    p = Path(path)
    if not p.is_file():
        raise RecordError(f"no parameter file at {p}")
    try:
        par = json.loads(p.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as err:
        raise RecordError(f"{p}: not a parameter file: {err}") from None
    if not isinstance(par, dict):
        raise RecordError(f"{p}: not a parameter file")
    for key, typ in REQUIRED.items():
        if key not in par:
            raise RecordError(f"{p}: no {key}")
        val = par[key]
        if typ is float and not (isinstance(val, (int, float)) and math.isfinite(val)):
            raise RecordError(f"{p}: {key} is not a finite number")
        if typ is not float and not isinstance(val, typ):
            raise RecordError(f"{p}: {key} is not a {typ.__name__}")
    try:
        if len(par["devices"]) != 4 or any(not (d["beta"] > 0 and math.isfinite(d["vt0"]))
                                            for d in par["devices"]):
            raise RecordError(f"{p}: devices must be four with beta > 0 and a finite vt0")
        for k in ("vx", "vy", "vcm"):
            if len(par["dac"][k]) != 64:
                raise RecordError(f"{p}: dac.{k} must hold 64 codes")
        for k in ("lam", "theta", "gamma", "phi2", "n", "ut", "lam_v"):
            float(par["process"][k])
        for k in ("cgg_f", "cdd_f", "noise_f", "noise_s"):
            par["quad_ref"][k]
        for node in ("c1", "c2"):
            if not par[node]["equivalent_f"] > 0:
                raise RecordError(f"{p}: {node} is not positive")
        for name in ("load1", "load2"):
            for k in ("g", "c", "noise_f", "noise_s"):
                par["loads"][name][k]
        for k in ("zt0_ohm", "f90_hz", "z90_ohm", "noise_f", "noise_tot", "noise_rf"):
            par["tia"][k]
        for k in ("gin", "gfb", "gq", "g2"):
            int(par["quads"][k])
    except (KeyError, TypeError, ValueError) as err:
        raise RecordError(f"{p}: incomplete parameter file ({err!r})") from None
    return par


def flicker_fit(f, s):
    """S(f) = a + b / f, least squares on the points (f, S) in relative terms: (a, b)."""
    f, s = np.asarray(f, float), np.asarray(s, float)
    m = np.column_stack([np.ones_like(f), 1 / f]) / s[:, None]
    a, b = np.linalg.lstsq(m, np.ones_like(f), rcond=None)[0]
    return float(a), float(b)


class Channel:
    """The channel at one corner, from its parameter file."""

    def __init__(self, par: dict, devices_per_quad=None):
        self.par = par
        self.proc = Process(**par["process"])
        self.devs = tuple(Device(**d) for d in par["devices"])
        # each quad's four devices; the same fitted ones unless a mismatch study gives its own
        self.quad_devs = devices_per_quad or {q: self.devs for q in ("gin", "gfb", "gq", "g2")}
        self.scale = {q: par["quads"][q] / par["nf_ref"] for q in ("gin", "gfb", "gq", "g2")}
        self.vcm = par["vcm"]
        # each pair's common mode (the tia's output, node 1, node 2) as its block run gives it; VCM if the
        # file holds none
        cm = par.get("node_cm", {})
        self.cm_t, self.cm1, self.cm2 = (float(cm.get(k, self.vcm)) for k in ("tia", "v1", "out"))
        qr = par["quad_ref"]
        cgg, cdd = qr["cgg_f"] / par["nf_ref"], qr["cdd_f"] / par["nf_ref"]   # per finger, per pin
        sc = par["quads"]
        # node 1 (V1P/V1N): gates of gq and g2, drains of gin, gfb, gq, the int1 load
        self.c1 = (par["c1"]["equivalent_f"] + cgg * (sc["gq"] + sc["g2"])
                   + cdd * (sc["gin"] + sc["gfb"] + sc["gq"]) + par["loads"]["load1"]["c"])
        # node 2 (OUTP/OUTN): gates of gfb, drains of g2, the int2 load, the next stage's load
        self.c2 = (par["c2"]["equivalent_f"] + cgg * sc["gfb"] + cdd * sc["g2"]
                   + par["loads"]["load2"]["c"] + par["c_out_load_f"])
        self.gl1 = par["loads"]["load1"]["g"]
        self.gl2 = par["loads"]["load2"]["g"]
        tia = par["tia"]
        # tia: Zt(s) = Zt0 / (1 + s/(w0 Q) + s^2/w0^2), w0 at the -90 degree frequency, Q = |Zt(f90)|/Zt0
        self.zt0, self.tia_w0, self.tia_q = tia["zt0_ohm"], 2 * math.pi * tia["f90_hz"], tia["z90_ohm"] / tia["zt0_ohm"]

    @classmethod
    def from_file(cls, path):
        return cls(load_params(path))

    def refitted(self, code: int) -> "Channel":
        """The same channel with the devices fitted again on the bench's sweeps (the parameter file's
        "sweeps") over the quads' working range at another code's VX and VY; itself if the file holds no
        sweeps. The fit at the trimmed code reads other codes outside its window (fc per code)."""
        if "sweeps" not in self.par or code == self.par["code"]:
            return self
        vx, vy = self.xy(code)
        fit = fit_quad([tuple(r) for r in self.par["sweeps"]], self.vcm, vx, vy, self.proc.ut,
                       margin=self.par.get("fit_margin_v", 0.15))
        par = dict(self.par, devices=fit["devices"], process=fit["process"])
        return Channel(par)

    def xy(self, code: int):
        if not 0 <= code <= 63:
            raise RecordError(f"code {code} outside 0..63")
        return self.par["dac"]["vx"][code], self.par["dac"]["vy"][code]

    # -- the state equations
    def currents(self, v1, v2, vt, vx, vy):
        """Net differential currents into node 1 and node 2 (A) for the pairs' voltages v1, v2 and the
        tia's differential output vt."""
        q, s, pr = self.quad_devs, self.scale, self.proc
        ct, c1, c2 = self.cm_t, self.cm1, self.cm2
        i1 = (quad_injected(vt, v1, ct, vx, vy, q["gin"], pr, s["gin"], cm_out=c1)
              + quad_injected(v2, v1, c2, vx, vy, q["gfb"], pr, s["gfb"], crossed=True, cm_out=c1)
              + quad_injected(v1, v1, c1, vx, vy, q["gq"], pr, s["gq"], crossed=True, cm_out=c1)
              - self.gl1 * v1)
        i2 = quad_injected(v1, v2, c1, vx, vy, q["g2"], pr, s["g2"], cm_out=c2) - self.gl2 * v2
        return i1, i2

    def linear(self, code: int) -> dict:
        """The Jacobian of the state equations at rest: A (2x2), b (input), f0, Q, the integrators' gains."""
        vx, vy = self.xy(code)
        h = 1e-4
        i0 = np.array(self.currents(0.0, 0.0, 0.0, vx, vy), dtype=float)
        a = np.empty((2, 2))
        for j in range(2):
            dv = [0.0, 0.0]
            dv[j] = h
            ip = np.array(self.currents(dv[0], dv[1], 0.0, vx, vy), dtype=float)
            dv[j] = -h
            im = np.array(self.currents(dv[0], dv[1], 0.0, vx, vy), dtype=float)
            a[:, j] = (ip - im) / (2 * h)
        b = (np.array(self.currents(0.0, 0.0, h, vx, vy)) - np.array(self.currents(0.0, 0.0, -h, vx, vy))) / (2 * h)
        c1, c2 = self.c1, self.c2
        w0sq = (a[0, 0] * a[1, 1] - a[0, 1] * a[1, 0]) / (c1 * c2)
        w0 = math.sqrt(w0sq)
        q = w0 * c1 * c2 / -(c1 * a[1, 1] + c2 * a[0, 0])
        g_ref = float(quad_injected(h, 0.0, self.vcm, vx, vy, self.devs, self.proc)
                      - quad_injected(-h, 0.0, self.vcm, vx, vy, self.devs, self.proc)) / (2 * h)
        # the damping quad's own G, its gates and drains at node 1's common mode
        g_q = float(quad_injected(h, 0.0, self.cm1, vx, vy, self.quad_devs["gq"], self.proc, self.scale["gq"],
                                  cm_out=self.cm1)
                    - quad_injected(-h, 0.0, self.cm1, vx, vy, self.quad_devs["gq"], self.proc, self.scale["gq"],
                                    cm_out=self.cm1)) / (2 * h)
        # integrator gains: each integrator's transconductance over its node's conductance (int1's without
        # the damping quad gq); inf for lossless nodes
        loss1, loss2 = -a[0, 0] - g_q, -a[1, 1]
        return {"A": a, "b": b[0], "i0": i0, "c1_f": c1, "c2_f": c2, "f0_hz": w0 / (2 * math.pi), "q": q,
                "g_ref_s": g_ref, "a1": -a[0, 1] / loss1 if loss1 > 0 else math.inf,
                "a2": a[1, 0] / loss2 if loss2 > 0 else math.inf,
                "dc_gain": a[1, 0] * b[0] / (a[0, 0] * a[1, 1] - a[0, 1] * a[1, 0])}

    def tia_zt(self, f):
        s = 2j * math.pi * np.asarray(f, float)
        return self.zt0 / (1 + s / (self.tia_w0 * self.tia_q) + (s / self.tia_w0) ** 2)

    def node_transfers(self, code: int, f, lin=None):
        """v2 per unit vt (the shaper), per unit current into node 1, per unit current into node 2."""
        lin = lin or self.linear(code)
        a, b = lin["A"], lin["b"]
        s = 2j * math.pi * np.asarray(f, float)
        # (s C - A) v = [b vt + i1, i2]: v2 = (a10 (b vt + i1) + (s C1 - a00) i2) / det
        det = (s * self.c1 - a[0, 0]) * (s * self.c2 - a[1, 1]) - a[0, 1] * a[1, 0]
        return a[1, 0] * b / det, a[1, 0] / det, (s * self.c1 - a[0, 0]) / det

    def response(self, code: int, f):
        """Zt(f) H(f): the channel's differential output per unit photodiode current (ohm)."""
        hs, _, _ = self.node_transfers(code, f)
        return self.tia_zt(f) * hs

    def shaper_readings(self, code: int, f_ref: float = 1e3) -> dict:
        """The shaper alone as the ac bench reads it: its -90 degree frequency (against f_ref's phase),
        its gain there over its gain at f_ref (Q), and its gain at f_ref."""
        lin = self.linear(code)
        h0 = self.node_transfers(code, f_ref, lin)[0]
        lo, hi = f_ref, 1e8
        for _ in range(200):
            mid = math.sqrt(lo * hi)
            ph = np.angle(self.node_transfers(code, mid, lin)[0] / h0)
            if ph > -math.pi / 2 and np.abs(self.node_transfers(code, mid, lin)[0]) > 0:
                lo = mid
            else:
                hi = mid
        f90 = math.sqrt(lo * hi)
        return {"f90_hz": f90, "q": abs(self.node_transfers(code, f90, lin)[0] / h0), "gain": abs(h0)}

    def cutoff_hz(self, code: int, f_ref: float = 1e3) -> float:
        """-3 dB frequency of |Zt H| against its value at f_ref (as the ac bench reads the transistors)."""
        lin = self.linear(code)
        h0 = abs(self.tia_zt(f_ref) * self.node_transfers(code, f_ref, lin)[0])
        lo, hi = f_ref, 1e8
        for _ in range(200):
            mid = math.sqrt(lo * hi)
            if abs(self.tia_zt(mid) * self.node_transfers(code, mid, lin)[0]) >= h0 / math.sqrt(2):
                lo = mid
            else:
                hi = mid
        return math.sqrt(lo * hi)

    # -- distortion
    def thd(self, code: int, vout_pp: float = 0.3, f_sig: float = 10e3, nharm: int = 5,
            steps_per_period: int = 1000, periods: int = 4, vt_amp=None) -> dict:
        """Harmonics of the output for a sine from the tia giving vout_pp differential (peak to peak) at the
        output in the linear model: RK4 on the two state equations, DFT over the last period. Works on
        arrays (the quads' devices may carry arrays of samples): returns arrays then."""
        vx, vy = self.xy(code)
        # the drive and the starting point from the linear model; with arrays of devices (mismatch
        # samples) from the fitted devices' (the drive is the same for every sample)
        arrays = any(np.ndim(d.vt0) or np.ndim(d.beta) for q in self.quad_devs.values() for d in q)
        nominal = Channel(self.par) if arrays else self
        lin = nominal.linear(code)
        hs = nominal.node_transfers(code, f_sig, lin)[0]
        amp = vt_amp if vt_amp is not None else vout_pp / 2 / abs(hs)
        dt = 1 / f_sig / steps_per_period
        c1, c2 = self.c1, self.c2
        w = 2 * math.pi * f_sig
        shape = np.shape(self.currents(0.0, 0.0, 0.0, vx, vy)[0])
        # start at the linear steady state (the phasor solution at t = 0), so a few periods settle it
        a, b = lin["A"], lin["b"]
        det = (1j * w * c1 - a[0, 0]) * (1j * w * c2 - a[1, 1]) - a[0, 1] * a[1, 0]
        v1 = np.zeros(shape) + ((1j * w * c2 - a[1, 1]) * b * amp / det).imag
        v2 = np.zeros(shape) + (a[1, 0] * b * amp / det).imag

        def deriv(t, x1, x2):
            i1, i2 = self.currents(x1, x2, amp * np.sin(w * t), vx, vy)
            return i1 / c1, i2 / c2

        out = []
        n = steps_per_period * periods
        for k in range(n):
            t = k * dt
            k1 = deriv(t, v1, v2)
            k2 = deriv(t + dt / 2, v1 + dt / 2 * k1[0], v2 + dt / 2 * k1[1])
            k3 = deriv(t + dt / 2, v1 + dt / 2 * k2[0], v2 + dt / 2 * k2[1])
            k4 = deriv(t + dt, v1 + dt * k3[0], v2 + dt * k3[1])
            v1 = v1 + dt / 6 * (k1[0] + 2 * k2[0] + 2 * k3[0] + k4[0])
            v2 = v2 + dt / 6 * (k1[1] + 2 * k2[1] + 2 * k3[1] + k4[1])
            if k >= n - steps_per_period:
                out.append(v2)
        rec = np.array(out)                       # the last period, steps_per_period samples
        ph = np.exp(-2j * math.pi * np.outer(np.arange(1, nharm + 1), np.arange(steps_per_period)) / steps_per_period)
        amps = 2 * np.abs(np.tensordot(ph, rec, axes=(1, 0))) / steps_per_period
        hd = amps[1:] / amps[0]
        return {"thd_db": 20 * np.log10(np.sqrt(np.sum(hd * hd, axis=0))), "hd2_db": 20 * np.log10(hd[0]),
                "hd3_db": 20 * np.log10(hd[1]), "vout_pp": 2 * amps[0], "amps": amps}

    # -- noise
    def noise_sources(self):
        """Spectral-density laws S(f) = a + b/f (A^2/Hz of differential current) of one reference quad and
        of each load, and the tia's output noise split into Rf and the rest (the OTA), V^2/Hz."""
        qr = self.par["quad_ref"]
        quad = flicker_fit(qr["noise_f"], qr["noise_s"])
        loads = {k: flicker_fit(self.par["loads"][k]["noise_f"], self.par["loads"][k]["noise_s"])
                 for k in ("load1", "load2")}
        t = self.par["tia"]
        f = np.asarray(t["noise_f"], float)
        zr = np.abs(self.tia_zt(f)) ** 2
        # input-referred: Rf as a/b law and the OTA as a + b/f + c f^2 (its noise gain rises with f)
        rf = flicker_fit(f, np.asarray(t["noise_rf"]) / zr)
        ota_in = np.maximum(np.asarray(t["noise_tot"]) - np.asarray(t["noise_rf"]), 1e-40) / zr
        m = np.column_stack([np.ones_like(f), 1 / f, f * f]) / ota_in[:, None]
        ota = tuple(float(x) for x in np.linalg.lstsq(m, np.ones_like(f), rcond=None)[0])
        return quad, loads, rf, ota

    def noise(self, code: int, points: int = 400, band=NOISE_BAND) -> dict:
        """Output noise (uV rms) and input-referred (pA rms, output over |Zt H| at 1 kHz) over the band,
        with the split per source (input-referred pA rms each); in_f_pa refers each frequency by its own
        |Zt H(f)|, as the noise bench's in_pa does."""
        f = np.logspace(math.log10(band[0]), math.log10(band[1]), points)
        lin = self.linear(code)
        hs, t1, t2 = self.node_transfers(code, f, lin)
        zt = self.tia_zt(f)
        (qa, qb), loads, (ra, rb), (oa, ob, oc) = self.noise_sources()
        sq = lambda scale: scale * (qa + qb / f)                      # noqa: E731
        dens = {
            "tia_rf": (ra + rb / f) * np.abs(zt * hs) ** 2,
            "tia_ota": (oa + ob / f + oc * f * f) * np.abs(zt * hs) ** 2,
            "gin": sq(self.scale["gin"]) * np.abs(t1) ** 2,
            "gfb": sq(self.scale["gfb"]) * np.abs(t1) ** 2,
            "gq": sq(self.scale["gq"]) * np.abs(t1) ** 2,
            "g2": sq(self.scale["g2"]) * np.abs(t2) ** 2,
            "load1": (loads["load1"][0] + loads["load1"][1] / f) * np.abs(t1) ** 2,
            "load2": (loads["load2"][0] + loads["load2"][1] / f) * np.abs(t2) ** 2,
        }
        zpass = abs(self.tia_zt(1e3) * self.node_transfers(code, 1e3, lin)[0])
        power = {k: float(np.trapezoid(v, f)) for k, v in dens.items()}
        total = sum(power.values())
        # referred at each frequency by |Zt H(f)|, as ngspice's inoise_total (the noise bench's in_pa)
        in_f = math.sqrt(float(np.trapezoid(sum(dens.values()) / np.abs(zt * hs) ** 2, f)))
        return {"out_uv": math.sqrt(total) * 1e6, "in_pa": math.sqrt(total) / zpass * 1e12,
                "in_f_pa": in_f * 1e12,
                "split_pa": {k: math.sqrt(v) / zpass * 1e12 for k, v in power.items()},
                "f": f, "density": dens, "zpass_ohm": zpass}
