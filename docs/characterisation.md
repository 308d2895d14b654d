# Characterisation (issue 7) and the array simulation netlist (issue 6, netlist part)

## Array netlist — `dutile/array/netlist.py`
`generate(spec)` writes one hierarchical SPICE view per size: the unit-source subcircuit
(dutile.unitcell, Hdl21), one switch subcircuit per weight (dutile.switch, Hdl21), and the top
`dutile_array_<size>_i<iunit/100nA>` with ports

    OUTP OUTN VDD VSS IREF LO LOB EN_T0 .. EN_T<2^msb-2> EN_B0 .. EN_B<lsb-1>

* unary cell at matrix site (r, c): 2^lsb separate unit-source instances `xu_r<r>c<c>_<k>`
  (one Monte Carlo draw each, never `m=`) into the tail of one switch cell of weight 2^lsb;
  EN_T<j> drives the cell at `dutile.array.order.order(rows, cols)[j]` (common-centroid order);
* binary cell i: 2^i unit instances + a switch of weight 2^i, enable EN_B<i>;
* bias branch (kit MOS only, no ideal element): IREF (current into the pin, nominal iunit) into a
  low-voltage cascode replica of the unit (source gate tied to the replica top = VBN, the
  arrangement of `unitcell.sizing.bias_point`); a copy of the unit source sinks iunit from a
  1:1 PMOS mirror (L = 0.5 um, 10 uA/um) into a diode-connected sg13_lv_nmos (L = 1 um, width from
  `unitcell.benches.vbc_diode_width`) which gives VBC; one 10 x 5 um NMOS capacitor on each of
  VBN and VBC.
* not in this view: the dummy ring (conducts nothing) and the decoder (its outputs are the EN pins).

Planted faults are patches under tests/faults/ (first lines: a deliberate test bug) that the
tests apply to a copy of this netlist (tests/faults.py); the product has no fault code.

## Benches — `dutile/characterise/benches.py`
Bench elements (ideal, outside the blocks): 1.2 V source VDD, IREF from VDD, LO/LOB square waves
(first rising LO edge at T/2, 20 ps edges), the enable pins as DC sources (the decoder replaced by
its thermometer/binary outputs), RL = spec.rload at the RF output, or the ngspice `sp` port.
The balun is its extracted view when the balun stage has run (`build/<size>/balun/
balun_extracted.spice`: Magic C + kit cmim/rppd + our spiral pi models at the LO), else the
post-layout values with their extraction overlay from the balun cache under build/ or
`tests/cases/balun_2p5G.json` (2.5 GHz, 50 ohm; within 0.01-0.1 dB of the extracted view at
commit 50a02b6), else
the balun design loop.

* **Transient** (one deck per corner / MC run / chunk of codes; a deck's codes follow one
  another in one transient, a code change being an `alter` of the enable sources where the
  previous code settled, as the DAC changes code; the first code starts from the operating
  point).  **Settled benches** (issue 14, `benches._settle_loop`): the run stops every 2 LO
  periods (ngspice `stop when time > t` / `resume`) from 12 periods after the start (8 after a
  code change) and goes on until the last two 4-period windows of v(out) agree within 0.01 dB
  and 0.05 deg (code 0, no carrier: the vector change within the 0.01 dB of one LSB at the
  pout_fs limit, 4.1 uV); the deck stops on half that tolerance (its own Fourier: `meas INTEG`
  of two bench B-source products), `post.settle_check` judges the written waveform with the
  full tolerance, and a code that has not settled within the count bound (96 periods) raises
  `runner.Unsettled` naming the code: no figure.  The datasheet and the post-layout report
  print the periods each code ran.  Max step 8 ps ("Time step" below; 4 ps before issue 32).  The window written by `wrdata` holds
  v(out), v(outp), v(outn), v(lo), i(vdd), i(vlo), i(vlob).
  The slow mode (measured, docs/postlayout.md "Settling"): the bias lines VBC (cascode gates)
  and VBN (unit-source gates) move for well over 50 periods after a start from the operating
  point; the window criterion passes on their slope, so a residual drift of the amplitude
  remains (code 63, extracted, tt: +0.042 dB between period 16 and 57; docs/postlayout.md
  "Settling", commit 4078e99).
