"""Write doc/design_review.rst, the project's review table, from the runs that cover each case.

    python3 tools/review_table.py CI_RUN BLOCKS [CROSSINGS RANGE_MISMATCH] > doc/design_review.rst

CI_RUN is a signoff run's folder (build/signoff/atalaia), BLOCKS the folder of `make blocks`, CROSSINGS the
folder of `make crossings` and RANGE_MISMATCH that of `make range-mismatch`. Figures are read from the logs
that signoff left with atalaia_ppg.records.printed_figures; a figure that a run does not print is shown as
"not printed", a corner that the run did not reach as "not run", and a case whose part comes later as
"not yet run". Nothing here judges a figure.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from atalaia_ppg.records import printed_figures  # noqa: E402
from crossings_table import crossing_corners  # noqa: E402

CORNERS = ["tt", "slow", "fast", "slow_hot"]

# (id, case as it stood, severity, fix or the reason for none, [(source, bench, [(figure, label)])])
CASES = [
    ("DR1", "Converter gates without headroom at VDD/2: at slow the X pair is off, no gm.", "high",
     "One CM reference VCM (about 0.68 VDD) for all CM loops; quads in nfet_01v8_lvt; Vc at most 0.32 V.",
     [("ci", "chain", [("vcm_v", "VCM V"), ("vx_v", "VX V"), ("vy_v", "VY V"),
                       ("load1_headroom_mv", "int1 loads' headroom mV"),
                       ("load_headroom_mv", "int2 loads' headroom mV")]),
      ("ci", "chain", [("zt_kohm", "function: Zt kOhm")])]),
    ("DR2", "Matched followers could not hold X and Y (VGS differ 10-14 % of Vc; sinks cost 370 uA).", "high",
     "Shared X and Y nodes, each held by a flipped voltage follower whose input device is the quads' own.",
     [("blocks", "gm_cell", [("gm_lin_err_pct", "gm from linear in Vc %")]),
      ("ci", "thd", [("vc_ripple_pct", "X/Y ripple at full swing %")])]),
    ("DR3", "A linear string could not meet the 2 % step over the corner spread.", "high",
     "Constant-ratio string (1.97 % a code, n+ diffusion), string current from the Vc reference so that fc "
     "goes as 1/(R C).",
     [("ci", "range", [("step_max_pct", "largest step %"), ("fc_lo_khz", "lowest fc kHz"),
                       ("fc_hi_khz", "highest fc kHz")])]),
    ("DR4", "Noise and current budgets could not close together (fast, 85 C).", "high",
     "Budget re-summed at fast; three recorded attempts (notes/noise/attempt-1.md to attempt-3.md); the row "
     "stands unmet with its best figure, recorded as out of reach.",
     [("ci", "noise", [("in_pa", "input noise pA"), ("in_tia_pa", "tia alone pA")]),
      ("blocks", "gm_cell", [("xi", "xi of one quad with loads")]),
      ("ci", "idd", [("idd_ua", "idd uA")])]),
    ("DR5", "The tia could not reach 1 MHz in its current.", "medium",
     "Closed-loop bandwidth at least 0.4 MHz (4 fc); the loop bench loads the tia with the gin quad.",
     [("ci", "ac", [("tia_bw_mhz", "tia bandwidth MHz")]), ("ci", "loop_tia", [("pm_deg", "margin deg")])]),
    ("DR6", "Finite integrator gain moved Q and the step reading at fast.", "medium",
     "The trim fits Q from the overshoot; the integrator gain raised only as far as the DC gain needs "
     "(R5 found the step error's real cause).",
     [("blocks", "shaper_block", [("a_int", "a of int2"), ("a_int1", "a of int1")]),
      ("ci", "trim", [("test_err_pct", "test-mode error %"), ("q_step", "Q from the step")])]),
    ("DR7", "Switches at mid-rail dead at slow; the DAC's switch tree settled through gigaohms.", "high",
     "Follower-per-node mux with PMOS drain switches, nothing in the signal path; one-hot taps feed "
     "follower gates only.",
     [("ci", "trim", [("fc_khz", "cutoff through mux and buffer kHz")]),
      ("ci", "startup", [("settle_us", "start-up us")])]),
    ("DR8", "Outer pair in moderate inversion: one quad's HD3 -45 to -49 dB.", "medium",
     "lvt devices, Vov1 at least 0.13 V at every corner; THD budget on the shaper at 10 kHz.",
     [("blocks", "gm_cell", [("hd3_db", "one quad's HD3 dB")]), ("ci", "thd", [("thd_db", "THD dB")]),
      ("ci", "chain", [("vov1_gin_mv", "Vov1 gin mV"), ("vov1_gfb_mv", "Vov1 gfb mV"),
                       ("vov1_gq_mv", "Vov1 gq mV"), ("vov1_g2_mv", "Vov1 g2 mV")])]),
    ("DR9", "CM loops could latch at start-up (positive CM loop across the integrators).", "high",
     "CMFBs with +-50 % range and a booster that adds load current at high codes (startup_cm); each CM "
     "loop's margin read inside a copy of the channel (every other loop closed, X and Y held by the trim "
     "DAC's followers, codes 0 and 63), where int1's loop needed RZ1, a CM-only zero on its grounded "
     "capacitors; start-up at codes 0 and 63.",
     [("ci", "startup", [("settle_us", "worst settle us"), ("cm_err_mv", "final CM error mV")]),
      ("ci", "loop_cm_shaper", [("pm1_deg", "int1 CM margin deg"), ("pm2_deg", "int2 CM margin deg")])]),
    ("S1", "Second stable state of the shaper, outputs at VDD, passed by a check of settled outputs only.",
     "high",
     "A pull-down in cmfb_shaper that conducts only while the CM is far above VCM; the startup bench starts "
     "two runs from that state and bounds the final CM.",
     [("ci", "startup", [("settle_us", "worst settle us"), ("cm_err_mv", "final CM error mV")])]),
    ("S2", "Noise summed at 200 kOhm and nominal C, without the OTA's en/(2 Rf) term.", "high",
     "As DR4: the noise bench reads at 85 C at each corner's own trimmed code and prints the split.",
     [("ci", "noise", [("in_pa", "input noise pA")])]),
    ("S3", "Stability of the two flipped voltage followers unchecked (load and current move 3:1).", "medium",
     "A grounded MIM at each shunt gate; loop_fvf breaks each loop at the shunt gate with the real core as "
     "load, codes 0 and 63.",
     [("ci", "loop_fvf", [("pm_min_deg", "least margin deg")])]),
    ("S4", "Supply current read at an unnamed code passes an overrun.", "medium",
     "idd, thd and noise first find the code that trims their corner to 100 kHz.",
     [("ci", "idd", [("idd_ua", "idd uA at the trimmed code")])]),
    ("S5", "Trim and test-mode rows that never use the test pin pass a slewing buffer or a wrong mux code.",
     "medium",
     "The trim bench reads the step at TOUT with the tester's load, through the register, mux and buffer.",
     [("ci", "trim", [("fc_step_khz", "step fc at TOUT kHz"), ("test_err_pct", "test-mode error %")])]),
    ("R1", "The three lock corners hid the cutoff's temperature drift: top code 81.2 kHz at slow_hot.", "high",
     "Fourth lock corner slow_hot; Vc from a strong-inversion constant-gm reference of the quads' device, the "
     "string in n+ diffusion against its res_high_po (notes/failures.md); fc per code spreads 2.0x (the plan, "
     "revised, allows 2.2x), the trim rows hold by the wider string.",
     [("ci", "range", [("fc_lo_khz", "lowest fc kHz"), ("fc_hi_khz", "highest fc kHz")]),
      ("ci", "drift", [("fc32_shift_pct", "fc at code 32, shift from 27 C %"),
                       ("fc_err_pct", "fc after the 27 C trim, error %")])]),
    ("R2", "(Did not hold) 30 % of the noise power without a line in the split.", "none",
     "None needed: the split taken at one code sums to that code's total; the noise bench now prints the "
     "split at its own trimmed code.",
     [("ci", "noise", [("split_sum_pct", "split sum against the total %")])]),
    ("R3", "Neither drift fix alone keeps the top code at slow_hot: Vov1 follows the reference, the Y shunt "
     "cannot sink the Y current.", "high",
     "Vov1 held flat by a constant-overdrive bias of the followers; trimmed Vc near 0.18 V at tt; the Y "
     "shunt sized for the whole Y current at VDS about 0.15 V at slow_hot, split in two (the wide part for codes "
     "32-63) so that the Y input stays saturated at fast, code 0; RCY damps the Y loop.",
     [("blocks", "follower_block", [("vov1_63_mv", "Vov1 mV, code 63"), ("vds_ysh63_mv", "Y shunt VDS mV, code 63")])]),
    ("R4", "The noise budget cannot close with the levers in the order given.", "high",
     "Levers re-ordered by what they buy at equal current; three recorded attempts (notes/noise/).",
     [("ci", "noise", [("in_pa", "input noise pA")]), ("ci", "idd", [("idd_ua", "idd uA")])]),
    ("R5", "The integrator gain does not cause the +2.51 % test-mode error at fast.", "medium",
     "The step and AC read at OUTP - OUTN and at TOUT found leaking lvt mux select switches; regular-VT "
     "switches now.",
     [("ci", "trim", [("test_err_pct", "step at TOUT against AC %"), ("out_err_pct", "step at OUTP-OUTN %"),
                      ("tout_ac_err_pct", "AC at TOUT against OUTP %")])]),
    ("P1", "Part: the Python model (converter with lambda, theta, gamma and mismatch; biquad; THD; noise), "
     "its parameters from block runs at the same corner, its cutoff within 4 % of the transistors'.", "part",
     "atalaia_ppg.model and the command bench model (gm_cell sweeps, gate capacitance, loads, C1 and C2 as "
     "extracted, Vc from the DAC, the tia) against the channel's AC cutoff at the trimmed code; the planted "
     "fault quad_device_finger moves its fitted beta mismatch (row model_quad_match).",
     [("ci", "model", [("fc_err_pct", "model against transistors %"), ("fc_khz", "model fc kHz"),
                       ("fc_tr_khz", "transistors' fc kHz"), ("thd_db", "model THD dB"),
                       ("noise_in_pa", "model input noise pA"), ("beta_mismatch_pct", "fitted beta mismatch %")])]),
    ("P2", "Part: the test logic's self-checking bench around a reference model, and the reset test in "
     "Icarus.", "part",
     "verif/ bench and reset test (one run, no corner bears on them); the reset test found outputs unknown "
     "under a reset held from power-up, mended in the RTL; the planted fault step_count_off_by_one.",
     [("one", "logic", [("failures", "failures"), ("unknown_outputs", "unknown outputs after reset")])]),
    ("P3", "Part: test_ctrl through the kit's stock OpenROAD flow (sky130hd), routed, timed at the slow and "
     "fast corners with a 5 % derate.", "part",
     "flow/: config, SDC (CLK 1 MHz, SCLK 10 MHz, SCSN) and the timing after routing, one Liberty at a time "
     "(one run: the script times both corners).",
     [("one", "flow", [("route_violations", "violations after routing"), ("setup_slow_ns", "setup slack slow ns"),
                       ("hold_slow_ns", "hold slack slow ns"), ("setup_fast_ns", "setup slack fast ns"),
                       ("hold_fast_ns", "hold slack fast ns")])]),
    ("R6", "Sensing after the shaper hides the error in overload: an uncancelled 10 uA step rails the tia and "
     "the shaper's output loses its sign.", "high",
     "The canceller's servo senses TP - TN; alc_settle also bounds the output CM after the step.",
     [("later", "alc_settle", [("", "the ambient-light canceller comes later")])]),
    ("R7", "A linear servo cannot slew to 10 uA in 1 ms (about 1.7 ms from the bottom clamp).", "high",
     "A boost that adds current into C_s only while abs(TP - TN) exceeds about 50 mV; the bottom clamp stated "
     "as a current.",
     [("later", "alc_settle", [("", "the ambient-light canceller comes later")])]),
    ("R8", "The canceller's noise budget does not close (one V-I in both paths, the servo OTA's own noise).",
     "high",
     "Two equal V-Is from V_s, one sinking from INP, one feeding a PMOS mirror into INN; G_s and C_s about "
     "five times larger; paths within 2.5 %.",
     [("later", "alc_noise_ratio", [("", "the ambient-light canceller comes later")])]),
    ("R9", "The dual step trim does not fit in CI (four times the single trim, 14 runs).", "medium",
     "The dual step trim once in CI at tt; dual_fc elsewhere from AC cutoffs; the step trim at every corner a "
     "make target.",
     [("later", "dual_fc", [("", "the second channel comes later")])]),
    ("R10", "The Y shunt's VDS at code 63 is set by the follower: at ff, 1.62 V, 85 C, VY was 34 mV.", "high",
     "Vc capped near 0.40 V at the selected tap (ff, 1.62 V, 85 C); the followers sized for attempt 3's quad current and 10 % "
     "more.",
     [("blocks", "follower_block", [("vds_sh_min_mv", "least shunt VDS mV, codes 55-63")]),
      ("crossings", "follower_block", [("vds_sh_min_mv", "least shunt VDS mV, codes 55-63")]),
      ("crossings", "follower_block", [("vc63_mv", "Vc at code 63 mV")]),
      ("ci", "string_block", [("pm_lim_deg", "Vc limiter's margin deg (acts at fast)")])]),
    ("N1", "The trim range does not survive mismatch: one-finger string mirrors, about 3 % sigma in Vc.",
     "high",
     "The string's mirrors multi-finger, common-centroid with dummies, sized for under 1 % sigma in Vc; the "
     "range recentred.",
     [("mismatch", "range", [("fc_lo_khz", "lowest fc kHz"), ("fc_hi_khz", "highest fc kHz"),
                             ("step_max_pct", "largest step %")])]),
    ("N2", "Gain fails at two crossings (ss and ff, -40 C, low R and C: about 154 and 160 kOhm).", "high",
     "The channel's Zt centred at tt near 198-199 kOhm (Rf longer); ac and chain join the crossing benches.",
     [("ci", "ac", [("zt_kohm", "Zt kOhm")]), ("crossings", "ac", [("zt_kohm", "Zt kOhm")])]),
    ("N3", "The load mirror's reference MPD is drawn outside its array (a 1 % ratio error moves fc at "
     "slow_hot's top code about 0.17 kHz).", "medium",
     "MPD inside the load array with dummies on both sides, in the redrawn core.",
     [("later", "shaper_core", [("", "the redrawn core comes with the noise carried to its bound")])]),
    ("N4", "The reference's start-up run does not start from a real zero state (VCM at 0 under uic).",
     "medium",
     "The reference run holds VCM at its working value at t = 0.",
     [("later", "startup", [("", "mended with the canceller's start-up runs")])]),
    ("N5", "range.sp can print a stale cutoff: a failed meas keeps the previous code's value.", "medium",
     "Each code's meas is checked; the number of codes without a cutoff is printed and bound to zero.",
     [("ci", "range", [("fc_missing", "codes without a cutoff")])]),
    ("X1", "trim_step misses at ss and tt, 1.98 V, -40 C (2.005 and 2.003 % into code 1): the cutoff rises "
     "faster than Vc at the lowest codes.", "medium",
     "Steps into codes 1-13 shortened; range reads against 1 kHz; both corners join the crossings.",
     [("ci", "range", [("step_max_pct", "largest step %")]),
      ("crossings", "range", [("step_max_pct", "largest step %")])]),
]


def figures(root, source, bench, corner):
    """The figures of one bench at one corner; a bench run at set temperatures (noise at 85 C, drift at
    -40 and 85 C) has a folder a temperature, CORNER_temp_T: each figure then lists its values by T."""
    base = {"blocks": Path(root["blocks"]) / bench / "spec" / bench,
            "crossings": Path(root["crossings"] or "") / bench / "spec" / bench,
            "ci": Path(root["ci"]) / "spec" / bench, "one": Path(root["ci"]) / "spec" / bench}[source]
    for name in ("run.log", "command.log"):     # a deck's log, or a command bench's (trim, model, logic)
        log = base / corner / name
        if log.exists():
            return printed_figures(log.read_text())
    temps = sorted(base.glob(f"{corner}_temp_*/run.log"), key=lambda p: float(p.parent.name.split("_temp_")[1]))
    if not temps:
        return None
    per = [(p.parent.name.split("_temp_")[1], printed_figures(p.read_text())) for p in temps]
    if len(per) == 1:
        return per[0][1]
    names = set().union(*(f.keys() for _, f in per))
    return {n: " / ".join(f"{f[n]:.4g} ({t} C)" if n in f else f"not printed ({t} C)" for t, f in per)
            for n in names}


def sampled(root, bench, corner, name):
    """The least and greatest of one figure over a corner's mismatch samples (CORNER_sample_N folders)."""
    logs = sorted((Path(root["mismatch"] or "") / "spec" / bench).glob(f"{corner}_sample_*/run.log"))
    if not logs:
        return "not run"
    vals = [f[name] for f in (printed_figures(p.read_text()) for p in logs) if name in f]
    if len(vals) < len(logs):
        return f"not printed in {len(logs) - len(vals)} of {len(logs)} samples"
    return f"{min(vals):.4g} .. {max(vals):.4g} ({len(vals)} samples)"


