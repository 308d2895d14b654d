# Stdcell row/column binary-to-thermometer decoder

Code: `dutile/decoder/` (`gen.py` Verilog and testbench generator, `flow.py` runner,
`kitfiles.py` the kit files it reads and the Tcl it writes from them, `synth.ys.tmpl`,
`pnr.tcl.tmpl`, `lef.tcl.tmpl`); build stage `decoder` in `dutile/build.py`; tests
`tests/test_decoder.py`.

## Block
Module `dut_dec_m<msb>l<lsb>`, ports:

| port | dir | meaning |
|---|---|---|
| `CLK` | in | sample clock (the amplitude data rate, not the LO) |
| `RST_N` | in | asynchronous active-low reset: code 0, so every unary cell is dumped and B = 0 |
| `M[msb-1:0]` | in | unary (MSB) part of the amplitude word |
| `L[lsb-1:0]` | in | binary LSBs (absent when lsb = 0) |
| `T[2^msb-2:0]` | out | thermometer: `T[j] = 1` exactly when M > j |
| `B[lsb-1:0]` | out | the LSBs, retimed |
| `VDD`, `VSS` | power | TopMetal1 straps at the core edges (as built: VSS left, VDD right) |

Architecture (a choice the specification leaves to the design): **the row and column thermometer decoders and
the per-cell local logic all live in this block**, so the array receives one finished enable
line per unary cell.
* Every data input is retimed by a flop on `CLK`.
* The registered code splits into a row part (upper msb//2 bits) and a column part (lower
  msb - msb//2 bits), matching `DacSpec.matrix_shape()`.
* The row decoder gives `rg[r] = row > r` and `re[r] = (row == r)`. The column decoder gives
  `cg[c] = col > c`.
* **Second register stage.** The decoded lines rg, re and cg (2 x rows + cols flops, fewer
  after Yosys removes the constant ones) and the LSBs pass through a second register stage.
  Latency is therefore **two CLK cycles** for every output, T and B alike. The phase path
  must be matched to that.
* The cell logic after the second stage is `T[j] = rg[r] | (re[r] & cg[c])`, one AO21 level,
  where `j = r*cols + c` is the logical index.
* The physical cell that `T[j]` drives is `order(rows, cols)[j]` (`docs/switching-order.md`).
  That mapping is wiring in the array, not logic here.
* The outputs settle within one sample period after CLK. Each DAC cell's own latch retimes its
  enable to the LO, so decoder glitches never reach the output.
* Yosys flattens the row/column structure into whatever gates ABC picks. The function is what
  is checked, exhaustively.

Sample clock: the flow constrains CLK at 2.5 ns (400 MS/s amplitude words,
`flow.PERIOD_NS`), with 0 ns input and output delay, at all three stdcell corners of the kit:
`sg13g2_stdcell_typ_1p20V_25C`, `slow_1p08V_125C` and `fast_1p32V_m40C`.
* No data rate is fixed elsewhere in the project. 400 MS/s oversamples a polar TX's amplitude
  path several times over.
* The first runs used 2.0 ns. At that period the slow corner failed at msb = 7, slack
  -0.08 ns: flop -> fanout buffers -> o21ai -> and2 -> o21ai -> output, 1.8 ns at
  1.08 V / 125 C. It had 0.00 ns left at msb = 6. Hence 2.5 ns.
* With the decoders feeding the outputs directly, one register stage only, the worst setup
  slack at the slow corner was 0.00 ns at msb = 7 and -0.14 ns at msb = 8, even at 2.5 ns.
  The second register stage above was added for that: the output path is now flop -> AO21 ->
  pin at every size.

## Kit files (all read from `$PDK_ROOT/ihp-sg13g2` at run time)
The flow reads process data from the kit only, through `dutile.kit` (`dutile/decoder/kitfiles.py`).
It uses no digital-flow platform folder and no `FLOW_HOME`.

| what | kit file (under `$PDK_ROOT/ihp-sg13g2/`) | used by |
|---|---|---|
| tech LEF, cell LEF | `libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef`, `sg13g2_stdcell.lef` | OpenROAD, GDS merge, LEF read-back |
| cell GDS | `libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds` | GDS merge |
| Liberty typ / slow / fast | `libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{typ_1p20V_25C,slow_1p08V_125C,fast_1p32V_m40C}.lib` | Yosys, OpenROAD |
| CDL, Verilog models | `libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl`, `verilog/sg13g2_stdcell.v`, `sg13g2_udp.v` | write_cdl / LVS, Icarus |
| routing tracks | `libs.tech/librelane/sg13g2_stdcell/tracks.info` | `kit_tracks.tcl` (below) |
| layer and via RC | `libs.tech/librelane/config.tcl` (`LAYERS_RC`, `VIAS_R`) | `kit_rc.tcl` (below) |
| DEF -> GDS layer map | `libs.tech/klayout/tech/sg13g2.map` | GDS merge |
| dont-use cells | `libs.tech/librelane/sg13g2_stdcell/synth_exclude.cells`, `pnr_exclude.cells` | Yosys, OpenROAD `set_dont_use` |

Two Tcl files are written into each run folder from the kit's numbers. Each line cites the
kit file and line it came from:
* `kit_tracks.tcl`: one `make_tracks` per layer of `tracks.info`. An `X` line gives
  `-x_offset/-x_pitch` and a `Y` line gives `-y_offset/-y_pitch`, values unchanged. For
  Metal1..Metal5 that is x pitch 0.48 um and y pitch 0.42 um, offset 0. TopMetal1 is
  1.64 / 2.28 um and TopMetal2 2.00 / 4.00 um.
* `kit_rc.tcl`: `set_layer_rc` for every `LAYERS_RC` layer (Metal1..Metal5) and every
  `VIAS_R` via (Cont, Via1..Via4, TopVia1, TopVia2), with the kit's values unchanged.
  `set_wire_rc -signal` and `-clock` are derived from them, because the kit gives no wire RC
  of its own. Each is the arithmetic mean of the `LAYERS_RC` res and cap over the flow's
  routing layers Metal2..Metal5 (`flow.ROUTING_LAYERS`, `set_routing_layers` for signal and
  clock): 1.348489e-3 kOhm/um and 1.510375e-4 pF/um.

The kit's exclude lists hold five cells: `sg13g2_lgcp_1`, `sg13g2_sighold`, `sg13g2_slgcp_1`,
`sg13g2_sdfbbp_1` and `sg13g2_dfrbp_2`. The project adds none (`kitfiles.EXTRA_DONT_USE` is
empty). The flow applies the list to synthesis and, new with this change, to OpenROAD.
`tests/test_decoder.py::test_generated_files_use_only_kit_files_and_kit_numbers` parses the
kit files on its own and checks the generated files against them:
* every absolute path in `pnr.tcl`, `kit_tracks.tcl`, `kit_rc.tcl` and the GDS merge's inputs
  lies under `$PDK_ROOT` or in the run folder;
* no file names `FLOW_HOME` or a platform;
* the pitches and offsets equal `tracks.info`;
* the layer and via RC equal `config.tcl`, and the wire RC is the routing-layer mean.

The short sign-off test applies the same path check to its real run.

## Flow (per size, `dutile.decoder.flow.run`)
1. `gen.verilog` writes the RTL. Yosys (`synth.ys.tmpl`, TMPDIR=/tmp) runs `synth -flatten`,
   `dfflibmap`, `abc -D 2500` onto the typ liberty of sg13g2_stdcell, then tie cells and
   `splitnets -ports`. Its dont-use list is the kit's `synth_exclude.cells`.
2. OpenROAD (`pnr.tcl.tmpl`):
   * Floorplan at 30 % utilisation, square, 2 um core spacing. Tracks and RC come from
     `kit_tracks.tcl` and `kit_rc.tcl`, both written from the kit (above). `set_dont_use` uses
     the kit's `pnr_exclude.cells`.
   * Pins on Metal3/Metal4, on fixed sides for the array (`flow.pin_constraints`, msb <= 5):
     T[0..], B[0..] on the right edge (Metal3) as one ordered group, bottom to top in the
     switch column's order; CLK, RST_N, M[..], L[..] on the top edge (Metal4). Above msb 5
     the pins stay unconstrained as before (63 to 255 outputs on one edge were not tried);
     the array uses msb <= 5 and refuses a decoder whose pins are off those sides.
   * pdngen: Metal1 follow-pins, plus one TopMetal1 strap per net at the core edges that
     carries the block pins. There are only two via stacks per row, so the routing area stays
     free. A strap grid over the core left the detailed router unconverged at msb = 6.
   * Placement: one site of padding, density 0.7, then `repair_design`.
   * CTS (buf_2/buf_4), then `repair_timing -setup -hold` at the three corners.
   * Global and detailed routing on Metal2..Metal5, `repair_antennas`, then
     `filler_placement` (decap_8/4, fill_2/1) and `global_connect`.
   * Outputs: `write_def`, `write_verilog` (with and without power) and
     `write_cdl -masters <kit stdcell CDL> -include_fillers`.
   * OpenROAD reads the kit's tech and cell LEFs from `libs.ref/sg13g2_stdcell/lef`. The
     detailed router runs on `flow.THREADS` = 2 threads.
3. GDS (klayout.db):
   * The routed DEF is read with the kit's LEFs and the kit's `libs.tech/klayout/tech/sg13g2.map`
     (recorded in `merge_gds.json`). Pins land on x/2 and pin
     names become text on x/25, the kit's pin and label layers.
   * The LEF-made cell views are emptied and the kit's `sg13g2_stdcell.gds` is read into them.
   * Any cell left without GDS is an error.
4. Icarus: the routed gate netlist, with CTS, hold and repair buffers, is simulated with the
   kit's `sg13g2_stdcell.v` / `sg13g2_udp.v`.
   * Every (M, L) pair, 2^(msb+lsb) words, is clocked in and compared with the golden model.
   * Each word is then changed without a clock edge, and the check confirms that nothing
     passes the flops.
   * The reset state is checked too.
5. Kit KLayout DRC (full deck, `--no_density`) and LVS (deep, pins and sizes compared). The
   LVS schematic is the routed CDL with fillers, after a quoted `.INCLUDE` of the kit stdcell
   CDL; OpenROAD's `\[ \]` escapes are turned into plain brackets.
6. LEF: Magic `lef write -hide` with the kit magicrc. The test reads it back with OpenROAD and
   checks size and pin count.

Reproduce one size: `PYTHONPATH=. python -c "from dutile.decoder.flow import run; from
dutile.decoder.gen import DecoderSpec; print(run(DecoderSpec(4, 2), 'build/dec/m4l2').figures)"`,
or `python -m dutile build --bits 6 --stage decoder`.

## Measured: kit-only flow, before and after (every size)
"before" is the flow as it was, with the tech and cell LEF, `make_tracks.tcl`, `setRC.tcl`,
`sg13g2.map` and the dont-use list taken from the digital flow's platform folder. It ran from
an unchanged copy of the package in `/tmp/dec_before`, with the detailed router at 2 threads.
"after" is the kit-only flow, as run by `tests/test_decoder.py`: the short test for
msb 4 / lsb 2 and `-m long` for the rest. Both sets ran pinned to 2 of the 8 cores of a
shared host (`taskset -c 6,7`).  Commit 908e65f added the table (the "after" rows are its
flow).

Columns:
* wire and vias: the detailed router's final totals;
* slack: at the 2.5 ns clock, placement-estimated parasitics;
* kit DRC: violations of the full deck, no density;
* codes: words simulated, all pass.

| msb | lsb | flow | die (um) | logic / all inst | wire (um) | vias | setup typ/slow/fast (ns) | hold typ/slow/fast (ns) | route DRC | antenna | kit DRC | LVS | codes | PnR s | DRC s | LVS s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 2 | 2 | before | 45.6 | 19 / 128 | 548 | 127 | 1.91/1.56/2.10 | 0.20/0.31/0.13 | 0 | 0 | 0 | match | 16 | 12.05 | 20.97 | 3.86 |
| 2 | 2 | after | 45.6 | 19 / 127 | 521 | 141 | 1.92/1.57/2.11 | 0.19/0.31/0.13 | 0 | 0 | 0 | match | 16 | 7.75 | 18.94 | 4.06 |
| 3 | 2 | before | 55.6 | 38 / 218 | 874 | 239 | 1.85/1.48/2.07 | 0.19/0.30/0.13 | 0 | 0 | 0 | match | 32 | 13.85 | 24.04 | 4.77 |
| 3 | 2 | after | 55.6 | 38 / 212 | 782 | 228 | 1.86/1.49/2.07 | 0.19/0.31/0.13 | 0 | 0 | 0 | match | 32 | 7.36 | 25.07 | 5.17 |
| 3 | 3 | before | 58.7 | 40 / 244 | 931 | 262 | 1.80/1.41/2.04 | 0.20/0.31/0.13 | 0 | 0 | 0 | match | 64 | 13.91 | 24.59 | 4.37 |
| 3 | 3 | after | 58.7 | 40 / 248 | 840 | 253 | 1.80/1.42/2.04 | 0.20/0.31/0.13 | 0 | 0 | 0 | match | 64 | 8.38 | 24.69 | 4.1 |
| 4 | 2 | before | 69.0 | 68 / 357 | 1448 | 408 | 1.72/1.32/2.00 | 0.19/0.30/0.13 | 0 | 0 | 0 | match | 64 | 19.49 | 24.49 | 4.44 |
| 4 | 2 | after | 69.0 | 68 / 348 | 1377 | 415 | 1.73/1.32/2.00 | 0.19/0.30/0.13 | 0 | 0 | 0 | match | 64 | 12.93 | 26.77 | 4.61 |
| 4 | 3 | before | 71.5 | 70 / 372 | 1441 | 424 | 1.67/1.23/1.96 | 0.19/0.30/0.13 | 0 | 0 | 0 | match | 128 | 19.95 | 29.88 | 4.69 |
| 4 | 3 | after | 71.5 | 70 / 379 | 1504 | 432 | 1.67/1.24/1.96 | 0.19/0.30/0.13 | 0 | 0 | 0 | match | 128 | 10.46 | 25.86 | 5.05 |
| 5 | 1 | before | 82.0 | 117 / 549 | 2444 | 675 | 1.58/1.05/1.89 | 0.20/0.31/0.13 | 0 | 0 | 0 | match | 64 | 26.62 | 31.14 | 5.44 |
| 5 | 1 | after | 82.0 | 117 / 549 | 2513 | 666 | 1.60/1.08/1.90 | 0.19/0.31/0.13 | 0 | 0 | 0 | match | 64 | 12.51 | 23.75 | 4.46 |
| 5 | 3 | before | 86.1 | 121 / 590 | 2537 | 675 | 1.54/1.04/1.86 | 0.19/0.30/0.13 | 0 | 0 | 0 | match | 256 | 24.45 | 30.46 | 4.79 |
| 5 | 3 | after | 86.1 | 121 / 591 | 2596 | 662 | 1.54/1.04/1.87 | 0.19/0.30/0.13 | 0 | 0 | 0 | match | 256 | 15.14 | 31.56 | 5.11 |
| 6 | 0 | before | 103.2 | 209 / 893 | 4934 | 1186 | 1.45/0.90/1.80 | 0.18/0.29/0.12 | 0 | 0 | 0 | match | 64 | 37.06 | 43.65 | 6.18 |
| 6 | 0 | after | 103.2 | 209 / 903 | 4889 | 1194 | 1.45/0.90/1.80 | 0.19/0.30/0.12 | 0 | 0 | 0 | match | 64 | 19.79 | 35.28 | 5.45 |
| 7 | 1 | before | 132.5 | 378 / 1624 | 11536 | 2481 | 1.33/0.65/1.73 | 0.16/0.25/0.10 | 0 | 0 | 0 | match | 256 | 68.64 | 53.83 | 7.6 |
| 7 | 1 | after | 132.5 | 378 / 1623 | 11457 | 2443 | 1.30/0.61/1.71 | 0.15/0.25/0.10 | 0 | 0 | 0 | match | 256 | 33.71 | 56.34 | 7.94 |
| 8 | 0 | before | 172.4 | 690 / 2928 | 28155 | 4793 | 0.94/0.02/1.48 | 0.13/0.22/0.09 | 0 | 0 | 0 | match | 256 | 112.79 | 63.28 | 10.27 |
| 8 | 0 | after | 172.4 | 690 / 2948 | 26087 | 4536 | 1.01/0.14/1.53 | 0.14/0.22/0.09 | 0 | 0 | 0 | match | 256 | 60.21 | 66.7 | 10.35 |

Findings:
* Every size is still route DRC 0, antenna 0, kit DRC 0 and LVS match, with every code
  passing, in both flows.
* Die sizes and logic cells are unchanged.
* Instance counts differ by -9 to +20. The difference is all fillers and decaps, except one
  `buf_2` fewer at msb 8. Placement moves because the pins sit on the kit's tracks.
* Wire length changes by -10.5 % to +4.4 %, and via count by -5.4 % to +11.0 %.
* The detailed router needs the same number of repair iterations or fewer, except one more at
  msb 4 / lsb 2.
* The route step (STAMP cts -> route) takes 46 % to 69 % less time, and PnR as a whole
  34 % to 53 % less. This was not analysed further.
* The kit's tracks put Metal2/Metal4 on the 0.48 um site pitch and Metal1/3/5 on 0.42 um,
  which divides the 3.78 um row. The platform had Metal2/4 at 0.42 um and Metal1/3 at
  0.48 um.
* Setup and hold slack moves by at most 0.04 ns at msb 2..7. msb 8 gains
  +0.07 / +0.12 / +0.05 ns setup at typ / slow / fast, so its slow setup goes from 0.02 to
  0.14 ns.
* The wire RC may account for part of that; it was not separated from the placement change.
  The kit-derived mean (1.35e-3 kOhm/um, 1.51e-4 pF/um) has less R than the platform's
  correlation fit (signal 2.07e-3 / 1.73e-4, clock 2.49e-3 / 1.45e-4). It is therefore less
  pessimistic for long Metal2/Metal3 wires.
* The test runs took 50 s for the short set and 548 s for the long set.
* One "after" run of msb 4 / lsb 2 took 45.6 s for the whole flow with sign-off; "before"
  took 49.4 s.

## Measured earlier (platform files, before the pin-side constraints; `pytest -s -m long tests/test_decoder.py`)

Commits 5507f4c (msb 2..6), dc0bacf (msb 7) and 9c950df (msb 8) added the rows; not re-run since
in this form (the kit-only rows above are the current flow's).

| msb | lsb | T outputs | die (um) | logic cells / all instances | setup slack typ / slow / fast (ns, 2.5 ns clock) | hold slack typ / slow / fast (ns) | codes simulated | route DRC | kit DRC | LVS | PnR s | DRC s | LVS s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 2 | 2 | 3 | 45.6 x 45.6 | 19 / 127 | 1.92 / 1.58 / 2.11 | 0.19 / 0.30 / 0.13 | 16 all pass | 0 | clean | match | 126 | 266 | 32 |
| 3 | 2 | 7 | 55.6 x 55.6 | 38 / 211 | 1.85 / 1.48 / 2.07 | 0.20 / 0.31 / 0.13 | 32 all pass | 0 | clean | match | 83 | 160 | 11 |
| 3 | 3 | 7 | 58.7 x 58.7 | 40 / 244 | 1.81 / 1.43 / 2.05 | 0.20 / 0.31 / 0.13 | 64 all pass | 0 | clean | match | 37 | 91 | 12 |
| 4 | 2 | 15 | 69.0 x 69.0 | 68 / 353 | 1.71 / 1.30 / 1.99 | 0.20 / 0.31 / 0.13 | 64 all pass | 0 | clean | match | 167 | 290 | 40 |
| 4 | 3 | 15 | 71.5 x 71.5 | 70 / 377 | 1.66 / 1.22 / 1.95 | 0.20 / 0.31 / 0.13 | 128 all pass | 0 | clean | match | 176 | 298 | 34 |
| 5 | 1 | 31 | 82.0 x 82.0 | 117 / 548 | 1.63 / 1.18 / 1.93 | 0.20 / 0.31 / 0.13 | 64 all pass | 0 | clean | match | 258 | 282 | 38 |
| 5 | 3 | 31 | 86.1 x 86.1 | 121 / 580 | 1.50 / 0.96 / 1.83 | 0.19 / 0.31 / 0.13 | 256 all pass | 0 | clean | match | 159 | 112 | 19 |
| 6 | 0 | 63 | 103.2 x 103.2 | 209 / 893 | 1.45 / 0.90 / 1.80 | 0.18 / 0.29 / 0.12 | 64 all pass | 0 | clean | match | 145 | 120 | 11 |
| 7 | 1 | 127 | 132.5 x 132.5 | 378 / 1624 | 1.33 / 0.65 / 1.73 | 0.16 / 0.25 / 0.10 | 256 all pass | 0 | clean | match | 195 | 95 | 15 |
| 8 | 0 | 255 | 172.4 x 172.4 | 690 / 2928 | 0.94 / 0.02 / 1.48 | 0.13 / 0.22 / 0.09 | 256 all pass | 0 | clean | match | 233 | 135 | 20 |

These are the final flow: two register stages, fillers placed before routing, 2.5 ns clock.
Every row passed `tests/test_decoder.py::test_decoder_every_size_signed_off` (msb 4 / lsb 2
is the short test). All figures were taken on a shared 8-core host at load 15 to 40, which
inflates the times several-fold.

msb = 7 and 8 are in the table, from the final flow. They ran after the host load had dropped.

Earlier runs of the same sizes, before the last two flow changes (commit a10ee58), are kept for
the record:
* msb 8, with post-route fillers: 172 x 172 um, 690 logic cells, setup slack typ / slow /
  fast 0.94 / 0.02 / 1.48 ns, hold 0.13 / 0.22 / 0.09 ns, all 256 words pass, DRC clean, LVS
  match. PnR took 538 s, DRC 262 s. The slow-corner margin is thin, 0.02 ns: at 172 um the
  wires from the second-stage flops across the block to the edge pins dominate. Putting the T
  pins on the matrix side, with the flops near them, is the fix once the array floorplan
  exists.
* msb 7, with post-route fillers: one M1.b (0.165 um Via1 pad to decap_4 Metal1). That
  finding is why the fillers now go in before routing.


## Planted faults (short tests)
* Two thermometer outputs swapped in the routed netlist: the exhaustive Icarus check fails.
* Pin labels `T[0]` and `T[1]` swapped in the real GDS: kit LVS fails.

## Limits and open points
* The T outputs come one AO21 gate after the flops, not straight from a flop, so they can
  glitch for a moment after CLK. Glitch-free switching at each cell relies on the per-cell LO
  latch, which is the switch cell's (docs/switch.md).
* The earlier table above was taken before the pin-side constraints. After them, msb 4 /
  lsb 2 (the short test, `pytest -q tests/test_decoder.py`, commit 1614b79) was re-run: 69.0 x 69.0 um, 357 instances (68 logic cells), setup
  slack typ / slow / fast 1.72 / 1.32 / 2.00 ns, hold 0.19 / 0.30 / 0.13 ns, 64 codes pass,
  kit DRC clean, LVS match. The array flow routed msb 2..5 with them (route DRC 0, all codes
  pass, slow setup slack 1.04 to 1.56 ns; docs/array.md). msb 6..8 are unconstrained, as
  in the table.
* In the array the decoder is merged and wired (docs/array.md); it is signed off there as
  part of the array GDS.
* Magic LEF pins carry no DIRECTION, because the GDS labels do not give one.
* The wire RC for the placement estimate is the plain mean of the kit's `LAYERS_RC` over
  Metal2..Metal5. The router in fact puts 91 % to 98 % of the wire on Metal2/Metal3. A mean
  weighted by the routed length would be about 1.9e-3 kOhm/um (msb 8). Setup slack stays at
  0.14 ns or more at every size, and hold at 0.09 ns or more.
* Run time is dominated by the kit DRC deck and, at msb = 7..8, by the detailed router, which
  needs several repair iterations on Metal2 next to the 127 to 255 output pins. Measured
  times are in the table, taken on a shared 8-core host at load 15 to 29.
