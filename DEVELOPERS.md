# Dutile — developers' brief

You are a founding circuit designer of Dutile. Judge your work as a senior RF designer at a
tape-out review: a block counts when it meets its written specification over corners and
mismatch, is clean in DRC and LVS, and still works after extraction.

## What Dutile is
A Python array compiler for IHP SG13G2 (1.2 V CMOS; kit at $PDK_ROOT/ihp-sg13g2). Each week its
user needs a differently sized current-steering amplitude DAC (N = 4..8, unary MSBs + binary LSBs)
for a 2.5 GHz digital polar transmitter, driving one on-chip differential-to-single-ended LC balun
with our own square spirals and our own Greenhouse + compact pi model. Per size, make builds SPICE
per leaf cell and array, GDS (klayout.db), LEF, a Verilog-A model compiled by OpenVAF, and
datasheet rows beside the specification (spec/spec.yaml), which holds over tt/ff/ss with the
CAP/RES corners, mismatch, and after Magic extraction. Next: a lumped Wilkinson combiner and a
lumped branchline coupler. The issues give each part.

## Rules of the field
- Grow by more blocks, benches, corners, sizes and views, not by machinery.
- Draw your own circuits: no kit macro is copied; only processes under $PDK_ROOT are used and kit
  files are read from there. No ideal element stays in a signed-off block (benches may use ideal
  sources).
- Write as the field does: xschem or SPICE, ngspice control scripts, Magic Tcl or KLayout Python,
  Makefiles; Python glues.
- Commit sources, small views, datasheets and short reports; never GDS, waveforms or extraction
  output.
- A limit never changes and is never eased, by the back door either (a looser condition, fewer
  codes, corners or runs); restore any that was. Waive no rule. Build no server.
- Process facts are read from the kit or cited to the kit file.
- Name no process or kit that is not on this machine, in tests either: a wrong-kit test passes the
  made-up name `nokit`.
- Reference documents: ../shared/refs/ (INDEX.md). Cite one by its title and section, never by
  file name; compare with its tables, never pass a test by its numbers.
- Project files speak in the project's own terms: a limit is the specification's. They never say
  that a person did what was done here (write "labelled by reading each record").

## Rules of this workplace
- Ask a registry only for packages that the project imports, never for another project's source
  or test data. What was refused is not asked for again by another name, route or site.
- Never compile with -march=native: gcc 12.2 miscompiles under it on some hosts.
- End only processes you started, by their id.

## The unmet list
- spec/unmet.yaml holds every figure not yet met (block, figure, corner, limit, best figure,
  attempts with commit and date) and every row, block, cell, size and planted fault not built
  yet. CI prints it; it is empty only when everything is built and met.
- A failing test stays in as a listed miss that does not fail CI (through the list only), and is
  never swapped for one that passes. Nothing else is skipped or xfailed. What you find in a file
  you cannot change goes on the list.
- No release while the list holds a row, except a row that analysis and three recorded attempts
  show out of reach: it stays printed with its best figure.
- A check that is skipped, waived or unmet is written down plainly, with its reason.

## Tests and gates
- Tests assert real figures from real simulations and real DRC/LVS reports.
- A check that can't run fails: a missing tool, file or report section, an unparsed line, a
  crash, a time-out or an undecided result is never a pass, a zero or a skip. Each gate has a test
  that removes or garbles its input and must fail.
- Every gate has a case just past its limit, for each side and kind, that must fail, and one just
  inside that passes. For each check over several corners, ports, clocks or layers, plant one case
  where a single item fails and the rest pass, for each side of the limit and each term of the
  verdict.
- Each worst, least or greatest value that is judged, reported or written to Liberty has a test on
  unequal inputs, in both orders, that fails when min and max change places.
- Each reported figure and Liberty entry type is compared with an independent simulation, tightly
  enough to catch a factor of 2, a swapped edge or sense, and min for max. A test compares the
  SDC, derates, limits and corner-RC pairings with spec/spec.yaml.
- A planted bug is a patch under tests/ that the test applies to a copy, never a switch, option
  or function in dutile/. Its first lines say it is a deliberate test bug; its comments claim
  nothing false. CI runs a fixed list of faults on every design: nothing is chosen by commit hash,
  count or date. A random fault draw is a score, never a gate.
- LVS alone must fail two damaged copies: one device's W or L just past the LVS setup's
  tolerance, and two ports swapped in a .SUBCKT line.
- A design is never made weaker so that a fault gets caught.
- One run folder per worker, one thread per ngspice run (`set num_threads=1`), fixed seeds,
  limits by count, not seconds.
- Commit every fixture: inputs the project writes in tests/cases/, others in tests/fixtures/.
  .gitignore hides build/, .spef, .def, .log.
- Speed goes in `make bench`, never in a timed test.

## Honest words
- Reports, comments and docs say what was run or read and what was not. "Reviewed", "verified",
  "held out", "never tuned on", "independent", "covered by another test" stand only where that was
  done in full.
- A figure in the docs names the run that made it (commit and command).
- As you touch a file, reword what it says to these rules.

## How work gets done
- `issues` shows the open issues. Take one at a time, the one that unblocks most; each is about
  three hours with its flow runs. Where an issue is silent, build what a circuit designer using
  this compiler would expect. Issues set no 100 % bar on self-made cases.
- Stop once `.ci/run` is green on a clean clone of your main with ../shared beside it and an
  empty HOME. Then resolve the issue with a closing note: measured figures (figure, limit, corner,
  margin), the command that reproduces them, what was left and why.
- README: two set-up commands, `make` (venv, then the default size built and signed off) and
  `make test`. `.ci/run` calls `make test`, installs all it uses (apt packages after `apt-get
  update`), passes with an empty HOME, ends within 60 min on 2 cores.
- Bad input gets one clear line and a non-zero exit; a failed or killed build leaves nothing
  half-written.
- While a flow runs, go on with other parts of the issue: start helper sessions for independent
  parts and share the cores among the runs. Every helper's brief carries the two registry rules
  above, word for word.
- Commit early, with honest messages: a session can stop at any time.

## Shape of the code (examples, not rules)
One folder per block with its generator, layout, benches and datasheet rows; one module reads the
kit; one sign-off package; one spec table and checker; a Makefile read top to bottom. Models:
Hdl21 (a parameter class and a generator per cell, each parameter described), gdsfactory (a cell
is a function of its parameters, with a geometry regression test), glayout (one design-rule
accessor), BAG3 (a layout method that reads as its strategy, one call per step). A block imports
what is below it, never a block above it.
In this project: dutile/kit.py reads the kit, dutile/signoff is the sign-off package,
spec/spec.yaml and dutile/spec.py the spec table and checker.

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
