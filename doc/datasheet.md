# atalaia-ppg: photodiode receive channel (datasheet)

A fully differential photodiode receive channel for a wrist-worn PPG / pulse-oximetry chip on SKY130, 1.8 V
devices, 1.62-1.98 V, -40 to 85 C: 200 kOhm differential transimpedance, a second-order gm-C low-pass
trimmed to 100 kHz by a 6-bit code, and a test mode through which a production tester reads the cutoff.

Every figure on this page names the run that made it and its view: **schematic** (every block simulated
from its schematic), **extracted core** (the drawn shaper core's C-only extraction in place of its
schematic, the other blocks schematic: the tia, bias, trim_string, xy_follower, test_path and the logic are not drawn) or
**model** (the Python model, `python/atalaia_ppg/model.py`, fitted on block runs at the same corner). The
runs:

- **CI run**: this revision's CI run, `.ci/run` on a clean clone with an empty HOME (2026-12-26,
  commit 9c8acde): `signoff run` on `signoff/shaper_core.toml` (SIGNOFF PASS) and on
  `signoff/atalaia.toml` (SIGNOFF OPEN, the noise row alone failing). The model's tables and the curves
  other than fc against code are still the first release's (its CI run, commit 96508ff, and the runs below),
  and are named so where they stand.
- **outside CI**: `make crossings` on 9c8acde (this revision's circuits, Crossing corners); on the first
  release's circuits, `make curves` on a0ecd5f (response, noise and trim benches for the curves below,
  extracted core), `make trim-mismatch` and `make model-records` on 9f7d474 (named where used).

## Description

The photodiode (modelled as a current source with 10 pF) sits between INP and INN. A fully differential
folded-cascode transimpedance stage (tia: NMOS input pair, Rf = 107 kOhm of res_high_po per side, Cf, its
own CMFB) holds INP and INN at the common-mode reference VCM and turns the photocurrent into a differential
voltage. A second-order gm-C low-pass follows (shaper_core), whose four transconductors are Oki square-law
quads: each quad's differential output current is 2 beta Vc Vin, so every gm, and so the cutoff, scales with
the control voltage Vc = VX - VY, while the DC gain (gin/gfb) and Q are set by device ratios. All four quads
share the X and Y nodes, each held by a flipped voltage follower (xy_follower). The trim string
(trim_string) is a 64-tap constant-ratio resistor string (n+ diffusion, about 1.94 % a code, the steps into
codes 1-13 a little shorter) with one-hot
taps decoded from TRIM5..TRIM0 into YG, the Y follower's gate: a higher code gives a higher cutoff. A
limiter caps Vc at the selected tap near 0.40 V at the fast corners (only their top codes flatten), so the
Y follower keeps its shunt out of triode. A bias block sinks the 5 uA IBIAS and makes VCM, the
blocks' mirror currents and the string current (a strong-inversion constant-gm reference of the quads'
device). A test path (two step drivers through Rt into INP and INN, a follower per observable node, a
source-follower buffer to TOUT) is driven by a serial test register in synthesisable SystemVerilog.

```
                 test_path: two step drivers (DP/DN from test_ctrl) --Rt--+  (into INP/INN, test mode only)
                                                                          v
 photodiode    +---------+  TP/TN  +-------------------------------+  OUTP/OUTN
 (I, 10 pF) -->|  tia    |-------->| shaper_core                   |-----------> next stage (2 pF a side)
 INP, INN      | FD OTA, |         |  int1: gin, gfb, gq quads, C1 |
               | Rf, Cf, |         |  int2: g2 quad, C2            |
               | CMFB    |         |  cmfb_shaper x 2              |
               +---------+         +-------------------------------+
                    ^ VCM                ^ X, Y (Vc = VX - VY)    | OUTP/N TP/N V1P/N Y
 IBIAS --> bias ----+--------------------+                         v
           (VCM, 5 uA mirrors, constant-gm string current)   test_path: follower per node -> buffer -> TOUT
 TRIM5..0 --> trim_string (64-tap constant-ratio string, one-hot taps) --> YG --> xy_follower (flipped followers on X, Y)
 CLK RSTN SCLK SDI SCSN --> test_ctrl (SystemVerilog) --> step drivers, mux select, buffer enable; SDO
```

