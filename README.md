# Dutile

A Python array compiler for IHP SG13G2: current-steering amplitude DACs (N = 4..8, unary MSBs +
binary LSBs) for a 2.5 GHz digital polar transmitter, driving an on-chip differential-to-single-ended
LC balun with our own spiral inductors. See DEVELOPERS.md for how the code is laid out, how to run each stage and test, and the rules.

## Set-up on a fresh machine

```
make
make test
```

`make` creates the project venv (`.venv`, Python 3.11, pinned `requirements.txt`) if missing, then
builds the default size (N = 6, `build/n6m4/`) through every stage and ends with its verdict
(`build/n6m4/verdict.md`): DRC and LVS of every stage that signs off, and every row of the
specification (spec/spec.yaml) at tt, ff and ss, schematic and after extraction, with its worst
corner and margin.  The tile does not meet every row yet: each row it misses is on the unmet list
(spec/unmet.yaml) with its best figure.  `make` exits 0 when every stage ran, DRC and LVS are
clean and every missed row is listed; it exits non-zero otherwise.  An exit 0 is therefore a
build whose misses are all known, not a signed-off tile: the tile is signed off when the unmet
list holds no row of its size.

`make test` runs the short form of every bench.  It builds the default size's array and runs the
product's balun stage against it in the test session (the balun's committed design, tests/cases,
must carry the key this tree computes, or the test that compares them fails; the balun's
design loops read the DAC admittance rounded as that key holds it, so one key is one design, and
a test runs both loops from nothing on an admittance moved inside the key's rounding and must get
the committed design), then holds every
row of the specification, schematic and extracted, at tt, ff and ss on a short code list
(1 2 4 32 63; the schematic at tt on the specification's short list 0 1 2 3 4 8 16 32 48 63 with a
2-run fixed-seed Monte Carlo; S22 at full code; the routed decoder's supply at each corner).  A
row that fails there fails CI unless it is on the unmet list, and a listed row that passes
fails CI until its row is removed.  `make` judges the same rows on the specification's short
code list at every corner (S22 at mid and full code) with a 5-run Monte Carlo; the two code lists
can judge one row differently (a best-fit INL over five codes is not the one over ten), and a
miss of either is on the unmet list.

`make test` ends with the unmet list: every figure of the specification not yet met and
everything not yet built, last line `unmet: K rows`.

Other targets: `make unmet`, `make release` (refused while the unmet list holds a row),
`make all-sizes`, `make mc`, `make bench`, `make clean`. The kit is taken from
`$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`).
