# DAC array layout and per-size sign-off (issue 6)

Code: `dutile/array/layout.py` (floorplan, drawing, decoder merge), `dutile/array/lvs.py` (LVS
view), `dutile/array/wiring.py` (decoder-to-cell wiring traced on the GDS),
`dutile/array/flow.py` (build stage `array`: decoder, GDS, LVS netlist, kit DRC + LVS, wiring
check, Magic LEF, OpenROAD LEF read), `dutile/array/skew.py` (LO skew on the extracted
layout), `dutile/array/bench.py` (`make bench` rows).
Tests: `tests/test_array_layout.py` (short, `make test`), `tests/test_array_layout_sizes.py`
(long), sizes in `tests/cases/array_layout.json`.

Reproduce one size: `dutile build --bits 6 --stage decoder,array` (the array stage
merges the decoder stage's output, build/<size>/decoder), or on its own
`python -c "from dutile.params import make_spec; from dutile.array import flow; print(flow.run(make_spec(6), 'build/x'))"`
(builds the decoder into build/x/decoder first). `flow.run(..., decoder=False)` still draws
the array without the decoder, with the EN_T/EN_B pins of the simulation view.

## Floorplan

```
        |       |  decoder (stdcells) -> EN   | M4/M5   | switch column  | TM1 OUTP OUTN
        |       |  channel (M3 verticals)     | tail    |  one switch    | M3 VDD VSS LO LOB
        |       |  inputs up to the top edge  | channel |  cell per DAC  |
 guard  | dummy | unit-source matrix           |         |  cell, stacked |
 ring   | ring  |  rows x cols unary sites (one site = 2^lsb abutted units)
        |       |  + one binary-LSB row on top
 ------ bottom guard row: Metal4 VBN / VBC buses ---------------------------------------------
 bias branch (IREF replica, VBC diode + PMOS mirror, bias MOS caps), Metal4 rails
```

* **Unary matrix**: `DacSpec.matrix_shape()` sites; unary cell T[j] sits at site
  `order(rows, cols)[j]` (dutile/array/order.py, common centroid); `order.dummy_site()` holds
  2^lsb dummy sources. The whole unit grid is inside one full ring of dummy unit cells, then
  the guard edge/corner cells (dutile/unitcell: `edge_tb`, `edge_tbbus` on the bottom row,
  `edge_lr`, `corner`). Everything abuts on the unit pitch.
* **Units of one MSB cell are grouped.** They sit side by side in one site, not spread over
  the matrix. The common-centroid order already cancels linear and quadratic gradients
  *between* MSB cells at site scale. Spreading the 2^lsb units of each cell would need 2^lsb
  tail wires per cell instead of one Metal2 strap, plus more S-node capacitance. The only
  thing it would buy back is the gradient across one site (2^lsb unit pitches), which is the
  same for every cell, so it largely cancels.
* **Binary LSB cells**: 2^i contiguous unit sources each, centred in one extra unit row on
  top of the unary sites, inside the dummy ring. They have the same surroundings as the unary
  units (no edge effect). Together they weigh less than one MSB cell, so their gradient error
  is a fraction of a unit-pitch gradient. The rest of that row is dummies.
* **Tail (S) routing**: a Metal2 strap joins the D bars of a cell's units. A Via2/Via3 stack
  goes to Metal4, and a Metal4 jog goes down to the cell's own Metal5 track (0.9 um pitch, one
  track per cell of a row). Metal5 leaves the ring to the right. A Metal4 channel vertical
  (one per cell, 2.0 um pitch) climbs to the switch cell's S height, and Metal5 plus a stack
  reach the switch's Metal2 S track, extended out of the cell. The tail wire's capacitance is
  the same for every weight while the switch gm scales with the weight, so a long tail lags
  the small cells: after Magic extraction (C only; the post-layout runs of docs/postlayout.md,
  commit d11953f) with the binary cells at the top of the
  column and a 1.0 um channel pitch, the weight-1 tail coupled 38.6 fF to the weight-2 tail
  and codes 1-3 lagged code 4..63 by ~30 deg (tt). Hence the binary cells sit at the bottom of
  the column, next to the binary unit row, and the channel pitch is 2.0 um.
