# shaper_core: the drawn core

The shaper core (four Oki quads gin, gfb, gq, g2; the MIM arrays C1 and C2; two cmfb_shaper) is drawn by
one Magic Tcl script, `layout/shaper_core.tcl`, with the kit's device generators and straight wires. Its
sizes are the parameters at the top of the script (quad fingers and nets, cmfb_shaper loads and devices,
capacitor units, resistors, top-contact share, bus pitch), copied by hand from `xschem/shaper_core.sch`,
`gm_cell.sch` and `cmfb_shaper.sch`; LVS fails when they differ.

![the drawn core](shaper_core.png)

## Build

- `make layout`: the GDS (`build/layout/shaper_core.gds`, about 10 s) and the schematic without its
  estimated wire loads (`Cw_*`), which LVS compares with.
- `make all` (also what CI builds): the above, then signoff's C-only extraction
  (`signoff extract signoff/shaper_core.toml shaper_core`) and `layout/annotate.py`'s netlist: the
  schematic's hierarchy and device names with every capacitor of the extraction added between the nets it
  joins (`build/layout/shaper_core.pex.spice`), and from it loop_cm_shaper's two loop-broken copies. A
  clean clone's `make all` takes about 15 s.

## Checks (`signoff run signoff/shaper_core.toml`)

DRC (the kit's KLayout deck and Magic's full rules), LVS (netgen), C-only extraction, the planted layout
fault (`tests/faults/quad_xy_swapped.patch`: gfb's source nets exchanged; LVS must fail), and two rows on
the block bench `shaper_core_block` (Vc = 0.2 V, 2 pF a side):

- fc_wiring: the extracted core's cutoff against the schematic with its wire estimates, at most 2 % (one
  trim step);
- fc_annotated: the annotated netlist that the channel benches simulate against signoff's flat
  extraction, at most 0.5 %.

Figures of `signoff run signoff/shaper_core.toml` on the release's sizes (quads nf 6/6/8/6, cm1 nl 21, cm2
nl 6, C1 10 floating + 2 x 11 units to M1 with RZ1 (res_high_po 1.41 x 24 um) from M1 to VSS, C2 6 + 2 x 15
grounded units, 30 x 30 um units), run on the tree of the commit that added RZ1: SIGNOFF PASS (DRC, LVS,
extraction, fault caught); area 0.417 mm2 (417210 um2); extracted wiring 6.38 pF in 154 capacitors.

| row | limit | tt | slow | fast | slow_hot |
|---|---|---|---|---|---|
| fc_wiring (%) | <= 2 | 1.60 | 1.43 | 1.88 | 1.36 |
| fc_annotated (%) | <= 0.5 | 0.10 | 0.11 | 0.02 | 0.18 |
| extracted fc at Vc 0.2 V (kHz) | | 124.38 | 162.70 | 106.84 | 78.25 |
| schematic fc with wire estimates (kHz) | | 126.41 | 165.05 | 108.90 | 79.33 |

RZ1 and M1: int1's grounded units (C1P, C1N) have their bottom plates joined on the inner net M1, which
the script brings out on the arrays' left edge to a trunk of its own, with the resistor block drawn
beside C1 (the `RES` table); the differential mode sees the units as grounded, the common mode sees RZ1 in
series (notes/failures.md, int1's CM loop in the channel).

## The channel on the drawn core

`signoff/atalaia.toml` lists shaper_core as a `[[cell]]` with its layout and `extracted` keys, so every
bench that instantiates shaper_core simulates the annotated extraction in place of the schematic, with no
estimated wire loads; each run's `cells.spice` starts with "shaper_core, extracted by the project". The
loop-broken copies of loop_cm_shaper are made from the same netlist. signoff still calls these rows "on
the schematic", since the tia, bias, trim_string, xy_follower and test_path are not drawn; `tools/results_table.py` adds
"(shaper_core extracted)" to the netlist column where every run of the row's bench held the extraction.

Runs of `signoff sim signoff/atalaia.toml BENCH --corner C` on main's final tree (08:00 UTC: quads nf
6/6/8/6, the Vc reference at the lower overdrive, the wider n+ string), the drawn core extracted in each:

| bench | corner | figures (extracted core) | rows |
|---|---|---|---|
| trim | tt | cutoff 100.75 kHz at code 33; test_err_pct -0.151 | cutoff, test_mode met |
| thd | tt | -63.38 dB at code 33 (`--samples 0`) | thd met |
| chain | tt | zt 189.77 kOhm; Vov1 gin 131.5, gfb 136.9, gq and g2 157.1 mV | function met |
| ac | tt | zt 189.39 kOhm; fc 100.83 kHz, Q 0.743 at code 33 | gain met |
| noise | tt, 85 C | in_pa 373.9 (schematic core 378.9); split_sum_pct 99.97 | noise missed (as on the schematic) |
| loop_cm_shaper | tt | pm1 72.1, pm2 60.9 deg | met |
| loop_fvf | tt | pm_min 28.9 deg (Y follower, code 0) | pm_fvf missed (as on the schematic) |
| startup | tt | settle 7.65 us, cm_err 43.1 mV | startup, startup_cm met |
| thd | fast | -62.25 dB at code 14 (`--samples 0`) | thd met |
| thd | slow_hot | -62.91 dB at code 52 (`--samples 0`) | thd met |
| loop_cm_shaper | fast | pm1 66.5, pm2 59.5 deg | met |
| loop_cm_shaper | slow_hot | pm1 74.8, pm2 64.4 deg | met |
| loop_fvf | fast | pm_min 39.1 deg (Y, code 0) | pm_fvf missed |
| loop_fvf | slow_hot | pm_min 42.1 deg (Y, code 0) | pm_fvf missed |

