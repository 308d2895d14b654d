# LC balun (issue 4)

Differential-to-single-ended balun between the DAC outputs OUTP/OUTN and the 50 ohm RF output,
built from four of our own TopMetal2 spirals (dutile.spiral), kit `cap_cmim` MIM capacitors and
kit `rppd` resistors.  Code: `dutile/balun/` (design.py equations, netlist.py Hdl21 generator and
views, bench.py ngspice `sp` + scikit-rf, optimize.py closed loop, layout.py klayout.db,
extract.py Magic extraction, flow.py sizing flow and the `balun` build stage).  Tests: `tests/test_balun.py`.

## Topology and why it is not the plain lattice

```
 arm P (low-pass pi, -90 deg):  Cp  OUTP-VDD   L1  OUTP-O    Co  O-VDD
 arm N (high-pass T, +90 deg):  C1a OUTN-M     Lm  M-VDD     C1b M-O
 DC feeds:                      L3  OUTP-VDD (inside Cp)     L2 || Cn  OUTN-VDD (tank at flo)
 output:                        Cb  O-OUT (DC block)         Rb  OUT-VSS (rppd)
 back-termination:              RtP OUTP-VDD, RtN OUTN-VDD (rppd)
 decoupling:                    Cdec VDD-VSS (3 MIM units), the RF ground of every shunt element
```

The starting point is the lattice balun of the power-combiner dissertation (section 3.3,
Figure 3-14; section 4.3): series L / shunt C on one input, series C /
shunt L on the other.  Read as two impedance inverters whose output shunts cancel, its C arm
transfers `Y21 = j w C` - proportional to the MIM capacitance - while the L arm transfers
`1/(j w L)`.  The kit's cap corners are +-10 % (cornerCAP.lib cap_bcs `0.9*1.5E-15`, cap_wcs
`1.1*1.5E-15`), so the plain lattice unbalances ~0.8-0.9 dB at the cap corners (measured with our
bench before the change, commit 3fa28fa: 0.25/-1.51 dB at cap bcs/wcs with Q = 10 spirals; the hand analysis
gives 1.2 dB) - beyond the 0.5 dB limit.

Change (design.py docstring has the algebra): arm N becomes a **high-pass T** (C, shunt L, C) with
all three reactances X.  With `D = Za Zb + Zs (Za + Zb)`, `Y21 = -Zs/D`, `Y11 = Y22 = (Zb + Zs)/D`;
at `Xs = Xa = X`: `Y11 = Y22 = 0`, `Y21 = -j/X`, and `d ln|Y21| / d ln Xa = 0` - the N arm's
transfer depends, to first order, on its inductor only, like the P arm.  A lossy shunt L tilts
the T's phase by the same +1/Q as the P arm's lossy series L, so spiral loss no longer appears
as phase error.  Cost: one more spiral (four in all) and one more capacitor.

Element values (design.element_values(rdiff, rload, flo, k)):

- rdiff (what the DAC sees) and k = Zl/Rt come from the hand analysis (dutile/hand.py
  RIN_DIFF = 500, R_TERM = 900: rdiff = 321.4 ohm, k = 0.556).
- `Zl = rdiff (1 + k)`, `Rt = Zl / k`; Cb in series with the load is seen at O as `R' || C'`,
  `R' = (RL^2 + Xb^2)/RL`, `Xb = RL/4`; `X = sqrt(Zl R')`, `L = X/w0`, `C = 1/(w0 X)`;
  `Co = C - 1/(w0 X')` absorbs C'.  DC feed of OUTP: `Cp = C + 1/(w0^2 L3) = 2C` (L3 = L);
  of OUTN: `L2 = L`, `Cn = 1/(w0^2 L2)` (a tank with no admittance at flo).  An alternative with
  L2 = L/2, Cn = 2C (equal cap-corner detuning at both inputs) was simulated and dropped:
  +-3.3 deg phase error over the cap corners against +-0.4 deg.
- At 2.5 GHz, 50 ohm (design.element_values at commit 3fa28fa): X = 163.0 ohm, L = 10.38 nH, C = 390.6 fF, Cp = 781 fF, Co = 91 fF,
  Cb = 5.09 pF, Rt = 900 ohm.

Roles of the resistors (all rppd):

