"""The model's converter against the thesis's closed forms, its biquad against the Butterworth pair, and its
parameter file's checks.

Closed forms: "A new linear voltage-to-current conversion cell based on the square-law characteristic of
the MOS transistor, and applications" (doctoral thesis, UNICAMP, 1989), section 2.4, on its Fig. 2.10
configuration: M1 and M2 gates at Ve, M3 and M4 gates at 0, sources of M1, M4 at Vx and of M2, M3 at Vy,
drains M1, M3 at VA and M2, M4 at VB; I_S = I_A - I_B. For Ve = A sin(wt) and I_S = c0 + c1 Ve + c2 Ve^2
+ c3 Ve^3, HD2 = |c2| A / (2 |c1|) and HD3 = |c3| A^2 / (4 |c1|).
"""
import math

import numpy as np
import pytest
from conftest import CASES

from atalaia_ppg import model
from atalaia_ppg.records import RecordError

BETA, VT = 1e-4, 0.4
VX, VY = -0.9, -1.1            # the thesis's sources below the grounded gates: both pairs on
VA, VB = 0.8, 0.6              # fixed drain potentials (2.4.1: they differ)
A = 0.05                       # input amplitude (V), small: next orders stay below 1 % of the forms


def harmonics(i_of_ve, amp=A, n=256, nharm=4):
    t = np.arange(n) / n
    i = i_of_ve(amp * np.sin(2 * math.pi * t))
    return [2 * abs(np.sum(i * np.exp(-2j * math.pi * h * t))) / n for h in range(1, nharm + 1)]


def thesis_is(devs, proc):
    """I_S = I_A - I_B of Fig. 2.10 from the model's device equations."""
    def i_s(ve):
        ia, ib = model.quad_currents(ve, 0.0, VA, VB, VX, VY, devs, proc)
        return ia - ib
    return i_s


def equal(beta=BETA, vt=VT):
    return (model.Device(beta, vt),) * 4


def test_ideal_quad_is_exactly_linear():
    """Equal square-law devices: the quad injects 2 beta Vc vin into the pair it drives, and nothing else."""
    proc = model.Process()
    vcm, vx, vy = 1.2, 0.65, 0.45          # Vov1 = 0.15 V on the X pair, Vc = 0.2 V
    for vin in (-0.15, -0.05, 0.01, 0.1, 0.15):
        i = model.quad_injected(vin, 0.3, vcm, vx, vy, equal(), proc)
        assert i == pytest.approx(2 * BETA * (vx - vy) * vin, rel=1e-12, abs=1e-18)
    # its sign: OUTP sinks less as vin rises, so current goes into the pair's P side
    sp, sn = model.quad_currents(vcm + 0.01, vcm - 0.01, vcm, vcm, vx, vy, equal(), proc)
    assert sp - sn == pytest.approx(-2 * BETA * (vx - vy) * 0.02, rel=1e-12)
    amps = harmonics(lambda v: model.quad_injected(v, 0.0, vcm, vx, vy, equal(), proc), amp=0.15)
    assert amps[0] == pytest.approx(2 * BETA * (vx - vy) * 0.15, rel=1e-12)
    assert max(amps[1:]) < 1e-12 * amps[0]


def test_lambda_second_harmonic_2_4_1():
    """Eq. 2.28: lambda alone gives a Ve^2 term beta lambda (VA - VB - Vx + Vy) (M1 and M2 at different VDS)."""
    lam = 0.05
    proc = model.Process(lam=lam)
    k1, k2 = 1 + lam * (VA - VX), 1 + lam * (VB - VY)
    c1 = -2 * BETA * ((VX + VT) * k1 - (VY + VT) * k2)
    c2 = BETA * lam * (VA - VB - VX + VY)
    amps = harmonics(thesis_is(equal(), proc))
    assert amps[0] == pytest.approx(abs(c1) * A, rel=1e-9)
    assert amps[1] / amps[0] == pytest.approx(abs(c2) * A / (2 * abs(c1)), rel=1e-6)
    assert amps[2] / amps[0] < 1e-9          # no odd harmonic from lambda


def test_theta_harmonics_2_4_2():
    """Eq. 2.32: theta gives a Ve^2 term 3 beta theta (Vx - Vy) and theta^2 a Ve^3 term -4 beta theta^2 (Vx - Vy)."""
    theta = 0.01                       # small: the next orders (theta^3 (Vx + Vy) ...) stay near 1 %
    proc = model.Process(theta=theta)
    c1 = -2 * BETA * (VX - VY)
    c2 = 3 * BETA * theta * (VX - VY)
    c3 = -4 * BETA * theta ** 2 * (VX - VY)
    amps = harmonics(thesis_is(equal(), proc))
    assert amps[1] / amps[0] == pytest.approx(abs(c2) * A / (2 * abs(c1)), rel=0.03)
    assert amps[2] / amps[0] == pytest.approx(abs(c3) * A ** 2 / (4 * abs(c1)), rel=0.03)
    # the sign: mobility reduction lowers the larger current, so the Ve^2 term has the sign of (Vx - Vy)
    i_s = thesis_is(equal(), proc)
    even = (i_s(A) + i_s(-A) - 2 * i_s(0.0)) / 2
    assert math.copysign(1, even) == math.copysign(1, VX - VY)


