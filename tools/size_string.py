"""Size trim_string's constant-ratio n+ diffusion string and print its SPICE lines.

    python3 tools/size_string.py [--istr 1.727e-6] [--vc0 0.11] [--r 1.017] [--taps 64] [--r-low 1.018,1.019]

The string hangs from VCM and carries ISTR (the constant-gm current from `bias`). Tap k sits
R(k) = R0 r^k below VCM, so the converter's control voltage is

    Vc(k) = VCM - Vtap(k) = ISTR R0 r^k,     R0 = Vc0 / ISTR,

and adjacent codes differ by the constant ratio r at every corner (ISTR and the sheet resistance
move Vc0, never r). Segment 0 (VCM to tap 0) is R0; segment k (tap k-1 to tap k) is
R0 r^(k-1) (r - 1). Each segment is R = Rcon + Rsheet L at its width; a segment's length is
L = (R - Rcon) / Rsheet, on the 5 nm grid. Every segment, R0 included, is one material and width, so
the ratio holds over temperature (an R0 of 0.35 um poly drifted against the steps).

Material: n+ diffusion (res_generic_nd, W = 1 um, body at VSS), not the reference's res_high_po. The
cutoff goes as beta_quads Vc = beta_quads ISTR Rstr with ISTR ~ 1/(beta_ref RS^2), so over temperature
fc ~ Rstr / RS^2 times what is left of beta_quads / beta_ref. With the string and RS both res_high_po
(TC1 +0.51e-3/K) fc fell as 1/R, and beta_quads / beta_ref fell about 0.4e-3/K more (the reference
runs at Vov 0.5-0.9 V, the quads at 0.1-0.3 V): fc at code 32 +5.5 % at -40 C, -5.6 % at 85 C (drift,
tt). n+ diffusion's TC1 (+1.42e-3/K) is about 2 x 0.51e-3 + 0.4e-3, which cancels both. Over process
the string (rdn +-10 %) and RS (+-14 %) move the same way, so fc per code still goes roughly as 1/R.
The string is sized at a fixed ISTR (the first release's tt figure); Vc0 and r are chosen on the range
bench, so that the trimmed Vc at tt sits near sqrt(2) Vov1, where the quads' G/I is highest.
tools/gen_trim_string.py calls string_lines().
"""
import argparse

# width: (Rcon ohm, Rsheet ohm per um of length). The model cards give Rcon + Rsheet L at 1.4 V across;
# their voltage coefficients move the ends at the few mV a segment carries, so the 1.41 um pair is the
# kit model's own effective value, fitted by ngspice at tt, 27 C from two lengths (7.825 and 24.295 um at
# 2-5 mV: 2080.0 and 5873.2 Ohm). The card values stay for the other widths.
# n+ diffusion "nd" at W = 1 um: the combined kit model (rndiff) has no end term; fitted by ngspice at tt,
# 27 C from L = 100 and 400 um at 1 uA (11.799 and 47.198 mV): 117.99 Ohm per um.
RES = {
    "nd": (0.0, 117.99),
    "0p35": (589.99, 1112.41),
    "0p69": (389.90, 491.36),
    "1p41": (277.9, 230.30),
    "2p85": (130.36, 113.56),
}
GRID = 0.005
# ISTR is the sizing current (the first release's bias_block istr_ua at tt); the degenerated mirrors give
# 1.736 uA at tt (string_block). VC0 and RATIO centre the range between fast's lowest cutoff (trim_low) and
# slow_hot's highest (trim_high): with 0.1122 and 1.0190 they read 80.74 and 130.30 kHz once the Vc limiter
# acted on the selected tap alone (range, extracted core), so fast's code 0 follows VC0 again. RATIO 1.0194
# widens the span by 2.5 % for margin at both ends; the largest step stays near 1.9 %, since the step into
# code 32 no longer carries the follower's switch (R_SWITCH below).
ISTR = 1.795e-6
VC0 = 0.1081
RATIO = 1.0194
# The step from tap 31 to tap 32, where xy_follower's second Y shunt (MSY2, gated by T5) comes in. With
# the shunt gates on a level shift below MIY's drain, VY's error moves only 0.07-0.21 % of Vc there
# (follower_block at the corners and ff crossings), so the tap step is shortened by about as much.
SWITCH_CODE = 32
R_SWITCH = 1.0170
# The steps into codes 1-13. At -40 C and high supply the cutoff rises up to 4 % faster than Vc where Vc is
# smallest (55-63 mV), and with r alone fc stepped 2.006 % into code 1 at ss, 1.90 V, -40 C (range bench,
# the cutoff against the 1 kHz level). Each step k is shortened to 1 + (r - 1) 1.98 / w_k, w_k the largest
# fc step into code k in percent over ss and tt at 1.90 and 1.98 V, -40 C; from code 14 up w_k is below 1.98.
LOW_RATIOS = (1.01915, 1.01916, 1.01919, 1.01921, 1.01922, 1.01924, 1.01927, 1.01928, 1.01930, 1.01933,
              1.01934, 1.01936, 1.01939)


