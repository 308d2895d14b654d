# Switch cell: LO-gated differential pair with retiming latches (issue 5)

Code: `dutile/switch/` (`cell.py` generator, `layout.py` klayout.db layout, `bench.py` ngspice
benches, `stage.py` the `switch` stage of `dutile build`). Tests: `tests/test_switch.py`
(short), `tests/test_switch_sizes.py` (long).

## Ports

`OUTP OUTN VDD VSS S LO LOB EN` (in this order in the subcircuit).

* `S`: tail node, the drain of the cell's cascoded unit source(s).
* `LO`, `LOB`: both distributed by the array; the cell makes no local LOB (one inverter per
  cell would put a cell-dependent LO/LOB skew right at the switches).
* `EN`: data bit from the decoder, retimed inside the cell.
* `VDD`: logic supply and dump target. `VSS`: ground and NMOS bulk (through the substrate).

## Circuit

```
EN --[latch A, transparent LO low]-- QP --[latch B, transparent LO high]-- QN
GP = INV(NAND(QP, LO))   -> MSP: S -> OUTP   on while enabled and LO high
GN = INV(NAND(QN, LOB))  -> MSN: S -> OUTN   on while enabled and LO low
GD = AOI22(QP, LO, QN, LOB) = not(QP.LO + QN.LOB)
                         -> MSD: S -> VDD    on whenever neither GP nor GN is enabled
```

Each latch: input transmission gate, two inverters, feedback transmission gate.

Why two latches. With one latch, the retimed enable changes a latch delay after its LO edge,
in the middle of a half-period whose gate it enables, so the first (or last) half-period of
every state change is cut short. Here each gate's enable has half a period to settle before
its own LO phase begins:
* `QP` changes at the LO fall (data that arrived while LO was high) and is used by GP only from
  the next LO rise;
* `QN` copies `QP` at the LO rise and is used by GN only from the next LO fall;
* the dump gate is on exactly in the half-periods where the active phase's enable is 0, so the
  tail always has a path (make-before-break at the LO edges, see crossing below).

Sequence: enabling (EN set up during LO high) gives one dumped half-period (the LO-low one),
then OUTP, OUTN, OUTP, ...; disabling gives the last OUTN half-period, then dump. Every cell
therefore changes state at the same LO rise, with whole half-periods only.

Disabled cells dump their current into VDD: the source stays in saturation, the supply current
is I_FS whatever the code (dumped current is drawn from VDD through the switch instead of from
the balun centre tap), and the tail node sees the same switch impedance in both states so the
settling and the output phase do not depend on the code (the AM-PM reason of the design
decision). The cost: full-scale supply current at every code.

## Sizing (dutile/switch/cell.py)

Figures of this section: the switch bench of `dutile build --bits 6 --stage switch` on commit
e6928ff, which added them (69.8 uA then); not re-run since.

* Switch width: cell current / 100 uA/um (`J_SWITCH`), L = 0.13 um; 0.7 um per 70 uA unit.
  At 70 uA/um the tail node sat ~40 mV higher but the gate chain needed ~40 % more supply
  current (measured: weight-4 cell 110 uA vs 78 uA at tt), which broke the 6 mA budget. With
  100 uA/um the bench tail node stays >= 0.26 V (weight 1) / 0.31 V (weight 4) at ss while
  enabled (datasheet). Wider devices are split into parallel instances: NMOS at 4 um, PMOS at
  1.8 um (keeps the NWell under 3 um tall; a taller NWell makes the deck generate nBuLay from
  it, sg13g2_maximal.drc `nBuLayGen_sized`, which then violates NBL.a against the ntap1 PCell's
  nBuLay).
* Gate chain: NAND (0.5/0.3 um) and the latch output inverters scale with the switch width
  (factor max(1, W_switch / 1 um)), so cells of every weight have nearly the same
  LO-to-output delay; the AOI22 and the latch cores stay minimum (they only move at state
  changes, no dynamic current in steady state).
* Drivers GP/GN: PMOS 0.4 x W_switch (>= 0.4 um), NMOS 0.15 x W_switch (>= 0.3 um): rising gate
  edges fast, falling edges slow, so GP and GN cross well above VDD/2 (0.77..1.01 V measured):
  make-before-break, the tail node never floats.

## Layout (dutile/switch/layout.py)

