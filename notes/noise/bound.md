# The noise bound

Hand arithmetic on attempt 3's runs (notes/noise/attempt-3.md); no figure here is a new simulation.

## The shaper's share

The shaper's share is in_pa^2 less in_tia_pa^2 and the rest's: 244.5 pA at tt, 318.3 pA at fast and
193.3 pA at slow and slow_hot. For 250 pA in all it may be 226.5 pA at tt, 222.3 pA at fast and 229.2 pA
at slow. slow and slow_hot meet; tt needs 1.165x less noise power and fast 2.05x.

## How it scales

At one topology, xi and G/I, the shaper's noise power goes as 1/I_q, with I_q the quads' current and C
scaled with it:

    S_v = 4 k T xi_t B F / ((G/I) I_q)     at TP/TN, referred to the input by the tia's Zt

F is the biquad's weight, (2 + k + q)(2 + 2 (k + q)/(3 q^2)) at Q 0.707: 13.2 for the noise-weighted biquad
and 25.4 for attempt 1's equal-C one. Attempts 2 to 3 followed it: the quads' own power at fast fell 1.11x
for 1.08x the fingers. After the trim G is set by fc and C, so the power goes as xi_t F / (2 pi fc C) and C
is the lever; the quads' current follows C at a given G/I.

- G/I is 1.33 /V per quad at tt (shaper_block, Vc 0.2 V: 7.13 uS and 5.36 uA a finger) and about 1.26 /V
  at fast.
- I_q is about 122 uA at tt (28 fingers at the trimmed Vc 0.16 V) and 144 uA at fast (5.15 uA a finger).
- With B = 99 kHz and 4kT at 85 C, the quads with their loads have xi_t about 15 at tt and about 22 at fast
  (the plan first assumed 7).
- Fast's shaper power is 1.70x tt's. 1.26x of it is the tia's lower Zt at fast (177.7 against 199.5 kOhm,
  Rf at its low corner), the rest its higher xi_t and lower C.

## With the current held at every corner

With 280 uA at every corner, fast binds: I_q at fast can grow by 6.7 uA (to about 151 uA), so fast stays at
or above 318.3 x sqrt(144/151) = 311 pA from the shaper and 331 pA in all, with tt about 261 pA. Meeting
250 pA at fast at this xi_t and G/I needs I_q about 295 uA at fast (idd about 425 uA), or xi_t/(G/I)
halved.

## With the current row at tt alone

The specification's current row binds at tt only, and 8 uA of it are kept for the ambient-light canceller,
so idd at tt may reach 272 uA. That is about 22 uA more quad current at tt (I_q about 1.17x with C scaled in
step), which brings tt's shaper share to about 226 pA and tt to about 249 pA in all. The same scale at the
other corners gives fast about 294 pA from the shaper and about 315 pA in all, slow and slow_hot about
205 pA. Fast stays out of reach, and so does the 200 pA stretch row.

## The transimpedance split

Raising Rf and lowering the shaper's gain to match (bounded by the gain window: the shaper's gain 0.82-0.92,
Rf up about 1.12x) does not lower the shaper's input-referred noise at equal quad current. The shaper's
output noise is set by C, xi_t and I_q, while Zt, which refers it to the input, is fixed by the gain row.
The split lowers only Rf's share (107 pA / sqrt(1.12)) and the OTA's (42 pA / 1.12), which takes fast from
about 338 to about 336 pA, not to the 298 pA an earlier version of this note gave (it had divided the
shaper's share by 1.12 too).

## Against review R4

Lever 1 gave 1.47x in the shaper's power at fast (the first cut's 596 pA at its own code less its tia's
115 pA: 585 pA, to 482.6 pA), lever 2 2.0x (341.4 pA), lever 3 with the loads 1.15x (318.3 pA): 3.4x in
all, where 6.9x was needed.
