"""Every min, max and worst that feeds a verdict or a report in the line benches, the
characterisation, the main job, the study and its hand-over views, on unequal inputs given in
both orders (a min and a max changing places fails one of them), and every check over corners,
edges, taps or seeds with one item just past its limit on each side while the others pass.
No simulator: the reductions are pure functions, and where one sits in a bench its simulator is
replaced by a planted line (issue 27, items 4 and 8)."""
from __future__ import annotations

import math

import numpy as np
import pytest

from retap.benches import characterize as ch
from retap.benches import cells_summary
from retap.benches import code_density
from retap.benches import linebench as lb
from retap.benches import runner
from retap.benches.characterize import spec_limit
from retap.errors import SimulationError
from retap.kits import get_kit
from retap.spec.check import Verdict
from retap.study import main, report, study
from retap.study.handover import build, datasheet

HEADROOM = spec_limit("tap_delay_headroom")  # >= 0.10
DNL = spec_limit("tap_dnl_rms")  # <= 0.3 tap
TAP = spec_limit("tap_delay")  # 195.0 .. 195.61 ps
T_PS = lb.TAP_TARGET_S * 1e12
EPS = 1e-3  # "just past": 0.1 % of the limit


def both_orders(items: dict) -> list[dict]:
    """The same mapping with its items in the given order and reversed."""
    return [dict(items), dict(reversed(list(items.items())))]


# -- a planted line: dead below (or above) a chosen vctrl ---------------------------------------
VDD = 1.8


def planted_sweep(v_die: float, *, dead_above: bool = False, dead=math.inf) -> dict:
    """The 5 % sweep of a line whose edge never comes on one side of v_die (delay `dead`: inf,
    NaN or None as the sweep writes it), starved-like (slower at low vctrl) or diff-like."""
    v = [round(f * VDD, 5) for f in lb.sweep_fracs()]
    d = []
    for x in v:
        if (x > v_die) if dead_above else (x < v_die):
            d.append(dead)
        else:
            d.append(60.0 * (VDD / x) ** 2 if not dead_above else 40.0 * math.exp(2 * x))
    return {"vctrl_v": v, "delay_ps": d}


def planted_probe(v_die: float, calls: list, *, dead_above: bool = False):
    """The full line as working_low sees it: every tap passes both edges only at or above v_die
    (below it for a diff-like line)."""
    def probe(vs):
        calls.append(list(vs))
        return [(v <= v_die) if dead_above else (v >= v_die) for v in vs]
    return probe


@pytest.mark.parametrize("dead", [math.inf, math.nan, None])
def test_planted_line_dead_below_a_level_gives_the_hand_headroom(dead):
    """A line that passes no edge below 0.70 V (sweep: 0.63 V dead, 0.72 V live) locked at
    0.80 V: the sweep's range is 0.72..1.8 V, the headroom (0.80 - 0.72) / 1.08 = 0.0741, not
    the 0.44 to the rails."""
    sw = planted_sweep(0.70, dead=dead)
    w = lb.working_range(sw, 0.80)
    assert (w["v_lo"], w["v_hi"], w["dead_below"], w["dead_above"]) == (0.72, 1.8, 0.63, None)
    h = lb.lock_headroom(0.80, w["v_lo"], w["v_hi"])
    assert h["headroom_frac"] == pytest.approx(0.08 / 1.08)
    assert h["headroom_low_frac"] == pytest.approx(0.08 / 1.08) and h["headroom_high_frac"] == pytest.approx(1.0 / 1.08)
    assert h["working_range_v"] == [0.72, 1.8]
    assert not HEADROOM.holds(h["headroom_frac"])  # the rail figure would pass at 0.44


def test_planted_line_refined_on_the_full_line():
    """The full line dies higher than the short sweep shows (0.731 V; the sweep saw 0.72 V live):
    three probe decks bracket it to (0.80 - 0.63) / 64 from the sweep's dead level and the lock
    point, conservatively (the end found is live, at most one step above the true end)."""
    calls = []
    sw = planted_sweep(0.70)
    w = lb.working_range(sw, 0.80, planted_probe(0.731, calls))
    step = (0.80 - 0.63) / 64
    assert len(calls) == 3 and all(len(c) == 3 for c in calls) and w["probe_decks"] == 3
    assert 0.731 <= w["v_lo"] <= 0.731 + step + 1e-12
    assert w["v_lo_bracket"][0] < 0.731 <= w["v_lo_bracket"][1]
    assert (w["sweep_v_lo"], w["v_hi"]) == (0.72, 1.8)  # the high end never died: not probed
    h = lb.lock_headroom(0.80, w["v_lo"], w["v_hi"])["headroom_frac"]
    hand = (0.80 - 0.731) / (1.8 - 0.731)
    assert (0.80 - 0.731 - step) / (1.8 - 0.731 - step) <= h <= hand  # conservative, within one step


def test_planted_diff_line_dead_above_a_level():
    """A line slower as vctrl rises that passes no edge above 1.25 V (the diff cell): its high
    end is refined on -vctrl; its low end, never seen dead by the sweep, is probed at vctrl = 0
    (live there: the range starts at 0)."""
    calls = []
    sw = planted_sweep(1.25, dead_above=True)
    w = lb.working_range(sw, 1.0, planted_probe(1.21, calls, dead_above=True))
    assert (w["sweep_v_lo"], w["sweep_v_hi"], w["dead_above"], w["dead_below"]) == (0.09, 1.17, 1.26, None)
    step = (1.26 - 1.0) / 64
    assert 1.21 - step - 1e-12 <= w["v_hi"] <= 1.21 and w["v_lo"] == 0.0 and w["probe_decks"] == 4
    assert calls[0] == [0.0] and len(calls) == 4 and all(v > 1.0 for c in calls[1:] for v in c)  # then between lock and dead level
    h = lb.lock_headroom(1.0, w["v_lo"], w["v_hi"])
    assert h["headroom_frac"] == h["headroom_high_frac"] and h["headroom_high_frac"] < h["headroom_low_frac"]