Floor plan: one row of separate kit PCells (SG13_dev nmos/pmos, ng = 1, instantiated at build
time), pitch 1.3 um (NMOS, taps) / 1.5 um (PMOS, pSD.b), all top-aligned so that every upward
riser starts at the same height.

* Groups: the row alternates N | P | N | P | ... | N (7 groups, N P N P N P N, in every cell measured below). Every
  PMOS group is its own NWell box with an ntap1, NW_GAP = 1.2 um clearance on both sides;
  every NMOS group has its own ptap1; a tap at the start of each group and after every further
  8 devices (LU.b), never two taps side by side (the ntap1 PCells' nBuLay, NBL.b). The NWell
  boxes are joined by necks to a 0.8 um strip below the row (1 um below every active), so the
  cell keeps one NWell net (the LVS views here and in dutile/array/lvs.py have one PMOS bulk
  net per cell); no NWell part is 3 um wide in both directions (no generated nBuLay).
* Order: a seeded annealing (`layout.plan`, deterministic, SEED = 2) over the device order,
  which also sets the N/P grouping (a new group starts wherever the kind changes), and over the
  source/drain orientation. It minimises, per internal net, x-span + 3 um per riser, summed,
  plus 3 x the worst net. MSN MCN MSP MCP are fixed at the right end, next to the array's
  output buses. Two neighbouring diffusions of one internal net share a riser (Metal2 strap);
  a net that has only one riser left needs no track.
* The binary cells of an array carry the unary cell's gate chain (`array_params`) and take the
  unary cell's row as well (`layout._plan_from`): every chain device and every tap at the
  unary cell's x, with its orientation; the narrower switches sit in the same slots (devices
  are drawn width-vertical and top-aligned, so no x moves).  The dummy gate loads MGLP/MGLN
  sit under their switch, in its own slot (`layout.stacked_dummies`, issue 14): the switch's
  gate poly continues down across a 0.30 um gap onto the dummy's, the dummy's S/D go down to the
  VSS track on Metal1 under the port tracks, and a binary cell takes the unary cell's row
  height, so its footprint is the unary cell's (72.17 x 15.35 um at 66.7 uA).  Magic of the lone
  cells (66.7 uA, C only; tests/test_switch.py `test_binary_cell_chain_wiring_equals_unary`
  run on c7e360b): w1 - w4 within 0.01 fF on GP, GN, NA, NB and
  every latch net.  Before c7e360b the dummies took a row slot left of the
  output block and GP/GN carried their wiring: 2.52 / 3.28 / 3.28 fF and 2.22 / 2.59 / 2.59 fF
  (w4 / w2 / w1, lone cells), in the extracted array +0.78 / +0.38 fF, a binary-cell lag of
  3.4 deg at tt (docs/postlayout.md, issue 14).  Where a dummy does not fit under its switch
  above y = -0.30 um (N = 4, N = 5, N = 6 with 3 MSBs) it keeps a slot left of the output block.
  Annealed each on its own, the binary cells had ~1 fF more on NA and 0.6 fF more on GP, and
  in the extracted array codes 1-3 lagged the unary codes by ~14 deg beyond the tail effect
  (docs/postlayout.md).  Where the unary switch has more fingers than the binary one (N = 4,
  N = 5, N = 6 with 3 MSBs) the extra finger slots stay empty, so no later device moves.  The
  eight array cases of tests/cases/array_layout.json (long list, tests/test_array_layout_sizes.py)
  were built with it (commit c87302b added this result; the command line was not recorded): DRC 0
  (full deck + antenna), LVS match (n4m2, n5m3 and n6m3 again after the empty slots).  Tests:
  tests/test_switch.py `test_binary_cells_take_the_unary_row` (N = 4/6/8) and
  `test_binary_cell_chain_wiring_equals_unary` (Magic, w1 against w4).
* Internal channel (above the row): only internal nets, on Metal2 tracks packed by left-edge
  channel routing (nets whose x-intervals do not overlap share a row). The rows are then ordered
  (all permutations) for the least overlap between adjacent rows plus the shortest risers.
  Row pitch 1.12 um (0.83 um between tracks, against 0.27 um before).
