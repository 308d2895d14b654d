# Datasheet n8m5: 8 bits (5 unary + 3 binary), iunit 16.5 uA, LO 2.5 GHz, load 50 ohm

Run: `PYTHONPATH=. .venv/bin/python -m dutile.characterise.stage --bits 8 --mc 3 --jobs 5 --out /tmp/n8char` on the tree at 5bd6cb3 (the file's last line); this file was committed in dc0807a and its figures are those of that run (not re-run since).  On the branch issue26 the two limit columns the code of that commit wrote (equal on every row) were re-headed as one column "Limit", the specification's; no figure was changed.

Not a sign-off: the Monte Carlo below has 3 runs (short form).  The 20-run Monte Carlo sign-off of n8m5 has not been run (spec/unmet.yaml row n8m5.mc_signoff).

Transistor-level array (dutile.array.netlist) + balun simulation view (tests/cases/balun_2p5G.json (post-layout values + extraction overlay)), ngspice; decoder replaced by ideal thermometer/binary enables, ideal LO/LOB square waves (their drivers are not in the supply current). Definitions: docs/characterisation.md.

## Against the specification (dutile spec-check)

| Figure | Unit | Limit | ff-bcs-bcs | ss-wcs-wcs | tt-typ-typ | MC | Worst | Margin | Result |
|---|---|---|---|---|---|---|---|---|---|
| Output at full code | dBm | >= -3 | -1.58 | -1.66 | -1.42 | - | -1.66 | +1.34 | PASS |
| Supply current | mA | <= 6 | 5.33 | 5.02 | 5.23 | - | 5.33 | +0.667 | PASS |
| Amplitude INL at 6 bits | LSB | <= 0.5 | 1.76 | 2.86 | 2.19 | n=3 worst 2.3 3s 2.46 | 2.86 | -2.36 | FAIL |
| Amplitude DNL at 6 bits | LSB | <= 0.5 | 0.0417 | 0.104 | 0.0788 | n=3 worst 0.059 3s 0.0615 | 0.104 | +0.396 | PASS |
| AM-PM over codes | deg | <= 5 | 5.57 | 3.31 | 3.82 | n=3 worst 4.68 3s 6.96 | 5.57 | -0.574 | FAIL |
| Balun amplitude imbalance | dB | <= 0.5 | 0.49 | 0.49 | 0.0266 | - | 0.49 | +0.00974 | PASS |
| Balun phase error | deg | <= 5 | 3.24 | 1.6 | 2.58 | - | 3.24 | +1.76 | PASS |
| S22 | dB | <= -10 | -12.4 | -16.7 | -16.9 | - | -12.4 | +2.44 | PASS |
| Second harmonic | dBc | <= -25 | -28.6 | -23.8 | -25.5 | - | -23.8 | -1.15 | FAIL |

Not measured here: tile area (layout, issue 6).

## Per corner

| figure | unit | tt-typ-typ | ff-bcs-bcs | ss-wcs-wcs |
|---|---|---|---|---|
| Pout full code | dBm | -1.42 | -1.582 | -1.66 |
| I_DD full code | mA | 5.226 | 5.333 | 5.016 |
| I_DD max over codes (array, bias, balun) | mA | 5.226 | 5.333 | 5.016 |
| routed stdcell decoder supply (transistor level) | mA | - | - | - |
| tile supply: I_DD max + decoder (spec row) | mA | - | - | - |
| LO/LOB input load at full code (supply current of an LO buffer, not in I_DD) | mA | 0.7681 | 0.8038 | 0.7345 |
| efficiency P_out/P_DC | % | 11.5 | 10.86 | 11.34 |
| INL best fit | LSB | 2.195 | 1.764 | 2.861 |
| DNL | LSB | 0.07879 | 0.04173 | 0.1041 |
| AM-PM | deg | 3.818 | 5.574 | 3.306 |
| HD2 full code | dBc | -27.57 | -29.8 | -25.28 |
| HD2 worst code | dBc | -25.52 | -28.61 | -23.85 |
| S22 (mid, full code; LO hi/lo) | dB | -16.92 | -12.44 | -16.74 |
| balun imbalance (ports at design impedances) | dB | 0.02659 | 0.4903 | -0.4898 |
| balun phase error (ports) | deg | 2.577 | 3.235 | 1.605 |
| balun imbalance in situ (current drive; CM rejection) | dB | 2.355 | 2.246 | 3.272 |
| balun phase error in situ (current drive) | deg | 16.24 | 23.25 | 9.507 |
| v(OUTP)/v(OUTN) swing split (balun bench) |  | 0.9417 | 0.9244 | 0.9191 |
| min v(OUTP) full code | V | 0.6939 | 0.6904 | 0.7264 |
| min v(OUTN) full code | V | 0.6727 | 0.6675 | 0.6909 |
| LSB of the fundamental | mV | 1.06 | 1.039 | 1.033 |

Codes characterised per corner: tt-typ-typ: 12 of 256 ([0, 1, 2, 3, 4, 8, 16, 32, 64, 128, 192, 255]), ff-bcs-bcs: 12 of 256 ([0, 1, 2, 3, 4, 8, 16, 32, 64, 128, 192, 255]), ss-wcs-wcs: 12 of 256 ([0, 1, 2, 3, 4, 8, 16, 32, 64, 128, 192, 255])
DNL on a code subset is the step error between neighbouring characterised codes (docs/characterisation.md); it is a DNL only where the codes are consecutive.

## Monte Carlo (3 runs, tt-typ-typ with mismatch libraries, fixed seeds 1000..1002, codes [0, 1, 2, 3, 4, 8, 16, 32, 64, 128, 192, 255])

| run | seed | INL (LSB) | DNL/step (LSB) | AM-PM (deg) |
|---|---|---|---|---|
| 0 | 1000 | 2.303 | 0.057 | 2.35 |
| 1 | 1001 | 2.159 | 0.058 | 2.91 |
| 2 | 1002 | 2.262 | 0.059 | 4.68 |

inl: mean 2.241, sigma 0.074, worst 2.303, mean+3 sigma 2.463

dnl: mean 0.058, sigma 0.001, worst 0.059, mean+3 sigma 0.061

ampm: mean 3.315, sigma 1.216, worst 4.681, mean+3 sigma 6.963

## Verilog-A model check (OpenVAF, ngspice pre_osdi)

max |d amplitude| 0.0022 dB (limit 0.1), max |d phase| 0.003 deg (limit 1) over 12 codes

Simulation: 24 decks, 791.0 s wall on 5 workers, 3496.9 s summed.


Generated 2026-12-17 at 5bd6cb3: `PYTHONPATH=. .venv/bin/python -m dutile.characterise.stage --bits 8 --mc 3 --jobs 5 --out /tmp/n8char` (plots not committed).