Main at 08:35 UTC (Y follower damped by RCY, split Y shunt in trim_dac), the drawn core extracted:

| bench | corner | figures (extracted core) | rows |
|---|---|---|---|
| loop_fvf | tt | pm_min 85.3 deg (X 89.7 / 85.5, Y 85.3 / 91.4 at codes 0 / 63) | pm_fvf met |
| loop_fvf | fast | pm_min 75.4 deg (Y, code 0) | pm_fvf met |
| loop_fvf | slow_hot | pm_min 87.5 deg (X, code 63) | pm_fvf met |
| ac | tt | zt 189.53 kOhm; fc 100.38 kHz, Q 0.743 at code 32 | gain met |
| thd | tt | -65.43 dB at code 32 (`--samples 0`); vc_ripple_pct 0.314 | thd met |

Not run on the final tree: thd_mismatch (10 samples; at tt on the extracted core before main's two reference
changes: -67.33 to -55.85 dB), range, idd, drift, and the other corners of trim, chain, ac, noise and
startup; trim, chain, noise and startup were not rerun after trim_dac's Y follower fix. The drawn
wiring moved loop_fvf's margin by at most 1.5 deg against the schematic core (tt, fast, slow_hot, before
that fix).

## cmfb_shaper's booster (branch h/cm2)

The quads' common-mode current grows about 2.3x from code 0 to 63, while the CMFB pair steers its fixed
tails between the loads' diode and the sense side: at fast, code 63 the output CM sat 69 mV below VCM
(row startup_cm, at most 50 mV). cmfb_shaper now adds load current only when its sense side carries less
than about 1.9 uA of 5 (MPK4, MNJ, MPJ and nb booster fingers a side; reasons in the schematic and in
notes/failures.md, entry 9): int2 has nb = 8, int1 nb = 1. The CM at every code 0 and at slow_hot, code 63,
which set the untrimmed range, stays where it was. The drawn core gains MNJ in each CMFB's n row and
MPK4, MPJ and the booster in its p row; loop_cm_shaper's loop-broken copies now break the CMFB's input
(VP at MA1, VN at MB1, in phase), so the booster is inside the loop it measures.

The output CM at codes 0 and 63 over the four corners, before and with the booster, comes from hand
operating-point copies of the channel (extracted core) that are not committed; its figures are in
notes/failures.md, entry 9.

Runs of `signoff sim signoff/atalaia.toml BENCH --corner C` on h/cm2 (extracted core):

| bench | corner | figures (extracted core) | rows |
|---|---|---|---|
| startup | fast | cm_err 35.71 mV (68.6 before), settle 5.8 us | startup, startup_cm met |
| startup | slow_hot | cm_err 42.89 mV (42.5), settle 12.4 us | met |
| startup | slow | cm_err 29.00 mV, settle 9.55 us | met |
| startup | tt | cm_err 35.26 mV, settle 7.6 us | met |
| range | fast | trim_low 77.11 kHz (77.45), step_max 1.912 % | trim_low, trim_step met |
| range | slow_hot | trim_high 125.46 kHz (125.53), step_max 1.880 % | trim_high, trim_step met |
| range | slow, tt | 44.70 .. 137.89 kHz, 1.940 %; 55.56 .. 179.93 kHz, 1.904 % | met |
| loop_cm_shaper | four | pm1 65.2 / 78.7 / 74.0 / 71.2, pm2 59.2 / 56.3 / 64.8 / 61.4 deg (fast / slow / slow_hot / tt) | met |
| thd | fast | -65.93 dB at code 14 (`--samples 0`; -62.25 before) | thd met |
| thd | slow_hot, tt | -61.19 dB at code 51; -65.40 dB at code 31 (`--samples 0`) | thd met |
| loop_fvf | fast, slow_hot | pm_min 75.84 deg, 87.52 deg | pm_fvf met |
| idd | tt | 239.55 uA at code 31 (231.5) | idd met |
| shaper_block | fast | fc 106.82 kHz, Q 0.742, cm_err 11.2 mV, latched starts settle | - |

`signoff run signoff/shaper_core.toml` on h/cm2: SIGNOFF PASS (DRC, LVS, extraction, fc_wiring,
fc_annotated, the planted fault caught). Not rerun on h/cm2: thd at slow and over mismatch, noise,
loop_fvf at tt and slow, trim, drift, ac, chain, the crossings.