* Port channel (below the row), top down: EN, S, OUTP, OUTN, VSS, VDD, LO, LOB, each on its own Metal2
  row with Metal2.pin + Metal2.text (unchanged names and layer). S, VSS, VDD, LO, LOB and EN run
  the full cell width, because the array extends them from the cell edges. OUTP and OUTN run from
  the output devices to the right edge, where the array continues them, and nothing else is on
  their rows. Their surroundings are symmetric: S | 1.12 | OUTP | 0.56 | OUTN | 1.12 | VSS. The
  OUTN risers are 0.56 um longer than the OUTP ones, and the close pair keeps that difference
  small against their common coupling. EN is the row nearest the devices. With EN at the bottom
  of the channel, the array centred the decoder lower on the EN tracks, and the N = 4 array
  found only one switch-cell gap for the decoder's supply straps (`_decoder_supplies`: "fewer
  than two switch-cell gaps"). With EN on top, all eight array cases of
  tests/cases/array_layout.json draw. That check depends on the switch-cell heights; it
  belongs to dutile/array/layout.py and is still fragile there.
* Port nets leave each device downwards and internal nets upwards, so the long port risers
  (LO/LOB gates, VDD/VSS sources) do not run beside the internal risers. The landing pads of a
  riser grow away from its device's gate contact (M1.b).

Every via, pad and minimum-area dimension is that of the first layout: Via1/Via2 0.19 um,
0.29 um pads, M1/M2 pads sized for M1.d/M2.d.

Extracted wiring capacitance, before (one row, one Metal2 track per net at 0.56 um pitch) and
after. Magic (`dutile.signoff.magic.extract_pex`, kit tech file), total C per node of the flat
netlist, in fF; the internal nets are named by a Metal2 label on their track in a copy of the
GDS. Unit current 66.7 uA (`default_iunit(6)`).  Commit d2b0668 added the table ("after": its layout,
by the method of the commands below; "before": the layout before it); the generator has changed
since (Issue 15 below has the figures of 31682ca):

| net | w1 before | w1 after | w2 before | w2 after | w4 before | w4 after |
|-----|----------:|---------:|----------:|---------:|----------:|---------:|
| QP  | 36.3 | 6.5 | 35.6 | 5.5 | 37.3 | 5.3 |
| QN  | 29.8 | 5.9 | 29.0 | 6.1 | 30.2 | 5.9 |
| XA  | 27.7 | 3.1 | 26.9 | 3.1 | 28.2 | 3.1 |
| XB  | 23.5 | 6.9 | 23.3 | 5.6 | 24.6 | 5.5 |
| QPB | 21.7 | 3.2 | 20.7 | 3.3 | 21.3 | 3.2 |
| QNB | 21.9 | 2.3 | 20.9 | 3.3 | 21.4 | 3.3 |
| NA  | 19.5 | 3.6 | 19.0 | 6.0 | 19.7 | 5.8 |
| NB  | 15.0 | 2.4 | 15.0 | 2.7 | 15.7 | 2.5 |
| GP  | 20.4 | 6.0 | 18.7 | 3.0 | 19.2 | 2.9 |
| GN  | 20.1 | 2.5 | 16.9 | 2.0 | 18.0 | 1.9 |
| GD  | 18.4 | 5.0 | 18.2 | 5.6 | 19.3 | 5.6 |
| DM3 | 5.9 | 1.5 | 6.3 | 2.1 | 7.3 | 2.1 |
| NAM NBM DM1 DM2 | 3.5..5.3 | strap only | 3.7..5.5 | strap only | 4.3..5.8 | strap only |
| OUTP | 2.4 | 2.6 | 1.8 | 2.6 | 1.9 | 2.6 |
| OUTN | 3.6 | 2.7 | 2.3 | 2.7 | 2.5 | 2.8 |
| S    | 3.6 | 12.7 | 3.7 | 12.3 | 3.7 | 12.3 |

