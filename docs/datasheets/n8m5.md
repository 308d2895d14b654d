# Datasheet n8m5: 8 bits (5 unary + 3 binary), iunit 16.5 uA, LO 2.5 GHz, load 50 ohm

Transistor-level array (dutile.array.netlist) + balun simulation view (build/balun_cache_2.5G_50ohm.json (post-layout values + extraction overlay)), ngspice; decoder replaced by ideal thermometer/binary enables, ideal LO/LOB square waves (their drivers are not in the supply current). Definitions: docs/characterisation.md.

## Against the specification (dutile spec-check)

| Figure | Unit | Brief limit | Project limit | ff-bcs-bcs | ss-wcs-wcs | tt-typ-typ | MC | Worst | Margin | Result |
|---|---|---|---|---|---|---|---|---|---|---|
| Output at full code | dBm | >= -3 | >= -3 | -1.97 | -1.93 | -1.81 | - | -1.97 | +1.03 | PASS |
| Supply current | mA | <= 6 | <= 6 | 5.7 | 5.59 | 5.66 | - | 5.7 | +0.302 | PASS |
| Amplitude INL at 6 bits | LSB | <= 0.5 | <= 0.5 | 0.95 | 0.907 | 0.904 | n=3 worst 0.969 3s 1.12 | 0.969 | -0.469 | FAIL |
| Amplitude DNL at 6 bits | LSB | <= 0.5 | <= 0.5 | 0.158 | 0.0515 | 0.0622 | n=3 worst 0.0873 3s 0.123 | 0.158 | +0.342 | PASS |
| AM-PM over codes | deg | <= 5 | <= 5 | 5.38 | 3.5 | 2.38 | n=3 worst 3.41 3s 4.54 | 5.38 | -0.379 | FAIL |
| Balun amplitude imbalance | dB | <= 0.5 | <= 0.5 | 0.49 | 0.49 | 0.0266 | - | 0.49 | +0.00974 | PASS |
| Balun phase error | deg | <= 5 | <= 5 | 3.24 | 1.6 | 2.58 | - | 3.24 | +1.76 | PASS |
| S22 | dB | <= -10 | <= -10 | -12.8 | -16.3 | -17 | - | -12.8 | +2.83 | PASS |
| Second harmonic | dBc | <= -25 | <= -25 | -33.4 | -29.4 | -30.3 | - | -29.4 | +4.41 | PASS |

Not measured here: tile area (layout, issue 6).

## Per corner

| figure | unit | tt-typ-typ | ff-bcs-bcs | ss-wcs-wcs |
|---|---|---|---|---|
| Pout full code | dBm | -1.814 | -1.97 | -1.934 |
| I_DD full code | mA | 5.659 | 5.698 | 5.591 |
| I_DD max over codes (array, bias, balun) | mA | 5.659 | 5.698 | 5.591 |
| routed stdcell decoder supply (transistor level) | mA | - | - | - |
| tile supply: I_DD max + decoder (spec row) | mA | - | - | - |
| LO/LOB input load at full code (supply current of an LO buffer, not in I_DD) | mA | 1.027 | 1.074 | 0.9845 |
| efficiency P_out/P_DC | % | 9.699 | 9.292 | 9.547 |
| INL best fit | LSB | 0.9043 | 0.9498 | 0.9066 |
| DNL | LSB | 0.06218 | 0.1577 | 0.05147 |
| AM-PM | deg | 2.38 | 5.379 | 3.498 |
| HD2 full code | dBc | -35.82 | -37.71 | -33.95 |
| HD2 worst code | dBc | -30.34 | -33.36 | -29.41 |
| S22 (mid, full code; LO hi/lo) | dB | -16.99 | -12.83 | -16.29 |
| balun imbalance (ports at design impedances) | dB | 0.02659 | 0.4903 | -0.4898 |
| balun phase error (ports) | deg | 2.577 | 3.235 | 1.605 |
| balun imbalance in situ (current drive; CM rejection) | dB | 2.134 | 2.161 | 3.146 |
| balun phase error in situ (current drive) | deg | 16.86 | 23.46 | 10.75 |
| v(OUTP)/v(OUTN) swing split (balun bench) |  | 0.9449 | 0.9309 | 0.9199 |
| min v(OUTP) full code | V | 0.719 | 0.7117 | 0.7483 |
| min v(OUTN) full code | V | 0.7089 | 0.7009 | 0.7239 |
| LSB of the fundamental | mV | 1.009 | 0.991 | 0.9951 |

Codes characterised per corner: tt-typ-typ: 12 of 256 ([0, 1, 2, 3, 4, 8, 16, 32, 64, 128, 192, 255]), ff-bcs-bcs: 12 of 256 ([0, 1, 2, 3, 4, 8, 16, 32, 64, 128, 192, 255]), ss-wcs-wcs: 12 of 256 ([0, 1, 2, 3, 4, 8, 16, 32, 64, 128, 192, 255])
DNL on a code subset is the step error between neighbouring characterised codes (docs/characterisation.md); it is a DNL only where the codes are consecutive.

## Monte Carlo (3 runs, tt-typ-typ with mismatch libraries, fixed seeds 1000..1002, codes [0, 1, 2, 3, 4, 8, 16, 32, 64, 128, 192, 255])

| run | seed | INL (LSB) | DNL/step (LSB) | AM-PM (deg) |
|---|---|---|---|---|
| 0 | 1000 | 0.969 | 0.059 | 2.34 |
| 1 | 1001 | 0.849 | 0.051 | 2.37 |
| 2 | 1002 | 0.955 | 0.087 | 3.41 |

inl: mean 0.924, sigma 0.066, worst 0.969, mean+3 sigma 1.122

dnl: mean 0.066, sigma 0.019, worst 0.087, mean+3 sigma 0.123

ampm: mean 2.708, sigma 0.610, worst 3.412, mean+3 sigma 4.537

## Verilog-A model check (OpenVAF, ngspice pre_osdi)

max |d amplitude| 0.0021 dB (limit 0.1), max |d phase| 0.003 deg (limit 1) over 12 codes

Simulation: 18 decks, 4472.3 s wall on 2 workers, 8911.0 s summed.

