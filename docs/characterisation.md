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

`half_width_fault(text, unit, instance)` is the planted-fault edit: the instance is re-pointed to a
copy of the unit subcircuit whose source device has half its width.

## Benches — `dutile/characterise/benches.py`
Bench elements (ideal, outside the blocks): 1.2 V source VDD, IREF from VDD, LO/LOB square waves
(first rising LO edge at T/2, 20 ps edges), the enable pins as DC sources (the decoder replaced by
its thermometer/binary outputs), RL = spec.rload at the RF output, or the ngspice `sp` port.
The balun is its extracted view when the balun stage has run (`build/<size>/balun/
balun_extracted.spice`: Magic C + kit cmim/rppd + our spiral pi models at the LO), else the
post-layout values with their extraction overlay from the balun cache under build/ or
`tests/cases/balun_2p5G.json` (2.5 GHz, 50 ohm; within 0.01-0.1 dB of the extracted view), else
the balun design loop.

* **Transient** (one deck per corner / MC run / chunk of codes; codes one after the other with
  `alter`): 8 LO periods to settle, then a 4-period window written by `wrdata`
  (v(out), v(outp), v(outn), v(lo), i(vdd)); max step 4 ps. Settling check at full code, tt:
  8 vs 25 settling periods differ by 0.05 dB and 0.08 deg.
* **sp / ac** (one deck per corner, code and LO state): the DAC static at the code with LO high
  (enabled cells steer into OUTP) or LO low (into OUTN), the array in its **static-latch bench
  view** (benches.static_latch_view: each cell's two retiming latches made transparent by tying
  their transmission-gate clocks, so QP = QN = EN; every device stays as sized).  The previous
  `.nodeset` did not hold the latches: ngspice's gmin stepping drops the hint and every latch
  fell to 0 (checked on a code-32 deck: GP, GN = 0, GD = 1.2 V in every cell), so the old S22 /
  in-situ rows at "LO high" were taken with the DAC off.  S22 = S_1_1 at OUT (port z0 = rload; a
  second port on an isolated dummy node because ngspice `sp` needs two). In-situ balun paths:
  unit AC current into OUTP, then into OUTN, v(out) at the LO: Z_P, Z_N.
* **DAC output admittance** (dutile/characterise/yout.py, same static view, outputs held at VDD,
  AC at the LO): Y per side by code, corner and LO state; its LO average at the mid code is the
  source the balun is designed with (docs/balun.md) and the balun rows below are taken with.

## Definitions — `dutile/characterise/post.py`
* amplitude(code): |V1| of v(out), Fourier sum over the integer-period window (128 points/period);
  phase(code): angle of V1 minus the angle of the LO source's fundamental in the same window.
* Pout = |V1|^2 / (2 RL); supply current = mean of the VDD source current over the window:
  everything on the 1.2 V supply — DAC current through the balun inductors, latches and gate
  drivers, bias branch and IREF. Not included: the LO/LOB drivers (ideal bench sources).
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

Cost: one code at one corner is ~40-55 CPU-seconds of ngspice (12 LO periods, ~1000 MOS); the
short test (10 codes + 3x3 MC codes + 2 sp decks + 7 faulted codes) is ~20 minutes of CPU.