| rppd | nodes | role |
|---|---|---|
| RtP, RtN | OUTP-VDD, OUTN-VDD | back-termination of the current-source DAC: sets S22 (an open DAC would reflect everything, Zout = X^2/Zs); common-mode termination of the inputs; no DC (both ends at VDD) |
| Rb | OUT-VSS | fixes the DC level of the DC-blocked output pin and bleeds its charge; 100 RL (5 kohm), < 1 % of the output power |

DC: each DAC output reaches VDD through a spiral (OUTP: L3; OUTN: L2); O sits at VDD through L1
and is blocked from the load by Cb.

## Closed loops on the real elements

optimize.recentre: Nelder-Mead (three restarts on shrinking simplices) over the six capacitors
(Cp, Co, C1a, C1b, Cn, Cb) and RtP, RtN separately, each evaluation = ngspice runs on the kit
cap_cmim / rppd models and our spiral pi subcircuits (dutile.spiral.model.subckt at flo) at typ
and the four extreme cap/res pairs.  **The source is the DAC as it is**: its small-signal output
admittance per side, measured on the array netlist (dutile.characterise.yout: static-latch view,
tt, mid code, LO-averaged; 34.6 uS + 81.7 fF at N = 6, commit 98f11b6), sits at both inputs in every figure
that is taken with the DAC at the inputs (S22, Pout, the current-drive paths).  Objective: the
typical corner's worst normalised margin first, then the worst over the loop corners, of
imbalance and phase error (ports at rdiff/2: the spec rows), S22 and Pout with the DAC at the
inputs, and two design targets: |Zin/rdiff - 1| <= 15 % (the DAC's swing budget) and the swing
split |20 log v(OUTP)/v(OUTN)| <= 1 dB under the DAC's differential current (so neither output's
trough runs below the switch headroom; the earlier design without it let OUTN swing 1.33x OUTP,
down to 0.60 V); the 1 dB is the bench limit swing_split of spec/spec.yaml, held by its own
test at tt, ff and ss (tests/test_characterise.py test_swing_split).  Limits come from spec/spec.yaml.  The spirals keep their sized geometry
(d_out 194.5 um, w 6 um, s 2 um, 8 turns; model Ls 10.47 nH, Rs 16.8 ohm, Q 6.5 at 2.5 GHz;
commit 98f11b6).

Values of the two loops below: the 4.4 mA design (before d056b36), commit 98f11b6, which added
them (the balun loops of flow.design_balun; the command line was not recorded, the file's
"Reproduce" line names the stage); not re-run since in this form (the 4.2 mA figures: next
section).

1. Schematic loop (flow.design_balun -> params_sch): Cp 650.0 fF, Co 74.6 fF, C1a 430.8 fF,
   C1b 605.3 fF, Cn 146.6 fF, Cb 9.99 pF; RtP 714, RtN 551 ohm.
2. Post-layout loop (-> params): the schematic-loop values are laid out, extracted (extract.py)
   and the loop runs again with the extracted capacitances overlaid on the schematic
   (extract.parasitic_overlay).  Result at 2.5 GHz: Cp 595.3 fF, Co 74.2 fF, C1a 448.3 fF,
   C1b 523.5 fF, Cn 124.7 fF, Cb 12.12 pF; RtP 861, RtN 707 ohm.  Layout, LVS view and
   datasheet rows are built from these.

Both results for 2.5 GHz are cached in tests/cases/balun_2p5G.json (with the DAC admittance and
the extraction overlay) under a key over what the loops read (flow.cache_key); a stale key makes
the loops run again (4.5-8.5 minutes on 8 cores).  The loops' result is not smooth in the DAC
admittance: a change of 3e-5 of it picks another of several near-equal optima (issue 36).  So
the loops read the admittance as the key holds it, each part to four significant digits
(flow.loop_admittance), and the extraction overlay on the 1 aF grid of the extracted views
(signoff.magic.cap_af): within one rounding step every admittance gives the loops one input,
one key and one design, and a step crossed gives another key.  The key also holds the kit's
passive model files whole, the iteration bound, and the sources the loops run (balun, spiral,
the Magic run, the kit reader); it does not hold the versions of ngspice and Magic.
tests/test_balun.py runs both loops from nothing on the committed design's admittance moved
to 0.9 of its rounding step and must get that design value for value.

### Which "imbalance"

