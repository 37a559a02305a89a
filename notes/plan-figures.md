# Figures that left the plan

These figures were targets of the plan and are no longer. No row of the specification binds them; each
keeps its last figure here.

- Integrator gain a >= 60 at fast and the lowest code (design review DR6): shaper_block gave a_int 18.5-39.9
  (int2) and a_int1 5.3-9.9 (int1) over the four corners (`make blocks` on a0ecd5f, schematic). The trim fits
  Q from the step's overshoot, so the test-mode reading does not depend on it.
- gm linear in the tap difference within 1 % (DR2): gm_cell gave gm_lin_err_pct 2.52-5.54 % over the four
  corners (`make blocks` on a0ecd5f, schematic). The trim steps are judged on fc by the range bench.
- xi of one quad with its loads about 7 (DR4): gm_cell gave 17.4-28.1 over the four corners (`make blocks` on
  a0ecd5f, schematic). The noise bound now takes xi_t about 15 at tt and 22 at fast (notes/noise/bound.md).
- fc per code within 1.6x over the four corners (R1): 1.962 at worst, codes 35-42 (range at the four
  corners, CI run of 9c8acde, extracted core, `tools/fc_spread.py`). The plan now allows 2.2x, which
  `tools/fc_spread.py` prints against.
- fc at a fixed code within +-5 % from -40 to 85 C at tt (R1): the drift bench at code 32 gave +3.09 % at
  -40 C and -3.52 % at 85 C (CI run of 9c8acde, extracted core). The drift row after the 27 C trim
  (+-6 %, a stretch row) read +3.75 / -2.81 %.