* **Switch cells** (dutile/switch layout, instantiated by copying its generated GDS): one per
  DAC cell, stacked in one column above the matrix. The unary cells take the slots of
  `order.column_slots` (T[0] near the middle, then alternately above and below, so the mean
  LO delay of the cells switched on hardly moves with the code; see LO skew below), above the
  binary cells at the bottom (short tails, above). Each port track (Metal2) is extended to the right:
  * OUTP and OUTN go to a Via2..Via4 + TopVia1 stack under two TopMetal1 buses, 2.5 um wide
    with 2.0 um spacing. Every cell uses the same stack on the same bus pair.
  * VDD, VSS, LO and LOB go to Metal3 buses, 1 um wide, in that order from the output buses
    (the first 3.0 um right of OUTN, so the VDD bus's TopMetal1 decoder-strap pad clears OUTN by
    TM1.b).  The supply buses shield LO/LOB from the outputs: with LO on the bus next to OUTN
    (2 um), Magic (C only; commit a64d292, the extraction command not recorded) gave OUTN-LO 3.43 / OUTN-LOB 2.11 fF against OUTP 0.72 / 0.66 fF, a
    differential LO coupling of 1.26 fF and 0.56 mV at the output at code 0 (0.17 LSB, bending
    the phase of the small codes).  With the supplies between: OUTP 0.38 / 0.66, OUTN 0.85 /
    1.12 fF, differential -0.01 fF; code 0 gives 0.19 mV (tt).  The tile takes VDD/VSS up and
    over the LO/LOB pin extensions on Metal4 (docs/tile.md).
  * EN leaves the switch cell to the LEFT (Metal2), across the Metal4/Metal5 tail channel, to
    the decoder's EN channel (below).
* **Bias**:
  * The bias branch is drawn below the bottom guard row. It uses exactly the `xb_` devices of
    `dutile.array.netlist.generate` (parsed from its text): source/cascode replica, source
    copy, PMOS mirror, VBC diode, and the two MOS bias capacitors.
  * The PMOS are drawn with fingers <= 1.6 um on the 5 nm grid, so the NWell stays under
    3 um and no nBuLay is generated. When W has no equal on-grid fingering, the device is
    drawn as two parallel instances. LVS compares total W and L.
  * An ntap1 tie sits beside every bias PMOS (LU.a: p+ in NWell within 20 um of a tie).
  * Each terminal drops on Metal3 to its Metal4 rail.
  * IREF (= VBN) and VBC climb on Metal5 to the bottom guard row's Metal4 buses, which feed
    every Metal3 bias column of the matrix.
  * VSS goes to the guard corner and VDD to the VDD bus, extended down.
  * Pin IREF (Metal4) is on the left.
* **VSS**: the guard ring's Metal1 joins the VSS bus by a Metal1 strap along the top guard row.
* **Decoder** (the routed stdcell block of dutile/decoder, its GDS merged with klayout.db as
  one subcell, stdcell names kept):
  * It sits in the free area above the unit matrix, left of the tail channel and the switch
    column, centred on the switch column's height. The array does not grow for it: the switch
    column already makes the array taller than the matrix at every size.
  * Its pins are placed by OpenROAD on fixed sides (`dutile.decoder.flow.pin_constraints`):
    T[0..], B[0..] on its right edge (Metal3), bottom to top in the order of the switch
    column; CLK, RST_N, M[..], L[..] on its top edge (Metal4).
  * EN channel, one net per cell: switch EN track (Metal2) -> Via2 -> Metal3 vertical at the
    net's own x (1 um pitch, left of the tail channel) -> Via3 -> Metal4 horizontal at the
    decoder pin's height -> Via3 -> Metal3 stub -> decoder pin. Metal2 and Metal4 run only
    horizontally and Metal3 only vertically, so no two equal layers cross for any order.
  * T[j] drives the cell at site `order(rows, cols)[j]`, B[i] binary cell i (same mapping as
    dutile/array/netlist.py).
  * Inputs: Metal4 straight up from the decoder's top-edge pins to the array's top edge, where
    they are the array pins CLK, RST_N, M[i], L[i] (Metal4).
  * Antenna diodes: one kit `dantenna` on every input, just above the decoder's top edge,
    on the input's own riser (see Antenna below).
  * Supplies: the decoder's TopMetal1 straps (VSS left, VDD right) each carry a TopVia2 and a
    TopMetal2 horizontal (2.4 um) over the channels, the switch column and the output buses to
    the Metal3 VDD / VSS bus. There a TopMetal1 pad takes the TopVia2 and, 1.3 um lower (no
    stacked top vias), a TopVia1..Via3 stack lands on the bus in a gap between two switch
    cells, clear of every switch track.

