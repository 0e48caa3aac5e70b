"""The SKY130 line sized against its extracted load (issues 16 and 27): the 32-tap line drawn by
the kit-free tile, extracted by Magic at the R/C corner each process corner pairs with (ss with
high R and C, ff with low), covers 195.3 ps a tap on both edges inside 10 .. 90 % of its working
range (the vctrl over which every tap propagates both edges, found by the bench), at the three
short corners, with both of the kit's ngspice libraries.

What runs in CI, per short corner:
- the default library (libs.tech/combined): one deck at 10 %, the last lock point, 90 % of vdd
  and vdd, then secant steps on the rising edge (the one the detector compares) to the open-loop
  lock point, where the tap delay is T/32 within 0.15 ps; that deck also reads every sub-tap edge
  of both line edges: the bin width is their measured mean spacing (min and max of each edge
  beside it). Both are open-loop figures ("extracted, open loop": they never meet their rows);
- the working range: the lowest vctrl at which both edges reach every tap (three decks of three
  levels, linebench.working_low), the top at vdd where the line works there; the line at 10 % and
  90 % of that range (covered; the first deck's levels where the range is 0 .. vdd, else one deck
  of its own) and the headroom on it (linebench.working_headroom);
- libs.tech/ngspice: the same at 10 %, the combined lock point, 90 % and vdd, at ss (a
  cross-check: tt and ff are its long form);
- the tap DNL on the extracted line with the mismatch models, 8 fixed seeds at tt ("extracted, 8
  seeds", with the netlist's digest for the gate), and the brief's planted fault (one starving
  device halved, in the extracted netlist).
Every figure names its conditions (160 MHz, the corner's vdd). Long form: all 45 corners with
both libraries; 40 seeds, whose record (retap/spec/long_runs/sky130_tap_dnl_rms.json) the gate
counts while CI's netlist has its digest.

The coverage and working-range decks stop once both edges have left the line
(linebench.stop_when_empty; not the lock deck, which averages the current over a period, nor
the Monte Carlo decks), held against the whole window on the schematic line.

Independent check: the lock deck's tap and sub-tap edges against a deck of its own (plain
transient, waveforms read with spicelib and crossed with numpy), and at typical (ss and ff the
long form) the lock bench's slopes and current against plain decks; the corners' order catches
the best corner reported as the worst; each corner's two libraries held against each other.
"""
from __future__ import annotations

import json
import math
import shlex
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import damage
from retap.benches import line_postlayout as lp
from retap.benches import linebench as lb
from retap.benches import runner
from retap.benches.characterize import spec_limit
from retap.errors import SimulationError
from retap.kits import get_kit

KIT = get_kit("sky130")
CORNERS = KIT.corner_set("short")
IDS = ["typical", "slow", "fast"]
HEADROOM = spec_limit("tap_delay_headroom")  # >= 0.10
TAP = spec_limit("tap_delay")  # 195.0 .. 195.61 ps
BIN = spec_limit("bin_width")  # 48.75 .. 48.87 ps
DNL = spec_limit("tap_dnl_rms")  # <= 0.3 tap
SEEDS = [1, 2, 3, 4, 5, 6, 7, 8]
FAULT_STAGE, FAULT_DEVICE = 10, "MNS2"
pytestmark = pytest.mark.tools("ngspice", "magic", "netgen", "klayout")
# One xdist group a corner, and one for the tests at tt's lock point (the DNL and the fault):
# each group runs its tests in file order on one worker, and the working range made each
# corner's coverage a chain of decks (300-700 s each), so the corners run side by side where
# there are workers for them. A test that needs another group's coverage waits for the decks
# that group is running, never runs them twice (retap.benches.runner), so the corners' order
# and the lock-point tests read what the corner groups simulate.
A, B, C, D = (pytest.mark.xdist_group(f"line_cov_{g}") for g in "abcd")
# each corner's two libraries in one group (the ngspice test starts from its corner's
# default-library lock point): A tt with the independent deck and the corners' order last, B
# ss, C ff; D the DNL and the fault
GROUPS = {"typical": A, "slow": B, "fast": C}


# The interpolator's sub-tap spread on the extracted line: the string split of issue 16 gives
# about half a bin at worst (32-tap line at lock, every bin: ss 22.1 .. 65.0 ps, 0.55; ff 30.3 ..
# 73.3, 0.50; tt 37.6 .. 55.8, 0.23), the floor of any split of that string
# (retap/cells/interp.py); a design target held against regressions, not a row of the table.
SUBTAP_MAX = 0.6


def subtaps_ok(bins_ps, lim: float = SUBTAP_MAX) -> bool:
    b = np.asarray(bins_ps, float) / (lb.TAP_TARGET_S * 1e12 / 4)
    return bool(np.all(b > 0) and np.all(np.abs(b - 1) <= lim))


# ngspice / combined rising tap delay at 90 % of vdd: 5-30 % slower at ss, 5-30 % faster at ff,
# within 5 % at tt (six-inverter chain: +15 %, -20 %, -7 %; this line: +20 %, -16 %, 0 %)
LIBRARY_RATIO = {"ss": (1.05, 1.30), "ff": (0.70, 0.95), "tt": (0.95, 1.05)}


def _cov(corner, **kw):
    """The coverage bench (decks are cached by their text: tests that share one run it once)."""
    return lp.coverage(KIT, corner, rec=lp.signed_line(KIT), **kw)


def _cov_ngspice(corner):
    lock = _cov(corner)
    return _cov(corner.with_library("ngspice"), guesses=(lock.get("lock_frac", 0.5),), find_lock=False)


def library_ratio_ok(process: str, ratio: float) -> bool:
    lo, hi = LIBRARY_RATIO[process]
    return lo <= ratio <= hi


def test_library_ratio_check_fails_just_past_its_bands():
    for proc, (lo, hi) in LIBRARY_RATIO.items():
        assert library_ratio_ok(proc, lo) and library_ratio_ok(proc, hi)
        assert not library_ratio_ok(proc, lo - 0.001) and not library_ratio_ok(proc, hi + 0.001), proc
    # a library ignored (both the same) fails at ss and ff
    assert not library_ratio_ok("ss", 1.0) and not library_ratio_ok("ff", 1.0)


def _label(r) -> str:
    return f"{r['corner']} (32-tap line, extracted {r['extraction']})"


def _conditions(corner) -> dict:
    return dict(f_ref_mhz=lp.F_REF_MHZ, vdd_v=KIT.vdd(corner.supply))


def _source(r, source: str = "extracted") -> str:
    """The figure's source, qualified where a deck behind it ran with a shunt on every node."""
    return runner.shunt_marked(source, r["shunted"])


def _note(r) -> str:
    return (f"library {r['library']}; line alone at its open-loop lock point (vctrl where the rising tap "
            f"delay is T/32), not the locked loop's mean tap (static phase error not included)")


def _range_note(r) -> str:
    if r["v_lo"] is None:
        top = next(p for p in r["points"] if p["frac"] == 1.0)
        short = " and ".join(lp.short_at_vdd(r["points"]))
        return (f"library {r['library']}; the {short} edge slower than T/32 at vdd ({top['rise_tap_ps']:.1f} / "
                f"{top['fall_tap_ps']:.1f} ps a tap rising / falling): no working range probed, the headroom how "
                f"far short")
    dead = "alive at vctrl = 0" if r["v_dead"] is None else f"dead at {r['v_dead']:.4f}"
    return (f"library {r['library']}; working range {r['v_lo']:.4f}..{r['v_hi']:.4f} of vdd ({dead}); "
            f"rising edge at {_f(r['v_frac_rise'])}, falling at {_f(r['v_frac_fall'])} of vdd")


def _f(v) -> str:
    return "-" if v is None else f"{v:.4f}"


def _ranged(r) -> None:
    """A working range found, not assumed: inside the rails, above a level seen dead (or from
    vctrl = 0, probed live there: the vi law's floor), the lock crossings and the range's 10/90 %
    ends inside it, within the deck budget."""
    if r["v_dead"] is None:
        assert r["v_lo"] == 0.0 < r["v_hi"] <= 1.0 and r["resolution"] == 0.0, r
        assert any(p["frac"] == 0.0 and lp.works(p) for p in r["probe_points"]), r["probe_points"]
    else:
        assert 0.0 <= r["v_dead"] < r["v_lo"] < r["v_hi"] <= 1.0, r
        assert r["resolution"] == pytest.approx(r["v_lo"] - r["v_dead"]) and r["resolution"] < 0.02, r
    assert r["v_lo"] < r["range_ends"][0] < r["range_ends"][1] < r["v_hi"]
    # the deck budget: vdd probed where the coverage decks missed it, the bracket, once more
    # above a dead pocket, the range's ends
    assert r["working_decks"] <= 2 * lp.WORKING_ROUNDS + 2, r["working_decks"]
    for edge in lp.EDGES:
        f = r[f"v_frac_{edge}"]
        assert f is None or 0.0 < f <= 1.0


