"""The loop budget (retap.loop.budget) on made-up corners: hand arithmetic, the steepest corner
sets the jitter and the longest span the acquisition ratio (in either order of the corners),
and each row's verdict just inside and just past its limit."""
import math

import pytest

from retap.errors import InputError
from retap.kits import get_kit
from retap.loop.budget import LineCorner, loop_budget, steepest_and_flattest
from retap.loop.design import mim_array

KIT = get_kit("sky130")
T = 6.25e-9
A = LineCorner("a", 12e-9, 0.90, 1.80, 0.40e-3)  # steep, 0.9 V span
B = LineCorner("b", 6e-9, 1.10, 1.62, 0.35e-3)  # flat, 0.52 V span
C = LineCorner("c", 9e-9, 0.70, 1.98, 0.50e-3)  # 1.28 V span: the longest, the most current
KW = dict(t_ref_s=T, jpp_max_s=2e-12, lock_max_s=20e-6, icp_min_a=50e-9, current_max_a=1.5e-3,
          area_max_um2=20000.0)


def test_hand_arithmetic():
    b = loop_budget(KIT, [A, B, C], **KW)
    ratio = 2e-12 / (4 * 12e-9 * T)  # 6667 A/F at the steepest corner
    assert b.ratio_max_a_per_f == pytest.approx(ratio)
    units, side, c = mim_array(KIT, 50e-9 / ratio)  # 7.5 pF
    assert b.c_filter_f == pytest.approx(c) and b.c_filter_f >= 7.5e-12 and b.mim_units == units
    assert b.icp_a == pytest.approx(ratio * c) and b.icp_a >= 50e-9
    # the longest span (c, 1.28 V) in half the lock time: N >= 1.28 / (ratio * 10 us) = 19.2
    assert b.n_acq == math.ceil(1.28 / (ratio * 10e-6)) == 20
    assert b.per_corner["c"]["ramp_s"] == pytest.approx(1.28 * c / (20 * b.icp_a))
    assert b.per_corner["a"]["jpp_s"] == pytest.approx(4 * 12e-9 * b.icp_a * T / c) and b.jpp_worst_s <= 2e-12
    assert b.per_corner["b"]["jpp_s"] == pytest.approx(b.per_corner["a"]["jpp_s"] / 2)
    assert b.kvcdl_spread == pytest.approx(2.0) and (b.steepest, b.flattest) == ("a", "b")
    assert b.current_worst_a == pytest.approx(0.50e-3 + 20 * b.icp_a)
    assert all(b.meets.values())


@pytest.mark.parametrize("order", [(A, B, C), (C, B, A), (B, C, A)])
def test_steepest_and_flattest_in_any_order(order):
    s, f = steepest_and_flattest(order)
    assert (s.corner, f.corner) == ("a", "b")
    b = loop_budget(KIT, order, **KW)
    assert (b.steepest, b.flattest) == ("a", "b") and b.n_acq == 20
    assert b.jpp_worst_s == pytest.approx(b.per_corner["a"]["jpp_s"])  # the steepest, not the flattest
    assert b.ramp_worst_s == pytest.approx(b.per_corner["c"]["ramp_s"])  # the longest span


def test_each_row_just_inside_and_just_past():
    b = loop_budget(KIT, [A, B, C], **KW)
    cur, area = b.current_worst_a, b.area_um2
    assert loop_budget(KIT, [A, B, C], **{**KW, "current_max_a": cur * 1.001}).meets["current"]
    assert not loop_budget(KIT, [A, B, C], **{**KW, "current_max_a": cur * 0.999}).meets["current"]
    assert loop_budget(KIT, [A, B, C], **{**KW, "area_max_um2": area * 1.001}).meets["core_area"]
    assert not loop_budget(KIT, [A, B, C], **{**KW, "area_max_um2": area * 0.999}).meets["core_area"]
    # the rest of the core is counted in both rows
    more = loop_budget(KIT, [A, B, C], **{**KW, "other_current_a": 1.0e-3, "other_area_um2": 20000.0 - area + 1})
    assert not more.meets["current"] and not more.meets["core_area"]
    assert more.meets["tracking_jitter_pp"] and more.meets["lock_time"]
    # a filter over the logic rows adds only what lies beyond them
    over = loop_budget(KIT, [A, B, C], **{**KW, "other_area_um2": 15000.0, "filter_over_um2": 1000.0})
    assert over.area_um2 == pytest.approx(15000.0 + b.filter_area_um2 - 1000.0)
    assert loop_budget(KIT, [A, B, C], **{**KW, "other_area_um2": 15000.0,
                                          "filter_over_um2": 1e6}).area_um2 == pytest.approx(15000.0)


def test_refuses_bad_inputs():
    with pytest.raises(InputError):
        loop_budget(KIT, [], **KW)
    with pytest.raises(InputError, match="kvcdl"):
        loop_budget(KIT, [LineCorner("x", 0.0, 0.9, 1.8, 1e-4)], **KW)
    with pytest.raises(InputError, match="below the lock point"):
        loop_budget(KIT, [LineCorner("x", 1e-8, 1.0, 0.9, 1e-4)], **KW)
    with pytest.raises(InputError, match="icp_min_a"):
        loop_budget(KIT, [A], **{**KW, "icp_min_a": math.nan})
