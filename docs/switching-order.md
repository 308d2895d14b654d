# Common-centroid switching order of the unary matrix

Code: `dutile/array/order.py`; test: `tests/test_order.py`
(`pytest -s tests/test_order.py` prints both tables below).

## What it is
`order(rows, cols)` gives the 2^msb - 1 unit-cell sites `(row, col)` in switching order:
thermometer output `T[j]` of the decoder (`docs/decoder.md`) drives the cell at
`order(rows, cols)[j]`, so code k turns on the first k sites. The matrix is
`DacSpec.matrix_shape()`: 2^(msb//2) rows x 2^(msb - msb//2) columns, 2^msb sites. The one
site left out is the dummy, `dummy_site(rows, cols)`.

## Construction
* **Pairs.** Each site is paired with its point reflection through the array centre,
  (r, c) <-> (R-1-r, C-1-c). A pair switched on together adds nothing to any linear gradient
  and keeps the centroid on the centre.
* **Dummy.** The dummy is the centre-touching site at lower row and lower column. Its mirror,
  also touching the centre, is `T[0]`, the first cell switched on. It is the only cell without
  a partner, and it sits 0.707 pitch from the centre, so its offset shrinks as 1/k.
* **Sequence.** A beam search (width 64) picks the remaining pairs and which member of each
  goes first. Its cost is the worst running excess over every code of ten gradient shapes:
  linear at 0, 30, 45, 60, 90 and 135 degrees, plus four quadratic shapes, the bowl
  (u^2+v^2)/2, u^2, v^2 and the saddle u*v. Each shape is scaled to the array. That running
  excess is the endpoint-fit INL each shape causes. Ties go to the pair with the larger
  excess, so the hard pairs are placed early, while there is still room to balance them.
  Every move must keep the centroid of the code it makes within 0.9 pitch of the centre, a
  10 % margin on the one-pitch requirement of issue 6.
* Distances are in cell pitches per axis, sqrt((dx/px)^2 + (dy/py)^2), so the result holds for
  any cell aspect ratio.

## Centroid, every code k = 1 .. 2^msb - 1 (limit: 1 pitch)

Commit 141de36 added both tables; `pytest -q -s tests/test_order.py` prints them.
`PYTHONPATH=. .venv/bin/python -m dutile.array.order` (the same `table()`, in one table) printed the
same figures, every digit, on 5a6c4e9 (dutile/array/order.py unchanged there).

| msb | matrix | codes | worst distance (pitch) | row-by-row |
|---|---|---|---|---|
| 2 | 2x2 | 3 | 0.707 | 0.707 |
| 3 | 2x4 | 7 | 0.707 | 1.581 |
| 4 | 4x4 | 15 | 0.707 | 2.121 |
| 5 | 4x8 | 31 | 0.791 | 3.808 |
| 6 | 8x8 | 63 | 0.745 | 4.950 |
| 7 | 8x16 | 127 | 0.898 | 8.276 |
| 8 | 16x16 | 255 | 0.886 | 10.607 |

## Residual INL of a 1 % process gradient

The unit current is 1 + 0.01 * shape. A linear gradient changes by 1 % from one edge of the
array to the other; the worst of the six angles is shown. For a quadratic gradient, 1 % is the
rise from the centre to the outermost cell; the worst of the four shapes is shown. The INL is
endpoint-fit, worst over all codes, in unary-cell LSB. One unary cell is 2^lsb LSB of the
N-bit DAC, so multiply by 2^lsb for N-bit LSB.
`row` is the plain order: row 0 left to right, then row 1, and so on, with the last site as
the dummy.

| msb | matrix | linear: chosen / row-by-row | quadratic: chosen / row-by-row |
|---|---|---|---|
| 2 | 2x2 | 0.0067 / 0.0067 | 0.0134 / 0.0134 |
| 3 | 2x4 | 0.0086 / 0.0172 | 0.0152 / 0.0162 |
| 4 | 4x4 | 0.0062 / 0.0240 | 0.0141 / 0.0189 |
| 5 | 4x8 | 0.0051 / 0.0508 | 0.0191 / 0.0365 |
| 6 | 8x8 | 0.0056 / 0.0889 | 0.0124 / 0.0535 |
| 7 | 8x16 | 0.0052 / 0.1803 | 0.0142 / 0.1055 |
| 8 | 16x16 | 0.0053 / 0.3388 | 0.0177 / 0.1854 |

Reading the tables:
* A 2x2 matrix with one dummy leaves no choice: up to symmetry, both orders are the same
  sequence, and the test asserts only "not worse" there.
* At msb >= 3 the chosen order is better on both kinds of gradient. From 64 sites up, the test
  asserts a factor of more than 10 on linear gradients and more than 3 on quadratic ones.
* Row-by-row grows with the array as roughly (gradient) x (cells)/8. The chosen order stays
  near one cell's worth of gradient excess, 0.005 to 0.02 LSB per 1 %.
* What remains comes from the single unpaired cell and from a half-switched pair at odd codes.
  For the quadratic shapes, a pair's own excess also remains: a corner pair under a saddle
  gradient adds 2 x 1 %.
* Random mismatch is a separate term, set by the unit-cell area (Pelgrom, see the unit-cell
  sizing). This order does not reduce it.

## Not covered here
* Routing the thermometer lines `T[j]` to the physical sites. That is the array-assembly step.
* The binary LSB cells' positions. They are placed by the array floorplan.
* The dummy ring around the matrix.