def test_a_low_end_never_seen_dead_is_probed_at_zero():
    """The vi law's floor (SKY130): the sweep sees every level live, so the full line is probed at
    vctrl = 0: live there, the range starts at 0; dead there, the low end is bracketed from 0."""
    sw = planted_sweep(0.0)
    calls = []
    w = lb.working_range(sw, 0.80, planted_probe(-1.0, calls))
    assert w["dead_below"] is None and w["v_lo"] == 0.0 and calls == [[0.0]] and w["probe_decks"] == 1
    calls = []
    w = lb.working_range(sw, 0.80, planted_probe(0.05, calls))
    assert calls[0] == [0.0] and w["probe_decks"] == 4 and 0.05 <= w["v_lo"] <= 0.05 + 0.80 / 64 + 1e-12


def test_working_range_stops_at_dead_levels_on_both_sides():
    sw = {"vctrl_v": [0.2, 0.4, 0.6, 0.8, 1.0, 1.2], "delay_ps": [None, 300.0, 200.0, 150.0, None, 90.0]}
    w = lb.sweep_working_range(sw, 0.7)
    assert (w["v_lo"], w["v_hi"], w["dead_below"], w["dead_above"]) == (0.4, 0.8, 0.2, 1.0)
    # the same sweep given in reverse order
    rev = {k: v[::-1] for k, v in sw.items()}
    assert lb.sweep_working_range(rev, 0.7) == w
    assert lb.sweep_working_range({"vctrl_v": [0.2, 0.4], "delay_ps": [None, None]}, 0.3) is None


@pytest.mark.parametrize("near", ["low", "high"])
def test_lock_near_either_end_of_the_working_range(near):
    """The figure is the smaller side whichever side it is, and one side just past 10 % fails
    while the other has plenty."""
    v_lo, v_hi = 0.7, 1.8
    span = v_hi - v_lo
    for frac, ok in ((0.10 * (1 - EPS), False), (0.10 * (1 + EPS), True), (0.3, True)):
        v = v_lo + frac * span if near == "low" else v_hi - frac * span
        h = lb.lock_headroom(v, v_lo, v_hi)
        side, other = ("headroom_low_frac", "headroom_high_frac")[:: 1 if near == "low" else -1]
        assert h["headroom_frac"] == h[side] and h["headroom_frac"] == pytest.approx(frac) and h[other] > 0.69
        assert HEADROOM.holds(h["headroom_frac"]) is ok, (near, frac)
    # outside the range: negative, never the distance's magnitude
    assert lb.lock_headroom(0.65, v_lo, v_hi)["headroom_frac"] < 0
    assert lb.lock_headroom(1.85, v_lo, v_hi)["headroom_frac"] < 0


def test_working_headroom_min_in_both_orders():
    assert lb.working_headroom(0.8, 0.7, 1.8) == pytest.approx(0.1 / 1.1)
    assert lb.working_headroom(1.7, 0.7, 1.8) == pytest.approx(0.1 / 1.1)
    assert lb.working_headroom(1.0, 0.7, 1.8) == pytest.approx(0.3 / 1.1)
    assert lb.working_headroom(1.5, 0.7, 1.8) == pytest.approx(0.3 / 1.1)
    with pytest.raises(ValueError):
        lb.working_headroom(1.0, 1.8, 0.7)


def _probe_points(live_rise, live_fall, n=lb.N_TAPS):
    """A probe point's measurements: tap k has its rising / falling edge unless listed."""
    nodes = lb.tap_nodes(n)
    p = {}
    for k, node in enumerate(nodes):
        if k not in live_rise:
            p["tr_" + lb._key(node)] = 1e-9 + k * 2e-10
        if k not in live_fall:
            p["tf_" + lb._key(node)] = 4e-9 + k * 2e-10
    return p


def test_probe_needs_both_edges_at_every_tap():
    """One edge lost at one tap (the first or the last, rising or falling) kills the level; a
    point the deck did not report is an error, not a dead line."""
    last = lb.N_TAPS  # the line's output
    pts = {"0": _probe_points((), ()), "1": _probe_points((), (last,)), "2": _probe_points((0,), ()),
           "3": _probe_points((), (0,)), "4": _probe_points((last,), ())}
    res = runner.Result("probe", "tt", points=pts)
    assert lb.read_probe(res, 5) == [True, False, False, False, False]
    with pytest.raises(ValueError, match="no point 5"):
        lb.read_probe(res, 6)


# -- the characterisation: its working range on a planted full line -----------------------------
def _fake_run(v_die):
    """runner.run for probe decks of a line that passes both edges only at or above v_die."""
    def run(kit, template, ctx, corner, *, name, folder=None, **kw):
        pts = {}
        for i, p in enumerate(ctx["points"]):
            pts[str(i)] = _probe_points((), ()) if p["vctrl"] >= v_die else _probe_points((), (lb.N_TAPS,))
        return runner.Result(name, corner.name, points=pts, wall_s=1.0)
    return run


