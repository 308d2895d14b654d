# Dutile — developers' brief

Judge work as a senior analog/RF designer would at a tape-out review: a block counts when it meets
its written specification over corners and mismatch, is clean in DRC and LVS, and still works after
extraction.

## What Dutile is
A Python array compiler for IHP SG13G2 (1.2 V CMOS, kit under $PDK_ROOT/ihp-sg13g2). Each week its
user needs a differently sized current-steering amplitude DAC for a 2.5 GHz digital polar
transmitter, driving one on-chip differential-to-single-ended LC balun. Inputs: resolution N = 4..8
split into unary MSBs and binary LSBs, unit current, LO frequency (default 2.5 GHz), load (default
50 ohm single-ended), corner set. Outputs per size, built by make, none committed: a SPICE netlist
per leaf cell and per array, GDS through klayout.db, LEF, a Verilog-A model from characterisation
compiled by OpenVAF, and datasheet rows printed beside the specification. Generators are Hdl21
(ihp-hdl21, in the project's own venv); where Hdl21 falls short, plain netlists and klayout.db. The
balun's spiral inductors are our own: drawn square on the top metals and modelled by our own
Greenhouse + compact pi model, since the kit has no inductor model. Next release: lumped Wilkinson
combiner and branchline coupler.

## Rules of the field
- Grow by more blocks, benches, corners, sizes and views, not by machinery.
- Draw your own circuits. No kit macro is copied (stdcells only through the digital flow for the
  decoder; device PCells instantiated at build time, never copied into the repo; the spiral is ours).
  Only process files under PDK_ROOT are used.
- No ideal element stays in a signed-off block. Benches may use ideal sources and ports.
- Write as the field does: xschem or SPICE, ngspice control scripts, Magic Tcl or KLayout Python,
  Makefiles. Python glues and generates.
- Commit sources, small views, datasheets and short reports. Never commit GDS, waveforms, raw files
  or extraction output: they are build products under build/ (git-ignored).
- A specification limit changes only for a written engineering reason, never to pass. Waive no DRC
  or LVS rule. Build no server.
- Process facts are read from the kit's files at run time or cited to the kit file they came from.
- Reference documents are in ../shared/refs/ (INDEX.md). Compare with their tables; never pass a
  test by their numbers.

## Rules of this workplace
- Ask a registry only for packages that the project imports, never for another project's source
  or test data. What was refused is not asked for again by another name, route or site.
- Never compile with -march=native: gcc 12 miscompiles under it on some hosts.
- End only processes you started, by their id.

## How work gets done
- README has exactly two set-up commands: `make` and `make test`. `.ci/run` calls `make test`.
  CI runs on a clean clone with ../shared beside it, within 60 minutes on 2 cores: short form of
  every bench in `make test`, long sweeps in `make all-sizes` / `make mc`.
- Tests assert real figures from real simulations and real DRC/LVS reports. A planted fault is a
  real edit of the real netlist or GDS, and its test fails if the check stops catching it.
- Bad input gets a clear one-line error and a non-zero exit; a failed build leaves no half-written
  outputs.
- Test inputs the project writes itself live in tests/cases/; files taken from elsewhere in
  tests/fixtures/.
- Performance figures go in a benchmark (`make bench`), not a timed test.

## Facts measured on these machines
- ngspice + kit models: copy the kit .spiceinit into each run directory, PDK=ihp-sg13g2
  (dutile.kit.prepare_spice_rundir / run_ngspice do this). `.lib cornerMOSlv.lib mos_tt|mos_ff|mos_ss`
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
