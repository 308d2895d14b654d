# Unit current source and dummy / edge / corner cells (issue 5)

Code: `dutile/unitcell/` (sizing.py, netlist.py, layout.py, cells.py, benches.py, stage.py).
Build stage `unitcell` (`dutile build --stage unitcell`), tests `tests/test_unitcell.py`.

## Circuit

Cascoded NMOS unit source, ports `D VBN VBC VSS` (bulk = VSS):
`xs` (sg13_lv_nmos, source, gate VBN) under `xc` (sg13_lv_nmos, cascode, gate VBC); D is the
switch cell's tail node S.  Binary LSB weights and unary MSB cells are **parallel unit
sources** (a weight-2^k cell = 2^k separate unit instances, each with its own mismatch draw), as
fixed in the design decisions; no fractional units and no W scaling, so every weight is built
from the same matched device.

## Sizing (`dutile.unitcell.sizing.size_unit(iunit, bits) -> dict`)

1. Matching target: 3 sigma of the mid-scale INL (sqrt(2^N)/2 * sigma_u LSB) held at 0.25 LSB,
   half of the 0.5 LSB limit: sigma_u <= 1 / (6 sqrt(2^N)) = 2.08 % at 6 bits.
2. Pelgrom constants are read at run time from `libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib`
   lines 20-23 (`sg13g2_lv_nmos_delvto_mm = 0.0039`, `_factuo_mm = 0.005`, `_dw_mm = 4e-9`,
   `_dl_mm = 2e-9`), applied per instance by `sg13g2_moslv_mod_mismatch.lib` lines 87-88 as
   `agauss(0, delvto_mm/sqrt(m*l*w*1e12), 1)` (one-sigma values, line 64): A_VT = 3.9 mV um,
   A_beta = 0.5 % um.  sigma(I)/I^2 = (gm/Id A_VT)^2/WL + A_beta^2/WL + (dW/W)^2 + (dL/L)^2.