## Results, N = 6 (n6m4, iunit 69.8 uA, 2.5 GHz, 50 ohm) — short code list, this session
Run on a shared, heavily loaded machine (load average ~40-50 on 8 cores): one code took ~10-12
minutes wall, so this session characterised the brief's short code list
(0 1 2 3 4 8 16 32 48 63) at the default corner set, not every code, and the MC figures are the
short test's (3 fixed-seed runs at tt on codes 0, 32, 63). INL/DNL below are therefore on the
code subset (DNL = step error between characterised codes). The full sweep and the 20-run MC are
`tests/test_characterise_long.py` (`make mc`); they were not run in this session.
See build/n6m4/characterise/datasheet.md for the table as generated.  (The ss full-code point
was simulated in a separate single-code deck of the same bench after the main run was stopped;
its code-1 result matched the main run's bit for bit.)

| Figure | limit | tt-typ-typ | ff-bcs-bcs | ss-wcs-wcs | MC (3 runs, tt) | worst | margin | |
|---|---|---|---|---|---|---|---|---|
| Pout full code (dBm) | >= -3 | -1.86 | -2.21 | -1.74 | - | -2.21 | +0.79 | PASS |
| supply current, max over codes (mA) | <= 6 | 5.92 | 5.95 | 5.88 | - | 5.95 | +0.05 | PASS |
| INL best fit, code subset (LSB) | <= 0.5 | 0.225 | 0.158 | 0.314 | 0.259 (3 codes) | 0.314 | +0.19 | PASS (subset) |
| DNL / step error, subset (LSB) | <= 0.5 | 0.046 | 0.031 | 0.050 | 0.013 | 0.050 | +0.45 | PASS (subset) |
| AM-PM (deg) | <= 5 | 7.25 | 8.59 | 6.03 | 2.61 (3 codes) | 8.59 | -3.59 | FAIL |
| balun imbalance in situ (dB) | <= 0.5 | 2.31 | 1.82 | 2.39 | - | 2.39 | -1.89 | FAIL |
| balun phase error in situ (deg) | <= 5 | 15.7 | 13.0 | 16.0 | - | 16.0 | -11.0 | FAIL |
| S22 (dB) | <= -10 | -12.8 | -10.4 | -15.3 | - | -10.4 | +0.39 | PASS (see note) |
| HD2 worst code (dBc) | <= -25 | -28.9 | -28.6 | -28.3 | - | -28.3 | +3.25 | PASS |
| HD2 full code (dBc) | | -31.6 | -31.3 | -31.1 | | | | |
| efficiency Pout/P_DC (%) | | 9.2 | 8.4 | 9.5 | | | | |
| min v(OUTP) / v(OUTN) full code (V) | | 0.78 / 0.60 | 0.78 / 0.60 | 0.79 / 0.62 | | | | |
| Verilog-A vs transistor level, 10 codes | 0.1 dB / 1 deg | 0.0022 dB / 0.002 deg | | | | | | PASS |

Findings for the design iteration:
* AM-PM fails (7.3 deg tt, 8.6 ff, 6.0 ss; limit 5): the phase falls steadily with code
  (tt: 47.7 deg at code 1 to 40.4 deg at code 63), the same codes where the INL bends down
  (-0.23 LSB at full code, tt): output-swing compression.  v(OUTN) goes down to 0.60 V at full
  code (v(OUTP) 0.78 V): the back-termination halves are unequal (RtP 490, RtN 702 ohm in the
  re-centred balun), so OUTN swings more than the 0.42 V per side of the hand analysis and its
  switch/cascode stack leaves saturation below the 0.75 V it was designed for.
* The balun's in-situ path imbalance (current drive, definition above) is 1.8-2.4 dB and
  13-16 deg: it fails the 0.5 dB / 5 deg rows by this definition.  The balun block itself passes
  them with rdiff/2 voltage sources (its S31/S32 definition); with the DAC's current drive the
  unequal RtP/RtN weigh the two paths differently.  Which definition the spec row means is for
  the lead to fix; both numbers are stated.
* Supply current at full code 5.92 mA (tt), 5.95 mA (ff), 5.88 mA (ss): 0.05 mA margin to 6 mA; 1.5 mA of it is
  the switch cells' latches and gate drivers at 2.5 GHz (I_DD at code 0 is 4.61 mA with the
  whole DAC current in the dump switches).
* S22 worst -10.4 dB at ff (one static state); the ff/ss sp decks gave identical numbers for mid
  and full code in some LO states, i.e. the `.nodeset` may not have put the latches in the
  code's state there: the S22 rows at ff/ss are to be re-checked.
* Planted fault (all unit sources of the first MSB cell at half width): INL 1.28 LSB (> 0.5,
  caught).  A single unit source at half width is a 0.5 LSB step; over all 64 codes that alone
  is a best-fit INL of 0.39 LSB and a DNL of -0.5 LSB, so INL alone does not catch it at 6 bits;
  the long test checks the DNL step at code 4 instead.