The worst internal net (d2b0668) is 5.9 fF at weight 4, 6.1 fF at weight 2 and 6.9 fF (XB) at weight 1.
The last two miss the 6 fF target by 0.1 and 0.9 fF. At 280 uA (N = 4) the weight-4 cell has
its gate chain scaled 11x, 3 PMOS fingers per wide device and a 107 um row. There QP/QN reach
11.2/10.4 fF (the latch output devices are scaled 11x too) and OUTP/OUTN 5.8/5.9 fF. At
16.5 uA (N = 8) the worst net is 6.9 fF (XB). OUTP and OUTN are within 5 % of each other in
every cell. Before, they differed by up to 50 % in the cell, and in the array the OUTP/OUTN
extensions crossed the rest of the cell between the other tracks (OUTN-VDD ~9 fF,
OUTP-OUTN ~9.6 fF per cell, earlier array extraction). Now the output tracks end at the cell's
right edge. The S track now runs the full cell width, because the array connects it from the
left. Before, the cell's S track was short and the array's Metal2 extension crossed the cell
instead, so the cell-level S numbers are not comparable. The array-level S has not been
re-extracted. In the cell, S couples mostly to the full-length EN track next to it (~4 fF of
its 12 fF).

Cell sizes (bounding box, d2b0668): 66.7 uA w1 / w2 / w4: 74.8 x 13.8, 72.2 x 14.5, 72.2 x 15.8 um
(1030..1140 um2, before 1110..1190 um2); 280 uA w4 107.1 x 18.0 um. The N = 6 array with these
cells (`dutile.array.flow.run(make_spec(6), ...)` with the n6m4 decoder, array code at 1f1e40c):
300.4 x 412.9 um, DRC 0 (full deck + antenna), LVS match, enable map clean.

Commands (scratch runs under build/, none committed):

    PYTHONPATH=. .venv/bin/python -c "from pathlib import Path; from dutile.switch import layout; \
      from dutile.switch.cell import SwitchParams; print(layout.build(SwitchParams(iunit=66.7e-6, weight=4), Path('build/sw/c.gds')))"
    # DRC / LVS: dutile.signoff.run_drc(gds, name, dir), run_lvs(gds, layout.lvs_netlist(p, cir), name, dir)
    # C per net: dutile.signoff.magic.extract_pex on a copy with Metal2 labels on the internal
    # tracks (build()["net_tracks"]), then sum the C cards per node (tests/test_switch.py, _net_caps)
    .venv/bin/python -m pytest -q tests/test_switch.py -k wiring_capacitance

tests/test_switch.py (`test_switch_layout_wiring_capacitance`, weight-4 cell at 66.7 uA) holds the worst
internal net at WIRE_C_MAX_FF = 10.0 fF: the static latch nets QP / QN measure 8.2 / 9.0 fF with the
activity-weighted placement (Issue 15 table below, 31682ca), against 37.6 fF for the old layout;
the nets charged at the LO rate (NA NB GP GN NAM NBM DM3), summed, at ACTIVE_C_MAX_FF = 13.0 fF
(12.0 fF measured); OUTP and OUTN each at OUT_C_MAX_FF = 3.0 fF and within 10 % of each other
(WIRE_C_MAX_FF and ACTIVE_C_MAX_FF since 1f483aa).

LVS netlist (`layout.lvs_netlist`): written from the same device list as the Hdl21 netlist,
flat M cards, NMOS bulks on net SUB and PMOS bulks on NW, plus one ptap1 (VSS-SUB) / ntap1
(VDD-NW) device per tap PCell, because the kit deck extracts the tap PCells as 2-terminal tap
devices (`tap_extraction.lvs`). The simulation netlist (`cell.spice_netlist`, Hdl21 /
ihp-hdl21) ties the bulks to VSS/VDD directly.

### Issue 15: a two-row cell tried (not taken)

Baseline, one-row cell of 31682ca, lone cells at 66.7 uA as the array builds them
(`array_params(default_iunit(6), w, 4)`), Magic C per net by the `cell_caps` method of
tests/test_switch.py (`_extracted_net_caps`).  These are the figures of the generator at 31682ca; the
table above is older (before the activity-weighted placement): the worst nets are now QP / QN
at 8.2 / 9.0 fF, as the comment of `WIRE_C_MAX_FF` in tests/test_switch.py says.  Two-row
prototype: commit 282c916 (same method, same cells).  fF:

| net | w1 one-row | w1 two-row | w2 one-row | w2 two-row | w4 one-row | w4 two-row |
|---|---:|---:|---:|---:|---:|---:|
| QP | 8.20 | 8.29 | 8.20 | 8.29 | 8.20 | 8.29 |
| QN | 8.98 | 8.16 | 8.98 | 8.15 | 9.01 | 8.18 |
| XA | 2.50 | 5.99 | 2.50 | 5.99 | 2.50 | 5.99 |
| XB | 3.44 | 3.92 | 3.44 | 3.92 | 3.44 | 3.92 |
| QPB | 3.43 | 2.25 | 3.43 | 2.25 | 3.43 | 2.25 |
| QNB | 2.58 | 2.05 | 2.58 | 2.05 | 2.58 | 2.05 |
| NA | 2.47 | 3.52 | 2.47 | 3.52 | 2.47 | 3.52 |
| NB | 3.12 | 2.45 | 3.12 | 2.45 | 3.12 | 2.45 |
| GP | 2.51 | 2.42 | 2.51 | 2.42 | 2.52 | 2.42 |
| GN | 2.21 | 1.76 | 2.20 | 1.76 | 2.22 | 1.77 |
| GD | 2.11 | 3.61 | 2.11 | 3.61 | 2.10 | 3.61 |
| DM3 | 1.75 | 2.53 | 1.75 | 2.53 | 1.75 | 2.53 |
| sum of the 12 | 43.32 | 46.96 | 43.31 | 46.94 | 43.36 | 46.99 |
| LO | 19.93 | 13.80 | 19.93 | 13.80 | 19.93 | 13.80 |
| LOB | 17.33 | 12.22 | 17.33 | 12.22 | 17.33 | 12.22 |

The goal (every chain net and the sum at most half the one-row figure: sum <= 21.7 fF, QP
<= 4.1, GN <= 1.1 fF, ...) is not met; the two-row cell is worse in sum (+3.6 fF) and it is
not the cell: the branch keeps the one-row generator.  The prototype: an N row (top-aligned,
as the one-row cell, so the port channel and the stacked dummies keep their y), an internal
channel, a P row in one NWell strip (tallest P element + 1.2 um) with a Metal1 VDD rail and
one Metal3 drop to the VDD port track; every PMOS above an NMOS of its gate net (the LO / LOB
devices 4 + 4 per phase, so the P devices need no LO riser), one poly line per column across
the channel; the column order, pairing and orientations annealed; the channel routed by
left-edge with vertical constraints.  Measured there: 39.2 x 20.1 um against 72.2 x 15.4 um
(787 against 1108 um2), LO / LOB wiring 31 / 29 % lower.  Kit DRC clean and LVS match for the
lone w4 cell at 66.7 uA (a9c4944) and the w1 and w2 array cells at 66.7 uA (282c916); at
280 uA w4 (N = 4) the build stops on a cycle of vertical constraints (EN, QN, QP) that the
router cannot order (the annealing cost carries a penalty for such a cycle; why the annealed
plan kept one was not found).  Neither the other sizes nor an array were built with it.

Why it lost: every net with N and P terminals crosses the whole channel (the N riser and the
P riser add to its height), the channel took 7 rows (about 10 um) for 14 tracks, and the two
risers of one column run 0.51 um apart over that height (XA 2.5 -> 6.0 fF, GD 2.1 -> 3.6 fF;
GD-DM1 coupling 0.82 fF in a9c4944).  Track pitch 0.56 um instead of 1.12 um made it worse
(60.3 fF in sum, w4).  What is left: a cell whose N-P pairs connect inside their column on
Metal1 without crossing a channel (standard-cell style: the inverter, NAND and driver outputs
need no track), so that only the nets that really span the cell (QP, QN with the
compensation devices MCP / MCN at the output end, LO, LOB) take tracks, in a channel of 2-3
rows; QP and QN each reach 10 or more terminals and bound the sum.

Commands (scratch under /tmp, none committed):

    # per-net C of w1, w2, w4 at 66.7 uA: tests/test_switch.py::_extracted_net_caps on
    # array_params(default_iunit(6), w, 4), summed over the 12 nets above
    # DRC / LVS of a lone cell: layout.build, layout.lvs_netlist, dutile.signoff.run_drc / run_lvs

## Benches (dutile/switch/bench.py)