def cell(text):
    return text.replace("\n", " ")


CROSSINGS = crossing_corners()


def text_of(root, source, bench, corner, name):
    f = figures(root, source, bench, corner)
    if f is None:
        return "not run"
    if name not in f:
        return "not printed"
    return f[name] if isinstance(f[name], str) else f"{f[name]:.4g}"


def values(root, source, bench, name):
    """One cell a lock corner. The crossings' figures go in the run's own cell, each named, and leave the
    lock corners' cells empty."""
    if source == "later":
        return ["not yet run"] * len(CORNERS)
    if source == "mismatch":
        return [sampled(root, bench, c, name) for c in CORNERS]
    if source == "crossings":
        return [""] * len(CORNERS)
    return ["one run (tt)" if source == "one" and c != "tt" else text_of(root, source, bench, c, name)
            for c in CORNERS]


def crossing_label(root, bench, name):
    return "; ".join(f"{x} {text_of(root, 'crossings', bench, x, name)}" for x in CROSSINGS)


def main(ci_dir, blocks_dir, crossings_dir=None, mismatch_dir=None):
    root = {"ci": ci_dir, "blocks": blocks_dir, "crossings": crossings_dir, "mismatch": mismatch_dir}
    out = [".. list-table::", "   :header-rows: 1", "   :widths: 5 20 6 20 17 8 8 8 8", "",
           "   * - id", "     - failing case", "     - severity", "     - fix, or the reason for none",
           "     - run and figure"] + [f"     - {c}" for c in CORNERS]
    where = {"blocks": "blocks", "ci": "CI", "one": "CI", "crossings": "crossings",
             "mismatch": "range over mismatch", "later": "not yet run"}
    for cid, case, sev, fix, runs in CASES:
        first = True
        for source, bench, figs in runs:
            for name, label in figs:
                run = f"{bench}: {label}" if source == "later" else f"{bench} ({where[source]}): {label}"
                if source == "crossings":
                    run += f" ({crossing_label(root, bench, name)})"
                out += [f"   * - {cid if first else ''}", f"     - {cell(case) if first else ''}",
                        f"     - {sev if first else ''}", f"     - {cell(fix) if first else ''}",
                        f"     - {run}"] + [f"     - {v}" for v in values(root, source, bench, name)]
                first = False
    print(HEAD.rstrip("\n"))
    print()
    print("\n".join(out))