@pytest.mark.parametrize("i", [pytest.param(i, id=n, marks=GROUPS[n]) for i, n in enumerate(IDS)])
def test_line_covers_t_with_headroom(i, gate):
    """The default library's coverage at one corner: the open-loop lock figures and the
    headroom on the working range go to the gate (the headroom row itself is held by
    test_headroom_on_the_working_range_meets_its_row)."""
    corner = CORNERS[i]
    r = _cov(corner)
    _ranged(r)
    assert abs(r["tap_delay_ps"] - lb.TAP_TARGET_S * 1e12) <= lp.TOL_PS and TAP.holds(r["tap_delay_ps"])
    # the bin width is measured on the sub-tap edges: 127 spacings from sub0 to sub127 on each
    # line edge, every one positive (the sub-taps in order) and within SUBTAP_MAX of a bin
    # (retap/cells/interp.py) on the rising edge the detector compares
    for pre in ("", "fall_"):
        assert len(r[f"{pre}bins_ps"]) == 127
        assert 0 < r[f"{pre}bin_min_ps"] <= r[f"{pre}bin_width_ps"] <= r[f"{pre}bin_max_ps"], pre
    assert subtaps_ok(r["bins_ps"]), (r["bins_in_tap_ps"], r["bin_min_ps"], r["bin_max_ps"])
    label, cond = _label(r), _conditions(corner)
    # open loop: the search stops within TOL_PS of T/32, so these sit inside their rows by
    # construction; they are the best figures until a closed-loop run after extraction
    gate.figure(KIT.name, "tap_delay", label, r["tap_delay_ps"], source=_source(r, "extracted, open loop"),
                note=_note(r), **cond)
    gate.figure(KIT.name, "bin_width", label, round(r["bin_width_ps"], 4), source=_source(r, "extracted, open loop"),
                note=_note(r) + f"; mean of the rising edge's; {r['bin_spread']}", **cond)
    gate.figure(KIT.name, "tap_delay_headroom", label, r["headroom"], source=_source(r), note=_range_note(r), **cond)
    gate.item("part.extraction", KIT.name, True, detail=f"32-tap line extracted by Magic at {r['extraction']}")
    print(f"{corner.name}: lock at {r['lock_frac']:.4f} vdd, tap {r['tap_delay_ps']} ps, bin "
          f"{r['bin_width_ps']:.3f} ps ({r['bin_spread']}), working range {r['v_lo']:.4f}..{r['v_hi']:.4f} "
          f"(dead {_f(r['v_dead'])}), headroom rise {r['headroom_rise']} fall {r['headroom_fall']}, "
          f"{r['decks']} decks ({r['working_decks']} for the range, {r['working_wall_s']} s), {r['wall_s']} s")


# With the direct law the headroom missed the row at tt (0.088) and ff (0.052); with the vi law
# (issue 28) the line works from vctrl = 0 and the combined library's headroom is 0.364 / 0.459 /
# 0.268 at tt / ss / ff (retap.benches.control_law; the clean-clone CI run at f61ed11): no corner
# is a listed miss. The row stays on the unmet list for the libs.tech/ngspice cross-check at ss
# (next test).
HEADROOM_MISSES: set = set()


@pytest.mark.parametrize("i", [pytest.param(i, id=n, marks=[GROUPS[n]] + (
    [pytest.mark.listed_miss("sky130:tap_delay_headroom")] if n in HEADROOM_MISSES else [])) for i, n in enumerate(IDS)])
def test_headroom_on_the_working_range_meets_its_row(i):
    corner = CORNERS[i]
    r = _cov(corner)
    assert r["covered_rise"] and r["covered_fall"], (r["range_ends"], r["points"][-2:])
    assert r["headroom"] is not None and HEADROOM.holds(r["headroom"]), (r["headroom_rise"], r["headroom_fall"])


# The kit's second library is a cross-check (issue 31): CI runs it at ss, where it misses the
# headroom row (listed) and where the libraries disagree most the way coverage needs (ss slower);
# typical and ff are its long form. Each cost 500-700 s of decks on eight cores.
NGSPICE_CI = "slow"
_NGSPICE_LONG = pytest.mark.slow("sky130:tap_delay_headroom",
                                 short="tests/test_line_coverage.py::test_line_coverage_with_the_ngspice_library")


@pytest.mark.parametrize("i", [pytest.param(i, id=n, marks=[GROUPS[n]] + ([] if n == NGSPICE_CI else [_NGSPICE_LONG]))
                               for i, n in enumerate(IDS)])
def test_line_coverage_with_the_ngspice_library(i, gate):
    """The kit's other library (libs.tech/ngspice): slower than combined at ss, faster at ff.
    Its headroom goes to the gate as a sign-off figure like the default's: where it misses, the
    row stays on the unmet list with this figure. CI: ss; long form: tt and ff."""
    corner = CORNERS[i]
    r = _cov_ngspice(corner)
    assert r["library"] == "ngspice" and r["corner"].endswith("_ngspice")
    fr = [p["frac"] for p in r["points"]]
    assert 0.1 in fr and 0.9 in fr
    if lp.short_at_vdd(r["points"]):
        # slower than T/32 at vdd on an edge (ss with this library: the rising edge): no range
        # probed, that edge's shortfall is the figure
        assert r["v_lo"] is None and r["working_decks"] == 0 and not r["probe_points"], r
        assert r["headroom"] < 0 and all(r[f"covered_{e}"] is False for e in lp.short_at_vdd(r["points"]))
    else:
        _ranged(r)
    gate.figure(KIT.name, "tap_delay_headroom", _label(r), r["headroom"], source=_source(r), note=_range_note(r),
                **_conditions(corner))
    # held against the default library on the same netlist at the same vctrl (90 % of vdd): the
    # kit's known disagreement, so that a library swapped or ignored shows
    a = next(p for p in _cov(corner)["points"] if p["frac"] == 0.9)
    b = next(p for p in r["points"] if p["frac"] == 0.9)
    ratio = b["rise_tap_ps"] / a["rise_tap_ps"]
    assert library_ratio_ok(corner.process, ratio), (corner.name, ratio)
    print(f"{r['corner']}: covered rise {r['covered_rise']} fall {r['covered_fall']}, working range "
          f"{_f(r['v_lo'])}..{_f(r['v_hi'])}, headroom rise {r['headroom_rise']} fall {r['headroom_fall']}; points "
          + ", ".join(f"{p['frac']}: {p['rise_tap_ps']:.1f}/{p['fall_tap_ps']:.1f} ps" for p in r["points"]))


@D
def test_tap_dnl_on_the_extracted_line(gate):
    """CI's short form of the 40-run tap DNL: 8 fixed seeds on the extracted tt line at its lock
    point; the figure is qualified ("extracted, 8 seeds") and the netlist's digest goes to the
    gate, which counts the long-form record only while CI builds the netlist it ran."""
    corner = CORNERS[0]
    lock = _cov(corner)
    r = lp.dnl_mc(KIT, corner, lock["lock_frac"], SEEDS, rec=lp.signed_line(KIT))
    assert r["seeds"] == SEEDS and len(r["edges"]["rise"]["tap_dnl_rms"]) == lb.N_TAPS
    # mismatch really drawn: the seeds differ
    per = np.array(r["dnl_per_seed"]["rise"])
    assert np.ptp(per[:, 5]) > 0
    assert 0 < r["tap_dnl_rms_taps"] and DNL.holds(r["tap_dnl_rms_taps"]), r["tap_dnl_rms_taps"]
    assert r["netlist"] == "line32_" + corner.name
    gate.netlist(KIT.name, r["netlist"], r["netlist_digest"])
    gate.figure(KIT.name, "tap_dnl_rms", f"{corner.name} (32-tap line, extracted)", round(r["tap_dnl_rms_taps"], 4),
                source=_source(r, f"extracted, {len(SEEDS)} seeds"), **_conditions(corner),
                note=f"library combined; seeds {SEEDS[0]}..{SEEDS[-1]}; worst tap {r['worst_tap']} "
                     f"({r['worst_edge']} edge) at the lock point")
    print(f"tap DNL rms (extracted, {len(SEEDS)} seeds): {r['tap_dnl_rms_taps']:.4f} tap, worst tap "
          f"{r['worst_tap']} {r['worst_edge']}, netlist {r['netlist']} {r['netlist_digest'][:16]}, {r['wall_s']:.0f} s")


@D
def test_starving_device_halved_in_the_extracted_line_fails_tap_dnl(gate):
    """The brief's planted fault on the extracted line: one starving device (stage FAULT_STAGE's
    MNS2, the second inverter's pull-down starver, which the falling tap edge waits on) at half
    its width in the extracted netlist; the tap DNL check must fail."""
    corner = CORNERS[0]
    lock = _cov(corner)
    r = lp.tap_dnl_at(KIT, corner, lock["lock_frac"], rec=lp.signed_line(KIT),
                      transform=lambda t: damage.halve_extracted(t, FAULT_STAGE, FAULT_DEVICE),
                      name=f"line_fault_{FAULT_STAGE}_{FAULT_DEVICE}")
    caught = not DNL.holds(r["tap_dnl_max"])
    gate.fault("starving_device_halved", KIT.name, "spec", caught, level=_source(r),
               detail=f"{FAULT_DEVICE} of stage {FAULT_STAGE} halved in the extracted line: tap DNL "
                      f"{r['tap_dnl_max']:.3f} tap at tap {r['tap']} ({r['edge']} edge)")
    assert r["tap"] in (FAULT_STAGE, FAULT_STAGE + 1), r
    assert caught, r


