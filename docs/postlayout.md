# Post-layout characterisation of the N = 6 array (issues 8 and 14, "After extraction")

Status: **the extracted tile does not meet the spec.**  After extraction, on the balun `make`
designs (issue 32), Pout fails at ss, the tile supply at tt and ff, AM-PM at ff, INL, HD2, S22 and
the balun imbalance at ss, and so do the two bench limits of issue 14 (per-weight phase 1 deg at
tt and ff, unary drift 2 deg at every corner); the verdict of `make` lists them (section "Issue
32").  Every failing figure is a row of
the unmet list (spec/unmet.yaml, printed at the end of `make test`); `tests/test_postlayout.py`
holds each spec row and each bench limit as its own test, an expected failure only through that
list, so a row that starts to pass fails CI until it leaves the list.

## Issue 36: one balun key, one design; issue 37: the supply with IREF (2026-12-18)

**The key.**  The balun cache key held the DAC admittance to four digits while the loops read it
whole; the loops' result is not smooth in it (a move of 3e-5 gave another balun, 2e-5 a third),
so two trees with one key could design two baluns.  The loops now read the admittance as the key
holds it (balun.flow.loop_admittance, four significant digits per part, self and OUTP-OUTN
transfer), the extraction overlay the second loop reads is on the 1 aF grid of the extracted
views (signoff.magic.cap_af), and the key also holds the kit's passive model files, the loops'
iteration bound and the sources they run (docs/balun.md).  tests/test_balun.py: admittances
inside one rounding step (those of the issue among them) give one key and one loop input to the
bit, a step crossed another key; and both loops run from nothing on the committed design's
admittance moved to 0.9 of its step must give the committed design value for value.

**The design that follows.**  Read rounded, the admittance of this tree's extracted array gave
the loops another of their optima: Cb 4.59 pF, Co 126 fF, Cn 109 fF, C1a 474 fF, RtP 2392 ohm,
RtN 1222 ohm (against Cb 7.40 pF, Co 52 fF, RtP 3059, RtN 987 on the unrounded admittance).
`make` on a clean clone of 7e766aa (`HOME=$(mktemp -d) DUTILE_JOBS=4 taskset -c 2-5 make`, this
host, 2026-12-18) ran its loops from nothing and wrote that design byte for byte
(tests/cases/balun_2p5G_n6m4_extracted.json); every stage ran, DRC clean and LVS match at every
stage, tile 0.5570 mm2.  Extracted, codes 0 1 2 3 4 8 16 32 48 63 (build/n6m4/postlayout/
results.json); the supply rows now hold IREF (issue 37: the transient decks fed it from a bench
source of their own and left out 66.7 uA, though docs/characterisation.md defined the supply
with it):

| figure | limit | tt | ff | ss |
|---|---|---|---|---|
| Pout (dBm) | >= -3 | -3.047 (-0.047, listed) | -2.238 (+0.76) | -4.854 (-1.85, listed) |
| tile supply (mA) | <= 6 | 6.099 (-0.10, listed) | 6.270 (-0.27, listed) | 5.758 (+0.24) |
| INL (LSB) | <= 0.5 | 0.281 | 0.164 | 0.460 (+0.04) |
| AM-PM (deg) | <= 5 | 6.09 (-1.09, listed) | 7.01 (-2.01, listed) | 5.18 (-0.18, listed) |
| HD2 (dBc) | <= -25 | -38.84 | -33.05 | -25.14 (+0.14) |
| S22 (dB) | <= -10 | -10.47 (+0.47) | -13.31 | -8.70 (-1.30, listed) |
| imbalance (dB) | <= 0.5 | 0.288 | 0.223 | 0.841 (-0.34, listed) |
| phase error (deg) | <= 5 | 4.42 (+0.58) | 5.64 (-0.64, listed) | 2.93 |

Against the balun of the unrounded admittance (docs above, 9bd556a) this design is better in
HD2 at ss (met, the row left the list) and in the schematic swing split (tt 0.28 dB, ff 0.08 dB:
met, left the list), and worse in AM-PM (tt and ss now missed), Pout at tt (missed by 0.05 dB)
and the phase error at ff (missed): none of AM-PM, the tile's Pout or the in-situ phase error
with the transistor array is a term of the loops' objective, so which of its near-equal optima
the loops pick decides them.  Both designs are the loops' own answers to inputs that differ by
less than the key's rounding; the figures of either were not a reason to take it.  What would
make those rows a property of the design rather than of the optimum picked: a loop objective
that holds the tile's figures, or a loop that converges to one optimum; neither is built.
`make venv && make test` on a clean clone of 7e766aa (`CI=true`, empty HOME, `taskset -c 6,7`): the same design from the stage's cache,
extracted on CI's codes 1 2 4 32 63: Pout -3.045 / -2.239 / -4.850 dBm, AM-PM 6.11 / 7.00 /
5.19 deg, INL 0.324 / 0.179 / 0.530 LSB, HD2 -41.08 / -38.55 / -25.13 dBc.

## Issue 32: `make` on a clean clone, and what CI holds (2026-12-18)

**What was wrong.**  `make` on a clean clone of 9a46789 ended with the verdict FAIL: the extracted
HD2 at ss, -24.09 dBc at code 63 (48: -24.50, 32: -24.99), past the -25 dBc limit and not on the
unmet list.  Reproduced by `make` on 9a46789 (2026-12-18 00:12-02:30 UTC, this host): the balun
loop, run on the extracted array of that tree, landed on Cb 7.34 pF, Cn 67.3 fF, RtP 2877 ohm,
RtN 937 ohm (the values the issue gives, to the digit: the loop gave the same design on two
hosts), and the verdict named the same row.  The row tile.postlayout.hd2.ss had left the list
in 0810dff on -25.07 dBc measured with the balun of 8c02938's `make` (Cb 2.50 pF, RtP 3437,
RtN 1762 ohm); `make test` then simulated the extracted tile at tt only, on that stored balun,
and the schematic rows at tt only, so nothing in CI could see the miss.

