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
builds and signs off the default size into `build/`. `make test` runs the short form of every bench.

`make test` ends with the unmet list (spec/unmet.yaml): every figure of the specification (spec/spec.yaml) not yet met
and everything not yet built, last line `unmet: K rows`.

Other targets: `make unmet`, `make release` (refused while the unmet list holds a row),
`make all-sizes`, `make mc`, `make bench`, `make clean`. The kit is taken from
`$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`).