def test_coverage_checks_fail_just_past_each_limit():
    t = lb.TAP_TARGET_S * 1e12
    assert HEADROOM.holds(0.10) and not HEADROOM.holds(0.0999)
    # covered only when the 10 % point is no faster and the 90 % point no slower than T/32
    assert lp.covers(t + 0.01, t - 0.01) and lp.covers(t, t)
    assert not lp.covers(t - 0.01, t - 1.0)   # even 10 % is too fast (the fast end)
    assert not lp.covers(t + 1.0, t + 0.01)   # even 90 % is too slow (the slow end)
    assert TAP.holds(195.0) and not TAP.holds(194.99) and TAP.holds(195.61) and not TAP.holds(195.62)
    assert BIN.holds(48.75) and not BIN.holds(48.74) and BIN.holds(48.87) and not BIN.holds(48.88)
    bin_ps = lb.TAP_TARGET_S * 1e12 / 4
    assert subtaps_ok([bin_ps * 0.41, bin_ps * 1.59]) and not subtaps_ok([bin_ps * 0.39])
    assert not subtaps_ok([bin_ps * 1.61]) and not subtaps_ok([-1.0])
    # one bin of 127 just past its limit on each side while the others pass, at either end
    for bad in (bin_ps * (1 - SUBTAP_MAX) * 0.999, bin_ps * (1 + SUBTAP_MAX) * 1.001):
        for k in (0, 126):
            bins = [bin_ps] * 127
            bins[k] = bad
            assert not subtaps_ok(bins), (bad, k)
    assert subtaps_ok([bin_ps * (1 - SUBTAP_MAX) * 1.001, *[bin_ps] * 125, bin_ps * (1 + SUBTAP_MAX) * 0.999])


def test_crossing_is_the_nearest_points_on_each_side_in_either_order():
    t = lb.TAP_TARGET_S * 1e12
    pts = [{"frac": 0.1, "rise_tap_ps": math.inf}, {"frac": 0.4, "rise_tap_ps": 250.0},
           {"frac": 0.45, "rise_tap_ps": 210.0}, {"frac": 0.5, "rise_tap_ps": 180.0},
           {"frac": 0.9, "rise_tap_ps": 110.0}]
    # on 1/delay between 0.45 (210 ps) and 0.5 (180 ps), never the farther points
    want = 0.45 + (1 / t - 1 / 210.0) * (0.5 - 0.45) / (1 / 180.0 - 1 / 210.0)
    for order in (pts, pts[::-1], [pts[2], pts[4], pts[0], pts[3], pts[1]]):
        assert lp.crossing(order, "rise") == pytest.approx(want)
    assert 0.45 < want < 0.5
    assert lp.crossing(pts[:3], "rise") is None and lp.crossing(pts[3:], "rise") is None
    assert lp.crossing([{"frac": 0.1, "rise_tap_ps": math.inf}, {"frac": 0.9, "rise_tap_ps": 150.0}], "rise") > 0.1


def test_bins_are_the_sub_tap_edges_spacing():
    ts = np.cumsum(np.r_[0.0, np.full(127, 48.8e-12)])
    b = lp.bins_of(ts)
    assert b["bin_width_ps"] == pytest.approx(48.8) and len(b["bins_ps"]) == 127
    # unequal bins inside each tap (30, 50, 70, 45.2 ps): the mean over whole taps is the tap / 4,
    # where the mean over all 127 would count the last tap's first three bins without its fourth
    ts = np.cumsum(np.r_[0.0, np.tile([30e-12, 50e-12, 70e-12, 45.2e-12], 32)[:127]])
    b = lp.bins_of(ts)
    assert b["bin_width_ps"] == pytest.approx(48.8) and b["bin_min_ps"] == pytest.approx(30.0)
    assert b["bins_in_tap_ps"] == pytest.approx([30.0, 50.0, 70.0, 45.2])
    with pytest.raises(Exception):
        lp.bins_of(np.r_[ts[:-1], np.nan])


def test_bin_min_and_max_in_either_order():
    """The narrowest and widest bin wherever they sit (first, last): min and max swapped fails."""
    for lo_at, hi_at in ((0, 126), (126, 0), (3, 60)):
        d = np.full(127, 48.8)
        d[lo_at], d[hi_at] = 20.0, 80.0
        b = lp.bins_of(np.cumsum(np.r_[0.0, d * 1e-12]))
        assert b["bin_min_ps"] == pytest.approx(20.0) and b["bin_max_ps"] == pytest.approx(80.0), (lo_at, hi_at)


def test_headroom_is_the_smaller_edge_in_either_order():
    lo, hi = 0.4, 1.0
    # rising crossing near the bottom of the range, falling in the middle, and the other way
    for cross, edge in (({"rise": 0.43, "fall": 0.7}, "rise"), ({"rise": 0.7, "fall": 0.43}, "fall")):
        per = lp.edge_headrooms(cross, lo, hi)
        assert per[edge] == pytest.approx(0.05) and lp.smaller_headroom(per) == pytest.approx(0.05)
        assert lp.smaller_headroom(dict(reversed(list(per.items())))) == pytest.approx(0.05)
    # the high side: a crossing near the top of the range is its distance to the top
    assert lp.edge_headrooms({"rise": 0.97}, lo, hi)["rise"] == pytest.approx(0.05)
    # one edge just past the row's limit on each side of the range while the other passes
    for f in (lo + 0.0999 * (hi - lo), lo + 0.9001 * (hi - lo)):
        for per in ({"rise": f, "fall": 0.7}, {"rise": 0.7, "fall": f}):
            h = lp.smaller_headroom(lp.edge_headrooms(per, lo, hi))
            assert not HEADROOM.holds(h), (per, h)
    for f in (lo + 0.1001 * (hi - lo), lo + 0.8999 * (hi - lo)):
        assert HEADROOM.holds(lp.smaller_headroom(lp.edge_headrooms({"rise": f, "fall": 0.7}, lo, hi)))
    # an edge without a crossing gives no figure, whichever it is
    assert lp.smaller_headroom({"rise": None, "fall": 0.3}) is None
    assert lp.smaller_headroom({"rise": 0.3, "fall": None}) is None


# -- a line that dies at a given vctrl (planted): the headroom is on its working range -----------
def fake_line(v_die: float, f_lock: float, *, v_top: float = 2.0, fall_ratio: float = 1.04, pocket=(2.0, 2.0),
              calls=None):
    """points(vs, subs=, tstop_s=) of a made-up line: both edges through every tap from v_die up
    to v_top (fractions of vdd) but for the falling edge inside `pocket`, 1/tap linear in vctrl
    (T/32 at f_lock on the rising edge, the falling edge fall_ratio slower), no edge outside; an
    edge slower than the coverage decks' window (1.8 periods, less half a period for the falling
    one) is missed there, as in ngspice."""
    t = lb.TAP_TARGET_S * 1e12
    a = v_die - 0.1  # 1/tap would reach 0 below v_die: 1.3 to 2.7 T/32 there (missed by the 1.8 periods)

    def tap(f, ratio, window_s, start_s):
        if not v_die <= f <= v_top or (ratio != 1.0 and pocket[0] <= f <= pocket[1]):
            return math.inf
        ps = t * ratio * (f_lock - a) / (f - a)
        return ps if start_s + (lb.N_TAPS + 2) * ps * 1e-12 <= window_s else math.inf

    def points(vs, subs=False, tstop_s=None):
        if calls is not None:
            calls.append(list(vs))
        window = tstop_s or lp.COVERAGE_TSTOP_S
        out = []
        for f in vs:
            d = {"frac": float(f), "tstop_s": window, "folder": "-", "current_ma": math.nan}
            for edge, ratio, start in (("rise", 1.0, lb.T_FIRST_S), ("fall", fall_ratio, lb.T_FIRST_S + lb.T_REF_S / 2)):
                ps = tap(f, ratio, window, start)
                d[f"{edge}_tap_ps"] = ps
                if math.isfinite(ps):
                    d[f"{edge}_times_s"] = (start + np.arange(lb.N_TAPS + 1) * ps * 1e-12).tolist()
            if subs and math.isfinite(d["rise_tap_ps"]) and math.isfinite(d["fall_tap_ps"]):
                d["sub_times_s"] = (d["rise_times_s"][0] + np.arange(128) * d["rise_tap_ps"] / 4 * 1e-12).tolist()
                d["sub_other_times_s"] = (d["fall_times_s"][0] + np.arange(128) * d["fall_tap_ps"] / 4 * 1e-12).tolist()
            elif subs:
                d["sub_times_s"] = d["sub_other_times_s"] = [math.nan] * 128
            out.append(d)
        return out
    return points


@pytest.mark.parametrize("fall_ratio", [1.04, 0.98])
def test_a_line_slower_than_t_at_vdd_runs_no_range_and_reports_how_far_short(fall_ratio):
    """Live at vdd and slower than T/32 there on both edges: the first deck only, no working
    range, nothing covered; each edge's headroom how far short at vdd and the figure the
    shorter edge's, whichever edge that is."""
    calls = []
    r = lp.coverage(KIT, CORNERS[0], points=fake_line(0.05, 1.05, fall_ratio=fall_ratio, calls=calls),
                    guesses=(0.5,), find_lock=False)
    assert calls == [[0.1, 0.5, 0.9, 1.0]] and r["decks"] == 1
    assert r["v_lo"] is None and r["working_decks"] == 0 and r["range_ends"] == [] and not r["probe_points"]
    assert r["covered_rise"] is False and r["covered_fall"] is False
    t = lb.TAP_TARGET_S * 1e12
    top = next(p for p in r["points"] if p["frac"] == 1.0)
    for e in lp.EDGES:
        assert top[f"{e}_tap_ps"] > t and r[f"headroom_{e}"] == round(-(top[f"{e}_tap_ps"] / t - 1), 4) < 0
    slower = "fall" if fall_ratio > 1 else "rise"
    assert r["headroom"] == r[f"headroom_{slower}"] < r[f"headroom_{'rise' if slower == 'fall' else 'fall'}"]
    assert "no working range probed" in _range_note(r)