def test_characterize_finds_the_working_range_of_a_planted_line(monkeypatch, tmp_path):
    """The characterisation's own path (working_ranges: probe decks, corners side by side) on a
    line whose full form dies at a chosen level per corner; a probe deck that fails takes its
    corner's headroom with it, with the reason."""
    from retap.cells import starved
    kit = get_kit("sky130")
    cs = kit.corner_set("short")
    by_name = {c.name: c for c in cs}
    die = {cs[0].name: 0.731, cs[1].name: 0.702}
    sweeps = {n: planted_sweep(0.70) for n in die}
    locks = {n: 0.80 for n in die}
    calls = []

    def run(kit_, template, ctx, corner, **kw):
        calls.append(corner.name)
        return _fake_run(die[corner.name])(kit_, template, ctx, corner, **kw)
    monkeypatch.setattr(runner, "run", run)
    jobs_in = lambda jobs: [(*j[:5], {**j[5], "folder": tmp_path / j[5]["name"]}) for j in jobs]  # noqa: E731
    ranges, lost = ch.working_ranges(kit, starved, by_name, sweeps, locks, {}, jobs_in, quiet=True)
    assert not lost and sorted(calls) == sorted([n for n in die for _ in range(3)])
    for n, v in die.items():
        assert v <= ranges[n]["v_lo"] <= v + 0.17 / 64 + 1e-12 and ranges[n]["v_hi"] == 1.8
    # a corner whose probe fails, and one where the sweep shows no live level at the lock
    def failing(kit_, template, ctx, corner, **kw):
        raise SimulationError("starved_probe1", corner.name, "timestep too small")
    monkeypatch.setattr(runner, "run", failing)
    sweeps[cs[1].name] = {"vctrl_v": [0.7, 0.9], "delay_ps": [None, None]}
    ranges, lost = ch.working_ranges(kit, starved, by_name, sweeps, locks, {}, jobs_in, quiet=True)
    assert not ranges and set(lost) == set(die)
    assert "timestep too small" in lost[cs[0].name] and "no live sweep level" in lost[cs[1].name]


# -- characterize: worst over corners -----------------------------------------------------------
def _corner(h_lo, h_hi, *, kv=3e-8, sens=-0.1, cur=4e-4, sub=0.3, dnl=None, lo=0.7, hi=1.8, covered=True):
    span = hi - lo
    d = {"vdd_v": 1.8, "vctrl_lock_v": lo + h_lo * span, "working_range_v": [lo, hi],
         "headroom_low_frac": h_lo, "headroom_high_frac": h_hi, "headroom_frac": min(h_lo, h_hi),
         "kvcdl_s_per_v": kv, "supply_sens_ps_per_mv": sens, "current_a": cur, "subtap_dnl_max_sub": sub,
         "subtap_spacing_ps": 48.8, "tap_delay_coverage": covered}
    if dnl is not None:
        d["mc"] = {"tap_dnl_rms_taps": dnl, "seeds": [1, 2, 3, 4], "seeds_ok": 4, "seeds_failed": 0}
    return d


def test_worst_picks_min_or_max_in_both_orders():
    for per in both_orders({"a": {"x": 1.0}, "b": {"x": 3.0}, "c": {"x": 2.0}}):
        assert ch._worst(per, "x", min) == {"value": 1.0, "corner": "a"}
        assert ch._worst(per, "x", max) == {"value": 3.0, "corner": "b"}


def test_summary_worst_corner_in_both_orders():
    good = _corner(0.40, 0.55, kv=2e-8, sens=0.05, cur=3e-4, sub=0.2, dnl=0.05)
    bad = _corner(0.30, 0.20, kv=5e-8, sens=-0.2, cur=5e-4, sub=0.6, dnl=0.25)
    for per in both_orders({"good": good, "bad": bad}):
        s = ch.summarize({"corners": per, "failed": {}})
        assert s["headroom_low_frac"] == {"value": 0.30, "corner": "bad"}
        assert s["headroom_high_frac"] == {"value": 0.20, "corner": "bad"}
        assert s["headroom_frac"]["value"] == 0.20 and s["headroom_frac"]["corner"] == "bad"
        assert s["headroom_frac"]["working_range_v"] == [0.7, 1.8]
        assert s["kvcdl_s_per_v"]["corner"] == "bad" and s["kvcdl_min_s_per_v"]["corner"] == "good"
        assert s["supply_sens_ps_per_mv"] == {"value": -0.2, "corner": "bad"}  # by magnitude, sign kept
        assert s["current_a"]["corner"] == "bad" and s["subtap_dnl_max_sub"]["corner"] == "bad"
        assert s["tap_dnl_rms_taps"]["value"] == 0.25 and s["tap_dnl_rms_taps"]["corner"] == "bad"
        assert s["headroom_ok"]


def test_summary_dnl_with_a_failed_corner_in_both_orders():
    """A corner whose Monte Carlo gave no figure (NaN) is the worst, whatever comes first."""
    for per in both_orders({"a": _corner(0.4, 0.5, dnl=0.05), "b": _corner(0.4, 0.5, dnl=math.nan)}):
        s = ch.summarize({"corners": per, "failed": {}})
        assert s["tap_dnl_rms_taps"]["corner"] == "b" and math.isnan(s["tap_dnl_rms_taps"]["value"])


