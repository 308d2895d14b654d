# Datasheet n4m2: 4 bits (2 unary + 2 binary), iunit 280 uA, LO 2.5 GHz, load 50 ohm

Transistor-level array (dutile.array.netlist) + balun simulation view (build/balun_cache_2.5G_50ohm.json (post-layout values + extraction overlay)), ngspice; decoder replaced by ideal thermometer/binary enables, ideal LO/LOB square waves (their drivers are not in the supply current). Definitions: docs/characterisation.md.

## Against the specification (dutile spec-check)

| Figure | Unit | Brief limit | Project limit | ff-bcs-bcs | ss-wcs-wcs | tt-typ-typ | MC | Worst | Margin | Result |
|---|---|---|---|---|---|---|---|---|---|---|
| Output at full code | dBm | >= -3 | >= -3 | -2.07 | -2.07 | -1.92 | - | -2.07 | +0.932 | PASS |
| Supply current | mA | <= 6 | <= 6 | 5.58 | 5.51 | 5.56 | - | 5.58 | +0.42 | PASS |
| Amplitude INL at 6 bits | LSB | <= 0.5 | <= 0.5 | 0.0332 | 0.059 | 0.0301 | n=3 worst 0.0471 3s 0.0581 | 0.059 | +0.441 | PASS |
| Amplitude DNL at 6 bits | LSB | <= 0.5 | <= 0.5 | 0.014 | 0.062 | 0.0182 | n=3 worst 0.0411 3s 0.0525 | 0.062 | +0.438 | PASS |
| AM-PM over codes | deg | <= 5 | <= 5 | 1.15 | 2.77 | 1.87 | n=3 worst 3.43 3s 5.05 | 3.43 | +1.57 | PASS |
| Balun amplitude imbalance | dB | <= 0.5 | <= 0.5 | 0.49 | 0.49 | 0.0266 | - | 0.49 | +0.00974 | PASS |
| Balun phase error | deg | <= 5 | <= 5 | 3.24 | 1.6 | 2.58 | - | 3.24 | +1.76 | PASS |
| S22 | dB | <= -10 | <= -10 | -12.3 | -15.9 | -16.2 | - | -12.3 | +2.3 | PASS |
| Second harmonic | dBc | <= -25 | <= -25 | -38 | -35.4 | -37 | - | -35.4 | +10.4 | PASS |

Not measured here: tile area (layout, issue 6).

## Per corner

| figure | unit | tt-typ-typ | ff-bcs-bcs | ss-wcs-wcs |
|---|---|---|---|---|
| Pout full code | dBm | -1.921 | -2.068 | -2.067 |
| I_DD full code | mA | 5.558 | 5.58 | 5.514 |
| I_DD max over codes (array, bias, balun) | mA | 5.558 | 5.58 | 5.514 |
| routed stdcell decoder supply (transistor level) | mA | - | - | - |
| tile supply: I_DD max + decoder (spec row) | mA | - | - | - |
| LO/LOB input load at full code (supply current of an LO buffer, not in I_DD) | mA | 0.4973 | 0.5194 | 0.4779 |
| efficiency P_out/P_DC | % | 9.635 | 9.277 | 9.389 |
| INL best fit | LSB | 0.03006 | 0.03317 | 0.05899 |
| DNL | LSB | 0.01824 | 0.01402 | 0.06201 |
| AM-PM | deg | 1.873 | 1.154 | 2.773 |
| HD2 full code | dBc | -38.74 | -40.36 | -37.45 |
| HD2 worst code | dBc | -36.98 | -38 | -35.42 |
| S22 (mid, full code; LO hi/lo) | dB | -16.2 | -12.3 | -15.89 |
| balun imbalance (ports at design impedances) | dB | 0.02659 | 0.4903 | -0.4898 |
| balun phase error (ports) | deg | 2.577 | 3.235 | 1.605 |
| balun imbalance in situ (current drive; CM rejection) | dB | 1.45 | 1.554 | 2.514 |
| balun phase error in situ (current drive) | deg | 17.78 | 23.24 | 12.7 |
| v(OUTP)/v(OUTN) swing split (balun bench) |  | 0.9424 | 0.925 | 0.9178 |
| min v(OUTP) full code | V | 0.7246 | 0.7173 | 0.7548 |
| min v(OUTN) full code | V | 0.7137 | 0.7055 | 0.7296 |
| LSB of the fundamental | mV | 16.89 | 16.62 | 16.64 |

Codes characterised per corner: tt-typ-typ: 8 of 16 ([0, 1, 2, 3, 4, 8, 12, 15]), ff-bcs-bcs: 8 of 16 ([0, 1, 2, 3, 4, 8, 12, 15]), ss-wcs-wcs: 8 of 16 ([0, 1, 2, 3, 4, 8, 12, 15])
DNL on a code subset is the step error between neighbouring characterised codes (docs/characterisation.md); it is a DNL only where the codes are consecutive.

## Monte Carlo (3 runs, tt-typ-typ with mismatch libraries, fixed seeds 1000..1002, codes [0, 1, 2, 3, 4, 8, 12, 15])

| run | seed | INL (LSB) | DNL/step (LSB) | AM-PM (deg) |
|---|---|---|---|---|
| 0 | 1000 | 0.037 | 0.036 | 2.06 |
| 1 | 1001 | 0.043 | 0.041 | 1.82 |
| 2 | 1002 | 0.047 | 0.030 | 3.43 |

inl: mean 0.042, sigma 0.005, worst 0.047, mean+3 sigma 0.058

dnl: mean 0.036, sigma 0.006, worst 0.041, mean+3 sigma 0.053

ampm: mean 2.437, sigma 0.871, worst 3.434, mean+3 sigma 5.051

## Verilog-A model check (OpenVAF, ngspice pre_osdi)

max |d amplitude| 0.0022 dB (limit 0.1), max |d phase| 0.002 deg (limit 1) over 8 codes

Simulation: 18 decks, 1075.4 s wall on 2 workers, 2149.2 s summed.

