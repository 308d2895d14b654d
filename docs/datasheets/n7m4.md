# Datasheet n7m4: 7 bits (4 unary + 3 binary), iunit 33.1 uA, LO 2.5 GHz, load 50 ohm

Transistor-level array (dutile.array.netlist) + balun simulation view (build/balun_cache_2.5G_50ohm.json (post-layout values + extraction overlay)), ngspice; decoder replaced by ideal thermometer/binary enables, ideal LO/LOB square waves (their drivers are not in the supply current). Definitions: docs/characterisation.md.

## Against the specification (dutile spec-check)

| Figure | Unit | Brief limit | Project limit | ff-bcs-bcs | ss-wcs-wcs | tt-typ-typ | MC | Worst | Margin | Result |
|---|---|---|---|---|---|---|---|---|---|---|
| Output at full code | dBm | >= -3 | >= -3 | -2.1 | -2.12 | -1.97 | - | -2.12 | +0.879 | PASS |
| Supply current | mA | <= 6 | <= 6 | 5.58 | 5.5 | 5.55 | - | 5.58 | +0.424 | PASS |
| Amplitude INL at 6 bits | LSB | <= 0.5 | <= 0.5 | 0.291 | 0.296 | 0.29 | n=3 worst 0.404 3s 0.498 | 0.404 | +0.0963 | PASS |
| Amplitude DNL at 6 bits | LSB | <= 0.5 | <= 0.5 | 0.0575 | 0.0738 | 0.0636 | n=3 worst 0.0859 3s 0.123 | 0.0859 | +0.414 | PASS |
| AM-PM over codes | deg | <= 5 | <= 5 | 1.3 | 4.35 | 2.18 | n=3 worst 3.19 3s 4.46 | 4.35 | +0.654 | PASS |
| Balun amplitude imbalance | dB | <= 0.5 | <= 0.5 | 0.49 | 0.49 | 0.0266 | - | 0.49 | +0.00974 | PASS |
| Balun phase error | deg | <= 5 | <= 5 | 3.24 | 1.6 | 2.58 | - | 3.24 | +1.76 | PASS |
| S22 | dB | <= -10 | <= -10 | -12.6 | -16 | -16.6 | - | -12.6 | +2.59 | PASS |
| Second harmonic | dBc | <= -25 | <= -25 | -35.9 | -30.6 | -30.9 | - | -30.6 | +5.58 | PASS |

Not measured here: tile area (layout, issue 6).

## Per corner

| figure | unit | tt-typ-typ | ff-bcs-bcs | ss-wcs-wcs |
|---|---|---|---|---|
| Pout full code | dBm | -1.967 | -2.096 | -2.121 |
| I_DD full code | mA | 5.547 | 5.576 | 5.498 |
| I_DD max over codes (array, bias, balun) | mA | 5.547 | 5.576 | 5.498 |
| routed stdcell decoder supply (transistor level) | mA | - | - | - |
| tile supply: I_DD max + decoder (spec row) | mA | - | - | - |
| LO/LOB input load at full code (supply current of an LO buffer, not in I_DD) | mA | 0.7362 | 0.7703 | 0.7074 |
| efficiency P_out/P_DC | % | 9.551 | 9.223 | 9.301 |
| INL best fit | LSB | 0.29 | 0.2906 | 0.2958 |
| DNL | LSB | 0.06365 | 0.05751 | 0.07384 |
| AM-PM | deg | 2.182 | 1.3 | 4.346 |
| HD2 full code | dBc | -38.16 | -39.71 | -36.7 |
| HD2 worst code | dBc | -30.94 | -35.94 | -30.58 |
| S22 (mid, full code; LO hi/lo) | dB | -16.56 | -12.59 | -16.02 |
| balun imbalance (ports at design impedances) | dB | 0.02659 | 0.4903 | -0.4898 |
| balun phase error (ports) | deg | 2.577 | 3.235 | 1.605 |
| balun imbalance in situ (current drive; CM rejection) | dB | 1.712 | 1.795 | 2.749 |
| balun phase error in situ (current drive) | deg | 17.67 | 23.57 | 12.2 |
| v(OUTP)/v(OUTN) swing split (balun bench) |  | 0.9438 | 0.9284 | 0.9188 |
| min v(OUTP) full code | V | 0.7274 | 0.7187 | 0.7595 |
| min v(OUTN) full code | V | 0.7175 | 0.7087 | 0.7357 |
| LSB of the fundamental | mV | 1.988 | 1.958 | 1.953 |

Codes characterised per corner: tt-typ-typ: 11 of 128 ([0, 1, 2, 3, 4, 8, 16, 32, 64, 96, 127]), ff-bcs-bcs: 11 of 128 ([0, 1, 2, 3, 4, 8, 16, 32, 64, 96, 127]), ss-wcs-wcs: 11 of 128 ([0, 1, 2, 3, 4, 8, 16, 32, 64, 96, 127])
DNL on a code subset is the step error between neighbouring characterised codes (docs/characterisation.md); it is a DNL only where the codes are consecutive.

## Monte Carlo (3 runs, tt-typ-typ with mismatch libraries, fixed seeds 1000..1002, codes [0, 1, 2, 3, 4, 8, 16, 32, 64, 96, 127])

| run | seed | INL (LSB) | DNL/step (LSB) | AM-PM (deg) |
|---|---|---|---|---|
| 0 | 1000 | 0.319 | 0.051 | 3.19 |
| 1 | 1001 | 0.378 | 0.051 | 1.91 |
| 2 | 1002 | 0.404 | 0.086 | 2.51 |

inl: mean 0.367, sigma 0.044, worst 0.404, mean+3 sigma 0.498

dnl: mean 0.062, sigma 0.020, worst 0.086, mean+3 sigma 0.123

ampm: mean 2.539, sigma 0.642, worst 3.192, mean+3 sigma 4.463

## Verilog-A model check (OpenVAF, ngspice pre_osdi)

max |d amplitude| 0.0022 dB (limit 0.1), max |d phase| 0.002 deg (limit 1) over 11 codes

Simulation: 18 decks, 2524.6 s wall on 2 workers, 5041.9 s summed.

