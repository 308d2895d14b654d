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
The balun is its simulation view (`Balun(params).sim_view()`: kit cmim/rppd + our spiral pi
models evaluated at the LO); source order: `build/<size>/balun/balun_sim.spice`, the balun stage
cache under build/, `tests/cases/balun_2p5G.json` (2.5 GHz, 50 ohm), else the balun design loop.

* **Transient** (one deck per corner / MC run / chunk of codes; codes one after the other with
  `alter`): 8 LO periods to settle, then a 4-period window written by `wrdata`
  (v(out), v(outp), v(outn), v(lo), i(vdd)); max step 4 ps. Settling check at full code, tt:
  8 vs 25 settling periods differ by 0.05 dB and 0.08 deg.
* **sp / ac** (one deck per corner, code and LO state): the DAC static at the code with LO high
  (enabled cells steer into OUTP) or LO low (into OUTN); the retiming latches put in the code's
  state with `.nodeset`. S22 = S_1_1 at OUT (port z0 = rload; a second port on an isolated dummy
  node because ngspice `sp` needs two). In-situ balun paths: unit AC current into OUTP, then into
  OUTN, v(out) at the LO: Z_P, Z_N.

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
* Balun in situ: imbalance = 20 log10 |Z_P / Z_N|, phase error = angle(Z_P / (-Z_N)) — the two
  inputs' paths to OUT with the DAC's own output impedance at the inputs (current drive), worst
  over the mid/full code and LO-high/low states. This differs from the balun block's own figure
  (S31/S32 with rdiff/2 sources, docs/balun.md): with a current-source drive the two back-
  termination halves (RtP != RtN) weigh differently.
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