ngspice transient, kit models per corner (`kit.Corner.lib_lines()`), results by `wrdata`.
Bench-only ideal elements: supplies, LO/LOB (25 ps edges), EN (PWL), the reference current of
the tail mirror and the cascode bias (VBC = 0.8 V). Tail: sg13_lv_nmos mirror (L = 0.5 um)
+ cascode. Outputs: 125 ohm each to 1.2 V (the balun's 250 ohm differential).

* Fundamental per side: Fourier of OUTP current over 6 settled periods, compared with
  (2/pi) x the tail current the bench actually delivered (mean of OUTP+OUTN; the bench
  mirror is 3..12 % off the nominal current over corners, measured at e6928ff) and, for information, with the
  nominal (2/pi) x weight x iunit.
* Symmetry: OUTP vs OUTN fundamental (dB) and the duty of iP - iN > 0.
* Crossing point: value of GP where GP = GN, minimum over the window.
* Disabled: fundamental of OUTP/OUTN and current drawn from VDD over 3 periods before enabling.
* Delay: EN set up mid LO-high; delay = LO rise (50 %) at which the cell must switch -> OUTP
  current at half the cell current. Steady delay = phase of the OUTP fundamental against an
  ideal LO square wave.
* Supply current of latch + drivers: mean current from the cell's VDD while enabled (the
  dump switch is off; the load current comes from a separate source). LO/LOB load: charging
  current drawn from the LO/LOB sources (what an LO buffer spends on the cell).
* Setup/hold: bisection (2.5 ps) of the EN edge against the LO rise at which the cell changes
  state; good = output event within 10 ps of nominal.

## Results (n6m4 at iunit 69.8 uA, 2.5 GHz; `dutile build --bits 6 --stage switch`)

Run: `dutile build --bits 6 --stage switch` on commit 3577126, which added the table, when the
default unit current was 69.8 uA.  The cells have changed since (the compensation gates of
cd3b21e, the unary gate chain in every cell of 33f9ba7, 66.7 uA since d056b36); the table was not
re-run.  The "target" column is the one of that commit: tests/test_switch.py now holds the
weight-1 cell at 66.7 uA, tt, at 1.00 <= fundamental / ((2/pi) I_tail) <= 1.13 (measured there
1.111 / 1.098 / 1.126 at tt / ff / ss, weight 4 1.065 / 1.058 / 1.073; test comment, 2ba62f7 and
80445cb).

Sign-off: the weight 1, 2 and 4 cells are DRC clean (kit deck, no density) and LVS match.
`tests/test_switch_sizes.py` (long) also signs off 20 uA (w1, w4), 250 uA (w1, w4) and
500 uA (w4).

| figure | target | w1 tt / ff / ss | w4 tt / ff / ss |
|---|---|---|---|
| fundamental per side / (2/pi) I_tail | 1 +- 0.10 (at 3577126) | 1.08 / 1.07 / 1.10 | 1.06 / 1.06 / 1.07 |
| OUTP/OUTN fundamental imbalance | <= 0.1 dB | 0.030 / 0.027 / 0.032 dB | 0.017 / 0.016 / 0.018 dB |
| duty of iP - iN > 0 | 0.5 +- 0.01 | 0.499 / 0.499 / 0.498 | 0.500 / 0.500 / 0.500 |
| GP/GN crossing (min) | >= 0.6 V | 0.83 / 0.77 / 0.87 V | 0.99 / 0.96 / 1.01 V |
| tail node S min, enabled | >= 0.25 V | 0.30 / 0.35 / 0.26 V | 0.35 / 0.39 / 0.31 V |
| tail node S min at the enable edge | info | 0.22 / 0.27 / 0.16 V | 0.27 / 0.32 / 0.23 V |
| disabled OUTP fundamental / enabled | <= 0.01 | 5e-5 / 4e-5 / 6e-5 | 8e-5 / 6e-5 / 9e-5 |
| disabled: current from VDD / I_tail | 1 (dumped) | 1.00 / 1.00 / 1.00 | 1.00 / 1.00 / 1.00 |
| LO rise -> output, enable edge | info | 70 / 58 / 86 ps | 66 / 56 / 78 ps |
| LO -> OUTP, steady (fundamental phase) | info | 80 / 68 / 96 ps | 84 / 71 / 98 ps |
| latch + driver supply current | budget | 31 / 32 / 31 uA | 78 / 79 / 78 uA |
| LO + LOB charging current | info | 29 / 30 / 28 uA | 47 / 49 / 45 uA |

* Delay spread over corners (enable edge): 25.3 deg (28 ps) for w1, 20.3 deg (23 ps) for w4.
  This is a phase common to all cells at a given corner (a static phase offset of the
  transmitter), not code-dependent phase.