The spec rows imbalance / phase error are the balun's own figures with its ports terminated in
their design impedances (S31/S32 with rdiff/2 at each input, rload at the output; spec.yaml
condition).  Under the DAC's current drive the same two paths, v(out)/i(OUTP) against
v(out)/i(OUTN), measure how much common-mode input current reaches the output; at a cap corner
their ratio moves with the input nodes' MIM susceptance (+-0.45 dB, 3-11 deg here).  For a
current-steering DAC the LO-rate current is differential by construction, so that figure is
reported (columns "(DAC)") and its consequence that matters, the swing split, is held by the
loop.  The characterisation before 98f11b6 compared the current-drive figure with the limit
(1.8-2.4 dB, 13-19 deg with RtP 537 / RtN 706 ohm); that was a CM-rejection figure of a design
with unequal node impedances, not the balun's balance.

## Extraction (what comes from where)

extract.extracted_block: Magic (kit magicrc, `extract all`, `ext2spice cthresh 0`, through
dutile.signoff.extract_pex) on the laid-out balun with the four spiral instances removed:
kit devices as drawn (cap_cmim w/l, rppd w/l) and every routing capacitance (to substrate and
net to net: TopMetal1 tracks, TopMetal2 columns, via stacks, MIM plate feeds, MIM bottom plate to
substrate).  Removing the spirals keeps OUTP, OUTN, O, M apart (Magic would merge each spiral's
two ports; `extresist` segfaults there).  Each spiral's Ls, Rs, Cs and Cox/Csub/Rsub come from
dutile.spiral.model.subckt at flo - the spiral metal's capacitance is counted only there.
Not in the extracted view: spiral-to-routing coupling (tracks run outside the IND markers),
routing resistance (Magic C only), 14 fF of Magic C on rppd body nodes (commit 3fa28fa) (dropped from the
overlay, kept in the extracted view).  Magic's MIM plate-to-plate fringe (0.6-3.7 fF per
capacitor) may overlap the kit model's perimeter term (CJSW) - under 1 % of each capacitor.

## Figures (ngspice 45 `sp`, kit models, 3 ports of 50 ohm renormalised in scikit-rf)

Definitions (bench.py): imbalance 20 log|S31/S32| and phase error angle(S31/S32) - 180 with
ports 1, 2 at rdiff/2 and port 3 at RL; "(DAC)" columns: the same paths as transimpedances with
the DAC's admittance at the inputs; v(OUTP)/v(OUTN): swing split under a differential current;
S22 (DAC) and Pout with the DAC's admittance at the inputs (Pout for +-(2/pi) I_FS, I_FS 4.397 mA);
"S22 (rdiff src)": S33 with matched rdiff/2 sources (reported); 2f0 DM / CM: output at 2 flo for a
differential / common-mode input current relative to the differential output at flo.  Sweep
1-6 GHz in flo/100 steps; Touchstone .s3p per corner (build stage).

Reproduce: `.venv/bin/python -m dutile build --bits 6 --stage balun` (build/n6m4/balun/balun.md;
~2 min with the cache, ~10 min without) and `pytest -q tests/test_balun.py`.

### 2.5 GHz, post-layout values, EXTRACTED view (the signed-off figures, all 9 cap x res corners)

I_FS 4.202 mA, DAC admittance 33.9 uS + 78.4 fF per side (yout bench, tt, mid code); balun
stage run of 2026-12-16 ~11:25 UTC (`dutile build --bits 6`, build/n6m4/balun/balun.md); commit
a4ee6ae added these tables.

| cap | res | imbalance dB | phase err deg | S22 (DAC) dB | Pout dBm | v(OUTP)/v(OUTN) | imbalance (DAC) dB | phase err (DAC) deg | Z DAC load ohm | Gp dB | 2f0 CM dB |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | typ | +0.03 | +2.60 | -16.9 | -2.44 | 0.946 | +0.09 | +6.51 | 317-69j | -2.95 | -20.6 |
| typ | bcs | +0.05 | +2.57 | -17.8 | -2.58 | 0.949 | +0.11 | +6.16 | 312-67j | -3.03 | -20.5 |
| typ | wcs | +0.01 | +2.63 | -16.2 | -2.31 | 0.943 | +0.07 | +6.82 | 321-71j | -2.88 | -20.7 |
| bcs | typ | +0.47 | +3.29 | -12.6 | -2.37 | 0.926 | +0.72 | +10.38 | 329-27j | -3.05 | -21.0 |
| bcs | bcs | +0.49 | +3.26 | -13.0 | -2.52 | 0.931 | +0.75 | +9.91 | 323-26j | -3.13 | -20.9 |
| bcs | wcs | +0.46 | +3.32 | -12.3 | -2.25 | 0.922 | +0.70 | +10.80 | 333-28j | -2.99 | -21.1 |
| wcs | typ | -0.47 | +1.62 | -16.6 | -2.68 | 0.924 | -0.74 | +4.11 | 293-103j | -2.89 | -20.2 |
| wcs | bcs | -0.45 | +1.59 | -17.5 | -2.81 | 0.928 | -0.71 | +3.80 | 289-100j | -2.97 | -20.1 |
| wcs | wcs | -0.49 | +1.64 | -15.8 | -2.56 | 0.920 | -0.76 | +4.39 | 296-106j | -2.82 | -20.3 |