@pytest.mark.parametrize("short_edge", ["fall", "rise"])
def test_a_line_short_at_vdd_on_one_edge_has_that_edges_shortfall_as_its_figure(short_edge):
    """The libs.tech/ngspice library at ss: one edge reaches T/32 below vdd, the other is
    slower than T/32 even at vdd. The short edge's how-far-short is the figure (an edge that
    crosses T/32 between live levels has a headroom >= 0 on any range holding them), so no
    range is probed; the other edge's crossing is still read, its headroom and coverage not
    measured (None). Either edge short: the figure follows it."""
    ratio = 1.04 if short_edge == "fall" else 1 / 1.04
    f_lock = 0.99 if short_edge == "fall" else 1.02  # the rising edge's T/32 level
    calls = []
    r = lp.coverage(KIT, CORNERS[0], points=fake_line(0.05, f_lock, fall_ratio=ratio, calls=calls), guesses=(0.5,),
                    find_lock=False)
    other = "rise" if short_edge == "fall" else "fall"
    assert len(calls) == 1 and r["v_lo"] is None and r["working_decks"] == 0
    assert r[f"headroom_{short_edge}"] < 0 and r[f"covered_{short_edge}"] is False
    assert r["headroom"] == r[f"headroom_{short_edge}"]
    assert r[f"headroom_{other}"] is None and r[f"covered_{other}"] is None and 0 < r[f"v_frac_{other}"] < 1.0
    # the same line a little faster: both edges reach T/32, the range is probed as before
    r = lp.coverage(KIT, CORNERS[0], points=fake_line(0.05, 0.9), guesses=(0.5,), find_lock=False)
    assert r["v_lo"] is not None and r["working_decks"] > 0 and r["headroom"] > 0


@pytest.mark.parametrize("v_die, f_lock", [(0.44, 0.47), (0.30, 0.47), (0.38, 0.42)])
def test_headroom_of_a_line_that_dies_at_a_given_vctrl(v_die, f_lock):
    calls = []
    r = lp.coverage(KIT, CORNERS[0], points=fake_line(v_die, f_lock, calls=calls), guesses=(f_lock,))
    # the range's low end bracketed around the planted level, within the bench's resolution
    assert r["v_dead"] < v_die <= r["v_lo"] <= v_die + r["resolution"] and r["v_hi"] == 1.0
    assert r["resolution"] <= (f_lock + 0.01) / 4 ** lp.WORKING_ROUNDS
    assert r["tap_delay_ps"] == pytest.approx(lb.TAP_TARGET_S * 1e12, abs=lp.TOL_PS)
    # the headroom on that range (not on the rails): the rising edge locks at f_lock
    assert r["v_frac_rise"] == pytest.approx(f_lock, abs=1e-4)
    want = lb.working_headroom(r["v_frac_rise"], r["v_lo"], 1.0)
    assert r["headroom_rise"] == pytest.approx(want, abs=1e-4)
    true = (f_lock - v_die) / (1 - v_die)
    assert abs(r["headroom_rise"] - true) <= r["resolution"] / (1 - v_die) + 1e-4
    assert r["headroom"] == min(r["headroom_rise"], r["headroom_fall"])
    assert r["covered_rise"] == HEADROOM.holds(r["headroom_rise"])
    # the deck budget: the first deck, secant steps, a probe at vctrl = 0 (nothing was seen dead
    # below: the first deck's window decides only liveness), three probe rounds, the range's ends
    assert r["decks"] == len(calls) and r["working_decks"] == lp.WORKING_ROUNDS + 2
    assert [0.0] in calls
    assert all(len(c) <= max(lp.WORKING_PER_ROUND, len(lp.FIRST_FRACS) + 1) for c in calls)


def cut_vctrl_below(v_cut: float):
    """A planted fault (netlist text -> text): the line's starvers see 0 V below v_cut and vctrl
    above it (the line's vctrl port renamed, a behavioural source between the two), so the line
    dies at v_cut wherever its own end lies below that."""
    def patch(text: str) -> str:
        out = []
        for ln in text.splitlines():
            f = ln.split()
            if f[:2] == [".subckt", lp.line_cell(KIT).name]:
                out.append(" ".join("vctrl_in" if x == "vctrl" else x for x in f))
                out.append(f"Bcut vctrl 0 V=v(vctrl_in)*u(v(vctrl_in)-{v_cut})")
            else:
                out.append(ln)
        if "Bcut" not in "\n".join(out):
            raise ValueError("no line subcircuit to cut")
        return "\n".join(out) + "\n"
    return patch


CUT_V = 0.75  # the schematic tt line works down to about 0.72 V (0.401 of vdd) and locks near 0.80 V


@pytest.mark.slow(short="tests/test_line_coverage.py::test_headroom_of_a_line_that_dies_at_a_given_vctrl")
def test_schematic_line_cut_below_a_level_has_its_headroom_there():
    """A real deck of the planted line: the schematic tt line cut at CUT_V; the bench finds the
    working range's low end at the cut (not at the line's own end, nor at the rail) and the
    headroom on it (about 2 minutes: five decks, four of them the range's)."""
    import functools
    corner = CORNERS[0]
    f_cut = CUT_V / KIT.vdd(corner.supply)
    points = functools.partial(lp.points_deck, KIT, corner, which="schematic", transform=cut_vctrl_below(CUT_V),
                               name="line_cut")
    r = lp.coverage(KIT, corner, which="schematic", points=points, find_lock=False, guesses=(0.45,))
    assert r["v_dead"] < f_cut <= r["v_lo"] <= f_cut + r["resolution"] and r["v_hi"] == 1.0, r
    assert r["headroom_rise"] == pytest.approx(lb.working_headroom(r["v_frac_rise"], r["v_lo"], 1.0), abs=1e-4)
    true = (r["v_frac_rise"] - f_cut) / (1 - f_cut)
    assert abs(r["headroom_rise"] - true) <= r["resolution"] / (1 - f_cut) + 1e-4
    assert not HEADROOM.holds(r["headroom"])  # 0.036 (the uncut line's 0.070 misses the row too)


def test_a_dead_pocket_above_the_lowest_live_level_ends_the_range():
    """Live at v_die and above, but the falling edge swallowed inside a pocket between there and
    the lock (as the extracted ff line near its end): the range starts above the pocket."""
    # the rounds probe 0 .. 0.45 of vdd in quarters. A pocket around the first round's 0.3375
    # becomes the bracket's dead end on its own; with the line live from 0.27, the second round
    # finds it live at 0.281 and dead at 0.309 (in the pocket), the third brackets below 0.281,
    # and the run above the pocket is bracketed once more (three decks)
    for v_die, pocket, more in ((0.30, (0.33, 0.342), False), (0.27, (0.305, 0.32), True)):
        r = lp.coverage(KIT, CORNERS[0], points=fake_line(v_die, 0.45, pocket=pocket), guesses=(0.45,))
        assert pocket[0] <= r["v_dead"] <= pocket[1] < r["v_lo"], (pocket, r["v_dead"], r["v_lo"])
        assert r["v_lo"] - r["v_dead"] <= 0.45 / 4 ** lp.WORKING_ROUNDS + 1e-6, (pocket, r["resolution"])
        assert r["working_decks"] == (2 if more else 1) * lp.WORKING_ROUNDS + 2, (pocket, r["working_decks"])
    # a pocket the first bracket never probes is not seen: the bench is as good as its levels
    r = lp.coverage(KIT, CORNERS[0], points=fake_line(0.30, 0.45, pocket=(0.3001, 0.3002)), guesses=(0.45,))
    assert r["v_lo"] <= 0.3 + r["resolution"]


def test_a_line_alive_at_zero_works_from_zero():
    """A line with a floor current (the vi law): both edges at every tap at vctrl = 0, so the
    range starts at 0 (one probe deck there, no bracketing) and the headroom is the lock's
    distance to the nearer end of [0, 1]; the same line cut at 0.05 of vdd is bracketed."""
    calls = []
    r = lp.coverage(KIT, CORNERS[0], points=fake_line(-0.3, 0.47, calls=calls), guesses=(0.47,))
    assert r["v_lo"] == 0.0 and r["v_dead"] is None and r["resolution"] == 0.0 and r["v_hi"] == 1.0
    # the range's ends are the first deck's 10 % and 90 % of vdd: taken from it, not run again
    assert r["working_decks"] == 1 and [0.0] in calls and [0.1, 0.9] not in calls
    assert r["range_ends"] == [0.1, 0.9] and sum(p["frac"] == 0.1 for p in r["points"]) == 1
    assert r["headroom_rise"] == pytest.approx(min(r["v_frac_rise"], 1 - r["v_frac_rise"]), abs=1e-4)
    r = lp.coverage(KIT, CORNERS[0], points=fake_line(0.05, 0.47), guesses=(0.47,))
    assert 0.05 <= r["v_dead"] < r["v_lo"] and r["working_decks"] == lp.WORKING_ROUNDS + 2