* Latch (w4): setup 114 / 88 / 146 ps before the LO rise at which the cell switches, hold
  -58 / -45 / -76 ps after the previous LO rise: valid EN window 344 / 358 / 331 ps of the
  400 ps period (tt / ff / ss).
* Supply at full code (3577126, 69.8 uA): 15 x 78 uA + binary cells = 1.25 mA of gate chain + 4.4 mA I_FS =
  5.65 mA against 6 mA (margin 0.35 mA) without the LO distribution buffers; the cells load
  LO/LOB with a further ~0.8 mA-equivalent of charging current (15 x 47 uA + LSBs) that the LO
  buffers will draw. Together that exceeds 6 mA: the LO tree is the next budget question.

## Output-capacitance compensation and the weight-1 gate trim (AM-PM, commit cd3b21e)

Run: the yout bench (`dutile.characterise.yout`) and the switch bench (`dutile/switch/bench.py`)
on commit cd3b21e, which added the two tables below and the array result; the scripts that swept
k and the gate load were not committed.  The later paragraphs name their commits.

The array's AM-PM was 7.0 / 8.6 / 5.4 deg (tt / ff / ss, N = 6 with the balun), and two
mechanisms made it, found with the benches below (all ngspice, kit models):

1. **Code-dependent output capacitance.** An enabled cell's conducting switch is a common-gate
   stage on the high-impedance tail node S; looking into its drain the output sees the tail
   capacitance divided by the switch's intrinsic gain, C_S / (gm ro), ~3.6 fF per weight-4
   cell at 2.5 GHz; a disabled cell (both switches off) shows only overlap and junction. The
   LO-averaged capacitance per side therefore rose 27 fF from code 0 to 63 (yout bench,
   `dutile.characterise.yout`, static-latch view), i.e. a phase that fell steadily with code
   (40.4..47.7 deg over codes 1..63 at tt) - not swing compression, which a run with a
   resistive load and a balun with equal back-termination halves both ruled out (the slope was
   the same at small swing).
   **Fix:** every cell carries two NMOS gates `MCP` / `MCN` (gate on OUTP / OUTN, source and
   drain on the retimed enable QN, L = 0.26 um, area K_COMP = 0.05 um^2 per 69.8 uA of cell
   current). Disabled (QN = 0) the channel is inverted and the output sees Cox W L to an AC
   ground; enabled (QN = VDD) it is off. No DC current, no switching power (QN only moves when
   the code does). Measured LO-averaged C per side (fF), codes 0 / 32 / 63:

   | k (um^2 per unit) | tt | ff-bcs-bcs | ss-wcs-wcs |
   |---|---|---|---|
   | 0 (no compensation) | 35.9 / 50.8 / 62.8 | | |
   | 0.05 (L 0.26, chosen) | 80.4 / 81.7 / 80.2 | 81.3 / 80.0 / 76.8 | 79.6 / 84.1 / 84.7 |
   | 0.06 (L 0.26) | 88.7 / 87.4 / 83.5 | | |

   The price: ~45 fF more static capacitance per side, which the balun's shunt capacitors
   absorb (it is designed with the measured DAC admittance, docs/balun.md).
