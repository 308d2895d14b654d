# Post-layout characterisation of the N = 6 array (issue 8, "After extraction")

Status: **the extracted array does not meet the spec** (tt, below). The flow works end to end;
the layout has been changed twice on what it found; the remaining failures have a diagnosed
cause and a fix that is not built yet. `tests/test_postlayout.py` keeps the spec assertions as
strict xfail, so they turn into failures the day the extracted array passes.

## Method (dutile/characterise/postlayout.py)
* The array GDS of `dutile.array.flow` (matrix, dummy ring, switch column, bias, merged decoder)
  is extracted by Magic with the kit magicrc: devices as drawn and every routing capacitance to
  substrate and net to net (`ext2spice cthresh 0`), no resistance.
* The decoder's transistors are removed; the nets its T/B outputs drive become the EN ports
  (the benches drive them as they drive the schematic's EN pins), every other decoder node is
  a static logic level tied to VSS with its capacitance kept.
* Every switch transistor is matched to the schematic by a graph match (type, W, L,
  connectivity) and renamed to the schematic name, so the static-latch bench view works as
  for the schematic; a planted mis-size in the extraction is refused (test).
* Capacitances are summed per node pair over the hierarchy; capacitor-only nodes are removed
  by the exact star-mesh transform; the view has the schematic array's name and port order and
  drops into the same benches (`runner.characterise(..., array_text=...)`).
* The balun is its own extracted view (Magic C + our spiral R/L model), as in the balun stage.

## Results, tt-typ-typ, codes 0 1 2 3 4 8 16 32 48 63

Three layouts of the same schematic. Run (a) is the previous session's; (b) and (c) this
session's (`build/pl1`, `build/pl3`, scratch).

| figure | limit | schematic | (a) first layout | (b) switch cell re-laid | (c) + binary cells at the column bottom, 2 um channel |
|---|---|---|---|---|---|
| Pout full code (dBm) | >= -3 | -1.97 | -12.98 | -3.07 | **-3.39** FAIL |
| supply, max over codes (mA) | <= 6 | 5.60 | 7.23 | 6.43 | **6.40** FAIL |
| INL best fit, subset (LSB) | <= 0.5 | 0.095 | 2.88 | - | **0.31** PASS |
| DNL / step error (LSB) | <= 0.5 | 0.086 | 0.42 | - | **0.20** PASS |
| AM-PM (deg) | <= 5 | 1.23 | 67.4 | ~40 (codes 1-3) | **49.0** FAIL |
| HD2 worst code (dBc) | <= -25 | -30.8 | -21.0 | -22.7 (code 1) | **-22.2** FAIL (code 1) |
| S22 worst (dB) | <= -10 | -16.6 | -4.9 | - | **-10.5** PASS |
| balun imbalance / phase (ports) | 0.5 dB / 5 deg | | | | 0.03 dB / 2.6 deg PASS |

(c) phase per code (deg): code 1 -78.0, 2 -59.7, 3 -62.9, 4 -32.2, 8 -31.7, 16 -30.9,
32 -29.9, 48 -29.1, 63 -29.5. Codes 4..63 stay within 3.1 deg; codes 1-3 (the binary cells
alone) lag by 28-48 deg.

### ff-bcs-bcs and ss-wcs-wcs, layout (c)

`python -m dutile.characterise.postlayout --corners ff-bcs-bcs,ss-wcs-wcs --codes
0,1,2,3,4,8,16,32,48,63 --jobs 5 --schematic-json build/n6m4/characterise_full/results.json`
(14:41-14:50 UTC; schematic column = the full characterisation of docs/characterisation.md).

| figure | limit | ff schematic | ff extracted | ss schematic | ss extracted |
|---|---|---|---|---|---|
| Pout full code (dBm) | >= -3 | -2.09 | -2.96 PASS | -2.14 | -4.14 FAIL |
| supply, max over codes (mA) | <= 6 | 5.63 | 6.49 FAIL | 5.55 | 6.22 FAIL |
| INL best fit (LSB) | <= 0.5 | 0.157 | 0.259 PASS | 0.181 | 0.734 FAIL |
| DNL / step (LSB) | <= 0.5 | 0.112 | 0.244 PASS | 0.107 | 0.465 PASS |
| AM-PM (deg) | <= 5 | 1.13 | 41.6 FAIL | 4.20 | 56.1 FAIL |
| HD2 worst code (dBc) | <= -25 | -35.3 | -23.5 FAIL | -30.4 | -22.8 FAIL |
| S22 worst (dB) | <= -10 | -12.7 | -14.4 PASS | -15.8 | -8.4 FAIL |

At ss the lag of the small cells also bends the INL (0.73 LSB) and the output capacitance
detunes the balun (S22 -8.4 dB, Pout -4.1 dBm).

## What was found and fixed
1. **Switch-cell wiring** (a -> b). The first switch layout put every device in one row and
   every net on one Metal2 track spanning its terminals over a ~68 um cell: 20-37 fF per latch
   / gate-driver net, which the minimum-size drivers cannot swing at 2.5 GHz (Pout -13 dBm,
   AM-PM 67 deg). Removing only the driver-net capacitances in the extracted view restored the
   schematic's figures (diagnosis decks). The cell was re-laid (docs/switch.md, Layout): worst
   internal net 5.9-6.9 fF, OUTP/OUTN 2.6/2.8 fF per cell.
2. **Tail coupling** (b -> c). With the binary cells at the top of the switch column, the
   weight-1 tail ran next to the weight-2 tail over the column height: 38.6 fF of S-to-S
   coupling. The binary cells now sit at the bottom of the column, next to the binary unit
   row, and the Metal4 tail channel pitch is 2.0 um (docs/array.md). The weight-1 tail is now
   33 fF in all: 13.5 fF to the weight-2 tail (the two Metal5 tracks of the binary unit row,
   0.9 um pitch), 6.1 fF to its own EN track inside the switch cell, 5.9 fF to VSS.

## What remains, and why
* **AM-PM of the binary cells.** A tail capacitance C_S delays the steered current by about
  C_S / gm of the switch pair; the wire's C_S is nearly the same for every cell while gm scales
  with the weight. The weight-1 cell (66.7 uA) with 33 fF lags by ~45 deg, the unary cells
  (266.8 uA, 43-53 fF) by a few degrees. Shortening wires cannot close this (10 fF would still
  be ~15 deg). Fixes, in order of preference, none built yet:
  - the cascode device moved from the unit cell into the switch cell, so the long wire hangs
    on the cascode's source and the switch's S node is only the local ~5 fF;
  - or the binary unit sources drawn beside their switch cells (short tail), at the cost of
    their matching surroundings.
* **Supply +0.8 mA.** The wiring capacitance of the latches and gate drivers (17 cells) and of
  the LO/LOB distribution inside the cells is charged at the LO rate: 0.8 mA at 1.2 V and
  2.5 GHz is ~270 fF of switched capacitance. The 6 mA budget had 0.2-0.4 mA left at
  schematic level. Needs smaller latch/driver wiring (a two-row switch cell, docs/switch.md)
  and a lower I_FS budget share for the drivers.
* **Pout -0.4 dB short.** Part of it is the switches' lag above. The rest is the array's output
  capacitance: 94 / 109 fF on OUTP / OUTN after extraction, against the 78 fF per side that
  the balun was centred on (the schematic yout bench). The balun stage should take the DAC
  admittance from the extracted array when it exists.
* **HD2 worst** is at code 1 (the lagging weight-1 cell), -22.2 dBc; the full-code HD2 is
  -32.8 dBc.
* Resistance is not extracted. The LO spine skew (R and C, dutile/array/skew.py) is measured
  apart: docs/array.md.

## Reproduce
```
PYTHONPATH=. .venv/bin/python -m dutile build --bits 6 --stage decoder,array,spiral,balun
PYTHONPATH=. .venv/bin/python -m dutile.characterise.postlayout --bits 6 --corners tt \
    --codes 0,1,2,3,4,8,16,32,48,63 --jobs 4
```
writes build/n6m4/postlayout/postlayout.md (schematic beside extracted, spec-check).
`pytest -q tests/test_postlayout.py` is the short form: extraction, drop-in view, operating
point against the schematic, tt on codes 1, 32, 63; the spec rows are strict xfail.