Transfer: Zt(s) = 2 Rf x gin/gfb x w0^2 / (s^2 + (w0/Q) s + w0^2), w0 = sqrt(gfb g2 / (C1 C2)),
Q = sqrt(gfb g2 C1 / C2) / gq (a Butterworth pair by design; the finite integrator gain moves Q and lowers
the DC gain). The ac bench (CI run, extracted core, each corner's trimmed code) prints:

| ac bench | tt | slow | fast | slow_hot |
|---|---|---|---|---|
| trimmed code | 31 | 45 | 13 | 49 |
| Zt at 1 kHz, kOhm | 199.2 | 216.9 | 177.9 | 229.0 |
| fc (-3 dB), kHz | 100.79 | 99.94 | 99.46 | 99.48 |
| shaper Q | 0.743 | 0.741 | 0.738 | 0.737 |
| shaper DC gain | 0.950 | 0.947 | 0.952 | 0.943 |
| tia bandwidth, MHz | 0.696 | 0.566 | 0.867 | 0.530 |

## Pins

The top level is the subcircuit `atalaia` (spice/atalaia.spice), ports in this order:

| # | pin | dir | use |
|---|---|---|---|
| 1 | VDD | supply | one 1.62-1.98 V domain for the analog blocks and the logic |
| 2 | VSS | supply | ground |
| 3, 4 | INP, INN | in | photodiode terminals (the diode between them), held at VCM by the tia (about 1.10-1.35 V over the corners); no DC light current in this release |
| 5, 6 | OUTP, OUTN | out | differential output, 300 mVpp differential full scale, common mode at VCM; load 2 pF a side |
| 7 | IBIAS | in | 5 uA bias current, sunk by the IP into a diode |
| 8 | CLK | in | 1 MHz clock, rail to rail, for the test step timer only |
| 9-14 | TRIM0..TRIM5 | in | trim code (TRIM5 the MSB), static logic levels into CMOS gates; a higher code gives a higher cutoff |
| 15 | SCLK | in | serial clock: SDI shifts in on its rising edge while SCSN is low |
| 16 | SDI | in | serial data in, MSB first |
| 17 | SCSN | in | serial select, low active; the word is latched on its rising edge |
| 18 | SDO | out | serial data out: the shift register's MSB (read-back of the word last written) |
| 19 | RSTN | in | asynchronous reset, low active: normal mode, every test path off |
| 20 | TOUT | out | buffered test node in test mode (tester load 10 pF and 1 MOhm); not driven otherwise |

Logic pins reach the controller through two kit inverters each; the benches drive every logic pin through
50 Ohm with 5 ns edges.

## Operating conditions

| item | value |
|---|---|
| supply VDD | 1.62 to 1.98 V (1.8 V typical), one domain |
| temperature | -40 to 85 C |
| photodiode model | current source with 10 pF between INP and INN |
| bias | 5 uA into IBIAS (bench: an ideal source with 1 GOhm) |
| clock | 1 MHz on CLK (test mode); 5 ns edges |
| loads | 2 pF from each of OUTP and OUTN to ground; 10 pF parallel 1 MOhm on TOUT |
| full scale | 300 mVpp differential at OUTP - OUTN |

The corners at which every row of the specification binds (the lock's corners):

| corner | process | VDD | temperature | resistors, capacitors |
|---|---|---|---|---|
| tt | typical | 1.8 V | 27 C | typical |
| slow | ss | 1.62 V | -40 C | high R, high C |
| fast | ff | 1.98 V | 85 C | low R, low C |
| slow_hot | ss | 1.62 V | 85 C | high R, high C |

Seven more crossing corners are run outside CI (`make crossings`, results below): ff, 1.98 V, -40 C, low
R and C (ff_cold); ff, 1.62 V, 85 C, low R and C (ff_lowv_hot); ss, 1.62 V, -40 C, low R and C
(ss_cold_lowrc); ff, 1.98 V, 85 C, high R and C (ff_hot_highrc); ff, 1.62 V, 85 C, high R and C
(ff_lowv_hot_highrc); ss, 1.98 V, -40 C, high R and C (ss_cold_highv); tt, 1.98 V, -40 C (tt_cold_highv).

## Test register

RSTN low, or TEST_EN = 0: normal mode; the step drivers, the mux and the buffer are off and TOUT is not
driven. One 12-bit word, sent MSB first (rtl/test_ctrl.sv):

| bit | field | meaning |
|---|---|---|
| 11 | TEST_EN | test mode; 0 turns every test path off |
| 10 | BUF_EN | mux and TOUT buffer on (with TEST_EN) |
| 9 | STEP_EN | step drivers on and the step timer running (with TEST_EN) |
| 8 | POL | 0: INP's driver (DP) rises on the timer's first toggle; 1: INN's (DN) |
| 7:5 | SEL | node at TOUT: 0 none, 1 OUTP, 2 OUTN, 3 TP, 4 TN, 5 V1P, 6 V1N, 7 Y |
| 4:0 | DIV | step half period (DIV + 1) x 16 CLK cycles (16 to 512 us at 1 MHz) |

Serial frame (as the benches send it, python/atalaia_ppg/spi.py): SCSN falls; for each of the 12 bits, SDI
is set half a bit before SCLK rises and held half a bit after; SCLK is high for half a bit; SCSN rises one
bit after the last SCLK rise and latches the word. The benches run 1 us a bit (a 13 us frame); no other
rate was simulated in the transistor benches; the logic's own bench (below, Test logic) runs the RTL
at other rates, and the flow times SCLK at 10 MHz. SDO is the shift register's MSB: when SCSN falls it
shows bit 11 of the word last written, and after each SCLK rise the next bit, so the next frame reads the
last word back while it shifts in the new one (checked in every frame of the logic bench, RTL in Icarus).

Timing after the latch: BUF_EN, STEP_EN (driver enable) and SEL act at once; the step timer's run enable
passes two CLK flip-flops, so the first toggle of the step comes 2 + (DIV + 1) x 16 CLK cycles after the
latch (DIV = 1: about 34 us), and one toggle each half period after that. DIV and POL are read in the CLK
domain without a synchroniser: change them only while the step is off. The two drivers are complementary
while enabled (one at VDD, one at ground), so only the differential part of the input steps.

Reset: RSTN is asynchronous and low active; every output is 0 from the first instant it is low, with or
without a clock, and a reset held low from power-up clears the registers on the first CLK edge (the reset
test, RTL in Icarus). Its release passes two CLK flip-flops: start a frame two CLK cycles after RSTN rises.

## Trim procedure

The tester finds the code at its own temperature and supply (production at 27 C), with the photodiode
model at the input and no light. As benches/trim.py runs it at each corner (python/atalaia_ppg/trim.py):

1. Set a code on TRIM5..TRIM0. Pulse RSTN low, then release it and wait two CLK cycles.
2. Frame 1: TEST_EN, BUF_EN, STEP_EN = 1, POL = 0, SEL = OUTP, DIV = 1 (32 us half period). Record TOUT
   around the step's first rising edge (8 us before it to 30 us after).
3. Frame 2, inside the following low half: the same word with SEL = OUTN. Record TOUT around the next
   rising edge.
4. Subtract the second record from the first, both aligned on their edge (the bench aligns on the step
   driver's edge; a tester would align on its CLK count, which no bench has simulated). The common-mode
   movement that each single output carries cancels, and the differential step remains.
5. Read the 10-90 % rise time t_r and the overshoot of the difference (start level: the 6 us before the
   edge; final level: the record's last 5 us). The overshoot gives Q (below 0.2 % the step is taken as
   critically damped, Q = 0.5); fc = (t_r x f3dB at that Q) / t_r, about 0.342 / t_r at Q = 0.71.
6. Search: codes 32, then 40; each next code is the secant's estimate in log fc through the two readings
   nearest the best one; stop when the best reading lies within half a step of 100 kHz, or its unread
   neighbour on the target's side has been read, or after 5 readings. Keep the code whose reading is
   closest to 100 kHz (in log). Write it on TRIM5..TRIM0 and return to normal mode (RSTN low, or a frame
   with TEST_EN = 0). The bench then reads the AC cutoff at that code (row cutoff) and compares the step's
   reading with it (row test_mode).

The trimmed code holds only at the trim temperature: the drift after a single 27 C trim is in the results
(drift row).

## Results against the specification

CI run (commit 9c8acde), `signoff run signoff/atalaia.toml`: every row of the specification and the
project's own rows (pm_fvf, pm_lim, startup_cm, range_codes_read, loop_ref, follower_shunt_vds,
model_quad_match), each row's figure as its bench prints
it, at the four corners. The figures are the README's results table (generated from the run by
`tools/results_table.py`), with the view spelled out. Status is signoff's verdict, shortened (signoff adds
"on the schematic" to every row whose bench holds an undrawn block). Mismatch rows show the least and
greatest of their samples; rows bound at one corner (the specification's readings) show tt alone.

| row | limit | unit | figure | tt | slow | fast | slow_hot | view | status |
|---|---|---|---|---|---|---|---|---|---|
| function_tt | 160 to 240 | kOhm | chain.zt_kohm | 199.7 |  |  |  | extracted core | met |
| function | 160 to 240 | kOhm | chain.zt_kohm | 199.7 | 215.3 | 177.8 | 228.9 | extracted core | met |
| gain | 160 to 240 | kOhm | ac.zt_kohm | 199.2 | 216.9 | 177.9 | 229 | extracted core | met |
| cutoff | 94 to 106 | kHz | trim.fc_khz | 100.7 | 99.87 | 99.39 | 99.42 | extracted core | met |
| trim_low | <= 80 | kHz | range.fc_lo_khz | 55.81 | 43.28 | 77.9 | 40.05 | extracted core | met |
| trim_high | >= 125 | kHz | range.fc_hi_khz | 182 | 139.3 | 186.8 | 128.6 | extracted core | met |
| trim_step | <= 2 | % | range.step_max_pct | 1.934 | 1.892 | 1.91 | 1.887 | extracted core | met |
| thd | <= -40 | dB | thd.thd_db | -65.32 | -63.48 | -64.38 | -65.62 | extracted core | met |
| thd_mismatch | <= -40 | dB | thd.thd_db | -67.84 to -54.61 (10 samples) |  |  |  | extracted core | met |
| thd_stretch | <= -46 | dB | thd.thd_db | -65.32 | -63.48 | -64.38 | -65.62 | extracted core | met (stretch) |
| noise | <= 250 | pA rms | noise.in_pa | 354.2 | 290.4 | 453.9 | 290.4 | extracted core | **missed** |
| noise_stretch | <= 200 | pA rms | noise.in_pa | 354.2 | 290.4 | 453.9 | 290.4 | extracted core | **missed** (stretch) |
| test_mode | -3 to 3 | % | trim.test_err_pct | -0.1289 | -0.1869 | -0.0045 | -0.32 | extracted core | met |
| pm_tia | >= 55 | deg | loop_tia.pm_deg | 75.7 | 79.67 | 70.76 | 77.9 | schematic | met |
| pm_cm_tia | >= 50 | deg | loop_cm_tia.pm_deg | 71.47 | 72.78 | 71.98 | 72.2 | schematic | met |
| pm_cm_shaper1 | >= 50 | deg | loop_cm_shaper.pm1_deg | 66.68 | 72.77 | 61.28 | 68.56 | extracted core (loop-broken copies in the channel) | met |
| pm_cm_shaper2 | >= 50 | deg | loop_cm_shaper.pm2_deg | 60 | 62.09 | 57.89 | 63.56 | extracted core (loop-broken copies in the channel) | met |
| idd | <= 280 | uA | idd.idd_ua | 244.3 |  |  |  | extracted core | met |
| startup | <= 100 | us | startup.settle_us | 8.9 | 16.45 | 73.6 | 14.5 | extracted core | met |
| drift | -6 to 6 | % | drift.fc_err_pct | -2.806 to 3.748 (2 samples) |  |  |  | extracted core | met (stretch) |
| model_cutoff | -4 to 4 | % | model.fc_err_pct | 0.2454 | 0.3651 | 0.1762 | -0.3172 | model, against the extracted core | met |
| logic_bench | <= 0 |  | logic.failures | 0 |  |  |  | RTL (Icarus) | met |
| logic_reset | <= 0 |  | logic.unknown_outputs | 0 |  |  |  | RTL (Icarus) | met |
| flow_route | <= 0 |  | flow.route_violations | 0 |  |  |  | routed test_ctrl (sky130hd) | met |
| flow_setup_slow | >= 0 | ns | flow.setup_slow_ns | 44.31 |  |  |  | routed test_ctrl (sky130hd) | met |
| flow_hold_slow | >= 0 | ns | flow.hold_slow_ns | 0.3975 |  |  |  | routed test_ctrl (sky130hd) | met |
| flow_setup_fast | >= 0 | ns | flow.setup_fast_ns | 44.85 |  |  |  | routed test_ctrl (sky130hd) | met |
| flow_hold_fast | >= 0 | ns | flow.hold_fast_ns | 0.0989 |  |  |  | routed test_ctrl (sky130hd) | met |
| pm_fvf | >= 60 | deg | loop_fvf.pm_min_deg | 85.92 | 79.16 | 85.45 | 87.27 | extracted core | met |
| pm_lim | >= 60 | deg | string_block.pm_lim_deg |  |  | 86.05 |  | schematic | met |
| startup_cm | <= 50 | mV | startup.cm_err_mv | 35.92 | 26.03 | 29.92 | 43.6 | extracted core | met |
| range_codes_read | <= 0 |  | range.fc_missing | 0 | 0 | 0 | 0 | extracted core | met |
| loop_ref | <= -2 | dB | loop_ref.t_peak_db | -3.801 | -4.163 | -3.543 | -3.619 | schematic | met |
| follower_shunt_vds | >= 100 | mV | follower_block.vds_sh_min_mv | 250.2 | 213.2 | 264.2 | 154.1 | schematic | met |
| model_quad_match | <= 2 | % | model.beta_mismatch_pct | 0.3028 | 0.4225 | 0.1835 | 0.3094 | model, against the extracted core | met |

`signoff run signoff/atalaia.toml` ends SIGNOFF OPEN on this release: the noise rows miss at every corner.
The noise row is out of reach at fast after three recorded attempts, which the lock names in the row, so
signoff prints it as unmet and notes that it may stand. The three planted faults were caught in the same run:
the step counter one short (logic_bench: 246 failures), the tia's feedback capacitors a tenth of their length
(pm_tia 31.86-33.16 deg), one quad device a finger short (model_quad_match 13.21-13.43 %). `signoff run
signoff/shaper_core.toml` (the drawn core: DRC, LVS, C-only extraction, the planted layout fault, rows
fc_wiring and fc_annotated) ends SIGNOFF PASS.

Trimmed codes (AC search at the corner's own temperature, ac bench, CI run): 31 at tt, 45 at slow, 13 at
fast, 49 at slow_hot; the noise bench trims at 27 C and reads at 85 C: 31, 47, 12, 47. Drift (drift bench,
tt, CI run, extracted core): the 27 C trim chose code 31 (100.79 kHz); at -40 C it gives 103.75 kHz
(+3.75 % from 100 kHz), at 85 C 97.19 kHz (-2.81 %). The fixed code 32 moves +3.09 % and -3.52 % from its
27 C cutoff.

After the trim over 10 fixed-seed mismatch samples at tt (`make trim-mismatch` on 4161faa, extracted
core): cutoff 99.66 to 100.95 kHz, test-mode error -0.225 to -0.041 % (rows cutoff_mismatch and
test_mode_mismatch of the crossings configuration, met).

### Noise split

The noise bench's input-referred noise of each instance group at its corner's own trimmed code (ngspice's
per-device integrated noise, 1-100 kHz, summed in power per group and referred like in_pa). CI run,
extracted core, 85 C:

| pA rms (85 C) | tt | slow | fast | slow_hot |
|---|---|---|---|---|
| trimmed code | 31 | 47 | 12 | 47 |
| total | 354.2 | 290.4 | 453.9 | 290.4 |
| g2 | 185.7 | 149.2 | 241.4 | 149.2 |
| gq | 134.1 | 107.3 | 174.1 | 107.3 |
| gin | 109 | 87.85 | 141.2 | 87.85 |
| gfb | 111.4 | 88.5 | 147.4 | 88.5 |
| int1 loads | 144 | 118.3 | 182.8 | 118.3 |
| int2 loads | 128.5 | 106.4 | 160.4 | 106.4 |
| CMFBs' other devices | 0.9132 | 0.8175 | 1.076 | 0.8175 |
| tia OTA | 37.04 | 35.11 | 40.24 | 35.11 |
| tia Rf | 96.93 | 91.46 | 104.4 | 91.46 |
| rest | 25.38 | 9.713 | 64.01 | 9.713 |
| tia alone (its own run) | 103.1 | 97.27 | 111.1 | 97.27 |
| split summed in power, % of total | 99.49 | 99.89 | 98.01 | 99.89 |

The shaper's quads and loads carry nearly all of it; the tia alone is about 97-111 pA. The slow corner
read at 85 C is slow_hot's process, supply, R, C and temperature, hence the equal columns.

### Crossing corners

`make crossings` on commit 9c8acde, outside CI: each block's shortest bench (schematic), the shaper's CM
loops (loop_cm_shaper), ac, chain and the range bench (extracted core) at the seven crossing corners; table
by `tools/crossings_table.py`.

| bench | figure | ff_cold | ff_lowv_hot | ss_cold_lowrc | ff_hot_highrc | ff_lowv_hot_highrc | ss_cold_highv | tt_cold_highv |
|---|---|---|---|---|---|---|---|---|
| tia_block | tia Zt, kOhm | 176.4 | 186.4 | 170.6 | 251 | 250.8 | 229.3 | 204.3 |
| tia_block | tia bandwidth, MHz | 0.9598 | 0.8626 | 0.9817 | 0.5321 | 0.5321 | 0.5814 | 0.7413 |
| tia_block | tia input noise, pA | 91.33 | 111.8 | 92.92 | 95.52 | 95.68 | 79.47 | 84.45 |
| gm_cell | one quad's Vov1, V | 0.1321 | 0.1903 | 0.1822 | 0.149 | 0.1903 | 0.1422 | 0.1371 |
| gm_cell | gm from linear in Vc, % | 3.259 | 3.639 | 2.52 | 5.539 | 3.639 | 3.585 | 3.428 |
| gm_cell | one quad's HD3, dB | -67.1 | -61.66 | -83.28 | -76 | -61.66 | -74.33 | -70.2 |
| shaper_block | shaper fc at the nominal Vc, kHz | 219.7 | 102.8 | 201.5 | 86.14 | 82.91 | 165.1 | 190.1 |
| shaper_block | shaper Q | 0.7619 | 0.7022 | 0.7446 | 0.7415 | 0.7013 | 0.7591 | 0.7605 |
| shaper_block | int1 gain | 13.18 | 5.029 | 9.935 | 8.677 | 5.029 | 12.52 | 12.88 |
| shaper_block | int2 gain | 49.36 | 17.92 | 39.91 | 28.68 | 17.92 | 46.54 | 48.02 |
| follower_block | Vc at code 63 (tap difference), mV | 295.6 | 425.8 | 276.6 | 398.5 | 386.3 | 213 | 245 |
| follower_block | followers' Vov1 at code 63, mV | 148.4 | 142.8 | 126.7 | 147.6 | 142.4 | 133.4 | 140.9 |
| follower_block | least shunt VDS, codes 55-63, mV (row follower_shunt_vds: at least 100) | 358.7 | 121.2 | 150.6 | 349.5 | 155.9 | 409.5 | 392.1 |
| bias_block | VCM, V | 1.346 | 1.102 | 1.102 | 1.346 | 1.102 | 1.346 | 1.346 |
| bias_block | string current, uA | 1.71 | 2.693 | 1.757 | 1.581 | 1.538 | 1.098 | 1.333 |
| test_path_block | test buffer bandwidth, MHz | 5.381 | 4.23 | 5.278 | 4.317 | 4.23 | 5.477 | 5.431 |
| loop_cm_shaper | int1's CM loop margin, deg (row pm_cm_shaper1: at least 50) | 66.94 | 63 | 69.21 | 66.22 | 69.02 | 69.1 | 68.34 |
| loop_cm_shaper | int2's CM loop margin, deg (row pm_cm_shaper2: at least 50) | 54.14 | 58.52 | 54.05 | 61.19 | 61.84 | 61.6 | 55.86 |
| ac | channel Zt, kOhm (row gain: 160-240) | 165.6 | 172.4 | 160.1 | 238.9 | 232.9 | 218.2 | 193.2 |
| ac | cutoff at the trimmed code, kHz | 100.8 | 99.73 | 100.3 | 100.1 | 100.6 | 99.81 | 100.7 |
| chain | channel Zt in transient, kOhm (row function: 160-240) | 168.1 | 173.6 | 162.1 | 239.8 | 231 | 217.9 | 194.4 |
| range | lowest fc (code 0), kHz (row trim_low: at most 80) | 81.36 | 73.73 | 73.15 | 43.76 | 41.68 | 44.3 | 58.37 |
| range | highest fc (code 63), kHz (row trim_high: at least 125) | 267.3 | 174.7 | 236.3 | 135.6 | 125.9 | 147.3 | 193.4 |
| range | largest step, % (row trim_step: at most 2) | 1.969 | 1.931 | 1.9 | 1.915 | 1.907 | 1.98 | 1.978 |

One range row misses there: trim_low at ff_cold (81.36 kHz at code 0, at most 80), in the pending list.
trim_step holds at ss_cold_highv and tt_cold_highv (1.980 % and 1.978 %), where the steps into codes 1-13
were shortened for it, and trim_high at ff_lowv_hot_highrc with 0.7 % to spare (125.9 kHz).

## The model

`python/atalaia_ppg/model.py` (the README's section "Model" has its equations and every fitted parameter):
each quad device with its own beta and VT, lambda, theta, gamma and a moderate-inversion term; the two
integrators' nonlinear state equations with the loads, C1 and C2 as extracted plus the devices'
capacitance, and the tia's two poles; THD by integrating those equations; noise from each quad's, load's
and the tia's noise current. Its parameters come from block runs at the same corner, in the command bench
`model` (benches/model.py), which also runs the channel's trim search for the transistors' cutoff at the
same code. View: **model**, against the extracted core.

| model bench (CI run, 96508ff) | tt | slow | fast | slow_hot |
|---|---|---|---|---|
| code | 31 | 45 | 14 | 51 |
| fc, model / transistors, kHz | 99.91 / 99.66 | 99.66 / 99.31 | 100.49 / 100.27 | 100.14 / 100.46 |
| fc_err_pct (row model_cutoff, +-4 %) | +0.25 | +0.35 | +0.22 | -0.32 |
| beta_mismatch_pct (row model_quad_match, <= 2 %) | 0.30 | 0.42 | 0.18 | 0.31 |
| THD at 300 mVpp, 10 kHz, dB | -60.6 | -58.2 | -60.6 | -59.6 |
| input-referred noise, 1-100 kHz, corner's own temperature, pA rms | 329.3 | 272.6 | 415.3 | 271.4 |

The model's THD is 4.8 dB above the thd bench's at tt (the fitted law overstates one quad's HD3 by 5-17
dB), so the THD rows stand on the transistors; its noise at the noise bench's codes and referral is 5.3 %
(fast) and 1.5 % (slow_hot) below the noise bench's. Long records (`make model-records` on 4161faa,
model): THD at tt, code 31, 10 kHz, -81.2 / -68.6 / -60.6 / -54.6 / -49.6 / -45.4 dB at 100 to 600 mVpp;
at 300 mVpp -66.4 dB at 1 kHz to -54.8 dB at 30 kHz; fc against code within +-2.5 % of the range bench from
code 14 to 35 at every corner (to -6.2 % at fast, code 63); THD over 300 fixed-seed VT-mismatch samples
-60.80 to -59.53 dB (the kit gives these devices no beta mismatch; the transistors' thd_mismatch spread,
-68.3 to -45.42 dB over 10 samples, is not held by the model).

![model THD against level and frequency](model_thd.png)

Model THD against output level (tt, code 31, 10 kHz) and frequency (300 mVpp): `make model-records` on
4161faa, drawn by `tools/model_records.py`. Model.

![model fc against code](model_fc_code.png)

Model fc against code at the four corners: the same run. Model.

## Test logic

test_ctrl (rtl/test_ctrl.sv) in Icarus and through the kit's stock OpenROAD flow (sky130hd), CI run
(96508ff), one run each (no corner bears on the RTL; the flow times its own slow and fast Liberty):

| figure | value | limit |
|---|---|---|
| logic.failures: self-checking bench against its reference model (every field, SEL 0-7, the step at DIV 0 and 31 with both polarities, SDO read-back, garbled frames, RSTN mid-run, 300 random frames) | 0 of 54712 checks | 0 |
| logic.unknown_outputs: reset test (RSTN low from time 0, a falling edge, low mid-run) | 0 of 83 samples | 0 |
| flow.route_violations (DRC markers and antenna nets after routing) | 0 | 0 |
| flow setup / hold slack, ss 100C 1v60, 5 % derate, ns | 44.31 / 0.398 | >= 0 |
| flow setup / hold slack, ff n40C 1v95, 5 % derate, ns | 44.85 / 0.099 | >= 0 |

Clocks in the SDC (flow/test_ctrl.sdc): CLK 1 MHz; SCLK 10 MHz (a tester's rate; the transistor benches
run the frame at 1 MHz); SCSN as the clock that latches the word, in phase with SCLK, so the fast hold
slack of 0.099 ns is against an SCLK edge that a tester never sends with the latch (a whole bit in fact).

## Curves

### Cutoff against trim code

![fc against code at the four corners](fc_code.png)

fc against code at the four corners, with the 80-125 kHz band. Range bench, CI run (commit 9c8acde),
extracted core; drawn by `tools/fc_spread.py` (which `make test` runs). Spread of fc per code over the four
corners: at most 1.962 (codes 35-42), within the 2.14x that the string's span (3.34x) closes. At fast the
Vc limiter holds codes 47-63 at 185.7-186.8 kHz.

### Response at five codes

![|Zt| against frequency at codes 0, 16, 32, 48, 63](response_codes.png)

|Zt| = |V(OUTP) - V(OUTN)| / Ipd against frequency at codes 0, 16, 32, 48 and 63, tt. Response bench
(benches/response.sp), curve run (`make curves` on a0ecd5f: `signoff sim signoff/atalaia.toml response --corner tt`),
extracted core; drawn by `tools/curves.py response` (`make curves`). It prints, at codes 0 / 16 / 32 / 48 /
63: |Zt| at 1 kHz 185.46 / 188.15 / 189.52 / 190.00 / 189.98 kOhm; fc 55.56 / 75.11 / 101.47 / 136.79 /
179.98 kHz (read on 50 points a decade; the first release's range bench, 1000 points a decade, gave 55.56
and 179.93 kHz at codes 0 and 63). Largest peaking over the 1 kHz level: 0.56 % (codes 48 and 63).

### Input-referred noise density

![input-referred noise density at the four corners, 85 C](noise_density.png)

Input-referred current noise density (pA/rtHz), 10 Hz to 100 kHz, 10 pF at the input, 85 C, at each
corner's trimmed code (found by the bench's AC search at 27 C: 31 at tt, 48 at slow, 12 at fast, 48 at
slow_hot). Noise bench (benches/noise.sp, its 10 Hz-100 kHz .noise run, written to noise_density.txt),
curve runs (`make curves` on a0ecd5f: `signoff sim signoff/atalaia.toml noise --corner C` for C = tt, slow, fast, slow_hot),
extracted core; drawn by `tools/curves.py noise` (`make curves`). Each run printed the first release's CI
run's (96508ff) figures again: in_pa 377.2 / 307.0 / 481.2 / 307.0 pA rms (1-100 kHz) at tt / slow / fast / slow_hot. Density at
10 kHz 1.25 / 1.02 / 1.59 / 1.02 pA/rtHz; lowest near 42 kHz, 1.12 / 0.91 / 1.43 / 0.91 pA/rtHz; at 10 Hz
34.2 / 28.5 / 42.9 / 28.5 pA/rtHz. The slow corner read at 85 C is slow_hot's process, supply, R, C and
temperature, so its curve (dashed) lies on slow_hot's.

### Test-mode step

![test-mode step at TOUT and OUTP - OUTN](step_tout.png)

The test-mode step at the trimmed code, tt. Top: V(TOUT) through the run, from the first frame's latch
(test mode, buffer on, OUTP selected, step on, DIV = 1), with the step driver DP (an inner node) and the two
windows read: the first rising edge with OUTP selected, the second with OUTN selected (frame 2 latched in
the low half between them). Bottom: the two TOUT windows subtracted on the time from the driver's edge, as
the trim reads them, and OUTP - OUTN of the first edge. Trim bench (benches/trim.py), curve run `signoff
sim signoff/atalaia.toml trim --corner tt` in `make curves` on a0ecd5f, extracted core, its records at code 31
(code31/step.txt); drawn by `tools/curves.py step` (`make curves`), which reads the records again with the
bench's own measurement code. The run: codes read 32, 40, 31 (101.29, 117.59, 99.49 kHz at TOUT); at code
31 the TOUT difference rises 154.5 mV in 3.432 us (10-90 %) with 5.63 % overshoot, Q 0.740, fc 99.49 kHz;
OUTP - OUTN rises 189.0 mV in 3.430 us, fc 99.53 kHz; the AC cutoff at code 31 is 99.58 kHz, so the
test-mode error is -0.089 % (TOUT) and -0.051 % (OUTP - OUTN), the first release's CI run's (96508ff)
figures for rows cutoff and test_mode at tt.

## Layout

![the drawn shaper core](shaper_core.png)

The drawn shaper core (four quads, C1, C2, two cmfb_shaper, RZ1), drawn by `layout/shaper_core.tcl` (Magic
Tcl, the kit's device generators): each quad's four devices common-centroid with dummies at the ends, the
quads symmetric about the differential axis, C1 and C2 as arrays of unit MIM capacitors with P and N units
interleaved inside a ring of dummy units, the PMOS load pairs interdigitated, guard rings; RZ1 (res_high_po
1.41 x 24 um) from the joined bottom plates of C1's grounded units to VSS, a zero for int1's common mode
only. Area 0.417 mm2; extracted wiring 6.38 pF in 154 capacitors. DRC (Magic's full rules and the kit's
KLayout deck), LVS and C-only extraction: `signoff run signoff/shaper_core.toml`, SIGNOFF PASS in the CI
run (doc/shaper_core.md has its figures). Picture made by `make layout-png`. The tia, bias, trim_string, xy_follower,
test_path and the logic are not drawn.

## Open

- The noise rows miss at every corner (Results); out of reach at fast with the plan's levers after three
  recorded attempts, listed in the project's pending list with the figures.
- trim_low misses at the crossing ff_cold (Crossing corners).
- Figures of the plan that no row binds (Vov1 at every quad's trough, the two channels' Vc offset, sigma of
  Vc at slow): in the pending list.
- The model's THD (pessimistic), its fc per code away from the trimmed code and its noise at fast (The
  model).
- The tia, bias, trim_string, xy_follower, test_path and the logic are not drawn; the logic is routed alone, not placed.