@pytest.mark.parametrize("side", ["low", "high"])
def test_headroom_check_over_corners_one_just_past_on_each_side(side):
    """Three corners with room; one of them just under 10 % on one side of its working range."""
    past, inside = 0.10 * (1 - EPS), 0.10 * (1 + EPS)
    for pos in range(3):
        for h, ok in ((past, False), (inside, True)):
            per = {f"c{i}": _corner(0.4, 0.5) for i in range(3)}
            per[f"c{pos}"] = _corner(h, 0.5) if side == "low" else _corner(0.5, h)
            s = ch.summarize({"corners": per, "failed": {}})
            assert s["headroom_ok"] is ok, (side, pos, h)
            assert s["headroom_frac"]["corner"] == f"c{pos}"
            fig = [f for f in ch.figures({"corners": per, "failed": {}}) if f["quantity"] == "tap_delay_headroom"]
            assert [HEADROOM.holds(f["value"]) for f in fig] == [i != pos or ok for i in range(3)]


def test_headroom_check_fails_on_a_missing_or_garbled_corner():
    for garble in ("missing", "nan"):
        per = {"a": _corner(0.4, 0.5), "b": _corner(0.4, 0.5)}
        if garble == "missing":
            for k in ("headroom_frac", "headroom_low_frac", "headroom_high_frac", "working_range_v"):
                per["b"].pop(k)
        else:
            per["b"]["headroom_frac"] = math.nan
        assert not ch.summarize({"corners": per, "failed": {}})["headroom_ok"], garble
    assert not ch.summarize({"corners": {}, "failed": {}})["headroom_ok"]


def test_coverage_band_one_corner_just_past_each_end():
    """Coverage needs 195.3 ps between the delays at 10 % and 90 % of vdd: a corner whose slow
    end is just faster than the target, or whose fast end is just slower, fails alone."""
    def sweep(d10, d90):
        return {"vctrl_v": [0.18, 1.62], "delay_ps": [d10, d90]}
    ok = ch.coverage(sweep(400.0, 100.0), VDD, 0.9)
    assert ok["tap_delay_coverage"] and ok["delay_at_10pct_vctrl_ps"] == pytest.approx(400.0)
    assert not ch.coverage(sweep(T_PS * (1 - EPS), 100.0), VDD, 0.9)["tap_delay_coverage"]  # too fast
    assert not ch.coverage(sweep(400.0, T_PS * (1 + EPS)), VDD, 0.9)["tap_delay_coverage"]  # too slow
    assert not ch.coverage(sweep(400.0, 100.0), VDD, None)["tap_delay_coverage"]  # never crossed
    # either direction (the diff cell is slow at the top)
    assert ch.coverage(sweep(100.0, 400.0), VDD, 0.9)["tap_delay_coverage"]
    for pos in range(3):
        per = {f"c{i}": _corner(0.4, 0.5) for i in range(3)}
        per[f"c{pos}"]["tap_delay_coverage"] = False
        cov = ch.summarize({"corners": per, "failed": {}})["tap_delay_coverage"]
        assert cov["value"] is False and cov["corners_missing"] == [f"c{pos}"]


def test_dnl_figure_names_the_seeds_that_gave_it():
    c = _corner(0.4, 0.5, dnl=0.1)
    c["mc"].update(seeds_ok=3, seeds_failed=1)
    (f,) = [f for f in ch.figures({"corners": {"tt": c}, "failed": {}}) if f["quantity"] == "tap_dnl_rms"]
    assert f["seeds"] == 3 and "1 of 4 seeds failed" in f["note"]


# -- linebench: worst tap and worst edge ---------------------------------------------------------
def _delays(bad_tap: int | None, dnl: float, seeds: int = 8, rng_seed: int = 1, noise: float = 0.01):
    """Seeds x taps delays whose tap `bad_tap` has an rms DNL of exactly `dnl` (its sign
    alternating over seeds, the other taps taking up the difference), others small."""
    rng = np.random.default_rng(rng_seed)
    d = np.full((seeds, lb.N_TAPS), 195e-12) * (1 + noise * rng.standard_normal((seeds, lb.N_TAPS)))
    d = d / d.mean(axis=1, keepdims=True) * 195e-12
    if bad_tap is not None:
        others = [k for k in range(lb.N_TAPS) if k != bad_tap]
        for s in range(seeds):
            x = dnl if s % 2 else -dnl
            d[s] = 195e-12 * (1 - x / (lb.N_TAPS - 1))
            d[s, bad_tap] = 195e-12 * (1 + x)
        d[:, others] *= 1 + noise * rng.standard_normal((seeds, len(others))) / 10
    return d


@pytest.mark.parametrize("bad_tap", [2, 29])
def test_tap_dnl_worst_tap_and_edge_in_both_orders(bad_tap):
    clean, bad = _delays(None, 0), _delays(bad_tap, 0.35)
    for rise, fall, edge in ((bad, clean, "rise"), (clean, bad, "fall")):
        d = lb.tap_dnl({"rise": rise, "fall": fall})
        assert d["tap_dnl_edge"] == edge and d["tap_dnl_worst_tap"] == bad_tap
        assert d["tap_dnl_rms_taps"] == d[f"{edge}_tap_dnl_rms_taps"] > 0.3
        # the dict's order does not matter either
        d2 = lb.tap_dnl({"fall": fall, "rise": rise})
        assert (d2["tap_dnl_edge"], d2["tap_dnl_rms_taps"]) == (edge, d["tap_dnl_rms_taps"])


def test_tap_dnl_edge_without_a_seed_in_both_orders():
    ok = _delays(None, 0)
    for lost in ("rise", "fall"):
        dead = ok.copy()
        dead[:, 5] = math.nan
        per = {"rise": dead, "fall": ok} if lost == "rise" else {"rise": ok, "fall": dead}
        d = lb.tap_dnl(per)
        assert d["tap_dnl_edge"] == lost and math.isnan(d["tap_dnl_rms_taps"])
        assert d["seeds_ok"] == 0 and d["seeds_failed"] == 8


