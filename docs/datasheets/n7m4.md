# Datasheet n7m4: 7 bits (4 unary + 3 binary), iunit 33.1 uA, LO 2.5 GHz, load 50 ohm

Run: `PYTHONPATH=. .venv/bin/python -m dutile.characterise.stage --bits 7 --mc 3 --jobs 2 --out /tmp/n7char` on the tree at dc0807a (dutile/ as at 5bd6cb3, the file's last line); this file was committed in 519375b and its figures are those of that run (not re-run since).  On the branch issue26 the two limit columns the code of that commit wrote (equal on every row) were re-headed as one column "Limit", the specification's; no figure was changed.

Not a sign-off: the Monte Carlo below has 3 runs (short form).  The 20-run Monte Carlo sign-off of n7m4 has not been run (spec/unmet.yaml row n7m4.mc_signoff).

Transistor-level array (dutile.array.netlist) + balun simulation view (tests/cases/balun_2p5G.json (post-layout values + extraction overlay)), ngspice; decoder replaced by ideal thermometer/binary enables, ideal LO/LOB square waves (their drivers are not in the supply current). Definitions: docs/characterisation.md.

## Against the specification (dutile spec-check)

| Figure | Unit | Limit | ff-bcs-bcs | ss-wcs-wcs | tt-typ-typ | MC | Worst | Margin | Result |
|---|---|---|---|---|---|---|---|---|---|
| Output at full code | dBm | >= -3 | -2.18 | -2.36 | -2.11 | - | -2.36 | +0.635 | PASS |
| Supply current | mA | <= 6 | 5.23 | 5.12 | 5.19 | - | 5.23 | +0.774 | PASS |
| Amplitude INL at 6 bits | LSB | <= 0.5 | 0.562 | 0.477 | 0.531 | n=3 worst 0.624 3s 0.74 | 0.624 | -0.124 | FAIL |
| Amplitude DNL at 6 bits | LSB | <= 0.5 | 0.0284 | 0.0582 | 0.0266 | n=3 worst 0.0927 3s 0.157 | 0.0927 | +0.407 | PASS |
| AM-PM over codes | deg | <= 5 | 1.35 | 4 | 2.07 | n=3 worst 2.47 3s 2.8 | 4 | +0.995 | PASS |
| Balun amplitude imbalance | dB | <= 0.5 | 0.49 | 0.49 | 0.0266 | - | 0.49 | +0.00974 | PASS |
| Balun phase error | deg | <= 5 | 3.24 | 1.6 | 2.58 | - | 3.24 | +1.76 | PASS |
| S22 | dB | <= -10 | -12.2 | -16.5 | -16.4 | - | -12.2 | +2.22 | PASS |
| Second harmonic | dBc | <= -25 | -37.1 | -36.8 | -36.8 | - | -36.8 | +11.8 | PASS |

Not measured here: tile area (layout, issue 6).

## Per corner

| figure | unit | tt-typ-typ | ff-bcs-bcs | ss-wcs-wcs |
|---|---|---|---|---|
| Pout full code | dBm | -2.114 | -2.178 | -2.365 |
| I_DD full code | mA | 5.187 | 5.226 | 5.121 |
| I_DD max over codes (array, bias, balun) | mA | 5.187 | 5.226 | 5.121 |
| routed stdcell decoder supply (transistor level) | mA | - | - | - |
| tile supply: I_DD max + decoder (spec row) | mA | - | - | - |
| LO/LOB input load at full code (supply current of an LO buffer, not in I_DD) | mA | 0.4691 | 0.4903 | 0.4488 |
| efficiency P_out/P_DC | % | 9.874 | 9.658 | 9.44 |
| INL best fit | LSB | 0.5309 | 0.5622 | 0.477 |
| DNL | LSB | 0.02661 | 0.02835 | 0.0582 |
| AM-PM | deg | 2.073 | 1.35 | 4.005 |
| HD2 full code | dBc | -38.82 | -39.61 | -37.68 |
| HD2 worst code | dBc | -36.76 | -37.1 | -36.82 |
| S22 (mid, full code; LO hi/lo) | dB | -16.45 | -12.22 | -16.47 |
| balun imbalance (ports at design impedances) | dB | 0.02659 | 0.4903 | -0.4898 |
| balun phase error (ports) | deg | 2.577 | 3.235 | 1.605 |
| balun imbalance in situ (current drive; CM rejection) | dB | 1.873 | 1.793 | 2.909 |
| balun phase error in situ (current drive) | deg | 17.29 | 23.29 | 11.32 |
| v(OUTP)/v(OUTN) swing split (balun bench) |  | 0.9407 | 0.9222 | 0.918 |
| min v(OUTP) full code | V | 0.7379 | 0.725 | 0.7769 |
| min v(OUTN) full code | V | 0.7272 | 0.711 | 0.7547 |
| LSB of the fundamental | mV | 1.957 | 1.943 | 1.902 |

Codes characterised per corner: tt-typ-typ: 11 of 128 ([0, 1, 2, 3, 4, 8, 16, 32, 64, 96, 127]), ff-bcs-bcs: 11 of 128 ([0, 1, 2, 3, 4, 8, 16, 32, 64, 96, 127]), ss-wcs-wcs: 11 of 128 ([0, 1, 2, 3, 4, 8, 16, 32, 64, 96, 127])
DNL on a code subset is the step error between neighbouring characterised codes (docs/characterisation.md); it is a DNL only where the codes are consecutive.

## Monte Carlo (3 runs, tt-typ-typ with mismatch libraries, fixed seeds 1000..1002, codes [0, 1, 2, 3, 4, 8, 16, 32, 64, 96, 127])

| run | seed | INL (LSB) | DNL/step (LSB) | AM-PM (deg) |
|---|---|---|---|---|
| 0 | 1000 | 0.541 | 0.031 | 2.47 |
| 1 | 1001 | 0.504 | 0.093 | 2.14 |
| 2 | 1002 | 0.624 | 0.035 | 2.20 |

inl: mean 0.556, sigma 0.061, worst 0.624, mean+3 sigma 0.740

dnl: mean 0.053, sigma 0.035, worst 0.093, mean+3 sigma 0.157

ampm: mean 2.271, sigma 0.175, worst 2.470, mean+3 sigma 2.796

## Verilog-A model check (OpenVAF, ngspice pre_osdi)

max |d amplitude| 0.0023 dB (limit 0.1), max |d phase| 0.003 deg (limit 1) over 11 codes

Simulation: 18 decks, 699.0 s wall on 2 workers, 1397.8 s summed.


Generated 2026-12-17 at dc0807a (dutile/ as at 5bd6cb3): `PYTHONPATH=. .venv/bin/python -m dutile.characterise.stage --bits 7 --mc 3 --jobs 2 --out /tmp/n7char` (plots not committed).