| figure | limit | worst | corner | margin |
|---|---|---|---|---|
| imbalance | abs <= 0.5 dB | -0.49 | wcs-wcs | +0.01 |
| phase error | abs <= 5 deg | +3.32 | bcs-wcs | +1.68 |
| S22, DAC at the inputs | <= -10 dB | -12.3 | bcs-wcs | +2.3 |
| Pout at full code | >= -3 dBm | -2.81 | wcs-bcs | +0.19 |

Layout 537 x 583 um (0.313 mm2), kit DRC clean (full deck, no density), LVS match, the four
spirals match their models (geometry check). The paragraphs below are from the 4.4 mA design
(before d056b36; commit 98f11b6), kept for the record.

Schematic loop values, schematic view, worst of 9: imbalance 0.47 dB, phase 3.15 deg, S22
-14.9 dB, Pout -2.88 dBm.  Layout 642 x 583 um (0.374 mm2; Cb grew to 12.1 pF), kit DRC clean
(full deck, no density), kit LVS match, LEF written.

The imbalance margin is thin (0.02 dB): the cap corners move it +-0.47 dB about a centred typ,
the arms' MIM share being unequal; centring cannot buy more.  Pout's margin (0.40 dB) is set by
the spirals' Q of 6.5 and the back-termination's 1.9 dB.

### Thesis Table 4-6 beside ours (the power-combiner dissertation, section 4.3, Table 4-6; compared only)

| source | Gp dB | alpha deg | Re Zin ohm | Im Zin ohm |
|---|---|---|---|---|
| thesis ADS schematic | -0.640 | 173.97 | 52.29 | 0.35 |
| thesis Cadence schematic | -0.638 | 174.10 | 52.18 | 0.24 |
| thesis Cadence with parasitics | -0.716 | 172.80 | 50.48 | 0.35 |
| thesis ADS Momentum | -0.746 | 180.60 | 56.67 | 4.94 |
| Dutile extracted, typ (commit 98f11b6) | -3.12 | 182.71 | 336 | -5 |

The thesis balun is a 50-ohm-class design in the dissertation's process (single-ended Zin); ours presents
321 ohm differential including the back-termination (Gp includes its 1.9 dB) with Q = 6.5
spirals.

## Planted fault