def test_tap_dnl_seed_counts_take_the_worse_edge_in_both_orders():
    ok, one_lost = _delays(None, 0), _delays(None, 0)
    one_lost[3, 7] = math.nan
    for per in ({"rise": one_lost, "fall": ok}, {"rise": ok, "fall": one_lost}):
        d = lb.tap_dnl(per)
        assert (d["seeds_ok"], d["seeds_failed"]) == (7, 1)


@pytest.mark.parametrize("bad_tap", [0, 13, 31])
def test_tap_dnl_one_tap_just_past_the_limit(bad_tap):
    """One tap's rms DNL just over 0.3 fails, just under passes; the other taps are clean."""
    for dnl, ok in ((DNL.a * (1 + EPS), False), (DNL.a * (1 - EPS), True)):
        d = lb.tap_dnl(_delays(bad_tap, dnl, noise=0.0))
        assert d["tap_dnl_worst_tap"] == bad_tap and d["tap_dnl_rms_taps"] == pytest.approx(dnl, abs=1e-4)
        assert DNL.holds(d["tap_dnl_rms_taps"]) is ok
        assert d["tap_dnl_max_abs_taps"] == pytest.approx(dnl, abs=1e-4)
        assert code_density.tap_dnl_rms_worst(_delays(bad_tap, dnl, noise=0.0)) == pytest.approx(dnl)
        # on either edge, the other one clean
        for edge in lb.EDGES:
            per = {e: (_delays(bad_tap, dnl, noise=0.0) if e == edge else _delays(None, 0)) for e in lb.EDGES}
            d = lb.tap_dnl(per)
            assert d["tap_dnl_edge"] == edge and DNL.holds(d["tap_dnl_rms_taps"]) is ok


def test_code_density_worst_tap_in_both_orders():
    good = np.full(32, 195e-12)
    for bad_tap in (0, 31):
        bad = good.copy()
        bad[bad_tap] *= 1.5
        bad *= 195e-12 * 32 / bad.sum()
        w = code_density.tap_dnl_rms_worst([bad] * 8)
        assert w == pytest.approx(np.abs(code_density.tap_dnl(bad)).max()) and w > 0.3


def test_code_density_worst_bin_in_both_orders():
    """One bin 40 % wide at the start or at the end of the period: the worst DNL is that bin's."""
    t = 1 / 160e6
    for k in (0, 127):
        w = np.full(128, 1.0)
        w[k] = 1.4
        edges = np.concatenate([[0.0], np.cumsum(w)[:-1]]) * t / w.sum()
        r = code_density.code_density(edges, t, hits=400_000)
        # the wide bin's DNL: its width over the mean width, 1.4 / (128.4 / 128), less one
        assert int(np.argmax(np.abs(r["dnl"]))) == k and r["dnl_max_lsb"] == pytest.approx(1.4 * 128 / 128.4 - 1, abs=0.06)
        # the INL steps by that much across it: the largest |INL| is about the same, at either end
        assert r["inl_max_lsb"] == pytest.approx(np.abs(r["inl"]).max()) and r["inl_max_lsb"] > 0.3


def _mc_result(seed_rows: dict) -> runner.Result:
    pts = {}
    for s, d in seed_rows.items():
        t = np.concatenate([[1e-9], 1e-9 + np.cumsum(d)])
        pts[f"s{s}"] = {**{"tr_" + lb._key(n): float(x) for n, x in zip(lb.tap_nodes(lb.N_TAPS), t)},
                        **{"tf_" + lb._key(n): float(x) + 3e-9 for n, x in zip(lb.tap_nodes(lb.N_TAPS), t)}}
    return runner.Result("mc", "tt", points=pts)


def test_read_mc_keeps_seed_order_whatever_the_decks_order():
    rows = _delays(11, 0.2, seeds=4)
    a, b = _mc_result({1: rows[0], 2: rows[1]}), _mc_result({3: rows[2], 4: rows[3]})
    for results in ([a, b], [b, a]):
        got = lb.read_mc(results, [1, 2, 3, 4])
        assert np.allclose(got["rise"], rows) and np.allclose(got["fall"], rows)
    # a seed no deck reported is a failed row, never dropped
    got = lb.read_mc([a], [1, 2, 3])
    assert np.isnan(got["rise"][2]).all() and lb.tap_dnl(got)["seeds_failed"] == 1


def test_slow_end_gap_found_from_the_slowest_point_in_both_directions():
    """The sweep's refinement starts from its slowest measured point, at either end."""
    up = {"vctrl_v": [0.5, 0.6, 0.7, 0.8], "delay_ps": [None, 300.0, 200.0, 100.0]}
    down = {"vctrl_v": [0.5, 0.6, 0.7, 0.8], "delay_ps": [100.0, 200.0, 300.0, None]}
    assert lb.slow_gap(up) == (0.6, 0.5) and lb.slow_gap(down) == (0.7, 0.8)


def test_crossing_either_direction():
    v = [0.5, 1.0, 1.5]
    down = lb.crossing(v, [400.0, 150.0, 100.0], T_PS)
    up = lb.crossing(v, [100.0, 150.0, 400.0], T_PS)
    assert 0.5 < down < 1.0 and 1.0 < up < 1.5


# -- the main job ------------------------------------------------------------------------------
def _run():
    from retap import runcfg
    return runcfg.from_dict({"kit": "sky130", "corners": "short", "seeds": [1, 2, 3, 4]})


