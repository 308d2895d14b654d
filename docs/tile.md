# Finished tile, N = 6 (issue 8, "Tile")

Code: `dutile/tile/layout.py` (placement, routing, pins), `dutile/tile/fill.py` (our own
density fill), `dutile/tile/lvs.py` (tile LVS view from the blocks' LVS views),
`dutile/tile/flow.py` (build stage `tile`).  Test: `tests/test_tile.py` (in `make test`).

The tile is assembled from the GDS the earlier stages build, never redrawn:
`build/<size>/array/<array top>.gds` (stage `array`, decoder merged) and
`build/<size>/balun/balun.gds` (stage `balun`).  Both are copied into the tile as subcells
(klayout.db `copy_tree`), placed, routed and filled; the fill is generated at build time.

## Floorplan (n6m4, um, tile origin at the lower-left corner)

Dimensions in this section are those of the tile the tile stage built at commits 2c69e17 /
23278e6 (which added them), before the re-laid array; the tile of the figures below (656b983) is
1001.37 um wide.

```
 y
582.8 +-----------------------------+--+--+--+--+----------------------------------------------+
      | pins extended to the top:   |  |  |  |V |                                              |
      | M[..] L[..] CLK RST_N (M4)  |  |  |  |D |  L3 (OUTP-VDD)          Lm (M-VDD)           |
      | LO LOB (M3); VDD/VSS M3->TM1|  |  |  |D |  spirals in IND, no fill                     |
444.0 +-----------------------------+  |V |  |  |                                              |
      | DAC array + decoder         |R |S |O |  |  MIM Cp Co C1a C1b Cn Cb Cdec, rppd Rt Rb      |
      | (its own GDS, 281.1 x 444.0)|F |S |U |  |                                              |
      |  TM1 buses OUTP/OUTN at     |  |  |T |  |  L1 (OUTP-O)            L2 (OUTN-VDD)        |
      |  x 264.4-266.9 / 268.9-271.4|  |  |  |  |                                              |
  0.0 +-----------------------------+--+--+--+--+----------------------------------------------+
      0                        281.1  gap 23.0 304.1                                       945.7
```

* **Array** at the origin (its bounding box 281.07 x 444.04 um); **balun** (641.65 x 582.81 um)
  to its right, bottoms aligned.  The gap (23.0 um) holds, left to right: the OUTP/OUTN
  TopMetal2 column (x 284.07-288.07), the VSS TopMetal1 vertical (290.07-295.07), the OUT
  TopMetal1 vertical (297.07-302.07).  The VDD TopMetal1 vertical runs in the balun's left
  strip (x 304.07-308.07) onto the balun's VDD TopMetal1 track.
* **OUTP/OUTN** (balanced): each array output bus (TopMetal1, 2.5 um) is tapped by two
  TopVia2 under a 4.0 um TopMetal2 route that runs right to the gap column, turns up (OUTP)
  or down (OUTN) and enters the balun pin from the left.  The tap heights satisfy
  y_P + y_N = pin_P + pin_N + (x_N - x_P), so both routes have the same length (centre line),
  the same width, the same layer and the same via count; the smallest split that clears the
  array's own TopMetal2 decoder-supply straps (TM2.b) and its TopVia1s is chosen.
  Width 4.0 um stays under the TM2.bR width (5 um), so no 5 um wide-line spacing applies.
* **Supplies**: array VDD and VSS (Metal3 pins on its top edge) go up, step onto Metal4, jog
  right over the LO/LOB Metal3 pin extensions (the array's LO/LOB buses lie right of its supply
  buses, docs/array.md), and a Metal4..TopMetal1 via stack lifts each onto a 5 um TopMetal1
  vertical.  VSS runs down the gap
  and enters the balun's VSS pin by TopVia2 + a TopMetal2 stub; VDD lands on the balun's VDD
  TopMetal1 track.  Both verticals continue to the tile's top edge, where they are the tile
  pins VDD and VSS (TopMetal1).
* **RF out**: the balun's OUT track (TopMetal1 under its OUT pin) continues left to the OUT
  column and down to the tile's bottom edge: tile pin OUT (TopMetal1, 5 um).
* **Other pins**: the array's top-edge pins (LO, LOB on Metal3; CLK, RST_N, M[0..3], L[0..1]
  on Metal4) are extended straight up to the tile's top edge with their own layer and width;
  IREF (Metal4, at the array's lower-left) is extended to the tile's left edge.

Tile pins (14): VDD VSS IREF LO LOB CLK RST_N M[0] M[1] M[2] M[3] L[0] L[1] OUT.  OUTP/OUTN
are internal nets of the tile.

## Fill (dutile/tile/fill.py)

The kit's filler macros (`libs.tech/klayout/tech/macros/sg13g2_filler_*.lym`, run by
`tech/scripts/filler.py`) were read and not used: they fill only inside an EdgeSeal (a tile
has none), they do not exclude IND or MIM, and their Activ pattern (3.4 um squares on a 5 um
pitch, 46 %) cannot reach 35 % global Activ on a tile of which 31.7 % is inductor (IND
0.1746 mm2 of 0.5512 mm2, the tile of 23278e6).  Our fill (klayout.db `Cell.fill_region`, one global grid per
pattern, all instances below one container cell `<top>_fill`) takes every rule value from the
kit deck's JSON at run time (`sg13g2_tech_default.json` merged with the pycell library's
`sg13g2_tech_mod.json`, as the deck does):

