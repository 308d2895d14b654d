# Dutile — developers' brief

Judge your work as a senior analog/RF designer would at a tape-out review: a block counts when it
meets its written specification over corners and mismatch, is clean in DRC and LVS, and still
works after extraction.

## What Dutile is
A Python array compiler for IHP SG13G2 (1.2 V CMOS, kit under $PDK_ROOT/ihp-sg13g2). Each week
its user needs a differently sized current-steering amplitude DAC (N = 4..8, unary MSBs + binary
LSBs) for a 2.5 GHz digital polar transmitter, driving one on-chip differential-to-single-ended LC
balun with our own square spirals and our own Greenhouse + compact pi model. Outputs per size,
built by make: SPICE per leaf cell and array, GDS (klayout.db), LEF, a Verilog-A model compiled by
OpenVAF, datasheet rows beside the spec. The brief's spec table (spec/spec.yaml) holds over
tt/ff/ss with the CAP/RES corners, mismatch, and after Magic extraction. Next release: a lumped
Wilkinson combiner and a lumped branchline coupler. The issues give each part in detail.

## Rules of the field
- Grow by more blocks, benches, corners, sizes and views, not by machinery.
- Draw your own circuits. No kit macro is copied; device PCells are instantiated at build time;
  stdcells only through the digital flow. Only processes under $PDK_ROOT are used, and kit files
  are read from there (models, tech and cell LEF, GDS, Liberty, rule decks).
- No ideal element stays in a signed-off block. Benches may use ideal sources and ports.
- Write as the field does: xschem or SPICE, ngspice control scripts, Magic Tcl or KLayout
  Python, Makefiles. Python glues and generates.
- Commit sources, small views, datasheets and short reports; never GDS, waveforms or extraction
  output (build products under build/, git-ignored).
- A limit never changes: every limit of the brief's table stands as written. Waive no DRC or LVS
  rule. Build no server.
- Process facts are read from the kit at run time or cited to the kit file; never invented.
- Name no process or kit that is not on this machine, in code, docs or tests. A test of a wrong
  kit name uses the made-up name `nokit`.
- Reference documents are in ../shared/refs/ (INDEX.md). Compare with their tables; never pass a
  test by their numbers.

## Rules of this workplace
- Ask a registry only for packages that the project imports, never for another project's source
  or test data. What was refused is not asked for again by another name, route or site.
- Never compile with -march=native: gcc 12.2 miscompiles under it on some hosts.
- End only processes you started, by their id.

## The unmet list (brief)
- One committed list holds every figure not yet met (block, figure, corner, limit, best measured,
  the attempts with commit and date) and every row, block, cell, size and planted fault of the
  brief that is not built yet. CI prints it at the end of every run. It is empty only when
  everything is built and met.
- A test of a listed figure may be an expected failure only through that list. Nothing else is
  skipped or xfailed; a missing tool is an install step, not a skip.
- No release is cut while the list holds a row, except a row that analysis and three recorded
  attempts show out of reach: it stays printed as unmet with its best figure.

## Tests and gates
- Tests assert real figures from real simulations and real DRC/LVS reports. A planted fault is a
  real edit of the real netlist or GDS, and its test fails if the check stops catching it.
- Every gate has a case just past its limit, for each side and kind, that must fail (each spec
  row min and max, a DRC width or space one grid under, an LVS size one grid off, the geometry
  check), and a case just inside that must pass.
- A test compares the SDC, derates, limits and corner pairings (MOS/CAP/RES, stdcell and RC
  corners) that the flows use with the spec's values.
- Each reported figure, and each Liberty entry type where a Liberty view exists, is compared with
  an independent simulation, tightly enough to catch a factor of 2, a swapped edge or sense, and
  min for max.
- One run folder per worker, one thread per ngspice run (`set num_threads=1`; ngspice ignores
  OMP_NUM_THREADS), fixed seeds, limits by count and not by seconds.
- Commit every fixture: inputs the project writes in tests/cases/, files from elsewhere in
  tests/fixtures/. .gitignore hides build/, .spef, .def, .log.
- Speed goes in `make bench` (a short table of ratios), never in a timed test.

## How work gets done
- Take one issue at a time, the one that unblocks the most. Where an issue is silent, build what
  a circuit designer using this compiler would expect.
- Stop once `.ci/run` is green on a clean clone of main with ../shared beside it; resolve the
  issue with a closing note: measured figures (figure, limit, per corner, margin), the command
  that reproduces them, and what was left and why. Report only what you ran.