HEAD = """\
Design review table
===================

.. This file is generated by tools/review_table.py from the run logs; edit that script, not this file.

The project's review table: the plan's first review (DR1-DR9), the second review's five cases (S1-S5),
the review of the revision after the first cut (R1-R5), the parts built last (P1-P3), the review of the
second revision (R6-R10), the netlist read of the first release (N1-N5) and a crossing found after it (X1).
Each case gives the failing case as it stood, its severity, the fix (or the reason for none) and the runs
that cover it, with their figures at the lock's four corners (tt: tt, 1.8 V, 27 C; slow: ss, 1.62 V, -40 C,
high R and C; fast: ff, 1.98 V, 85 C, low R and C; slow_hot: ss, 1.62 V, 85 C, high R and C). Limits and
whether a row is met are in the README's results table, which is signoff's; this table only carries the
figures.

Severity: high, a row of the specification failed at a lock corner as the plan stood; medium, a figure of
the plan was missed, a row held with little margin or failed at a crossing corner; none, the case did not
hold; part, no finding: a part of the specification built last (P1-P3), with the runs that answer it.
Benches that no corner bears on (the logic's, the flow's) run once, in the tt column.

Runs: "CI" is the sign-off run named in the README's results section (`signoff run
signoff/atalaia.toml`: schematic, or the extracted shaper core for the rows that signoff reads on it);
"blocks" is `make blocks` (block benches that no row uses, schematic, run outside CI) of the same circuits;
"crossings" is `make crossings`, whose corners (crossings/crossings.toml) are named with their figures in
the run's own cell; "range over mismatch" is `make range-mismatch` (10 samples at fast and
slow_hot). "not yet run" marks a case whose part comes with later work.
"""

if __name__ == "__main__":
    if len(sys.argv) not in (3, 5):
        sys.exit(__doc__)
    main(*sys.argv[1:])