| layer | pattern | spacing / exclusions (kit rule) |
|---|---|---|
| Activ + GatPoly | one cell: GatPoly strip 1.75 um (full cell height, strips of cells abutting in y join), 0.15 um, Activ 5 x 5 um; pitch 7.05 x 6.0 um; then Activ-only 5 um and 2 um squares, GatPoly-only strips in what is left | AFil.a/a1/b, c1 (0.42 to Activ), c (1.1 to GatPoly, Cont), d (1.0 both sides of NWell/nBuLay edges), e (TRANS), i (PWell:block band); GFil.b/c, d (1.1 to Activ, GatPoly, Cont, pSD, nSD:block, SalBlock), e, f |
| Metal1..5 | 5 um squares, 2 um squares in the leftovers | MFil.a2 (max 5), MFil.b, MFil.c 0.42 to metal, MFil.d (TRANS) |
| TopMetal1/2 | 10 um squares, 5 um squares in the leftovers | TMxFil.a1 (max 10), TMxFil.a (min 5), TMxFil.b 3.0, TMxFil.c 3.0 (kept at 3.1: the kit macro itself keeps 3.05), TMxFil.d |

Exclusions of ours on top of the kit rules:

* IND (27/0) and every `*.nofill` layer: no fill of any layer (the spirals' model assumes
  none; the kit's own inductor PCell draws the same nofill layers).
* MIM grown by 3 um: no metal fill (M1..TopMetal2); Activ/GatPoly may pass under it.
* The OUTP/OUTN routes grown by 3 um: no Metal5, TopMetal1 or TopMetal2 fill, so both routes
  keep the same fill-free surroundings.
* Poly-resistor markers (PolyRes, RES, EXTBlock, SalBlock) grown by 1 um: no fill of any
  layer.  The first run had Activ and Metal1 filler on the balun's rppd bodies: the kit LVS
  then extracted RtP/RtN/Rb 9-15 um short and failed on OUTP/OUTN.
* pSD/nSD grown by 0.3 um: no Activ filler (no implanted filler taps).
* Activ filler and GatPoly filler never overlap: the kit LVS joins filler with drawn
  Activ/GatPoly (`lvs/rule_decks/layers_definitions.lvs`), so an overlap would extract as a
  floating MOSFET.  They are 0.15 um apart (no kit rule between fillers; Gat.d is 0.07 um).

Because Activ and GatPoly share the same free area, the tile has little slack on those two
(below).  `fill_balanced` therefore tries GatPoly strip widths (1.75, 1.5, 2.0, 1.25, 2.25,
1.0, 2.5 um) and keeps the first that clears both global minima by 0.3 %.  At n6m4 the first
(1.75 um) does.

## Figures (measured)

Measured by the `tile` stage of `PYTHONPATH=. .venv/bin/python -m dutile build --bits 6 --stage
balun,tile,postlayout` (tile stage 263 s, 2026-12-16 evening: array of commit 51a3fb0 - binary switch
cells on the unary row, supply buses between the outputs and LO/LOB; balun of 9bbb976,
designed against the extracted array's full output admittance), shared 8-core host; commit
656b983 added the table:

| figure | value |
|---|---|
| tile bounding box | 1001.37 x 582.81 um (prBoundary outline) |
| tile area | **0.5836 mm2** (spec row `area`: <= 0.6 mm2, margin 0.016 mm2) |
| fill strip | 140 um (Activ/GatPoly margin: 0 um -1.73 %, 20 um -1.43 %, 140 um +0.64 %) |
| OUTP / OUTN route | TopMetal2, 4.0 um, 117.405 / 117.405 um |
| kit DRC, full deck **with density** and antenna | **0 violations** (Activ 36.46 %, GatPoly 15.64 %, Metal1..5 46.2 / 45.0 / 45.7 / 48.0 / 51.5 %, TopMetal1/2 35.3 / 50.2 %) |
| kit LVS, deep, pins and device sizes | **match** (14 top-level pins) |
| LEF (Magic `lef write -hide`), read by OpenROAD | 1001.37 x 582.81 um |
| step times (s) | fill 73, DRC 113, LVS 73, LEF 2.4 |

Earlier (14:03-14:15 UTC, commit a8e9769, balun designed against the schematic array):
990.79 x 582.81 um = 0.5774 mm2, fill strip 130 um, DRC 0, LVS match.  With the balun of
1ff749d (back-termination RtN 7.1 kohm drawn 4 um wide, 109 um long) the tile was 636.44 um
tall and 0.6054 mm2 with a 90 um strip, over the area row: the rppd width now steps down
when its body would outgrow the device row (dutile/balun/netlist.py `rppd_width`).

**Fill strip.** The blocks leave too little free area for the kit's global Activ (35 %) and
GatPoly (15 %) minima (the balun is ~1/3 inductor, no fill): without it the filled tile
(the run at a8e9769 above, commit de862a6) measured Activ/GatPoly margin -2.06 %. `dutile.tile.flow` widens the tile by an empty strip
right of the balun until the tighter of the two clears its minimum by 0.3 % (tries: 0 um
-2.06 %, 20 um -1.46 %, 85 um +0.26 %, 95 um +0.28 %, 130 um +0.61 %). With the previous
array (281 um wide, switch cells of the first layout) 105 um sufficed (0.5516 mm2).

Density (the kit density deck's own log of the tile stage run at a8e9769, commit de862a6; our
`fill.densities` gives the same; the run of 656b983 has the densities of its table above):

| layer | density | kit limits (global) |
|---|---|---|
| Activ | 36.27 % | 35 .. 55 % (AFil.g/g1) |
| GatPoly | 15.61 % | >= 15 % (GFil.g) |
| Metal1 | 45.77 % | 35 .. 60 % |
| Metal2 | 44.49 % | 35 .. 60 % |
| Metal3 | 44.94 % | 35 .. 60 % |
| Metal4 | 47.53 % | 35 .. 60 % |
| Metal5 | 51.30 % | 35 .. 60 % |
| TopMetal1 | 35.41 % | 25 .. 70 % |
| TopMetal2 | 50.39 % | 25 .. 70 % |

Antenna: the tile sign-off runs the kit's optional antenna deck too (`run_drc(...,
density=True, antenna=True)`, i.e. `run_drc.py --antenna`); `run_drc` fails unless the antenna
deck's log shows Ant.b executed.  Before the array carried antenna diodes, the deck reported
Ant.b (Metal4, Metal5, TopMetal1, TopMetal2) on 14 decoder input gates, in the tile as in the
array alone.  The array now has one kit `dantenna` per decoder input (docs/array.md,
Antenna), which also covers the tile's Metal4 pin extensions: with a diode the limit is
Ant.e = 20000 instead of Ant.b = 200 (sg13g2_tech_default.json).  Measured by
`pytest -q -s --durations=0 tests/test_tile.py` on a `git archive` export of commit d60eeef (antenna diodes in,
before d056b36: I_FS 4.4 mA, 69.8 uA, switch cells of cd3b21e),
09:06-09:18 UTC: DRC 0 with density and antenna, LVS match, 945.72 x 582.81 um, 5 passed.
The current default (66.7 uA) could not be signed off: see the limits.

## Reproduce

```
# the array and balun stages first (build/n6m4/array, build/n6m4/balun), then
.venv/bin/python -m dutile build --bits 6 --stage tile          # -> build/n6m4/tile/
# or the same into another build directory that holds array/ and balun/:
.venv/bin/python -m dutile build --bits 6 --out build/other/n6m4 --stage decoder,array
.venv/bin/python -m dutile build --bits 6 --out build/other/n6m4 --stage tile
# the test (builds its own array and balun in a temporary directory):
.venv/bin/python -m pytest -q -s tests/test_tile.py
```

Outputs in `build/<size>/tile/`: `<top>.gds` (filled), `<top>.cdl` (LVS view), `<top>.lef`,
`tile.json` (all figures), `tile.md`, `drc/` (kit DRC run with density), `lvs/`, `magic_lef/`,
`lef_read/`.  Direct kit commands on the outputs:

```
/opt/eda/bin/python $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py \
    --path=build/n6m4/tile/dutile_tile_n6m4.gds --topcell=dutile_tile_n6m4 --run_dir=/tmp/drc --mp=1
/opt/eda/bin/python $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py \
    --layout=build/n6m4/tile/dutile_tile_n6m4.gds --netlist=build/n6m4/tile/dutile_tile_n6m4.cdl \
    --topcell=dutile_tile_n6m4 --run_dir=/tmp/lvs --run_mode=deep
```

## Planted faults (tests/test_tile.py, edits of the built, filled tile GDS with klayout.db)

Measured by `pytest -q -s --durations=0 tests/test_tile.py` (07:50-07:55 UTC, same host; commit
23278e6, which added the table; the antenna row: d60eeef, commit ee7df71):
4 passed; setup (decoder place and route, array GDS, balun GDS, tile flow with full sign-off)
223 s, the planted faults 83 + 5 + 6 s, 318 s in all.

| fault (edit of the built, filled GDS) | check | result |
|---|---|---|
| OUTN opened: the vertical TopMetal2 segment of the OUTN route deleted | kit LVS (deep) | MISMATCH (the unedited tile matches) |
| spacing cut: the VSS TopMetal2 stub widened 1.0 um towards the OUTN vertical (1.0 um gap, TM2.b 2.0 um) | kit DRC, TopMetal2 table | TM2.b: 1 |
| fill removed: the Activ/GatPoly fill instances deleted | kit density deck | AFil.g: 1, GFil.g: 1 |
| antenna diode removed: the `dantenna` instance of RST_N deleted from the array cell | kit antenna deck (`antenna_only`) | Ant.b_Metal4 2, Ant.b_Metal5 2, Ant.b_TopMetal1 2, Ant.b_TopMetal2 2 (run of d60eeef, 12.3 s) |

## Known limits / not done

* The two taps sit at different heights on their buses (the split that clears the array's
  TopMetal2 decoder-supply straps): OUTP taps its bus 6.0 um higher than OUTN.  That is
  ~2.4 squares of 2.5 um TopMetal1 (~0.05 ohm) against a ~300 ohm differential load; the routes
  themselves are equal.
* Activ and GatPoly global densities need the fill strip (above): 130 um, 0.076 mm2 of the
  tile at a8e9769; 140 um in the run of 656b983. A layout that leaves more free area inside the blocks, or an Activ/GatPoly fill that
  reaches a higher density, would give that area back.
* The fill over the array and the decoder is new floating metal that the array's extracted
  views (LO skew, characterisation) did not see; the post-extraction part of issue 8 should
  extract the filled tile.
* Post-extraction: the array is extracted and re-simulated on its own with the balun's
  extracted view (docs/postlayout.md, it fails the spec); the filled tile as one extraction
  was not run.
