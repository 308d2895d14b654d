# The unmet list: every figure of the specification not yet met and everything the project
# owes not yet built.  One row each; the limit is read from spec/spec.yaml by `figure` (never restated here).
# `dutile unmet` prints it, `make test` prints it after the CI summary, `make release` refuses
# while a row is held that is not out of reach (out_of_reach: true needs three attempts and an
# analysis paragraph).  A test of a listed figure is an expected failure only through this list
# (tests/unmet.py); the day it passes, CI fails until its row is removed.
# Corners: tt/ff/ss = tt-typ-typ / ff-bcs-bcs / ss-wcs-wcs (dutile/kit.py SHORTHAND); balun
# corners are CAP-RES pairs of cornerCAP.lib / cornerRES.lib.
version: 1
rows:
  # ---- the n6m4 tile after Magic extraction (build stage postlayout; docs/postlayout.md) -----
  - id: tile.postlayout.ampm.ff
    block: n6m4 tile, extracted (array + decoder + balun)
    figure: ampm
    corner: ff
    issue: 14
    best: {value: 5.4, commit: 9bd556a, date: 2026-12-18}
    attempts:
      - {date: 2026-12-16, commit: 51a3fb0, tried: "binary switch cells take the unary cell's device row; supply-bus LO shield", result: "42 -> 8.40 deg"}
      - {date: 2026-12-17, commit: 8c02938, tried: "make with the decoder flow on kit files (tracks, RC, LEF) and the balun loop re-run on the new extraction", result: "8.49 deg (not better; best stays)"}
      - {date: 2026-12-17, commit: 503aed2, tried: "settled benches (each code until two consecutive 4-period windows agree), array of 45a29ea, build balun: postlayout --corners default --codes short", result: "9.69 deg (the 8-period figure was not settled)"}
      - {date: 2026-12-17, commit: c7e360b, tried: "dummy gate loads stacked under their switch (binary-cell GP/GN wiring equal to the unary cell's), settled benches, build balun", result: "6.49 deg"}
      - {date: 2026-12-18, commit: 9bd556a, tried: "make on a clean clone: the balun loop's design with the 1 aF-grid view (Cb 7.40 pF, Co 52 fF, RtP 3059, RtN 987 ohm), postlayout stage", result: "5.40 deg (make test, codes 1 2 4 32 63: 5.40)"}
      - {date: 2026-12-18, commit: 7e766aa, tried: "make on a clean clone of 7e766aa and make test on a clean clone: the balun both loops design on the DAC admittance read as the key holds it (issue 36: Cb 4.59 pF, Co 126 fF, Cn 109 fF, RtP 2392, RtN 1222 ohm); supply rows with IREF (issue 37)", result: "7.01 deg (make), 7.00 (make test) (not better; best stays)"}
    out_of_reach: false
  - id: tile.postlayout.weight_phase.tt
    block: n6m4 array extracted, with the balun centred against it (each binary cell alone against one unary cell alone)
    figure: weight_phase
    corner: tt
    issue: 14
    best: {value: 1.42, commit: 9bd556a, date: 2026-12-18}
    attempts:
      - {date: 2026-12-17, commit: 0bf86dd, tried: "settled benches on the array of 45a29ea (dummy gate loads in their own row slots)", result: "w1 -4.88, w2 -4.01 deg"}
      - {date: 2026-12-17, commit: c7e360b, tried: "dummy gate loads stacked under their switch: GP/GN wiring equal to the unary cell's (extracted 2.71/2.39 against 2.73/2.40 fF)", result: "w1 -1.91, w2 -0.84 deg"}
      - {date: 2026-12-17, commit: 0bf86dd, tried: "diagnosis, not adopted: dummy width re-trimmed on the extracted view (0.225 of the missing width)", result: "w1 +0.5 / -0.9 / +0.6 deg at tt / ff / ss after extraction, but the schematic binary cells then lead 7.1 / 5.2 / 8.8 deg"}
      - {date: 2026-12-17, commit: c7e360b, tried: "postlayout stage, 10 codes, build balun", result: "w1 -1.79, w2 -0.79 deg (make test, codes 1 2 4 32 63: -1.91 / -0.84)"}
      - {date: 2026-12-18, commit: 9bd556a, tried: "make on a clean clone: the balun loop's design with the 1 aF-grid view (Cb 7.40 pF, Co 52 fF, RtP 3059, RtN 987 ohm), postlayout stage", result: "w1 -1.42, w2 -0.66 deg (make test: 1.43)"}
      - {date: 2026-12-18, commit: 7e766aa, tried: "make on a clean clone of 7e766aa and make test on a clean clone: the balun both loops design on the DAC admittance read as the key holds it (issue 36: Cb 4.59 pF, Co 126 fF, Cn 109 fF, RtP 2392, RtN 1222 ohm); supply rows with IREF (issue 37)", result: "w1 -2.15, w2 -0.91 deg (make)"}
    out_of_reach: false
  - id: tile.postlayout.weight_phase.ff
    block: n6m4 array extracted, with the balun centred against it (each binary cell alone against one unary cell alone)
    figure: weight_phase
    corner: ff
    issue: 14
    best: {value: 3.18, commit: 9bd556a, date: 2026-12-18}
    attempts:
      - {date: 2026-12-17, commit: c7e360b, tried: "dummy gate loads stacked under their switch (GP/GN wiring equal to the unary cell's)", result: "w1 -3.86, w2 -1.56 deg (the ff-ss spread of the weight-1 cell is 4.2 deg: no single dummy width centres both)"}
      - {date: 2026-12-17, commit: c7e360b, tried: "postlayout stage, 10 codes, build balun", result: "w1 -3.71, w2 -1.51 deg"}
      - {date: 2026-12-18, commit: 9bd556a, tried: "make on a clean clone: the balun loop's design with the 1 aF-grid view (Cb 7.40 pF, Co 52 fF, RtP 3059, RtN 987 ohm), postlayout stage", result: "w1 -3.18, w2 -1.30 deg (make test: 3.19)"}
      - {date: 2026-12-18, commit: 7e766aa, tried: "make on a clean clone of 7e766aa and make test on a clean clone: the balun both loops design on the DAC admittance read as the key holds it (issue 36: Cb 4.59 pF, Co 126 fF, Cn 109 fF, RtP 2392, RtN 1222 ohm); supply rows with IREF (issue 37)", result: "w1 -4.04, w2 -1.62 deg (make)"}
    out_of_reach: false
  - id: tile.postlayout.unary_drift.tt
    block: n6m4 array extracted, with the balun centred against it (phase max - min over the codes from one unary cell up)
    figure: unary_drift
    corner: tt
    issue: 14
    best: {value: 3.19, commit: 9bd556a, date: 2026-12-18}
    attempts:
      - {date: 2026-12-17, commit: 0bf86dd, tried: "settled benches, codes 4 / 63 of the array of 45a29ea", result: "3.75 deg; switch drains held at VDD: 0.76 deg; output-compensation devices MCP/MCN removed from the extracted view: 0.54 deg (schematic without them: -4.76 deg)"}
      - {date: 2026-12-17, commit: c7e360b, tried: "dummy gate loads stacked under their switch", result: "3.67 deg (codes 4, 32, 63)"}
      - {date: 2026-12-17, commit: c7e360b, tried: "postlayout stage, codes 4 8 16 32 48 63, build balun", result: "3.79 deg (45a29ea array: 3.85); switch drains held at VDD: 0.94 deg"}
      - {date: 2026-12-18, commit: 9bd556a, tried: "make on a clean clone: the balun loop's design with the 1 aF-grid view (Cb 7.40 pF, Co 52 fF, RtP 3059, RtN 987 ohm), postlayout stage", result: "3.19 deg (make test: 3.16)"}
      - {date: 2026-12-18, commit: 7e766aa, tried: "make on a clean clone of 7e766aa and make test on a clean clone: the balun both loops design on the DAC admittance read as the key holds it (issue 36: Cb 4.59 pF, Co 126 fF, Cn 109 fF, RtP 2392, RtN 1222 ohm); supply rows with IREF (issue 37)", result: "3.94 deg (make)"}
    out_of_reach: false
  - id: tile.postlayout.unary_drift.ff
    block: n6m4 array extracted, with the balun centred against it (phase max - min over the codes from one unary cell up)
    figure: unary_drift
    corner: ff
    issue: 14
    best: {value: 2.21, commit: 9bd556a, date: 2026-12-18}
    attempts:
      - {date: 2026-12-17, commit: c7e360b, tried: "dummy gate loads stacked under their switch", result: "2.70 deg (codes 4, 32, 63); without MCP/MCN (extracted view edit, 45a29ea array): 0.93 deg"}
      - {date: 2026-12-17, commit: c7e360b, tried: "postlayout stage, codes 4 8 16 32 48 63, build balun", result: "2.78 deg (45a29ea array: 2.88); switch drains held at VDD: 1.2 deg"}
      - {date: 2026-12-18, commit: 9bd556a, tried: "make on a clean clone: the balun loop's design with the 1 aF-grid view (Cb 7.40 pF, Co 52 fF, RtP 3059, RtN 987 ohm), postlayout stage", result: "2.21 deg (make test: 2.21)"}
      - {date: 2026-12-18, commit: 7e766aa, tried: "make on a clean clone of 7e766aa and make test on a clean clone: the balun both loops design on the DAC admittance read as the key holds it (issue 36: Cb 4.59 pF, Co 126 fF, Cn 109 fF, RtP 2392, RtN 1222 ohm); supply rows with IREF (issue 37)", result: "2.97 deg (make)"}
    out_of_reach: false
  - id: tile.postlayout.unary_drift.ss
    block: n6m4 array extracted, with the balun centred against it (phase max - min over the codes from one unary cell up)
    figure: unary_drift
    corner: ss
    issue: 14
    best: {value: 4.38, commit: 9bd556a, date: 2026-12-18}
    attempts:
      - {date: 2026-12-17, commit: c7e360b, tried: "dummy gate loads stacked under their switch", result: "5.00 deg (codes 4, 32, 63); without MCP/MCN (extracted view edit, 45a29ea array): 2.44 deg"}
      - {date: 2026-12-17, commit: c7e360b, tried: "postlayout stage, codes 4 8 16 32 48 63, build balun", result: "5.17 deg (45a29ea array: 5.21); switch drains held at VDD: 0.29 deg"}
      - {date: 2026-12-18, commit: 9bd556a, tried: "make on a clean clone: the balun loop's design with the 1 aF-grid view (Cb 7.40 pF, Co 52 fF, RtP 3059, RtN 987 ohm), postlayout stage", result: "4.38 deg (make test: 4.37)"}
      - {date: 2026-12-18, commit: 7e766aa, tried: "make on a clean clone of 7e766aa and make test on a clean clone: the balun both loops design on the DAC admittance read as the key holds it (issue 36: Cb 4.59 pF, Co 126 fF, Cn 109 fF, RtP 2392, RtN 1222 ohm); supply rows with IREF (issue 37)", result: "5.18 deg (make) (not better; best stays)"}
    out_of_reach: false
  - id: tile.postlayout.pout_fs.ss
    block: n6m4 tile, extracted (array + decoder + balun)
    figure: pout_fs
    corner: ss
    issue: 15
    best: {value: -4.66, commit: c7e360b, date: 2026-12-17}
    attempts:
      - {date: 2026-12-16, commit: 1ff749d, tried: "switch cell back to NAND + driver, half-size NAND", result: "-4.14 -> -4.75 dBm (supply traded)"}
      - {date: 2026-12-16, commit: fd438d2, tried: "diagnosis edit of the extracted view: NAND at 2x width (not committed as design)", result: "-3.33 dBm, but tile supply 6.22 / 6.33 mA at tt / ff"}
      - {date: 2026-12-17, commit: 8c02938, tried: "make with the decoder flow on kit files (tracks, RC, LEF) and the balun loop re-run on the new extraction", result: "-4.87 dBm (not better; best stays)"}
      - {date: 2026-12-17, commit: 503aed2, tried: "settled benches (each code until two consecutive 4-period windows agree), array of 45a29ea, build balun: postlayout --corners default --codes short", result: "-4.81 dBm"}
      - {date: 2026-12-17, commit: c7e360b, tried: "dummy gate loads stacked under their switch (binary-cell GP/GN wiring equal to the unary cell's), settled benches, build balun", result: "-4.66 dBm"}
      - {date: 2026-12-18, commit: 7e766aa, tried: "make on a clean clone of 7e766aa and make test on a clean clone: the balun both loops design on the DAC admittance read as the key holds it (issue 36: Cb 4.59 pF, Co 126 fF, Cn 109 fF, RtP 2392, RtN 1222 ohm); supply rows with IREF (issue 37)", result: "-4.854 dBm (make), -4.850 (make test) (not better; best stays)"}
    out_of_reach: false
  - id: tile.postlayout.idd.tt
    block: n6m4 tile, extracted (array + decoder + balun)
    figure: idd
    corner: tt
    issue: 15
    note: "the 8-period benches gave 5.997 mA (a pass by 0.003): settled, the full-code current is higher while the bias lines settle"
    best: {value: 6.026, commit: c7e360b, date: 2026-12-17}
    attempts:
      - {date: 2026-12-17, commit: 503aed2, tried: "settled benches (each code until two consecutive 4-period windows agree), array of 45a29ea, build balun: postlayout --corners default --codes short", result: "6.031 mA"}
      - {date: 2026-12-17, commit: c7e360b, tried: "dummy gate loads stacked under their switch (binary-cell GP/GN wiring equal to the unary cell's), settled benches, build balun", result: "6.026 mA (make test short bench, codes 1 2 4 32 63, tests/cases balun: 6.019 mA)"}
      - {date: 2026-12-18, commit: 7e766aa, tried: "make on a clean clone of 7e766aa and make test on a clean clone: the balun both loops design on the DAC admittance read as the key holds it (issue 36: Cb 4.59 pF, Co 126 fF, Cn 109 fF, RtP 2392, RtN 1222 ohm); supply rows with IREF (issue 37)", result: "6.099 mA (make; with IREF, 66.7 uA, which earlier attempts left out)"}
    out_of_reach: false
  - id: tile.postlayout.idd.ff
    block: n6m4 tile, extracted (array + decoder + balun)
    figure: idd
    corner: ff
    issue: 15
    best: {value: 6.156, commit: c87302b, date: 2026-12-17}
    attempts:
      - {date: 2026-12-16, commit: d056b36, tried: "I_FS 4.4 -> 4.2 mA", result: "schematic tile supply 6.2 -> 5.9 mA; extracted ff 6.49 mA"}
      - {date: 2026-12-16, commit: 1ff749d, tried: "half-size NAND, driver NMOS 0.11 um", result: "ff 6.49 -> 6.156 mA"}
      - {date: 2026-12-17, commit: 8c02938, tried: "make with the decoder flow on kit files (tracks, RC, LEF) and the balun loop re-run on the new extraction", result: "6.156 mA (not better; best stays)"}
      - {date: 2026-12-17, commit: 503aed2, tried: "settled benches (each code until two consecutive 4-period windows agree), array of 45a29ea, build balun: postlayout --corners default --codes short", result: "6.202 mA (settled: the bias lines raise the full-code current while they settle; not better, best stays)"}
      - {date: 2026-12-17, commit: c7e360b, tried: "dummy gate loads stacked under their switch (binary-cell GP/GN wiring equal to the unary cell's), settled benches, build balun", result: "6.192 mA (not better; best stays)"}
      - {date: 2026-12-17, commit: 282c916, tried: "two-row switch cell (N row, channel, P row) for less gate-chain wiring (issue 15; docs/switch.md)", result: "lone-cell Magic chain-net sum 47.0 fF against 43.3 fF for the one-row cell (worse), so no array was built with it and the row was not re-measured; best stays"}
      - {date: 2026-12-18, commit: 7e766aa, tried: "make on a clean clone of 7e766aa and make test on a clean clone: the balun both loops design on the DAC admittance read as the key holds it (issue 36: Cb 4.59 pF, Co 126 fF, Cn 109 fF, RtP 2392, RtN 1222 ohm); supply rows with IREF (issue 37)", result: "6.270 mA (make; with IREF, which earlier attempts left out)"}
    out_of_reach: false
  - id: tile.postlayout.s22.ss
    block: n6m4 tile, extracted (array + decoder + balun)
    figure: s22
    corner: ss
    issue: 17
    best: {value: -9.17, commit: c87302b, date: 2026-12-17}
    attempts:
      - {date: 2026-12-16, commit: 9bbb976, tried: "balun designed against the array's full output admittance (OUTP-OUTN transfer admittance included)", result: "-8.4 -> -9.2 dB"}
      - {date: 2026-12-17, commit: 8c02938, tried: "make with the decoder flow on kit files (tracks, RC, LEF) and the balun loop re-run on the new extraction", result: "-8.61 dB (not better; best stays)"}
      - {date: 2026-12-17, commit: 503aed2, tried: "settled benches (each code until two consecutive 4-period windows agree), array of 45a29ea, build balun: postlayout --corners default --codes short", result: "-8.61 dB (not better; best stays)"}
      - {date: 2026-12-17, commit: c7e360b, tried: "dummy gate loads stacked under their switch (binary-cell GP/GN wiring equal to the unary cell's), settled benches, build balun", result: "-8.96 dB (not better; best stays)"}
      - {date: 2026-12-18, commit: 7e766aa, tried: "make on a clean clone of 7e766aa and make test on a clean clone: the balun both loops design on the DAC admittance read as the key holds it (issue 36: Cb 4.59 pF, Co 126 fF, Cn 109 fF, RtP 2392, RtN 1222 ohm); supply rows with IREF (issue 37)", result: "-8.70 dB (make) (not better; best stays)"}
    out_of_reach: false
  - id: tile.postlayout.inl.ss
    block: n6m4 tile, extracted (array + decoder + balun)
    figure: inl
    corner: ss
    issue: 32
    note: "at ss the settled amplitudes still carry the bias lines' drift (docs/postlayout.md, Issue 32): the code-63 stop moved from 16 to 36 periods between two runs of one tree and the INL with it by 0.08 LSB; the balun the loop lands on moves it further"
    best: {value: 0.556, commit: 9bd556a, date: 2026-12-18, note: "with the balun of this tree's loop; 0.466 on 10c1f5e with the balun of 9a46789's loop"}
    attempts:
      - {date: 2026-12-18, commit: 9a46789, tried: "make, postlayout stage at a 4 ps step, codes 0 1 2 3 4 8 16 32 48 63", result: "0.473 LSB (inside the limit)"}
      - {date: 2026-12-18, commit: 1afe5db, tried: "make, postlayout stage at an 8 ps step, same codes", result: "0.518 LSB"}
      - {date: 2026-12-18, commit: 10c1f5e, tried: "make on a clean clone: extracted view with its fingers merged, the balun of 9a46789's loop (Cb 7.34 pF, RtP 2877, RtN 937 ohm)", result: "0.466 LSB (make test on codes 1 2 4 32 63: 0.475 and, on 75f4b39 with a view differing in one capacitance by 0.01 aF, 0.557)"}
      - {date: 2026-12-18, commit: 9bd556a, tried: "make on a clean clone: the extracted view's capacitances on a 1 aF grid (one view run to run); its DAC admittance moved in the fifth digit and the balun loop landed on another design (Cb 7.40 pF, Co 52 fF, RtP 3059, RtN 987 ohm)", result: "0.556 LSB (make test on codes 1 2 4 32 63: 0.701)"}
      - {date: 2026-12-18, commit: 7e766aa, tried: "make on a clean clone of 7e766aa and make test on a clean clone: the balun both loops design on the DAC admittance read as the key holds it (issue 36: Cb 4.59 pF, Co 126 fF, Cn 109 fF, RtP 2392, RtN 1222 ohm); supply rows with IREF (issue 37)", result: "0.460 LSB (make, codes 0..63 short list: met there), 0.530 LSB (make test, codes 1 2 4 32 63: missed)"}
    out_of_reach: false
  - id: tile.postlayout.imbalance.ss
    block: n6m4 tile, extracted (balun ports at their design impedances)
    figure: imbalance
    corner: ss
    issue: 17
    best: {value: 0.79, commit: c87302b, date: 2026-12-17}
    attempts:
      - {date: 2026-12-16, commit: 9bbb976, tried: "balun designed against the array's full output admittance", result: "0.79 dB at ss"}
      - {date: 2026-12-17, commit: 8c02938, tried: "make with the decoder flow on kit files (tracks, RC, LEF) and the balun loop re-run on the new extraction", result: "0.866 dB (not better; best stays)"}
      - {date: 2026-12-18, commit: 7e766aa, tried: "make on a clean clone of 7e766aa and make test on a clean clone: the balun both loops design on the DAC admittance read as the key holds it (issue 36: Cb 4.59 pF, Co 126 fF, Cn 109 fF, RtP 2392, RtN 1222 ohm); supply rows with IREF (issue 37)", result: "0.841 dB (make and make test) (not better; best stays)"}
    out_of_reach: false
  # ---- the balun against the extracted array, 9 CAP/RES corners (build stage balun) ----------
  - id: balun.extracted.imbalance
    block: balun of n6m4, extracted, against the extracted array's admittance
    figure: imbalance
    corner: worst of 9 CAP-RES (wcs-wcs)
    issue: 17
    best: {value: 0.79, commit: c87302b, date: 2026-12-17}
    attempts:
      - {date: 2026-12-16, commit: a64d292, tried: "cmim unit floor 6 -> 5.0 um so the loop can shrink Co", result: "loop ends at the smallest cmim unit"}
      - {date: 2026-12-16, commit: 9bbb976, tried: "OUTP-OUTN transfer admittance in the source model", result: "0.79 dB (wcs-wcs)"}
      - {date: 2026-12-17, commit: 8c02938, tried: "balun loop re-run against the array of 8c02938 (admittance equal within 0.1 uS): another optimum", result: "worst of 9: imbalance 0.87 dB, phase error 3.73 deg (a pass), S22 -8.57 dB, Pout -3.58 dBm"}
      - {date: 2026-12-18, commit: 9bd556a, tried: "make on a clean clone: the balun stage's loop on the 1 aF-grid view (Cb 7.40 pF, Co 52 fF, RtP 3059, RtN 987 ohm), build/n6m4/balun/balun.md post-layout loop", result: "0.84 dB at wcs-wcs (not better; best stays)"}
      - {date: 2026-12-18, commit: 7e766aa, tried: "make on a clean clone of 7e766aa and make test on a clean clone: the balun both loops design on the DAC admittance read as the key holds it (issue 36: Cb 4.59 pF, Co 126 fF, Cn 109 fF, RtP 2392, RtN 1222 ohm); supply rows with IREF (issue 37)", result: "0.841 dB at wcs-wcs (balun stage, build/n6m4/balun/balun_results.json) (not better; best stays)"}
    out_of_reach: false
  - id: balun.extracted.s22
    block: balun of n6m4, extracted, against the extracted array's admittance
    figure: s22
    corner: worst of 9 CAP-RES (wcs-wcs)
    issue: 17
    best: {value: -9.17, commit: c87302b, date: 2026-12-17}
    attempts:
      - {date: 2026-12-16, commit: 9bbb976, tried: "OUTP-OUTN transfer admittance in the source model", result: "-9.17 dB (wcs-wcs)"}
      - {date: 2026-12-17, commit: 8c02938, tried: "balun loop re-run against the array of 8c02938 (admittance equal within 0.1 uS): another optimum", result: "worst of 9: imbalance 0.87 dB, phase error 3.73 deg (a pass), S22 -8.57 dB, Pout -3.58 dBm"}
      - {date: 2026-12-18, commit: 9bd556a, tried: "make on a clean clone: the balun stage's loop on the 1 aF-grid view (Cb 7.40 pF, Co 52 fF, RtP 3059, RtN 987 ohm), build/n6m4/balun/balun.md post-layout loop", result: "-8.84 dB at wcs-wcs (not better; best stays)"}
      - {date: 2026-12-18, commit: 7e766aa, tried: "make on a clean clone of 7e766aa and make test on a clean clone: the balun both loops design on the DAC admittance read as the key holds it (issue 36: Cb 4.59 pF, Co 126 fF, Cn 109 fF, RtP 2392, RtN 1222 ohm); supply rows with IREF (issue 37)", result: "-8.65 dB at wcs-wcs (balun stage) (not better; best stays)"}
    out_of_reach: false
  - id: balun.extracted.phase_err
    block: balun of n6m4, extracted, against the extracted array's admittance
    figure: phase_err
    corner: worst of 9 CAP-RES (bcs-wcs)
    issue: 36
    note: "the balun stage's own figures (build/n6m4/balun/balun_results.json); met with the balun of the unrounded admittance (8c02938: 3.73 deg worst of 9)"
    best: {value: 5.66, commit: 7e766aa, date: 2026-12-18}
    attempts:
      - {date: 2026-12-18, commit: 7e766aa, tried: "make on a clean clone of 7e766aa and make test on a clean clone: the balun both loops design on the DAC admittance read as the key holds it (issue 36: Cb 4.59 pF, Co 126 fF, Cn 109 fF, RtP 2392, RtN 1222 ohm); supply rows with IREF (issue 37)", result: "5.66 deg at bcs-wcs (bcs-bcs 5.64)"}
    out_of_reach: false
  - id: balun.extracted.pout_fs
    block: balun of n6m4, extracted, against the extracted array's admittance
    figure: pout_fs
    corner: worst of 9 CAP-RES (wcs-bcs)
    issue: 17
    best: {value: -3.42, commit: c87302b, date: 2026-12-17}
    attempts:
      - {date: 2026-12-16, commit: 0085d50, tried: "balun loop treats an undrawable cmim as infeasible (the loop had aborted)", result: "loop completes against the extracted admittance"}
      - {date: 2026-12-16, commit: 9bbb976, tried: "OUTP-OUTN transfer admittance in the source model", result: "-3.42 dBm (wcs-bcs)"}
      - {date: 2026-12-17, commit: 8c02938, tried: "balun loop re-run against the array of 8c02938 (admittance equal within 0.1 uS): another optimum", result: "worst of 9: imbalance 0.87 dB, phase error 3.73 deg (a pass), S22 -8.57 dB, Pout -3.58 dBm"}
      - {date: 2026-12-18, commit: 9bd556a, tried: "make on a clean clone: the balun stage's loop on the 1 aF-grid view (Cb 7.40 pF, Co 52 fF, RtP 3059, RtN 987 ohm), build/n6m4/balun/balun.md post-layout loop", result: "-3.47 dBm at wcs-bcs (not better; best stays)"}
      - {date: 2026-12-18, commit: 7e766aa, tried: "make on a clean clone of 7e766aa and make test on a clean clone: the balun both loops design on the DAC admittance read as the key holds it (issue 36: Cb 4.59 pF, Co 126 fF, Cn 109 fF, RtP 2392, RtN 1222 ohm); supply rows with IREF (issue 37)", result: "-3.55 dBm at wcs-bcs (balun stage) (not better; best stays)"}
    out_of_reach: false
  # ---- the datasheets at schematic level (docs/datasheets/; make's characterise stage) -------
  - id: n6m4.schematic.imbalance.ss
    block: n6m4 array, schematic, with the balun centred against the extracted array (make characterise stage)
    figure: imbalance
    corner: ss
    issue: 17
    note: "ports at their design impedances (spec row condition); tt 0.206, ff 0.374 dB; the extracted tile's row is tile.postlayout.imbalance.ss"
    best: {value: 0.826, commit: eb45320, date: 2026-12-17}
    attempts:
      - {date: 2026-12-17, commit: eb45320, tried: "make (dutile build --stage tile,array_netlist,characterise,postlayout after a make of 0fc3631; characterise stage, the balun stage's view of this build; build/n6m4/characterise/datasheet.md and python -m dutile.verdict)", result: "0.826 dB at ss-wcs-wcs"}
      - {date: 2026-12-18, commit: 7e766aa, tried: "make on a clean clone of 7e766aa and make test on a clean clone: the balun both loops design on the DAC admittance read as the key holds it (issue 36: Cb 4.59 pF, Co 126 fF, Cn 109 fF, RtP 2392, RtN 1222 ohm); supply rows with IREF (issue 37)", result: "0.841 dB (make) (not better; best stays)"}
    out_of_reach: false
  - id: n6m4.unitcell.compliance.tt
    block: n6m4 unit current source (66.7 uA) under the unary cell's switch
    figure: compliance_headroom
    corner: tt
    issue: 35
    note: "compliance 0.328 V at tt; switch tail at ss 0.279 V (hand analysis of the switch the build draws; tt 0.332, ff 0.387 V), limit 0.279 - 0.030 = 0.249 V; issue 35 reports an operating point of the generated array at ss with the unary tail at 0.282 V, where the unit current is 1.65 % below its saturated line (not run by the tests)"
    best: {value: -0.079, commit: 62c65d4, date: 2026-12-18}
    attempts:
      - {date: 2026-12-18, commit: 62c65d4, tried: "measured: make on a clean clone (build/n6m4/unitcell/datasheet.md, the limit from the build's hand.json); tests/test_unitcell.py test_compliance_below_switch_tail, the same unit bench", result: "compliance 0.328 V against 0.249 V: headroom -0.079 V"}
      - {date: 2026-12-18, commit: a1b837b, tried: "make on a clean clone (the limit from the build's hand.json through stage.compliance_margin) and .ci/run on a clean clone (test_compliance_below_switch_tail)", result: "compliance 0.328 V against 0.249 V: headroom -0.079 V (the same; best stays)"}
    out_of_reach: false
  - id: n6m4.unitcell.compliance.ff
    block: n6m4 unit current source (66.7 uA) under the unary cell's switch
    figure: compliance_headroom
    corner: ff
    issue: 35
    note: "compliance 0.328 V at ff; switch tail at ss 0.279 V (hand analysis of the switch the build draws; tt 0.332, ff 0.387 V), limit 0.279 - 0.030 = 0.249 V; issue 35 reports an operating point of the generated array at ss with the unary tail at 0.282 V, where the unit current is 1.65 % below its saturated line (not run by the tests)"
    best: {value: -0.079, commit: 62c65d4, date: 2026-12-18}
    attempts:
      - {date: 2026-12-18, commit: 62c65d4, tried: "measured: make on a clean clone (build/n6m4/unitcell/datasheet.md, the limit from the build's hand.json); tests/test_unitcell.py test_compliance_below_switch_tail, the same unit bench", result: "compliance 0.328 V against 0.249 V: headroom -0.079 V"}
      - {date: 2026-12-18, commit: a1b837b, tried: "make on a clean clone (the limit from the build's hand.json through stage.compliance_margin) and .ci/run on a clean clone (test_compliance_below_switch_tail)", result: "compliance 0.328 V against 0.249 V: headroom -0.079 V (the same; best stays)"}
    out_of_reach: false
  - id: n6m4.unitcell.compliance.ss
    block: n6m4 unit current source (66.7 uA) under the unary cell's switch
    figure: compliance_headroom
    corner: ss
    issue: 35
    note: "compliance 0.328 V at ss; switch tail at ss 0.279 V (hand analysis of the switch the build draws; tt 0.332, ff 0.387 V), limit 0.279 - 0.030 = 0.249 V; issue 35 reports an operating point of the generated array at ss with the unary tail at 0.282 V, where the unit current is 1.65 % below its saturated line (not run by the tests)"
    best: {value: -0.079, commit: 62c65d4, date: 2026-12-18}
    attempts:
      - {date: 2026-12-18, commit: 62c65d4, tried: "measured: make on a clean clone (build/n6m4/unitcell/datasheet.md, the limit from the build's hand.json); tests/test_unitcell.py test_compliance_below_switch_tail, the same unit bench", result: "compliance 0.328 V against 0.249 V: headroom -0.079 V"}
      - {date: 2026-12-18, commit: a1b837b, tried: "make on a clean clone (the limit from the build's hand.json through stage.compliance_margin) and .ci/run on a clean clone (test_compliance_below_switch_tail)", result: "compliance 0.328 V against 0.249 V: headroom -0.079 V (the same; best stays)"}
    out_of_reach: false
  - id: tile.postlayout.pout_fs.tt
    block: n6m4 tile, extracted (array + decoder + balun)
    figure: pout_fs
    corner: tt
    issue: 36
    note: "met with the balun the loop designed on the unrounded admittance (62c65d4: CI -2.903 dBm, make on 9bd556a -2.90); the loop picks one of several near-equal optima of its own objective, which does not hold the tile's Pout at tt"
    best: {value: -3.045, commit: 7e766aa, date: 2026-12-18}
    attempts:
      - {date: 2026-12-18, commit: 7e766aa, tried: "make on a clean clone of 7e766aa (DUTILE_JOBS=4, codes 0 1 2 3 4 8 16 32 48 63) and make test on a clean clone (codes 1 2 4 32 63): the balun both loops design on the DAC admittance read as the key holds it, four digits (issue 36: Cb 4.59 pF, Co 126 fF, Cn 109 fF, RtP 2392, RtN 1222 ohm)", result: "-3.047 dBm (make), -3.045 dBm (make test)"}
    out_of_reach: false
  - id: tile.postlayout.ampm.tt
    block: n6m4 tile, extracted (array + decoder + balun)
    figure: ampm
    corner: tt
    issue: 36
    note: "met with the balun the loop designed on the unrounded admittance (62c65d4: CI 4.585 deg, make on 9bd556a 4.61); AM-PM is not a term of the balun loop's objective"
    best: {value: 6.09, commit: 7e766aa, date: 2026-12-18}
    attempts:
      - {date: 2026-12-18, commit: 7e766aa, tried: "make on a clean clone of 7e766aa (DUTILE_JOBS=4, codes 0 1 2 3 4 8 16 32 48 63) and make test on a clean clone (codes 1 2 4 32 63): the balun both loops design on the DAC admittance read as the key holds it, four digits (issue 36: Cb 4.59 pF, Co 126 fF, Cn 109 fF, RtP 2392, RtN 1222 ohm)", result: "6.09 deg (make), 6.11 deg (make test)"}
    out_of_reach: false
  - id: tile.postlayout.ampm.ss
    block: n6m4 tile, extracted (array + decoder + balun)
    figure: ampm
    corner: ss
    issue: 36
    note: "met with the balun the loop designed on the unrounded admittance (62c65d4: CI 4.37 deg, make on 9bd556a 4.38); AM-PM is not a term of the balun loop's objective"
    best: {value: 5.18, commit: 7e766aa, date: 2026-12-18}
    attempts:
      - {date: 2026-12-18, commit: 7e766aa, tried: "make on a clean clone of 7e766aa (DUTILE_JOBS=4, codes 0 1 2 3 4 8 16 32 48 63) and make test on a clean clone (codes 1 2 4 32 63): the balun both loops design on the DAC admittance read as the key holds it, four digits (issue 36: Cb 4.59 pF, Co 126 fF, Cn 109 fF, RtP 2392, RtN 1222 ohm)", result: "5.18 deg (make), 5.19 deg (make test)"}
    out_of_reach: false
  - id: tile.postlayout.phase_err.ff
    block: n6m4 tile, extracted (balun ports at their design impedances)
    figure: phase_err
    corner: ff
    issue: 36
    note: "the balun's in-situ phase error with the extracted array at ff-bcs-bcs; met with the balun of the unrounded admittance (62c65d4: CI 2.50 deg)"
    best: {value: 5.64, commit: 7e766aa, date: 2026-12-18}
    attempts:
      - {date: 2026-12-18, commit: 7e766aa, tried: "make on a clean clone of 7e766aa (DUTILE_JOBS=4, codes 0 1 2 3 4 8 16 32 48 63) and make test on a clean clone (codes 1 2 4 32 63): the balun both loops design on the DAC admittance read as the key holds it, four digits (issue 36: Cb 4.59 pF, Co 126 fF, Cn 109 fF, RtP 2392, RtN 1222 ohm)", result: "5.64 deg (make and make test)"}
    out_of_reach: false
  - id: n6m4.schematic.phase_err.ff
    block: n6m4 array, schematic, with the balun centred against the extracted array (make characterise stage)
    figure: phase_err
    corner: ff
    issue: 36
    note: "the balun's in-situ phase error at ff-bcs-bcs (the balun's view is the one of both views); met with the balun of the unrounded admittance"
    best: {value: 5.64, commit: 7e766aa, date: 2026-12-18}
    attempts:
      - {date: 2026-12-18, commit: 7e766aa, tried: "make on a clean clone of 7e766aa (DUTILE_JOBS=4, codes 0 1 2 3 4 8 16 32 48 63) and make test on a clean clone (codes 1 2 4 32 63): the balun both loops design on the DAC admittance read as the key holds it, four digits (issue 36: Cb 4.59 pF, Co 126 fF, Cn 109 fF, RtP 2392, RtN 1222 ohm)", result: "5.64 deg (make and make test)"}
    out_of_reach: false
  - id: n8m5.schematic.inl
    block: n8m5 array + balun, schematic
    figure: inl
    corner: ff
    issue: 14
    note: "in LSB of the 8-bit code (the datasheet's unit)"
    best: {value: 0.95, commit: ecba132, date: 2026-12-16}
    attempts:
      - {date: 2026-12-16, commit: ecba132, tried: "short datasheet of N = 8 at the default split (5 unary + 3 binary, 16.5 uA)", result: "INL 0.90-0.95 LSB at tt/ff/ss, MC worst 0.97"}
      - {date: 2026-12-17, commit: 5bd6cb3, tried: "short datasheet re-run on the current switch cells (every cell carries the unary gate chain since 33f9ba7/1ff749d)", result: "INL 2.19 / 1.76 / 2.86 LSB at tt/ff/ss, MC worst 2.30: worse than ecba132"}
    out_of_reach: false
  - id: n8m5.schematic.ampm
    block: n8m5 array + balun, schematic
    figure: ampm
    corner: ff
    issue: 14
    best: {value: 5.38, commit: ecba132, date: 2026-12-16}
    attempts:
      - {date: 2026-12-16, commit: ecba132, tried: "short datasheet of N = 8 at the default split", result: "5.38 deg at ff (tt 2.38, ss 3.50)"}
      - {date: 2026-12-17, commit: 5bd6cb3, tried: "short datasheet re-run on the current switch cells", result: "3.82 / 5.57 / 3.31 deg at tt/ff/ss, MC worst 4.68"}
    out_of_reach: false
  - id: n8m5.schematic.hd2
    block: n8m5 array + balun, schematic
    figure: hd2
    corner: ss
    issue: 14
    best: {value: -23.8, commit: 5bd6cb3, date: 2026-12-17}
    attempts:
      - {date: 2026-12-17, commit: 5bd6cb3, tried: "short datasheet of N = 8 on the current switch cells (ecba132 had -29.4 dBc worst)", result: "-25.5 / -28.6 / -23.8 dBc worst code at tt/ff/ss"}
    out_of_reach: false
  - id: n7m4.schematic.inl
    block: n7m4 array + balun, schematic
    figure: inl
    corner: tt (MC worst); ff 0.562
    issue: 14
    note: "in LSB of the 7-bit code (the datasheet's unit); passed at d15ee99 (a8e9769/14efb29 netlists)"
    best: {value: 0.624, commit: dc0807a, date: 2026-12-17}
    attempts:
      - {date: 2026-12-17, commit: dc0807a, tried: "short datasheet re-run on the current switch cells (docs/datasheets/n7m4.md)", result: "INL 0.531 / 0.562 / 0.477 LSB at tt/ff/ss, MC worst 0.624"}
    out_of_reach: false
  # ---- sizes not characterised after extraction ------------------------------------------------
  - {id: n4m2.postlayout, block: n4m2 tile after extraction, figure: not built, corner: "-", issue: 17, best: {value: null, commit: c87302b, date: 2026-12-17}, attempts: [], out_of_reach: false}
  - {id: n5m3.postlayout, block: n5m3 tile after extraction, figure: not built, corner: "-", issue: 17, best: {value: null, commit: c87302b, date: 2026-12-17}, attempts: [], out_of_reach: false}
  - {id: n7m4.postlayout, block: n7m4 tile after extraction, figure: not built, corner: "-", issue: 17, best: {value: null, commit: c87302b, date: 2026-12-17}, attempts: [], out_of_reach: false}
  - {id: n8m5.postlayout, block: n8m5 tile after extraction, figure: not built, corner: "-", issue: 17, best: {value: null, commit: c87302b, date: 2026-12-17}, attempts: [], out_of_reach: false}
  # ---- the 20-run Monte Carlo sign-off of each size, not run on the current cells (issue 26) ---
  - id: n4m2.mc_signoff
    block: n4m2 array + balun, schematic, INL/DNL over a fixed-seed Monte Carlo of 20 runs (mismatch libraries; the sign-off's count, dutile/characterise/stage.py SIGNOFF_MC_RUNS)
    figure: not built
    corner: tt
    issue: 26
    note: "docs/datasheets/n4m2.md ran 3 runs (seeds 1000..1002): `python -m dutile.characterise.stage --bits 4 --mc 3 --jobs 2` on the tree at dc0807a"
    best: {value: null, commit: 5a6c4e9, date: 2026-12-17}
    attempts: []
    out_of_reach: false
  - id: n5m3.mc_signoff
    block: n5m3 array + balun, schematic, INL/DNL over a fixed-seed Monte Carlo of 20 runs (mismatch libraries; the sign-off's count, dutile/characterise/stage.py SIGNOFF_MC_RUNS)
    figure: not built
    corner: tt
    issue: 26
    note: "docs/datasheets/n5m3.md ran 3 runs (seeds 1000..1002): `python -m dutile.characterise.stage --bits 5 --mc 3 --jobs 2` on the tree at dc0807a"
    best: {value: null, commit: 5a6c4e9, date: 2026-12-17}
    attempts: []
    out_of_reach: false
  - id: n6m4.mc_signoff
    block: n6m4 array + balun, schematic, INL/DNL over a fixed-seed Monte Carlo of 20 runs (mismatch libraries; the sign-off's count, dutile/characterise/stage.py SIGNOFF_MC_RUNS)
    figure: not built
    corner: tt
    issue: 26
    note: "docs/datasheets/n6m4.md ran 20 runs (seeds 1000..1019, `python -m dutile.characterise.stage --bits 6 --codes all --mc 20 --jobs 6`) on the design at 14efb29, before the switch-cell changes 33f9ba7, 1ff749d, 51a3fb0 and c7e360b; on the current cells the short form at dc0807a ran 3 runs and make's characterise stage runs 5 (DUTILE_CHAR_MC default)"
    best: {value: null, commit: 5a6c4e9, date: 2026-12-17}
    attempts: []
    out_of_reach: false
  - id: n7m4.mc_signoff
    block: n7m4 array + balun, schematic, INL/DNL over a fixed-seed Monte Carlo of 20 runs (mismatch libraries; the sign-off's count, dutile/characterise/stage.py SIGNOFF_MC_RUNS)
    figure: not built
    corner: tt
    issue: 26
    note: "docs/datasheets/n7m4.md ran 3 runs (seeds 1000..1002): `python -m dutile.characterise.stage --bits 7 --mc 3 --jobs 2` on the tree at dc0807a"
    best: {value: null, commit: 5a6c4e9, date: 2026-12-17}
    attempts: []
    out_of_reach: false
  - id: n8m5.mc_signoff
    block: n8m5 array + balun, schematic, INL/DNL over a fixed-seed Monte Carlo of 20 runs (mismatch libraries; the sign-off's count, dutile/characterise/stage.py SIGNOFF_MC_RUNS)
    figure: not built
    corner: tt
    issue: 26
    note: "docs/datasheets/n8m5.md ran 3 runs (seeds 1000..1002): `python -m dutile.characterise.stage --bits 8 --mc 3 --jobs 5` on the tree at 5bd6cb3"
    best: {value: null, commit: 5a6c4e9, date: 2026-12-17}
    attempts: []
    out_of_reach: false
  # ---- views and benches not built ---------------------------------------------------------------
  - id: n6m4.postlayout.mismatch
    block: n6m4 tile after extraction, Monte Carlo (mismatch libraries)
    figure: not built
    corner: tt
    issue: 17
    best: {value: null, commit: c87302b, date: 2026-12-17}
    attempts: []
    out_of_reach: false
  - id: gates.edge_cases
    block: every gate with a just-past failing case and a just-inside passing case (spec rows, DRC rule kinds, LVS sizes, geometry check)
    figure: not built
    corner: "-"
    issue: 18
    note: "the spec rows are built (tests/test_spec.py: every row just past, at and inside its limit, one corner past or missing while the rest pass; issue 23); LVS sizes and pins and the geometry check's tolerance are built (issue 39, case tests/fixtures/c-just-past: tests/test_lvs_just_past.py runs the kit LVS of the default unit-cell ring with one W and one L 5 nm past (mismatch), one W 0.1 pm off (match), the unit's two gate ports swapped in its .SUBCKT line and two top-level pin mix-ups (mismatch); tests/test_spiral_geomcheck.py Ls and Rs x 1.011 and x 0.989 fail, x 1.009 and x 0.991 pass); DRC rule kinds are not"
    best: {value: null, commit: c87302b, date: 2026-12-17}
    attempts: []
    out_of_reach: false
  - id: crosscheck.independent
    block: every reported figure against an independent simulation
    figure: not built
    corner: "-"
    issue: 18
    note: "built (issue 38): every figure of the DAC benches' reductions (Pout, amplitude, phase against the LO, HD2, supply, OUTP/OUTN swing and angle, S22, in-situ imbalance and phase error, and the summary's pout_fs, idd_fs, hd2_fs, efficiency) against planted known answers (tests/test_figures_known.py); the extracted tile's full-code Pout, amplitude, phase, HD2 and supply at tt, ff and ss against a second simulation path on the same views (tests/test_crosscheck.py). Not built: a second simulation of the other codes and of the rows built on them (INL, DNL, AM-PM, per-weight phase, unary drift, worst HD2), of the schematic view, of S22 and the balun rows (imbalance, phase error, swing split), of the Monte Carlo, of the routed decoder's supply and of the LO input load; the second path shares ngspice, the kit models and the views with the benches, so it is not independent of those; the project writes no Liberty"
    best: {value: null, commit: c87302b, date: 2026-12-17}
    attempts: []
    out_of_reach: false
  - id: spec.consistency
    block: the flows' SDC, derates, limits and corner pairings (MOS/CAP/RES, stdcell and RC corners) against spec/spec.yaml
    figure: not built
    corner: "-"
    issue: 18
    best: {value: null, commit: c87302b, date: 2026-12-17}
    attempts: []
    out_of_reach: false
  - id: spiral.rf_model
    block: spiral Rs(f), Ls(f) from the project's own filament solve (the pi model's skin formula overstates Rs 1.4-1.85x)
    figure: not built
    corner: "-"
    issue: 16
    best: {value: null, commit: c87302b, date: 2026-12-17}
    attempts: []
    out_of_reach: false
  # ---- blocks of the next release ------------------------------------------------------------
  - id: wilkinson
    block: lumped Wilkinson combiner (two DAC tiles summed, each lambda/4 arm a pi network)
    figure: not built
    corner: "-"
    issue: 19
    best: {value: null, commit: c87302b, date: 2026-12-17}
    attempts: []
    out_of_reach: false
  - id: branchline
    block: lumped branchline coupler (I/Q)
    figure: not built
    corner: "-"
    issue: 20
    best: {value: null, commit: c87302b, date: 2026-12-17}
    attempts: []
    out_of_reach: false
