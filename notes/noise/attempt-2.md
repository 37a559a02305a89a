# Noise attempt 2: the noise-weighted biquad

## What changed

- The damping quad gq moved from node 1 to the output node (C2 dV2/dt = g2 v1 - gq v2). The output node's
  noise then refers to the input as w C1/(g2 gin) and is shaped away below fc.
- The quads keep attempt 1's 26 fingers, split gin = gfb nf 7, g2 = gq nf 6 (k = q = 0.86, near the
  optimum sqrt(2/3) at equal current).
- C1 is 9 floating + 28 cells a side and C2 4 floating + 11 a side (C1 about sqrt(2) g/w0, C2/C1 about
  0.44); cm1 nl 15, cm2 nl 13. fc per code stays as in attempt 1 (shaper_block at tt: 126.6 kHz against
  126.5).
- RZ1, about 2 kOhm from C1's joined bottom plates to VSS. With C1P/C1N straight to VSS, CM loop 1 had
  pm1 37.6 deg (17 cells) and 51.0 deg (32 cells) at tt: with gq gone from node 1, int1's CM loop carries the
  positive cross-integrator CM path and has no local CM conductance left. RZ1 is a CM-only zero (the
  differential currents cancel in it): pm1 80.3 deg at tt, 67.2 deg at fast.

## Figures

Every figure below is a schematic run of `signoff sim signoff/atalaia.toml BENCH --corner C` on commit
660ebd3 (RZ1's note added in d7c6048): noise at 85 C with its split, idd at tt.

| corner | in_pa | code | in_tia_pa |
|---|---|---|---|
| tt | 279.6 | 31 | 105.9 |
| slow | 227.7 | 48 | 99.7 |
| fast | 360.1 | 11 | 114.4 |
| slow_hot | 227.7 | 48 | 99.7 |

| split, pA | g2 | gq | gin | gfb | int1 loads | int2 loads | OTA | Rf | cmfb rest | rest | sum % |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 100.9 | 98.3 | 108.9 | 114.4 | 110.8 | 98.7 | 38.3 | 99.5 | 0.12 | 1.5 | 99.997 |
| slow, slow_hot | 79.5 | 76.9 | 84.6 | 89.9 | 89.0 | 79.9 | 35.7 | 93.9 | 0.08 | 1.0 | 99.998 |
| fast | 133.2 | 130.8 | 146.7 | 152.1 | 144.1 | 127.0 | 42.2 | 107.1 | 0.20 | 2.7 | 99.994 |

- idd at tt: 240.8 uA (idd bench, code 31).
- shaper_block: fc 126.6 kHz, Q 0.708, a_int 15.2, a_int1 14.3, DC gain -0.67 dB at tt; fc 107.8 kHz,
  Q 0.704 at fast. loop_cm_shaper pm1 / pm2: 80.3 / 76.3 deg at tt, 67.2 / 68.3 deg at fast.
- chain (code 32): zt 186.5 kOhm at tt, 165.2 at fast. ac: zt 186.8 kOhm at tt (code 31), 165.8 at fast
  (code 15); shaper gain 0.937 / 0.933. thd: -54.0 dB at tt (mismatch worst -47.4), -51.6 dB at fast
  (mismatch worst -45.3).

## Why it fell short

The shaper's power at fast fell from 482.6 to 341.4 pA (2.0x; the hand figure at equal current was 1.9x).
g2 and gq, the output node's quads, fell most (268 to 133 pA and 192 to 131 pA). The quads' current stayed
at attempt 1's, and fast still needs about 1.9x less power in the shaper. The DC gain lost 2.5 %, because
the finite gain of int1 now sets it (a loss of about gq/(g2 a1)), which leaves fast's gain 3.6 % above its
160 kOhm floor.
