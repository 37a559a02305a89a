# Noise attempt 1: flat Vov1, trimmed Vc near 0.18 V

The specification's noise row asks for at most 250 pA rms at the input (1-100 kHz, 10 pF, 85 C) at every
corner, each corner at the code trimmed at 27 C. Each attempt adds one lever of design review R4 in its
order. This one is the shaper that the release carries.

## What changed

- The followers' constant-overdrive bias holds Vov1 at about 0.13 V at every corner (before, the follower
  current came from the 1/(beta R) reference and Vov1 ran from 93 to 240 mV).
- The quads went from nf 5/5/7/5 to 6/6/8/6 (gin/gfb/gq/g2), so that 100 kHz at tt trims near Vc 0.18 V,
  close to the G/I optimum at about sqrt(2) Vov1.
- Biquad, capacitors and loads stay as in the first cut: the damping quad gq on node 1, C1 about 56 pF and
  C2 about 51 pF a side.

## Figures

Every figure below is a schematic run of `signoff sim signoff/atalaia.toml BENCH --corner C` on commit
7f09118 (the merged tree of f38c888): noise at 85 C, with its split as the noise bench prints it (in_*_pa,
referred to the input like in_pa, pA rms), idd at tt.

| corner | in_pa | code | in_tia_pa |
|---|---|---|---|
| tt | 386.4 | 30 | 105.9 |
| slow | 315.3 | 46 | 99.7 |
| fast | 496.1 | 11 | 114.4 |
| slow_hot | 315.3 | 46 | 99.7 |

| split, pA | g2 | gq | gin | gfb | int1 loads | int2 loads | OTA | Rf | cmfb rest | rest | sum % |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 205.7 | 147.4 | 118.9 | 121.0 | 157.1 | 142.9 | 38.3 | 99.5 | 0.17 | 1.5 | 99.998 |
| slow, slow_hot | 165.4 | 118.0 | 93.1 | 95.8 | 127.9 | 117.7 | 35.8 | 93.9 | 0.12 | 1.0 | 99.999 |
| fast | 268.0 | 192.3 | 158.6 | 159.5 | 201.4 | 181.5 | 42.3 | 107.2 | 0.28 | 2.7 | 99.997 |

- idd at tt: 238.4 uA (idd bench, code 30).
- shaper_block at tt (Vc 0.2 V): gm 42.5 uS, fc 126.5 kHz, Q 0.744, a_int 31.1, a_int1 8.9, shaper current
  170.5 uA. loop_cm_shaper at tt: pm1 72.8 deg, pm2 61.6 deg.
- The slow and slow_hot rows are one run twice: the row moves both to 85 C, where the two corners are alike.

## Why it fell short

The shaper's quads and loads give 482.6 pA of fast's 496.1 pA (the six groups summed in power). Node 1 (gin,
gfb, gq and int1's loads) carries 55 % of that power and node 2 (g2 and int2's loads) 45 %, close to the
equal-C Butterworth's 59/41 worked by hand (node-1 noise referred as 1/gin, node-2 noise as
|gq + j w C1|/(g2 gin)). The equal-C biquad weights both nodes alike (biquad weight F about 25.4), so the
quads' current buys half of what a noise-weighted split would. Fast needs about 3.9x less noise power.
