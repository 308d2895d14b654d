# Spiral inductors (issue 3)

Dutile draws and models its own square spirals; the kit has no inductor model.  Code:
`dutile/spiral/` (geometry, layout, model, design, check, spice, flow, report, bench) and the
layer stack reader `dutile/process.py`.

## Geometry (`geometry.py`, `layout.py`)

`SpiralGeom(d_out, w, s, turns)` in um: d_out = outer edge to outer edge, turns a multiple of
0.5, >= 1.5.  Validation (one-line `ValueError`): w >= TM2.a = 2.0 um and s >= TM2.b = 2.0 um
(read from `libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json` lines 261-262; the
underpass uses w >= TM1.a = 1.64 um, line 253), w <= 30 um, values on a 0.01 um grid, and the
innermost leg at least two pitches long (else "do not fit d_out").

`segments(g)` is the single source for both the GDS and the model: the centre-line segments of
the current path LA -> LB with width, layer and direction.  The LA lead comes up from below one
pitch inside the outer track, jogs left one pitch below the coil and becomes leg 0 (up the outer
left side); the legs turn clockwise, stepping one pitch in every second leg.  Integer turns end
on the bottom side: a TopMetal1 underpass (width w) runs down under the bottom legs to a landing
one pitch outside, TopVia2 arrays at both ends (TV2.a/b/c/d = 0.9/1.06/0.5/0.5 um, json lines
257-260), and a TopMetal2 lead goes down to LB, so LA and LB both leave downwards.  Half turns end
on the top side and LB leaves upwards.  `port_positions(g)` gives the lead ends (TopMetal2, width
w, direction) where the balun connects; they stick out 1 um beyond the IND marker.

