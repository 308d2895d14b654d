"""Common-centroid switching order (dutile/array/order.py): every code of every accepted
msb keeps the on-cell centroid within one pitch of the array centre, and the order beats
a plain row-by-row order on linear and quadratic process gradients (1 % across the array)."""
import pytest

from dutile.array.order import (centroid_distances, dummy_site, order, render, row_by_row, table,
                                worst_inl)
from dutile.params import DacSpec

MSBS = range(2, 9)


def shape(m):
    return DacSpec(bits=max(m, 4), msb=m).matrix_shape()


@pytest.mark.parametrize("m", MSBS)
def test_order_is_a_permutation_of_the_unit_sites(m):
    R, C = shape(m)
    seq = order(R, C)
    assert len(seq) == 2 ** m - 1 == len(set(seq))
    allsites = {(r, c) for r in range(R) for c in range(C)}
    assert set(seq) | {dummy_site(R, C)} == allsites
    # the dummy touches the array centre
    r, c = dummy_site(R, C)
    assert abs(r - (R - 1) / 2) <= 0.5 and abs(c - (C - 1) / 2) <= 0.5


def test_centroid_within_one_pitch_for_every_code():
    print("\nmsb  matrix  codes  worst centroid distance (pitch)  [row-by-row]")
    for m in MSBS:
        R, C = shape(m)
        d = centroid_distances(order(R, C), R, C)
        assert len(d) == 2 ** m - 1            # k = 1 .. 2^msb - 1, every code with a cell on
        print(f"{m:3d}  {R:2d}x{C:<3d}  {len(d):5d}  {max(d):.3f}  "
              f"[{max(centroid_distances(row_by_row(R, C), R, C)):.3f}]")
        assert max(d) <= 1.0, f"msb {m}: centroid {max(d):.3f} pitch from the centre"


def test_gradient_inl_better_than_row_by_row():
    rows = table(MSBS, amount=0.01)
    print("\n1 % gradient across the array, worst endpoint-fit INL in unary-cell LSB\n" + render(rows))
    for t in rows:
        if t["msb"] == 2:
            # a 2x2 matrix with a dummy leaves no choice: both orders are the same up to symmetry
            assert t["inl_lin_cc"] <= t["inl_lin_row"] + 1e-12
            assert t["inl_quad_cc"] <= t["inl_quad_row"] + 1e-12
            continue
        assert t["inl_lin_cc"] < t["inl_lin_row"], t
        assert t["inl_quad_cc"] < t["inl_quad_row"], t
    big = [t for t in rows if t["msb"] >= 6]
    # where it matters (64+ sites) the order cancels the gradients by a large factor
    assert all(t["inl_lin_row"] / t["inl_lin_cc"] > 10 for t in big)
    assert all(t["inl_quad_row"] / t["inl_quad_cc"] > 3 for t in big)


def test_gradient_model_against_a_hand_value():
    """2x2, row-by-row (cells at x = -0.5, +0.5, -0.5; dummy at (1,1)), 1 % linear gradient
    along x: currents 0.995, 1.005, 0.995; step = 2.995/3; code 1 sits 0.995 - 0.99833 =
    -0.00333 off the endpoint line -> |INL| = 0.00333/0.99833 = 0.003339 LSB."""
    inl = __import__("dutile.array.order", fromlist=["gradient_inl"]).gradient_inl(
        row_by_row(2, 2), 2, 2, "linear", 0.01, 0.0)
    assert inl == pytest.approx(0.0033389, rel=1e-4)
