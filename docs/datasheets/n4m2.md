# Datasheet n4m2: 4 bits (2 unary + 2 binary), iunit 280 uA, LO 2.5 GHz, load 50 ohm

Run: `PYTHONPATH=. .venv/bin/python -m dutile.characterise.stage --bits 4 --mc 3 --jobs 2 --out /tmp/n4char` on the tree at dc0807a (dutile/ as at 5bd6cb3, the file's last line); this file was committed in 519375b and its figures are those of that run (not re-run since).  On the branch issue26 the two limit columns the code of that commit wrote (equal on every row) were re-headed as one column "Limit", the specification's; no figure was changed.

Not a sign-off: the Monte Carlo below has 3 runs (short form).  The 20-run Monte Carlo sign-off of n4m2 has not been run (spec/unmet.yaml row n4m2.mc_signoff).

Transistor-level array (dutile.array.netlist) + balun simulation view (tests/cases/balun_2p5G.json (post-layout values + extraction overlay)), ngspice; decoder replaced by ideal thermometer/binary enables, ideal LO/LOB square waves (their drivers are not in the supply current). Definitions: docs/characterisation.md.

## Against the specification (dutile spec-check)

| Figure | Unit | Limit | ff-bcs-bcs | ss-wcs-wcs | tt-typ-typ | MC | Worst | Margin | Result |
|---|---|---|---|---|---|---|---|---|---|
| Output at full code | dBm | >= -3 | -2.28 | -2.53 | -2.25 | - | -2.53 | +0.466 | PASS |
| Supply current | mA | <= 6 | 5.37 | 5.28 | 5.33 | - | 5.37 | +0.631 | PASS |
| Amplitude INL at 6 bits | LSB | <= 0.5 | 0.0378 | 0.0767 | 0.0662 | n=3 worst 0.0867 3s 0.138 | 0.0867 | +0.413 | PASS |
| Amplitude DNL at 6 bits | LSB | <= 0.5 | 0.0524 | 0.035 | 0.0737 | n=3 worst 0.0338 3s 0.05 | 0.0737 | +0.426 | PASS |
| AM-PM over codes | deg | <= 5 | 0.646 | 0.836 | 1 | n=3 worst 3.19 3s 5.14 | 3.19 | +1.81 | PASS |
| Balun amplitude imbalance | dB | <= 0.5 | 0.49 | 0.49 | 0.0266 | - | 0.49 | +0.00974 | PASS |
| Balun phase error | deg | <= 5 | 3.24 | 1.6 | 2.58 | - | 3.24 | +1.76 | PASS |
| S22 | dB | <= -10 | -11.9 | -16.3 | -16.1 | - | -11.9 | +1.93 | PASS |
| Second harmonic | dBc | <= -25 | -38.2 | -39 | -39.4 | - | -38.2 | +13.2 | PASS |

Not measured here: tile area (layout, issue 6).

## Per corner

| figure | unit | tt-typ-typ | ff-bcs-bcs | ss-wcs-wcs |
|---|---|---|---|---|
| Pout full code | dBm | -2.25 | -2.281 | -2.534 |
| I_DD full code | mA | 5.333 | 5.369 | 5.278 |
| I_DD max over codes (array, bias, balun) | mA | 5.333 | 5.369 | 5.278 |
| routed stdcell decoder supply (transistor level) | mA | - | - | - |
| tile supply: I_DD max + decoder (spec row) | mA | - | - | - |
| LO/LOB input load at full code (supply current of an LO buffer, not in I_DD) | mA | 0.3027 | 0.3167 | 0.2904 |
| efficiency P_out/P_DC | % | 9.308 | 9.179 | 8.809 |
| INL best fit | LSB | 0.06618 | 0.03781 | 0.07669 |
| DNL | LSB | 0.07366 | 0.05236 | 0.03496 |
| AM-PM | deg | 1.004 | 0.646 | 0.8356 |
| HD2 full code | dBc | -42.25 | -43.01 | -39.55 |
| HD2 worst code | dBc | -39.4 | -38.19 | -38.98 |
| S22 (mid, full code; LO hi/lo) | dB | -16.1 | -11.93 | -16.35 |
| balun imbalance (ports at design impedances) | dB | 0.02659 | 0.4903 | -0.4898 |
| balun phase error (ports) | deg | 2.577 | 3.235 | 1.605 |
| balun imbalance in situ (current drive; CM rejection) | dB | 1.602 | 1.561 | 2.684 |
| balun phase error in situ (current drive) | deg | 16.88 | 22.45 | 11.24 |
| v(OUTP)/v(OUTN) swing split (balun bench) |  | 0.9395 | 0.9194 | 0.9169 |
| min v(OUTP) full code | V | 0.746 | 0.7318 | 0.7864 |
| min v(OUTN) full code | V | 0.7348 | 0.7165 | 0.7646 |
| LSB of the fundamental | mV | 16.28 | 16.22 | 15.74 |

Codes characterised per corner: tt-typ-typ: 8 of 16 ([0, 1, 2, 3, 4, 8, 12, 15]), ff-bcs-bcs: 8 of 16 ([0, 1, 2, 3, 4, 8, 12, 15]), ss-wcs-wcs: 8 of 16 ([0, 1, 2, 3, 4, 8, 12, 15])
DNL on a code subset is the step error between neighbouring characterised codes (docs/characterisation.md); it is a DNL only where the codes are consecutive.

## Monte Carlo (3 runs, tt-typ-typ with mismatch libraries, fixed seeds 1000..1002, codes [0, 1, 2, 3, 4, 8, 12, 15])

| run | seed | INL (LSB) | DNL/step (LSB) | AM-PM (deg) |
|---|---|---|---|---|
| 0 | 1000 | 0.087 | 0.034 | 3.19 |
| 1 | 1001 | 0.034 | 0.019 | 1.69 |
| 2 | 1002 | 0.055 | 0.029 | 3.07 |

inl: mean 0.059, sigma 0.027, worst 0.087, mean+3 sigma 0.138

dnl: mean 0.027, sigma 0.008, worst 0.034, mean+3 sigma 0.050

ampm: mean 2.649, sigma 0.831, worst 3.189, mean+3 sigma 5.143

## Verilog-A model check (OpenVAF, ngspice pre_osdi)

max |d amplitude| 0.0023 dB (limit 0.1), max |d phase| 0.003 deg (limit 1) over 8 codes

Simulation: 18 decks, 136.5 s wall on 2 workers, 273.0 s summed.


Generated 2026-12-17 at dc0807a (dutile/ as at 5bd6cb3): `PYTHONPATH=. .venv/bin/python -m dutile.characterise.stage --bits 4 --mc 3 --jobs 2 --out /tmp/n4char` (plots not committed).