def test_range_ends_reuse_only_levels_run_in_the_coverage_window():
    """A level run in another window (a probe's) is run again at the range's ends; one run in the
    coverage window is taken as it is; the ends come back in their own order either way."""
    calls = []
    pts = fake_line(0.05, 0.47, calls=calls)([0.9, 0.5])
    probe = fake_line(0.05, 0.47)([0.1], tstop_s=lp.PROBE_TSTOP_S)
    points = fake_line(0.05, 0.47, calls=calls)
    for fracs in ([0.1, 0.9], [0.9, 0.1]):
        calls.clear()
        ends, new = lp.range_end_points(points, pts + probe, fracs)
        assert calls == [[0.1]] and [p["frac"] for p in ends] == fracs and [p["frac"] for p in new] == [0.1]
        assert next(p for p in ends if p["frac"] == 0.9) is pts[0]


@pytest.mark.tools("ngspice")
def test_a_level_read_with_its_sub_taps_has_the_taps_of_a_deck_without(tmp_path):
    """The reuse above holds on real decks: the schematic tt line at 90 % of vdd, once in a
    deck that also reads the 128 sub-tap edges of both line edges (the coverage's first deck)
    and once alone (the range-end deck it replaces): both edges' tap times within 0.1 ps."""
    corner = CORNERS[0]
    (a,) = lp.points_deck(KIT, corner, [0.9], which="schematic", subs=True, name="reuse_check")
    (b,) = lp.points_deck(KIT, corner, [0.9], which="schematic", name="reuse_check")
    for edge in lp.EDGES:
        np.testing.assert_allclose(a[f"{edge}_times_s"], b[f"{edge}_times_s"], rtol=0, atol=1e-13, err_msg=edge)
    assert a["tstop_s"] == b["tstop_s"] == lp.COVERAGE_TSTOP_S


@pytest.mark.tools("ngspice")
def test_a_deck_stopped_once_the_line_is_empty_reads_what_its_whole_window_reads(monkeypatch, tmp_path):
    """Two cuts of issue 31 against the old decks, schematic tt line, the coverage deck's levels
    at 90 % of vdd and vdd with their 128 sub-tap edges of both line edges: (1) each level
    stopped once both edges have left the line (linebench.stop_when_empty); (2) a level of the
    lock deck without the current run in the coverage window rather than three periods. The
    reference deck runs the first level for three periods with the current (as the lock deck
    ran every level) and the second to its window's end without a stop (as the lock deck now
    runs its +-step levels, and as the coverage deck ran before the stop): every crossing of
    the stopped deck within 0.1 fs of it, each of its levels stopped, none of the reference's."""
    monkeypatch.setenv("RETAP_SIM_CACHE_DIR", str(tmp_path / "cache"))  # every deck simulated, its printout kept
    corner = CORNERS[0]
    a = lp.points_deck(KIT, corner, [0.9, 1.0], which="schematic", subs=True, name="stop_check")
    b = lp.points_deck(KIT, corner, [0.9, 1.0], which="schematic", subs=True, current=[True, False], name="stop_check")
    for pa, pb in zip(a, b):
        for key in ("rise_times_s", "fall_times_s", "sub_times_s", "sub_other_times_s"):
            np.testing.assert_allclose(pa[key], pb[key], rtol=0, atol=1e-16, err_msg=(pa["frac"], key))
    assert (_stops(a[0]["folder"]), _stops(b[0]["folder"])) == (2, 0)
    assert [p["tstop_s"] for p in b] == [lb.T_FIRST_S + 3 * lb.T_REF_S, lp.COVERAGE_TSTOP_S]
    assert b[0]["current_ma"] > 0 and math.isnan(b[1]["current_ma"])


def test_points_deck_refuses_current_flags_that_do_not_match_its_levels():
    with pytest.raises(ValueError, match="2 current flags for 3 levels"):
        lp.points_deck(KIT, CORNERS[0], [0.4, 0.5, 0.6], which="schematic", current=[True, False])


def _stops(folder) -> int:
    """How many transients of a deck ngspice stopped on a `stop when` condition."""
    return sum((Path(folder) / f).read_text().count("condition met: stop")
               for f in ("ngspice.stdout", "ngspice.stderr"))


def test_a_line_dead_at_vdd_has_its_top_bracketed():
    r = lp.coverage(KIT, CORNERS[0], points=fake_line(0.30, 0.47, v_top=0.95), guesses=(0.47,))
    assert r["v_hi"] <= 0.95 < r["v_dead_hi"] and 0.95 - r["v_hi"] <= 0.05 / 4 ** lp.WORKING_ROUNDS + 1e-9
    assert r["headroom_rise"] == pytest.approx(lb.working_headroom(r["v_frac_rise"], r["v_lo"], r["v_hi"]), abs=1e-4)


def test_a_line_that_never_works_has_no_working_range():
    with pytest.raises(SimulationError, match="working range"):
        lp.working_range(fake_line(2.0, 2.5), [])


# -- the tap DNL's reductions -------------------------------------------------------------------
def _times(taps_ps) -> np.ndarray:
    return np.r_[0.0, np.cumsum(taps_ps)] * 1e-12


def _seeds_times(n_seeds, bad_seed=None, bad_tap=None, factor=1.0):
    """Tap crossing times per seed: every tap 195 ps but for a small spread; one tap of one seed
    scaled by `factor`."""
    rng = np.random.default_rng(1)
    rows = []
    for s in range(n_seeds):
        taps = 195.0 * (1 + 0.01 * rng.standard_normal(lb.N_TAPS))
        if s == bad_seed:
            taps[bad_tap] *= factor
        rows.append(_times(taps))
    return rows


def test_dnl_worst_tap_and_edge_in_either_order():
    seeds = list(range(1, 9))
    for tap in (0, lb.N_TAPS - 1):
        for bad, good in (("rise", "fall"), ("fall", "rise")):
            times = {bad: _seeds_times(8, bad_seed=3, bad_tap=tap, factor=1.8), good: _seeds_times(8)}
            for order in (times, dict(reversed(list(times.items())))):
                r = lp.dnl_of(order, seeds)
                assert r["worst_edge"] == bad and r["worst_tap"] == tap, (tap, bad)
                assert r["tap_dnl_rms_taps"] == max(r["edges"][e]["worst"] for e in lp.EDGES)


def test_dnl_one_tap_just_past_the_row_on_either_edge():
    """One tap of one edge just past 0.3 tap rms (the others near 0.01) fails; just inside passes."""
    seeds = [1, 2, 3, 4]

    def one(edge, tap, dnl_rms):
        # the same DNL on that tap for every seed: its rms over seeds is that DNL
        rows = []
        for _ in seeds:
            taps = np.full(lb.N_TAPS, 195.0)
            # tap k / mean - 1 = x with the other taps equal: tap_k = x * 195 * (N-1) / (N - 1 - x) + 195
            x = dnl_rms
            taps[tap] = 195.0 * (1 + x * lb.N_TAPS / (lb.N_TAPS - 1 - x))
            rows.append(_times(taps))
        other = "fall" if edge == "rise" else "rise"
        return lp.dnl_of({edge: rows, other: _seeds_times(len(seeds))}, seeds)["tap_dnl_rms_taps"]

    for edge in lp.EDGES:
        for tap in (0, 17, lb.N_TAPS - 1):
            assert not DNL.holds(one(edge, tap, 0.3003)), (edge, tap)
            assert DNL.holds(one(edge, tap, 0.2997)), (edge, tap)


def test_a_failed_seed_fails_the_dnl_run():
    seeds = list(range(1, 9))
    good = _seeds_times(8)
    for edge in lp.EDGES:
        for s in (0, 7):  # the first or the last seed
            bad = [r.copy() for r in good]
            bad[s][12] = math.nan  # its edge never reached tap 12
            with pytest.raises(SimulationError, match=f"seed.*{seeds[s]}"):
                lp.dnl_of({edge: bad, "rise" if edge == "fall" else "fall": good}, seeds)
    # a seed asked but not in the results (fewer rows than seeds) fails too
    with pytest.raises(SimulationError):
        lp.dnl_of({"rise": good[:7], "fall": good[:7]}, seeds)


def test_fault_dnl_worst_tap_in_either_order():
    for k in (0, 10, lb.N_TAPS - 1):
        taps = np.full(lb.N_TAPS, 195.0)
        taps[k] = 300.0
        for bad, good in (("rise", "fall"), ("fall", "rise")):
            times = {bad: _times(taps), good: _times(np.full(lb.N_TAPS, 195.0))}
            for order in (times, dict(reversed(list(times.items())))):
                w = lp.worst_tap_dnl(order)
                assert (w["tap"], w["edge"]) == (k, bad) and w["tap_dnl_max"] > 0.4
        # a fast tap is as bad as a slow one (|DNL|)
        taps[k] = 195.0 * 0.4
        assert lp.worst_tap_dnl({"rise": _times(taps)})["tap"] == k


# -- the netlist's identity --------------------------------------------------------------------
NETLIST = """* header with a path /tmp/a
.subckt line inp out vss
X0 t1.t2 S1_mid.t0 vss.t5 vss.t4 sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.4 as=0.12 ps=1.4 w=0.42 l=0.15
X1 t1.t0 t0.t3 vss.t1 sky130_fd_pr__res_high_po_0p35 l=1.06
R0 t1.t2 t1.t0 12.5
R1 t1.t0 t1 3.25
C0 t1.t2 vss 0.5f
C1 t1 S1_mid.t0 0.25f
.ends
"""


