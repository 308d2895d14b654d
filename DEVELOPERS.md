# Dutile — contributor guide

How the code is laid out, how each stage and test is run, the specification table and the unmet
list, the facts measured about the tools, and the rules every change follows.  README.md holds
the two set-up commands; docs/ holds one document per block with its figures and the runs that
made them.

## What Dutile is

A Python array compiler for IHP SG13G2 (1.2 V; the kit at `$PDK_ROOT/ihp-sg13g2`). Per size it
builds a current-steering amplitude DAC (N = 4..8 bits, unary MSBs + binary LSBs) for a 2.5 GHz
digital polar transmitter, driving one on-chip differential-to-single-ended LC balun made of the
project's own square spirals and its own Greenhouse + compact pi model. For each size `make`
writes SPICE per leaf cell and per array, GDS (klayout.db), LEF, a Verilog-A model compiled by
OpenVAF, and datasheet rows beside the specification (spec/spec.yaml). The specification is to
hold over tt/ff/ss with the CAP/RES corners, under mismatch, and after Magic extraction; what
does not yet is on the unmet list (spec/unmet.yaml). Planned next: a lumped Wilkinson combiner
and a lumped branchline coupler (rows `wilkinson` and `branchline` of spec/unmet.yaml).

A block counts when it meets its written specification over corners and mismatch, is clean in
DRC and LVS, and still works after extraction.

## How the code is laid out

One folder per block under dutile/, each with its generator, layout, benches and datasheet rows.
A block imports what is below it, never a block above it.