def length(r_ohm, width):
    rcon, rsh = RES[width]
    return round((r_ohm - rcon) / rsh / GRID) * GRID


def resistance(l_um, width):
    rcon, rsh = RES[width]
    return rcon + rsh * l_um


def step_ratios(r, taps=64, r_switch=None, r_low=()):
    """Vc(k) / Vc(k - 1) for k = 1 .. taps - 1 (index 0 unused).

    r_switch, if given, is the ratio of the one step at SWITCH_CODE (tap 31 to tap 32), where xy_follower
    adds its second Y shunt: the follower's VY error falls there, and the tap step is shortened by as
    much so that fc steps evenly. r_low are the ratios of the steps into codes 1, 2, ... (LOW_RATIOS).
    All other steps keep r."""
    ratios = [r] * taps
    if r_switch is not None:
        ratios[SWITCH_CODE] = r_switch
    for k, rk in enumerate(r_low, start=1):
        ratios[k] = rk
    return ratios


def span(r=RATIO, taps=64, r_switch=R_SWITCH, r_low=None):
    """Vc(taps - 1) / Vc(0)."""
    total = 1.0
    for rk in step_ratios(r, taps, r_switch, LOW_RATIOS if r_low is None else r_low)[1:]:
        total *= rk
    return total


def string_lines(istr, vc0, r, taps=64, top="VCM", prefix="TAP", r_switch=None, r_low=()):
    """The string's SPICE lines (comments, one XRS line a segment, a closing total), with the steps of
    step_ratios()."""
    r0 = vc0 / istr
    ratios = step_ratios(r, taps, r_switch, r_low)
    taps_r = [r0]
    for k in range(1, taps):
        taps_r.append(taps_r[-1] * ratios[k])
    segs = [(r0, "nd")] + [(taps_r[k] - taps_r[k - 1], "nd") for k in range(1, taps)]
    out = [f"* constant-ratio string, generated by tools/size_string.py --istr {istr:g} --vc0 {vc0:g} "
           f"--r {r:g} --taps {taps}" + (f" --r-switch {r_switch:g}" if r_switch is not None else "")
           + (" --r-low " + ",".join(f"{x:g}" for x in r_low) if r_low else ""),
           f"* R0 = {r0 / 1e3:.2f} kOhm, Vc(k) = ISTR R0 r^k: {vc0 * 1e3:.1f} .. "
           f"{istr * taps_r[-1] * 1e3:.1f} mV at ISTR = {istr * 1e6:.3f} uA"]
    total, worst = 0.0, 0.0
    for k, (rk, w) in enumerate(segs):
        lk = length(rk, w)
        got = resistance(lk, w)
        total += got
        worst = max(worst, abs(got / rk - 1))
        top_k = top if k == 0 else f"{prefix}{k - 1}"
        if w == "nd":
            out.append(f"XRS{k} {top_k} {prefix}{k} VSS sky130_fd_pr__res_generic_nd W=1 L={lk:.3f} mult=1 m=1")
        else:
            out.append(f"XRS{k} {top_k} {prefix}{k} VSS sky130_fd_pr__res_high_po_{w} L={lk:.3f} mult=1 m=1")
    out.append(f"* total {total / 1e3:.2f} kOhm; worst segment rounding {worst * 100:.3f} %")
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--istr", type=float, default=ISTR, help="string current at tt, A")
    ap.add_argument("--vc0", type=float, default=VC0, help="Vc at code 0, V")
    ap.add_argument("--r", type=float, default=RATIO, help="ratio between adjacent codes")
    ap.add_argument("--r-switch", type=float, default=R_SWITCH,
                    help=f"ratio of the step into code {SWITCH_CODE} (the second Y shunt)")
    ap.add_argument("--r-low", default=",".join(f"{x:g}" for x in LOW_RATIOS),
                    help="ratios of the steps into codes 1, 2, ..., comma-separated")
    ap.add_argument("--taps", type=int, default=64)
    ap.add_argument("--top", default="VCM")
    ap.add_argument("--prefix", default="TAP")
    a = ap.parse_args()
    r_low = tuple(float(x) for x in a.r_low.split(",")) if a.r_low else ()
    print("\n".join(string_lines(a.istr, a.vc0, a.r, a.taps, a.top, a.prefix, a.r_switch, r_low)))


if __name__ == "__main__":
    main()