tests/test_balun.py::test_planted_fault_cap_30pct_small edits the simulation netlist (schematic
loop values): the cmim instance of Cp (arm P's input shunt) gets w and l scaled by sqrt(0.7).
Over the 9 corners, each capacitor 30 % small in turn (worst of 9; S22 / Pout / imbalance /
phase; limits -10 dB / -3 dBm / 0.5 dB / 5 deg; commit 98f11b6, schematic-loop values of the
4.4 mA design; the Cp row is the test's, the other rows the same bench with the other capacitor
scaled, not a committed test):

| capacitor | S22 dB | Pout dBm | imbalance dB | phase deg | caught by |
|---|---|---|---|---|---|
| Cp | -12.72 | -3.45 | 0.93 | 20.86 | Pout, imbalance, phase (the test's fault) |
| C1b | -13.26 | -3.05 | 1.31 | 9.77 | Pout, imbalance, phase |
| C1a | -15.84 | -2.92 | 1.60 | 3.00 | imbalance |
| Cn | -14.47 | -2.82 | 0.56 | 4.14 | imbalance |
| Co | -14.53 | -2.89 | 0.47 | 3.15 | not caught |
| Cb | -14.79 | -2.86 | 0.47 | 3.15 | not caught (DC block) |

With the DAC's own admittance at the inputs S22 no longer fails for any single capacitor 30 %
small (it did with an ideal current source and the old values: C1b gave -8.6 dB); issue 4's
"S22 and output power" fault is therefore caught by the output power plus the balance rows.

## Layout

layout.py draws the block whole: the four spirals (draw_spiral cells; top row L3, L1 with the
ports down, bottom row Lm, L2 rotated 180 deg with the ports up), a device row between them
(kit cmim, rppd and ptap1 PCells instantiated at build time; a substrate tap every few devices), TopMetal1 tracks per net in a
band above and below the row, TopMetal2 columns from every terminal to its track (TopVia2
arrays at the crossings), via stacks Metal1/Metal5 -> TopMetal2 drawn from the kit rule values
(sg13g2_tech.json Vn_*, TV1_*, TV2_*), the VDD tracks of the two bands tied at the left end, and
TopMetal2 pins OUTP, OUTN, OUT, VDD, VSS.  2.5 GHz: 642 x 583 um, 0.374 mm2 at 98f11b6 (537 x 583 um
at a4ee6ae) (the test asserts
< 0.6 mm2; the whole tile limit is 0.6 mm2, so the balun takes over half of it).  Kit DRC (full deck, no density): clean;
kit LVS against the LVS view (inductor w/s/d/nr_r, cmim w/l, rppd w/l, ptap1): match
(tests/test_balun.py::test_layout_drc_lvs_clean).

## Not done

- LEF is written by the build stage through dutile.signoff.write_lef; not checked by a test.
- No planted layout (GDS) fault for the balun's own DRC/LVS.
- The spiral models are evaluated at flo only (one pi per spiral) over the whole 1-6 GHz sweep.
- The 2.0 / 3.0 GHz designs of commit 3fa28fa (extracted, all 9 corners within the limits
  then) have not been re-centred with the DAC admittance and the swing target; the long test
  test_other_lo_frequencies does that, and no run of it since 3fa28fa is recorded here.
- The imbalance margin (0.02 dB) is the cap-corner spread of the topology; a structural fix
  (equal MIM susceptance at both inputs) is not done.
- The DAC admittance is one LO-averaged value at the mid code; the switch compensation keeps it
  within +-5 fF over codes and corners (docs/switch.md).

## Against the extracted array (2026-12-16, commits 1ff749d..9bbb976)

Since 1ff749d the balun stage designs against the array stage's extracted view (yout, tt, mid
code, LO-averaged).  Three changes made it build and made its source model whole:

* **Source model with the OUTP-OUTN transfer admittance** (9bbb976): the extracted array shows
  108.1 uS + 195.6 fF per side and -8.3 uS - 60.0 fF OUTP-OUTN (schematic 75.3 uS + 73.8 fF,
  20 uS - 0.3 fF).  `bench.with_source` adds both to the balun's input Y (`yout.DacAdmittance`).
* **cmim unit down to 5.0 um** (a64d292, `netlist.CMIM_SIDE_MIN`): the layout lands a 4 um
  TopMetal2 pad with a 2 x 2 TopVia2 array on the cmim PCell's TopMetal1 plate (3.78 um at a
  4.5 um side: TV2.c failed; 5.04 um from 5.0 um).  The old 6 um floor had no stated reason and
  aborted the loop (`cmim: 46.9 fF needs a 5.54 um unit`; the loop now treats an undrawable
  point as infeasible, 0085d50).
* **rppd narrower when long**: RtN went to 7.1 kohm (109 um at 4 um width, a 125 um device row,
  tile 0.6054 mm2); `rppd_width` steps the width down so no resistor is taller than the
  tallest cmim.

Figures of the balun stage (the run of 9bbb976, `dutile build --bits 6 --stage balun,tile,postlayout`
as docs/tile.md names it, 288 s; commit 656b983 added them; DRC clean full deck without
density, LVS match, geometry-versus-model check: the four spirals match), worst of the nine
cap/res corners with the extracted array's admittance at the inputs: imbalance -0.79 dB
(wcs-wcs) FAIL, phase error 5.26 deg (bcs-wcs) FAIL, S22 -9.17 dB (wcs-wcs) FAIL, Pout -3.42 dBm
(wcs-bcs) FAIL; at typ-typ -0.21 dB, 3.39 deg, -11.1 dB, -2.97 dBm.  The loop ends with Co at
the smallest unit (40 fF): the array's output capacitance is most of what the two input
resonances can absorb (docs/postlayout.md, What remains).