3. Source at gm/Id = 10 /V (moderate inversion, VGS ~ 0.43 V at tt); the current density at
   that gm/Id and L comes from a gm/Id sweep of the kit model (ngspice, tt, VDS = 0.27 V,
   W = 10 um at 8 lengths) - no typed-in mobility.  (Figures of this list: the unitcell stage at
   commit 7f9d016.)  Area from step 2 (x1.15 for the dW/dL terms),
   W/L from the density; L >= 1 um.  L = 0.5 um was tried first: channel-length modulation of
   the source alone then held the 1 % compliance at 0.37-0.38 V, equal to the switch tail
   voltage at ss of the switch of that time (0.381 V; the switch the build draws now gives
   0.279 V, below): no margin.  With L = 1 um the compliance is 0.33 V and matching gains 2x margin (sigma 1.1 % at 69.8 uA; the
   hand analysis's W/L = 11.63/1.0 um, sigma 1.15 %, is close).
4. Cascode L = 0.3 um at gm/Id = 15 /V (small Vdsat); same finger count rule (even ng, fingers
   <= 4 um).
5. Bias: VBN from iunit into a low-voltage cascode replica (source + cascode in series, source
   gate tied to the top of the replica), VBC swept so that the source drain X sits at 0.27 V
   (target 0.25-0.35 V, the datasheet row "source drain VX" below).  In the benches VBC comes from a diode-connected sg13_lv_nmos
   (L = 1 um, width iterated at tt to give that VBC at iunit), so VBC tracks VT over corners.
   Reference currents in the benches are ideal (bench only); the array's bias generator is not
   part of this cell.

Sizing by `size_unit` in the unitcell stage (run: `dutile build --stage unitcell` and the same stage
at 20 uA and 200 uA, commit 7f9d016, which added this table; the command that set 20 and 200 uA
is not recorded; not re-run since):

| iunit | bits | source W/L (ng) | cascode W/L (ng) | sigma target | Pelgrom | VBN / VBC (tt) | cell pitch |
|---|---|---|---|---|---|---|---|
| 20 uA | 6 | 3.91/1.05 um (2) | 4.12/0.3 um (2) | 2.08 % | 1.95 % | 0.432 / 0.690 V | 6.51 x 7.895 um |
| 69.8 uA | 6 | 13.04/1.0 um (4) | 14.36/0.3 um (4) | 2.08 % | 1.11 % | 0.427 / 0.681 V | 9.17 x 10.73 um |
| 200 uA | 5 | 37.35/1.0 um (10) | 41.16/0.3 um (12) | 2.95 % | 0.67 % | 0.424 / 0.681 V | 17.45 x 11.045 um |

(200 uA is run at 5 bits: at 6 bits the full scale, 12.6 mA, is above the compiler's IFS_MAX.)

## Layout (klayout.db, kit PCells `nmos` from SG13_dev instantiated at build time)

Unit cell, bottom to top: Metal1 VSS rail over a p+ substrate tap strip across the full width
(every cell carries its own tap: LU.b); source PCell, outer S/D strips down to the rail on
Metal1, inner strips (X) to a Metal2 strap; source and cascode gate poly bars with contacts and
Metal1 bars; cascode PCell, outer strips (X) on a Metal2 strap tied to the source strap by a
Metal2 spine on the left, inner strips (D) up on Metal1 to a Metal1+Metal2 D bar (pin D,
Metal2).  VBN and VBC are Metal3 columns over the full cell height on the right (pins on
Metal3); the gate bars reach them with Via1+Via2 stacks.  Cells abut: the VSS rails/taps join
in x, the bias columns join in y; Activ is kept 0.15 um in from the cell ends and pSD runs to
them, so abutted taps meet Act.b and pSD.b.

- **dummy**: the same drawing (same devices, same density and surroundings) with gate bars, X and
  D tied to VSS through a Metal2 spine: conducts nothing; VBN/VBC columns pass through.
- **edge_tb** (cell width x 1.2 um), **edge_lr** (1.2 um x cell height), **corner** (1.2 x 1.2 um):
  guard cells, a p+ tap under Metal1 VSS made a kit `ptap1` substrate tie (Substrate marker +
  `sub!` text), so they compare in LVS on their own (netlist: `R1 VSS sub ptap1 A= P=`, written
  directly - ptap1 has no Hdl21 primitive).  edge_tb carries the bias columns through; its
  `edge_tbbus` variant (bottom row of the ring) adds Metal4 VBN/VBC buses with Via3 to every
  column, so the bias enters the matrix from outside the ring.
- **ring** (a check, not a product): 2x2 units inside a one-site dummy ring inside the guard
  edges and corners, all by abutment: DRC of the assembly proves the pitch; LVS compares it with
  a netlist where the guard ties' substrate node is a port tied to VSS (in the assembly the
  substrate is one node with every unit's tap).

Netlists: Hdl21 (`netlist.UnitSource/DummySource`, plain class + `UnitParams` dataclass, ihp-hdl21
`LV_NMOS`) -> SPICE; `netlist.to_cdl` rewrites it for the kit LVS reader (title line, no `+`
continuations, unquoted values, M elements: the reader only maps M lines to its MOS class).

## Benches (ngspice decks from Python templates, results via `wrdata`)

- current at D = VDD for VDD = 1.08 / 1.2 / 1.32 V and at D = VDD - 0.35 V (swing trough), per
  corner; the unit's only supply dependence is through D (bias from the replica).
- compliance: D swept 0..1.32 V; the lowest D where the current stays within 1 % of the
  saturated line (linear extrapolation of I(D) around 1.2 V).  Limit = the switch tail voltage
  at ss minus 30 mV (benches.TAIL_DIP) for the tail dip at the LO crossing, the tail being that
  of the hand analysis's switch headroom bench for the switch the build draws: read from the
  hand stage's `hand.json` of the same build, or, without it, that bench run by the stage
  itself (dutile.hand.switch_headroom); no typed value stands in.  It is the bench limit
  `compliance_headroom` of spec/spec.yaml (tail at ss - 30 mV - compliance >= 0), judged by
  stage.compliance_margin in the datasheet and in tests/test_unitcell.py
  (test_compliance_below_switch_tail, the default size at tt, ff and ss; the judgement's
  just-past and just-inside pairs, tests/fixtures/c-compliance).  The default size misses it
  (below, and spec/unmet.yaml n6m4.unitcell.compliance.*).
- DC output resistance (slope 1.1..1.3 V) against (2^N)^2 R_L / (4 * 0.25 LSB), R_L = 125 ohm
  per side (single-ended INL from finite Rout held at 0.25 LSB; the switch adds more cascoding).
- Rout and Cout at 2.5 GHz from a one-point AC analysis at D = 1.2 V (Y = I/V).
- mismatch MC: N separate unit instances (per-instance draws, `_mismatch` libraries) on one
  replica bias, seed 5 (`setseed`, `reset`, `op`), sigma(I)/I with its chi-square 95 % interval.

## Datasheet, iunit = 66.7 uA, 6 bit (the default size)

Run: `HOME=$(mktemp -d) DUTILE_JOBS=5 make` on a clean clone of a1b837b
(build/n6m4/unitcell/datasheet.md, the unit-cell stage with the build's hand.json: switch tail
0.332 / 0.387 / 0.279 V at tt / ff / ss); `make` on 62c65d4 (empty build folder, the limit then
already read from hand.json by the datasheet but not by the test) wrote the same table.  The
compliance row's limit is the switch tail at ss less 30 mV.

| figure | target | tt-typ-typ | ff-bcs-bcs | ss-wcs-wcs | margin | pass |
|---|---|---|---|---|---|---|
| I unit, D = VDD, VDD 1.08..1.32 V | 66.70 uA +-5 % | 67.72..67.96 uA | 67.82..68.06 uA | 67.61..67.85 uA | +3.0 %-pt | yes |
| I unit, D = VDD - 0.35 V (swing bottom) | 66.70 uA +-5 % | 67.26 uA | 67.38 uA | 67.15 uA | +4.0 %-pt | yes |
| compliance (1 % below saturated line) | <= 0.249 V (switch tail at ss 0.279 V - 30 mV) | 0.328 V | 0.328 V | 0.328 V | -0.079 V | NO (listed) |
| source drain VX (D = VDD) | 0.25..0.35 V | 0.277 V | 0.278 V | 0.276 V | +0.026 V | yes |
| Rout DC at D = 1.2 V | >= 512 kohm | 993 kohm | 1022 kohm | 992 kohm | x1.94 | yes |
| Rout at 2.5 GHz | info | 86.7 kohm | 89.1 kohm | 85.1 kohm | - | - |
| Cout at 2.5 GHz | info | 8.88 fF | 8.77 fF | 8.98 fF | - | - |
| VBN / VBC (replica bias) | info | 0.428 / 0.681 V | 0.382 / 0.632 V | 0.476 / 0.734 V | - | - |
| sigma(I)/I, MC 60 instances, seed 5 (tt) | <= 2.08 % (Pelgrom 1.13 %; hand analysis 1.18 %) | 1.08 % (95 % CI 0.92..1.32) | | | x1.93 | yes |
| INL 3 sigma from MC sigma | <= 0.5 LSB | 0.130 LSB | | | +0.370 LSB | yes |
| DRC (full deck, no density) / LVS: unit, dummy, edge_tb, edge_lr, corner, ring | 0 / match | 0 / match (all six) | | | - | yes |

The compliance is missed at every corner: the switch of the unary cell (W 2.22 um per MSB cell
at L 0.13 um, hand analysis) puts its source at 0.279 V at ss, below the 0.328 V the unit needs.
Issue 35 reports a second look outside the project's benches, not run by its tests: an
operating point of the generated array at ss (IREF into its pin, full code, LO high, outputs at
VDD) puts the unary tail at 0.282 V, where one unit source with that bias is 1.65 % below its
saturated line.  Earlier
text here held the compliance against 0.351 V, the tail of an earlier switch
(0.381 V at ss), typed into the benches: that number is gone.  What would give the headroom (a
wider switch, a lower source overdrive, a cascode at lower Vdsat) is not done; the rows stay on
the unmet list with this figure.

The same stage at 20 uA (6 bit) and 200 uA (5 bit), commit 7f9d016 (command not recorded), passes every row, all six cells DRC 0 / LVS
match (compliance 0.326 / 0.328 V at ss, MC sigma 1.89 % vs Pelgrom 1.95 %, 0.62 % vs 0.67 %).

## Not done / known limits

- MC only at tt and 27 C; no temperature sweep.
- No parasitic extraction of the unit cell yet (X-node and D-bar capacitance after layout).
- Source and cascode are separate PCells joined by metal (no shared diffusion): X carries more
  capacitance than a merged stack would.
- The +1.5..+3 % current offset against iunit is the replica's cascode VDS (VBN - VX) differing
  from the units' - it is a common gain error, not a mismatch; the array's own bias generator
  decides the final value.
- `dutile.signoff.run_lvs` does not clear old logs and the kit deck appends to `<cell>.log`:
  a reused run directory can read a stale verdict.  `cells.signoff_cell` works around it by
  starting from an empty run directory (the foundation runner is not ours to change).
