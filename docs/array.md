# DAC array layout and per-size sign-off (issue 6)

Code: `dutile/array/layout.py` (floorplan, drawing, decoder merge), `dutile/array/lvs.py` (LVS
view), `dutile/array/wiring.py` (decoder-to-cell wiring traced on the GDS),
`dutile/array/flow.py` (build stage `array`: decoder, GDS, LVS netlist, kit DRC + LVS, wiring
check, Magic LEF, OpenROAD LEF read), `dutile/array/skew.py` (LO skew on the extracted
layout), `dutile/array/bench.py` (`make bench` rows).
Tests: `tests/test_array_layout.py` (short, `make test`), `tests/test_array_layout_sizes.py`
(long), sizes in `tests/cases/array_layout.json`.

Reproduce one size: `dutile build --bits 6 --stage decoder --stage array` (the array stage
merges the decoder stage's output, build/<size>/decoder), or on its own
`python -c "from dutile.params import make_spec; from dutile.array import flow; print(flow.run(make_spec(6), 'build/x'))"`
(builds the decoder into build/x/decoder first). `flow.run(..., decoder=False)` still draws
the array without the decoder, with the EN_T/EN_B pins of the simulation view.

## Floorplan

```
        |       |  decoder (stdcells) -> EN   | M4/M5   | switch column  | TM1 OUTP OUTN
        |       |  channel (M3 verticals)     | tail    |  one switch    | M3 LO LOB VDD VSS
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
  (one per cell) climbs to the switch cell's S height, and Metal5 plus a stack reach the
  switch's Metal2 S track, extended out of the cell.
* **Switch cells** (dutile/switch layout, instantiated by copying its generated GDS): one per
  DAC cell, stacked in one column above the matrix. Each port track (Metal2) is extended to
  the right:
  * OUTP and OUTN go to a Via2..Via4 + TopVia1 stack under two TopMetal1 buses, 2.5 um wide
    with 2.0 um spacing. Every cell uses the same stack on the same bus pair.
  * LO, LOB, VDD and VSS go to Metal3 buses, 1 um wide.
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

## Sign-off (kit KLayout DRC full deck without density, kit LVS deep mode)

Measured on this machine by `pytest -m long tests/test_array_layout_sizes.py` (each case runs
`dutile.array.flow.run`: GDS, LVS view, kit DRC, kit LVS, Magic LEF, OpenROAD read). Sizes
use the default split and unit current unless noted:

| size | iunit | array (um) | area mm2 (limit 0.6) | kit DRC | kit LVS | LEF pins (OpenROAD) |
|---|---|---|---|---|---|---|
| N=4 msb 2 | 293.3 uA | 363.1 x 187.7 | 0.068 | 0 | match | 12 |
| N=4 msb 2 | 69.8 uA | 191.5 x 176.4 | 0.034 | 0 | match | 12 |
| N=5 msb 3 | 141.9 uA | 378.1 x 261.5 | 0.099 | 0 | match | 16 |
| N=6 msb 4 | 69.8 uA | 276.9 x 444.0 | 0.123 | 0 | match | 24 |
| N=6 msb 3 | 69.8 uA | 426.5 x 279.0 | 0.119 | 0 | match | 17 |
| N=6 msb 5 | 69.8 uA | 291.9 x 710.1 | 0.207 | 0 | match | 39 |
| N=7 msb 4 | 34.6 uA | 339.6 x 464.3 | 0.158 | 0 | match | 25 |
| N=8 msb 5 | 17.3 uA | 723.5 x 735.5 | 0.532 | 0 | match | 41 |

The long-test run of N=4 at 293.3 uA first hit a transient FileNotFoundError,
`/tmp/SVaricap_code_pre.py`. That happened inside the kit PCell library while three processes
loaded it at once. Re-run alone, the case passed: DRC 0, LVS match, 12 pins. Its steps
took 101.9 s in all (DRC 78.2 s, LVS 11.1 s, ngspice bias sizing 3.4 s, layout 1.7 s,
LEF 2.1 s).

Earlier runs failed on NBL.a (N = 4 and 5 at their default unit current, N = 6 msb 3). That
came from the switch leaf cell: its scaled latch PMOS was not split. The switch owner fixed
it in bac5098, and those sizes are now clean. N = 5 then showed one LU.a in the array's bias
block, fixed by the per-PMOS NWell ties above.

LEF: Magic `lef write -hide` (dutile.signoff.write_lef). OpenROAD reads it after the
platform tech LEF and sees the macro at the GDS size with every port (table above).

Planted faults (short tests, edits of the built GDS with klayout.db):
* One unary cell's OUTP switch drain is re-wired to OUTN: its OUTP track extension is removed
  and a Metal2 bridge to its own OUTN track is added. LVS: MISMATCH (the unedited GDS
  matches in the same test).
* The OUTN TopMetal1 bus is moved 1.0 um towards OUTP, leaving a 1.0 um gap against
  TM1.b = 1.64 um. DRC reports TM1.b (plus TV1.d, since the TopVia1 enclosures shift too).

## Benchmark (`make bench`, dutile/array/bench.py)

Measured 03:13-03:17 UTC on a shared 8-core host with load average ~45 (other sessions'
jobs), so the tool times are inflated. Without load, the kit DRC of N = 6 took 81-83 s.

| step | N=4 (69.8 uA, before the bias PMOS split) s | N=6 s | whose |
|---|---|---|---|
| layout (GDS; includes unit sizing + PCell library load) | 8.65 | 1.15 | own code |
| sim_netlist (dutile.array.netlist.generate: ngspice VBC-diode sizing) | 22.4 | 23.1 | ngspice |
| lvs_netlist | 0.02 | 0.03 | own code |
| kit DRC (full deck, no density) | 126.0 | 129.1 | kit tool |
| kit LVS | 24.1 | 21.2 | kit tool |
| Magic LEF | 2.5 | 3.8 | tool |
| OpenROAD LEF read | 0.6 | 0.3 | tool |
| total | 184.1 (own 4.7 %) | 178.6 (own 0.7 %) | |

Issue target for N = 6: at most 120 s on 2 cores. It is not met under this load. Unloaded
the sum is about 130 s (DRC ~82 s + LVS ~10-20 s + the 23 s ngspice bias sizing of the
simulation netlist). DRC with `--mp=2` was slower than `--mp=1` on this loaded host (126 s vs
84 s), so the stage keeps mp = 1.

## Known limits / not done

* **The decoder GDS is not merged.** EN_T/EN_B are Metal2 pins on the right boundary,
  placed where the decoder (dutile/decoder) would sit. Merging and routing its T/B outputs
  and its TopMetal1 VDD/VSS straps is the next step.
* **LO/LOB is a spine, not a balanced tree.** It is one Metal3 bus up the switch column, each
  cell tapping it by its own Metal2 track, so the LO path length differs from cell to cell by
  up to the column height. The OUTP/OUTN connection is identical per cell (same stack into
  the same TopMetal1 bus), but the bus length from each cell to the pin differs the same way.
  No extraction of these skews has been done yet.
* The switch column makes the array tall: 38 cells at N = 8, 0.53 mm2. Two columns, one on
  each side of the channel, would halve that.
* The tail wires (Metal2 strap, Metal4/5, channel) differ in length between cells.
  Extracted S-node capacitance per cell has not been compared yet.
