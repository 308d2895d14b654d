# Hand analysis (milestone 1)

This file is written by `dutile hand --doc docs/hand-analysis.md` (`make hand`); every number below
is printed by dutile/hand.py from the kit files and small calculations, none is typed by hand.
tests/test_hand.py fails if this file and the script disagree.

## Method

- **Output power.** Each enabled cell steers its current to OUTP while the LO is high and to OUTN
  while it is low, so each output draws a square wave between 0 and I_FS whose fundamental is
  (2/pi) I_FS. The balun transforms the 50 ohm load to Rin (differential) at its inputs. A DAC made
  of cascoded current sources has a very high output impedance, so without a termination the
  output would reflect everything (S22 near 0 dB): an rppd resistor across OUTP-OUTN
  back-terminates it. Its value trades output power against S22; the table gives both.
  The balun loss comes from a nodal solve of the lattice with lossy spirals (Q_L) and MIM
  capacitors (Q_C) - the same network the balun bench simulates with the real models later.
- **Balun values.** Lattice LC balun (thesis section 3.3): arm P has series L to the output and
  shunt C at P; arm N has series C and shunt L (the shunt L also feeds DC from VDD to OUTN, the
  series L feeds OUTP through the output node's DC path). Both reactances equal
  X = sqrt(Rin * RL) at the LO. The plain lattice cannot hold the imbalance over the MIM corners
  (its column in the table); the balun block (dutile/balun/design.py) makes arm N a high-pass T so
  both arms depend on their spirals only, and adds the DC feeds and DC block. That network is
  solved here with our spiral compact pi models (dutile/spiral), the capacitors and the two
  back-termination halves then re-centred over the cap/res corners with the swing held to what
  the headroom allows. Imbalance and phase error are defined as the S-parameter bench
  defines them: S31 against S32 with each input a port of Rin/2. Cap and res corners scale the MIM
  density and the rppd sheet resistance by the kit's corner values.
- **Headroom.** One ngspice DC sweep per MOS corner of the switch carrying an MSB cell's current
  with its gate at VDD gives the switch source voltage (what is left for cascode + source) and the
  lowest drain voltage that keeps the switch saturated, against the output trough VDD - swing.
- **Supply.** The DAC core draws I_FS at every code (disabled cells dump their current to VDD so
  the sources never leave saturation: code-independent settling and AM-PM, at the cost of supply
  current at low codes). The LO-gated switch gates and the per-cell retiming latches add C V^2 f.
- **Matching.** Pelgrom with the kit's A_VT and A_beta; the required unit sigma is
  1 / (2 C sqrt(2^N)) with C = 3 (INL < 0.5 LSB at 99.7 % yield, Van den Bosch et al.).
- **HD2.** The differential structure cancels even harmonics except for LO duty-cycle error d:
  a square wave of duty 0.5 + d carries a 2nd harmonic of pi*d relative to its fundamental;
  the balun's response at 2 f_LO relative to f_LO is added.
- **AM-PM.** With every source always on, the remaining code dependence is the drain capacitance
  of a switch that is LO-gated versus one held off; its change over codes, into the output
  resistance of each side, shifts the phase.
- **Area.** The balun's spirals as our sizing draws them (with a keep-out), MIM area at the kit
  density plus supply decoupling, the unit matrix with its dummy ring, the decoder, and 50 %
  routing.

## Results: N = 6 (4 unary + 2 binary), iunit 66.7 uA, LO 2.5 GHz, load 50 ohm

## Specification beside the hand analysis (worst over cap/res corners where they apply)

| Figure | Unit | Limit | Hand analysis | Margin | Condition |
|---|---|---|---|---|---|
| Output at full code | dBm | >= -3 | -3.48 | -0.478 | into 50 ohm, full code, every corner of the set |
| Supply current | mA | <= 6 | 5.44 | +0.562 | whole tile on 1.2 V (DAC, latches, gate drivers, bias), worst over codes, every corner; the LO/LOB inputs are driven by the transmitter's phase path, whose buffers charge the tile's LO input capacitance (datasheet row "LO/LOB input load", reported beside) |
| Amplitude INL at 6 bits | LSB | <= 0.5 | 0.142 | +0.358 | best-fit line, every corner and every Monte Carlo run |
| Amplitude DNL at 6 bits | LSB | <= 0.5 | 0.0936 | +0.406 | every corner and every Monte Carlo run |
| AM-PM over codes | deg | <= 5 | 2.53 | +2.47 | max - min output phase over codes 1..full, every corner |
| Balun amplitude imbalance | dB | <= 0.5 | 0.393 | +0.107 | between the two inputs' paths at the LO, every cap/res corner, with the balun's ports terminated in their design impedances (rdiff/2 per input, rload at the output: the standard balun characterisation, dutile/balun/bench.py imb_db).  The same two paths under the DAC's current drive (imb_cd_db) measure the common-mode rejection at the LO; reported beside. |
| Balun phase error | deg | <= 5 | 1.96 | +3.04 | deviation from 180 deg between the two inputs' paths at the LO, every cap/res corner, ports terminated as for the imbalance row (phase_err; the current-drive figure reported beside) |
| S22 | dB | <= -10 | -11.3 | +1.28 | at the RF output, LO frequency, DAC at mid and full code, every corner |
| Second harmonic | dBc | <= -25 | -33.1 | +8.05 | at the RF output, full code and worst over codes, every corner |
| Tile area | mm2 | <= 0.6 | 0.395 | +0.205 | GDS bounding box of the finished tile |

## Process facts read from the kit

- avt_n = 0.0039  (libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib:20)
- abeta_n = 0.005  (libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib:21)
- toxo_n = 2.2404e-09  (libs.tech/ngspice/models/sg13g2_moslv_parm.lib:73)
- epsrox = 3.9  (libs.tech/ngspice/models/sg13g2_moslv_parm.lib:73)
- cmim_typ = 1.5e-15  (libs.tech/ngspice/models/cornerCAP.lib:22)
- rsh_rppd_typ = 260  (libs.tech/ngspice/models/cornerRES.lib:21)
- cmim_bcs = 1.35e-15  (libs.tech/ngspice/models/cornerCAP.lib:47)
- rsh_rppd_bcs = 234  (libs.tech/ngspice/models/cornerRES.lib:55)
- cmim_wcs = 1.65e-15  (libs.tech/ngspice/models/cornerCAP.lib:63)
- rsh_rppd_wcs = 286  (libs.tech/ngspice/models/cornerRES.lib:77)

## Output power

- full-scale current I_FS = 4.202 mA; LO-switched square current per side, fundamental I1 = 2/pi * I_FS = 2.675 mA
- balun input 500 ohm diff. || rppd termination 900 ohm = 321 ohm seen by the DAC
- design-equation values, lossless: -1.31 dBm into the balun input
- re-centred, with our spiral pi models and Q_C = 50: the DAC delivers 0.35 dBm, of which back-termination and balun losses take 3.42 dB; Pout = -3.08 dBm at typical
- swing 0.407 V peak per side: drains between 0.793 V and 1.607 V

## Balun element values

- plain lattice (thesis 3.3): X = sqrt(Rin * RL) = 158.1 ohm, L = 10.07 nH, C = 402.6 fF
- chosen design (dutile/balun/design.py: low-pass pi arm P, high-pass T arm N, DC feeds, DC block), X = 163.0 ohm: L1 10.38 nH, Cp 781.2 fF, Co 91.03 fF, C1a 390.6 fF, C1b 390.6 fF, Lm 10.38 nH, L3 10.38 nH, L2 10.38 nH, Cn 390.6 fF, Cb 5.093 pF
- with the design-equation values and the spirals' own Q: worst-corner Pout -4.82 dBm, S22 -16.6 dB, imbalance 0.93 dB; re-centred on the lossy nodal model (capacitors and Rt; spirals fixed) with factors Cp 0.905, Co 0.514, C1a 1.056, C1b 0.955, Cn 0.859, RtP 1.237, RtN 1.829 -> the corner table below
- rppd back-termination Rt = 900 ohm across OUTP-OUTN = 3.46 squares at the kit sheet resistance (role: sets S22; no DC)
- each balun inductor by our spiral sizing (dutile.spiral.design.size_for): d_out=194.41u w=6u s=2u turns=8, Q = 6.49 at the LO (modified-Wheeler first estimate was d_out 256 um, 7.5 turns at w 10 um)

| cap | res | Pout dBm | S22 dB | imbalance dB | phase err deg | lattice: imbalance dB | lattice: phase err deg |
|---|---|---|---|---|---|---|---|
| typ | typ | -3.08 | -18.3 | 0.026 | 0.05 | 0.113 | 10.14 |
| typ | bcs | -3.29 | -19.0 | 0.031 | 0.04 | 0.112 | 10.48 |
| typ | wcs | -2.90 | -17.6 | 0.074 | 0.07 | 0.113 | 9.85 |
| bcs | typ | -3.10 | -11.6 | 0.343 | 1.90 | 1.147 | 10.02 |
| bcs | bcs | -3.31 | -11.8 | 0.284 | 1.96 | 1.185 | 10.37 |
| bcs | wcs | -2.92 | -11.3 | 0.393 | 1.84 | 1.115 | 9.74 |
| wcs | typ | -3.28 | -24.7 | 0.321 | 1.28 | 1.224 | 10.77 |
| wcs | bcs | -3.48 | -27.9 | 0.374 | 1.32 | 1.254 | 11.18 |
| wcs | wcs | -3.11 | -22.6 | 0.276 | 1.25 | 1.199 | 10.44 |

## Headroom of the switch (ngspice, kit models)

| MOS corner | switch W | cell current | switch source V | min drain V (sat.) | margin to drain trough | tail room - (Vov_src + Vov_cas) |
|---|---|---|---|---|---|---|
| tt | 2.223 um | 266.8 uA | 0.332 | 0.830 | -0.037 | -0.018 |
| ff | 2.223 um | 266.8 uA | 0.387 | 0.860 | -0.067 | +0.037 |
| ss | 2.223 um | 266.8 uA | 0.279 | 0.795 | -0.002 | -0.071 |

## Supply current budget

- DAC core (code-independent: disabled cells dump to VDD) 4.202 mA; switch gates 242.5 fF + latches 136 fF at the LO -> 1.136 mA; bias 100 uA; total 5.438 mA (Cox 15.41 fF/um^2 from the kit oxide)
- efficiency Pout / P_DC = 7.5 %

## Matching (Pelgrom, kit mismatch parameters)

- A_VT = 3.90 mV*um, A_beta = 0.50 %*um; gm/I = 10.0 /V
- unit source W/L = 11.12 um / 1.00 um -> sigma(I)/I = 1.18 % (required <= 2.08 %)
- INL sigma 0.047 LSB, 3 sigma 0.142 LSB; DNL (binary->unary carry) sigma 0.031 LSB, 3 sigma 0.094 LSB

## Second harmonic

- LO duty error 2.0 % -> 2nd harmonic in the differential current -24.0 dBc (= 20 log(pi*delta)); balun at 2 f_LO relative to f_LO -9.0 dB -> HD2 -33.1 dBc

## AM-PM

- code-dependent output capacitance 17.51 fF per side into 161 ohm -> 2.53 deg; delay spread between cells is removed by the per-cell LO retiming

## Area budget

- 4 spirals 0.220 mm2, MIM 0.0180 mm2, array 0.0134 mm2, decoder 0.0120 mm2; with 50 % routing 0.395 mm2

## Thesis LC balun (the power-combiner dissertation, section 4.3, Table 4-5, the dissertation's process; compared only)

- thesis: L = 1.5965 nH, C = 0.6 pF at 2.5 GHz; ours: L = 10.07 nH, C = 402.6 fF (ours transforms 50 ohm to 500 ohm differential; theirs was a 50-ohm-class combiner)