- README: two set-up commands on a fresh machine, `make` (venv, then the default size built and
  signed off) and `make test`. `.ci/run` calls `make test`, installs everything it uses (apt
  packages too, after `apt-get update`), passes with an empty HOME, ends within 60 min on 2 cores.
- Bad input gets a clear one-line error and a non-zero exit; a failed or interrupted build leaves
  nothing half-written.
- Commit early, with honest messages.

## Shape of the code
One folder per block holding its generator, layout, benches and datasheet rows; one module that
reads the kit (dutile/kit.py); one sign-off package (dutile/signoff); one spec table and checker
(spec/spec.yaml, dutile/spec.py); a Makefile a designer reads top to bottom. A block imports
what is below it, never a block above it.

## The unmet list (how the project keeps it)
- spec/unmet.yaml holds every figure not yet met (block, spec row id, corner, best measured with
  commit and date, attempts) and everything of the brief not built (`figure: not built`). The
  limit is read from spec/spec.yaml, never restated. `dutile unmet` (`make unmet`) prints it;
  `make test` prints it after the CI summary, ending `unmet: K rows`.
- A test of a listed figure is an expected failure only through the list: `@unmet("row.id")`
  or `pytest.param(..., marks=unmet("row.id"))` from tests/unmet.py (strict xfail while listed;
  a listed figure that passes fails CI until its row is removed). tests/test_unmet.py fails on
  any other skip, skipif, xfail or importorskip in tests/. A missing tool is an install step.
- `make release` tags v<dutile.__version__> and refuses while the list holds a row, except rows
  with `out_of_reach: true`, which need three recorded attempts and an `analysis` paragraph.

## Facts measured on these machines
- ngspice + kit models: copy the kit .spiceinit into each run directory, PDK=ihp-sg13g2
  (dutile.kit.prepare_spice_rundir / run_ngspice do this).  ngspice 45 ignores OMP_NUM_THREADS
  and runs 2 threads: the copied .spiceinit ends with `set num_threads=1` (measured on the
  running process: 2 threads without it, 1 with it; tests/test_kit.py).
- External tools run through dutile.kit.run_tool: output streamed to a log, no wall-clock
  limit (a correct run is never failed by time; loops are bounded by counts); a run ended from
  outside (Ctrl-C, SIGTERM) ends the tool's process group and reports one line with the log. `.lib cornerMOSlv.lib mos_tt|mos_ff|mos_ss`
  (and `_mismatch`), `cornerCAP.lib cap_typ|cap_bcs|cap_wcs`, `cornerRES.lib res_typ|res_bcs|res_wcs`.
  rppd has 3 terminals (p n bulk).
- Fixed-seed MC: compute the seed into a vector, `setseed $&seed`, `reset`, then the analysis.
  Mismatch draws are per instance: separate instances for unit cells, not m=N.
- ngspice 45 `sp` works with `V... portnum 1 z0 50`; `let Rbase = 50` before `wrs2p`.
- vlsirtools 7.0.0 cannot read ngspice 45 raw headers: write own decks, read `wrdata` output.
  Hdl21 sizes must carry prefixes (`2*µ`), bare numbers are metres.
- OpenVAF: no parameter arrays; `case` lookups; `pre_osdi` inside `.control`.
- klayout.db can instantiate the kit PCells (SG13_dev) — dutile.kit.pcell(). DTrans(DVector(x, y)).
- Kit DRC/LVS under /opt/eda/bin/python (dutile.signoff). Density only for a finished tile.
  A lone cell needs a substrate tap within 20 um (LU.b); ptap1 then appears in LVS as a device.
- Inductor LVS: device `inductor` (3 terminals, substrate last) from TopMetal inside IND 27/0, port
  boxes 27/2, labels LA/LB on 27/25, text `inductor2` on 63/0; compares w, s, d, nr_r (TopMetal2
  polygon count). Spiral in its own subcell. cmim compares area and perimeter; MOS total W and L.
- Magic `extresist` segfaults when both spiral port labels sit on one net: extract C with Magic,
  take spiral R and L from our model, do not count Cox twice.
- Decoder: short Yosys + OpenROAD script; Magic `lef write -hide`; TMPDIR=/tmp for yosys abc.
- Generators: Hdl21 (ihp-hdl21, in the project's venv) where it serves; plain netlists and
  klayout.db otherwise.  Yosys has read_slang built in (no `-m slang`); $PYTHON_EXE has the
  klayout module; the digital flow's `make lvs` fails as installed (use the kit's run_lvs.py).
