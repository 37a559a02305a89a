# Design failures met on the way, with cause and fix

Each entry: what failed, where it was seen (run), the cause, the fix. Block entries from the first cuts
follow the channel's own.

## Channel and logic

- **Serial register shifted two bits per SCLK edge** (hand run of the logic path alone: pin buffers,
  adc_bridge, test_ctrl in d_cosim, dac_bridge, drivers; tt). A frame selecting OUTN with the step on
  latched a word with TEST_EN clear, and the next frame latched a mixture of both. Cause: adc_bridge
  with in_low 0.4 VDD and in_high 0.6 VDD gives X between them, and Icarus counts both 0->X and X->1 as
  a rising edge, so every SCLK rise shifted twice. Fix: one threshold, in_low = in_high = VDD/2 (the
  pins are buffered by two kit inverters first, so the edge into the bridge is a few ns fast). After
  the fix both frames latched as written and the step toggled every (DIV+1) x 16 CLK cycles.
- **`ac lin 2` gives one point in ngspice 45** (the trim search on a stub circuit): indexing the second
  point failed. Fix: three points (1, 50.5, 100 kHz), indices 0 and 2.
- **Cutoff read 1 % high from a 100-points-a-decade sweep with a 20 kHz reference** (the trim search on
  a stub first-order circuit of known cutoff): linear interpolation on a coarse grid and a reference
  level taken above the passband. Fix: 1000 points a decade from 1 kHz (10 kHz in the range bench,
  where the lowest cutoff is above 50 kHz); the stub then read its cutoff within 0.01 %.