| path | what it does |
|---|---|
| dutile/kit.py | the one module that reads the kit: corners (`Corner`, `parse_corners`, `SHORTHAND`), kit files, PCells (`pcell`), ngspice run folders (`prepare_spice_rundir`, `run_ngspice`), every external tool (`run_tool`) |
| dutile/process.py | the back-end layer stack, read at run time from the kit's own files |
| dutile/params.py | the compiler inputs (`DacSpec`, `make_spec`: one-line errors) and the design constants the hand analysis fixes |
| dutile/hand.py | `dutile hand`: the hand analysis behind every spec row (docs/hand-analysis.md) |
| dutile/spec.py | the specification table (spec/spec.yaml) and its checker: `load`, `check`, `worst`, `margin`, `read_results`; `dutile spec-check` |
| dutile/unmet.py | the unmet list (spec/unmet.yaml): `load`, `render`, `blocking`; `dutile unmet` |
| dutile/build.py | `dutile build`: the ordered stages (`STAGES`), each run into a temporary folder and moved into place only when it succeeds; build/<size>/build.json records each stage's last run |
| dutile/verdict.py | the verdict of a built size (`python -m dutile.verdict`, the last step of `make`): build/<size>/verdict.md |
| dutile/cli.py | the `dutile` command: build, hand, spec, spec-check, unmet, geomcheck; SIGTERM/SIGINT unwinding |
| dutile/bench.py | `make bench`: the performance table (build/bench.md), from each block's bench.py |
| dutile/signoff/ | the sign-off package every block calls: kit KLayout DRC (drc.py) and LVS (lvs.py), Magic extraction and LEF (magic.py) |
| dutile/unitcell/ | cascoded unit current source, dummy, edge and corner cells: sizing (Pelgrom from the kit's mismatch parameters, gm/Id, replica bias), Hdl21 netlists, klayout.db layouts, benches; stage `unitcell` (docs/unitcell.md) |
| dutile/switch/ | LO-gated differential switch cell with retiming latch: parameters and Hdl21 netlist (cell.py), layout, benches; stage `switch` (docs/switch.md) |
| dutile/decoder/ | row/column binary-to-thermometer decoder: Verilog (gen.py), Yosys -> OpenROAD -> KLayout merge -> Icarus -> kit DRC/LVS -> Magic LEF (flow.py), the kit files it reads (kitfiles.py); stage `decoder` (docs/decoder.md) |
| dutile/array/ | the DAC array: switching order (order.py, docs/switching-order.md), layout, LVS view, simulation netlist (netlist.py), decoder wiring check (wiring.py), LO skew (skew.py); stages `array` and `array_netlist` (docs/array.md) |
| dutile/spiral/ | square spirals: geometry (the one source of GDS and model), layout, Greenhouse/Neumann/pi model, sizing, geometry-versus-model check, ngspice self-check; stage `spiral` (docs/spiral.md) |
| dutile/balun/ | the LC balun: design equations, Hdl21 netlist, closed-loop re-centring on the kit models (optimize.py), layout, extraction, S-parameter benches; stage `balun` (docs/balun.md) |
| dutile/tile/ | the finished tile: array and balun placed and routed, the project's own density fill, LVS view from the blocks' views; stage `tile` (docs/tile.md) |
| dutile/characterise/ | the array driving the balun at transistor level: bench decks, parallel runner, post-processing (INL/DNL, AM-PM, S22, HD2), Verilog-A model, output admittance; stages `characterise` and `postlayout` (docs/characterisation.md, docs/postlayout.md) |
| spec/spec.yaml, spec/unmet.yaml | the specification table and the unmet list |
| tests/ | pytest: tests/cases/ (inputs the project writes), tests/fixtures/ (tool outputs recorded as written, known-answer inputs), tests/faults/ (planted faults), tests/crosscheck/ (the second simulation path's deck), tests/unmet.py (the one way to an expected failure) |

Code models for new blocks: Hdl21 (a parameter class and a generator per cell, each parameter
described), gdsfactory (a cell is a function of its parameters, with a geometry regression
test), glayout (one design-rule accessor), BAG3 (a layout method that reads as its strategy, one
call per step).  The Makefile reads top to bottom.

## How to run it

```
make                 # the venv if missing, then `dutile hand` and `dutile build` of the default
                     # size (N = 6, corners default), then the verdict: build/n6m4/verdict.md
make test            # the short form of every bench (CI), then the unmet list
make mc              # pytest -m long: the long forms (array, switch and decoder sign-off over
                     # sizes and splits; N = 6 at every code with a 20-run Monte Carlo;
                     # post-layout at tt/ff/ss)
make all-sizes       # N = 4..8 and the extra splits of N = 6
make bench           # build/bench.md: seconds per step (speed is measured here, never in a test)
make unmet           # print spec/unmet.yaml, last line `unmet: K rows`
make release         # tag v<dutile.__version__>; refused while the unmet list holds a row
                     # that is not out of reach
```

One stage or several, into build/<size>/ (stages in order: hand, unitcell, switch, decoder,
array, spiral, balun, tile, array_netlist, characterise, postlayout; a stage reads the earlier
stages' folders):

```
PYTHONPATH=. .venv/bin/python -m dutile build --bits 6 --stage decoder,array
PYTHONPATH=. .venv/bin/python -m dutile build --bits 6 --msb 3 --corners typ --out build/try
```

Each stage writes into `.<stage>.tmp-<pid>-<hex>` and is renamed into place only when it
succeeds: a failed or interrupted stage leaves the previous output and nothing half-written.
build/<size>/build.json records each stage's last run that ended (`ok`, or `failed` with the
error's first line).

The characterisation and post-layout benches have their own command lines for work on an
existing build (docs/characterisation.md "Running", docs/postlayout.md "Reproduce"):

```
PYTHONPATH=. .venv/bin/python -m dutile.characterise.stage --bits 6 --corners default \
    --codes short|all --mc 20 --jobs 2 --out build/n6m4/characterise
PYTHONPATH=. .venv/bin/python -m dutile.characterise.postlayout --bits 6 --corners tt \
    --codes 0,1,2,3,4,8,16,32,48,63 --jobs 2
```

In the build the characterise stage reads `DUTILE_CHAR_CODES` (short|all, default short) and
`DUTILE_CHAR_MC` (Monte Carlo runs, default 5); `DUTILE_JOBS` sets the parallel ngspice runs
(default: the cores this process may run on).

Tests: `make test` runs `pytest -q -m "not long"`; a file alone is
`PYTHONPATH=. .venv/bin/python -m pytest -q tests/test_spec.py`; `pytest -m long` (`make mc`)
runs the long sweeps.  The run ends with the Dutile CI summary (checks run, the tests named as
fault cases and whether each was caught, time) and, under `make test`, the unmet list.
`.ci/run` is CI: apt packages after `apt-get update`, then `make venv` and `make test` (its
rules under "Work on an issue").

The test session builds the default size the way `make` does, once (tests/conftest.py): the
array (`array_n6`: decoder place and route, sign-off, extracted view), the product's balun stage
against it (`product_balun`: the committed design tests/cases/balun_2p5G_n6m4_extracted.json is
the stage's cache, taken only when its key is the one this tree computes; a stale design fails
`test_ci_balun_is_the_committed_design`; the loops read the DAC admittance rounded as the key
holds it, so one key is one design, and `test_loop_designs_the_committed_balun_on_an_admittance_moved_inside_the_key`
runs both loops from nothing to show it: docs/balun.md) and the DAC benches of both views at tt, ff and ss
(`tile_runs`, codes `CI_CODES`; the schematic at tt on the short list with the CI Monte Carlo;
the routed decoder's supply per corner).  The three run one after the other in a process of
their own (tests/chain.py, so that no test's monkeypatch of a product module reaches them),
started at the first test of a session that needs them; the modules that do not need them run
first, meanwhile, and those that read them run last (`pytest_collection_modifyitems`).  Every
spec row at every corner of both views is its own test (test_characterise.py
`test_schematic_row`, test_postlayout.py `test_spec_row_after_extraction`), listed misses
through the unmet list only.

The extracted array view writes its capacitances on a 1 aF grid (dutile/characterise/postlayout.py
`cap_card`): Magic sums a node pair's parts in another order from one run of a GDS to the next,
and the settled benches turn a change in the last printed digit into another stop of a code
(two CI runs of one tree: extracted INL at ss 0.475 and 0.557 LSB).  On the grid, fourteen Magic
runs of the n6m4 array GDS (2026-12-18, scratch, not kept) gave one view to the byte.

Other commands: `dutile hand --bits N [--doc docs/hand-analysis.md]`, `dutile spec`,
`dutile spec-check RESULTS --corners SET`, `dutile unmet [--release]`,
`dutile geomcheck GDS NETLIST` (spiral geometry against its model netlist).

### The verdict of a build

`make` ends with `python -m dutile.verdict --bits N --corners SET`, also after a failed build,
and exits with the build's status, else the verdict's.  The verdict (dutile/verdict.py, written
to build/<size>/verdict.md and printed) holds:

* every stage ran and its last run ended `ok` for the spec and corner set asked for; a stage
  that failed or did not run is a FAIL line, and an older output left in its folder is not
  judged;
* DRC clean and LVS match of each stage that signs off (unitcell, switch, decoder, array,
  spiral, balun, tile), read from what each stage reports (stage.json; unitcell.json for the
  unit cells);
* every row of the specification, schematic (characterise/spec_results.json) and extracted
  (postlayout/results.json), through dutile.spec `check` over the build's corner set, with its
  worst value, the corner it sits at and its margin; the area row from the tile stage;
* for each failing row, the rows of spec/unmet.yaml that touch it (same spec row id, the size
  and the view named in the unmet row).  A failing row whose every failing corner is named by
  such a row is `FAIL (listed)` and does not fail the verdict; a missing value never is;
* a Monte Carlo shorter than a sign-off's (20 runs, dutile/characterise/stage.py
  `SIGNOFF_MC_RUNS`; the build's default is 5) is said plainly: its rows pass on those runs only.

Exit 0 when everything passes or is listed, 1 otherwise, 2 on bad input (one line).

## The specification table

spec/spec.yaml `figures:` is the table.  A row: `id` (the name tests, results files and the
unmet list use), `figure`, `unit`, `sense` (min: measured >= limit; max: measured <= limit),
`limit` (the specification's), `per` (corner: a value at every corner of the set; layout: one
value of the finished GDS under the corner name `layout`), `monte_carlo` (the results need the
Monte Carlo block; its worst run and mean + 3 sigma are both judged), `magnitude` (|x| is
judged, a negative value fails), `resolution` (the last reported digit), `condition`, `reason`.  `benches:` holds the
bench limits, checks of one mechanism behind a row (`serves`).  tests/test_spec.py pins every
limit at its value.

A limit never changes and is never eased, by the back door either: a looser condition, fewer
codes, corners or Monte Carlo runs are an easing.  A limit found eased is restored.

Results files (the stages write them; `dutile spec-check` reads them) are
`figures: {<id>: {corners: {<corner>: value}, mc: {n, mean, sigma, worst}}}` (dutile/spec.py).
docs/gates.md lists what each gate refuses when it cannot judge.

## The unmet list

spec/unmet.yaml holds every figure not yet met and everything not yet built.  A row: `id` (a
dotted name naming block, view and figure, e.g. `tile.postlayout.ampm.tt`), `block` (block,
size, view), `figure` (a row or bench id of spec/spec.yaml, or `not built`), `corner`, `best`
(value, commit, date), `attempts` (date, commit, what was tried, result), `out_of_reach`; optional
`analysis`, `issue`, `note`.  The limit is read from spec/spec.yaml by the figure id, never
restated.  Corners tt/ff/ss stand for tt-typ-typ / ff-bcs-bcs / ss-wcs-wcs.

* The list is empty only when everything is built and met.  `make test` prints it after the CI
  summary, ending `unmet: K rows`.
* A failing test stays in as a listed miss, and is never swapped for one that passes.  It is an
  expected failure only through the list: `@unmet("row.id")` or
  `pytest.param(..., marks=unmet("row.id"))` from tests/unmet.py, a strict xfail while the row
  is listed.  A listed figure that passes fails CI until its row is removed.
* Nothing else is skipped or xfailed: tests/test_unmet.py fails on any other skip, skipif, xfail
  or importorskip under tests/.  A missing tool is an install step, never a skip.
* What is found wrong in a file that cannot be changed goes on the list.
* Every failing row of what `make` writes is listed, for the view (schematic, extracted) and
  corner it fails at; the verdict shows which are.
* No release while the list holds a row, except a row that analysis and three recorded attempts
  show out of reach (`out_of_reach: true`, three attempts and an `analysis` paragraph): it stays
  printed with its best figure.
* A check that is skipped, waived or unmet is written down plainly, with its reason.

## Planted faults

A planted fault is a unified diff under tests/faults/, applied by tests/faults.py with GNU patch
(no fuzz) to a copy of a view the product generated, or to a copy of a product module that the
test imports beside the product's own (`faults.module`: the gate code itself with a bug, e.g. the
kit LVS without its port check, the geometry check at 10 %; or a test imports it from the copy,
e.g. dutile/characterise/post.py in tests/test_figures_known.py and tests/test_crosscheck.py); it
is never a switch, option or function in dutile/. Its first line says `DELIBERATE TEST BUG`, and its comments claim nothing false. A
patch that no longer applies fails the test that uses it. A test that edits a copy of a built
GDS with klayout.db (tests/test_tile.py, docs/tile.md "Planted faults") plants its fault the
same way: in tests/, on a copy, never in dutile/. CI runs a fixed list of faults on every
design: nothing is chosen by commit hash, count or date; a random fault draw is a score, never a
gate. A design is never made weaker so that a fault gets caught.

## Rules for changes

### Circuits and the kit
* Grow by more blocks, benches, corners, sizes and views, not by machinery.
* Draw the circuits here: no kit macro is copied; only processes under $PDK_ROOT are used and
  kit files are read from there.  No ideal element stays in a signed-off block (benches may use
  ideal sources).
* Write as the field does: xschem or SPICE, ngspice control scripts, Magic Tcl or KLayout
  Python, Makefiles; Python glues.
* Process facts are read from the kit or cited to the kit file (docs/hand-analysis.md "Process
  facts read from the kit" gives file and line).
* Name no process or kit that is not on this machine, in tests either: a wrong-kit test passes
  the made-up name `nokit`.  The dissertation's process is "the dissertation's process".
* Reference documents are in ../shared/refs/ (INDEX.md).  Cite one by its title and section,
  never by file name; compare with its tables, never pass a test by its numbers.
  tests/test_field_rules.py checks the citations and the process names.

### Tests and gates
* Tests assert real figures from real simulations and real DRC/LVS reports.
* A check that cannot run fails: a missing tool, file or report section, an unparsed line, a
  crash, a time-out or an undecided result is never a pass, a zero or a skip.  Each gate has a
  test that removes or garbles its input and must fail (docs/gates.md).
* Every gate has a case just past its limit, for each side and kind, that must fail, and one just
  inside that passes.  For each check over several corners, ports, clocks or layers, one case
  where a single item fails and the rest pass, for each side of the limit and each term of the
  verdict.  (What is not built of this yet is the unmet row `gates.edge_cases`.)
* Each worst, least or greatest value that is judged, reported or written to Liberty has a test
  on unequal inputs, in both orders, that fails when min and max change places.
* Each reported figure and Liberty entry type is compared with an independent simulation,
  tightly enough to catch a factor of 2, a swapped edge or sense, and min for max.  A test
  compares the SDC, derates, limits and corner-RC pairings with spec/spec.yaml.  (Both are rows
  of the unmet list while not built: `crosscheck.independent`, `spec.consistency`.)  Built of the
  first (issue 38, docs/characterisation.md "What the figures are checked against"):
  tests/test_figures_known.py reads planted known answers (tests/fixtures/c-figures) through the
  benches' reader and reductions, within 0.01 dB, 0.01 deg and 0.1 %; tests/test_crosscheck.py
  runs a second simulation path (its own deck, sources, run length and Fourier sums) on the views
  CI judges and compares the extracted tile's full-code Pout (0.1 dB), amplitude (1.2 %), phase
  against the LO (1 deg), HD2 (1 dB) and supply (2 %) at tt, ff and ss.  Both fail on planted
  faults in a copy of dutile/characterise/post.py (tests/faults/).  What is not built is in the
  row's note.
* LVS alone must fail two damaged copies: one device's W or L just past the LVS setup's
  tolerance, and two ports swapped in a .SUBCKT line.
* One run folder per worker, one thread per ngspice run (`set num_threads=1`), fixed seeds,
  limits by count, never by seconds (no `timeout=`, no `while True`: tests/test_field_rules.py).
* Bad input gets one clear line and a non-zero exit; a failed or killed build leaves nothing
  half-written.
* Commit every fixture: inputs the project writes in tests/cases/, others in tests/fixtures/.
* Speed goes in `make bench`, never in a timed test.

### Words
* Project files speak in the project's own terms: a limit is the specification's.  They never
  say that a person did what was done here: "labelled by reading each record", "measured by
  <command> on <commit>".
* Reports, comments and docs say what was run or read and what was not.  "Reviewed",
  "verified", "held out", "never tuned on", "independent", "covered by another test" stand only
  where that was done in full.
* A figure in the docs names the run that made it (commit and command); a figure that no run of
  the current code made carries the commit that made it.
* As a file is touched, its wording is brought to these rules.  tests/test_field_rules.py
  fails on the words these rules exclude.

### What is committed
* Sources, small views, datasheets and short reports: never GDS, waveforms or extraction output.
  .gitignore hides build/, .venv/, *.gds, *.raw, *.spef, *.def, *.log, *.osdi, *.ext and the
  tools' databases.
* Commits are early and their messages honest: work can stop at any time.

### Work on an issue
* `issues` shows the open issues.  One at a time, the one that unblocks most; each is about
  three hours with its flow runs.  Where an issue is silent, build what a circuit designer using
  this compiler would expect.  Issues set no 100 % bar on self-made cases.
* While a flow runs, the independent parts of the issue go on beside it, with the cores shared
  among the runs.
* An issue is done once `.ci/run` is green on a clean clone with ../shared beside it and an
  empty HOME.  Its closing note gives the measured figures (figure, limit, corner, margin), the
  command that reproduces them, and what was left and why.
* README: two set-up commands, `make` and `make test`.  `.ci/run` calls `make test`, installs all
  it uses (apt packages after `apt-get update`), passes with an empty HOME and ends within 60
  minutes on 2 cores.
* Build no server.  Waive no rule.

### The machine
* Ask a package registry only for packages that the project imports, never for another
  project's source or test data.  What was refused is not asked for again by another name,
  route or site.
* Never compile with -march=native: gcc 12.2 miscompiles under it on some hosts.
* End only processes you started, by their id.

## Facts measured about the tools

Each with where it is recorded; the code named applies it.

* **ngspice with the kit models.**  Each run folder gets the kit's .spiceinit and `PDK=ihp-sg13g2`
  (dutile.kit.prepare_spice_rundir, run_ngspice).  ngspice 45 ignores OMP_NUM_THREADS and runs
  2 threads: the copied .spiceinit ends with `set num_threads=1`; tests/test_kit.py
  `test_ngspice_runs_one_thread` measures the threads of the running process with and without
  the line.  Corner libraries: `cornerMOSlv.lib mos_tt|mos_ff|mos_ss` (and `_mismatch`),
  `cornerCAP.lib cap_typ|cap_bcs|cap_wcs`, `cornerRES.lib res_typ|res_bcs|res_wcs`
  (dutile.kit.Corner; the values are cited in docs/hand-analysis.md "Process facts read from
  the kit").  rppd has 3 terminals (p, n, bulk).
* **External tools** run through dutile.kit.run_tool: output streamed to a log, no wall-clock
  limit; a run ended from outside (Ctrl-C, SIGTERM) ends the tool's process group and reports
  one line with the log (tests/test_kit.py `test_tool_interrupted_is_one_line_with_its_log`,
  tests/test_cli.py `test_interrupted_build_leaves_no_partial_output`).
* **Transient step.**  Every transient deck of the DAC caps its step at 8 ps
  (`benches.TSTEP`; 4 ps before issue 32): against 4 ps the figures move within what the
  settling rule leaves and every phase by the same 0.15-0.17 deg, for 1.7 times less CPU; 12 ps
  moved INL by 0.12 LSB.  The routed-decoder bench steps at 12 ps (`benches.DECODER_TSTEP`: its
  supply within 0.14 % of 4 ps).  docs/characterisation.md "Time step" has the table and runs.
* **Extracted view.**  Transistors whose four terminals are one net (the dummy ring: 504 of
  1725 MOS on n6m4) are dropped from the extracted simulation view, and the fingers of one
  transistor are one instance with the kit's multiplier m (386 more): a 4 ns transient gave the
  same iterations, time points and waveforms to the printed digit with half the time
  (docs/postlayout.md "Issue 32").
* **Fixed-seed Monte Carlo.**  The seed is computed into a vector, then `setseed $&seed`,
  `reset`, then the analysis; run r uses seed 1000 + r with `mos_tt_mismatch`,
  `cap_typ_mismatch`, `res_typ_mismatch` (docs/characterisation.md "Definitions"; the unit
  cell's 60-instance run uses seed 5, docs/unitcell.md "Benches").  Mismatch draws are per
  instance: unit cells are separate instances, never m=N.
* **S-parameters.**  ngspice 45 `sp` works with `V... portnum 1 z0 50`; `let Rbase = 50` before
  `wrs2p` (dutile/balun/bench.py, dutile/characterise/benches.py; docs/balun.md "Figures").
* **Reading ngspice output.**  vlsirtools 7.0.0 cannot read ngspice 45 raw headers: the decks are
  the project's own and the results are read from `wrdata` output (docs/unitcell.md "Benches",
  docs/characterisation.md "Benches").  Hdl21 sizes carry prefixes (`2*µ`); a bare number is
  metres.  No doc holds the run behind these two facts.
* **OpenVAF.**  No parameter arrays: per-code values by `case`; the model is loaded with
  `pre_osdi` inside `.control` (docs/characterisation.md "Verilog-A model").
* **PCells.**  klayout.db instantiates the kit PCells (SG13_dev) at build time through
  dutile.kit.pcell (docs/unitcell.md "Layout", docs/switch.md "Layout", docs/array.md
  "Antenna": `dantenna` at the kit's default size); positions as `DTrans(DVector(x, y))`.
* **Kit DRC and LVS** run under /opt/eda/bin/python (dutile.signoff; docs/tile.md "Reproduce"
  shows both command lines).  Density is checked only on the finished tile (docs/tile.md);
  the array and tile add the kit's optional antenna deck, and `run_drc` fails unless its log
  shows Ant.b executed (docs/array.md "Antenna").  LVS runs in deep mode; the kit runner exits 0
  on a mismatch, so the verdict line decides (docs/gates.md).  A lone cell needs a substrate tap
  within 20 um (LU.b); ptap1 then appears in LVS as a 2-terminal device (docs/switch.md
  "Layout", docs/spiral.md "What the kit LVS deck extracts").  MOS devices are compared on total
  W and L (docs/array.md "LVS view").
* **Inductor LVS.**  Device `inductor` (3 terminals, substrate last) from TopMetal inside IND
  27/0, port boxes 27/2, labels LA/LB on 27/25, text `inductor2` on 63/0; the deck computes w,
  s, d and nr_r (the TopMetal2 polygon count) and compares w, s, d within 5 %; the spiral sits in
  its own subcell (docs/spiral.md "Geometry" and "What the kit LVS deck extracts").
* **Magic.**  `extresist` segfaults when both spiral port labels sit on one net, and segfaulted
  (exit -11) on the N = 4 array with its antenna diodes: the balun's capacitance is extracted by
  Magic with the spirals removed, and the spirals' R and L come from the project's model, with
  their Cox counted once (docs/balun.md "Extraction", docs/array.md "Antenna").  LEF:
  `lef write -hide` (dutile.signoff.write_lef; docs/array.md, docs/decoder.md "Flow").
* **Decoder flow.**  A short Yosys + OpenROAD script on the kit's own files (tracks, RC, LEFs,
  dont-use lists); Yosys runs with TMPDIR=/tmp for abc; the GDS is merged with klayout.db; the
  kit's KLayout DRC and LVS sign it off (docs/decoder.md "Kit files", "Flow").  Yosys has
  `read_slang` built in (no `-m slang`); $PYTHON_EXE has the klayout module; the digital flow's
  `make lvs` fails as installed, so the kit's run_lvs.py is used.  No doc holds the run behind
  these three facts.
* **Generators.**  Hdl21 (ihp-hdl21, in the project's venv) where it serves (unit cells, switch,
  balun netlists); plain netlists and klayout.db otherwise.
