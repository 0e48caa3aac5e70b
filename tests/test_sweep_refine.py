"""The delay sweep's slow-end refinement (retap.benches.linebench), without a simulator: where
the 5 % grid jumps from a measured point to no edge at all, points go into that gap until the
curve reaches 2 T/32 per stage, so the loop model covers the period-step range."""
from retap.benches import linebench as lb
from retap.benches.runner import Result


def _res(times_ps: list[float | None]) -> Result:
    """A refinement deck's result: per point, t0 at 0 and out at 4 x the stage delay."""
    pts = {}
    for i, d in enumerate(times_ps):
        p = {"tr_xline_t0": 1e-9}
        if d is not None:
            p["tr_out"] = 1e-9 + lb.SWEEP_TAPS * d * 1e-12
        pts[str(i)] = p
    return Result("x", "tt", points=pts)


def test_gap_found_on_either_side_and_only_when_short():
    starved = {"vctrl_v": [0.8, 0.9, 1.0], "delay_ps": [None, 225.0, 150.0]}
    assert lb.slow_gap(starved) == (0.9, 0.8)
    diff = {"vctrl_v": [0.2, 0.3, 0.4], "delay_ps": [150.0, 225.0, None]}  # slows as vctrl rises
    assert lb.slow_gap(diff) == (0.3, 0.4)
    reached = {"vctrl_v": [0.8, 0.9, 1.0], "delay_ps": [None, 400.0, 150.0]}
    assert lb.slow_gap(reached) is None  # already past 2 T/32 = 390.6 ps
    no_gap = {"vctrl_v": [0.8, 0.9, 1.0], "delay_ps": [300.0, 225.0, 150.0]}
    assert lb.slow_gap(no_gap) is None  # the curve just ends: nothing to refine into
    assert lb.slow_gap({"vctrl_v": [0.8, 0.9], "delay_ps": [None, None]}) is None


def test_refined_points_merge_in_order_and_keep_the_grid():
    sw = {"vctrl_v": [0.8, 0.9, 1.0], "delay_ps": [None, 225.0, 150.0]}
    vs = lb.refine_vctrls(lb.slow_gap(sw))
    assert vs == [0.88, 0.86, 0.84, 0.82]
    m = lb.merge_sweep(sw, _res([260.0, 320.0, 450.0, None]), vs)
    assert m["vctrl_v"] == [0.8, 0.82, 0.84, 0.86, 0.88, 0.9, 1.0]
    assert m["delay_ps"] == [None, None, 450.0, 320.0, 260.0, 225.0, 150.0]
    assert lb.slow_gap(m) is None  # 450 ps reaches 2 T/32
    # a second round narrows the remaining gap when the first still falls short
    m2 = lb.merge_sweep(sw, _res([260.0, 300.0, None, None]), vs)
    assert lb.slow_gap(m2) == (0.86, 0.84)
