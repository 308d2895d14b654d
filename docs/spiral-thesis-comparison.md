# Thesis Table 2-1 versus our model (compared only)

The eight inductors of the power-combiner dissertation, section 2.2, Table 2-1 (inner diameter D,
width W, turns N, manufacturer L) are **circular** spirals in the dissertation's process.  Here the same
D, W, N are drawn as **square** spirals on our SG13G2 stack (TopMetal2, TopMetal1 underpass) with
the spacing the thesis does not give set to our TopMetal2 minimum, s = 2 um, so
d_out = D + 2 N W + 2 (N - 1) s.  No test passes on these numbers.

Run: `PYTHONPATH=. .venv/bin/python -m dutile.spiral.report` (last table of its output), commit e53269e, which
added the table; the rows have not been re-run since.

| inductor | D in um | W um | N | thesis L nH (circular, the dissertation's process) | our d_out um (square, s=2) | Greenhouse nH | Neumann nH | Mohan Wheeler nH | current sheet nH | ours/thesis | Rs(2.5G) ohm | Q(2.5G) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ind 01 | 126 | 6 | 1.5 | 0.585 | 146 | 0.846 | 0.844 | 0.748 | 0.818 | 1.45 | 3.47 | 3.81 |
| ind 02 | 238 | 20 | 1.5 | 1.210 | 300 | 1.558 | 1.559 | 1.351 | 1.406 | 1.29 | 1.99 | 11.02 |
| ind 03 | 238 | 9 | 3.5 | 6.030 | 311 | 7.313 | 7.308 | 7.240 | 7.436 | 1.21 | 9.94 | 7.40 |
| ind 04 | 126 | 6 | 4.5 | 4.790 | 194 | 5.788 | 5.786 | 6.013 | 5.999 | 1.21 | 11.29 | 6.95 |
| ind 05 | 174 | 6 | 1.5 | 0.910 | 194 | 1.245 | 1.243 | 1.059 | 1.206 | 1.37 | 4.55 | 4.26 |
| ind 06 | 158 | 6 | 2.5 | 2.020 | 194 | 2.603 | 2.601 | 2.525 | 2.657 | 1.29 | 7.03 | 5.62 |
| ind 07 | 142 | 6 | 3.5 | 3.360 | 194 | 4.172 | 4.170 | 4.245 | 4.310 | 1.24 | 9.28 | 6.51 |
| ind 08 | 126 | 6 | 4.5 | 4.790 | 194 | 5.788 | 5.786 | 6.013 | 5.999 | 1.21 | 11.29 | 6.95 |

Why they differ (ours/thesis = 1.21 .. 1.45):

- **Square versus circular.**  For the same inner diameter and turns the square spiral encloses
  4/pi = 1.27 times the area of the circle and its winding is 4/pi times longer.  Mohan's
  current-sheet expression (square c1..c4 = 1.27, 2.07, 0.18, 0.13; circle 1.00, 2.46, 0, 0.20)
  gives square/circle = 1.20-1.22 for these eight D, W, N (computed by hand from the formulas, not
  a test), and its circular value is close to the thesis L for the multi-turn coils (6.17 nH
  against 6.03 nH for ind 03, 5.00 against 4.79 nH for ind 04/08).  That is the bulk of our
  ratio for the 3.5- and 4.5-turn coils (1.21-1.24).
- **Leads and underpass counted.**  Our Greenhouse sum runs over every drawn segment LA -> LB:
  the port leads (about 2 pitches plus the 1 um stub each), the jog at LA, the underpass and the
  LB lead.  For the 1.5-turn coils this extra length is a large fraction of the winding, hence
  the largest ratios (1.37-1.45 for ind 01 and ind 05).  The thesis's L is the manufacturer's
  value of the coil alone (and its Momentum runs include pads and access lines).
- **Spacing unknown.**  s = 2 um is our assumption; a wider spacing in the thesis's coils lowers
  their mutual coupling per turn but lengthens the winding, so it moves the comparison a few %.
- **Other process.**  The dissertation's process has a top metal that is thinner and closer to the substrate; inductance is
  nearly geometry-only (thickness enters the GMDs weakly), but Rs and Q are not comparable at all
  (our Rs uses the thesis eq. 6 with our TopMetal2 sheet resistance and skin depth).
- ind 04 and ind 08 have the same D, W, N in the table (different runs) and so the same row here.