def test_circuit_digest_ignores_magics_order_and_point_numbers_not_the_circuit():
    d = lp.circuit_digest(NETLIST)
    lines = NETLIST.splitlines()
    # the cards in another order, extresist's points numbered otherwise, another header
    other = "\n".join(["* another run", lines[1], lines[6], lines[3], lines[2], lines[5], lines[4], lines[7], lines[8]])
    other = other.replace("t1.t2", "t1.t9").replace("vss.t5", "vss.t7").replace("S1_mid.t0", "S1_mid.t3")
    assert lp.circuit_digest(other) == d
    # a device resized, a terminal moved to another net, a coupling changed, a resistor more: differ
    for changed in (NETLIST.replace("w=0.42", "w=0.21"), NETLIST.replace("X0 t1.t2 S1_mid.t0", "X0 t0.t2 S1_mid.t0"),
                    NETLIST.replace("C1 t1 S1_mid.t0 0.25f", "C1 t1 S1_mid.t0 0.3f"),
                    NETLIST.replace(".ends", "R2 t1.t2 t1 7\n.ends")):
        assert lp.circuit_digest(changed) != d, changed
    # what the form leaves out (extresist moves these between its points from run to run): the
    # R values and the C to the substrate
    assert lp.circuit_digest(NETLIST.replace("12.5", "12.6").replace("0.5f", "0.51f")) == d
    assert lp.netlist_name(CORNERS[0]) == "line32_tt_nom_27C"


def test_the_long_form_record_holds_what_the_gate_reads(tmp_path):
    r = lp.dnl_of({e: _seeds_times(3) for e in lp.EDGES}, [1, 2, 3])
    r |= {"frac": 0.4684, "vctrl_v": 0.84312, "vdd_v": 1.8, "library": "combined", "netlist": "line32_tt_nom_27C",
          "netlist_digest": "ab" * 32}
    rec = lp.dnl_record(KIT, CORNERS[0], r, command="pytest x", commit="0" * 40, note="n", date="2026-12-17T00:00:00+00:00")
    for k in ("kit", "quantity", "corner", "value", "source", "netlist", "netlist_digest", "seeds", "command",
              "commit", "date", "note", "f_ref_mhz", "vdd_v"):
        assert k in rec, k
    assert rec["quantity"] == "tap_dnl_rms" and rec["source"] == "extracted" and rec["seeds"] == [1, 2, 3]
    assert rec["f_ref_mhz"] == pytest.approx(160.0) and len(rec["tap_dnl_rms"]["fall"]) == lb.N_TAPS
    assert rec["value"] == pytest.approx(r["tap_dnl_rms_taps"], abs=1e-5)
    assert (rec["worst_tap"], rec["worst_edge"]) == (r["worst_tap"], r["worst_edge"])
    # the gate reads it: a figure at its source while this run built that netlist, else qualified
    from retap.spec import gate as gate_mod
    (tmp_path / "sky130_tap_dnl_rms.json").write_text(json.dumps(rec))
    built = [{"kit": "sky130", "name": "line32_tt_nom_27C", "digest": "ab" * 32}]
    (fig,), problems = gate_mod.long_run_figures(built, folder=tmp_path)
    assert not problems and fig["value"] == rec["value"] and fig["source"].startswith("extracted, 3 distinct seeds")
    (fig,), _ = gate_mod.long_run_figures([{**built[0], "digest": "cd" * 32}], folder=tmp_path)
    assert "another netlist" in fig["source"]
    # a deck retried with a shunt on every node: no record, and the CI figures qualified
    with pytest.raises(SimulationError, match="shunt"):
        lp.dnl_record(KIT, CORNERS[0], r | {"shunted": True}, command="x", commit="y")
    assert _source({"shunted": True}, "extracted, open loop") == "extracted, open loop, rshunt"
    assert not gate_mod.signs_off("tap_delay_headroom", _source({"shunted": True}))
    assert _source({"shunted": False}) == "extracted"


# -- the independent deck ----------------------------------------------------------------------
def _crossings(t, v, level_v, rising: bool):
    s = v - level_v
    idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0) if rising else (s[:-1] > 0) & (s[1:] <= 0))[0]
    return t[idx] + (t[idx + 1] - t[idx]) * (0 - s[idx]) / (s[idx + 1] - s[idx])


def independent_run(corner, frac: float, tmp: Path, *, subs: bool = True, periods: float = 1.8) -> dict:
    """The corner's extracted line in a plain deck (its own sources and stimulus, no .meas) at
    vctrl = frac * vdd, the first rising and falling crossings of t0 and out and the first
    falling and rising crossing of every sub-tap output (inverted: the taps' rising and falling
    edge) from the waveforms; with periods >= 3 also the supply current averaged (trapezoids,
    numpy) over the third period."""
    from spicelib import RawRead
    rec = lp.signed_line(KIT)
    cell = lp.line_cell(KIT)
    vdd = KIT.vdd(corner.supply)
    T, t1 = lb.T_REF_S, lb.T_FIRST_S
    subs = " ".join(f"sub{i}" for i in range(128))
    deck = "\n".join([
        f"* independent deck: {cell.name} extracted, {corner.name}",
        *KIT.model_lines(corner),
        lp.extracted_path(KIT, corner, rec).read_text(),
        f".temp {corner.temp_c}",
        ".option reltol=1e-4 method=gear" + (" klu" if KIT.model.get("klu") else ""),
        f"VDD vdd 0 {vdd}", f"VCTRL vctrl 0 {frac * vdd}",
        f"VIN inp 0 PULSE(0 {vdd} {t1} 50p 50p {T / 2 - 50e-12} {T})",
        f"XL inp out vctrl vdd 0 {subs} {cell.name}",
        *[f"CS{i} sub{i} 0 2f" for i in range(128)],
        ".control", "set num_threads=1",
        "save v(xl.t0) v(out) i(vdd) " + (" ".join(f"v(sub{i})" for i in range(128)) if subs else ""),
        f"tran 20p {t1 + periods * T}", "write line.raw", "quit", ".endc", ".end"])
    (tmp / "deck.spice").write_text(deck)
    (tmp / ".spiceinit").write_text(KIT.spiceinit())
    subprocess.run([shutil.which("ngspice"), "-b", "deck.spice"], cwd=tmp, check=True, capture_output=True)
    raw = RawRead(str(tmp / "line.raw"))
    t = np.abs(np.asarray(raw.get_trace("time").get_wave(), dtype=float))
    out = {}
    for node, name in (("v(xl.t0)", "t0"), ("v(out)", "out")):
        v = np.asarray(raw.get_trace(node).get_wave(), dtype=float)
        out[f"{name}_rise"] = float(_crossings(t, v, vdd / 2, True)[0])
        out[f"{name}_fall"] = float(_crossings(t, v, vdd / 2, False)[0])
    for key, rising in (("sub_fall", False), ("sub_rise", True)) if subs else ():
        out[key] = [float(_crossings(t, np.asarray(raw.get_trace(f"v(sub{i})").get_wave(), float), vdd / 2,
                                     rising)[0]) for i in range(128)]
    if periods >= 3:
        i = np.asarray(raw.get_trace("i(vdd)").get_wave(), dtype=float)
        w = (t >= t1 + 2 * T) & (t <= t1 + 3 * T)
        out["current_ma"] = float(-np.trapezoid(i[w], t[w]) / (t[w][-1] - t[w][0]) * 1e3)
    return out


_INDEPENDENT: dict = {}


def independent_at_lock(corner, frac: float, tmp_path_factory) -> dict:
    """The independent deck at the lock point with its sub-taps and three periods (its current):
    the one deck both tests below read at tt (issue 31: one deck fewer; the edges of the first
    1.8 periods are the same in a longer window, step for step). Kept for the worker's run."""
    key = (corner.name, round(frac, 7))
    if key not in _INDEPENDENT:
        _INDEPENDENT[key] = independent_run(corner, frac, tmp_path_factory.mktemp("independent"), periods=3.0)
    return _INDEPENDENT[key]


@A
def test_lock_figures_match_an_independent_deck(tmp_path_factory):
    """The tt lock deck's tap delay and bin widths (both line edges) against the independent deck
    at the same vctrl: the same edges to 1 ps, the tap delay and the mean sub-tap spacing to 0.5 %."""
    corner = CORNERS[0]
    r = _cov(corner)
    ind = independent_at_lock(corner, r["lock_frac"], tmp_path_factory)
    times = r["rise_times_s"]
    assert times[0] == pytest.approx(ind["t0_rise"], abs=1e-12)
    assert times[-1] == pytest.approx(ind["out_rise"], abs=1e-12)
    tap = (ind["out_rise"] - ind["t0_rise"]) / lb.N_TAPS * 1e12
    assert r["tap_delay_ps"] == pytest.approx(tap, rel=0.005)
    # the mean over whole taps, sub0 to sub124 (31 taps), and the narrowest and widest bins; the
    # line's rising edge is the sub-taps' falling one (the bank inverts)
    for pre, key in (("", "sub_fall"), ("fall_", "sub_rise")):
        sub = np.array(ind[key])
        assert r[f"{pre}bin_width_ps"] == pytest.approx((sub[124] - sub[0]) / 124 * 1e12, rel=0.005), pre
        assert r[f"{pre}bin_min_ps"] == pytest.approx(np.diff(sub).min() * 1e12, abs=1.0), pre
        assert r[f"{pre}bin_max_ps"] == pytest.approx(np.diff(sub).max() * 1e12, abs=1.0), pre
    # the rising edge, not the falling one (which leaves the input half a period later)
    assert abs(times[0] - ind["t0_fall"]) > 1e-9 and times[0] < lb.T_FIRST_S + lb.T_REF_S / 2