**What changed.**
* The miss is listed (spec/unmet.yaml tile.postlayout.hd2.ss, with this run as its attempt).
* `make test` holds every row of the specification in both views at tt, ff and ss (codes 1 2 4
  32 63; the schematic at tt on the short list with the CI Monte Carlo), each row and corner its
  own test, on the balun the product builds: the test session runs the balun stage against its
  own extracted array, with the committed design (tests/cases/balun_2p5G_n6m4_extracted.json,
  the balun stage's cache of `make`) as the stage's cache, taken only when its key is the one
  the tree computes; `test_ci_balun_is_the_committed_design` fails when it is not.  The routed
  decoder's supply runs at each corner, so the tile row idd is judged at each.  The per-weight
  phase and unary-drift benches run at every corner too.
* The balun cache key also covers the loop's and the bench's sources (dutile/balun/optimize.py,
  bench.py): a change to the loop is another design, never a reused one.
* To fit the CI hour: the extracted view drops its shorted transistors and merges the fingers
  of each unit-cell transistor (below), every
  transient deck steps at 8 ps (docs/characterisation.md "Time step"), and the session's array,
  balun stage and DAC benches run in a process of their own (tests/chain.py) while the tests that
  do not read them run; the routed decoder's bench runs on codes 63 31 1 in CI (`make`: 63 31 1
  48; the greatest supply is code 31's at every corner, its window holding the change 31 -> 1).
* The balun's extracted view lists its elements in one order (dutile/balun/extract.py
  `canonical_order`) and the array's capacitances are summed in one order: Magic wrote the same
  balun's elements in another order from one run to the next; two runs of the same deck that
  differed only in that order and in the sixth digit of two array capacitances (the CI run on
  1afe5db, and the runner call of docs/characterisation.md "Time step" at 8 ps) gave the
  extracted INL at ss on codes 1 2 4 32 63 as 0.467 and 0.560 LSB.  A
  settled code stops at one of the checks 2 periods apart; the order of the elements moves the
  numerics enough to move that stop, and at ss the bias lines still drift by a few hundredths of
  a dB there.

**One extracted view from run to run.**  Two clean-clone runs of `make test` on trees that
differ in no simulated source (10c1f5e and 75f4b39, 2026-12-18) gave the extracted INL at ss on
codes 1 2 4 32 63 as 0.475 and 0.557 LSB: their array views differed in one capacitance each by
0.01 aF (Magic sums a pair's parts in another order from one run of a GDS to the next; its
printed unit is 0.01 aF), and the code-63 stop at ss moved from 16 to 36 periods, its amplitude by
0.45 %.  The view now writes its capacitances on a 1 aF grid, taken first in Magic's unit
(`postlayout.cap_card`; DEVELOPERS.md): fourteen Magic runs of that GDS gave one view to the
byte, and the `make` and the `make test` below built the same view and the same balun cache to
the byte.  The grid moved the view's DAC admittance in the fifth digit; the balun loop, run on
that admittance, landed on another design (Cb 7.40 pF, Co 52 fF, Cn 89 fF, RtP 3059 ohm, RtN
987 ohm, against Cb 7.34 pF, Co 124 fF, Cn 67 fF, RtP 2877, RtN 937): the loop's result follows
its inputs closely enough that a change in the fifth digit picks another of its near-equal
optima.  That design is now tests/cases/balun_2p5G_n6m4_extracted.json.

