# Datasheet n5m3: 5 bits (3 unary + 2 binary), iunit 135.5 uA, LO 2.5 GHz, load 50 ohm

Transistor-level array (dutile.array.netlist) + balun simulation view (build/balun_cache_2.5G_50ohm.json (post-layout values + extraction overlay)), ngspice; decoder replaced by ideal thermometer/binary enables, ideal LO/LOB square waves (their drivers are not in the supply current). Definitions: docs/characterisation.md.

## Against the specification (dutile spec-check)

| Figure | Unit | Brief limit | Project limit | ff-bcs-bcs | ss-wcs-wcs | tt-typ-typ | MC | Worst | Margin | Result |
|---|---|---|---|---|---|---|---|---|---|---|
| Output at full code | dBm | >= -3 | >= -3 | -2.1 | -2.12 | -1.96 | - | -2.12 | +0.881 | PASS |
| Supply current | mA | <= 6 | <= 6 | 5.59 | 5.52 | 5.56 | - | 5.59 | +0.411 | PASS |
| Amplitude INL at 6 bits | LSB | <= 0.5 | <= 0.5 | 0.0412 | 0.0567 | 0.0549 | n=3 worst 0.0672 3s 0.0865 | 0.0672 | +0.433 | PASS |
| Amplitude DNL at 6 bits | LSB | <= 0.5 | <= 0.5 | 0.0393 | 0.0369 | 0.0315 | n=3 worst 0.0527 3s 0.0759 | 0.0527 | +0.447 | PASS |
| AM-PM over codes | deg | <= 5 | <= 5 | 0.893 | 2.92 | 0.943 | n=3 worst 1.91 3s 2.58 | 2.92 | +2.08 | PASS |
| Balun amplitude imbalance | dB | <= 0.5 | <= 0.5 | 0.49 | 0.49 | 0.0266 | - | 0.49 | +0.00974 | PASS |
| Balun phase error | deg | <= 5 | <= 5 | 3.24 | 1.6 | 2.58 | - | 3.24 | +1.76 | PASS |
| S22 | dB | <= -10 | <= -10 | -12.4 | -16 | -16.3 | - | -12.4 | +2.38 | PASS |
| Second harmonic | dBc | <= -25 | <= -25 | -37.1 | -33 | -34.6 | - | -33 | +8.02 | PASS |

Not measured here: tile area (layout, issue 6).

## Per corner

| figure | unit | tt-typ-typ | ff-bcs-bcs | ss-wcs-wcs |
|---|---|---|---|---|
| Pout full code | dBm | -1.964 | -2.097 | -2.119 |
| I_DD full code | mA | 5.564 | 5.589 | 5.517 |
| I_DD max over codes (array, bias, balun) | mA | 5.564 | 5.589 | 5.517 |
| routed stdcell decoder supply (transistor level) | mA | - | - | - |
| tile supply: I_DD max + decoder (spec row) | mA | - | - | - |
| LO/LOB input load at full code (supply current of an LO buffer, not in I_DD) | mA | 0.5683 | 0.5938 | 0.5459 |
| efficiency P_out/P_DC | % | 9.529 | 9.202 | 9.273 |
| INL best fit | LSB | 0.05492 | 0.04115 | 0.05671 |
| DNL | LSB | 0.03146 | 0.03931 | 0.03687 |
| AM-PM | deg | 0.943 | 0.893 | 2.923 |
| HD2 full code | dBc | -38.87 | -40.33 | -37.67 |
| HD2 worst code | dBc | -34.62 | -37.08 | -33.02 |
| S22 (mid, full code; LO hi/lo) | dB | -16.33 | -12.38 | -15.98 |
| balun imbalance (ports at design impedances) | dB | 0.02659 | 0.4903 | -0.4898 |
| balun phase error (ports) | deg | 2.577 | 3.235 | 1.605 |
| balun imbalance in situ (current drive; CM rejection) | dB | 1.545 | 1.619 | 2.609 |
| balun phase error in situ (current drive) | deg | 17.79 | 23.34 | 12.56 |
| v(OUTP)/v(OUTN) swing split (balun bench) |  | 0.9427 | 0.9259 | 0.9181 |
| min v(OUTP) full code | V | 0.727 | 0.7187 | 0.7588 |
| min v(OUTN) full code | V | 0.7181 | 0.7057 | 0.7348 |
| LSB of the fundamental | mV | 8.139 | 8.014 | 7.995 |

Codes characterised per corner: tt-typ-typ: 9 of 32 ([0, 1, 2, 3, 4, 8, 16, 24, 31]), ff-bcs-bcs: 9 of 32 ([0, 1, 2, 3, 4, 8, 16, 24, 31]), ss-wcs-wcs: 9 of 32 ([0, 1, 2, 3, 4, 8, 16, 24, 31])
DNL on a code subset is the step error between neighbouring characterised codes (docs/characterisation.md); it is a DNL only where the codes are consecutive.

## Monte Carlo (3 runs, tt-typ-typ with mismatch libraries, fixed seeds 1000..1002, codes [0, 1, 2, 3, 4, 8, 16, 24, 31])

| run | seed | INL (LSB) | DNL/step (LSB) | AM-PM (deg) |
|---|---|---|---|---|
| 0 | 1000 | 0.067 | 0.053 | 1.91 |
| 1 | 1001 | 0.056 | 0.043 | 1.69 |
| 2 | 1002 | 0.048 | 0.030 | 1.29 |

inl: mean 0.057, sigma 0.010, worst 0.067, mean+3 sigma 0.086

dnl: mean 0.042, sigma 0.011, worst 0.053, mean+3 sigma 0.076

ampm: mean 1.631, sigma 0.316, worst 1.912, mean+3 sigma 2.579

## Verilog-A model check (OpenVAF, ngspice pre_osdi)

max |d amplitude| 0.0022 dB (limit 0.1), max |d phase| 0.002 deg (limit 1) over 9 codes

Simulation: 18 decks, 882.1 s wall on 2 workers, 1761.0 s summed.