## LVS view (dutile/array/lvs.py)

Ports: `OUTP OUTN VDD VSS IREF LO LOB CLK RST_N M[0..msb-1] L[0..lsb-1]` (the enables are
internal nets now). Contents:
* our own devices, flat in the top subcircuit, built from the same generators as the
  simulation view:
  * the unit sources (UnitSource CDL; VBN = IREF);
  * the switch-cell device list (`dutile.switch.cell.devices`, internal nets suffixed per
    cell; NMOS bulk VSS, PMOS bulk on the cell's own NWell net with its ntap1 ties);
  * the bias branch;
  * the layout-only devices: dummy sources (all VSS), ptap1 of every guard cell and switch
    tap, and ntap1 of the switch and bias NWells;
  * one antenna diode per decoder input, `Dant_<k> VSS <input> dantenna m=1 w=0.78u l=0.78u
    a=0.6084p p=3.12u` (the form of the kit's own stdcell CDL, `sg13g2_antennanp`). The kit
    deck extracts `dantenna` (class EnDiode: anode = PWell = substrate = VSS, cathode = the
    net) and compares A and P within 1 %;
* one call `Xdec` of the decoder's routed CDL (OpenROAD `write_cdl -include_fillers`, bus
  escapes turned into plain brackets) with T[j] on net EN_T<j> and B[i] on EN_B<i>, after a
  quoted `.INCLUDE` of the kit's `sg13g2_stdcell.cdl` (as the decoder's own LVS).

The kit deck's `align` flattens every layout cell that has no schematic subcircuit (all of
ours) into the top, so none of our cells is a black box. The decoder and the stdcells are
compared as the subcircuits they are on both sides.

**What LVS cannot see.** All unary cells are the same circuit (2^lsb unit sources on one tail,
one switch cell). Two swapped T routes therefore still match (a short test shows it). The
switching order is checked on the GDS by `dutile.array.wiring`. It extracts Metal2..Metal5 and
Via2..Via4 connectivity flat with klayout.db and follows each decoder output pin to the switch
cell whose EN track is on that net. From that switch's S track it finds the unit cells whose D
bar is on the same net. Their grid indices (ranks of the unit/dummy instance positions) must be
the site order(rows, cols)[j] for T[j], or 2^i units of the binary row for B[i]. The array
flow fails on any difference.

## Antenna (kit antenna deck, dutile/array/layout.py `_antenna_diodes`)

The kit runner's antenna deck (`run_drc.py --antenna`, `rule_decks/antenna.drc`) is optional
in the kit and was not in the sign-off. Run on the array it failed: Ant.b at Metal4, Metal5,
TopMetal1 and TopMetal2 (the ratio is cumulative, so one excess shows on every layer above)
on 14 gates, two per input of 7 of the 8 decoder inputs. Measured on the N = 6 array at
66.7 uA (the kit antenna deck alone on the array stage's GDS, 12 s; commit bca64b5, which added
these figures; the command line was not recorded): cumulative metal / gate area
274-292 per gate, of which the Metal4 riser from the decoder to the array's top edge is
253-264. CLK (a larger clock-buffer gate) stayed below the limit.