* **sp / ac** (one deck per corner, code and LO state): the DAC static at the code with LO high
  (enabled cells steer into OUTP) or LO low (into OUTN), the array in its **static-latch bench
  view** (benches.static_latch_view: each cell's two retiming latches made transparent by tying
  their transmission-gate clocks, so QP = QN = EN; every device stays as sized).  The previous
  `.nodeset` did not hold the latches: ngspice's gmin stepping drops the hint and every latch
  fell to 0 (checked on a code-32 deck, commit 50a02b6: GP, GN = 0, GD = 1.2 V in every cell), so the old S22 /
  in-situ rows at "LO high" were taken with the DAC off.  S22 = S_1_1 at OUT (port z0 = rload; a
  second port on an isolated dummy node because ngspice `sp` needs two). In-situ balun paths:
  unit AC current into OUTP, then into OUTN, v(out) at the LO: Z_P, Z_N.
* **DAC output admittance** (dutile/characterise/yout.py, same static view, outputs held at VDD,
  AC at the LO): Y per side by code, corner and LO state; its LO average at the mid code is the
  source the balun is designed with (docs/balun.md) and the balun rows below are taken with.

### Time step (issue 32)

Every transient deck of the DAC (settled codes, held-drain diagnosis) caps its step at
`benches.TSTEP`, 8 ps since issue 32 (4 ps before); the routed-decoder bench at
`benches.DECODER_TSTEP`, 12 ps (its figures are mean supply currents over CLK periods and a
delivery check per code).  The same decks at 4, 8 and 12 ps, one
ngspice run each, one core each, on a host running other jobs (2026-12-18 UTC; scratch scripts
not kept: `benches.TSTEP = s` and then the runner call named per row, on the working tree of
e9f0646 and the `make` build of 9a46789, the balun stage's extracted view of that build):

| bench | figure | 4 ps | 8 ps | 12 ps |
|---|---|---|---|---|
| extracted array (postlayout.sim_view of the build's Magic netlist), ss-wcs-wcs, codes 1 2 4 32 63 (`runner.characterise(..., corners=[ss], codes=[1, 2, 4, 32, 63], sp_codes=[], jobs=1, build_root=build)`) | CPU s | 1122 | 648 | 517 |
| | Pout full code (dBm) | -4.7741 | -4.7738 | -4.7672 |
| | INL (LSB) | 0.568 | 0.560 | 0.450 |
| | DNL (LSB) | 0.052 | 0.051 | 0.047 |
| | AM-PM (deg) | 4.790 | 4.835 | 4.853 |
| | supply, array + balun, max over codes (mA) | 5.426 | 5.438 | 5.454 |
| | HD2 worst code (dBc) | -24.08 | -24.15 | -24.06 |
| | per-weight phase worst (deg) | 0.365 | 0.372 | 0.409 |
| | phase of code 1 (deg) | -83.44 | -83.27 | -83.45 |
| | LO periods per code (1 2 4 32 63) | 36 22 22 40 38 | 28 24 24 36 32 | 36 24 24 40 16 |
| routed decoder bench, tt (`runner.decoder_bench(spec, work, build/n6m4/decoder/dut_dec_m4l2.cdl, corner=tt, build_root=build)`) | CPU s | 1325 | 739 | 594 |
| | decoder supply, max over its 4 codes (uA) | 271.94 | 272.19 | 272.32 |
| | max delivery error (LSB) | 0.319 | 0.326 | 0.331 |
| schematic array, ss-wcs-wcs, codes 1 32 63 (balun of tests/cases/balun_2p5G_n6m4_extracted.json at 9a46789) | CPU s | 355 | 224 | - |
| | amplitude code 63 (mV) | 266.137 | 265.839 | - |
| | HD2 code 63 (dBc) | -35.32 | -35.47 | - |
| | phase code 63 (deg) | -9.530 | -9.382 | - |

At 8 ps every figure is within what the settling rule itself leaves (a code's stop moves with
the numerics: the bias-line tail, "Settling" in docs/postlayout.md, moves the supply by up to
0.2 % and the amplitudes by a few hundredths of a dB, which on five codes is a few hundredths of
an LSB of INL); every phase moves by the same 0.15-0.17 deg, which no row reads (AM-PM, the
per-weight phase and the unary drift are differences).  At 12 ps INL moved by 0.12 LSB: not
taken for the DAC decks.  The decoder bench at 12 ps: its supply +0.14 % and its largest
delivery error +0.012 LSB against 4 ps, at 0.45 of the CPU: taken for that bench.  The step went to 8 ps so that `make test` can run both views at tt, ff and ss within
the CI hour (issue 32); every figure of the docs made before 1afe5db was made at 4 ps.

## Definitions — `dutile/characterise/post.py`
* amplitude(code): |V1| of v(out), Fourier sum over the integer-period window (128 points/period);
  phase(code): angle of V1 minus the angle of the LO source's fundamental in the same window.
* Pout = |V1|^2 / (2 RL); supply current = mean of the VDD source current over the window:
  everything on the 1.2 V supply — DAC current through the balun inductors, latches and gate
  drivers, bias branch and IREF. Not included: the LO/LOB drivers (ideal bench sources).
  IREF is fed from VDD in every DAC bench (benches._common).  Until issue 37 the transient decks
  fed it from a bench source of their own (VREF) and their supply rows left out iunit (66.7 uA
  at the default size) although this definition included it; supply figures in these docs
  that name a commit before that change are short of it.  tests/test_supply_iref.py: one
  operating point of that bench (schematic array, full code, outputs tied to VDD) in which the
  VDD source delivers what leaves at the tile's ground pin, to 1 ppm, and the old bench short of
  iunit.
  Efficiency = Pout / (1.2 V x I_DD) at full code.
* **INL: best fit** — amplitude minus the least-squares line over the characterised codes, in
  LSB = slope of that line; reported max |INL|. **DNL**: (A(k+1) - A(k))/LSB - 1 when every code is
  characterised; on a code subset the same quantity between neighbouring characterised codes
  divided by their code distance ("step error"; marked partial in the datasheet).
* AM-PM = max - min of the unwrapped phase over codes 1..full.
* HD2 = 20 log10 |V2/V1| at v(out); reported at full code and worst over the characterised codes.
* **Balun imbalance / phase error (spec rows)**: the balun's own S31/S32 with its ports at their
  design impedances (rdiff/2 per input, rload at the output; spec.yaml condition), on the same
  balun view and cap/res corner as the transient, with the DAC's measured admittance at the
  inputs (docs/balun.md "Which imbalance").  Reported beside: the in-situ current-drive ratio
  20 log10 |Z_P / Z_N|, angle(Z_P / (-Z_N)) (a common-mode-rejection figure, worst over the
  mid/full code and LO-high/low states) and the swing split v(OUTP)/v(OUTN).
* **LO/LOB input load**: the charge the ideal LO/LOB sources deliver into the tile per period,
  as the supply current a buffer from VDD would draw for it (the positive half of the source
  currents).  The supply-current row covers what the tile draws from its own 1.2 V pin; the LO
  inputs are driven by the transmitter's phase path (spec.yaml condition), so this row is
  reported beside it, not added.
* Monte Carlo: `mos_tt_mismatch`, `cap_typ_mismatch`, `res_typ_mismatch`; run r uses seed 1000+r
  (`setseed`, `reset`); every unit source and every switch device is its own instance.

## What the figures are checked against (issue 38)

Two checks in `make test` set the benches' figures beside answers the benches did not compute.

**Known answers** (tests/test_figures_known.py).  tests/fixtures/c-figures is a copy of
../shared/cases/c-figures: a written transient window in the benches' column order (20 LO periods,
1 ps steps), an S22 table and the two in-situ path transfers, with the truth planted in them
(its README.md) and expected.json computed from the definitions above.  Each file is read by
`runner.read_table` and reduced by `post.analyse_wave` (over `benches.WINDOW_PERIODS`) and
`post.sp_figures`, and again through `runner.settled_figures` and `runner.summarise` to the
reported pout_fs, idd_fs, hd2_fs, efficiency, INL, AM-PM, S22 and in-situ worsts.  Tolerances:
0.01 dB (Pout, HD2, S22, in-situ imbalance), 0.01 deg (phase against the LO fundamental, the
OUTP-OUTN angle, in-situ phase error), 0.1 % (amplitudes, supply); the resampling of the 1 ps
file moves Pout by 2e-4 dB.  Planted faults on a copy of post.py, imported from the copy:
tests/faults/pout_factor2.patch (Pout = |V1|^2 / RL, 3.01 dB high) and
tests/faults/phase_err_radians.patch (in-situ phase error in radians) must each fail the
comparison on that figure alone.  A missing, cut, emptied or garbled input raises
(`runner.CollectError`); a window shorter than `benches.WINDOW_PERIODS` periods raises in
`analyse_wave` (before issue 38 it took a shorter window, or values held past the file's end).

**Second simulation path** (tests/test_crosscheck.py), in the session after the CI chain
(tests/chain.py), on the array view and balun view the chain's extracted benches ran on (the test
checks both files against the benches' copies, to the byte):

| | CI benches (dutile/characterise) | second path (tests/) |
|---|---|---|
| deck | benches.tran_deck | tests/crosscheck/full_code_tran.sp, filled from the views' own .subckt lines (array top cell and port order, balun ports), connected by port name |
| code | 63 after 1, 2, 4, 32 in one transient (`alter` of the enable sources) | 63 from the operating point, every EN pin on one source |
| LO | first rising edge at T/2, 20 ps edges | rising at t = 0, 20 ps edges |
| settling | until two 4-period windows agree (0.01 dB, 0.05 deg) | a fixed 40 LO periods |
| step | 8 ps | 5 ps |
| reduction | post.harmonics: uniform resampling, 128 points a period, last 4 periods | trapezoid sums over ngspice's own time points, last 8 periods, in the test file |
| supply | mean i(VDD) over the window (IREF fed from VDD) | mean i(VSUP) over the window plus the reference current, fed from a source of its own (the definition's supply) |

Shared by both: ngspice and the kit's models (run through `kit.run_ngspice`: the kit's
.spiceinit, one thread), the two views, the compiler inputs (iunit, 50 ohm, 2.5 GHz, 1.2 V) and
the definitions above.  Compared at tt, ff and ss: Pout within 0.1 dB, amplitude 1.2 %, phase of
v(out) against the LO fundamental 1 deg (a swapped LO edge or sense moves it by 180 deg), HD2
1 dB, supply 0.5 % (a supply without IREF, 1.2 % short at the default size, fails:
test_second_path_sees_a_supply_without_the_reference_current); the second path's last window against the one before must agree within a
quarter of the Pout and phase tolerances.  Planted faults on a copy of post.py
(tests/faults/pout_factor2.patch, tests/faults/phase_sense_swapped.patch) re-reduce CI's own
code-63 waveforms and must fail the comparison on Pout, resp. phase, at every corner.  The
table below was made before issue 37, when the benches fed IREF from a 1.2 V source VREF of
their own: neither supply figure there holds the 66.7 uA reference current, and the supply was
then compared within 2 %.

`pytest -q -s tests/test_crosscheck.py` on 0c549fe (the session's chain built the array, the
balun stage and the CI benches of that tree, then the three runs one after the other; all on one
core of a shared host, 2026-12-18, 37.5 min in all), CI's reported figure / the second path's:

| corner | Pout dBm | amplitude mV | phase deg | HD2 dBc | supply mA (no IREF in either) | CI's stop (periods) | second path, wall s |
|---|---|---|---|---|---|---|---|
| tt | -2.903 / -2.889 | 226.38 / 226.74 | -53.45 / -53.57 | -38.97 / -38.91 | 5.756 / 5.745 | 20 | 56.2 |
| ff | -2.063 / -2.059 | 249.38 / 249.49 | -24.71 / -24.76 | -38.33 / -38.33 | 5.921 / 5.909 | 42 | 53.1 |
| ss | -4.708 / -4.699 | 183.90 / 184.10 | -76.96 / -77.16 | -23.91 / -23.84 | 5.417 / 5.425 | 46 | 56.7 |

Largest gaps against the tolerances: 0.014 dB Pout (tt), 0.16 % amplitude (tt), 0.20 deg phase
(ss), 0.07 dB HD2, 0.20 % supply (ff), at most 0.20 of a tolerance.  The second path's last
8-period window moved by +0.008 / +0.016 / -0.011 dB against the one before (tt / ff / ss): the
bias lines' slow settling (docs/postlayout.md "Settling").  With the planted faults the same run
put Pout 3.0 dB off at every corner (30 tolerances) and the phase 107 / 49 / 154 deg off.  In
CI (two cores) the three runs go two at a time: about 160 CPU-s beside the chain.

What neither check covers is the note of the row `crosscheck.independent` of spec/unmet.yaml: a
second simulation of the other codes and of INL, DNL, AM-PM, the per-weight phase and unary
drift, of the schematic view, S22 and the balun rows, the Monte Carlo, the routed decoder's supply
and the LO input load.  The project writes no Liberty.

## Verilog-A model — `dutile/characterise/veriloga.py`
`dutile_dac_<size>(out, vdd, vss, b0..b<N-1>)`: code from the bit pins (threshold VDD/2); amplitude
A, absolute phase phi (against cos(2 pi flo t), the benches' LO timing) and supply current per code
by `case` (OpenVAF has no arrays; codes not characterised are interpolated linearly in code). The
RF output is a Norton source with internal conductance 1/rl and open-circuit voltage
2A cos(2 pi flo t + phi): into the rated load it reproduces A and phi. Compiled with `openvaf`,
loaded with `pre_osdi` in `.control`, simulated at every characterised code and compared:
|dA| <= 0.1 dB, |dphi| <= 1 deg (tests/test_characterise.py).

## Running
    PYTHONPATH=. .venv/bin/python -m dutile.characterise.stage --bits 6 --corners default \
        --codes short|all --mc 20 --jobs 8 --out build/n6m4/characterise
or the build stage `characterise` (DUTILE_CHAR_CODES=short|all, DUTILE_CHAR_MC, DUTILE_JOBS).
Outputs: results.json, spec_results.json (the `dutile spec-check` format), datasheet.md,
amp_phase.png, inl.png, s22.png, veriloga/<model>.va/.osdi.

What the stage refuses (issue 23; docs/gates.md lists every gate):
* The spec row idd is the whole tile: the routed decoder's CDL (build/<size>/decoder) is needed,
  and without it the stage stops with one line.  `--no-decoder` runs without it: the array, bias
  and balun alone are reported as `idd_array`, and the idd row shows FAIL (missing).
* A code, Monte Carlo run, S22 deck or corner whose output is missing or unreadable stops the
  collect with one line naming the file.  `--collect` (partial collect of an interrupted run)
  keeps what finished, records what it left out in results.json (`dropped`) and lists it in the
  datasheet; a partial collect is never a spec pass.
* AM-PM needs two non-zero codes and the linearity three codes (each a one-line error); the
  Monte Carlo codes are checked before any deck runs.
* The datasheet's spec-check holds every row at every corner of the size's set and the INL/DNL
  rows with their Monte Carlo block (worst run and mean + 3 sigma).

The CI Monte Carlo (tests/test_characterise.py): 2 fixed-seed runs (seeds 1000-1001) at tt on
codes 0 1 3 4 31 32 63 (the binary carry 3 -> 4 and the MSB step 31 -> 32 are unit steps, so DNL is
judged there), and a planted 0.85-width MSB cell (tests/faults/msb_cell_mismatch.patch) that one
Monte Carlo run on the same codes must report past the DNL limit.

Cost (before the settled benches): one code at one corner was ~40-55 CPU-seconds of ngspice
(12 LO periods, ~1000 MOS).  With the settled benches (issue 14) the schematic codes run 14-38
periods (make at 0bf86dd, build/n6m4/characterise/datasheet.md: 14 at code 48 to 38 at code
63), about 2-3 times the CPU time per code.

## Results, N = 6 (n6m4, iunit 66.7 uA, I_FS 4.2 mA, 2.5 GHz, 50 ohm) — every code, 20-run MC

Run 11:35-13:40 UTC on the design at 14efb29 (schematic array + the balun's extracted view,
routed decoder bench at every corner), shared 8-core host at load 13-30:

    PYTHONPATH=. .venv/bin/python -m dutile.characterise.stage --bits 6 --corners default \
        --codes all --mc 20 --jobs 6 --out build/n6m4/characterise_full

53 decks, 5838 s wall on 6 workers, 34328 CPU-s. All 64 codes at each corner; MC: 20 fixed-seed
runs (seeds 1000..1019) at tt with the mismatch libraries on the short code list
(runner.SHORT_CODES: 0 1 2 3 4 8 16 32 48 63), every unit source its own instance.  Commit a8e9769
added the table below; the datasheet this run wrote is docs/datasheets/n6m4.md (commit d15ee99).
The balun was the view in build/ at the time of the run (build/n6m4/balun/balun_extracted.spice).

| Figure | limit | tt-typ-typ | ff-bcs-bcs | ss-wcs-wcs | MC (20 runs, tt) | worst | margin | |
|---|---|---|---|---|---|---|---|---|
| Pout full code (dBm) | >= -3 | -1.97 | -2.09 | -2.14 | - | -2.14 | +0.86 | PASS |
| supply, tile (mA): array+bias+balun max over codes + routed decoder | <= 6 | 5.60 + 0.27 = 5.88 | 5.63 + 0.28 = 5.92 | 5.55 + 0.26 = 5.82 | - | 5.92 | +0.08 | PASS |
| INL best fit, all codes (LSB) | <= 0.5 | 0.160 | 0.158 | 0.181 | worst 0.171, mean+3s 0.179 | 0.181 | +0.32 | PASS |
| DNL (LSB) | <= 0.5 | 0.087 | 0.112 | 0.107 | worst 0.124, mean+3s 0.149 | 0.124 | +0.38 | PASS |
| AM-PM (deg) | <= 5 | 1.23 | 1.13 | 4.20 | worst 3.27, mean+3s 4.05 | 4.20 | +0.80 | PASS |
| balun imbalance, ports at design impedances (dB) | <= 0.5 | 0.029 | 0.493 | 0.488 | - | 0.493 | +0.007 | PASS |
| balun phase error, ports (deg) | <= 5 | 2.60 | 3.26 | 1.64 | - | 3.26 | +1.74 | PASS |
| S22 (dB) | <= -10 | -16.6 | -12.7 | -15.8 | - | -12.7 | +2.7 | PASS |
| HD2 worst code (dBc) | <= -25 | -30.8 | -35.3 | -30.4 | - | -30.4 | +5.4 | PASS |
| HD2 full code (dBc) | | -38.4 | -39.9 | -36.9 | | | | |
| efficiency Pout/P_DC (%) | | 9.4 | 9.1 | 9.2 | | | | |
| LO/LOB input load at full code (mA, an LO buffer's, not in the tile supply) | | 0.71 | 0.75 | 0.69 | | | | |
| balun in situ, current drive: imbalance / phase (reported) | | 1.62 dB / 17.5 deg | 1.73 / 23.2 | 2.61 / 12.2 | | | | |
| routed decoder in the loop, max code error (LSB) | | 0.207 | 0.188 | 0.239 | | | | |
| Verilog-A vs transistor level, 64 codes | 0.1 dB / 1 deg | 0.0023 dB / 0.002 deg | | | | | | PASS |

Read with it:
* The margins that matter: balun imbalance 0.007 dB at ff (the balun stage's own extracted
  worst of 9 is 0.49 dB), supply 0.08 mA at ff with the decoder, AM-PM 0.8 deg at ss (the
  weight-1 cell, docs/switch.md).
* This is the schematic array. After extraction the array fails (docs/postlayout.md).
* The MC covers mismatch at tt only; corners x mismatch were not run.

## Datasheets as generated (docs/datasheets/)
`n6m4.md` is the run above (every code, 20-run MC, decoder at every corner; commit d15ee99).
`n4m2.md`, `n5m3.md`, `n7m4.md` (commit 519375b) and `n8m5.md` (commit dc0807a) are the short
form (`--codes short --mc 3`), re-run on 2026-12-17 (below); each file's first lines name its
command and the tree it ran on.  They have no decoder bench (the decoder stage was not built for
those sizes), so their supply row is without the decoder's ~0.2-0.3 mA, and their Monte Carlo has
3 runs: none of the four is a sign-off, and the 20-run Monte Carlo of N = 4, 5, 7, 8 has not been
run.  `n6m4.md`'s 20 runs are of the cells of 14efb29, before the switch-cell changes 33f9ba7,
1ff749d, 51a3fb0 and c7e360b; each size's 20-run sign-off on the current cells is a row
`<size>.mc_signoff` of spec/unmet.yaml.  The PNG plots are build products (build/<size>/characterise/).

The first short-form run (2026-12-16, 13:30-14:30 UTC, the code of a8e9769 / 14efb29 for the
netlists; commit d15ee99 for N = 4, 5, 7 and ecba132 for N = 8, files since overwritten by the
re-run) had N = 4, 5, 7 passing every row and N = 8 failing two rows as the generic spec check
applies them: INL 0.95 LSB in its own 8-bit LSB (0.24 LSB at the 6-bit scale the specification's
row is written for) and AM-PM 5.38 deg at ff (limit 5).

Re-run 2026-12-17 on the switch cells in which every cell carries the unary gate chain
(33f9ba7/1ff749d/51a3fb0): `PYTHONPATH=. .venv/bin/python -m dutile.characterise.stage --bits <N>
--mc 3 --jobs 2 --out /tmp/n<N>char` on the tree at dc0807a (dutile/ as at 5bd6cb3), N = 8 with
`--jobs 5` at 5bd6cb3; commit 519375b added the table (the n8m5 row: dc0807a; the n6m4 row:
`--bits 6 --mc 3 --jobs 6` at dc0807a, commit 45a29ea, its datasheet not committed over the
long-form `n6m4.md`).  Worst over tt/ff/ss and the 3-run MC; margin to the limit:

| size | Pout dBm (>= -3) | supply mA, no decoder (<= 6) | INL LSB (<= 0.5) | AM-PM deg (<= 5) | HD2 dBc (<= -25) |
|---|---|---|---|---|---|
| n4m2 | -2.53 (+0.47) | 5.37 (+0.63) | 0.087 (+0.41) | 3.19 MC (+1.81) | -38.2 (+13.2) |
| n5m3 | -2.57 (+0.43) | 5.23 (+0.77) | 0.102 (+0.40) | 2.61 MC (+2.39) | -37.0 (+12.0) |
| n6m4 | -2.40 (+0.60) | 5.19 (+0.81) | 0.279 MC (+0.22) | 3.17 MC (+1.83) | -37.2 (+12.2) |
| n7m4 | -2.36 (+0.64) | 5.23 (+0.77) | 0.624 MC (-0.124) FAIL | 4.00 (+1.00) | -36.8 (+11.8) |
| n8m5 | -1.66 (+1.34) | 5.33 (+0.67) | 2.86 (-2.36) FAIL | 5.57 (-0.57) FAIL | -23.8 (-1.15) FAIL |

On these 3-run short forms N = 4, 5 and 6 pass the rows of the table; N = 7 fails INL and N = 8
fails INL, AM-PM and HD2.  N = 7 and N = 8 lost INL (and N = 8 AM-PM and HD2) since the
switch-cell changes of 2026-12-16; they are rows of spec/unmet.yaml (n7m4.schematic.inl,
n8m5.schematic.*).

A `make` of 45a29ea (issue 26) wrote build/n6m4/characterise/datasheet.md with the balun that
`make` designs (centred on the extracted array): two rows failed there at schematic level, balun
imbalance 0.866 dB at ss-wcs-wcs (limit 0.5) and S22 -8.59 dB at ff-bcs-bcs (limit -10).  The
characterise stage of the build on eb45320 (`dutile build --bits 6 --corners default --stage
tile,array_netlist,characterise,postlayout` after `make` of 0fc3631, 5 Monte Carlo runs; its
postlayout stage was stopped) gives, with that build's balun: imbalance 0.826 dB at ss-wcs-wcs
(FAIL, row n6m4.schematic.imbalance.ss of spec/unmet.yaml), S22 -10.96 dB at ff-bcs-bcs (PASS: the
row n6m4.schematic.s22 left the list), Pout -1.68 dBm, tile supply 5.50 mA (with the routed
decoder), INL 0.191 / DNL 0.093 LSB and AM-PM 4.18 deg (Monte Carlo mean + 3 sigma over 5 runs:
not a sign-off), HD2 -32.8 dBc (worst corner each).  The n6m4 figures above were taken with the
balun view each run names (docs/datasheets/n6m4.md, its opening lines).
