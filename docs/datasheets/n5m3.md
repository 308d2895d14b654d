# Datasheet n5m3: 5 bits (3 unary + 2 binary), iunit 135.5 uA, LO 2.5 GHz, load 50 ohm

Run: `PYTHONPATH=. .venv/bin/python -m dutile.characterise.stage --bits 5 --mc 3 --jobs 2 --out /tmp/n5char` on the tree at dc0807a (dutile/ as at 5bd6cb3, the file's last line); this file was committed in 519375b and its figures are those of that run (not re-run since).  On the branch issue26 the two limit columns the code of that commit wrote (equal on every row) were re-headed as one column "Limit", the specification's; no figure was changed.

Not a sign-off: the Monte Carlo below has 3 runs (short form).  The 20-run Monte Carlo sign-off of n5m3 has not been run (spec/unmet.yaml row n5m3.mc_signoff).

Transistor-level array (dutile.array.netlist) + balun simulation view (tests/cases/balun_2p5G.json (post-layout values + extraction overlay)), ngspice; decoder replaced by ideal thermometer/binary enables, ideal LO/LOB square waves (their drivers are not in the supply current). Definitions: docs/characterisation.md.

## Against the specification (dutile spec-check)

| Figure | Unit | Limit | ff-bcs-bcs | ss-wcs-wcs | tt-typ-typ | MC | Worst | Margin | Result |
|---|---|---|---|---|---|---|---|---|---|
| Output at full code | dBm | >= -3 | -2.28 | -2.57 | -2.26 | - | -2.57 | +0.432 | PASS |
| Supply current | mA | <= 6 | 5.23 | 5.13 | 5.2 | - | 5.23 | +0.77 | PASS |
| Amplitude INL at 6 bits | LSB | <= 0.5 | 0.0881 | 0.102 | 0.0788 | n=3 worst 0.097 3s 0.122 | 0.102 | +0.398 | PASS |
| Amplitude DNL at 6 bits | LSB | <= 0.5 | 0.0201 | 0.0267 | 0.0179 | n=3 worst 0.0346 3s 0.0473 | 0.0346 | +0.465 | PASS |
| AM-PM over codes | deg | <= 5 | 0.604 | 0.8 | 0.789 | n=3 worst 2.61 3s 3.53 | 2.61 | +2.39 | PASS |
| Balun amplitude imbalance | dB | <= 0.5 | 0.49 | 0.49 | 0.0266 | - | 0.49 | +0.00974 | PASS |
| Balun phase error | deg | <= 5 | 3.24 | 1.6 | 2.58 | - | 3.24 | +1.76 | PASS |
| S22 | dB | <= -10 | -12 | -16.4 | -16.3 | - | -12 | +2.03 | PASS |
| Second harmonic | dBc | <= -25 | -37 | -38.5 | -38.7 | - | -37 | +12 | PASS |

Not measured here: tile area (layout, issue 6).

## Per corner

| figure | unit | tt-typ-typ | ff-bcs-bcs | ss-wcs-wcs |
|---|---|---|---|---|
| Pout full code | dBm | -2.262 | -2.283 | -2.568 |
| I_DD full code | mA | 5.195 | 5.23 | 5.129 |
| I_DD max over codes (array, bias, balun) | mA | 5.195 | 5.23 | 5.129 |
| routed stdcell decoder supply (transistor level) | mA | - | - | - |
| tile supply: I_DD max + decoder (spec row) | mA | - | - | - |
| LO/LOB input load at full code (supply current of an LO buffer, not in I_DD) | mA | 0.3358 | 0.3511 | 0.3215 |
| efficiency P_out/P_DC | % | 9.527 | 9.419 | 8.995 |
| INL best fit | LSB | 0.07884 | 0.08812 | 0.1016 |
| DNL | LSB | 0.01792 | 0.02009 | 0.02667 |
| AM-PM | deg | 0.7887 | 0.6042 | 0.8004 |
| HD2 full code | dBc | -41 | -41.96 | -38.62 |
| HD2 worst code | dBc | -38.7 | -37.02 | -38.47 |
| S22 (mid, full code; LO hi/lo) | dB | -16.26 | -12.03 | -16.44 |
| balun imbalance (ports at design impedances) | dB | 0.02659 | 0.4903 | -0.4898 |
| balun phase error (ports) | deg | 2.577 | 3.235 | 1.605 |
| balun imbalance in situ (current drive; CM rejection) | dB | 1.724 | 1.631 | 2.775 |
| balun phase error in situ (current drive) | deg | 17.3 | 22.93 | 11.52 |
| v(OUTP)/v(OUTN) swing split (balun bench) |  | 0.9398 | 0.9201 | 0.9174 |
| min v(OUTP) full code | V | 0.7472 | 0.7319 | 0.7884 |
| min v(OUTN) full code | V | 0.7382 | 0.7177 | 0.7665 |
| LSB of the fundamental | mV | 7.874 | 7.856 | 7.602 |

Codes characterised per corner: tt-typ-typ: 9 of 32 ([0, 1, 2, 3, 4, 8, 16, 24, 31]), ff-bcs-bcs: 9 of 32 ([0, 1, 2, 3, 4, 8, 16, 24, 31]), ss-wcs-wcs: 9 of 32 ([0, 1, 2, 3, 4, 8, 16, 24, 31])
DNL on a code subset is the step error between neighbouring characterised codes (docs/characterisation.md); it is a DNL only where the codes are consecutive.

## Monte Carlo (3 runs, tt-typ-typ with mismatch libraries, fixed seeds 1000..1002, codes [0, 1, 2, 3, 4, 8, 16, 24, 31])

| run | seed | INL (LSB) | DNL/step (LSB) | AM-PM (deg) |
|---|---|---|---|---|
| 0 | 1000 | 0.076 | 0.035 | 2.61 |
| 1 | 1001 | 0.092 | 0.022 | 1.93 |
| 2 | 1002 | 0.097 | 0.029 | 1.65 |

inl: mean 0.088, sigma 0.011, worst 0.097, mean+3 sigma 0.122

dnl: mean 0.029, sigma 0.006, worst 0.035, mean+3 sigma 0.047

ampm: mean 2.064, sigma 0.490, worst 2.606, mean+3 sigma 3.533

## Verilog-A model check (OpenVAF, ngspice pre_osdi)

max |d amplitude| 0.0023 dB (limit 0.1), max |d phase| 0.003 deg (limit 1) over 9 codes

Simulation: 18 decks, 252.4 s wall on 2 workers, 503.6 s summed.


Generated 2026-12-17 at dc0807a (dutile/ as at 5bd6cb3): `PYTHONPATH=. .venv/bin/python -m dutile.characterise.stage --bits 5 --mc 3 --jobs 2 --out /tmp/n5char` (plots not committed).