The cell carries the kit deck's inductor2 recognition (`libs.tech/klayout/tech/lvs/rule_decks/
ind_derivations.lvs`): IND 27/0 marker, 27/2 port boxes straddling the marker edge on the leads,
LA/LB on 27/25, `inductor2` on 63/0; like the kit's own inductor cell it puts PWell:block and the
fill blockages (Activ..TopMetal2 nofill) under the marker; GatPoly:nofill is clipped to the
GFil.i maximum of 400 x 400 um (json `GFil_i`).

### What the kit LVS deck extracts (`model.lvs_params`, `model.lvs_instance`)
`custom_extractor.lvs` `calc_ind_params` (line 214 on): w = min width, s = min space of the
TopMetal2 in the core; **nr_r = number of merged TopMetal2 polygons** (line 231; 2 here: the coil
and the LB lead), **d = length of the core's extent edges that neither touch a port nor touch an
edge that touches a port** (line 252), minus 2 (nr_r-1) s + 2 nr_r w, clamped at 0.  With ports on
the bottom only that leaves the top edge, so d = d_out - 2 s - 4 w; that is why LA enters one
pitch in from the corner (a lead on the outer left track would touch the left extent edge and the
deck would return d = 0).  Half-turn spirals have ports on two sides and are extracted with
d = 0.  `custom_devices.lvs` lines 85-87 compare w, s, d within 5 %; nr_r is carried but not
compared by the deck.  The LVS line is `L<inst> a b sub inductor w=..u s=..u d=..u nr_r=2`.
A ptap1 tap is extracted as a 2-terminal device (`ptap1`, metal net -> substrate net), so the
stand-alone netlists carry `Rtap SUB sub_i ptap1 A=4p P=8u` and the inductor's third pin on
`sub_i`.

## Layer stack (`dutile/process.py`, read at run time)

| quantity | value | source |
|---|---|---|
| TopMetal2 thickness, sheet R | 3.0 um, 0.011 ohm/sq | `libs.tech/parasitics/itf/sg13g2_typ.itf` line 25 |
| TopMetal1 thickness, sheet R | 2.0 um, 0.018 ohm/sq | same, line 27 |
| oxide ER (TM1/TM2 level) | 4.1 | same, lines 22-26 |
| TopMetal2 bottom above silicon | 11.23 um | sum of ITF dielectrics below TM2 (Trench excluded); equals `klayout/tech/xsect/sg13g2_for_EM.xs` lines 65-133 |
| TopMetal1 bottom | 6.43 um | same |
| TM1 top to TM2 bottom (underpass oxide) | 2.8 um | ITF oxTopMetal1 4.8 - TM1 2.0; xs `t_topvia2 = 2.8` line 129 |
| TopVia2 resistance | 1.1 ohm/via | ITF line 45 |
| cross-check | eps0 ER / h = 3.233 aF/um2 | magic `ihp-sg13g2-extract.tech` TopMetal2 areacap line 444 (a test asserts it) |
| substrate Gsi, Csi | 1e-7 S/um2, 1e-3 fF/um2 | **not in the kit**: thesis typical values, the power-combiner dissertation, section 2.1 (its ref. [15]); Csi/Gsi = 10 ps ~ eps_si rho for ~10 ohm.cm |

## Model (`model.py`)

- Self inductance of every segment: thesis eq. 1 (the power-combiner dissertation, section 2.1).
- Mutual inductance of every pair of parallel segments, signed by current direction (eq. 2-5),
  with Grover's combination for unequal lengths and offsets,
  M = mu0/4pi [F(b1-a2) + F(a1-b2) - F(a1-a2) - F(b1-b2)], F(x) = x asinh(x/D) - sqrt(x^2 + D^2),
  which reduces exactly to eq. 5 for equal aligned segments (a test checks this to 1e-12).  D is the
  GMD of the two w x t rectangles at their own heights (TM1 underpass versus TM2 legs included),
  by 10 x 10 x 10 x 10 Gauss-Legendre quadrature of ln r.
- Neumann cross-check: NW x NT = 6 x 3 filaments per segment, Neumann integral per filament pair
  with the inner integral in closed form and the outer one by composite 8-point Gauss-Legendre
  (48 sub-intervals, split at the other segment's ends); a filament with itself uses its
  sub-cell's GMD 0.2235 (a + b).
- Compact pi model (Fig. 2-3, eq. 6-11): Ls = Greenhouse; Rs = eq. 6 with the skin depth of eq. 7
  per layer plus 2 TopVia2 arrays; Cs = n_cross w^2 eps/2.8 um; Cox per side = 1/2 sum l w eps/h
  (per layer height); Csub = 1/2 l w Csi; Rsub = 2/(l w Gsi).  `subckt(g, f, name)` writes it with
  ports LA LB SUB and the geometry, stack and values in comments plus a machine-readable
  `* dutile-spiral name=... Ls=... Rs=...` line.  Rs is evaluated at the model frequency f and is
  a constant resistor in the subcircuit (no frequency dependence inside the sweep).
- Eq. 6 puts the whole current in one skin depth under one surface, so at 2.5 GHz Rs is about
  2x the DC value for TopMetal2 (delta = 1.8 um against t = 3 um): a pessimistic Q.
- `subckt(..., shunts=False)` leaves Cox/Csub/Rsub out, for a post-layout netlist whose Magic
  extraction already holds the spiral's capacitance to substrate (do not count Cox twice).
- The cell puts PWell:block under the coil (as the kit's own inductor does), so the silicon under
  it is the bare p- substrate; the dissertation's Gsi is then, if anything, a pessimistic (lossier) value.
- `mohan_wheeler_L`, `current_sheet_L`: Mohan's square-spiral expressions, reported only.

## Sizing (`design.size_for(L, f, max_d_out)`)
Integer turns 2..8, w in {4, 6, 8, 10, 12, 16, 20} um, s = 2 um; d_out solved by bisection on the
Greenhouse L to within 1 %; SRF (pi model, port 2 grounded) >= 2 f; best Q at f (within 1 % of
the best, the smaller coil).  The `spiral` build stage sizes 2, 4, 8 and 12 nH x (2.5 GHz / flo)
at the LO frequency (a target that does not fit d_out <= 320 um is listed as not realizable),
draws them into one GDS, writes their subcircuits, runs the geometry check and kit DRC + LVS
(`build/<size>/spiral/`: spirals.gds, spirals_sim.cir, spirals_lvs.cir, spirals.md,
geomcheck.md, signoff.md; about 35 s).
At 2.5 GHz (`dutile build --stage spiral`; commit e53269e added the table; not re-run since):

| target nH | geometry | Ls nH | Rs ohm | Q | SRF GHz | area mm2 |
|---|---|---|---|---|---|---|
| 2 | d_out=225.94u w=20u s=2u turns=3 | 2.003 | 2.39 | 10.99 | 21.25 | 0.0644 |
| 4 | d_out=251.47u w=16u s=2u turns=4 | 3.994 | 4.32 | 9.58 | 13.92 | 0.0759 |
| 8 | d_out=216.88u w=8u s=2u turns=6 | 7.984 | 11.13 | 7.33 | 12.87 | 0.0544 |
| 12 | d_out=207.36u w=6u s=2u turns=8 | 11.981 | 18.01 | 6.11 | 10.86 | 0.0492 |

## Geometry-versus-model check (`check.py`, `dutile geomcheck GDS NETLIST`)
Finds every cell with an IND 27/0 marker, recovers d_out (TopMetal2 x extent), w (port leads),
s (LA lead offset), turns (tracks crossed by the centre line), redraws that geometry and requires
TopMetal2, TopMetal1 and TopVia2 to be identical (XOR empty), recomputes Ls and Rs and compares
them with the `Ls`/`Rs` elements of the subcircuit **with the same name as the cell** in the
simulation netlist.  > 1 %, a spiral cell without subcircuit, or a `dutile-spiral` subcircuit
without a cell fails with the name; exit status 1 (2 for a missing file).  A flow that draws
spirals must therefore name each spiral cell like its model subcircuit (one cell per instance).

## Results (`PYTHONPATH=. .venv/bin/python -m dutile.spiral.report`, commit e53269e)

Commit e53269e added the tables of this section, as printed by that command (the report
generator of 509854b); they have not been re-run since.

### Greenhouse versus Neumann (24 geometries)

| geometry | Greenhouse L nH | Neumann L nH | L err | Greenhouse M nH | Neumann M nH | M err | Mohan W. nH | current sheet nH |
|---|---|---|---|---|---|---|---|---|
| d_out=100u w=2u s=2u turns=1.5 | 0.6386 | 0.6412 | -0.402% | 0.1520 | 0.1523 | -0.208% | 0.570 | 0.675 |
| d_out=100u w=4u s=2u turns=3 | 1.3427 | 1.3425 | +0.013% | 0.5792 | 0.5800 | -0.141% | 1.459 | 1.463 |
| d_out=100u w=2u s=3u turns=4 | 2.2764 | 2.2833 | -0.302% | 1.1899 | 1.1914 | -0.119% | 2.498 | 2.496 |
| d_out=120u w=6u s=2u turns=2.5 | 1.2420 | 1.2402 | +0.142% | 0.4755 | 0.4761 | -0.110% | 1.262 | 1.271 |
| d_out=150u w=5u s=2u turns=2.5 | 1.8927 | 1.8917 | +0.054% | 0.7889 | 0.7895 | -0.081% | 1.877 | 1.952 |
| d_out=150u w=10u s=4u turns=2 | 0.9343 | 0.9318 | +0.275% | 0.1997 | 0.1998 | -0.077% | 0.973 | 0.975 |
| d_out=180u w=3u s=6u turns=4.5 | 5.0257 | 5.0305 | -0.095% | 2.6788 | 2.6799 | -0.040% | 5.244 | 5.212 |
| d_out=200u w=8u s=3u turns=3 | 2.9057 | 2.9025 | +0.110% | 1.2618 | 1.2624 | -0.052% | 3.029 | 3.050 |
| d_out=200u w=2u s=2u turns=6 | 13.6627 | 13.6911 | -0.208% | 9.5621 | 9.5701 | -0.084% | 14.063 | 14.535 |
| d_out=220u w=12u s=2u turns=3.5 | 3.5002 | 3.4971 | +0.087% | 1.6699 | 1.6710 | -0.066% | 3.567 | 3.533 |
| d_out=250u w=15u s=5u turns=2 | 1.7178 | 1.7160 | +0.108% | 0.4021 | 0.4022 | -0.022% | 1.747 | 1.767 |
| d_out=250u w=6u s=4u turns=5 | 8.8321 | 8.8292 | +0.032% | 5.2506 | 5.2524 | -0.034% | 9.257 | 9.215 |
| d_out=280u w=20u s=2u turns=2.5 | 2.6059 | 2.6072 | -0.050% | 0.9445 | 0.9449 | -0.048% | 2.541 | 2.526 |
| d_out=300u w=10u s=2u turns=4 | 7.7492 | 7.7441 | +0.067% | 4.3044 | 4.3052 | -0.019% | 7.977 | 8.020 |
| d_out=300u w=4u s=6u turns=6 | 15.6135 | 15.6175 | -0.025% | 9.9278 | 9.9300 | -0.022% | 16.239 | 16.181 |
| d_out=320u w=16u s=3u turns=3 | 4.3925 | 4.3914 | +0.025% | 1.8744 | 1.8749 | -0.027% | 4.518 | 4.516 |
| d_out=340u w=8u s=2u turns=5.5 | 16.6031 | 16.5967 | +0.039% | 10.9051 | 10.9069 | -0.017% | 16.931 | 17.004 |
| d_out=350u w=20u s=6u turns=3 | 4.1668 | 4.1700 | -0.076% | 1.6101 | 1.6111 | -0.061% | 4.297 | 4.260 |
| d_out=360u w=12u s=4u turns=4.5 | 10.3653 | 10.3606 | +0.045% | 5.8950 | 5.8964 | -0.023% | 10.599 | 10.540 |
| d_out=380u w=5u s=5u turns=6 | 22.9198 | 22.9196 | +0.001% | 15.2078 | 15.2104 | -0.017% | 23.478 | 23.697 |
| d_out=400u w=20u s=6u turns=6 | 9.8451 | 9.8537 | -0.088% | 5.3004 | 5.3048 | -0.083% | 9.987 | 10.005 |
| d_out=400u w=2u s=2u turns=1.5 | 3.7129 | 3.7259 | -0.351% | 1.0594 | 1.0607 | -0.121% | 2.549 | 3.786 |
| d_out=400u w=14u s=2u turns=5 | 13.7635 | 13.7598 | +0.027% | 8.3357 | 8.3365 | -0.010% | 14.207 | 14.110 |
| d_out=400u w=18u s=4u turns=4 | 8.3053 | 8.3078 | -0.031% | 4.2460 | 4.2474 | -0.032% | 8.589 | 8.511 |

worst |L error| 0.402%, worst |mutual-sum error| 0.208%

### ngspice self-check (model at 2.5 GHz)

| spiral | f_low GHz | w2LsCs | Ls model nH | Ls(f_low) err | Rs(f_low) err | |dZ| at f_model | Q(f_model) | Qmax @ GHz | SRF GHz |
|---|---|---|---|---|---|---|---|---|---|
| d_out=200u w=8u s=3u turns=3 | 1.621 | 5.0e-04 | 2.9057 | +0.048% | +0.100% | 1.85e-07 | 7.02 | 10.03 @ 5.44 | > 20 |
| d_out=207.36u w=6u s=2u turns=8 | 0.569 | 5.0e-04 | 11.9807 | +0.041% | +0.100% | 3.83e-07 | 6.11 | 6.26 @ 2.16 | 10.86 |
| d_out=300u w=16u s=2u turns=2.5 | 0.758 | 5.0e-04 | 3.3248 | +0.047% | +0.100% | 7.52e-08 | 10.12 | 10.20 @ 2.72 | 17.27 |

d_out=200u w=8u s=3u turns=3 (model at 2.5 GHz)

| f GHz | Ls nH (-1/Y12) | Rs ohm (-1/Y12) | Q (Y11) |
|---|---|---|---|
| 0.50 | 2.9057 | 6.070 | 1.50 |
| 1.00 | 2.9062 | 6.072 | 2.99 |
| 1.99 | 2.9078 | 6.079 | 5.79 |
| 2.51 | 2.9091 | 6.084 | 7.04 |
| 5.01 | 2.9196 | 6.128 | 9.98 |
| 10.01 | 2.9622 | 6.308 | 7.77 |
| 14.99 | 3.0355 | 6.624 | 5.06 |
| 20.00 | 3.1451 | 7.111 | 3.11 |

d_out=207.36u w=6u s=2u turns=8 (model at 2.5 GHz)

| f GHz | Ls nH (-1/Y12) | Rs ohm (-1/Y12) | Q (Y11) |
|---|---|---|---|
| 0.50 | 11.9843 | 18.028 | 2.07 |
| 1.00 | 11.9981 | 18.070 | 4.00 |
| 1.99 | 12.0537 | 18.238 | 6.21 |
| 2.51 | 12.0975 | 18.370 | 6.10 |
| 5.01 | 12.4640 | 19.500 | 2.71 |
| 10.01 | 14.1765 | 25.228 | 0.21 |
| 14.99 | 18.3530 | 42.287 | -0.81 |
| 20.00 | 31.3545 | 123.485 | -1.56 |

d_out=300u w=16u s=2u turns=2.5 (model at 2.5 GHz)

| f GHz | Ls nH (-1/Y12) | Rs ohm (-1/Y12) | Q (Y11) |
|---|---|---|---|
| 0.50 | 3.3254 | 3.825 | 2.72 |
| 1.00 | 3.3276 | 3.830 | 5.35 |
| 1.99 | 3.3362 | 3.850 | 9.32 |
| 2.51 | 3.3430 | 3.866 | 10.13 |
| 5.01 | 3.3991 | 3.997 | 7.04 |
| 10.01 | 3.6430 | 4.591 | 2.43 |
| 14.99 | 4.1343 | 5.912 | 0.58 |
| 20.00 | 5.1030 | 9.008 | -0.60 |

The Rs error at f_low is the expected 2 w^2 Ls Cs = +0.10 % of the Cs bridge; the issue's limit is
1 %.  The -1/Y12 of ngspice equals the analytic pi network to < 4e-7 at 2.5 GHz (limit 1e-3).

### Sign-off
Kit DRC (full deck, no density) clean and kit LVS match for one GDS holding six spirals
(d_out 100..400 um, w 2..20 um, s 2..6 um, 1.5..8 turns, integer and half turns); a netlist with
a wrong d fails LVS (tests/test_spiral_signoff.py, commit e53269e, about 40 s).

### Benchmark (`python -m dutile.spiral.bench`, for `make bench`)
Greenhouse, 6-turn 300 um spiral: 12.5 ms with a cold GMD cache (target 50 ms), 2 ms warm;
Neumann cross-check of the same: 1.16 s; size_for(6 nH, 2.5 GHz): 1.5 s (one run of
`python -m dutile.spiral.bench` at commit e53269e on the project's build host).

## Tests (`make test`)
- `tests/test_spiral_model.py`: Greenhouse vs Neumann on 24 geometries (0.5 % mutual sum,
  1 % total L), eq. 5 limit, input errors, stack values against magic, size_for to 1 %.
- `tests/test_spiral_spice.py`: ngspice self-check of three subcircuits (1 % / 0.1 %).
- `tests/test_spiral_signoff.py`: DRC sweep, LVS sweep, wrong-d LVS must fail.
- `tests/test_spiral_geomcheck.py`: clean build passes; planted faults in a real built GDS
  (one turn removed; inner turn cut out) and a netlist without the model fail, naming the cell;
  Ls and Rs of one spiral scaled just past 1 % (x 1.011, x 0.989) fail and just inside (x 1.009,
  x 0.991) pass (case tests/fixtures/c-just-past, docs/gates.md "Just past and just inside"),
  and a copy of check.py with a 10 % tolerance is caught.

## Not done / limits
- No field solver: the pi model's substrate constants are the dissertation's typical values, not SG13G2
  data; Cox/Csub/Rsub are the dissertation's lumped forms.  Rs from eq. 6 is pessimistic.
- Rs is frozen at the model frequency inside the subcircuit.
- The deck's d is 0 for half-turn spirals (ports on two sides); size_for uses integer turns only.