def test_beta_mismatch_even_harmonic_2_4_3():
    """Eq. 2.36: a beta mismatch of M1 against M2 gives the Ve^2 term (beta1 - beta2); VT mismatch gives none."""
    b1, b2 = BETA * 1.02, BETA * 0.99
    vt1, vt2 = VT + 0.003, VT - 0.002
    devs = (model.Device(b1, vt1), model.Device(BETA, VT), model.Device(b2, vt2), model.Device(BETA, VT))
    proc = model.Process()
    c1 = -2 * (b1 * (VX + vt1) - b2 * (VY + vt2))
    c2 = b1 - b2
    amps = harmonics(thesis_is(devs, proc))
    assert amps[0] == pytest.approx(abs(c1) * A, rel=1e-9)
    assert amps[1] / amps[0] == pytest.approx(abs(c2) * A / (2 * abs(c1)), rel=1e-6)
    vt_only = (model.Device(BETA, vt1), model.Device(BETA, VT), model.Device(BETA, vt2), model.Device(BETA, VT))
    amps = harmonics(thesis_is(vt_only, proc))
    assert amps[1] < 1e-12 * amps[0]


def test_body_effect_threshold_2_4_4():
    """Eq. 2.37, bulk at 0: VT = VT0 + gamma (sqrt(VSB + 2 phi) - sqrt(2 phi))."""
    proc = model.Process(gamma=0.4)
    assert model.threshold(0.5, 0.4, proc) == pytest.approx(0.4 + 0.4 * (math.sqrt(1.3) - math.sqrt(0.8)))
    # in a quad the Y pair's lower source lowers its VT: the effective Vc grows
    vcm, vx, vy = 1.2, 0.55, 0.35
    g0 = model.quad_injected(1e-4, 0, vcm, vx, vy, equal(), model.Process()) / 1e-4
    g1 = model.quad_injected(1e-4, 0, vcm, vx, vy, equal(), proc) / 1e-4
    vc_eff = (vx - vy) + (model.threshold(vx, VT, proc) - model.threshold(vy, VT, proc))
    assert g1 == pytest.approx(2 * BETA * vc_eff, rel=1e-6)
    assert g1 > g0


def test_butterworth_cutoff_at_f0():
    """Ideal quads, Q = 1/sqrt 2 (gq = 8/6 of gm, C1/C2 = 8/9): the -3 dB is f0 = 2 beta Vc / (2 pi sqrt(C1 C2))."""
    ch = model.Channel.from_file(CASES / "model_butterworth.json")
    lin = ch.linear(0)
    assert lin["q"] == pytest.approx(1 / math.sqrt(2), rel=1e-6)
    g = 2 * 1e-4 * 0.2
    f0 = g / (2 * math.pi * math.sqrt(ch.c1 * ch.c2))
    assert f0 == pytest.approx(100e3, rel=1e-9)
    assert lin["f0_hz"] == pytest.approx(f0, rel=1e-6)
    assert ch.cutoff_hz(0) == pytest.approx(f0, rel=1e-5)
    assert lin["dc_gain"] == pytest.approx(1.0, rel=1e-6)          # gin / gfb
    hd = ch.thd(0, vout_pp=0.3, f_sig=10e3)
    assert hd["vout_pp"] == pytest.approx(0.3, rel=1e-3)
    assert hd["thd_db"] < -150


def test_mismatched_channel_has_hd2():
    """One device of every quad 10 % weak: the channel's output shows a second harmonic, the ideal none."""
    ch = model.Channel.from_file(CASES / "model_butterworth.json")
    weak = (model.Device(1e-4, 0.4), model.Device(0.9e-4, 0.4), model.Device(1e-4, 0.4), model.Device(1e-4, 0.4))
    bad = model.Channel(ch.par, devices_per_quad={q: weak for q in ("gin", "gfb", "gq", "g2")})
    assert bad.thd(0)["hd2_db"] > -80
    assert ch.thd(0)["hd2_db"] < -150


@pytest.mark.parametrize("name", ["model_garbled.json", "model_incomplete.json", "no_such_file.json"])
def test_bad_parameter_file_fails(name):
    with pytest.raises(RecordError):
        model.Channel.from_file(CASES / name)