def test_main_job_headroom_is_the_working_range_figure_in_both_orders():
    """Low side smaller at one corner, high side smaller at the other: each corner's figure is
    its smaller side; a corner without a working range has no figure, with the reason."""
    a, b = _corner(0.12, 0.7), _corner(0.6, 0.09)
    none = {"vdd_v": 1.8, "vctrl_lock_v": 0.8, "delay_vs_vctrl": {}}
    for corners in both_orders({"a": a, "b": b, "old": none}):
        res = main.results(_run(), {"cell": "starved", "corners": corners, "failed": {}}, {"corners": {}})
        h = {f["corner"]: f for f in res["figures"] if f["quantity"] == "tap_delay_headroom"}
        assert h["a"]["value"] == 0.12 and h["b"]["value"] == 0.09
        assert "working range 0.7..1.8 V" in h["a"]["note"]
        assert h["old"]["value"] is None and "no working range" in h["old"]["note"]
    lines = main.working_range_lines({"corners": {"a": a, "old": none}, "failed": {"old": "working range: no deck"}})
    assert "working range 0.7..1.8 V" in lines[0] and "headroom 0.120" in lines[0]
    assert lines[1] == "old: no working range (working range: no deck)"


def test_main_job_supply_range_and_dnl_label_in_both_orders():
    lo, hi = dict(_corner(0.4, 0.5, dnl=0.1), vdd_v=1.62), dict(_corner(0.4, 0.5), vdd_v=1.98)
    lo["mc"].update(seeds_ok=3, seeds_failed=1)
    for corners in both_orders({"lo": lo, "hi": hi, "nom": _corner(0.4, 0.5)}):
        res = main.results(_run(), {"cell": "starved", "corners": corners, "failed": {}}, {"corners": {}})
        (sr,) = [f for f in res["figures"] if f["quantity"] == "supply_range"]
        assert sr["value"] == [1.62, 1.98]
        (dnl,) = [f for f in res["figures"] if f["quantity"] == "tap_dnl_rms"]
        assert dnl["corner"] == "lo (3 seeds)" and "1 of 4 seeds failed" in dnl["note"]


def test_loop_design_reductions_in_both_orders():
    def c(kv, lock, fastest_ps):
        return {"kvcdl_s_per_v": kv, "vdd_v": 1.8, "vctrl_lock_v": lock,
                "delay_vs_vctrl": {"vctrl_v": [0.8, 1.8], "delay_ps": [300.0, fastest_ps]}}
    t_ref = 1 / 160e6
    for corners in both_orders({"steep": c(5e-8, 1.0, 100.0), "flat": c(2e-8, 0.7, 60.0)}):
        assert main.steepest(corners) == "steep"
        span, v_span = main.design_spans(corners, t_ref)
        assert span == pytest.approx(t_ref - 60e-12 * 32) and v_span == pytest.approx(1.1)
    for per in both_orders({"a": {"locked": True, "lock_time_s": 5e-6}, "b": {"locked": True, "lock_time_s": 9e-6}}):
        assert main.slowest_lock_s(per) == 9e-6
    for per in both_orders({"a": {"locked": True, "lock_time_s": 5e-6}, "b": {"locked": False, "lock_time_s": None}}):
        assert main.slowest_lock_s(per) is None


# -- cells summary -----------------------------------------------------------------------------
def test_cells_summary_reductions_in_both_orders():
    a = {"kvcdl_s_per_v": 5e-8, "vdd_v": 1.8, "vctrl_lock_v": 1.2, "delay_slope_s_per_v": -5e-8}
    b = {"kvcdl_s_per_v": 2e-8, "vdd_v": 1.8, "vctrl_lock_v": 0.7, "delay_slope_s_per_v": -2e-8}
    for per in both_orders({"a": a, "b": b}):
        assert cells_summary.design_corners(per) == (5e-8, pytest.approx(1.1))
    # the diff cell ramps from vctrl = 0: its span is the lock vctrl itself
    d1, d2 = dict(a, delay_slope_s_per_v=5e-8, vctrl_lock_v=0.3), dict(b, delay_slope_s_per_v=2e-8, vctrl_lock_v=0.9)
    for per in both_orders({"a": d1, "b": d2}):
        assert cells_summary.design_corners(per) == (5e-8, 0.9)


def test_cells_summary_section_in_both_orders():
    kit = get_kit("sky130")
    good, bad = _corner(0.4, 0.5, lo=0.72), _corner(0.3, 0.06, lo=0.74)
    for c in (good, bad):
        c.pop("kvcdl_s_per_v")  # no loop design: the section needs no layout
    good["vctrl_lock_v"], bad["vctrl_lock_v"] = 1.1, 0.8
    for per in both_orders({"good": good, "bad": bad}):
        char = {"corners": per, "failed": {}}
        char["summary"] = ch.summarize(char)
        text = cells_summary.cell_section(kit, "starved", char)
        assert "| lock-point vctrl | 0.800 .. 1.100 V |" in text
        assert "0.060 (bad; working range 0.740..1.800 V)" in text


# -- the study -----------------------------------------------------------------------------------
def test_loop_worst_in_both_orders():
    a = {"locked": True, "lock_time_s": 9e-6, "static_phase_error_s": -8e-12, "jitter_pp_s": 1e-12, "period_step_ok": True}
    b = {"locked": True, "lock_time_s": 5e-6, "static_phase_error_s": 3e-12, "jitter_pp_s": 1.5e-12, "period_step_ok": False}
    for cs in both_orders({"a": a, "b": b}):
        w = study.loop_worst({"corners": cs})
        assert w["lock_time_us"] == pytest.approx(9) and w["static_phase_error_ps"] == pytest.approx(8)
        assert w["jitter_pp_ps"] == pytest.approx(1.5) and not w["period_step_ok"] and w["locked_all"]


