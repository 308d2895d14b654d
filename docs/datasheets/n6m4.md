# Datasheet n6m4: 6 bits (4 unary + 2 binary), iunit 66.7 uA, LO 2.5 GHz, load 50 ohm

Run: `PYTHONPATH=. .venv/bin/python -m dutile.characterise.stage --bits 6 --corners default --codes all --mc 20 --jobs 6 --out build/n6m4/characterise_full` on the design at 14efb29 (docs/characterisation.md, "Results, N = 6"); this file was committed in d15ee99 and its figures are those of that run (not re-run since).  On the branch issue26 the two limit columns the code of that commit wrote (equal on every row) were re-headed as one column "Limit", the specification's; no figure was changed.

Balun: the simulation view named below, as it stood in build/ at the time of the run.  A `make` of 45a29ea (the balun that make designs, centred on the extracted array; issue 26) wrote build/n6m4/characterise/datasheet.md with two rows failing at schematic level: balun imbalance 0.866 dB at ss-wcs-wcs and S22 -8.59 dB at ff-bcs-bcs.  This file is not that run.

Monte Carlo: 20 runs, on the cells of 14efb29, before the switch-cell changes 33f9ba7, 1ff749d,
51a3fb0 and c7e360b; the 20-run sign-off on the current cells has not been run (spec/unmet.yaml
row n6m4.mc_signoff).

Transistor-level array (dutile.array.netlist) + balun simulation view (build/n6m4/balun/balun_extracted.spice), ngspice; decoder replaced by ideal thermometer/binary enables, ideal LO/LOB square waves (their drivers are not in the supply current). Definitions: docs/characterisation.md.

## Against the specification (dutile spec-check)

| Figure | Unit | Limit | ff-bcs-bcs | ss-wcs-wcs | tt-typ-typ | MC | Worst | Margin | Result |
|---|---|---|---|---|---|---|---|---|---|
| Output at full code | dBm | >= -3 | -2.09 | -2.14 | -1.97 | - | -2.14 | +0.861 | PASS |
| Supply current | mA | <= 6 | 5.92 | 5.82 | 5.88 | - | 5.92 | +0.0841 | PASS |
| Amplitude INL at 6 bits | LSB | <= 0.5 | 0.157 | 0.181 | 0.16 | n=20 worst 0.171 3s 0.179 | 0.181 | +0.319 | PASS |
| Amplitude DNL at 6 bits | LSB | <= 0.5 | 0.112 | 0.107 | 0.0872 | n=20 worst 0.124 3s 0.149 | 0.124 | +0.376 | PASS |
| AM-PM over codes | deg | <= 5 | 1.13 | 4.2 | 1.23 | n=20 worst 3.27 3s 4.05 | 4.2 | +0.797 | PASS |
| Balun amplitude imbalance | dB | <= 0.5 | 0.493 | 0.488 | 0.029 | - | 0.493 | +0.0067 | PASS |
| Balun phase error | deg | <= 5 | 3.26 | 1.64 | 2.6 | - | 3.26 | +1.74 | PASS |
| S22 | dB | <= -10 | -12.7 | -15.8 | -16.6 | - | -12.7 | +2.74 | PASS |
| Second harmonic | dBc | <= -25 | -35.3 | -30.4 | -30.8 | - | -30.4 | +5.39 | PASS |

Not measured here: tile area (layout, issue 6).

## Per corner

| figure | unit | tt-typ-typ | ff-bcs-bcs | ss-wcs-wcs |
|---|---|---|---|---|
| Pout full code | dBm | -1.973 | -2.089 | -2.139 |
| I_DD full code | mA | 5.604 | 5.634 | 5.553 |
| I_DD max over codes (array, bias, balun) | mA | 5.604 | 5.634 | 5.553 |
| routed stdcell decoder supply (transistor level) | mA | 0.2721 | 0.2816 | 0.2648 |
| tile supply: I_DD max + decoder (spec row) | mA | 5.876 | 5.916 | 5.818 |
| LO/LOB input load at full code (supply current of an LO buffer, not in I_DD) | mA | 0.7127 | 0.7459 | 0.685 |
| efficiency P_out/P_DC | % | 9.442 | 9.144 | 9.171 |
| INL best fit | LSB | 0.1595 | 0.1575 | 0.1812 |
| DNL | LSB | 0.08718 | 0.1117 | 0.1068 |
| AM-PM | deg | 1.235 | 1.13 | 4.203 |
| HD2 full code | dBc | -38.35 | -39.88 | -36.94 |
| HD2 worst code | dBc | -30.83 | -35.28 | -30.39 |
| S22 (mid, full code; LO hi/lo) | dB | -16.65 | -12.74 | -15.8 |
| balun imbalance (ports at design impedances) | dB | 0.02899 | 0.4933 | -0.4881 |
| balun phase error (ports) | deg | 2.604 | 3.258 | 1.637 |
| balun imbalance in situ (current drive; CM rejection) | dB | 1.619 | 1.733 | 2.613 |
| balun phase error in situ (current drive) | deg | 17.46 | 23.16 | 12.24 |
| v(OUTP)/v(OUTN) swing split (balun bench) |  | 0.9458 | 0.9314 | 0.9202 |
| min v(OUTP) full code | V | 0.7274 | 0.7177 | 0.7602 |
| min v(OUTN) full code | V | 0.7184 | 0.7092 | 0.737 |
| LSB of the fundamental | mV | 4.001 | 3.946 | 3.924 |

