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

The starting point is the lattice balun of the thesis (000_0fe3a43c1dbda7e0.txt section 3.3,
Fig. 3-14, line 1149 ff.; section 4.3, line 1714 ff.): series L / shunt C on one input, series C /
shunt L on the other.  Read as two impedance inverters whose output shunts cancel, its C arm
transfers `Y21 = j w C` - proportional to the MIM capacitance - while the L arm transfers
`1/(j w L)`.  The kit's cap corners are +-10 % (cornerCAP.lib cap_bcs `0.9*1.5E-15`, cap_wcs
`1.1*1.5E-15`), so the plain lattice unbalances ~0.8-0.9 dB at the cap corners (measured with our
bench before the change: 0.25/-1.51 dB at cap bcs/wcs with Q = 10 spirals; the hand analysis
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
- At 2.5 GHz, 50 ohm: X = 163.0 ohm, L = 10.38 nH, C = 390.6 fF, Cp = 781 fF, Co = 91 fF,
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
and the four extreme cap/res pairs.  Objective: the typical corner's worst normalised margin
(imbalance, phase error, S22 with the DAC as current source, Pout, and |Zin/rdiff - 1| <= 15 % as
a design target for the DAC swing) first, then the worst over the loop corners.  Limits come
from spec/spec.yaml (the stricter of brief and project limit).  The spirals keep their sized
geometry (dutile.spiral.design.size_for; 2.5 GHz: d_out 194.5 um, w 6 um, s 2 um, 8 turns;
model Ls 10.47 nH, Rs 16.8 ohm, Q 6.5 at 2.5 GHz).

1. Schematic loop (flow.design_balun -> params_sch): the loop moves the values far from the
   ideal ones (2.5 GHz: Cp 672.5 fF (0.86x), Co 131.1 fF (1.44x), C1a 323.3 fF (0.83x),
   C1b 637.6 fF (1.63x), Cn 171.9 fF (0.44x), Cb 5.19 pF; RtP 490, RtN 702 ohm): the spirals'
   Cox/Csub shunts and their low Q (6.5 against the hand analysis' 10) detune the arms, and the
   feed tanks' loss adds to the back-termination, which lets the loop raise Rt.
2. Post-layout loop (-> params): the schematic-loop values are laid out, extracted
   (extract.py, below), and the loop runs again with the extracted capacitances overlaid on
   the schematic (extract.parasitic_overlay: Magic's C flattened onto the named nets; it
   reproduces the full extracted netlist to 0.01-0.1 dB).  Result at 2.5 GHz: Cp 616.6 fF,
   Co 148.5 fF, C1a 333.7 fF, C1b 596.5 fF, Cn 123.9 fF, Cb 6.15 pF; RtP 537, RtN 706 ohm.
   Layout, LVS view and datasheet rows are built from these.

Both results for 2.5 GHz are cached in tests/cases/balun_2p5G.json with a key over everything
they depend on (ideal values, spiral model text, kit facts, loop settings, layout/extract/
netlist code); a stale key makes the loops run again (about ten minutes).

## Extraction (what comes from where)

extract.extracted_block: Magic (kit magicrc, `extract all`, `ext2spice cthresh 0`, through
dutile.signoff.extract_pex) on the laid-out balun with the four spiral instances removed:
kit devices as drawn (cap_cmim w/l, rppd w/l) and every routing capacitance (to substrate and
net to net: TopMetal1 tracks, TopMetal2 columns, via stacks, MIM plate feeds, MIM bottom plate to
substrate).  Removing the spirals keeps OUTP, OUTN, O, M apart (Magic would merge each spiral's
two ports; `extresist` segfaults there).  Each spiral's Ls, Rs, Cs and Cox/Csub/Rsub come from
dutile.spiral.model.subckt at flo - the spiral metal's capacitance is counted only there.
Not in the extracted view: spiral-to-routing coupling (tracks run outside the IND markers),
routing resistance (Magic C only), 14 fF of Magic C on rppd body nodes (dropped from the
overlay, kept in the extracted view).  Magic's MIM plate-to-plate fringe (0.6-3.7 fF per
capacitor) may overlap the kit model's perimeter term (CJSW) - under 1 % of each capacitor.

## Figures (ngspice 45 `sp`, kit models, 3 ports of 50 ohm renormalised in scikit-rf)

Definitions (bench.py): Gp = |(S31 - S32)/sqrt2|^2 with ports 1, 2 at rdiff/2 and port 3 at RL;
imbalance 20 log|S31/S32|; phase error angle(S31/S32) - 180; "S22 (rdiff src)" = S33 with that
source; "S22 (DAC)" = output reflection with the DAC outputs open (a current source, the spec's
condition); Pout for a fundamental current +-(2/pi) I_FS (I_FS = 4.4 mA) into OUTP/OUTN; Zin
from Sdd11; 2f0 DM / CM: output at 2 flo for a differential / common-mode input current,
relative to the differential output at flo.  Sweep 1-6 GHz in flo/100 steps; Touchstone .s3p
per corner (build stage).

### 2.5 GHz, schematic loop values, schematic view (all 9 cap x res corners)

| cap | res | Gp dB | imbalance dB | phase err deg | S22 (rdiff src) dB | S22 (DAC) dB | Pout dBm | Zin ohm | 2f0 DM dB | 2f0 CM dB |
|---|---|---|---|---|---|---|---|---|---|---|
| typ | typ | -3.46 | +0.02 | +0.83 | -8.4 | -14.6 | -2.28 | 327-3j | -6.8 | -17.1 |
| typ | bcs | -3.59 | -0.02 | +0.81 | -8.3 | -15.3 | -2.54 | 318-3j | -6.6 | -16.9 |
| typ | wcs | -3.35 | +0.05 | +0.84 | -8.5 | -13.9 | -2.05 | 335-3j | -7.0 | -17.2 |
| bcs | typ | -3.59 | +0.37 | +1.58 | -8.0 | -11.0 | -2.39 | 328+38j | -6.3 | -17.0 |
| bcs | bcs | -3.72 | +0.34 | +1.52 | -8.0 | -11.4 | -2.65 | 319+36j | -6.1 | -16.8 |
| bcs | wcs | -3.47 | +0.40 | +1.64 | -8.1 | -10.6 | -2.17 | 336+40j | -6.4 | -17.1 |
| wcs | typ | -3.37 | -0.41 | -0.28 | -8.7 | -18.7 | -2.31 | 315-41j | -7.2 | -17.0 |
| wcs | bcs | -3.50 | -0.44 | -0.24 | -8.6 | -20.5 | -2.57 | 307-38j | -7.0 | -16.8 |
| wcs | wcs | -3.26 | -0.38 | -0.32 | -8.8 | -17.4 | -2.10 | 322-43j | -7.3 | -17.2 |

Worst: imbalance -0.44 dB (wcs-bcs, margin +0.06), phase +1.64 deg (bcs-wcs, +3.36),
S22 (DAC) -10.58 dB (bcs-wcs, +0.58), Pout -2.65 dBm (bcs-bcs, +0.35).

### 2.5 GHz, post-layout values, EXTRACTED view (the signed-off figures)

| cap | res | Gp dB | imbalance dB | phase err deg | S22 (rdiff src) dB | S22 (DAC) dB | Pout dBm | Zin ohm | 2f0 DM dB | 2f0 CM dB |
|---|---|---|---|---|---|---|---|---|---|---|
| typ | typ | -3.57 | +0.05 | +1.43 | -7.7 | -14.5 | -2.30 | 335-6j | -8.6 | -18.5 |
| typ | bcs | -3.70 | +0.03 | +1.42 | -7.6 | -14.9 | -2.56 | 326-5j | -8.4 | -18.3 |
| typ | wcs | -3.46 | +0.07 | +1.43 | -7.8 | -14.1 | -2.08 | 343-6j | -8.7 | -18.7 |
| bcs | typ | -3.68 | +0.44 | +2.33 | -7.4 | -10.9 | -2.39 | 337+32j | -8.2 | -18.6 |
| bcs | bcs | -3.82 | +0.42 | +2.28 | -7.3 | -11.2 | -2.65 | 328+30j | -8.0 | -18.4 |
| bcs | wcs | -3.57 | +0.46 | +2.38 | -7.4 | -10.6 | -2.18 | 345+33j | -8.4 | -18.8 |
| wcs | typ | -3.48 | -0.41 | +0.22 | -8.0 | -19.6 | -2.33 | 324-40j | -8.8 | -18.3 |
| wcs | bcs | -3.61 | -0.43 | +0.26 | -7.9 | -20.7 | -2.58 | 316-38j | -8.6 | -18.2 |
| wcs | wcs | -3.37 | -0.39 | +0.18 | -8.1 | -18.5 | -2.11 | 332-42j | -9.0 | -18.5 |

| figure | brief limit | project limit | worst | corner | margin (brief) | margin (project) |
|---|---|---|---|---|---|---|
| imbalance (imb_db) | abs <= 0.5 | abs <= 0.5 | +0.46 | bcs-wcs | +0.04 | +0.04 |
| phase_err (phase_err) | abs <= 5 | abs <= 5 | +2.38 | bcs-wcs | +2.62 | +2.62 |
| s22 (s22_dac_db) | <= -10 | <= -10 | -10.64 | bcs-wcs | +0.64 | +0.64 |
| pout_fs (pout_dbm) | >= -3 | >= -3 | -2.65 | bcs-bcs | +0.35 | +0.35 |


### 2.5 GHz, post-layout values: schematic view (no parasitics) beside the extracted view

The post-layout values are pre-distorted for the layout, so their schematic alone misses S22
at the cap-bcs corners; the extracted view is the one that counts.

| cap | res | view | Gp dB | imbalance dB | phase err deg | S22 (DAC) dB | Pout dBm | Re Zin | Im Zin |
|---|---|---|---|---|---|---|---|---|---|
| typ | typ | schematic | -3.41 | 0.09 | -0.18 | -10.48 | -2.30 | 324.25 | 42.71 |
| typ | typ | extracted | -3.57 | 0.05 | 1.43 | -14.50 | -2.30 | 335.21 | -5.73 |
| bcs | bcs | schematic | -3.69 | 0.38 | 0.48 | -8.68 | -2.77 | 308.30 | 73.88 |
| bcs | bcs | extracted | -3.82 | 0.42 | 2.28 | -11.24 | -2.65 | 327.53 | 30.08 |
| wcs | wcs | schematic | -3.18 | -0.28 | -1.35 | -12.55 | -2.00 | 330.37 | 6.96 |
| wcs | wcs | extracted | -3.37 | -0.39 | 0.18 | -18.53 | -2.11 | 331.82 | -42.35 |
| bcs | wcs | schematic | -3.45 | 0.42 | 0.58 | -8.04 | -2.32 | 323.05 | 81.40 |
| bcs | wcs | extracted | -3.57 | 0.46 | 2.38 | -10.64 | -2.18 | 345.05 | 33.34 |
| wcs | bcs | schematic | -3.41 | -0.33 | -1.28 | -13.75 | -2.45 | 314.16 | 6.49 |
| wcs | bcs | extracted | -3.61 | -0.43 | 0.26 | -20.72 | -2.58 | 315.73 | -38.19 |


### Re-sized at the other LO frequencies (both loops, extracted view, all 9 corners)

| flo | spiral (size_for) | layout | worst imbalance | worst phase err | worst S22 (DAC) | worst Pout |
|---|---|---|---|---|---|---|
| 2.0 GHz | d_out 215.01 um, w 6, s 2, 8 turns | 638 x 624 um, 0.398 mm2 | -0.45 dB (+0.05) | +2.60 deg (+2.40) | -10.48 dB (+0.48) | -2.65 dBm (+0.35) |
| 2.5 GHz | d_out 194.5 um, w 6, s 2, 8 turns | 553 x 583 um, 0.322 mm2 | +0.46 dB (+0.04) | +2.38 deg (+2.62) | -10.64 dB (+0.64) | -2.65 dBm (+0.35) |
| 3.0 GHz | d_out 187.89 um, w 6, s 2, 7 turns | 627 x 570 um, 0.357 mm2 | +0.45 dB (+0.05) | +1.45 deg (+3.55) | -10.65 dB (+0.65) | -2.64 dBm (+0.36) |

All three layouts: kit DRC clean (full deck, no density), kit LVS match, LEF written.

Not met / not a spec row: S22 with a matched rdiff source (-7.3 to -9.0 dB) - the spec's
condition is the DAC at the inputs and the back-termination is sized for that; Gp
(-3.3..-3.8 dB) includes the back-termination's share 1/(1+k) = -1.9 dB by design.  The
imbalance margin (0.04-0.06 dB) is thin: it comes from the cap corners through the feed tanks
and Co, which the T arm does not make insensitive; Pout's margin (0.35 dB) is set by the
spirals' Q of 6.5.

### Thesis Table 4-6 beside ours (000_0fe3a43c1dbda7e0.txt line 1841; compared only)

| source | Gp dB | alpha deg | Re Zin ohm | Im Zin ohm |
|---|---|---|---|---|
| thesis ADS schematic | -0.640 | 173.97 | 52.29 | 0.35 |
| thesis Cadence schematic | -0.638 | 174.10 | 52.18 | 0.24 |
| thesis Cadence with parasitics | -0.716 | 172.80 | 50.48 | 0.35 |
| thesis ADS Momentum | -0.746 | 180.60 | 56.67 | 4.94 |
| Dutile schematic, typ | -3.46 | 180.83 | 327 | -3 |
| Dutile extracted, typ | -3.57 | 181.43 | 335 | -6 |

The thesis balun is a 50-ohm-class design in 0.18 um CMOS (single-ended Zin); ours presents
321 ohm differential including the back-termination (Gp includes its 1.9 dB) with Q = 6.5
spirals.

## Planted fault

tests/test_balun.py::test_planted_fault_cap_30pct_small edits the simulation netlist (schematic
loop values): the cmim instance of C1b (T arm, M-O) gets w and l scaled by sqrt(0.7).  Over the 9 corners: S22 (DAC)
worst -8.57 dB (limit -10) and Pout worst -3.17 dBm (limit -3) - both fail; imbalance 0.55 dB and
phase error -9.7 deg fail as well.  Of the other capacitors at 30 % small (typ corner): Cp fails
phase (18 deg) and S22/Pout over the corners; C1a fails imbalance (1.6 dB); Co, Cb and Cn do not
fail any limit at typ - the design tolerates them.

## Layout

layout.py draws the block whole: the four spirals (draw_spiral cells; top row L3, L1 with the
ports down, bottom row Lm, L2 rotated 180 deg with the ports up), a device row between them
(kit cmim, rppd and ptap1 PCells instantiated at build time; a substrate tap every few devices), TopMetal1 tracks per net in a
band above and below the row, TopMetal2 columns from every terminal to its track (TopVia2
arrays at the crossings), via stacks Metal1/Metal5 -> TopMetal2 drawn from the kit rule values
(sg13g2_tech.json Vn_*, TV1_*, TV2_*), the VDD tracks of the two bands tied at the left end, and
TopMetal2 pins OUTP, OUTN, OUT, VDD, VSS.  2.5 GHz: 553 x 583 um, 0.322 mm2 (the test asserts
< 0.6 mm2; the whole tile limit is 0.6 mm2, so the balun takes over half of it).  Kit DRC (full deck, no density): clean;
kit LVS against the LVS view (inductor w/s/d/nr_r, cmim w/l, rppd w/l, ptap1): match
(tests/test_balun.py::test_layout_drc_lvs_clean).

## Not done

- LEF is written by the build stage through dutile.signoff.write_lef; not checked by a test.
- No planted layout (GDS) fault for the balun's own DRC/LVS.
- The spiral models are evaluated at flo only (one pi per spiral) over the whole 1-6 GHz sweep.
- The DAC's own output capacitance is not in the S22/Pout benches (DAC = ideal current source).