**Where it stands (9bd556a).**  `make` on a clean clone of 9bd556a (this host, 2026-12-18
07:11-07:43 UTC, `DUTILE_JOBS=5 taskset -c 2-7 make`, empty HOME): every stage ran, DRC clean
and LVS match at every stage; extracted on codes 0 1 2 3 4 8 16 32 48 63 (tt / ff / ss): Pout
-2.90 / -2.07 / -4.69 dBm, tile supply 6.037 / 6.195 / 5.715 mA, INL 0.284 / 0.207 / 0.556 LSB,
AM-PM 4.61 / 5.40 / 4.38 deg, HD2 -37.72 / -31.95 / -23.89 dBc.  The verdict failed on the
extracted INL at ss, which was not listed; it is listed now (tile.postlayout.inl.ss), and the
verdict of that build read against the list of this commit is PASS (`python -m dutile.verdict
--bits 6 --corners default`, exit 0).  The extracted AM-PM at tt met its limit (4.61 deg, margin
0.39) and left the list.  `make test` on a clean clone of the same commit (`HOME=$(mktemp -d)
taskset -c 0,1 .ci/run`, 25 min 9 s wall) measured, extracted on codes 1 2 4 32 63 (tt / ff /
ss): Pout -2.903 / -2.063 / -4.708 dBm, tile supply 6.029 / 6.203 / 5.682 mA, INL 0.356 / 0.211 /
0.701 LSB, AM-PM 4.585 / 5.40 / 4.37 deg, HD2 -37.72 / -31.98 / -23.91 dBc, S22 -10.85 / -13.55 /
-8.91 dB, imbalance 0.191 / 0.438 / 0.845 dB, phase error 1.13 / 2.50 / 0.42 deg; it failed the
three tests the list and the committed balun then did not match (the balun key, the INL at ss,
the AM-PM at tt).  The extracted INL at ss has been 0.473 (9a46789, 4 ps), 0.518 (1afe5db), 0.466
(10c1f5e) and 0.556 (9bd556a, another balun) in `make`: at ss the bias lines still drift where
the settling rule stops (below), so the figure moves by about 0.1 LSB with the stop.  The outputs'
swing split on the product's balun with the schematic DAC's admittance (bench limit swing_split,
the balun loop's 1 dB design target, its own test at each corner) is 1.38 / 1.65 / 0.48 dB: tt
and ff listed.

**Shorted transistors of the extracted view.**  504 of the 1725 MOS of the n6m4 extracted array
(the dummy ring's) have drain, gate, source and bulk on VSS.  They carry no current into any node;
`postlayout.sim_view` drops them (`shorted_mos_dropped` in the view's JSON).  A 4 ns transient at
tt of the view with and without them (the runner's tran deck of the build of 9a46789 with its
control section replaced by `tran 4e-12 4e-9`, `wrdata` of v(out) and i(vdd), `rusage all`;
scratch decks, 2026-12-18, not kept): 3613 transient iterations and 1192 accepted time points
in both, the largest difference of v(out) 1e-10 V and of i(vdd) 1e-11 A (the printed digits),
analysis time 92.3 s against 61.1 s (device load 76.3 s against 48.0 s).

**Fingers merged.**  The unit cells' transistors are drawn as 2 or 4 fingers, which Magic extracts
as separate instances (the schematic has one per transistor).  `postlayout.merge_fingers` makes
the fingers of one transistor (same model, gate, bulk, W, L and channel nets) one instance with
the kit's multiplier m (passed to PSP's MULT) and each junction's area and perimeter the mean
over the fingers on the same net (a finger drawn the other way round has ad/as and pd/ps
exchanged): 386 of the 520 remaining top-level MOS on n6m4 (`fingers_merged`).  The same 4 ns
transient, views from the Magic netlist of the `make` build on 1afe5db with and without the
merge (scratch decks, 2026-12-18, not kept): 3613 transient iterations and 1192 accepted time
points in both, the largest difference of v(out) 1e-9 V of 0.131 V and of i(vdd) 1.3e-10 A of
14 mA (the last printed digit), analysis time 69.1 s against 46.8 s.  The operating point took
3791 iterations against 3902 (the same point).

## Issue 14: settled benches, per-weight phase, unary drift (2026-12-17)

### Settling (dutile/characterise/benches.py, post.settle_check; docs/characterisation.md)
Each code's transient now runs until the last two 4-period windows of v(out) agree within
0.01 dB and 0.05 deg (code 0: a vector change of at most 4.1 uV, the 0.01 dB of one LSB at the
pout_fs limit), checked every 2 periods, bounded at 96 periods; a code that does not settle
raises `runner.Unsettled` (tests/test_settle.py runs one with the bound at 12 periods).  A deck's
codes follow one another in one transient.  The report below prints the periods per corner.

**The slow mode is the bias lines.**  A 60-period transient from the operating point,
extracted array (45a29ea layout), tt: the runner's deck of 0bf86dd for the code with its control
section replaced by a fixed 60-period `tran` and `wrdata` of v(out), IREF, VBC (scratch decks and
scripts, run 2026-12-17 11:30-11:50 UTC, not kept; commit 0810dff added the table):

| | period 5 | 13 | 25 | 41 | 57 |
|---|---|---|---|---|---|
| code 0: residual at OUT (mV) | 4.00 | 0.106 | 0.061 | 0.0605 | 0.0605 |
| code 0: VBC (mV) | 706.6 | 706.8 | 706.8 | 706.7 | 706.5 |
| code 63: fundamental (mV) | 221.47 | 223.70 | 224.19 | 224.57 | 224.77 |
| code 63: VBC (mV) | 699.2 | 699.7 | 700.3 | 701.2 | 702.0 |
| code 63: VBN (IREF node, mV) | 425.9 | 426.1 | 426.4 | 426.5 | 426.6 |

The operating point (LO held low) leaves VBC at 625 mV (code 0) / 699 mV (code 63); in
operation it moves to about 706 mV, code 0 within 5 periods, code 63 at about 0.055 mV per
period, still moving after 57 periods, and the full-code amplitude follows it (+0.042 dB from
period 16, where the window rule stops, to 57).  VBC is the cascode gate line (63 cascode gates
and a 10 x 5 um MOS capacitor, fed by a 22 uA diode branch), VBN the unit-source gate line; both
are high-impedance nodes with picofarads on them.  Held by an ideal source (diagnosis deck,
schematic, code 63), VBC's creep goes and VBN's stays (+0.27 mV over 50 periods).  The code-0
residual (0.26 mV after 8 periods) is the start-up transient of the outputs and the balun, gone by
period 25; the steady LO feedthrough at code 0 is 0.0605 mV at -101 deg.  The window rule of the
issue passes on the slope of the bias tail, so the rule is met while the bias lines still move:
the settled figures below carry that residual (about 0.04 dB at full code, tt).

### Per-weight phase (bench limit weight_phase, 1 deg)
Diagnosis by edits of the extracted view of 45a29ea (codes 1 2 4, settled): a scratch script edits
the view text and calls `runner.characterise` with the tests/cases balun, benches of 0bf86dd (the
x 0.5 row) and 503aed2 (the rest); not kept; commit 0810dff added the table:

| edit | w1 against w4 (deg) | w2 against w4 (deg) |
|---|---|---|
| none (dummy gate 0.9 of the missing width, in its own row slot) | -4.88 | -4.01 |
| dummy gate width x 0.5 | -1.53 | -1.85 |
| dummy gate width x 0.25 (tt / ff / ss) | +0.49 / -0.88 / +0.58 | -0.62 / -0.74 / -0.56 |
| dummy gate devices removed, their wiring kept (tt / ff / ss) | +2.72 / +1.25 / +1.34 | +0.74 / +0.65 / -0.07 |
| GP/GN wiring of w1/w2 scaled to the unary cell's (tt / ff / ss) | -1.49 / -3.57 / +0.84 | -0.53 / -1.32 / +0.52 |
| + the binary tails scaled to the unary cell's capacitance per current (tt) | -0.87 | -0.29 |

So the binary cells lagged by the dummy gates' own wiring: each dummy took a row slot left of
the output block, which lengthened GP by 0.78 fF and GN by 0.38 fF (3.4 deg at tt).  A dummy
width re-trimmed on the extracted view centres the extraction (within 0.9 deg at all three
corners) but the schematic, which has no wiring, then leads: the schematic array with the
dummies at 0.2 of the missing width gave w1 +7.1 / +5.2 / +8.8 and w2 +6.1 / +4.6 / +7.5 deg
(tt / ff / ss), an AM-PM of about 9 deg at schematic level.  Not adopted.

**Built: the dummy gate under its switch** (dutile/switch/layout.py stacked_dummies).  MGLP/MGLN
sit in their switch's own row slot, under the switch, the switch's gate poly continued onto
theirs; their S/D go down to VSS on Metal1.  The binary cells keep the unary cell's footprint
(72.17 x 15.35 um at 66.7 uA, was 74.77 x 14.62), MSP/MSN at the unary x, and after extraction
GP 2.71 fF / GN 2.39 fF against the unary cell's 2.73 / 2.40 (Magic, array of c7e360b).  Cell DRC
clean and LVS match (w1, w2), array DRC 0 and LVS match.  Where a dummy does not fit under its
switch (N = 4, 5 and 6 with 3 MSBs) it keeps its slot.  The dummy width stays 0.9 of the
missing width (centred on the schematic).

### Unary drift (bench limit unary_drift, 2 deg) and the output compensation
Edits of the extracted view of 45a29ea, tt, codes 4 / 32 / 63 (the same scratch script,
`runner.characterise` / `runner.held_drain` of 503aed2, tests/cases balun; not kept; commit 0810dff
added the table):

| edit | drift 4 -> 63 (deg) |
|---|---|
| none | 3.75 |
| switch drains held at VDD by 0 V sources (benches.held_deck) | 0.76 |
| switch drain junctions (OUTP/OUTN side) removed | 3.62 |
| output-compensation gates MCP / MCN removed (tt / ff / ss) | 0.54 / -0.93 / 2.44 |

The swing-dependent part is the compensation devices.  An enabled cell's MCP/MCN sit with their
gate on the output and their channel at VDD (QN high): depleted, a capacitance that moves with the
output swing.  They were added for the schematic, where an enabled cell's C_S / (gm ro) makes the
phase fall with the code (docs/switch.md); the schematic array without them drifts -4.76 / -4.66
/ -4.11 deg (tt / ff / ss, codes 4..63), with them -0.68 / -0.67 / -0.21.  After extraction the
gate chains delay every cell by about 70 deg more than in the schematic (code 4: -53.6 deg
extracted against +16.9 schematic, same balun), the switches commutate at another point of the
output waveform, and the compensation over-corrects.  A compensation between the two (half the
area) would leave both views about 2-3 deg off and the schematic Monte Carlo (AM-PM mean + 3
sigma 3.97 deg at 0810dff) near its limit: not adopted.  The drains-held figure is what a layout
whose chain delay matches the schematic's would keep: the gate-chain wiring (issue 15) is the
lever.

### Settled, before and after (postlayout stage, codes 0 1 2 3 4 8 16 32 48 63)

Both runs: `PYTHONPATH=. .venv/bin/python -m dutile.characterise.postlayout --bits 6 --corners
default --codes short --jobs 6 --schematic-json build/n6m4/characterise/results.json` (the
schematic column quoted from the characterise stage of the `make` that built build/n6m4 with the
array of 45a29ea, settled benches, the same balun view), the balun view of that `make` (build/n6m4/balun, the 8c02938 loop's
optimum again: imbalance 0.866 dB, phase error 3.71 deg, worst of 9).  *Before*: the array of
45a29ea, benches of 503aed2 (build/n6m4).  *After*: the array of c7e360b (dummy gates stacked
under their switch; `dutile build --stage array`, DRC 0, LVS match; the tile with it: 949.0 x
582.81 um = 0.5531 mm2, DRC 0 with density and antenna, LVS match), `--build-root` of that
build.  The unsettled 8-period figures of c87302b (the table of issue 14) are beside.  Commit
0810dff added the table.

| figure | limit | corner | c87302b, 8 periods | before (settled) | after (settled) | margin after |
|---|---|---|---|---|---|---|
| AM-PM (deg) | <= 5 | tt | 10.71 | 8.61 | 5.58 | -0.58 FAIL |
| | | ff | 8.40 | 9.69 | 6.49 | -1.49 FAIL |
| | | ss | 11.03 | 7.21 | 5.17 | -0.17 FAIL |
| binary cell vs unary cell, worst (deg) | <= 1 | tt | | 4.76 (w1) | 1.79 (w1) | -0.79 FAIL |
| | | ff | | 6.80 (w1) | 3.71 (w1) | -2.71 FAIL |
| | | ss | | 2.00 (w2) | 0.39 (w1) | +0.61 |
| unary drift, codes 4..63 (deg) | <= 2 | tt | | 3.85 | 3.79 | -1.79 FAIL |
| | | ff | | 2.88 | 2.78 | -0.78 FAIL |
| | | ss | | 5.21 | 5.17 | -3.17 FAIL |
| drift with the switch drains held at VDD (deg) | (diagnosis) | tt / ff / ss | | 0.76 / 1.03 / 0.15 | 0.94 / 1.20 / 0.29 | |
| INL (LSB) | <= 0.5 | tt / ff / ss | 0.353 / 0.318 / 0.478 | 0.294 / 0.146 / 0.274 | 0.308 / 0.170 / 0.282 | +0.192 (tt) |
| Pout full code (dBm) | >= -3 | tt | -2.99 | -3.05 | -2.90 | +0.10 |
| | | ff | -2.27 | -2.21 | -2.08 | +0.92 |
| | | ss | -4.75 | -4.81 | -4.66 | -1.66 FAIL |
| tile supply incl. decoder (mA) | <= 6 | tt | 5.997 | 6.031 | 6.026 | -0.026 FAIL |
| | | ff | 6.156 | 6.202 | 6.192 | -0.192 FAIL |
| | | ss | 5.718 | 5.744 | 5.751 | +0.249 |
| HD2 worst code (dBc) | <= -25 | tt / ff / ss | -34.7 / -29.2 / -23.2 | -37.0 / -33.4 / -25.08 | -38.9 / -33.4 / -25.07 | +0.07 (ss) |
| S22 (dB) | <= -10 | tt / ff / ss | -11.0 / -12.6 / -9.17 | -10.4 / -13.0 / -8.61 | -10.9 / -13.4 / -8.96 | -1.04 (ss) FAIL |
| code 0 output, LO feedthrough (mV) | | tt / ff / ss | | 0.047 / 0.148 / 0.050 | 0.044 / 0.147 / 0.035 | |
| LO periods per code | | tt / ff / ss | 12 | 18-28 / 16-48 / 14-54 | 18-28 / 16-48 / 14-52 | |

Settled, INL at ss is 0.27-0.28 LSB (a 25-period run on c87302b had 0.531; its command is not
recorded); HD2 at ss passes by 0.07 dB; the supply at tt, which passed by 0.003 mA
with 8 periods, fails by 0.026 mA: the full-code current rises while the bias lines settle
(code 63, tt: +23 uA from period 13 to 57).  The code-0 feedthrough (0.04-0.15 mV, 0.01-0.04
LSB) can turn code 1 by up to 0.7 deg at tt and 2.1 deg at ff (in quadrature); it is in the
measured phases and was not reduced.  The short form
(`make test`, tests/test_postlayout.py, codes 1 2 4 32 63 at tt, the balun of
tests/cases/balun_2p5G_n6m4_extracted.json) on c7e360b's array: w1 -1.91, w2 -0.84 deg,
drift 3.68 deg, AM-PM 5.59 deg, Pout -2.82 dBm, array supply 5.747 mA at code 63.

### What is left, and why
(Figures from the tables above, commit 0810dff.)
* AM-PM after extraction fails by 0.2-1.5 deg.  Two trims set on the schematic are mis-centred
  after extraction, because the extraction adds about 70 deg of gate-chain delay: the dummy
  gate width (the weight-1 cell still lags 1.8 deg at tt and 3.7 at ff; its ff-ss spread is
  4.1 deg, so no single width centres it) and the output compensation (MCP/MCN, the drift).
  A re-trim on the extraction breaks the schematic (above), so the lever is the chain's wiring
  delay itself: the switch cell with half the gate-chain wiring (issue 15).
* The bias lines (VBC, VBN) settle over hundreds of LO periods.  The window rule holds, their
  tail stays in the figures (about 0.04 dB at full code, +23 uA of supply at tt).  A stiffer
  VBC (more branch current, or a buffer) costs supply the tile does not have today.

## Issue 8 status as it was (c87302b, 8-period benches)

Status: **the extracted tile does not meet the spec.**  At tt it passes Pout (margin 0.01 dB),
supply (0.003 mA), INL, DNL, HD2 and S22 and fails AM-PM (10.7 deg against 5); ff fails supply,
AM-PM and the balun phase; ss fails Pout, AM-PM, HD2, S22 and the balun imbalance (table
below).  The flow runs end to end in `make` (build stage `postlayout`); the layout changes of
2026-12-16 (1ff749d -> 51a3fb0) took AM-PM at tt from 27.3 to 10.7 deg (below).  Every failing figure is a row of the unmet
list (spec/unmet.yaml, printed at the end of `make test`); `tests/test_postlayout.py` holds each
spec row per corner as its own test, an expected failure only through that list, so a row that
starts to pass fails CI until it leaves the list.  (The table below was re-run on c87302b on
2026-12-17 with `make`: the same figures to the last digit.)

## Method (dutile/characterise/postlayout.py)
* The array GDS of `dutile.array.flow` (matrix, dummy ring, switch column, bias, merged decoder)
  is extracted by Magic with the kit magicrc: devices as drawn and every routing capacitance to
  substrate and net to net (`ext2spice cthresh 0`), no resistance.
* The decoder's transistors are removed; the nets its T/B outputs drive become the EN ports
  (the benches drive them as they drive the schematic's EN pins), every other decoder node is
  a static logic level tied to VSS with its capacitance kept.
* Every switch transistor is matched to the schematic by a graph match (type, W, L,
  connectivity) and renamed to the schematic name, so the static-latch bench view works as
  for the schematic; a planted mis-size in the extraction is refused (test).
* Capacitances are summed per node pair over the hierarchy; capacitor-only nodes are removed
  by the exact star-mesh transform; the view has the schematic array's name and port order and
  drops into the same benches (`runner.characterise(..., array_text=...)`).
* The balun is its own extracted view (Magic C + our spiral R/L model), as in the balun stage,
  designed against the extracted array's output admittance (self per side and OUTP-OUTN
  transfer, dutile/characterise/yout.py).
* The tile supply row adds the routed decoder at transistor level, per corner (the same bench
  as the characterise stage, `characterise.stage.decoder_supply`), to both columns.

## Results: build stage `postlayout`, n6m4, codes 0 1 2 3 4 8 16 32 48 63

`PYTHONPATH=. .venv/bin/python -m dutile build --bits 6 --stage balun,tile,postlayout` on the
array of commit 51a3fb0 (stages switch..array of 18:31-18:40 UTC) and the balun of 9bbb976,
19:36-20:10 UTC, 6 ngspice jobs on a shared 8-core host; extracted decks 5264 CPU-s, schematic
2413 CPU-s; commit ea06084 added the table.  Both columns through the same benches and the same extracted balun view.

| figure | limit | corner | schematic | extracted | margin (extracted) | |
|---|---|---|---|---|---|---|
| Pout full code (dBm) | >= -3 | tt | -1.30 | -2.99 | +0.01 | PASS |
| | | ff | -1.44 | -2.27 | +0.73 | PASS |
| | | ss | -1.51 | -4.75 | -1.75 | FAIL |
| tile supply, max over codes (mA; array, bias, balun + routed decoder) | <= 6 | tt | 5.426 | 5.997 | +0.003 | PASS |
| | | ff | 5.474 | 6.156 | -0.156 | FAIL |
| | | ss | 5.351 | 5.718 | +0.282 | PASS |
| INL best fit (LSB) | <= 0.5 | tt | 0.268 | 0.353 | +0.147 | PASS |
| | | ff | 0.275 | 0.318 | +0.182 | PASS |
| | | ss | 0.251 | 0.478 | +0.022 | PASS |
| DNL / step error (LSB) | <= 0.5 | tt | 0.028 | 0.045 | +0.455 | PASS |
| | | ff | 0.029 | 0.033 | +0.467 | PASS |
| | | ss | 0.035 | 0.113 | +0.387 | PASS |
| AM-PM (deg) | <= 5 | tt | 1.14 | 10.71 | -5.71 | FAIL |
| | | ff | 0.87 | 8.40 | -3.40 | FAIL |
| | | ss | 2.08 | 11.03 | -6.03 | FAIL |
| HD2 worst code (dBc) | <= -25 | tt | -34.0 | -34.7 | +9.7 | PASS |
| | | ff | -35.2 | -29.2 | +4.2 | PASS |
| | | ss | -35.8 | -23.2 | -1.8 | FAIL |
| S22 worst, mid/full code, LO hi/lo (dB) | <= -10 | tt | -8.6 | -11.0 | +1.0 | PASS |
| | | ff | -6.8 | -12.6 | +2.6 | PASS |
| | | ss | -9.9 | -9.2 | -0.8 | FAIL |
| balun imbalance, ports (dB) | <= 0.5 | tt / ff / ss | | 0.21 / 0.30 / 0.79 | -0.29 (ss) | FAIL |
| balun phase error, ports (deg) | <= 5 | tt / ff / ss | | 3.39 / 5.23 / 1.39 | -0.23 (ff) | FAIL |

Beside (not spec rows): routed decoder 0.272 / 0.281 / 0.265 mA (tt/ff/ss); LO/LOB input load
as the supply current of an LO buffer 3.65 mA extracted against 0.45 mA schematic (LO 415 fF,
LOB 372 fF after extraction: the transmitter's LO buffers must drive ~0.8 pF at 2.5 GHz).
The schematic column fails S22 at every corner: its balun is the one designed for the
extracted array's admittance, 2 x 120 fF per side more than the schematic array shows.

Phase per code (deg), extracted: tt code 0 -101.7 (0.2 mV), 1 -55.3, 2 -53.3, 3 -52.6, 4 -48.7,
8 -48.0, 16 -47.3, 32 -46.2, 48 -45.3, 63 -44.6; ss 1 -80.9, 4 -75.8, 63 -69.9; ff 1 -21.9,
4 -15.9, 63 -13.5.  Two parts at every corner: the binary cells lag the unary ones by 5-7 deg
(the tail wiring, below) and the unary codes drift 2.4-5.9 deg with the code.  Schematic:
within 1.1 / 0.9 / 2.1 deg.

## Re-run on 8c02938 (decoder flow on kit files), `make`, 2026-12-17

The decoder now reads tracks, RC and LEFs from the kit (docs/decoder.md); the array is the same
size (300.73 x 406.7 um) and its extracted output admittance equal within 0.1 uS (108.0 uS +
195.6 fF per side, -60.0 fF OUTP-OUTN).  The balun loop, re-run on it, landed on another
optimum: worst of 9 CAP/RES imbalance 0.87 dB, phase error 3.73 deg (now a pass), S22 -8.57 dB,
Pout -3.58 dBm (c87302b: 0.79 / 5.26 / -9.17 / -3.42).  The tile (1006.60 x 582.81 um =
0.5867 mm2) after extraction, same benches and codes as above (`make` on 8c02938; commit 5bd6cb3
added the table):

| figure | limit | tt | ff | ss |
|---|---|---|---|---|
| Pout full code (dBm) | >= -3 | -3.09 FAIL | -2.29 | -4.87 FAIL |
| tile supply incl. decoder (mA) | <= 6 | 5.997 | 6.156 FAIL | 5.720 |
| INL (LSB) | <= 0.5 | 0.367 | 0.349 | 0.489 |
| DNL (LSB) | <= 0.5 | 0.048 | 0.036 | 0.115 |
| AM-PM (deg) | <= 5 | 10.74 FAIL | 8.49 FAIL | 10.70 FAIL |
| HD2 worst code (dBc) | <= -25 | -33.7 | -30.3 | -22.7 FAIL |
| S22 (dB) | <= -10 | -10.4 | -13.0 | -8.61 FAIL |
| balun imbalance, ports (dB) | <= 0.5 | 0.271 | 0.264 | 0.866 FAIL |
| balun phase error, ports (deg) | <= 5 | 2.10 | 3.71 | 0.33 |

Pout at tt sits on the limit either way (-2.99 / -3.09 dBm with the two balun optima): it is
the unmet row tile.postlayout.pout_fs.tt.  The short test (tests/test_postlayout.py) runs this
balun (tests/cases/balun_2p5G_n6m4_extracted.json, the balun stage's cache of this build).

## What was found and fixed on 2026-12-16 (layout of 1ff749d -> 51a3fb0, balun 9bbb976)

Commit ea06084 added the figures of this section (the postlayout stage at tt and scratch
diagnosis decks on its extracted view, not kept; command lines other than those named here were
not recorded).

Start of the day (layout of 1ff749d, balun of tests/cases/balun_2p5G.json, tt, codes 0 1 2 3 4
8 16 32 48 63): AM-PM 27.3 deg, Pout -3.98 dBm, array supply 5.73 mA (decoder not added), INL
0.41 LSB, HD2 -29.8 dBc, S22 -11.2 dB.  Phase per code: code 0 gave 0.56 mV at 164 deg (an LO
feedthrough of 0.17 LSB), codes 1-3 lagged codes 4..63 by 15-22 deg, codes 4..63 drifted
4.6 deg.

Diagnosis: edits of the extracted netlist (tt, codes 0-4, 63; scratch scripts, not kept),
each against the same run without the edit:

| edit of the extracted view | code 0 | binary cells (codes 1-3) vs code 4 |
|---|---|---|
| none | 0.56 mV | lag 18-25 deg |
| top-level OUTP/OUTN-LO/LOB capacitors replaced by their OUTP/OUTN mean | 0.11 mV | lag 18-25 deg |
| + w1/w2 switches widened to the unary width, dummy loads removed | | lag 20-31 deg (worse) |
| + every capacitor on the w1/w2 tail nets removed (76) | | lag 14 deg |
| + unit cascodes moved into the switch cells (rewired; the tail wire on the cascode source) | | lag 14 deg |
| + dummy gate load 0.4x / removed | | lag 11-12 deg |
| + every internal-net capacitor of the w1/w2 cells removed | | LEAD 41 deg |
| + every internal-net capacitor of the unary cells removed | | unary codes move 44 deg earlier |

So the gate chains' wiring delays every cell by ~45-60 deg at 2.5 GHz, and a ~1 fF difference
on NA and GP between the separately annealed w1/w2 and w4 layouts was most of the binary lag;
the tail wiring was the rest (~5-10 deg); moving the cascode gained nothing over removing the
tail wiring.  The two fixes built:

1. The binary switch cells take the unary cell's row (dutile/switch/layout.py `_plan_from`,
   docs/switch.md): NA/NB/latch nets extract equal to 0.05 fF; GP/GN +0.8/+0.4 fF (dummies).
2. The array's supply buses sit between the output buses and LO/LOB (docs/array.md):
   differential LO coupling 1.26 fF -> 0.01 fF.

Result on the re-laid array (tt, codes 0-4 and 63, the balun of the build at the time, designed
against the previous array): AM-PM 10.3 deg; code 0 0.19 mV; codes 1 / 2 / 3 at -57.0 / -55.5 /
-54.9 deg against code 4 at -51.1 deg.  Codes 4..63 in steps of 4 drift smoothly from -51.1 to -46.7 deg
(4.4 deg, INL 0.35 LSB on that subset).  The same extracted array into a plain 100 ohm per
side load (a diagnosis deck, ideal VCVS to the output) drifts 1.8 deg and gives 0.9 dB less
fundamental than the schematic array (which stays within 0.1 deg): the rest of the drift is
the balun's response to the array's code-dependent output admittance (G per side 45 -> 124 uS
from code 0 to 63 after extraction, 43 -> 85 uS in the schematic; C flat within 3 fF).

3. The balun was designed against the array's self admittance per side only.  The extracted
   output buses couple 57-60 fF from OUTP to OUTN (yout: mutual -8 uS - 60 fF at 2.5 GHz;
   schematic: 20 uS - 0.3 fF), which in differential drive is another 2 x 60 fF per side.  The
   balun's source model now carries the transfer admittance (yout.DacAdmittance).
4. Balun element limits met on the way: the loop pinned Co at the old 6 um cmim minimum (now
   5.0 um: the 4 um TopVia2 landing pad on the PCell's TopMetal1 plate, TV2.c), and took RtN to
   7.1 kohm, 109 um of rppd that made the tile 636 um tall and 0.6054 mm2 (rppd now narrower
   when its body would outgrow the device row).

## What remains, and why
* **ss: the gate chains cannot follow 2.5 GHz with their wiring.**  Pout loses 3.2 dB against
  the schematic at ss (0.8 dB at ff), HD2 at full code falls from -36 to -25 dBc.  The chain
  wiring delays every cell by ~45-60 deg at tt (diagnosis table); the NAND was halved and the
  driver NMOS cut to 0.11 of the switch width for the supply budget, on schematic figures.  A
  stronger chain costs supply, which fails at ff by 0.16 mA already: the LO-rate current of
  the 17 cells is 1.45 mA after extraction against 0.91 mA in the schematic (~0.5 pF switched
  at 1.2 V, 2.5 GHz, most of it wiring of NA/NB/GP/GN).  Closing both needs less wiring per
  cell (the two-row switch cell of docs/switch.md) before the drive can grow.  Measured on the
  extracted view with the NAND devices of every cell at twice their width (an edit of the
  extracted netlist, codes 0 1 4 32 63, same balun; scratch script not kept, commit fd438d2): ss Pout -4.75 -> -3.33 dBm, ss HD2 worst
  -23.2 -> -33.0 dBc, ss INL 0.58 -> 0.43 LSB, the chain delay 25 deg shorter; array supply
  +0.23 / +0.17 / +0.35 mA at tt / ff / ss (tile with the decoder 6.22 / 6.33 mA: FAIL at tt and
  ff), AM-PM 10.7 / 8.4 / 11.0 -> 11.1 / 9.2 / 13.9 deg.
* **AM-PM.**  (a) The binary cells' tails: w1/w2 carry 33/35 fF of tail wiring against
  42-65 fF for cells of 4x the current (C/I 0.50 / 0.26 / 0.16-0.24 fF/uA); removing their tail
  capacitance in the extracted view was worth ~10 deg before the fixes of 2026-12-16 (layout 1ff749d -> 51a3fb0).  A tail
  capacitance proportional to the cell current (padding the unary tails with a MOS capacitor
  to VDD, or shorter binary tails) is the construction that keeps every cell's S-node time
  constant equal over corners.  (b) The unary drift: 1.8 deg into a resistive load, 4.1 deg
  with the balun (its response to the array's code-dependent output conductance).
* **The balun at the cap corners.**  Designed against the full extracted source admittance,
  the loop ends with Co at the smallest cmim unit (40 fF, 5 um) and cannot hold imbalance,
  phase and S22 together at wcs/bcs: the array's output capacitance (196 fF per side + 60 fF
  OUTP-OUTN) is most of what the input resonances can take.  A scratch build with the output
  buses 8 um apart instead of 2 um gave 189 fF + 38 fF (DRC 0, LVS match; not committed: the
  rest of the coupling is the 0.56 um OUTP/OUTN track pair inside every switch cell).
* Resistance is not extracted. The LO spine skew (R and C, dutile/array/skew.py) is measured
  apart: docs/array.md.

## Reproduce
```
make                                  # every stage, postlayout last: build/n6m4/postlayout/postlayout.md
# or the stages alone, on an existing build:
PYTHONPATH=. .venv/bin/python -m dutile build --bits 6 --stage decoder,array,spiral,balun,tile,postlayout
PYTHONPATH=. .venv/bin/python -m dutile.characterise.postlayout --bits 6 --corners tt \
    --codes 0,1,2,3,4,8,16,32,48,63 --jobs 4          # one corner, into build/n6m4/postlayout
```
`pytest -q tests/test_postlayout.py` is the short form: extraction of the test session's array
build (tests/conftest.py array_n6), drop-in view, operating point against the schematic, settled benches at tt on codes 1,
2, 4, 32, 63 with the balun centred against the extracted array
(tests/cases/balun_2p5G_n6m4_extracted.json): one test per spec row (Pout, tile supply with the
routed decoder, HD2, S22, AM-PM), the per-weight phase and the unary drift (bench limits), and
the settling record.  Figures at c7e360b in "Settled, before and after" above.  The long form
(`make mc`) holds every spec row and both bench limits at tt/ff/ss, one test each.

## History: the first three layouts (commits d11953f and ecba132)
### Results, tt-typ-typ, codes 0 1 2 3 4 8 16 32 48 63

Three layouts of the same schematic, each extracted and simulated by the postlayout module at
tt; the exact command lines were not recorded.  Run (a) is of the first layout, before d11953f;
(b) and (c) were run for commit d11953f, which added the table (scratch build directories
`build/pl1`, `build/pl3`, not kept).

| figure | limit | schematic | (a) first layout | (b) switch cell re-laid | (c) + binary cells at the column bottom, 2 um channel |
|---|---|---|---|---|---|
| Pout full code (dBm) | >= -3 | -1.97 | -12.98 | -3.07 | **-3.39** FAIL |
| supply, max over codes (mA) | <= 6 | 5.60 | 7.23 | 6.43 | **6.40** FAIL |
| INL best fit, subset (LSB) | <= 0.5 | 0.095 | 2.88 | - | **0.31** PASS |
| DNL / step error (LSB) | <= 0.5 | 0.086 | 0.42 | - | **0.20** PASS |
| AM-PM (deg) | <= 5 | 1.23 | 67.4 | ~40 (codes 1-3) | **49.0** FAIL |
| HD2 worst code (dBc) | <= -25 | -30.8 | -21.0 | -22.7 (code 1) | **-22.2** FAIL (code 1) |
| S22 worst (dB) | <= -10 | -16.6 | -4.9 | - | **-10.5** PASS |
| balun imbalance / phase (ports) | 0.5 dB / 5 deg | | | | 0.03 dB / 2.6 deg PASS |

(c) phase per code (deg): code 1 -78.0, 2 -59.7, 3 -62.9, 4 -32.2, 8 -31.7, 16 -30.9,
32 -29.9, 48 -29.1, 63 -29.5. Codes 4..63 stay within 3.1 deg; codes 1-3 (the binary cells
alone) lag by 28-48 deg.

#### ff-bcs-bcs and ss-wcs-wcs, layout (c)

`python -m dutile.characterise.postlayout --corners ff-bcs-bcs,ss-wcs-wcs --codes
0,1,2,3,4,8,16,32,48,63 --jobs 5 --schematic-json build/n6m4/characterise_full/results.json`
(14:41-14:50 UTC; schematic column = the full characterisation of docs/characterisation.md;
commit ecba132 added the table).

| figure | limit | ff schematic | ff extracted | ss schematic | ss extracted |
|---|---|---|---|---|---|
| Pout full code (dBm) | >= -3 | -2.09 | -2.96 PASS | -2.14 | -4.14 FAIL |
| supply, max over codes (mA) | <= 6 | 5.63 | 6.49 FAIL | 5.55 | 6.22 FAIL |
| INL best fit (LSB) | <= 0.5 | 0.157 | 0.259 PASS | 0.181 | 0.734 FAIL |
| DNL / step (LSB) | <= 0.5 | 0.112 | 0.244 PASS | 0.107 | 0.465 PASS |
| AM-PM (deg) | <= 5 | 1.13 | 41.6 FAIL | 4.20 | 56.1 FAIL |
| HD2 worst code (dBc) | <= -25 | -35.3 | -23.5 FAIL | -30.4 | -22.8 FAIL |
| S22 worst (dB) | <= -10 | -12.7 | -14.4 PASS | -15.8 | -8.4 FAIL |

At ss the lag of the small cells also bends the INL (0.73 LSB) and the output capacitance
detunes the balun (S22 -8.4 dB, Pout -4.1 dBm).

### What was found and fixed then
1. **Switch-cell wiring** (a -> b). The first switch layout put every device in one row and
   every net on one Metal2 track spanning its terminals over a ~68 um cell: 20-37 fF per latch
   / gate-driver net, which the minimum-size drivers cannot swing at 2.5 GHz (Pout -13 dBm,
   AM-PM 67 deg). Removing only the driver-net capacitances in the extracted view restored the
   schematic's figures (diagnosis decks). The cell was re-laid (docs/switch.md, Layout): worst
   internal net 5.9-6.9 fF, OUTP/OUTN 2.6/2.8 fF per cell.
2. **Tail coupling** (b -> c). With the binary cells at the top of the switch column, the
   weight-1 tail ran next to the weight-2 tail over the column height: 38.6 fF of S-to-S
   coupling. The binary cells now sit at the bottom of the column, next to the binary unit
   row, and the Metal4 tail channel pitch is 2.0 um (docs/array.md). The weight-1 tail is now
   33 fF in all: 13.5 fF to the weight-2 tail (the two Metal5 tracks of the binary unit row,
   0.9 um pitch), 6.1 fF to its own EN track inside the switch cell, 5.9 fF to VSS.