2. **Weight-1 cell leads.** Its gate chain is clamped at the minimum sizes drawn for a 1 um
   switch (W_CHAIN) while its switch is 0.7 um: its gate edges come early. **Fix:** a dummy
   gate `MGLP` / `MGLN` (S/D on VSS) of W_CHAIN - W_switch on GP and GN, so the chain sees the
   load it is drawn for. Switch bench, phase weight 1 minus weight 4 (deg):

   | gate load | tt | ff-bcs-bcs | ss-wcs-wcs |
   |---|---|---|---|
   | none (before) | +3.15 | +3.46 | +2.32 |
   | 0.2 um | +1.16 | +1.82 | +0.03 |
   | 0.3 um (W_CHAIN - W_switch) | +0.19 | +1.03 | -1.13 |
   | 0.4 um | -0.86 | +0.18 | -2.38 |

   The remaining corner spread belongs to the minimum-size chain; the stage's own target
   PHASE_W_MAX is 1.5 deg (was 1.0).  In the array (unit-source tails, the balun as load) the
   full-width rule left the weight-1 cell lagging (code 1 against code 4: -1.2 / +0.2 / -3.6 deg
   at tt / ff / ss), so the load is GATE_LOAD_FRACTION = 0.6 of the missing width, but never
   narrower than W_MIN = 0.3 um: the cell layout draws contacted devices of at least 0.3 um (a
   0.2 um PCell broke Act.c / Gat.d / M1.b and LVS W in the weight-1 cell).  At 66.7 uA the rule
   gives 0.3 um (the 0.2 um it would otherwise give measured 0.44 / 1.28 / 2.49 deg of array
   AM-PM over codes 1 2 4 16 63, commit 5268d45; the 0.3 um figures are the characterisation's). Tried and dropped: LSB cells drawn with the unary cell's
   switch (low current density: the weight-1 cell then lagged 11.5-14.6 deg), the gate chain
   scaled below 1 um by longer devices (lagged 18-21 deg), a longer driver NMOS (no effect),
   a scaled AOI dump gate (no effect).

Array result (transistor level, old balun, 69.8 uA, codes 1 2 4 8 16 32 48 63; commit cd3b21e): AM-PM 1.30 /
1.99 / 2.51 deg at tt / ff-bcs-bcs / ss-wcs-wcs (was 7.25 / 8.59 / 6.03), supply unchanged
(5.92 / 5.95 / 5.88 mA at full code).

Supply (commit 5975230): with the routed decoder in the bench (0.2-0.27 mA) the tile drew 6.2 mA
at full code.  Cheaper gate chains were measured on the switch bench (weight-4 cell, tt: 78.4 uA): J_SWITCH
120 uA/um 66.2 uA (tail node -30 mV: ss weight-1 S min 0.216 V), driver PMOS 0.3 x W 73.3 uA,
NAND at half size 67.6 uA but the weight-1 cell then leads 7-8 deg (its chain is on minimum
sizes).  None was taken: the full-scale current went from 4.4 to 4.2 mA instead (params.py), a
single knob whose cost is output power (1.1 dB of margin at transistor level before it). Codes 4..63 stay within 0.6 deg at every corner; the rest is
code 1 (the weight-1 cell) and code 2.

## Known shortfalls (open)

* Phase of the weight-1 cell vs the weight-4 cell: trimmed by a gate load (above) to +0.2 / +1.0 /
  -1.1 deg; a cure by construction (every cell from weight-1 slices) would cost ~3x the
  gate-chain supply current and is not affordable in the 6 mA budget.
* Fundamental 6..10 % above (2/pi) x I_tail: gate-drain feedthrough of the rail-to-rail gate
  swing into the outputs (Cgd x dV/dt at the LO rate, in phase with the steering). It scales
  with the number of enabled cells (a gain term, not a nonlinearity). At 66.7 uA (the switch
  bench of tests/test_switch.py, commit 2ba62f7) it is
  11.1 / 9.8 / 12.6 % for the weight-1 cell, 9.1 / 8.0 / 10.4 % (weight 2) and 6.5 / 5.8 / 7.3 %
  (weight 4) at tt / ff / ss: the binary LSBs are ~0.05 LSB heavy (a DNL term; the array's
  INL/DNL rows carry the spec).
* Enable edge: the first output half-period arrives 10..20 ps earlier than the steady-state
  edge (dump -> OUTP handover instead of OUTN -> OUTP), and the tail node dips to 0.16 V (w1, ss)
  for a moment at that handover. Its effect on the array's AM-PM has not been simulated.
* Benches drive the outputs into 125 ohm to 1.2 V, so the drains stay near 1.2 V; the
  0.85 V drain swing of the full array is not in this bench (the switch stays saturated as long
  as the drain is above the tail node by its Vdsat; the unit-source compliance at 0.8 V is the
  unit-cell bench's job).
* No post-layout (extracted) simulation of the cell, no LEF, no Verilog-A view yet.
* The layout is a one-row channel-routed cell (~1030..1150 um2 per cell at 66.7 uA), not
  pitch-matched to the unit source or the array. Internal wiring (d2b0668) was 6.9 fF worst at
  weight 1 (target 6 fF) and 11 fF at 280 uA weight 4; with the activity-weighted placement the
  static latch nets QP / QN are 8.2 / 9.0 fF (31682ca). A two-row floor plan was tried in
  issue 15 and not taken (above).
