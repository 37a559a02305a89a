"""Print the README's crossings table from `make crossings`' logs (markdown on stdout).

    python3 tools/crossings_table.py build/crossings

For each bench of the crossings (the block benches, loop_cm_shaper, ac, chain and range) and each crossing corner of
crossings/crossings.toml, the figures named below, read from BENCH/spec/BENCH/CORNER/run.log with
atalaia_ppg.records.printed_figures. A corner that has no log is shown as "not run", a figure that the
log does not hold as "not printed": nothing is left out silently. The rows' verdicts (trim_low, trim_high,
trim_step at the crossings) are signoff's, in BENCH.log beside each folder; this script judges nothing.
"""
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
from atalaia_ppg.records import printed_figures  # noqa: E402


def crossing_corners(config=ROOT / "crossings" / "crossings.toml"):
    """The corners that the crossings configuration adds to the lock's, in its order."""
    return [c["name"] for c in tomllib.loads(Path(config).read_text())["corner"]]


CORNERS = crossing_corners()
FIGURES = [
    ("tia_block", "zt_kohm", "tia Zt, kOhm"),
    ("tia_block", "bw_mhz", "tia bandwidth, MHz"),
    ("tia_block", "in_pa", "tia input noise, pA"),
    ("gm_cell", "vov1_v", "one quad's Vov1, V"),
    ("gm_cell", "gm_lin_err_pct", "gm from linear in Vc, %"),
    ("gm_cell", "hd3_db", "one quad's HD3, dB"),
    ("shaper_block", "fc_khz", "shaper fc at the nominal Vc, kHz"),
    ("shaper_block", "q", "shaper Q"),
    ("shaper_block", "a_int1", "int1 gain"),
    ("shaper_block", "a_int", "int2 gain"),
    ("follower_block", "vc63_mv", "Vc at code 63 (tap difference), mV"),
    ("follower_block", "vov1_63_mv", "followers' Vov1 at code 63, mV"),
    ("follower_block", "vds_sh_min_mv", "least shunt VDS, codes 55-63, mV (row follower_shunt_vds: at least 100)"),
    ("bias_block", "vcm_v", "VCM, V"),
    ("bias_block", "istr_ua", "string current, uA"),
    ("test_path_block", "buf_bw_mhz", "test buffer bandwidth, MHz"),
    ("loop_cm_shaper", "pm1_deg", "int1's CM loop margin, deg (row pm_cm_shaper1: at least 50)"),
    ("loop_cm_shaper", "pm2_deg", "int2's CM loop margin, deg (row pm_cm_shaper2: at least 50)"),
    ("ac", "zt_kohm", "channel Zt, kOhm (row gain: 160-240)"),
    ("ac", "fc_khz", "cutoff at the trimmed code, kHz"),
    ("chain", "zt_kohm", "channel Zt in transient, kOhm (row function: 160-240)"),
    ("range", "fc_lo_khz", "lowest fc (code 0), kHz (row trim_low: at most 80)"),
    ("range", "fc_hi_khz", "highest fc (code 63), kHz (row trim_high: at least 125)"),
    ("range", "step_max_pct", "largest step, % (row trim_step: at most 2)"),
]


def main(root):
    root = Path(root)
    print("| bench | figure | " + " | ".join(CORNERS) + " |")
    print("|---|---|" + "---|" * len(CORNERS))
    for bench, name, label in FIGURES:
        cells = []
        for c in CORNERS:
            log = root / bench / "spec" / bench / c / "run.log"
            if not log.exists():
                cells.append("not run")
                continue
            f = printed_figures(log.read_text())
            cells.append(f"{f[name]:.4g}" if name in f else "not printed")
        print(f"| {bench} | {label} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    main(sys.argv[1])