def _figs(quantity, values: dict):
    return {"kit": "sky130", "figures": [{"quantity": quantity, "corner": c, "value": v} for c, v in values.items()]}


@pytest.mark.parametrize("quantity, good, worse, worst", [
    ("current", 1.0, 1.2, 1.4),                   # <= limit: the largest is the worst
    ("tap_delay_headroom", 0.5, 0.3, 0.2),        # >= limit: the smallest
    ("tap_delay", 195.3, 195.5, 195.05),          # band: the least room to either end
    ("static_phase_error", 1.0, -5.0, 8.0),       # |x|: the largest magnitude
])
def test_row_summary_worst_corner_in_both_orders(quantity, good, worse, worst):
    for vals in both_orders({"good": good, "worse": worse, "worst": worst}):
        (r,) = [r for r in study.row_summary(_figs(quantity, vals)) if r["quantity"] == quantity]
        assert r["worst_corner"] == "worst" and r["status"] == "PASS", r


@pytest.mark.parametrize("quantity, past", [
    ("current", [1.5 * (1 + EPS)]),
    ("tap_delay_headroom", [0.10 * (1 - EPS)]),
    ("tap_delay", [195.0 - 0.01, 195.61 + 0.01]),
    ("static_phase_error", [-10.01, 10.01]),
])
def test_row_summary_one_corner_just_past_each_side(quantity, past):
    inside = {"current": 1.0, "tap_delay_headroom": 0.4, "tap_delay": 195.3, "static_phase_error": 0.0}[quantity]
    for x in past:
        for pos in range(3):
            vals = {f"c{i}": inside for i in range(3)}
            vals[f"c{pos}"] = x
            (r,) = [r for r in study.row_summary(_figs(quantity, vals)) if r["quantity"] == quantity]
            assert r["status"] == "FAIL" and r["failing_corners"] == [f"c{pos}"] and r["worst_corner"] == f"c{pos}"
    # two failing corners: the one further past is the worst, in both orders
    if len(past) == 1:
        further = past[0] * (1 + 10 * EPS) if quantity == "current" else past[0] * (1 - 10 * EPS)
        for vals in both_orders({"a": past[0], "b": further, "c": inside}):
            (r,) = [r for r in study.row_summary(_figs(quantity, vals)) if r["quantity"] == quantity]
            assert r["worst_corner"] == "b"


def test_rank_smallest_passing_core_in_both_orders():
    def e(area_um2, ok=True):
        a = area_um2 * 1e-6
        return {"rows": [{"quantity": "core_area", "unit": "mm2", "limit": "<= 0.02", "measured": a,
                          "status": "PASS" if ok else "FAIL", "worst_corner": "layout", "margin": 0.02 - a,
                          "corners": 1, "failing_corners": [] if ok else ["layout"], "note": None}]}
    for cells in both_orders({"big": e(15000), "small": e(12000), "smallest_failing": e(9000, ok=False)}):
        r = study.rank({"sky130": cells})
        assert r["winner"] == "small" and [x["cell"] for x in r["per_kit"]["sky130"]][:2] == ["small", "big"]
    # nobody meets the table: the best is the one with fewest failing rows, then the smaller core
    two_fails = e(8000, ok=False)
    two_fails["rows"].append(dict(two_fails["rows"][0], quantity="current"))
    for cells in both_orders({"one_fail_big": e(15000, ok=False), "one_fail_small": e(12000, ok=False),
                              "two_fails": two_fails}):
        r = study.rank({"sky130": cells})
        assert r["winner"] is None and r["best"] == "one_fail_small"


def test_char_made_to_the_rails_is_not_reused():
    """A characterisation whose headroom is to the rails (no working range) is characterised again."""
    rail = {"cell": "starved", "failed": {}, "corners": {"tt_nom_27C": {"vctrl_lock_v": 0.8, "headroom_low_frac": 0.44}}}
    ok, why = study.char_matches(rail, ["tt_nom_27C"], [], None)
    assert not ok and "working range" in why
    rail["corners"]["tt_nom_27C"]["working_range_v"] = [0.74, 1.8]
    assert study.char_matches(rail, ["tt_nom_27C"], [], None)[0]
    # a corner whose working range could not be found is a recorded failure, not an old format
    lost = {"cell": "starved", "failed": {"tt_nom_27C": "working range: timestep too small"},
            "corners": {"tt_nom_27C": {"vctrl_lock_v": 0.8}}}
    assert study.char_matches(lost, ["tt_nom_27C"], [], None)[0]


# -- the study report and the datasheet ---------------------------------------------------------
def test_report_axis_shows_the_largest_point_in_both_orders():
    for vals in ([0.5, 3.0, 1.0], [1.0, 3.0, 0.5]):
        assert report.axis_top(2.0, vals) == pytest.approx(3.3)
    assert report.axis_top(2.0, [0.5, 1.0]) == pytest.approx(2.5)


def test_report_points_take_the_rows_worst_corner():
    e = {"signoff": {"area_um2": 15000.0}, "rows": [{"quantity": "current", "measured": 1.4, "worst_corner": "ss"}]}
    (p,) = report.points({"entries": {"sky130": {"starved": e}}}, "current")
    assert p["y"] == 1.4 and p["area_um2"] == 15000.0