- **Every channel bench voided by the controller after its first analysis** (`signoff sim … ac --corner
  tt`, first run of the whole chain): "This VVP simulation has already run and can not be reused" and
  "mismatched XSPICE/co-simulator input counts: 5/0" at the second analysis, which the sign-off takes as
  an ngspice error. Cause: Icarus's libvvp runs once per ngspice process; a `reset`, and even a second
  analysis without one, finds it spent, and d_cosim then holds its outputs at 0. A hand deck with the
  logic alone (op, ac, tran) showed it. Fix: the controller has its own file
  (spice/test_ctrl_cosim.spice, inside the logic block's buffers in spice/atalaia_logic.spice); decks
  that use it run one transient (chain, and each reading of the trim bench). The normal-mode benches that
  need several analyses (the AC code search, then the measurement) hold RSTN low and use
  benches/inc/logic_in_reset.inc: the controller alone replaced, its outputs at their reset value, 0.
- **Noise figures lost** (noise bench, tt, 85 C): in_pa, in_10k_fa and in_10_100k_pa printed "no such
  variable". Cause: each `.noise` makes a new current plot, so vectors made in the earlier plots are out
  of sight at the end. Fix: each figure is printed as soon as it is computed.
- **The test step came 15 us early and the second frame missed its half period** (trim bench, tt, code
  32: "the OUTN frame does not fall inside the low half"). The step driver's first rising edge was at
  35.2 us, not about 50 us (frame latched at 16 us, two CLK of synchroniser, 32 CLK of half period). An
  Icarus bench of test_ctrl alone with RSTN low from time 0 showed why: a level held from time 0 gives
  no negedge event, so the asynchronous resets never acted, the word and the run enable were unknown
  until the first latch, and the step counter counted through that time. Fix: the benches that run the
  controller give RSTN a falling edge at 0.1 us (supply already up) before holding it low; the reset
  test in Icarus that fails on any unknown output is still to be written (pending).
- **The start-up bench ran four latched starts and no supply ramp** (startup, tt: settle_us_ramp0 equal
  to settle_us_latch0, "vector ramp is not available"). Cause: `if $kind eq ramp` made ngspice look for
  a vector named ramp, so the test failed quietly and every run took the latched branch. Fix: the kinds
  are numbers (0 ramp, 1 latch) and the name printed comes from a variable.
- **THD bench stopped before its transient** ("indexing a scalar (z10)", all 11 runs at tt). Cause: `ac
  lin 1` gives a scalar, which cannot be indexed. Fix: the 10 kHz transimpedance is taken as mean(z10).
- **Trim reading refused every record** ("the edge, its settled stretch or the tail lies outside the
  record", trim bench, tt). Cause: the window starts at the first sample at or after 8 us before the
  edge, and the settled stretch asked for the whole 8 us, so it began just before the record. Fix: the
  settled stretch is the window's first 6 us.
- **Start-up runs judged not started on a static offset** (startup, fast: final output CM 49.8 mV from
  VCM at code 63 against a 50 mV "not started" bound). Cause: one bound did two jobs, telling the latched
  state (about 0.5 V away) from a working one, and bounding the CMFB's static error. Fix: a run counts as
  not started beyond 150 mV; the 50 mV bound on the final common mode is its own row (startup_cm),
  which fast meets by 0.2 mV.

- **Test-mode cutoff 2.5 % high at fast, from the mux's leaking select switches** (trim bench, fast,
  code 41: step at TOUT 99.54 kHz against the AC cutoff 97.11 kHz, +2.51 % of the 3 % allowed). The bench
  now reads each step at OUTP - OUTN as well as at TOUT, and the AC cutoff at TOUT and at OUTP with the
  buffer on: the step at the outputs read 97.20 kHz (+0.10 %) and TOUT's AC cutoff agreed with OUTP's
  (-0.02 %), so the error was in TOUT's large-signal path. Single-ended, TOUT rose 4.5 % faster than
  OUTP on the same edge. A hand deck of test_path with an ideal second-order step on OUTP reproduced it
  only when OUTN and TN moved too, and its operating point showed why: each deselected follower carried
  0.49 uA, the off-state leakage of its lvt PMOS drain switch at ff, 85 C, so five of them took half of
  the 5 uA sink and the common source node M followed a blend of OUTP, OUTN, TP, TN, V1P and V1N.
  Fix: the seven drain switches are regular-VT pfet_01v8 (off: about 1 pA there; on: VSG = VDD); the hand
  deck then read TOUT's rise within 0.06 % of OUTP's, and the trim bench at fast, code 32, read TOUT
  within 0.03 % of OUTP - OUTN.
- **test_ctrl's outputs unknown after a reset held from power-up** (the reset test, verif/tb_reset.sv,
  Icarus, on the RTL before commit 6caae35: unknown_outputs = 165 over 83 samples). RSTN low from time 0
  by its declaration, as a chip's power-on reset holds it, gives Icarus no falling edge, so no
  `negedge rstn` process ran: the word, the register and the run enable stayed X, and SDO, DP, DN, DEN and
  BEN with them, before and after RSTN rose (SEL read 0 only because an `if` on X takes the else branch).
  The benches had worked around it with a falling edge at 0.1 us (above, "The test step came 15 us
  early"). Fix in the RTL, with no simulator-only code: the reset passes a two-flop synchroniser in the
  CLK domain (asserted at once by RSTN, released on the second CLK rising edge), whose flip-flops also
  clear on each CLK edge while RSTN is low, so their output's first edge clears every other register;
  and every output is gated by RSTN, so it is 0 from the first instant of reset, clock or not. After the
  fix unknown_outputs = 0 (logic bench, tt). A frame may start two CLK cycles after RSTN rises (the trim
  bench's first SCLK edge comes 2 us after its release).
- **The response bench wrote every code's curve into one file** (response, tt, first run: "cv.txt: no
  such variable", one file named `response_c`). Cause: in `wrdata response_c$cv.txt` ngspice reads the
  variable's name up to the blank, so it looked for a variable `cv.txt`. Fix: the name in braces,
  `response_c{$cv}.txt`, as the noise bench writes `{$ds}.{$d}`; the rerun wrote the five files.

- **The range bench could print a stale cutoff** (found by reading the deck, then shown on a hand copy of
  the range run at tt, commit de32219, with the sweep of codes 40 and 63 stopped at 60 kHz, below their
  cutoffs). A failed meas creates no vector, `set fcv = $&fcm` then fails too and fcv keeps the code
  before's value: the old deck printed fc_khz_c40 = 115.45 and fc_khz_c63 = 176.271 (codes 39's and 62's),
  step_min_pct 0 and step_max_pct 3.80 (the step into code 41 from the stale value), fc_hi_khz 176.271.
  Fix: fcm is zeroed in the AC plot before each meas, a code whose fcm stays zero prints no fc_khz_cN and
  is left out of lo, hi and the steps, and the deck prints fc_missing, bound to zero by the project's row
  range_codes_read. The same hand copy with the new deck printed "code 40 has no cutoff in the sweep"
  and the same for 63, fc_missing = 2, fc_hi_khz 176.271 over the codes read, step_max_pct 1.902; the
  range run at tt printed fc_missing = 0.

## Blocks: tia

Each entry comes from a schematic run of benches/tia_block.sp, loop_tia.sp or loop_cm_tia.sp.

1. **Output common mode stuck at 1.66 V (tt).** The tail had 6 fingers against the IB diode's 2, not 12:
   it carried 15 uA, not 30, so the PMOS sources (20 uA) left 12.5 uA a side for the sinks, more than the
   CMFB could take (10 uA at full swing of its pairs). Fix: every NMOS mirror counts 1.25 uA unit fingers
   (W/nf = 2 um, L = 2) of a 4-finger IB diode; the tail is 32 units (40 uA).

2. **Mirror ratios sized on the wrong simulator settings.** Hand runs without the sign-off's start-up file
   (which sets `ngbehavior=hsa`) gave 1.11 uA in a one-finger unit and 0.96 uA a finger in the 16-finger
   PMOS sources; sized on those numbers, the sources were 21 fingers, and under `signoff sim` they gave
   24.9 uA against 15 uA in each input device: the CMFB ran out of range and the output sat at 1.58 V,
   i_ua 58 uA. Fix: hand runs use the same SPICE_USERINIT_DIR as the sign-off; the ratios were re-read
   there (units 1.26 uA, sources 1.21 uA a finger) and the sources set to 20 fingers for the 40 uA tail.

3. **Cascode bias left the current sources in triode.** First cut: MP1/MP2 at VDS 0.14 V (VBPC 0.59 V
   from a W/L = 1/2 diode) and MN1/MN2 at VDS 0.14 V (VBNC 0.84 V from 0.5/4). Cause: at 1.25 uA the
   bias diodes ran too close to threshold. Fix: MPCB 1/4 (VDD - VBPC = 1.35 V, MP VDS 0.26 V at tt,
   0.22 V at slow) and MNCB 0.42/8 (VBNC 1.04 V, MN VDS 0.28-0.33 V).

4. **Zt 3 % low (194 k at tt with Rf = 100.0 k).** Not loop gain in the usual sense (T(DC) = 74 dB): a
   single-stage OTA has a high output resistance, so the photocurrent through Rf must come from its
   transconductance, and the input pair needs Ipd / (gm1/2) of differential error: Zt = 2 (Rf - 1/gm1).
   With gm1 = 0.37 mS (15 uA) that is 2.7 k a side. Fix: tail 30 -> 40 uA (gm1 0.50 mS, 1/gm1 2.0 k) and
   Rf = 100 k + 1/gm1 = 102.0 k (L = 215.4 um of res_high_po_0p69). Residual over corners: 1/gm1 is
   1.76 k at slow and 2.28 k at fast, +-0.3 % of Zt.

5. **Phase margin 40.6 deg (tt) with Cf = 1.5 pF** under the first load estimate (17 pF + 2 pF a side).
   Cause: the Rf Cf zero (1.07 MHz) sat above the loop crossover (0.51 MHz). Cf 3.5 pF gave 61 deg at tt
   and 55.2 deg at fast (Rf and Cf both low), where the closed-loop bandwidth fell to 0.47 MHz at slow.
   When gm_cell landed, the real gin quad is about 1 pF a side: with 3.5 pF the bandwidth was set by
   Rf Cf alone (0.46 MHz). Fix: Cf = 34 x 34 um MIM (about 2.4 pF): with the quad, PM 75-82 deg and
   bandwidth 0.59-0.90 MHz over the corners; with 19 pF a side PM is still 51 deg at tt, so a load above
   about 15 pF a side needs Cf back near 3.5 pF.

6. **Bench: noise plot names.** `setplot noise1` failed after tran and ac plots; a one-point `.noise`
   leaves its spectrum as the current plot, so the en readout uses that plot directly, and the per-device
   vectors of the kit's resistors are named `onoise_r.<path>`.

7. **THD over mismatch: the TIA's output common mode 59-75 mV low in 2 of 10 samples.** thd_mismatch
   (tt, 10 samples, extracted core, the lead's `signoff run` of commit 272814d) gave -38.4 and -34.2 dB at
   samples 5 and 10 (HD3 above HD2, the output 3-5 % short of 300 mVpp). Hand copies of those two samples (the sign-off's own
   run.sp and start-up file, an operating point with the TIA's currents printed): TP and TN sat 58.6 and
   74.7 mV below VCM, while a good sample (7) sat 1.2 mV below. The cascodes carry MP1 - Id1, about 4.5 uA
   of 26.6 uA, and MP1 mirrored a single 1.25 uA unit (MB1, W/L 2/2, then MPB, one 4 um finger) 20 times:
   MPB/MIB came out 0.234 and 0.252 against 0.264, the cascode current fell to 1.5-1.9 uA, and the CMFB
   (one weak-inversion pair, so about n UT per 100 % of its balance current) let the output CM drop. The gin
   quad's gates lost that much Vov1 and its X pair cut off at the signal's peaks. Fix: MB1 and MPB at four
   units (W/L 8/2 nf 4, MIB's own geometry; 16/1 nf 4, four fingers of MP1's), 5 uA, ratio 20:4: the same
   two samples now sit 28.5 and 32.7 mV low, thd -51.6 and -48.9 dB (the same hand copies, full trim and
   transient). Cost 3.8 uA (tia_block i_ua 55.8 -> 59.6 at tt). Not done: a larger cascode share, which
   would take the rest of the CM error but costs current and PMOS noise.

8. **gain missed at two crossings** (ac, `signoff sim crossings/crossings.toml ac`, schematic blocks,
   extracted core, commit 3e24f80): the channel's Zt was 152.3 kOhm at ss_cold_lowrc and 157.4 at
   ff_cold against 160 (tia 162.2 and 168.0, shaper gain 0.939 and 0.937), while tt read 189.5. Cause:
   Zt was centred on 200 k for the tia alone, and the shaper's gain (0.93-0.95) and the crossings'
   spread were left out. Over the four corners and four crossings the channel's Zt spans 0.804x
   (ss_cold_lowrc) to 1.199x (ff_hot_highrc) of tt's. A first fix, Rf 215.4 -> 226.8 um (ac tt 199.66 k,
   crossings 160.52 to 239.38), put the function row over its bar instead: chain at ff_hot_highrc read
   240.29 k. The chain runs at code 32 and ac at the trimmed code (43 there), and the shaper's gain rises
   with the code (ac at ss_cold_lowrc by hand: 0.922 at code 0, 0.939 at 18, 0.948 at 32, 0.957 at 63),
   besides the two benches' different readings. Both rows hold only for ac at tt within 199.0-199.4 k.
   Fix: Rf 226.3 um of res_high_po_0p69 (101.97 -> 107.11 k at tt): ac 199.22 k at tt, 160.16 at
   ss_cold_lowrc and 238.84 at ff_hot_highrc; chain 199.76 at tt, 162.02 and 239.75 at those two
   crossings. The margin is 0.1 % at both ends, and Rf alone cannot widen the window (a
   flatter shaper gain over the codes and corners would widen it). loop_tia 70.8-79.7 deg, loop_cm_tia
   unchanged, Cf kept.

## Blocks: gm_cell, cmfb_shaper, shaper_core

Each entry: what failed, the cause, the fix (or why it stays open). Figures are schematic runs of
benches/gm_cell.sp, benches/shaper_block.sp, benches/loop_cm_shaper.sp through `signoff sim`.

### 1. CMFB sense pairs in triode; the operating point found the latched state
- Failed: first shaper_block run at tt. The operating point had int1 at 0.64 V and int2 at VDD
  (1.80 V): the second stable state of the second review, case 1. fc and gain were meaningless.
- Cause: loads, CMFB diode (CMG) and sense diode (DK) were pfet_01v8. Its |VT| is about 1.0 V at L = 2 um,
  so a 0.3 V overdrive puts CMG and DK near 0.55 V, below the sense pairs' common source (VCM - VGS, about
  0.65 V). Both sense pairs sat in triode and could not steer the tails, so the CMFB and the pull-down
  comparator saw nothing.
- Fix: every PMOS in cmfb_shaper is pfet_01v8_lvt (|VT| about 0.42 V): CMG is about 1.0 V and DK 1.07 V at
  tt, and the pairs are saturated. The operating point then settles at VCM.

### 2. Low-VT loads at L = 2 um gave a = 5 (int1) and 17 (int2)
- Failed: a_int1 = 5.2, a_int = 17.9, Q = 0.65, DC gain -0.8 dB at tt.
- Cause: pfet_01v8_lvt at L = 2 um has lambda of about 0.09 /V (0.044 at 4 um, 0.028 at 6 um, 0.020 at
  8 um, at 2.5 uA and Vsd 0.58 V). The loads were more than half of each node's output conductance.
- Fix (partial): loads and their diodes at L = 4 um. Gain rose to a_int1 = 8.1 and a_int = 27.7
  (tt). L = 6 um was tried: a_int = 34.7, a_int1 = 10.1, but CMG's pole fell and the CM phase margin
  dropped to 45 deg (loop 2, tt) and 39 deg (fast). Reverted to 4 um. See entry 6 for what is still open.

### 3. Phase margin formula wrong for CM loop 2
- Failed: loop_cm_shaper printed pm2 = 127 to 135 deg, with the margin taken from the phase change since
  DC.
- Cause: with loop 1 closed, loop 2's open loop starts at -180 deg. The CM path int2 -> gfb -> int1 -> g2
  -> int2 is positive (design review DR9), so its open loop has a right-half-plane pole that CMFB2 must
  overpower. Its phase rises from -180 deg toward -90 deg, so "180 minus the phase change" counted that
  lead as margin.
- Fix: the bench prints pm = 180 + phase(T) at the crossover, with the phase in (-360, 0], and prints the
  DC phase of each loop (t0_1_deg, t0_2_deg). The true pm2 was 52.7 deg at tt and 48.7 deg at fast.

### 4. CM loop 2 below 50 deg at fast
- Failed: pm2 = 48.7 deg at fast (crossover 0.73 MHz, CMG pole about 2.4 MHz).
- Cause: the int2 nodes had too little common-mode capacitance (16 pF grounded plus the 2 pF load), so loop
  2 crossed over too close to CMG's pole.
- Fix: C2 now has less floating MIM (6 cells) and more grounded MIM (15 cells a side). The differential
  grounded-equivalent stays near C1, and CM loop 2 crosses at 0.45 MHz: pm2 = 62 to 64 deg at all three
  corners. C2 ends about 10 % below C1, which brings Q from 0.674 back to 0.707 despite the finite a.

### 5. Latch at slow without the pull-down (second review, case 1)
- Run: shaper_block's start-up copies (int1 at 0.2 V and int2 at VDD; all four nodes at VDD), by hand with
  the two MNPD pull-downs' gates tied to VSS.
- Without the pull-down: at slow (1.62 V, -40 C) both cases stay latched (output CM 1.62 V, 518 mV above
  VCM, after 400 us). At tt the output stays near VDD for about 5 us and settles after 12.7 us. Fast settles.
- Cause: with int2 at VDD the gfb quad starves int1, g2's gates (V1) fall below VY + VT, and nothing is
  left to pull int2 down. The CMFB only throttles its own loads.
- Fix: in cmfb_shaper, MPK2/MNK compare the sense side's current with 90 % of both tails. When the CM is far
  above VCM, K rises and MNPDP/MNPDN pull the pair down. K sits at 24-32 mV in normal operation, so the
  pull-downs draw 1e-13 A. With the pull-down, both start-up cases settle to the normal CM in 1.2-2.9 us at
  all three corners.

### 6. Open: integrator gain a >= 60 (DR6) is out of reach without cascodes
- Now: a_int (int2) is 27.7, 34.2 and 25.1 at tt, slow and fast; a_int1 is 8.1, 8.9 and 8.0, at the
  nominal code. The lowest code is lower again. The finite gain costs 0.4-0.5 dB of DC gain (the budget is
  1 %) and 0.09 in 1/Q, which the C2/C1 ratio now absorbs at nominal.
- Cause: the lvt quads' drains alone limit a. At L = 16 um the g2 pair gives 0.55-0.65 uS against
  gm = 35 uS, so a2 <= 60 even with ideal loads. Int1 carries 3.4 quads' drains, which caps a1 near 20.
  Lambda of nfet_01v8_lvt falls only slowly with L (0.067 /V at 4 um, 0.050 at 8 um).
- Way out: cascode the quad outputs with NMOS cascodes, gate about VCM + 0.25 V. That fits the headroom: quad
  drain about 0.6 V at slow, cascode Vds about 0.5 V. It needs a cascode-bias pin on gm_cell or
  cmfb_shaper, which is a change to the fixed interface.

### 7. Open: noise budget cannot close with xi about 17-27 (DR4, second review case 2)
- Measured (gm_cell bench, one quad with its cmfb_shaper load, input-referred over 4kT/gm): xi = 20.2 mean
  over 1-100 kHz (14.7 at 100 kHz) at tt; 17.4 mean (13.7 at 100 kHz) at fast, 85 C; 26.9 at slow.
- Cause: each quad device works near gm/Id = 10, so the quad's summed device gm is about 8 x its
  differential gm. The PMOS loads carry the quads' CM current and add about 4 more. 1/f noise doubles the
  band mean at tt. Going from L = 8 to 16 um on the quad lowered the mean from 28.8 to 20.2; L = 6 um on
  the loads changed it by less than 3 %.
- Numbers at fast: C (grounded-equivalent) = gm/(2 pi fc) = 27.5 uS/(2 pi 87 kHz) = 50 pF. The shaper's
  share is 122 pA x sqrt(17.4 x 30 pF / 50 pF) = 394 pA, against <= 200 pA in the budget. Meeting it needs
  C >= 12 pF x 17.4 = 209 pF, about 4 x the quad current (about 560 uA against 160 uA).
- Status: cannot close inside 160 uA. This stays open for the specification's owner (second review,
  case 2).

### 8. Open: gm is not linear in Vc within 1 % (DR2)
- Measured: worst deviation from a line through zero, Vc 0.11-0.32 V, is 3.1 % (tt), 2.5 % (slow) and 5.5 %
  (fast).
- Cause: gm/Vc falls steadily with Vc, from 177.7 to 170.4 uS/V at tt. That is mobility reduction in the Y
  pair, whose overdrive is Vov1 + Vc, and body effect does not fully cancel it. The local slope
  d ln gm / d ln Vc is about 0.96, so a 1.7 % tap step gives about a 1.63 % step in fc.
- Status: open against the 1 % line criterion. The trim-step rows judge fc steps, which this barely moves.

### 9. Output common mode 69 mV from VCM at fast, code 63 (row startup_cm): closed by a booster in cmfb_shaper
- Measured: startup, fast, extracted core (lead's run): cm_err_mv 68.6 (64.14 on the schematic core);
  slow 44.1, slow_hot 42.5, tt 29.3 mV. Hand op copies of the channel (the run decks of `signoff sim`,
  extracted core, the sign-off's start-up file beside them), output CM minus VCM at codes 0 / 63: fast
  +22.8 / -68.6 mV (the bench's 68.6 to the digit: a static error), slow_hot +42.5 / -32.4, tt +21.8 /
  -44.1, slow +8.0 / -29.3; int1's CM fast +48.0 / -176.7 mV.
- Cause: the CMFB pair steers its fixed tails (IB, 5 uA) between the loads' diode MPD and the sense side,
  so the loads carry 0 to 2x their balance current and move it only through a CM error of about 75 mV a
  uA of MPD current, while the quads' CM current grows about 2.3x from code 0 to 63 and moves by corner.
  At fast, code 63 int1's CMFB runs out of range (MPD 4.80 of 5 uA), int1 falls 177 mV and that cuts g2's
  current; int2's CMFB still needs MPD at 3.64 uA, hence -69 mV.
- Why the trim range forbids the plain fixes: the CM errors set part of the untrimmed range. A CM current
  injected into the nodes (same op copies, with AC) moves the cutoff by -0.070 kHz a mV of output CM at
  fast, code 0 and -0.056 kHz/mV at slow_hot, code 63, so trim_high (125.53 kHz against 125) lets the
  output CM at slow_hot, code 63 rise by about 9 mV at most, and the output CM must stay near +23 mV at
  fast, code 0 and -32 mV at slow_hot, code 63 while it rises at fast, code 63 and falls at slow_hot, code 0.
  Any reference or gain that pulls every case toward VCM (the replica below, more pair gm) moves the
  first two and the range.
- Tried, not carried (op copies, four corners, codes 0 / 63; cutoffs at fast, code 0 and slow_hot, code
  63):
  - More tail current with the loads' ratio lowered (tails, MPD, MPK, MNK 2x): fast, code 63 -24.6 mV, but
    only because int1 fell further (-234 mV) and starved g2; at 2.25x the op copy latched at fast, code 63
    (int1 -459, int2 +196 mV, K2 on), and at 2.5x too. The positive CM path int2 -> gfb -> int1 -> g2
    (DR9) has no restoring force once int1's CMFB is out of range: a cliff, not a margin.
  - A wider range for int1 (part of the sense current mirrored into CMG, range 3x, tails 1.5x): int1 at
    fast, code 63 rose to -110 mV, g2 drew more and int2 fell to -87 mV; the slow_hot, code 63 cutoff fell
    to 124.55 kHz. Int1's low CM at fast, code 63 is what holds g2's current down.
  - The same in int2 only: fast, code 63 -39 mV, but slow_hot, code 63 rose to -13 mV and its cutoff to
    124.69 kHz.
  - The CMFBs' reference from a replica of half a quad finger group (one X-side and one Y-side gm_cell
    device, gates at VCM) mirrored 1:2 into the shaper's IB (branch h/cm): startup_cm met (fast 10.63 mV,
    slow_hot 15.16 mV, extracted core), idd fast 247.7 uA; but thd at fast -57.98 dB against -62.25 dB,
    and the range moved: trim_low 85.34 kHz at fast (at most 80) and trim_high 121.09 kHz at slow_hot
    (at least 125) (range, schematic core).
- Fix: a booster in cmfb_shaper that adds load current only when the sense side carries less than a
  threshold, that is only at high codes and corners where the CM has fallen: MPK4 copies 2x the sense
  current (DK) into J against MNJ (3.5 uA, 7/5 of MNB); below about 1.75-1.9 uA of sense current MPJ takes
  the difference and the booster MPBP/MPBN (nb fingers of MPJ's 1/1 um) adds nb x that to the loads.
  Every code 0 sits above the threshold and slow_hot, code 63 at its edge (its output CM rises 3.6 mV), so
  the CM that sets the trim range stays.
  int2 has nb = 8, int1 nb = 1 (an instance parameter; the least the cell draws): the booster in int1
  raises int1 at fast, code 63 and with it g2's current (nb = 12 in both: int2 at -56.9 mV).
  - Booster fingers of 4/4 um (3.5 pF on J) put J's pole near the CM loop's crossover: the CM impedance
    of int2 peaked 1.8x at 0.63 MHz (fast, code 63); 1/1 um fingers: no peak.
  - loop_cm_shaper broke the loop at CMG, which leaves the booster's path (DK -> J) closed: at slow the
    bench's Vc of 0.2 V lies beyond code 63 (0.169 V) and the booster works, so the broken-at-CMG copy
    found no crossover (pm rows not measured). The loop-broken copies (Makefile) now break the CMFB's
    input, VP at MA1 and VN at MB1, both probes in phase (lb_s = +1): the loads, the booster and the
    pull-downs are all inside the loop.
  - With DK's devices at 4/4 um (MPK, MPK2, MPK4) and nb = 10, pm2 at slow was 41.5 deg: while the
    booster works the sense side carries little and DK's pole falls. MPK, MPK2 at 1/1 um and MPK4 at
    2 x 1/1 um, nb = 8: loop_cm_shaper pm2 fast 59.2, slow 56.3, slow_hot 64.8, tt 61.4 deg; pm1 65.2,
    78.7, 74.0, 71.2 deg (extracted core). Hand copies of the channel broken the same way for int2 at
    code 63: pm2 fast 59.0, tt 61.0, slow 61.5, slow_hot 66.2 deg (at code 0: fast 57.1, slow_hot 62.9).
  - The new break checked: with the booster held off (MNJ one 0.42 um finger) and DK's devices at main's
    4/4 um, it gives main's figures within 0.4 deg (pm1 / pm2: fast 66.3 / 59.1 against 66.5 / 59.5,
    slow 81.3 / 55.0 against 81.5 / 55.2, slow_hot 74.7 / 64.2 against 74.8 / 64.4, tt 72.0 / 60.6
    against 72.1 / 60.9 deg).
- Results, `signoff sim signoff/atalaia.toml BENCH --corner C` on this tree (extracted core;
  `signoff run signoff/shaper_core.toml` passes: DRC, LVS, extraction, fc_wiring, fc_annotated, the planted
  fault):
  - startup: cm_err_mv fast 35.71 (68.6 before), slow_hot 42.89 (42.5), slow 29.00, tt 35.26; settle_us
    fast 5.8, slow_hot 12.4, slow 9.55, tt 7.6; ref_i_ua and ovd_i_ua started at each. startup_cm met at
    the four corners (worst slow_hot, code 0).
  - range: fast trim_low 77.11 kHz (77.45 before), trim_step 1.912 %; slow_hot trim_high 125.46 kHz
    (125.53), trim_step 1.880 %; slow 44.70 / 137.89 kHz, 1.940 %; tt 55.56 / 179.93 kHz, 1.904 %. The
    largest steps sit at codes 24-31 (the string's); at fast the booster's codes step 1.6 %.
  - thd (`--samples 0`): fast -65.93 dB at code 14 (-62.25 before), slow_hot -61.19 at code 51, tt -65.40
    at code 31. loop_fvf: pm_min fast 75.84, slow_hot 87.52 deg. idd tt: 239.55 uA at code 31 (231.5;
    the two booster branches take about 8 uA). shaper_block fast: fc 106.82 kHz (107.53), Q 0.742, cm_err
    11.2 mV, latched starts settle in 1.3-1.7 us.
  - Op copies, output CM at codes 0 / 63: fast +31.9 / -35.7 mV, slow_hot +42.9 / -28.8, tt +21.9 /
    -35.3, slow +8.0 / -29.0 (a plot of them was dropped: its scratch generator was not committed). At
    fast, code 0 the booster's off-state leakage (1/1 um lvt at 85 C) lifts the output CM 9 mV, which
    lowers trim_low.
- Open: slow_hot, code 0 (+43 mV) is now the worst case of startup_cm: the low-current end, where the
  loads must give little. A mirror of the booster (a pull-down on the sense side's excess) would lower it
  but also fast, code 0 (+32 mV, whose cutoff has 2.9 kHz of trim_low margin); not tried.
- Open, seen on the way and not caused by this change: hand copies of the channel broken at int1's CMFB
  input (the same E-source averaging and voltage probe as above) read pm1 22-42 deg (fast, code 0: 22
  deg), and the same on main's cmfb_shaper, against 65-81 deg on loop_cm_shaper (ideal X, Y; TP, TN from
  VCM through 1 kOhm). int1's CM reaches the trim DAC's followers through X and Y, which the bench holds
  ideal. Not explained; the startup runs settle without ringing in their figures. For the CM loops' owner.
  The lead read the helper's closed-loop copy (an AC CM current into V1P and V1N, the channel at fast,
  code 0, with the booster): int1's CM impedance 3.0 kOhm at 1 kHz, 20.2 kOhm at its peak at 0.96 MHz,
  about 2.4x the nodes' capacitive impedance there: a loop with little damping, consistent with the 22 deg
  read. Copies of that deck (fast, code 0) located the path: X and Y held at AC ground by 1 F each, the
  peak falls to 1.99x its 1 kHz value (5.96 kOhm, no more than the loop's own rise to its crossover); X
  alone grounded 3.09x, Y alone 2.74x; 20 pF on each only 5.7x, so the followers' output impedance near
  their own crossover (about 1 MHz, where int1's CM loop crosses too) is the second path. Listed in
  signoff/pending (cm1_loop_in_channel): loop_cm_shaper is to be loaded by the real followers (as loop_fvf
  is loaded by the real quads), then the loop mended: int1's CM crossover well below the followers' (more
  grounded C on V1 against less floating C1, or less CMFB gain), or faster followers.
  One copy tried (schematic core, same deck): C1P and C1N 21 units, C1 5 (the same differential C): peak
  4.09x (12.3 kOhm): not enough alone; all of C1 grounded (C1P and C1N 31 units, no floating C1; twice
  the area) 3.02x at 0.60 MHz, about 2x the nodes' capacitive impedance there; a series 20 pF with 1, 3 or
  10 kOhm from X and from Y to ground 5.1-5.5x.
- **Mended (int1's CM loop in the channel).** First the bench: loop_cm_shaper held X and Y with ideal
  sources and fed the cores from VCM through 1 kOhm, ideal stand-ins between the IP's blocks. It now
  breaks each CM loop inside a copy of the channel in normal mode (its own bias, the tia with the
  photodiode's 10 pF, the trim DAC at code 0 and at code 63, the test path off, the next stage's loads),
  and prints the lesser margin of the two codes. On the release before the mend it read pm1 26.5 / 21.9
  deg at tt / fast (code 0; code 63 42.1 / 55.0) and pm2 59.1 / 57.0 deg: row pm_cm_shaper1 missed at
  both (loop_cm_shaper, tt and fast, extracted core). Tried in copies of that bench at fast: the
  followers' compensation halved (XCCX 42 um, XCCY 70 um) 25.1 deg, doubled 21.6; their input current
  doubled: the run failed (no crossover at code 63); X or Y alone at AC ground 48.0 / 50.1 deg. The fix:
  a CM-only zero on int1. The grounded units C1P and C1N now have their bottom plates joined (M1) and
  RZ1, res_high_po 1.41 x 24 um (about 5.5 kOhm), from M1 to VSS: the differential currents cancel in
  RZ1, so the differential mode, Q, fc and the noise split do not see it; the common mode sees 2 C1P in
  series with RZ1, a zero near 0.7 MHz. Ideal R on the extracted copy at fast: 2k 39.9, 4k 52.6, 6k 56.9,
  9k 53.0 deg. Drawn (the layout's RES table; M1 an inner trunk on the left): pm1 61.6 / 68.1 / 55.6 / 64.3
  and pm2 59.7 / 61.8 / 57.6 / 63.2 deg at tt / slow / fast / slow_hot (loop_cm_shaper, extracted core).
  The same zero on int2 (3.5 kOhm from C2P, C2N joined) raised pm2 to 79 deg at fast but took 4 deg from
  pm1, the lesser; with RZ1 at 30.8 um pm1 was 55.2 deg at fast either way: neither kept. startup on the
  mended core: settle 5.75 / 12.35 us, cm_err 37.9 / 44.5 mV at fast / slow_hot (as before).
  signoff/shaper_core.toml: SIGNOFF PASS (DRC, LVS, extraction, fc_wiring, fc_annotated, fault).

## Blocks: trim_dac, bias, test_path

Each entry: what failed, the cause, the fix. Runs are `signoff sim signoff/atalaia.toml BENCH --corner C`
unless said.

1. **Kit model bins abort the run (Vsat < 0, Pclm < 0).** bias at tt: "Fatal: Vsat at current temperature
   is not positive" for nfet_01v8_lvt W=4 nf=4 L=5 and pfet_01v8 W=5 nf=5 L=2. Cause: in the combined
   continuous models some W bins are broken for multi-finger devices: nfet_01v8_lvt with total W in about
   (3, 7) um and nf > 1, pfet_01v8 with total W in (3, 5] um and nf > 1 (single devices of one finger, and
   W <= 3 or >= 7 um, run). Fix: sizes moved out of those bins (constant-gm pair 2/10 and 8x4/10, mirror
   outputs 10 um in 5 fingers); every device combination of each netlist is checked by a one-device op
   before a bench run.
2. **L = 40 um start-up pull-up rejected.** "could not find a valid modelname" for pfet_01v8 L=40. Cause: the
   combined models stop at L = 20 um. Fix: one pfet_01v8_lvt W=0.5 L=20 with its gate at VCM (VSG = 0.32 VDD,
   near threshold: tens of nA), not a gate at VSS (about 1 uA wasted).
3. **PMOS mirrors without headroom.** bias op at tt: a pfet_01v8 diode at 1 uA sat at VSG 1.15-1.37 V (VT about
   1.0 V at L = 2-4 um in this kit), leaving 0.25 V for the NMOS side at 1.62 V. Fix: every PMOS current source
   and diode in bias, trim_dac and test_path is pfet_01v8_lvt (VSG about 0.6 V at 1 uA, W/L = 0.5-1).
4. **VCM at VDD, reference never started.** First bias_block: vcm_v = 1.80, istr_ua = 0. Cause: the divider
   chain broke at VCM (the label below VCM named a new node), so VCM sat at VDD and the start-up pull-up (gate
   at VCM) had VSG = 0. Fix: divider netlist corrected; vcm_v = 1.224 at tt, reference starts in 13 us.
5. **IB outputs at 0.6 nA.** bias_block tt: ib_*_ua = 0.0006. Cause: the three output devices were left
   pfet_01v8 while their diode became lvt: gate voltage too high for them. Fix: outputs lvt, 5 fingers of the
   diode's 2 um finger.
6. **String ratio off: vc0 99.5 mV, adjacent ratio 1.0176-1.0192** (dac_block tt, first cut). Cause: R0 was
   0.35 um poly sized from the model card's Rcon + Rsheet L; the card's end and voltage terms make a 108 um
   0.35 um resistor 108.6 kOhm, not 120.9, so every ratio near the bottom grew. Fix: the whole string is one
   width (1.41 um), sized from the model's effective Rcon/Rsheet fitted in ngspice at the segments' own few mV
   (tools/size_string.py); one material and width also keeps the ratio over temperature.
7. **Flipped follower with no loop gain (15 dB).** loop_fvf tt: dc_x0_db = 15. Cause: lvt shunt devices had
   VGS about 0.5 V, equal to VX, so the input device's VDS was about 0.05 V (triode). Fix: shunts in
   nfet_01v8 (regular VT) at Vov 0.2-0.35 V: VDS of the input devices 0.3-0.7 V, loop gain 37 dB.
8. **Flipped followers unstable.** loop_fvf tt without compensation: pm_y63_deg = -16, the others about 0;
   unity gain 18-28 MHz against the 8 pF node pole. Fix: grounded MIM at the shunt gates (CCX 40x40 um about
   3.3 pF, CCY 55x55 um about 6 pF; code 0, the lowest Y current, sets CCY): pm_min_deg = 63 at tt.
9. **Hand runs disagree with signoff (ISTR 0.91 uA under signoff, 1.04 uA by hand, loop_fvf).** Cause, seen
   again in the drift work: the sign-off's start-up file (.spiceinit in its spice folder: ngbehavior=hsa,
   among others) is not read by a hand run elsewhere; without it a copy of the drift deck gave 113 kHz at
   85 C for code 32 (97.6 kHz under signoff) and a copy of dac_block Vov1 133 mV at fast (154 mV). With the
   file copied beside the deck, the dac_block copy matched signoff's figures to every printed digit. Fix:
   every hand run carries that file (as the tia's note 2 says).
10. **X follower's loop gain 21 dB at fast.** loop_fvf fast: dc_x0_db = 20.7, op_vds_in_x0_v = 0.24. Cause: at
    ff, 85 C the shunt's VGS (regular VT, W/L = 2 at ~17 uA) fell toward VX again. Fix: MSX W/L = 1 (Vov about
    0.35 V): input VDS 0.39 V at fast, loop gain 33-36 dB at every corner, PM 70-73 deg.
11. **Follower inputs at the edge of saturation at fast (closed by entries 14 and 15).** The generated schematic has MSX at W/L = 2
    (W 2, L 1), not the W/L = 1 of entry 10. A copy of dac_block printing the devices' VDS and VDSAT
    (signoff's start-up file beside it): at fast, code 0, MIX has VDS 0.171 V at VDSAT 0.171 V and MIY
    0.130 V at VDSAT 0.177 V (the shunts' VGS fall toward VX and VY at ff, 85 C); at slow_hot MIX 0.376 V,
    MIY 0.273 V, both saturated, and the Y shunt at code 63 VDS 0.176 V against VDSAT 0.140 V. MSX at
    W/L 0.5 (W 1, L 2) gave MIX 0.50 V and Vov1 147 mV at fast (154 now) and 123 mV at slow_hot (126): not
    adopted until loop_fvf is run with it at the four corners. By square law the Y side has no such way out with one
    shunt: its gate must rise 0.18 V above VY at fast, code 0 (86 uA) and stay within 0.15 V of VT
    at slow_hot, code 63 (139 uA).
12. **startup's ref0 case printed no currents** (startup, tt and fast: "indexing a scalar (irw)", then, read
    with meas, "out of interval"; the row not measured). Cause: ngspice's `reset` drops device vectors
    (@m...[id]) from the save list, so after the first run the names read the device's present value, a
    scalar; a two-run test deck of bias alone showed it. Fix: `save all` with the two device currents
    again after each `reset`. The settle figures of those runs stand: settle_us 7.35 (tt) and 5.5 us
    (fast), ref0 6.85 and 5.25 us; cm_err_mv 38.5 and 65.7 mV (startup_cm is 50 mV: fast misses it, a
    figure of the shaper's common-mode loop, open).
    With the fixed deck: slow settle_us 8.8, ref0 8.45 us, ref_i_ua 3.853, ovd_i_ua 0.877, cm_err_mv 22.7;
    slow_hot 11.25, 9.9 us, 6.480, 0.411, 38.2 mV (startup and startup_cm met at both).
    The rerun at fast with the fixed deck was killed (ngspice exit code -9, after ramp0 3.35 and ramp63
    4.8 us, the same as before); fast's ref_i_ua and ovd_i_ua and tt's are still to be printed.

13. **Y follower's phase margin 28 deg** (loop_fvf tt, schematic: pm_y0 28.4, pm_y63 31.8 deg, fu_y 1.0-1.15
    MHz) after the inputs became the quads' device (L = 16) and the Y shunt grew (W/L 40/0.5). Cause, from the
    loop's Bode plot (a copy of loop_fvf with one copy of trim_dac, code 0, tt, with signoff's start-up file,
    scratch): the gain from MSY's gate to Y rose from 9.5 dB at DC to 20.3 dB at 0.84 MHz with a 70 deg phase
    swing, a resonance of the X node (the X follower, closed, is inductive above its dominant pole at DX),
    the integrators' V1 common mode (gq is a diode in common mode; its sources are X and Y) and V1's CMFB
    (cm1). AC-grounding X gave pm_y0 69 deg, V1P/V1N 75 deg, cm1's CMG moved the peak to 0.21 MHz; the
    outputs' common mode, DO and YG changed nothing. The Y loop crossed 0 dB on that peak (the closed
    circuit's impedance at X, Y and V1 peaked 80-85 dBOhm at 1 MHz). CCY 140 x 140 um only moved the crossing
    below it. Fix: RCY, res_high_po_1p41 in series with CCY (a zero near the crossing; above it DY is
    resistive, which puts gm(MSY) gm(MIY) RCY across Y and damps the peak). 8.1 kOhm: pm_min 78.5 / 77.5 /
    88.2 / 83.2 deg at tt / fast / slow / slow_hot (loop_fvf, schematic, with the MSX of entry 14); with the
    split shunt of entry 15, 11.9 kOhm (L = 50): loop_fvf tt pm_x0 / x63 / y0 / y63 89.4 / 85.6 / 86.0 /
    91.2 deg (min 85.6), fast 88.6 / 89.5 / 75.5 / 87.2 (75.5), slow 102.3 / 88.8 / 99.9 / 94.6 (88.8),
    slow_hot 95.2 / 87.8 / 99.3 / 101.1 (87.8). CCY stays 100 x 100 um; RCY adds about 70 um2. The scratch
    copies also ran codes 31 and 32 (not in the bench): Y margin 82-119 deg at the four corners; at
    slow_hot, code 31, the gain after the first crossing returns to +0.2 dB at 0.63 MHz with the phase at
    -57 deg (a second crossing with 120 deg margin), gain margin 13.8 dB.
14. **X input at the edge of saturation at fast, code 63** (the real load, not dac_block's stand-in). Scratch
    copies of loop_fvf (VDS / VDSAT of MIX): with MSX W/L 2, fast code 0 0.205 / 0.169 V, code 63 0.103 /
    0.191 V, and the X loop's DC gain at fast, code 63, only 4.4 dB. Cause: at fast, code 63 the
    integrators' V1 common mode sits 155 mV below VCM (1.190 against 1.345 V; outputs 1.269 V), so the X
    devices with gates on V1 (gq, g2) carry less current and MSX's VGS falls 0.29 V from code 0 to 63 (an
    open item of the shaper's CMFB, not of trim_dac). Fix within trim_dac: MSX W/L 0.67 (W 1, L 1.5): MIX
    0.200 / 0.169 V at fast, code 63; the X loop's DC gain is least at slow, code 0 (11.7 dB, loop_fvf slow
    dc_x0_db; 35.7 dB with W/L 2) and at fast, code 63 (19.3 dB), so its worst case rose from 4.4 to 11.7
    dB. W/L 0.5 put PFX in triode at slow (DX 1.45 V at 1.62 V, X loop gain -1.5 dB); W/L 0.8 left MIX
    only 5 mV into saturation at fast, code 63.
15. **Y input in triode at fast, code 0** (MIY VDS 0.135 V, VDSAT 0.175 V, loop_fvf fast op_vds_in_y0_v).
    Cause: one shunt wide enough to stay saturated at code 63, slow_hot (VY 0.175 V) has, at code 0, fast
    (VY 0.52 V, least current) a VGS only 0.135 V above VY. Fix: the shunt split, MSY W/L 20 always on and
    MSY2 W/L 60 whose gate SWY (T5) switches to DY for codes 32-63 and PDY holds low below (gate switch:
    no DC current, no VDS lost). Scratch copies (VDS / VDSAT of MIY): fast code 0 0.246 / 0.167 V, code 32
    0.271 / 0.165 V, code 31 0.411 / 0.164 V; slow_hot codes 0 / 31 / 32 / 63 at least 0.39 V; the Y shunt
    at slow_hot, code 31 (MSY alone) VDS 0.296 / VDSAT 0.195 V, at code 63 0.175 / 0.137 V as before.
    loop_fvf op_vds_in_y0_v: 0.341 / 0.247 / 0.496 / 0.404 V at tt / fast / slow / slow_hot.
    dac_block with entries 13-15 (schematic, tt / fast / slow / slow_hot): Vov1 at code 63 (vov1_63_mv)
    134.8 / 148.1 / 128.0 / 123.7 mV (was 137.1 / 154 / 131.2 / 126), the Y shunt's VDS at code 63
    (vds_ysh63_mv) 270.2 / 228.7 / 235.1 / 176.4 mV (slow_hot was 176), settle_us 6.90 / 6.85 / 5.57 /
    9.10, ratio 1.017 at every tap.
    startup with entries 13-15 (schematic): tt settle_us 7.3 (ramp0 5.4, ramp63 6.0, latch0 7.2, latch63
    7.25, ref0 7.3), ref_i_ua 6.858, ovd_i_ua 0.670, cm_err_mv 38.4 (startup and startup_cm met); fast
    settle_us 5.3 (3.65 / 4.3 / 4.95 / 5.3, ref0 5.0), ref_i_ua 11.332, ovd_i_ua 0.597, cm_err_mv 70.4:
    startup_cm (at most 50 mV) still missed at fast (65.7 mV before these changes, entry 12): the shaper's
    common-mode loop, open (see entry 14: V1's common mode 155 mV below VCM at fast, code 63).
    chain tt with entries 13-15 (schematic): trim_code 32, zt_kohm 190.04 (function met), i_ua 240.31,
    vx_v 0.546, vy_v 0.380, vc_mv 165.8, vov1_gin / gfb / gq / g2 129.0 / 133.3 / 152.8 / 152.8 mV, the Y
    shunt's VDS 380 mV at VGS 0.707 V (code 32: T5 high, both parts of the shunt on).
    chain fast: trim_code 32, zt_kohm 167.82 (function met), i_ua 295.46, vx_v 0.695, vy_v 0.415, vc_mv
    280.0, vov1_gin / gfb / gq / g2 157.7 / 128.2 / 128.7 / 128.8 mV, the Y shunt's VDS 415 mV at VGS 0.687 V.
    thd at fast was not run in full: signoff starts it as eight runs at once (the nominal and seven mismatch
    samples, about 1 GB each), above the two-at-a-time rule; stopped after 5 minutes, no figure. Still to run.

16. **THD over mismatch missed at two of ten samples** (thd, tt, 10 fixed-seed samples, extracted
    core; lead's `signoff run` before this release's CI): samples 5 and 10 give -38.39 and -34.18 dB (at
    most -40), the other eight -49.5 to -66.1 dB; vc_ripple_pct 0.27-0.51 %. Both failing samples trimmed
    below code 32 (codes 28 and 29), where the narrow Y shunt (MSY, W/L 20) works alone since entry 15;
    the nominal run trims at 31 (-65.55 dB) and before the split and the new reference the samples gave
    -55.9 to -67.3 dB. Suspected then: the narrow shunt near its limit at the top of its codes with a
    sample's mismatch. **Closed; the suspect was wrong**: the cause was the TIA's output common mode (Blocks:
    tia, entry 7), not the Y shunt. After the fix, thd at tt over the same 10 samples (`signoff sim
    signoff/atalaia.toml thd --corner tt --samples 10`, extracted core, commit e876fb6): -48.93 dB worst
    (sample 10, code 29), -51.56 (sample 5, code 28), the others -55.0 to -66.5 dB: thd_mismatch met.

## Blocks: xy_follower

Runs are `signoff sim crossings/crossings.toml follower_block --corner C` (schematic, the quads as
62-finger stand-ins, 9.5 pF a node) unless said. Hand decks are copies of those runs' run.sp with
signoff's start-up file beside them, solved by `op` at codes 0, 31, 32 and 63.

1. **Y input out of saturation at ff, 1.98 V, 85 C, high R and C; the step into code 32 at 3.96 %**
   (range at ff_hot_highrc, trim_step at most 2 %). follower_block on the split as it was (MSY W/L 20, MSY2
   W/L 60): MIY's VDS - VDSAT -22.6 mV at code 0 and -5.5 mV at code 32, and the Y error (what the
   stand-in Y pair sees against Vov1 + Vc) steps 5.39 mV from code 31 to 32, against 1.07-1.66 mV at the
   lock corners. Cause: VY is highest there (VCM 1.35 V, Vc small at high R), and the shunt's gate, which
   is also MIY's drain, sits only about 0.15 V above VY. A narrower shunt (hand deck, MSY W/L 4-16 and MSY2
   16-60) kept MIY saturated at ff_hot_highrc but put PFY out of saturation at ff, 1.62 V, 85 C, codes
   31 and 63, and the step stayed 2.7-4.8 mV, because it follows DY's fall at the switch through MIY's
   output conductance (gds/gm about 1/130 to 1/160 at L = 16, at any VDS), not only through saturation.
   An nfet_01v8_lvt source follower as level shift between MIY's drain and the shunt gates gave 0.5-0.7 V
   of shift and left PFY in triode at slow. Fix: MIY's drain (DYI) and the shunt gates (DY) split by
   RLS (res_high_po_0p35, 400 kOhm) carrying a copy of MO's current (KS, supplied into DYI by PFS), CB
   (2 pF) across it; MSY W/L 80, MSY2 W/L 40, so DY falls about 25 mV at the switch. follower_block:
   Y error step 0.26-0.33 mV at tt, slow, fast, slow_hot and the three ff crossings; MIY at least 136 mV
   above VDSAT at every code (fast and ff_hot_highrc, code 0, are the least); the level shift 184-375 mV.
   loop_fvf (signoff/atalaia.toml) pm_min 86.1 / 79.2 / 88.1 / 87.6 deg at tt / slow / fast / slow_hot;
   the Y loop's crossing rose from about 1 MHz to 1.3-5.9 MHz with the wider shunt.
   loop_ref t_peak_db -3.86 / -4.21 / -3.61 / -3.66 dB; startup settle_us 10.05 / 15.7 / 6.05 / 15.15 us
   (7.65 / 9.2 / 5.75 / 12.35 before), cm_err_mv 34.7 / 23.8 / 38.0 / 45.3; chain tt zt_kohm 189.88,
   i_ua 244.03.
2. **Shunt VDS 37.5 mV at ff, 1.62 V, 85 C, code 63 (open until the string's cap lands).** The follower
   sets VY = VCM - VT - Vov1 - Vc, and the string gives Vc 534.5 mV there. With YG driven from VCM - 0.45 V
   through one tap switch (pfet_01v8_lvt W 0.55, L 0.35), hand deck at ff_lowv_hot: VY 104.9 mV (113.2 mV
   at 0.44 V), the shunts sink 270 uA, PFY 449 mV and MIY 679 mV above VDSAT. Vov1 is held at 0.13-0.15 V
   on purpose, so the follower has no other lever: the 0.1 V bar needs Vc at code 63 at most about 0.45 V
   at that crossing. Without the cap the 0 -> 63 settling there is 32.5 us (the shunt in deep triode).
3. **The followers' offset is set by PFX and PFY, not by the inputs.** From the kit's mismatch model
   (sw_mm_vth0: 5.456 mV um for nfet_01v8_lvt, 10.89 mV um for pfet_01v8_lvt): MIX and MIY, 240.8 um2
   each, 0.35 mV a device; PFX and PFY (4 fingers of 2/4 um, 32 um2) 1.9 mV in VT, 1.5 % in current at
   gm/I 7.9 /V, 1.3 mV in the input's VGS. Vc of one channel then varies about 1.9 mV at one sigma, two
   channels about 2.7 mV, against about 1 mV intended. Tried: every PMOS of the cell and the followers as
   one L = 16, W = 8 unit (PO, PR, PFX, PFY, PFS; W L 512 um2 for PFX and PFY, 0.32 mV): Vov1 and the
   margins unchanged (hand deck), loop_fvf pm_min 78.8-88.5 deg, but follower_block at slow left the
   constant-overdrive cell off (MO at 25 nA falling, SU held low: MK1's pull-up, gate at VCM, gives
   16 nA at ss, -40 C against MK2's leak once GO drifts to 0.45 V; DO carries about 11 pF of gates).
   Reverted; open: a start-up that does not rely on MK1 at ss, -40 C, then the L = 16 units.
4. **trim_high missed at slow_hot after entry 1: 124.12 kHz (at least 125; 125.3 before).** range
   (signoff/atalaia.toml, schematic, string unchanged): tt 53.46-177.7, slow 41.11-133.7, fast
   75.41-244.8, slow_hot 38.26-124.12 kHz; step_max 1.91-1.97 %, the step into code 32 1.36-1.50 %
   (1.39 % at ff_hot_highrc, where step_max is now 1.94 %). Cause: with MIY's drain 0.2-0.4 V higher, the
   Y pair's overdrive follows the tap difference more closely. follower_block, Y error at code 63 at
   slow_hot: 1.1 mV against 5.4 mV before (MIY's VDS then 0.4 V lower and its VGS higher through its
   output conductance), so Vc at the top code lost about 1.2 %, and trim_high's margin at slow_hot was
   0.26 %. Not mended in the follower with a deliberate offset: the string's top (being recentred with
   its cap) must give slow_hot about 0.8 % more Vc at code 63. The shortened step at code 32 (R_SWITCH
   1.0129) now covers only 0.07-0.21 % of the follower's, so it can be lengthened to about 1.0175, which
   also adds about 0.45 % above code 31.

## Blocks: trim_string

Hand runs are copies of a signoff run's deck with its start-up file, in a scratch folder; the rest are
`signoff sim` runs, all on the schematic.

1. **The reference stalled with large PMOS mirrors.** MP4 and MP5 in bias at 48/20 um (12 fingers of
   4 um, 960 um2 each, for 0.1 % of mismatch) held the reference near zero current: Vc at code 63 reached
   99 % of its final value after 256 us at slow (hand run of bias and the string mirrors; 21 us with the
   first release's 8/4 um). Cause: the start-up injector MS3 lifts NA and lets MS2 pull SU low before the
   large gate capacitance on NB has moved, so the loop grows only from its own leakage. 32/20 um took
   62 us, 16/20 um 29 us. Fix: 20/16 um (10 fingers of 2 um, 320 um2) with 32.5 kOhm of source
   degeneration, which buys the matching that area no longer can. startup (fast, which also waits for the
   limiter): 28.5 us, met (at most 100).
2. **Degeneration left MP6 at the edge of saturation.** With 41.7 kOhm in the PMOS sources and 55.5 kOhm
   in the NMOS ones, MP6's VDS - VDSAT was 0.04 V and MB's 0.08 V at ff, 1.62 V, 85 C (hand run); both drops
   grow with the reference current (5.5 uA at fast against 3.5 at tt). Fix: 32.5 kOhm (res_high_po_1p41,
   L = 140) everywhere: MP6 0.21 V, MB 0.25 V there.
3. **Operating point failed at ss with the limiter's first sink.** slow_hot hand run: "Transient op failed,
   timestep too small" with MLK nfet_01v8 0.42/20 um; 0.5/20 um runs. The narrowest bin of that length is
   avoided.
4. **The limiter did not act with a small sense device.** Sense W/L 1/4 and 2/4 against the 0.5/20 sink
   (about ISTR / 10, 0.24 uA) left Vc at code 63 at 0.518 V at ff, 1.62 V, 85 C: the sense never reached the
   sink's current. W/L 2 (8/4): 0.435 V there, 0.46 V at fast, slow_hot untouched.
5. **sigma(Vc) stays above 1 % at slow.** Hand runs of bias and trim_string, 20 fixed-seed samples:
   5.04 % at tt and 7.36 % at slow with the first release's mirrors; 0.92 % at tt and 1.28 % at slow with
   the new ones. Cause: the constant-gm pair MR1:MR2 itself (0.74 mV of VT mismatch) moves Vc by 1.01 %/mV
   at tt and 1.40 %/mV at slow (hand runs with a 1 mV source on MR2's gate), so 0.74 % and 1.03 % before
   any mirror; RS adds about 0.26 %. MR1 and MR2 are not part of this work: open.
6. **The step into code 32 at fast grew to 1.98 %.** range fast with r 1.0197 and the limiter acting:
   1.980 % at code 32 against 1.91 % elsewhere (the second Y shunt switches there, and the limiter lowers Vc
   at fast). Fix: r 1.0195, 1.972 % (range fast); R_SWITCH unchanged.
7. **trim_step_mismatch missed with r 1.0195.** `make range-mismatch` (VC0 0.1067, r 1.0195): the step
   into code 32 at fast reached 2.023 % in sample 2 (1.909-1.995 % in the other nine, 1.972 % without
   mismatch), and trim_high_mismatch held by 0.07 % (125.09 kHz, slow_hot sample 1, 3.0 % below the
   nominal 128.95). trim_low_mismatch 63.53-65.69 kHz, met. Cause: the step at code 32 carries the Y
   followers' shunt switch, whose share moves with their mismatch. Fix: r 1.0190 for step margin and VC0
   0.1122 for top-code margin at slow_hot; the limiter keeps fast's low end where it was.
   Rerun (range part of `make range-mismatch`, VC0 0.1122, r 1.0190): trim_low_mismatch 64.6-67.3 kHz,
   trim_high_mismatch 127.45 kHz worst (slow_hot sample 1), met; trim_step_mismatch still missed by
   0.006 %: 2.006 % at fast sample 2, code 32 (1.956 % without mismatch). Open: the step at code 32
   follows the followers' shunt switch (R_SWITCH and the second Y shunt belong to the follower).
8. **The Y shunt at 94.6 mV at ff, 1.62 V, 85 C once string and follower met.** follower_block at
   ff_lowv_hot on the merged tree: Vc at code 63 427 mV, VX 453 mV (the level-shifted follower holds VX
   30 mV lower than the first release's), VY 94.6 mV against the 100 mV the row follower_shunt_vds asks.
   Fix: the limiter's sense MLS from W/L 2 to 2.75 (two fingers), which moves the knee down: Vc at code 63
   396 mV, VY 123.5 mV there and 119.0 mV with high R and C; 29.5 % of ISTR diverted at ff_lowv_hot against
   MLC's cap of about a third. W/L 3.5 gave 384 mV and 134 mV but diverted 31.6 %. slow_hot stays at
   385.7 mV (limiter off). The same merge let R_SWITCH go from 1.0129 to 1.0170, since the level-shifted
   shunt gates move VY's error by only 0.07-0.21 % at code 32.
9. **The global limiter moved fast's cutoff between 27 C and 85 C.** The first full run with the limiter
   of entries 4-8 (make test on edf1e7b, extracted core) read noise 602.8 pA at fast against 481.2 in the
   first release: the trim at 27 C chose code 10, and at 85 C the limiter took 29 % of ISTR, which scaled
   every code's Vc down, so the cutoff at that code fell well below 100 kHz and the input-referred noise,
   read through |Zt H(f)| up to 100 kHz, rose. A limiter on the string current scales every code, so the
   temperature compensation of the string (n+ diffusion against bias's res_high_po) is lost wherever it
   acts. Fix: the limiter acts on the selected tap instead. MLS (source VCM, gate YG) senses Vc, and above
   the knee MLD feeds YG from VCM through RLD; the current flows through the tap switch and the string
   below the tap into MB, and VCM's balance holds because the string above the tap gives up what MLD
   takes. Codes below the knee see no current (slow_hot 9e-11 % of ISTR at code 55, string_block), so
   only the top codes at the fast corners flatten (ff_lowv_hot: codes 55-63 all at 398 mV).
   On the way: with CL to VSS, LC charged through MLU for about 300 us after the supply ramp and MLD pulled
   Vc down meanwhile (slow_hot, code 55: -1.6 %); CL now goes to VDD. Undegenerated, MLD made the loop
   oscillate once the follower loaded YG (follower_block, ff_lowv_hot, code 63: Vc swinging between 0.13
   and 0.48 V); RLD (about 200 kOhm) and CL of 10 pF give pm_lim 87.1 deg at ff_lowv_hot and 85.9 deg at
   fast (string_block), crossover 8 kHz.

10. **trim_step missed at -40 C and high supply.** The range bench on commit 915d969 at ss (high R and C) and
   tt, 1.98 V, -40 C, reading the cutoff against the 1 kHz level: 2.005 % and 2.003 % into code 1; at 1.90 V
   2.006 % and 2.005 %, at 1.80 V 2.001 % at both (signoff sim, crossings configuration, extracted core).
   Cause: the string steps Vc by 1.92-1.93 % a code there, and at -40 C the cutoff rises about 4 % faster
   than Vc where Vc is smallest (55-63 mV). The excess fades slowly, so the steps stay above 1.98 % up to
   code 13. The project's runs missed it for two reasons. No crossing was a slow or typical process at high
   supply and -40 C, and the range bench read the cutoff against the 10 kHz level, which puts the lowest
   codes' steps about 0.012 % lower (1.991 % against 2.003 % at tt, 1.98 V). Fix: the steps into codes
   1-13 are shortened (LOW_RATIOS in tools/size_string.py, 1.01915 to 1.01939 against r 1.0194), each to
   1.98 % over the worst of those four runs. The range bench reads against 1 kHz, and ss and tt at 1.98 V,
   -40 C join crossings/crossings.toml (the trim and drift benches still read their AC cutoff against the
   10 kHz level, not changed here). Range after the fix: largest step 1.980 / 1.978 % at ss / tt, 1.98 V,
   1.981 / 1.980 / 1.972 % at ss / tt / ff, 1.90 V. Vc at the top codes falls 0.17 %, so trim_high at
   slow_hot reads 128.59 kHz (128.75 before, against the 10 kHz level), and code 0 is unchanged.
   On the way: at ss, -40 C, 1.71-1.90 V and tt, -40 C, 1.71 V one code in about a third of the runs fell to ngspice's
   transient operating point (gmin and source stepping failed) and read 32-126 kHz against 43-111 kHz for
   its neighbours. That fallback is a 10 us transient, far shorter than the limiter and the bias take to
   settle, and an optran of 200 us with a 10 us supply ramp read no better (code 0 at 111.7 kHz at ss, 1.80
   V). A 1e14 Ohm rshunt moves no cutoff by more than 1e-5 and lets most such codes converge. The bench now
   reads every code whose cutoff bends the curve by more than 0.04 % twice more with other shunts and keeps
   the median. In the runs above this mended three codes (ss, 1.98 V, code 38: 59.18 kHz read first, 92.53
   kHz twice).

## Layout: shaper_core drawn (layout/shaper_core.tcl)

1. **Drawn cutoff 6.3 % off the schematic's** (shaper_core_block, tt, extracted core against the schematic
   with its wire estimates, first extraction). Cause: the kit's MIM generator contacts the top plate over
   its whole area (ccov 100), and Magic counts that metal4 over the metal3 bottom plate as wiring
   (84 aF/um2) on the integrator nodes. Fix: top contact on a 5 % strip down the unit's middle: 2.4 % at tt
   (a 20 % strip gave 3.0 %).
2. **fc_wiring 2.14 % at fast, over its 2 % (one trim step).** Cause: the metal3 buses beside each row at
   1 um pitch coupled the integrator nodes to X, Y and each other, and the cap arrays' metal3 and metal4
   lines ran close in the row gaps. Fix: bus pitch 2 um (1.96 %), the floating units' bottom plates reached
   through their own contact strips on the neg metal4 line (no metal3 neg lines), row-gap lines spaced
   out: 1.77 % at fast, 1.48 % at tt (signoff run signoff/shaper_core.toml, four corners).
3. **The channel's chain bench failed on the extracted core** (chain, tt: "no such vector vq_gin"). Cause:
   signoff's extraction is flat and renumbers devices, so the bench's device probes
   (@m.xdut.xsh.xgin.xm1..., Vov1) and the noise bench's per-instance split find nothing. Fix: the
   channel benches simulate layout/annotate.py's netlist (the `extracted` key): the schematic's hierarchy
   and device names with every capacitor of Magic's extraction added; netgen matches it to the schematic,
   and the row fc_annotated holds its cutoff to the flat extraction's (shaper_core_block).
4. **Capacitor grid 2 x 37 for 74 units** (layout script run on the noise-weighted topology's draft, C1 of
   2 + 2 x 36 units: a 2-column strip about 1.4 mm tall). Cause: the grid was chosen by fewest spare cells
   first, and 74 = 2 x 37 has none. Fix: least spare cells plus the columns' distance from twice the rows:
   6 x 13 with 4 spare cells; the current sizes keep 4 x 8 and 4 x 9.
5. **An odd number of floating units did not fit** (same draft, C2 of 3 + 2 x 10 units: "3 + 2 x 10 units
   do not fit"). Cause: the array places point-mirrored pairs, so an odd unit had a cell only in a grid
   with a middle cell. Fix: the odd unit takes the spare cell nearest the centre (the one unit that is not
   point-symmetric).
6. **loop_cm_shaper's loop-broken copies of the extracted core: build errors.** First, the flat
   extraction's copy moved 43 "load fingers" against 2 nl = 42 (the count took in the probe's own line),
   and the probe subcircuit, a Makefile variable expanded before the target's N, was named for no CMFB
   (ngspice: unknown subckt). Fix: the copies are now made from the annotated netlist by
   tools/break_loop.py, as the schematic's were, and the build checks that exactly one CMFB instance moved.
7. **signoff/shaper_core.toml's block rows could not run after `make all`** (signoff run
   signoff/shaper_core.toml after the merge of main's nf 6/6/8/6: spec ERROR, "there is no file
   build/layout/shaper_core_sch.spice"). Cause: `make all` built the annotated extraction but not the rest
   of `make layout`, whose schematic copy the block bench reads. Fix: `all` depends on `layout` too (a clean
   clone's `make all` takes 15 s); `make test` runs signoff/shaper_core.toml before the channel's sign-off.
8. **The layout script's LVS failed after main's new quad sizes** (make all: "xgin/XM1 is nfet_01v8_lvt
   W=12.9 in the schematic and W=10.75 in the layout"). Cause: the script's quad table still held nf 5/5/7/5,
   and the planted fault's patch its old lines. Fix: table nf 6/6/8/6, patch rebased on it (still caught).
9. **The noise bench's per-instance split failed on the extracted core** (noise, tt, after main's merge of
   the split: 'RHS "ng + inoise_total.m.xdut.xsh.xg2_xm1_msky130_fd_pr__nfet_01v8_lvt^2" invalid').
   Cause: signoff rewrites a word that starts with a drawn cell's instance (xsh.xg2.xm1...) to the flat
   extraction's name (xsh.xg2_xm1...), and the core the benches simulate keeps the schematic's hierarchy.
   Fix: the shaper's devices are listed below the instance (xg2.xm1...) with the prefix
   inoise_total.m.xdut.xsh apart: in_pa 373.9 pA, split_sum_pct 99.97 (extracted), 378.9 pA and 99.998
   (`--schematic`).

10. **LVS failed when RZ1 and a second zero, RZ2, were first drawn** (make all, signoff extract: "27 nets
   in the layout, 26 in the schematic; unmatched ... cap_mim_m3_1 bottom plate ... res_high_po end"). Cause:
   the script put inner nets' trunks left and right in turn, so M2 got a trunk on the right while the
   capacitor arrays bring their gnd net out on their left edge: C2's bottom plates and RZ2 stayed apart.
   Fix: every inner net's trunk on the left (layout/shaper_core.tcl); LVS then matched. RZ2 was later
   dropped (it took 4 deg from pm1). RZ1 is drawn 1.41 um wide: the resistor block's ring tap at x = -1.27
   um lands on the 1.41 um finger's guard ring (-1.355..-1.185 um in the generator's cell), not on the
   0.69 um one's (-0.995..-0.825 um), read from the generated cells, not run as a case.

## The model (python/atalaia_ppg/model.py, benches/model.py)

1. **The square law with theta missed the quad's transconductance by 17-33 %** (benches/model.py's fit on
   the gm_cell sweeps at tt, first form: I = beta Vov^2 / (1 + theta Vov) (1 + lambda VDS), VT with gamma;
   compared with the quad's own AC transconductance at the trimmed code, 34.39 uS). The fit gave a
   negative theta and a G of 40.1-45.9 uS, depending on the overdrive window. Cause: the X pair works at
   Vov1 about 0.13-0.15 V, in the transition out of moderate inversion (the slope of sqrt(I) is still
   8 % below its strong-inversion value there), and G = gm(Y pair) - gm(X pair) magnifies an error of
   either gm by (Vov1 + Vc)/Vc, about 2. Fix: the overdrive of the square law is the moderate-inversion
   interpolation 2 n UT ln(1 + exp(Vov / 2 n UT)) (n fitted, UT at the corner's temperature), and the fit
   window is the quads' working range at the operating point (X pair's overdrive - 0.15 V to the Y
   pair's + 0.15 V). G then within -0.10 % at tt (fit rms 0.72 %), but -2.69 % at slow_hot with a fixed
   0.45 V window top (the Y pair works at 0.41 V there): model_cutoff -4.29 % at slow_hot, missed, on
   the first four-corner run (build/model, commit d91ed9f). With the window at the working range: G within
   -0.10..+0.39 % at tt and slow_hot.
2. **A constant lambda overstated the quads' output conductance by 50 %** (same runs: lambda 0.066 from the
   drains moved +-0.25 V gave 0.86 uS at the OUTP pin of the nf 6 quad against 0.574 uS from the AC
   probe; int1's gain a1 is only about 7, so its loss sets Q: model Q 0.729 and fc -0.96 % at tt, -0.46 to
   -4.29 % over the corners). Cause: the kit's long devices have gds/I falling with the overdrive (0.25 /V
   at the X pair's lowest overdrive to 0.034 /V at the Y pair's highest, from the sweeps at three drain
   voltages), and the joint fit of a constant lambda with ten other parameters moved with the drain step
   (0.025-0.065 /V). Fix: lambda is taken from the drains alone, per gate and source point, and fitted as
   lambda(Vov) = lam lam_v / (Vov + lam_v) (1 / lambda a line in the overdrive), then held while the rest
   is fitted; drains moved +-0.1 V (the outputs swing +-75 mV a side). The OUTP pin's conductance then
   0.599 uS against 0.574 uS (AC); fc_err_pct +0.40 % (tt) and -0.56 % (slow_hot).
3. **Every pair held at VCM: the model met model_cutoff partly by chance** (model bench at the four corners,
   make model-records on 513b91b: +0.40 / -0.20 / +2.17 / -0.56 %; fast alone 2.6 points from the rest).
   Cause: the quads' gates and drains on node 1 and at the outputs sit at their CMFBs' common mode, up to
   33 mV above VCM (channel operating point at tt: V1 1.2427 V against VCM 1.2209 V), and a quad's G falls
   with its common mode (gm_cell at fast, gates and drains 33 mV up: -2.6 % on the transistors, -3.8 %
   in the model). First fix, each pair at the level of its cmfb_shaper run with ideal sinks of the quads'
   resting current at VCM (1.2470 V for int1, 1.2401 V for int2 at tt; commit 6bc57e7): the shaper's -90
   degree frequency within -0.75..+0.86 % of the channel's, but its DC gain 0.9-2.6 % high and Q 1.4-1.7 %
   low, fc_err_pct -1.47 / -0.55 / -2.09 / -1.39 %, and THD -57.4 dB at tt. Not node 1's admittance: a
   hand deck of node 1 with its real gin, gfb, gq and int1's load (tt and fast, parameter files of
   6bc57e7) read 49.59 / 44.92 uS and 2.951 / 2.885 pF of devices, against the model's 49.18 / 44.13 uS
   and 2.973 / 2.912 pF. The same deck for node 2 with the real g2 sat at 1.2129 V, not 1.2401: each
   CMFB's level moves with the current of its quads at their own gate level, so ideal sinks at VCM's
   current put OUT 20 mV too high, gin and gfb at common modes 23 mV apart, and gin / gfb 2 % high. Fix:
   V1's and OUT's common modes from shaper_core's operating point (inputs at the tia's output common
   mode; 1.2406 and 1.2197 V at tt). Then the DC gain within 0.6 %, the -90 degree frequency 0.8-1.3 %
   high and Q 0.7-1.2 % low, and fc_err_pct +0.25 / +0.35 / +0.22 / -0.32 % (make model-records on
   5c3e9f5); THD -60.6 dB at tt against the thd bench's -65.4 (open, entry 4).
4. **The fitted law overstates one quad's third harmonic by 8-17 dB** (model bench on b36312f, tt and
   fast: one gm_cell's differential current for 150 mV differential peak, outputs held,
   from its own DC transfer: HD3 -63.5 / -72.8 dB on the transistors, -55.4 / -56.2 dB from the fitted
   devices). The fit matches the four devices' currents to 0.24 % rms and the quad's transfer to 0.11 %
   of its peak, but a quad's HD3 is what is left after the square terms cancel, about 0.07 % of the
   fundamental: a hand scan of the slope factor n with the rest refitted (tt) moved it from -54.2 dB (n
   0.6) through a null (-91.8 dB at n 1.0) to -46.5 dB (n 1.5), while the fit's own optimum, n 1.196,
   gives -55.2 dB. Cause: the moderate-inversion interpolation and theta carry the quad's odd order, and
   the currents do not pin their third derivative. Not mended: the model's THD (-60.6 dB at tt against the
   thd bench's -65.4) is pessimistic by about that margin; the THD rows stand on the transistors' thd
   bench. The bench prints quad_hd3_db and quad_hd3_tr_db so that the gap stays in view.

## Open at the channel level

- **Y follower's phase margin 24-43 deg at code 0 on the extracted core: closed by trim_dac's fix (entry
  13 above).** Row pm_fvf (at least 60); loop_fvf pm_y0_deg, extracted core / schematic core
  (`--schematic`): tt 28.5 / 28.4, fast 36.7 / 35.8, slow_hot 41.9 / 43.4 before that fix. The drawn wiring
  was not the cause (at most 1.5 deg between the two cores). With the Y follower damped by RCY and the
  split Y shunt, on the extracted core: pm_min 85.3 (tt), 75.4 (fast, Y at code 0), 87.5 deg (slow_hot).
- **Cutoff drift after a 27 C trim (DR3, design review R1 and R3): closed at tt.** All figures from the
  drift bench at tt, schematic (after the trim / at fixed code 32, at -40 C / 85 C).
  1. First cut: a constant-gm reference at 0.9 uA, W/L 0.2, in moderate inversion, where its current goes
     partly as UT/R, not as 1/(beta R^2): -15 % at 85 C, +24 % at -40 C (code 45).
  2. The reference rebuilt as a strong-inversion constant-gm cell of the quads' own device (nfet_01v8_lvt,
     L = 16, 2.15 um fingers, K = 4, RS res_high_po_1p41; MR1 Vov 0.48-0.88 V over -40..85 C at tt) and
     the followers on a constant-overdrive bias: +5.56 / -5.56 %, fixed code +5.51 / -5.63 %. Cause of what
     was left, from an operating-point decomposition at code 32 (a copy of the drift deck with the
     sign-off's start-up file, scratch): Vc rose 0.160 -> 0.217 -> 0.268 V over -40, 27, 85 C, the
     quads' beta fell about as much, and fc ~ beta_quads Vc ~ (beta_quads / beta_ref) Rstr / RS^2.
     With the string and RS of one material this is (beta_quads / beta_ref) / R: the res_high_po body's
     TC1 (+0.51e-3/K, kit model) gives -6.4 % over the 125 K, and beta_quads / beta_ref fell about
     0.4e-3/K more (-4.7 %): the reference at Vov 0.5-0.9 V, the quads at 0.1-0.3 V, so mobility
     degradation and its temperature law differ. The followers' VT and body effect cancel (matched
     devices at matched current: VX - VY and the tap difference differ by the body effect only, which
     the quads cancel), and the string's ratio is one material, so neither moved fc.
  3. Fix: the string in n+ diffusion (res_generic_nd, W = 1 um, TC1 +1.42e-3/K), RS left in res_high_po.
     Rstr / RS^2 now rises 1.42e-3 - 2 x 0.51e-3 = 0.40e-3/K, which offsets beta_quads / beta_ref:
     -1.38 / -0.78 %, fixed code -1.43 / -0.85 % (both ends low: the tc2 terms). The string's ratio and
     the tt range are unchanged (range tt: 60.96 .. 171.36 kHz, step 1.669 %).
  Choice: the strong-inversion constant-gm reference of the quads' device, not the plan's other way, a
  master loop that forces a replica quad's G to 1/R of a resistor through Vc (plan, Budgets, cutoff and
  trim). The reference needs no amplifier (whose noise and offset would sit on Vc), no third loop to
  stabilise and start beside the two followers, and no way to scale a servoed Vc by the trim code; with
  the diffusion string its drift is +-1.5 % at tt. Its cost is what the master loop would remove: the
  devices' part of the spread over process (beta_quads / beta_ref and Vov1 from ss to ff, about 1.19x,
  next entry); R and C (1/(R C)) are left to the trim either way.
- **Open: fc per code spreads up to 2.17x over the four corners, above the 1.85x the trim range can
  close** (range bench at tt, slow, fast, slow_hot, schematic, n+ diffusion string; `python3
  tools/fc_spread.py` over the four logs: fc_spread_max = 2.169 at code 0, 1.947 at code 63). Code 0:
  60.96 / 42.64 / 92.50 / 42.74 kHz (tt / slow / fast / slow_hot); code 63: 171.36 / 120.68 / 234.16 /
  120.26 kHz. trim_low misses at fast (92.50 kHz, at most 80), trim_high at slow (120.68) and slow_hot
  (120.26, at least 125); trim_step is met at all four (1.58-1.68 %). Cause: fc ~ Rstr / (RS^2 C) goes
  as 1/(R C) over process, and the corners pair R with C (slow: res high, cap high; fast: low, low):
  the MIM's +-11.5 % alone is 1.25x, res_high_po's +-14 % is 1.34x, and the diffusion string (rdn +-10 %)
  against RS in poly (+-14 %) makes that 1.46x; the devices (beta_quads / beta_ref and Vov1 from ss to
  ff) add about 1.19x.
  The res_high_po string it replaced (run with the same netlist otherwise) missed too: slow 48.75 ..
  137.68 kHz (step 1.860 %), fast 84.80 .. 208.17, slow_hot 43.58 .. 122.26 kHz: trim_low missed at
  fast, trim_high at slow_hot, spread 1.95x (fast against slow_hot, code 0). Its -0.9e-3/K drift lifted
  cold slow and lowered hot fast, which slow_hot (ss, 85 C) does not get. The diffusion string also holds
  the ratio over temperature (the poly segments' heads, which the kit models with no TC, lifted the step
  to 1.86 % at -40 C; 1.68 % now). Next: Vov1 flat in the followers' bias (dac_block, code 63: 137 /
  131 / 154 / 126 mV at tt / slow / fast / slow_hot; at fast MIX sits at its VDSAT, see trim_dac's MSX
  note), then, if the devices' 1.19x stays, a wider ratio (r = 1.0196 needs a 1.93 % step) or the master
  loop.
  Three recorded attempts at the spread (range at the four corners, lead's runs, `python3
  tools/fc_spread.py`; attempts 1 and 2 with the schematic core, attempt 3 and its fix with the drawn core
  extracted):
  1. The reference at a lower overdrive, closer to the quads' (MR1 2 fingers, MR2 8, ISTR = I/2; MR1 Vov
     0.21 / 0.33 / 0.49 V at slow / tt / fast, bias_block), so that mobility degradation tracks: fast
     code 0 92.59 kHz, slow_hot code 63 123.53 kHz, spread 2.11x (2.17 before); drift tt at code 32
     +4.55 / -3.74 % (the diffusion string now corrects a smaller beta term: within the +-5 % target).
  2. A wider string, Vc0 94.5 mV and 1.97 % a code (span 3.42x): tt 54.55 .. 180.12 kHz, slow 41.13 ..
     136.62, slow_hot 37.93 .. 125.30, step at most 1.94 %; but fast code 0 84.34 kHz: fc at fast's lowest
     codes followed Vc with an exponent of 0.55 only, though the shaper alone is linear there
     (shaper_block at fast, a copy at Vc 0.08 / 0.16 / 0.32 V: 44.0 / 89.4 / 180.2 kHz). Cause: the Y
     follower's input in triode at fast, code 0 (trim_dac entry 15), fixed by the split Y shunt.
  3. With the split Y shunt: fast code 0 76.16 kHz (met), but the step into code 32, where the second
     shunt comes in, was 2.49 % at fast and 2.41 % at slow_hot (neighbours 1.92 / 1.88 %), and slow_hot's
     top 124.20 kHz. Fix: Vc0 100 mV and that one step 0.68 % shorter (tools/size_string.py, R_SWITCH):
     trim_low / trim_high / trim_step met at the four corners (tt 55.56 .. 180.28 kHz, 1.90 %; slow 44.73 ..
     137.90, 1.94 %; fast 77.45 .. 248.47, 1.92 %; slow_hot 39.37 .. 125.53, 1.88 %).
  The spread itself stays 2.008 at its worst (code 49), above the plan's 1.6: the R and C corners alone
  are 1.46 x 1.25 = 1.8x with a string and reference of different materials; one material (1.34 x 1.25 =
  1.68x) gives the +-5.5 % drift above, and the master loop would leave the same 1/(R C) (about 1.68x).
  No resistor pair of the kit tried here makes both Rstr / RS^2's process spread and its temperature
  coefficient vanish: res_high_po moves about +-14 % with TC1 0.51e-3/K, the n+ diffusion +-7 % (rdn)
  with 1.42e-3/K. The rows hold by the string's span; the plan figure stays open (signoff/pending,
  plan_fc_spread). The margins are thin: trim_high 125.53 kHz at slow_hot, trim_low 77.45 kHz at fast,
  the largest step 1.94 %.
- **Crossings (`make crossings`, outside CI; README, Crossings).** The range at ff, 1.98 V, -40 C, low R
  and C gives 83.55 kHz at code 0 (trim_low: at most 80), and at ff, 1.98 V, 85 C, high R and C the step
  into code 32 is 3.98 % (trim_step: at most 2): the narrow Y shunt alone leaves there a larger VY error
  than at the lock's corners, which the one shortened step does not cover. dac_block at ff, 1.62 V, 85 C,
  low R and C: the Y shunt's VDS at code 63 is 34 mV (Vc about 0.53 V there). Not mended in this release:
  listed in signoff/pending (crossing_*).
- **Flipped followers near instability with the real quads as their load** (loop_fvf, tt, after its
  quads' stand-in, one device per node with 8 pF, was replaced by each copy's own shaper_core biased from
  its own bias block): pm_y0 35 deg at tt (66 deg with the stand-in). Cause: the stand-in had the quads'
  current and source capacitance but not the integrator nodes behind their drains, whose loads and CM loops
  respond within the followers' band; the X and Y loops also interact (CCY 80 x 80 um lifted Y to 88 deg
  but left X at code 0 with 43 deg at fast). Fix: CCX 60 x 60 um (about 7 pF), CCY 100 x 100 um (about
  20 pF): phase margin 83 deg or more at codes 0 and 63 at every corner (loop_fvf).

## Noise

The noise row's attempts have their own records: notes/noise/attempt-1.md to attempt-3.md, and the
bound's arithmetic in notes/noise/bound.md.
