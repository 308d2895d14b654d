# Gates: what each one does when it cannot judge (issue 23)

Every gate of the project reads an input (a results file, a tool report, a simulation output)
and gives a verdict.  A gate that cannot judge - its input missing, truncated, renamed, a word
where a number stands, a NaN, a tool that crashed or gave no verdict - stops with one line naming
the file and what is missing (the CLI exits 2; exit 1 stays a FAIL of a judged figure).  It never
reads as a pass, a zero or a skip.  Each worst / least / greatest value that is judged or reported
is taken by one function with a test on unequal inputs in both orders.

| gate | code | refuses (one line) | tests |
|---|---|---|---|
| spec-check | dutile/spec.py `check(rows, results, corners)`, `dutile spec-check --corners SET` | a row without a value at a corner of the set asked for (`per: corner`), the area row without its `layout` value, an INL/DNL row without its Monte Carlo block (`monte_carlo: true`: n, mean, sigma, worst; the worst run and mean + 3 sigma both judged), a negative value on a magnitude row (imbalance, phase error, INL, DNL, AM-PM), a NaN or a word, a malformed table row | tests/test_spec.py (every row just past / at / inside its limit; one corner past while the rest pass; one corner missing; the two results files of the issue, tests/cases/results_tt_only.yaml and results_signed_balun.yaml) |
| unmet list | dutile/unmet.py `load` | no `rows` key, `rows:` null, not a list (only `rows: []` is empty) | tests/test_unmet.py `test_cli_garbled_list_one_line`, `test_cli_missing_list_one_line` |
| kit DRC | dutile/signoff/drc.py `count_lyrdb`, `read_run` | a report without `<items>` or `<categories>`, not XML, truncated, of another cell; a runner exit code that disagrees with its verdict line; a rule table that raised (the kit runner with `--mp` logs `<table> generated an exception` and still logs Passed) or did not reach its deck's end line | tests/test_gates_readers.py `test_drc_*` on real kit outputs (tests/fixtures/gates/drc) and garbled copies |
| kit LVS | dutile/signoff/lvs.py `verdict` | no log, an empty log, neither or both verdict lines, a runner exit code not 0 (the kit runner exits 0 on a mismatch: the verdict line decides) | `test_lvs_real_verdicts`, `test_lvs_undecided_raises`; just past / inside: tests/test_lvs_just_past.py (below) |
| Magic | dutile/signoff/magic.py | old `_pex.spice`, `.ext` and LEF removed before a run; an error line in Magic's log; an extraction without `exttospice finished.` | `test_magic_*` |
| decoder reports | dutile/decoder/flow.py `read_reports` | a missing report file or line, a word or NaN where a number stands, a route DRC report that disagrees with the router's count; worst slack = least of the six corner/kind slacks | `test_decoder_*` (tests/fixtures/gates/decoder) |
| spiral geometry check | dutile/spiral/check.py | a spiral without its model frequency (no 2.5 GHz default), an unreadable GDS | tests/test_spiral_geomcheck.py `test_missing_model_frequency_fails_with_one_line` and the two after it; just past / inside 1 %: `test_geomcheck_case_row` (below) |
| characterisation collect | dutile/characterise/runner.py `characterise` | a missing or unreadable output of any code, Monte Carlo run, S22 deck; a corner with fewer than three codes; Monte Carlo codes too few for INL and AM-PM (before any deck runs).  A partial collect (`--collect`) records what it left out (`dropped`) and is never a spec pass | tests/test_collect_gates.py |
| tile supply | runner.py `results_json`, stage.py `decoder_supply`, `add_decoder_supply` | a corner without the routed decoder's supply (the array alone is `idd_array`, never the row idd); the decoder CDL missing; a corner of the results without its decoder bench (nothing written to any corner) | `test_tile_row_*`, `test_decoder_view_*`, `test_add_decoder_supply_*` |
| the CI chain and its balun | tests/conftest.py `_Chain.result`, tests/test_postlayout.py | a chain step that raised fails every test that reads it or a later step with the step's one line; a chain that ended without reporting a step fails its readers; a committed balun design whose key is not the one the tree computes fails `test_ci_balun_is_the_committed_design` | `test_chain_*` (tests/test_collect_gates.py), `test_ci_balun_is_the_committed_design` |
| waveform reduction | dutile/characterise/post.py `analyse_wave`, runner.py `read_table` | a table of fewer than six columns or two rows; a waveform shorter than the window asked for (`benches.WINDOW_PERIODS` periods; before issue 38 it took a shorter window, or values held past the file's end); through `read_table`: a missing, cut, emptied or garbled (word, NaN, inf) file | tests/test_figures_known.py `test_missing_input_raises`, `test_input_cut_inside_a_line_raises`, `test_empty_input_raises`, `test_garbled_number_raises`, `test_window_cut_short_raises` |
| AM-PM, linearity | dutile/characterise/post.py `ampm`, `linearity`, `extreme` | fewer than two non-zero codes (AM-PM), fewer than three codes (INL), a NaN anywhere | `test_ampm_*`, `test_linearity_*`, tests/test_reductions.py |
| post-layout tables | dutile/characterise/postlayout.py `table`, `phase_table`, `match_devices` | a missing or non-number figure is FAIL; an extracted corner without its weight-phase or drift codes; the device match pairs by blake2b digests of names (the same pairing in every process, `PYTHONHASHSEED` 0-3) | `test_postlayout_*`, `test_device_match_same_in_every_process` |
| switch, unit cell, balun, hand, LO skew datasheets | switch/stage.py, unitcell/stage.py, balun/flow.py `worst_corner`, hand.py, array/skew.py | a NaN at any corner (named) | tests/test_reductions.py, tests/test_collect_gates.py `test_skew_*`, `test_unitcell_hand_targets`, `test_balun_cache_without_overlay_is_refused` |

The CI Monte Carlo (tests/test_characterise.py): 2 runs on codes 0 1 3 4 31 32 63, so INL, DNL
(3 -> 4 and 31 -> 32 are unit steps) and AM-PM can fail; `test_planted_mismatch_caught_by_ci_monte_carlo`
plants a 0.85-width MSB cell (tests/faults/msb_cell_mismatch.patch) that one Monte Carlo run on
the same codes reports past the DNL limit: DNL 0.570 LSB at seed 1000 and 0.612 at seed 1001
(limit 0.5), 0.610 at tt-typ-typ without mismatch, on the netlist of 3a5ac2d with the patch
applied (`runner.characterise(make_spec(6), work, corners=[kit.Corner()], codes=MC_CODES,
sp_codes=[], mc_runs=2, mc_codes=MC_CODES, jobs=3, array_text=<patched netlist>)`, the working
tree of 31682ca; the test itself runs one Monte Carlo run and prints its DNL:
`PYTHONPATH=. .venv/bin/python -m pytest -q -s tests/test_characterise.py -k mismatch`).

## Just past and just inside: kit LVS and the geometry check (issue 39)

CI runs the case tests/fixtures/c-just-past (its README.md and two CSV files, copied as given)
row by row, each row its own test with its verdict asserted:

* tests/test_lvs_just_past.py: the default size's unit-cell ring as the unit-cell stage writes it
  (`cells.build_cells(make_spec(6).iunit, 6, ...)`: dutile_uc_ring_66p7u, which instantiates
  dutile_uc_unit_66p7u by position), the kit LVS (deep) of its GDS against an edited copy of its
  CDL.  The edits are transformations of whatever CDL the stage writes: the W of the unit's first
  MOS device 5 nm longer (12.44u -> 12.445u on the default size: mismatch), the L of its last one
  5 nm longer (0.3u -> 0.305u: mismatch), the same W 0.1 pm longer (match), the unit's two gate
  ports swapped in its .SUBCKT line, body unchanged (mismatch), unedited (match);
  `test_edit_is_the_rows_edit` checks that on the default size each makes exactly the row's
  edit.  Two top-level pin mix-ups must fail: the ring with the nets its units take at their
  gate ports (VBN, VBC) swapped in its own body, and the unit cell alone with its two gate pins
  swapped in its body (both mismatch).  Planted fault tests/faults/lvs_ignore_top_ports.patch
  (a copy of dutile/signoff/lvs.py that adds `--ignore_top_ports_mismatch`, imported by
  tests/faults.py `module`): the port swap and both pin mix-ups then come out as a match, so
  with it in the product four tests fail (those three and the planted test, whose patch then
  does not apply).  Ten kit LVS runs, 36 s on one core.
* tests/test_spiral_geomcheck.py: the spiral stage's GDS against its simulation netlist with the
  Ls or Rs element of its first spiral subcircuit (spirals_0) scaled: Ls x 1.011 and x 0.989 and
  Rs x 1.011 fail on that spiral alone, Ls x 1.009 and Rs x 0.991 pass (the case's rows), and
  Ls x 0.991, Rs x 0.989, Rs x 1.009 beside them (`test_geomcheck_other_sides`).  The unedited
  netlist holds Ls and Rs to better than 1e-5 of the drawn geometry, which the test asserts, so
  each edit is the factor's distance from the limit.  Planted fault
  tests/faults/geomcheck_tolerance_ten_percent.patch (`TOL = 0.10`): the three just-past rows
  pass; with it in the product five tests fail (those three, Rs x 0.989 and the planted test).  Under a second.

What the kit LVS does not compare (`test_kit_lvs_pairs_a_top_cells_pins_by_name` asserts it on
every CI run): the order of the top cell's own .SUBCKT line (the unit cell alone with `D VBC VBN VSS` in its line, body
unchanged, matches: its pins are matched by name); a swap in that line is a mismatch only where
the subcircuit is instantiated, as in the ring.  DRC rule kinds just past their limits are not
built (unmet row `gates.edge_cases`).

Reproduce: `PYTHONPATH=. .venv/bin/python -m pytest -q -s tests/test_lvs_just_past.py
tests/test_spiral_geomcheck.py` (the planted tests print the verdicts they got).

Left as they are (read, not a missing input turned into a pass): sums of found items
(`.get(k, 0) + 1` in the DRC reader), a report line's display default (`fill_strip_um` in
dutile/tile/flow.py), optional arguments (`tables or []`, `rf_boxes or []`), and the enable-map
check (dutile/array/wiring.py: a binary bit not found becomes an empty list, which the length
check reports as an error).