Codes characterised per corner: tt-typ-typ: 64 of 64 ([0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 26, 27, 28, 29, 30, 31, 32, 33, 34, 35, 36, 37, 38, 39, 40, 41, 42, 43, 44, 45, 46, 47, 48, 49, 50, 51, 52, 53, 54, 55, 56, 57, 58, 59, 60, 61, 62, 63]), ff-bcs-bcs: 64 of 64 ([0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 26, 27, 28, 29, 30, 31, 32, 33, 34, 35, 36, 37, 38, 39, 40, 41, 42, 43, 44, 45, 46, 47, 48, 49, 50, 51, 52, 53, 54, 55, 56, 57, 58, 59, 60, 61, 62, 63]), ss-wcs-wcs: 64 of 64 ([0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 26, 27, 28, 29, 30, 31, 32, 33, 34, 35, 36, 37, 38, 39, 40, 41, 42, 43, 44, 45, 46, 47, 48, 49, 50, 51, 52, 53, 54, 55, 56, 57, 58, 59, 60, 61, 62, 63])
DNL on a code subset is the step error between neighbouring characterised codes (docs/characterisation.md); it is a DNL only where the codes are consecutive.

## Monte Carlo (20 runs, tt-typ-typ with mismatch libraries, fixed seeds 1000..1019, codes [0, 1, 2, 3, 4, 8, 16, 32, 48, 63])

| run | seed | INL (LSB) | DNL/step (LSB) | AM-PM (deg) |
|---|---|---|---|---|
| 0 | 1000 | 0.118 | 0.047 | 2.30 |
| 1 | 1001 | 0.108 | 0.087 | 1.78 |
| 2 | 1002 | 0.118 | 0.085 | 1.97 |
| 3 | 1003 | 0.076 | 0.084 | 2.70 |
| 4 | 1004 | 0.106 | 0.086 | 2.39 |
| 5 | 1005 | 0.129 | 0.091 | 1.33 |
| 6 | 1006 | 0.092 | 0.108 | 2.02 |
| 7 | 1007 | 0.147 | 0.047 | 3.27 |
| 8 | 1008 | 0.105 | 0.086 | 3.06 |
| 9 | 1009 | 0.108 | 0.091 | 2.88 |
| 10 | 1010 | 0.097 | 0.079 | 1.08 |
| 11 | 1011 | 0.120 | 0.039 | 1.99 |
| 12 | 1012 | 0.141 | 0.066 | 2.22 |
| 13 | 1013 | 0.099 | 0.087 | 3.11 |
| 14 | 1014 | 0.117 | 0.101 | 2.05 |
| 15 | 1015 | 0.092 | 0.093 | 2.00 |
| 16 | 1016 | 0.125 | 0.104 | 2.84 |
| 17 | 1017 | 0.114 | 0.082 | 1.82 |
| 18 | 1018 | 0.095 | 0.124 | 1.63 |
| 19 | 1019 | 0.171 | 0.044 | 1.46 |

inl: mean 0.114, sigma 0.022, worst 0.171, mean+3 sigma 0.179

dnl: mean 0.081, sigma 0.023, worst 0.124, mean+3 sigma 0.149

ampm: mean 2.194, sigma 0.619, worst 3.272, mean+3 sigma 4.051

## Verilog-A model check (OpenVAF, ngspice pre_osdi)

max |d amplitude| 0.0023 dB (limit 0.1), max |d phase| 0.002 deg (limit 1) over 64 codes

## Signal path with the routed stdcell decoder at transistor level (tt-typ-typ)

Kit stdcell SPICE + the decoder's routed CDL (build/n6m4/decoder/dut_dec_m4l2.cdl); binary words on CLK (2.5 ns), T/B outputs on the array's enable pins; amplitude in LSB of the line through the origin.

| code | amplitude (mV) | amplitude (LSB) | error (LSB) | phase (deg) | I array+balun (mA) | I decoder (mA) |
|---|---|---|---|---|---|---|
| 63 | 252.86 | 62.91 | -0.090 | 22.50 | 5.620 | 0.232 |
| 31 | 125.43 | 31.21 | +0.207 | 22.37 | 4.970 | 0.272 |
| 1 | 4.20 | 1.04 | +0.044 | 21.42 | 4.373 | 0.256 |
| 48 | 192.87 | 47.98 | -0.016 | 22.38 | 5.285 | 0.211 |

max |error| 0.207 LSB; decoder supply at most 0.272 mA (part of the tile's supply)

Per corner (same bench): decoder supply tt-typ-typ 0.272 mA, ff-bcs-bcs 0.282 mA, ss-wcs-wcs 0.265 mA; max |error| tt-typ-typ 0.207 LSB, ff-bcs-bcs 0.188 LSB, ss-wcs-wcs 0.239 LSB. The supply-current row is the array+balun maximum over codes plus this.

Simulation: 53 decks, 5838.5 s wall on 6 workers, 34327.6 s summed.

