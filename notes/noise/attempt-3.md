# Noise attempt 3: every spare microampere into the quads, quieter loads

## What changed

- Quads gin = gfb nf 8, g2 = gq nf 6 (28 fingers, k = q = 0.75), the most that idd at fast then allowed
  (273.3 uA; 8/8/7/7 gave 283.6 uA and 9/9/7/7 292.7 uA).
- Capacitors to match, so fc per code stays: C1 8 floating + 37 cells a side to M1, RZ1 L 10 um (about
  2.3 kOhm), C2 3 floating + 12 cells a side (shaper_block at tt: 126.4 kHz, Q 0.697); cm1 nl 17, cm2 nl 13.
- cmfb_shaper's loads and their diode MPD 4/5 um instead of 4/4 (Vov about 0.33 V instead of 0.3 V). Tried
  at fast with 9/9/7/7 quads: 4/4 um 328.3 pA; 4/6 um 318.9 pA but pm1 51.1 deg at tt (CMG's pole falls
  with the gate area); 2.5/4 um 316.9 pA but a_int1 11.3 (DC gain -0.84 dB, near triode at 1.62 V); 3/4 um
  323.7 pA, a_int1 12.2; 4/5 um 322.8 pA, a_int1 14.8, kept. With 4/5 um loads CM loop 1 fell to 47.9 deg
  at fast (CMG's pole lower). RZ1 from 6.7 to 10 um (zero near 0.5 MHz) and more grounded, less floating C
  on both nodes brought it to 58.1 deg.

## Figures

Every figure below is a schematic run of `signoff sim signoff/atalaia.toml BENCH --corner C` on commit
0f020a3: noise at 85 C with its split, idd at each corner's trimmed code.

| corner | in_pa | code | in_tia_pa |
|---|---|---|---|
| tt | 266.4 | 31 | 105.9 |
| slow | 217.5 | 48 | 99.7 |
| fast | 338.3 | 12 | 114.4 |
| slow_hot | 217.5 | 48 | 99.7 |

| split, pA | g2 | gq | gin | gfb | int1 loads | int2 loads | OTA | Rf | cmfb rest | rest | sum % |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 100.7 | 98.5 | 101.8 | 107.0 | 96.3 | 93.2 | 38.3 | 99.5 | 0.11 | 1.5 | 99.997 |
| slow, slow_hot | 79.4 | 77.1 | 79.1 | 84.1 | 77.3 | 75.3 | 35.7 | 93.8 | 0.08 | 1.0 | 99.998 |
| fast | 130.2 | 128.4 | 136.0 | 141.0 | 124.5 | 117.7 | 42.2 | 107.1 | 0.18 | 2.7 | 99.993 |

- idd: 249.7 uA at tt (code 31), 234.7 at slow (45), 273.3 at fast (14).
- shaper_block: fc 126.4 kHz, Q 0.697, a_int 15.8, a_int1 14.7, DC gain -0.64 dB at tt; fc 107.7 kHz,
  Q 0.693, a_int1 14.8 at fast. loop_cm_shaper pm1 / pm2: 73.6 / 68.4 deg at tt, 95.3 / 80.9 at slow,
  63.7 / 60.9 at fast, 79.4 / 71.6 at slow_hot.
- chain (code 32): zt 186.9 kOhm at tt, 165.3 at fast. ac: zt 187.3 kOhm at tt (code 31), 166.1 at fast
  (code 15); shaper gain 0.939 / 0.934; q 0.684 / 0.688. thd: -53.5 dB at tt (mismatch worst -47.3),
  -50.8 dB at fast (mismatch worst -44.9).

## Why it fell short

At the time the current was held at 280 uA at every corner, and fast bound it: 273.3 uA at fast left only
6.7 uA for the quads there. Fast's shaper share is 318.3 pA and 250 pA in all needs it at 222 pA, 2.05x
less power (notes/noise/bound.md).

## Why the release does not carry it

The first release's trim DAC followers could not carry attempt 3's quad current at ff, 85 C. With attempt
3's core and the wider string (Vc0 98 mV, 1.97 % a code; a scratch merge, schematic, range bench) fast read
82.1 .. 213.7 kHz, but the top codes collapsed (code 59: 213.7 kHz, code 60: 146.3 kHz, a 12.7 % step). The
operating point at codes 57-60 had VY 21 mV and VX 455 mV, Vc near 0.55 V. slow_hot read 35.4 .. 123.4 kHz
with steps up to 2.04 %. trim_high (slow_hot), trim_step (fast, slow_hot) and trim_low (fast) missed, while
attempt 1's core with the same string missed only trim_low at fast (84.3 kHz). A trim row binds and the noise
row was out of reach either way, so the release keeps attempt 1's shaper_core.sch and cmfb_shaper.sch.