Rule values, read by the deck at run time from `libs.tech/klayout/tech/drc/rule_decks/
sg13g2_tech_default.json` (same values in the pycell library's `sg13g2_tech_mod.json`) and
read again by `dutile.array.layout.antenna_diode()`:

| rule | value | meaning |
|---|---|---|
| Ant.b | 200 | max. cumulative metal (Metal1..TopMetal2) / gate area, net without diode |
| Ant.e | 20000 | the same with a protection diode |
| Ant.d / Ant.f | 20 / 500 | cumulative via area / gate area, without / with diode |
| Ant.g | 0.16 um2 | min. diode area; the deck counts a net as protected when its connected diffusion exceeds it |

Fix: a kit antenna diode on each input, not a jump to the top metal. A jump would still
leave the Metal4 riser (and, in the tile, the Metal4 pin extension) on the gate while it is
etched, and a TopMetal hop over the decoder's TopMetal straps needs its own routing. The
diode is the kit's `dantenna` PCell (SG13_dev, instantiated at build time by
`dutile.kit.pcell`) at the kit's default size, `dantenna_defW` x `dantenna_defL` = 0.78 x 0.78
um of the PCell library's `sg13g2_tech.json` (0.61 um2 > Ant.g): n+ Activ in the substrate
under Recog.diode, cathode on Metal1. It sits 1.4 um above the decoder's top edge, centred
on the input's riser. A Metal1 pad (0.62 um: the PCell's Metal1 is the bare contact box,
M1.c1 0.05 endcap) and a Via1..Via3 stack join it to the riser at Metal4 level, so every
metal of the riser is on the diode once it is etched. Inputs closer than 1.8 um go to a
second row 1.8 um higher (the decoder's top pins are 1.26 um apart). With the diode a net
falls under Ant.e (20000), far above the 274-292 measured.

The array flow runs the full deck plus the antenna deck (`run_drc(..., antenna=True)`), and
`run_drc` fails unless the antenna deck's log shows Ant.b executed. The tile flow does the
same, with density. Planted faults (short tests): the M[0] diode of the N = 6 array removed
from the built GDS (tests/test_array_layout.py), and the RST_N diode removed from the array
cell inside the built, filled tile (tests/test_tile.py). Each must make the antenna deck
report Ant.b. (The same M[0] fault on the N = 4 array at 280 uA passed the deck in a first
version of the test: that riser is short enough without a diode. The diodes stay on every
input of every size.)

Extraction: Magic's kit extract tech does extract `dantenna`, but `extresist` segfaulted
(exit -11) on the N = 4 array with the diodes and ran without them. `dutile.array.skew` therefore
extracts a copy without the diodes. They sit between VSS and decoder inputs, which its bench
holds with ideal sources. With that copy, N = 4 measured 1.01 ps skew over 5 cells (drift
0.09 ps; `dutile.array.skew` in the long run of tests/test_array_layout_sizes.py at 6db159b,
commit 9c4434a), against 1.04 / 0.09 before. The post-layout view
(dutile/characterise/postlayout.py) drops them on its tied inputs.

## Sign-off (kit KLayout DRC full deck + antenna deck without density, kit LVS deep mode)

Measured by `pytest -q -s -m long --durations=0 tests/test_array_layout_sizes.py` at commit
9e9aed5 (the re-laid switch cells of d2b0668, the binary cells at the bottom of the column and
the 2.0 um tail channel of 1f1e40c, the VBC branch at iunit/k of 14efb29), in a clean worktree,
12:57-13:51 UTC: **9 passed** in 3214 s on a shared 8-core host (load 15-30). Each case runs
`dutile.array.flow.run`: decoder Yosys + OpenROAD + Icarus (all codes), GDS with the decoder
merged, LVS view, kit DRC full deck plus the antenna deck, kit LVS, wiring trace, Magic LEF,
OpenROAD read. Area = GDS bounding box; times in s on that loaded host.

| size | iunit | array (um) | area mm2 (limit 0.6) | kit DRC incl. antenna | kit LVS | LEF pins (OpenROAD) | decoder PnR s | DRC s | LVS s |
|---|---|---|---|---|---|---|---|---|---|
| N=4 msb 2 | 280.0 uA | 373.37 x 180.53 | 0.0674 | 0 | match | 13 | 37.5 | 202.0 | 24.5 |
| N=4 msb 2 | 60 uA (test case) | 203.07 x 168.42 | 0.0342 | 0 | match | 13 | 31.8 | 259.4 | 30.8 |
| N=5 msb 3 | 135.5 uA | 392.39 x 244.48 | 0.0959 | 0 | match | 14 | 39.9 | 350.0 | 43.6 |
| N=6 msb 4 | 66.7 uA | 300.43 x 412.85 | 0.1240 | 0 | match | 15 | 61.9 | 207.5 | 16.5 |
| N=6 msb 3 | 66.7 uA | 441.75 x 260.41 | 0.1150 | 0 | match | 15 | 23.8 | 106.9 | 16.4 |
| N=6 msb 5 | 66.7 uA | 330.43 x 654.65 | 0.2163 | 0 | match | 15 | 48.9 | 114.7 | 18.8 |
| N=7 msb 4 | 33.1 uA | 365.85 x 432.10 | 0.1581 | 0 | match | 16 | 31.3 | 226.7 | 27.9 |
| N=8 msb 5 | 16.5 uA | 771.29 x 678.27 | 0.5231 | 0 | match | 17 | 50.9 | 147.0 | 19.6 |

The wiring trace (every T/B output to its cell's EN, every cell's units to its switch S) passed
at every size. The LO-skew test of the same file (N = 6 msb 5, extracted without the antenna
diodes) passed: 13.74 ps over 32 cells, the mean LO delay of the cells switched on drifts by
0.68 ps over the codes (19.22 / 1.13 ps with the binary cells at the top).

An earlier run of the same test at 6db159b (09:25-09:51 UTC) had 3 passed and 6 failed.
All six failures had one cause: the switch cells of d056b36, whose gate-load trim devices
were 0.18-0.2 um wide. The kit nmos PCell below the 0.3 um contacted width gave, inside
that switch cell:
* DRC: Act.c 2, Gat.d 2, Gat.f 1, M1.b 12;
* LVS: W 0.215 / L 0.128 extracted against 0.2 / 0.13, nets GP/GN mismatched.

The antenna deck was clean there too, and the diodes matched. 2383dad fixed it (gate-load
devices of at least the 0.3 um contacted width).

### Previous run (before the antenna diodes and the current change)

Measured by `pytest -s -m long tests/test_array_layout_sizes.py` at commit 2127b23 (switch
cells of cd3b21e, I_FS 4.4 mA), 08:12-08:52 UTC: 9 passed in 2411 s, load 15-32:

| size | iunit | array (um) | area mm2 (limit 0.6) | decoder (die um) | kit DRC | kit LVS | T/B -> site trace | LEF pins (OpenROAD) | decoder PnR s | DRC s | LVS s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| N=4 msb 2 | 293.3 uA | 364.7 x 187.7 | 0.068 | m2l2 45.6 | 0 | match | ok | 13 | 50.4 | 156.5 | 18.7 |
| N=4 msb 2 | 69.8 uA | 195.7 x 176.4 | 0.035 | m2l2 45.6 | 0 | match | ok | 13 | 24.4 | 123.9 | 10.9 |
| N=5 msb 3 | 141.9 uA | 379.7 x 261.5 | 0.099 | m3l2 55.6 | 0 | match | ok | 14 | 29.2 | 128.9 | 19.1 |
| N=6 msb 4 | 69.8 uA | 281.1 x 444.0 | 0.125 | m4l2 69.0 | 0 | match | ok | 15 | 63.4 | 203.1 | 30.2 |
| N=6 msb 3 | 69.8 uA | 428.1 x 279.0 | 0.119 | m3l3 58.7 | 0 | match | ok | 15 | 35.5 | 149.0 | 20.3 |
| N=6 msb 5 | 69.8 uA | 296.1 x 710.1 | 0.210 | m5l1 82.0 | 0 | match | ok | 15 | 60.5 | 128.2 | 23.0 |
| N=7 msb 4 | 34.6 uA | 343.8 x 464.4 | 0.160 | m4l3 71.5 | 0 | match | ok | 16 | 55.7 | 192.9 | 24.3 |
| N=8 msb 5 | 17.3 uA | 727.7 x 735.7 | 0.535 | m5l3 86.1 | 0 | match | ok | 17 | 73.1 | 194.7 | 24.8 |

The same test at 7bfb5e1 found M3.b = 2 at N = 7 and at N = 4 / 69.8 uA. Where a cell's
EN height and its decoder pin lay within 0.45 um, the two 0.4 um via pads of its channel
vertical were joined by a 0.3 um neck only 0.05 um long, a notch. Such short verticals are
now drawn at pad width (2127b23). The earlier run at 51612fd (before the column reorder and
the new switch cells; 06:08-06:24 UTC) passed all 8 sizes, with areas 0.2 to 4.6 um narrower.

LEF pins = OUTP OUTN VDD VSS IREF LO LOB CLK RST_N + msb M bits + lsb L bits. The test
compares the names OpenROAD lists with the LVS ports. The area is that of the array without
the decoder, or slightly less: the decoder uses the free area above the matrix, and the EN
pin column at the right edge is gone. A first placement to the right of the buses took
N = 8 to 846.7 x 735.5 um (0.623 mm2, over the 0.6 limit); hence the current place.

Decoder timing of the seven routed blocks the array merges (separate runs of the decoder flow
without sign-off, 05:50 UTC, 2.5 ns clock; commit c4c78aa, which added the figures; the exact
command was not recorded): worst setup
slack typ / slow / fast 1.54 / 1.04 / 1.86 ns (m5l3) to 1.91 / 1.56 / 2.10 ns (m2l2), hold
>= 0.13 ns, every code passing the Icarus check.

History: earlier runs failed on NBL.a (N = 4 and 5 at their default unit current, N = 6
msb 3). That came from the switch leaf cell, whose scaled latch PMOS was not split; bac5098
fixed it. N = 5 then showed one LU.a in the array's bias block, fixed
by the per-PMOS NWell ties above.

LEF: Magic `lef write -hide` (dutile.signoff.write_lef). OpenROAD reads it after the kit's
tech LEF (libs.ref/sg13g2_stdcell/lef) and sees the macro at the GDS size with every port and
no other.

Planted faults (short tests of tests/test_array_layout.py, edits of the built merged GDS with
klayout.db; figures of `pytest -q tests/test_array_layout.py` at commit c4c78aa):
* One unary cell's OUTP switch drain is re-wired to OUTN: its OUTP track extension is removed
  and a Metal2 bridge to its own OUTN track is added. LVS: MISMATCH (the unedited GDS
  matches in the same test).
* The OUTN TopMetal1 bus (the box under the OUTN label) is moved 1.0 um towards OUTP, leaving
  a 1.0 um gap against TM1.b = 1.64 um. Measured: 9 violations (TM1.b 3, TV1.d 5, Pin.g 1).
* T[0] and T[1] are re-routed to each other's switch cell: channel verticals, Via3 and Metal4
  horizontals are moved. Kit LVS still matches (the reason for the trace). The wiring trace
  reports both: T[0] reaches the units of site (0, 1), not (1, 1), and T[1] the reverse.

## LO skew (dutile/array/skew.py, Magic R+C extraction)

`dutile.array.skew.measure` extracts the built array with Magic (kit tech), flattened with
`-nolabels -dotoplabels`, `extresist` and `ext2spice cthresh 0`. Every LO gate is then its own
node of the LO wire network. A first attempt kept the subcell labels (`<cell>.LO`, aliases of
the net), and extresist tied every cell's track to the root node with 0.04 ohm, which hid the
bus and gave 0.1 ps. ngspice (tt, KLU) runs the whole extracted netlist with its real devices:
* supplies, IREF at the unit current, outputs held at VDD;
* the decoder held in reset (every cell dumped; the LO still drives every latch gate);
* LO / LOB ideal complementary pulses (20 ps edges, 400 ps period) at the pins.

It measures the 50 % crossing of the second rising edge at every LO gate and averages the
gates of each switch cell (cells found by position).

Measured 07:20-08:00 UTC by `dutile.array.skew.measure` on the layout of commit c4c78aa, which
added the table (switch column stacked by `order.column_slots`, switch cells of cd3b21e; the
N = 8 row and the N = 4 re-measurement at e2b2ba5); not re-run on later layouts:

| size | switch cells | LO delay bottom cell / top cell (ps) | skew (ps) | mean delay of the on cells over all codes: drift (ps) | same drift if T[j] were stacked in slot j (ps, from the same measured profile) |
|---|---|---|---|---|---|
| N=4 msb 2 | 5 | 2.09 / 1.06 | 1.04 | 0.09 | 0.12 |
| N=6 msb 4 | 17 | 7.84 / 0.81 | 7.03 | 0.40 | 2.04 |
| N=6 msb 5 | 32 | 20.16 / 0.82 | 19.33 | 1.15 | 7.33 |
| N=8 msb 5 | 34 | 22.42 / 0.83 | 21.59 | 1.17 | 7.57 |

The transient uses Gear integration. The trapezoidal rule stopped converging at N = 8, and
N = 4 gives the same crossings with either (to 0.01 ps). The N = 8 figures are from the
same deck re-run with Gear after the trapezoidal run failed at 520 ps. The N = 4 row was
re-measured with the code of e2b2ba5.

The LO bus is one Metal3 line, 1 um wide (88 mOhm/sq in the kit's Magic extract tech), fed at
the top and loaded by every cell's latch. Its delay grows with the distance from the pin,
smoothly (the per-cell list is monotonic). At 2.5 GHz 1 ps is 0.9 deg of LO phase, so N = 6
msb 5 spreads its cells over 17 deg. Two findings follow:
* What the output sees is the weighted phase of the cells that are on. With the former
  stacking (T[0] at the bottom, upward in j) that mean drifted with the code by 7.3 ps = 6.6
  deg at N = 6 msb 5, an AM-PM term of its own. `order.column_slots` stacks the unary cells
  so that the mean model delay (Elmore, x (2L - x) from the feed) of T[0..k-1] stays at the
  column mean. Measured drift: 1.15 ps = 1.0 deg (N = 6 msb 5), 0.40 ps = 0.36 deg (N = 6
  msb 4).
* The skew itself (19 ps at 32 cells) is not designed out. A balanced tree was not built.
  The simplest large gain would be a low-resistance LO/LOB shunt (TopMetal1/TopMetal2 at
  18 / 11 mOhm/sq against 88), fed at the middle of the column. Today the TopMetal2 layer
  carries the decoder supply crossings over those buses, so it needs a re-plan.
The simulation netlist (characterisation) has ideal, skew-free LO wiring. Its AM-PM figures
do not contain this term.


## Benchmark (`make bench`, dutile/array/bench.py)

Measured 06:31-06:35 UTC by the array bench (`dutile.array.bench.bench()`, commit 51612fd,
pinned to 2 cores with `taskset -c 4,5`). The host was shared, load average 25-30 from other
jobs.

| step | N=4 s | N=6 s | whose |
|---|---|---|---|
| decoder (Yosys, OpenROAD place and route, Icarus all codes) | 18.1 | 37.4 | tools |
| layout (GDS, decoder merge, routing) | 1.7 | 1.5 | own code |
| sim_netlist (ngspice VBC-diode sizing for the bias devices) | 4.7 | 2.5 | ngspice |
| lvs_netlist | 0.01 | 0.01 | own code |
| kit DRC (full deck, no density) | 59.7 | 79.4 | kit tool |
| kit LVS | 9.2 | 13.0 | kit tool |
| wiring trace | 0.08 | 0.15 | own code |
| Magic LEF | 1.5 | 1.7 | tool |
| OpenROAD LEF read | 0.2 | 0.2 | tool |
| total with the decoder's place and route | 95.0 (own 1.9 %) | 135.9 (own 1.3 %) | |
| array stage as `dutile build` runs it (decoder from its own stage) | 76.9 (own 2.3 %) | 98.5 (own 1.7 %) | |

Issue target for N = 6: at most 120 s on 2 cores. The array stage meets it at 98.5 s. The
whole flow including the decoder's place and route does not: 135.9 s. The kit DRC is 58 % of
that, and within it the kit's `sg13g2_maximal` rule set takes ~52 s of ~72 s (N = 6, its
logs). `--mp=2` was slower again (88.8 s against 72.5 s for `--mp=1` on the same N = 6 GDS,
both pinned to 2 cores), so the stage keeps mp = 1.

## Known limits / not done

* **LO/LOB is a spine, not a balanced tree.** It is one Metal3 bus up the switch column, each
  cell tapping it by its own Metal2 track. Its skew is measured above, not designed out. The
  OUTP/OUTN connection is identical per cell (same stack into the same TopMetal1 bus), but
  the bus length from each cell to the pin differs the same way.
* The decoder outputs reach the cells through channel wires of different lengths. That is
  harmless: each cell's latch retimes EN to the LO, and the decoder output settles within a
  sample period.
* The array refuses a decoder whose pins are not on the sides it expects (outputs right,
  inputs top). `dutile.decoder.flow` constrains them up to msb 5, the array's range.
* The switch column makes the array tall: 38 cells at N = 8, 0.53 mm2. Two columns, one on
  each side of the channel, would halve that.
* The tail wires (Metal2 strap, Metal4/5, channel) differ in length between cells.
  Extracted S-node capacitance per cell has not been compared yet.