@A
def test_corners_run_in_order():
    """At one vctrl fraction, ff is fastest and ss slowest (the best corner never reported as
    the worst), and each corner's lock point moves the way its speed says."""
    d = {c.process: next(p for p in _cov(c)["points"] if p["frac"] == 0.9)["rise_tap_ps"] for c in CORNERS}
    assert d["ff"] < d["tt"] < d["ss"], d
    f = {c.process: _cov(c)["lock_frac"] for c in CORNERS}
    assert f["ff"] < f["tt"] < f["ss"], f


# -- long form: every corner, both libraries; 40 seeds ---------------------------------------
_LONG = pytest.mark.slow(short="tests/test_line_coverage.py::test_line_covers_t_with_headroom")
FULL = KIT.corner_set("full")


@_LONG
@pytest.mark.parametrize("library", KIT.libraries())
@pytest.mark.parametrize("corner", FULL, ids=[c.name for c in FULL])
def test_line_covers_t_at_every_corner(corner, library, gate):
    """Coverage at each of the 45 corners: 10 %, 50 %, 90 % of vdd and vdd in one deck, the
    working range and its 10/90 % ends; the crossings interpolated on 1/delay (no secant)."""
    c = corner.with_library(library if library != KIT.libraries()[0] else "")
    r = _cov(c, guesses=(0.5,), find_lock=False)
    gate.figure(KIT.name, "tap_delay_headroom", _label(r), r["headroom"], source=_source(r),
                note=_range_note(r) + "; long form, no secant", **_conditions(c))
    assert r["covered_rise"] and r["covered_fall"] and HEADROOM.holds(r["headroom"]), (c.name, r["points"])


def _command() -> str:
    """This run's command line: the CPUs it may use, the runner's pool, pytest's arguments."""
    import os
    cpus = sorted(os.sched_getaffinity(0))
    pre = f"taskset -c {cpus[0]}-{cpus[-1]} " if len(cpus) < os.cpu_count() and cpus == list(range(cpus[0], cpus[-1] + 1)) else ""
    env = f"RETAP_WORKERS={os.environ['RETAP_WORKERS']} " if os.environ.get("RETAP_WORKERS") else ""
    exe = Path(sys.argv[0]).resolve()
    root = Path(__file__).resolve().parents[1]
    exe = str(exe.relative_to(root)) if exe.is_relative_to(root) else exe.name
    return env + pre + shlex.join([exe, *sys.argv[1:]])


LONG_SEEDS = list(range(1, 41))
LONG_DECKS = 4  # the 40 seeds in four decks side by side (each seed's draw is its setseed's alone)


@pytest.mark.slow(short="tests/test_line_coverage.py::test_tap_dnl_on_the_extracted_line")
def test_tap_dnl_on_the_extracted_line_40_seeds(gate):
    """The row's 40 Monte Carlo runs on the extracted tt line at its lock point; writes the
    committed record retap/spec/long_runs/sky130_tap_dnl_rms.json (lp.dnl_record), which the gate
    counts while CI's netlist (test_tap_dnl_on_the_extracted_line) has the same digest. Seeds 1..8
    must give CI's per-seed DNL in these split decks: the split changes no seed's draw."""
    corner = CORNERS[0]
    lock = _cov(corner)
    rec = lp.signed_line(KIT)
    r = lp.dnl_mc(KIT, corner, lock["lock_frac"], LONG_SEEDS, rec=rec, decks=LONG_DECKS)
    assert r["seeds"] == LONG_SEEDS and r["decks"] == LONG_DECKS
    short = lp.dnl_mc(KIT, corner, lock["lock_frac"], SEEDS, rec=rec)
    for e in lp.EDGES:
        np.testing.assert_allclose(np.array(r["dnl_per_seed"][e])[:len(SEEDS)], short["dnl_per_seed"][e],
                                   rtol=0, atol=1e-9, err_msg=e)
    record = lp.dnl_record(KIT, corner, r, command=_command(), commit=lp.tree_commit(),
                           note=f"library combined; {len(LONG_SEEDS)} seeds in {LONG_DECKS} decks at the open-loop "
                                f"lock point; per-tap rms of each edge in tap_dnl_rms")
    path = lp.write_long_run(record)
    gate.netlist(KIT.name, r["netlist"], r["netlist_digest"])
    print(f"tap DNL rms (extracted, 40 seeds): {r['tap_dnl_rms_taps']:.4f} tap, worst tap {r['worst_tap']} "
          f"{r['worst_edge']}, netlist {r['netlist']} {r['netlist_digest'][:16]}, {r['wall_s']:.0f} s of ngspice; "
          f"wrote {path}")
    assert DNL.holds(r["tap_dnl_rms_taps"])


# -- the lock point's slope, current and edges (issue 28) -------------------------------------------
EDGE_BALANCE = 0.05  # the two edges' mean taps at the lock point within 5 % of each other
KVCDL_SPREAD = 2.0  # the target: Kvcdl at lock within 2x over the corners


def _lock(corner):
    """Kvcdl, current and both edges' taps at the corner's open-loop lock point (cached decks)."""
    return lp.lock_figures(KIT, corner, _cov(corner)["lock_frac"], rec=lp.signed_line(KIT))


@pytest.mark.parametrize("i", [pytest.param(i, id=n, marks=GROUPS[n]) for i, n in enumerate(IDS)])
def test_lock_point_slope_current_and_edges(i):
    """At each corner's lock point: Kvcdl of the whole line on both edges (a central difference
    over +-2 % of vdd), the line's current with its bias, and the two edges' mean taps within 5 %
    of each other."""
    corner = CORNERS[i]
    r = _lock(corner)
    print(f"{corner.name}: lock {r['lock_frac']:.4f} vdd, Kvcdl rise {r['kvcdl_rise_s_per_v'] * 1e9:.2f} fall "
          f"{r['kvcdl_fall_s_per_v'] * 1e9:.2f} ns/V, taps {r['rise_tap_ps']:.1f}/{r['fall_tap_ps']:.1f} ps "
          f"({r['edge_difference'] * 100:.1f} %), current {r['current_ma']:.3f} mA")
    assert r["kvcdl_rise_s_per_v"] > 0 and r["kvcdl_fall_s_per_v"] > 0
    assert abs(r["rise_tap_ps"] - lb.TAP_TARGET_S * 1e12) <= 2 * lp.TOL_PS
    assert 0 < r["current_ma"] < 1.5
    assert r["edge_difference"] <= EDGE_BALANCE, (r["rise_tap_ps"], r["fall_tap_ps"])


# The spread misses its 2x target: after extraction the stage at ss is within 15 % of T/32 at full
# drive, so ss locks near the law's top (2.6 ns/V) and tt / ff where its converter turns on (15 /
# about 31 ns/V); it sets the dither budget (tracking_jitter_pp, on the unmet list)
@A
@pytest.mark.listed_miss("sky130:tracking_jitter_pp")
def test_kvcdl_spread_over_the_short_corners():
    per = {c.name: _lock(c) for c in CORNERS}
    sp = lp.kvcdl_spread(per)
    print(f"Kvcdl spread {sp['spread']:.2f}x: steepest {sp['steepest']}, flattest {sp['flattest']}")
    assert sp["spread"] <= KVCDL_SPREAD


def test_kvcdl_spread_in_either_order():
    a, b, c = {"kvcdl_s_per_v": 12e-9}, {"kvcdl_s_per_v": 6e-9}, {"kvcdl_s_per_v": 9e-9}
    for per in ({"a": a, "b": b, "c": c}, {"c": c, "b": b, "a": a}, {"b": b, "a": a, "c": c}):
        sp = lp.kvcdl_spread(per)
        assert (sp["steepest"], sp["flattest"]) == ("a", "b") and sp["spread"] == pytest.approx(2.0)
    with pytest.raises(ValueError):
        lp.kvcdl_spread({})


def test_lock_figures_read_both_edges_and_refuse_a_missed_tap():
    """On a made-up line: Kvcdl per edge from the +-step levels (sign: the delay falls as vctrl
    rises), the edges not swapped, the edge difference max/min - 1; a missed tap or no current
    fails."""
    def points(vs, current=False):
        out = []
        for f in vs:
            out.append({"frac": f, "rise_tap_ps": 195.3 * (1 - 2 * (f - 0.5)), "fall_tap_ps": 180.0 * (1 - (f - 0.5)),
                        "current_ma": 0.6, "shunted": False})
        return out
    r = lp.lock_figures(KIT, CORNERS[0], 0.5, points=points)
    vdd = KIT.vdd(CORNERS[0].supply)
    assert r["kvcdl_rise_s_per_v"] == pytest.approx(32 * 195.3 * 2 * 1e-12 / vdd)
    assert r["kvcdl_fall_s_per_v"] == pytest.approx(32 * 180.0 * 1e-12 / vdd)
    assert r["edge_difference"] == pytest.approx(195.3 / 180.0 - 1) and r["current_ma"] == 0.6
    with pytest.raises(SimulationError, match="missed"):
        lp.lock_figures(KIT, CORNERS[0], 0.5, points=lambda vs, current=False: [
            {**p, "fall_tap_ps": math.inf} if k == 2 else p for k, p in enumerate(points(vs))])
    with pytest.raises(SimulationError, match="current"):
        lp.lock_figures(KIT, CORNERS[0], 0.5, points=lambda vs, current=False: [
            {**p, "current_ma": math.nan} for p in points(vs)])
    with pytest.raises(SimulationError, match="rail"):
        lp.lock_figures(KIT, CORNERS[0], 0.01, points=points)