def _v(corner, margin, status="PASS", measured=1.0):
    return Verdict("current", corner, measured, "<= 1.5", "<= 1.5 mA", margin, status)


def test_datasheet_worst_corner_in_both_orders():
    passing = {"a": _v("a", 0.5), "b": _v("b", 0.1), "c": _v("c", 0.3)}
    failing = {"a": _v("a", 0.5), "b": _v("b", -0.1, "FAIL"), "c": _v("c", -0.3, "FAIL"),
               "d": _v("d", None, "FAIL", None)}
    for vs in both_orders(passing):
        assert datasheet._worst(list(vs.values())).corner == "b"
    for vs in both_orders(failing):
        assert datasheet._worst(list(vs.values())).corner == "d"  # a figure that is no number first
    failing.pop("d")
    for vs in both_orders(failing):
        assert datasheet._worst(list(vs.values())).corner == "c"  # then the furthest past


def test_datasheet_headroom_row_worst_corner_in_both_orders():
    for vals in both_orders({"tt_nom_27C": 0.4, "ss_low_125C": 0.0999, "ff_high_-40C": 0.2}):
        res = _figs("tap_delay_headroom", vals)
        (r,) = [r for r in datasheet.spec_rows(res) if r["quantity"] == "tap_delay_headroom"]
        assert r["worst"].corner == "ss_low_125C" and r["status"] == "FAIL"
        assert r["typical"].corner == "tt_nom_27C"


# -- the hand-over model against its table --------------------------------------------------------
def test_model_tap_error_in_both_orders_and_one_tap_just_past_each_side():
    want = {k: 195e-12 * k for k in range(1, 32)}
    for k_bad in (1, 31):
        for factor, ok in ((1 + build.TAP_TOL * (1 + EPS), False), (1 - build.TAP_TOL * (1 + EPS), False),
                           (1 + build.TAP_TOL * (1 - EPS), True), (1 - build.TAP_TOL * (1 - EPS), True)):
            got = dict(want)
            got[k_bad] = want[k_bad] * factor
            assert (build.tap_error(got, want) <= build.TAP_TOL) is ok, (k_bad, factor)
    for errs in ([0.01, 0.03], [0.03, 0.01]):
        assert build.worst_error(errs) == 0.03
    # a tap the model never gave fails wherever it stands
    for errs in ([math.nan, 0.001], [0.001, math.nan]):
        assert build.worst_error(errs) == math.inf
    got = dict(want)
    got[5] = math.nan
    assert build.tap_error(got, want) == math.inf
    assert build.tap_error({k: v for k, v in want.items() if k != 7}, want) == math.inf
    assert build.worst_error([]) == math.inf


# -- the rival cells' sizing checks (tests/sizing_checks.py) -------------------------------------
def test_sizing_checks_fail_just_past_each_side():
    """The lock inside 10 % of the control window at either end, the current budget, and the
    coverage ends (the fast end just slower than 195.3 ps, the slow end just faster), for a
    cell slower at either end of vctrl."""
    from sizing_checks import assert_covers, assert_lock
    lo, hi = 0.2, 1.6
    h = 0.1 * (hi - lo)
    budget_ua = ch.line_current_budget_a("sky130") * 1e6
    for rises in (True, False):
        def lock(v, i_ua=500.0):
            return {"window": (lo, hi), "vctrl": v, "kvcdl_s_per_v": 1e-8 if rises else -1e-8, "i_ua": i_ua}
        assert_lock(lock(lo + h * (1 + EPS)), "sky130", delay_rises=rises)
        assert_lock(lock(hi - h * (1 + EPS)), "sky130", delay_rises=rises)
        for bad in (lock(lo + h * (1 - EPS)), lock(hi - h * (1 - EPS)), lock(0.9, budget_ua * (1 + EPS))):
            with pytest.raises(AssertionError):
                assert_lock(bad, "sky130", delay_rises=rises)
        assert_lock(lock(0.9, budget_ua * (1 - EPS)), "sky130", delay_rises=rises)
        fast_ok, slow_ok = {"delay_ps": T_PS * (1 - EPS)}, {"min_delay_ps": T_PS * (1 + EPS)}
        fast_bad, slow_bad = {"delay_ps": T_PS * (1 + EPS)}, {"min_delay_ps": T_PS * (1 - EPS)}
        ends = (lambda f, s: (f, s)) if rises else (lambda f, s: (s, f))
        assert_covers(*ends(fast_ok, slow_ok), delay_rises=rises)
        for f, s_ in ((fast_bad, slow_ok), (fast_ok, slow_bad)):
            with pytest.raises(AssertionError):
                assert_covers(*ends(f, s_), delay_rises=rises)


def test_a_corner_with_a_shunted_deck_gives_figures_that_never_count():
    """A characterisation corner any of whose decks the runner retried with a shunt on every
    node: every schematic figure of that corner says so, the others do not."""
    from retap.spec.gate import signs_off
    from retap.study.main import headroom_figure, schematic_source
    clean = {"headroom_frac": 0.3, "working_range_v": [0.7, 1.8], "vctrl_lock_v": 1.0, "shunted": False}
    retried = {**clean, "shunted": True}
    assert schematic_source(clean) == "schematic" and schematic_source({}) == "schematic"
    assert schematic_source(retried) == "schematic, rshunt"
    assert headroom_figure("tt", retried)["source"] == "schematic, rshunt"
    assert not signs_off("tap_delay_headroom", "extracted, rshunt")