# The independent decks check how the lock bench reads its decks (edges, the central difference,
# the current's window), the same arithmetic at every corner: CI holds it at typical, where the
# edges differ by 4 % (a swapped edge shows); ss and ff are the long form (issue 31: 250 s of
# ngspice CPU; their figures' items are listed: tracking_jitter_pp, tap_delay_headroom).
_INDEPENDENT_LONG = pytest.mark.slow(
    "sky130:tracking_jitter_pp", "sky130:tap_delay_headroom",
    short="tests/test_line_coverage.py::test_lock_slope_and_current_match_independent_decks")


@pytest.mark.parametrize("i", [pytest.param(i, id=n, marks=[GROUPS[n]] + ([] if n == "typical" else [_INDEPENDENT_LONG]))
                               for i, n in enumerate(IDS)])
def test_lock_slope_and_current_match_independent_decks(i, tmp_path, tmp_path_factory):
    """Kvcdl of each edge and the line's current at the lock point against plain decks of the
    same netlist at lock -+ 2 % of vdd and at lock (waveforms read with spicelib): the slopes
    within 5 % (at ss the 4 % of vdd move the tap by only 5 ps), the taps at lock within 0.5 %,
    the current within 3 % (a factor of 2, another corner's slope, or the edges swapped: 4 % apart
    at tt in the taps, 14 % at ss in the slopes, are outside)."""
    corner = CORNERS[i]
    r = _lock(corner)
    vdd, st = KIT.vdd(corner.supply), r["step_frac"]
    ind = {}
    ind["mid"] = independent_at_lock(corner, r["lock_frac"], tmp_path_factory)
    for k, f in (("lo", r["lock_frac"] - st), ("hi", r["lock_frac"] + st)):
        (tmp_path / k).mkdir()
        ind[k] = independent_run(corner, f, tmp_path / k, subs=False, periods=1.8)
    for edge in lp.EDGES:
        tap = {k: (v[f"out_{edge}"] - v[f"t0_{edge}"]) / lb.N_TAPS for k, v in ind.items()}
        kv = lb.N_TAPS * (tap["lo"] - tap["hi"]) / (2 * st * vdd)
        assert r[f"kvcdl_{edge}_s_per_v"] == pytest.approx(kv, rel=0.05), edge
        assert r[f"{edge}_tap_ps"] == pytest.approx(tap["mid"] * 1e12, rel=0.005), edge
    assert r["current_ma"] == pytest.approx(ind["mid"]["current_ma"], rel=0.03)


def test_the_loop_models_curve_takes_the_lock_decks_slope_across_the_lock_point():
    """control_law.curve with the lock figures: their -+step levels replace every point between
    them (the coverage's lock level among them), so the model is one straight segment through
    the lock point with the lock deck's central-difference slope; the other points stay. In
    either order of the lock deck's points."""
    from retap.benches.control_law import curve
    cov = {"points": [{"frac": f, "rise_tap_ps": d} for f, d in ((0.1, 320.0), (0.36416, 195.3), (0.9, 120.0),
                                                                  (1.0, 117.0))],
           "probe_points": [{"frac": 0.0, "rise_tap_ps": 322.0}]}
    pts = [{"frac": 0.34416, "rise_tap_ps": 214.3}, {"frac": 0.36416, "rise_tap_ps": 195.3},
           {"frac": 0.38416, "rise_tap_ps": 180.6}]
    vdd = KIT.vdd(CORNERS[0].supply)
    for order in (pts, pts[::-1]):
        v, d = curve(KIT, CORNERS[0], [], cov, {"points": order})
        assert np.round(v / vdd, 5).tolist() == [0.0, 0.1, 0.34416, 0.38416, 0.9, 1.0]
        assert d[2] == pytest.approx(214.3e-12 * 32) and d[3] == pytest.approx(180.6e-12 * 32)
    v, _ = curve(KIT, CORNERS[0], [], cov)  # without the lock figures: the coverage's points
    assert np.round(v / vdd, 5).tolist() == [0.0, 0.1, 0.36416, 0.9, 1.0]


# -- the loop budget from these figures (issue 28) --------------------------------------------------
@A
def test_loop_budget_and_behavioural_loop_on_the_extracted_line(gate):
    """retap.loop.budget from the three corners' Kvcdl, lock vctrl and current (the control blocks'
    current beside them, schematic; the drawn core's line and logic area): Jpp <= 2 ps at the
    steepest corner and the start-up ramp in half of 20 us together on paper; then the behavioural
    loop on each corner's extracted curve with that C, Icp and acquisition current locks, its
    figures printed (a model: the rows' figures stay with the closed-loop benches)."""
    from retap.benches import control_law as cl
    from retap.benches import loop_current
    from retap.loop.behavioural import LineModel, LoopParams, simulate
    from retap.loop.budget import LineCorner, loop_budget
    locks = {c.name: _lock(c) for c in CORNERS}
    lcs = [LineCorner(c.name, locks[c.name]["kvcdl_s_per_v"], locks[c.name]["vctrl_v"], KIT.vdd(c.supply),
                      locks[c.name]["current_ma"] * 1e-3) for c in CORNERS]
    other_i = max(loop_current.measure(KIT, c)["i_supply_a"] for c in CORNERS)
    area = cl.other_area_um2(KIT)
    b = loop_budget(KIT, lcs, t_ref_s=lb.T_REF_S, jpp_max_s=cl.JPP_MAX_S, lock_max_s=cl.LOCK_MAX_S,
                    icp_min_a=cl.ICP_MIN_A, current_max_a=cl.CURRENT_MAX_A, area_max_um2=cl.AREA_MAX_UM2,
                    other_current_a=other_i, other_area_um2=area["line_um2"] + area["logic_um2"],
                    filter_over_um2=area["logic_um2"])
    print(f"budget: C {b.c_filter_f * 1e12:.2f} pF, Icp {b.icp_a * 1e9:.1f} nA, N {b.n_acq}, Jpp {b.jpp_worst_s * 1e12:.2f} ps "
          f"({b.steepest}), ramp {b.ramp_worst_s * 1e6:.2f} us, current {b.current_worst_a * 1e3:.3f} mA, area "
          f"{b.area_um2:.0f} um2, meets {b.meets}")
    assert b.meets["tracking_jitter_pp"] and b.meets["lock_time"]
    assert b.steepest == max(locks, key=lambda n: locks[n]["kvcdl_s_per_v"])
    for c in CORNERS:
        cov = _cov(c)
        v, d = cl.curve(KIT, c, [], cov, locks[c.name])
        f = simulate(LineModel(v, d, 0.0, KIT.vdd(c.supply)),
                     LoopParams(b.c_filter_f, b.icp_a, b.icp_acq_a, KIT.vdd(c.supply), lb.T_REF_S),
                     cycles=int(round(4 * cl.LOCK_MAX_S / lb.T_REF_S))).figures
        print(f"{c.name}: behavioural loop on the extracted curve: locked {f['locked']}, lock time "
              f"{f['lock_time_s'] * 1e6:.2f} us, Jpp {f['jitter_pp_s'] * 1e12:.2f} ps")
        assert f["locked"], c.name
    # the brief's loop faults on the same loop at tt (the level below sign-off they are caught at
    # until issue 21's transistor-level loop; the schematic line's loop is the long form)
    from retap.spec.check import check
    tt = CORNERS[0]
    v, d = cl.curve(KIT, tt, [], _cov(tt), locks[tt.name])

    def figs(c_filter_f=b.c_filter_f, fault=None):
        p = LoopParams(c_filter_f, b.icp_a, b.icp_acq_a, KIT.vdd(tt.supply), lb.T_REF_S)
        return simulate(LineModel(v, d, 0.0, KIT.vdd(tt.supply)), fault(p) if fault else p,
                        cycles=int(round(4 * cl.LOCK_MAX_S / lb.T_REF_S))).figures
    good, halved, opened = figs(), figs(c_filter_f=b.c_filter_f / 2), figs(fault=damage.pump_opened)
    ratio = halved["jitter_pp_s"] / good["jitter_pp_s"]
    level = "behavioural, on the extracted line's curve"
    gate.fault("filter_cap_halved", KIT.name, "spec", 1.6 <= ratio <= 2.4, level=level,
               detail=f"behavioural loop on the extracted tt curve: Jpp {good['jitter_pp_s'] * 1e12:.3g} -> "
                      f"{halved['jitter_pp_s'] * 1e12:.3g} ps (x{ratio:.2f})")
    (row,) = check({"kit": KIT.name, "figures": [{"quantity": "lock_time", "corner": tt.name, "value":
                                                  opened["lock_time_s"] * 1e6 if opened["locked"] else None}]},
                   only_measured=True)
    gate.fault("pump_to_filter_opened", KIT.name, "spec", row.status == "FAIL", level=level,
               detail=f"behavioural loop on the extracted tt curve, pump open: locked={opened['locked']}, "
                      f"lock_time row {row.status}")
    assert 1.6 <= ratio <= 2.4 and not opened["locked"] and row.status == "FAIL"
