"""The core after extraction (issue 6), at typical and the two extremes: the signed-off
layout's extracted netlist (SKY130: Magic R and C, reduced by retap.signoff.reduce; SG13G2: the
wire-RC estimate its sign-off uses for the core) in the open-loop lock bench of
retap.benches.postlayout. Every figure goes to the gate at the level of the netlist simulated
('extracted', or 'estimate', which never meets a row); what fails there is listed in
retap/spec/known_gaps.csv with its reason. SG13G2's corners on the estimate are long form
(about 19, 13 and 8 min of one core): an estimate signs nothing off; they wait for the
kpex-extracted core (issue 18).

SKY130's core is long form too since issue 15: its netlist keeps the supply wiring's R. Since
issue 16 the core is drawn with the sized compact line (retap/layout/core_tile.py) and each corner
runs on its own R/C extraction (postlayout.core_sim_at); reduced it is about 28,500 R, a level
takes 2-10 min of one core and a corner two to six levels (tt 616 s: vdd, then the line's own
lock point, within 4 % of T). The line alone runs in CI at the three short corners with both
model libraries (tests/test_line_coverage.py).

The test itself holds what the bench must get right whatever the design's verdict: a level at
vdd and at the guess, delays that fall as vctrl rises, a lock point only when the fastest line
reaches T (otherwise the loop sits at the rail with the fastest line's error), and a detector
that changes its call once across the sweep.
"""
from __future__ import annotations

import math
from types import SimpleNamespace

import numpy as np
import pytest

from retap.benches import core_bench as cb
from retap.benches import postlayout as pl
from retap.benches import runner
from retap.kits import get_kit
from retap.spec import table

KITS = ("sky130", "sg13g2")


def fast(kit):
    return dict(tstep="50p", options=cb.FAST_OPTIONS + cb.solver(kit))


def guess_v(kit, corner) -> float:
    """Where the core bench starts looking: the compact line's own lock point where it was
    measured (SKY130, retap.benches.line_postlayout.LOCK_GUESS), else mid-range."""
    from retap.benches.line_postlayout import LOCK_GUESS
    f = LOCK_GUESS.get(corner.name, 0.5) if kit.name == "sky130" else 0.5
    return round(f * kit.vdd(corner.supply), 5)


def accurate(kit):
    return dict(tstep=cb.TSTEP, options=cb.OPTIONS + cb.solver(kit))
pytestmark = pytest.mark.tools("ngspice")


def netlist_level(rec: dict) -> str:
    """The gate level of the core netlist the bench simulated: 'extracted' for the kit's own
    extractor (Magic, klayout-pex), 'estimate' for the wire-RC estimate (never a sign-off)."""
    if rec.get("pex_level"):
        return rec["pex_level"]
    return "estimate" if "wire" in rec.get("pex_engine", "").lower() else "extracted"


def corner_level(kit, corner, rec: dict) -> str:
    """The netlist's level at this corner: a figure counts only when the netlist was extracted at
    the extraction corner the kit pairs with the corner's process (retap/kits: slow with high R
    and C). The sign-off extraction is the typical one; at ss and ff on SKY130 (hrhc, lrlc) the
    bench still simulates it, so those figures are qualified and never meet a row."""
    level = netlist_level(rec)
    want = kit.pairing(corner.process)["extraction"]
    got = pl.core_sim_at(kit, corner, rec).get("pex_corner") or rec.get("pex_corner") \
        or kit.pairing("tt")["extraction"]
    return level if want == got else f"{level}, extraction corner {got} not the paired {want}"


def _record(gate, kit, corner, r, engine, level):
    """The bench's figures at the netlist's level, each with the conditions it ran at (f_ref_mhz,
    vdd_v). The bench is open loop (vctrl held, the pump idle): its tap and bin figures are those
    of the level nearest T, not of a locked loop, and are qualified "open loop" (never a row's
    figure; issue 27). Its lock point's headroom is to the rails, not to the line's working range:
    qualified "to the rail". A core that cannot reach T has no lock point: what it shows instead
    (the fastest line's tap and error, its current at vctrl = vdd) is qualified "no lock"; its
    headroom (negative: the share of T it misses) is the coverage row's own figure. A run of which any
    deck had rshunt (runner.shunt_marked) qualifies every figure "rshunt". The reference
    frequency and the supply are conditions, not figures: the gate derives them."""
    label = f"{corner.name} (extracted core: {engine})"
    note = (f"open-loop lock bench, levels " + ", ".join(f"{x['v']:.3f} V: {x['delay_s'] * 1e9:.3f} ns"
                                                         for x in r["levels"]))
    cond = dict(f_ref_mhz=1e-6 / cb.T_REF_S, vdd_v=kit.vdd(corner.supply))

    def src(*qualifiers):
        return runner.shunt_marked(", ".join((level, *qualifiers)), r["shunted"])

    near = () if r["reaches_t"] else ("no lock",)
    gate.figure(kit.name, "current", label, r["i_supply_a"] * 1e3, source=src(*near),
                note="core at the level nearest T, pump idle", **cond)
    # a lock point's headroom is to the rails; without one the figure is the share of T missed
    headroom_src = src("to the rail") if r["reaches_t"] else src()
    gate.figure(kit.name, "tap_delay_headroom", label, r["headroom"], source=headroom_src,
                note=note + ("" if r["reaches_t"] else "; the fastest line is slower than T: value is -(slowest "
                             "fraction of T missing)"), **cond)
    if r["reaches_t"]:
        if "static_phase_error_s" not in r:
            return  # the short form reads no detector flip, so no lock-point tap either (module doc)
        spe = r["static_phase_error_s"]
        gate.figure(kit.name, "static_phase_error", label, spe * 1e12, source=src(),
                    note="error where the detector's call changes" + (" (beyond the sweep: a lower bound)"
                                                                       if r["spe_beyond_sweep"] else ""), **cond)
        tap = r["tap_delay_at_lock_s"]
    else:
        # the loop cannot lock: it sits at vctrl = vdd with the fastest line's error
        spe = r["fastest_delay_s"] - cb.T_REF_S
        tap = r["fastest_delay_s"] / cb.N_TAPS
        gate.figure(kit.name, "static_phase_error", label, spe * 1e12, source=src(*near),
                    note="no lock: the error of the fastest line (vctrl at vdd)", **cond)
    gate.figure(kit.name, "tap_delay", label, tap * 1e12, source=src(*near, "open loop"), **cond)
    gate.figure(kit.name, "bin_width", label, tap * 1e12 / 4, source=src(*near, "open loop"), **cond)


_ESTIMATE_EXTREME = pytest.mark.slow("tap_delay_headroom", "ci.corners")
# SKY130's short corners are met after extraction by the line's benches (test_line_coverage.py);
# the core's own lock search runs at typical in CI (about ten minutes of one worker) and at the
# two extremes as the long form (issue 29: docs/postlayout.md has the three)
_SUPPLY_WIRED = pytest.mark.slow("sky130:tap_delay_headroom", "sky130:ci.after_extraction")
EXTRACTED_CASES = [pytest.param("sky130", 0, id="sky130-typical")]
EXTRACTED_CASES += [pytest.param("sky130", i, id=f"sky130-{n}", marks=_SUPPLY_WIRED)
                    for i, n in ((1, "slow"), (2, "fast"))]
# SG13G2's core is extracted by the wire-RC estimate only (its figures never meet a row): long form
# too, since the compact line's post-layout benches joined CI (issue 15) and the run must fit 60 min
EXTRACTED_CASES += [pytest.param("sg13g2", 0, id="sg13g2-typical", marks=_ESTIMATE_EXTREME)]
EXTRACTED_CASES += [pytest.param("sg13g2", i, id=f"sg13g2-{n}", marks=_ESTIMATE_EXTREME)
                    for i, n in ((1, "slow"), (2, "fast"))]


@pytest.mark.parametrize("kit_name,corner_index", EXTRACTED_CASES)
def test_extracted_core_lock_point(kit_name, corner_index, gate):
    kit = get_kit(kit_name)
    corner = kit.corner_set("short")[corner_index]
    rec = pl.signed_core(kit)
    vdd = kit.vdd(corner.supply)
    sim = pl.core_sim_at(kit, corner, rec)
    r = pl.lock_point(kit, corner, v_guess=guess_v(kit, corner), extracted=sim["path"], name=f"post_{corner.name}",
                      flip=False, **fast(kit))
    engine = rec.get("pex_engine", "Magic extresist, reduced").split(" (")[0]
    level = corner_level(kit, corner, rec)
    _record(gate, kit, corner, r, engine, level)
    if corner_index == 0 and level == "extracted":
        gate.item("part.extraction", kit.name, True, detail=f"core extracted by {engine}")
    lv = ", ".join(f"{x['v']:.3f} V {x['delay_s'] * 1e9:.3f} ns" for x in r["levels"])  # inf: no settled edge
    print(f"\n{kit_name} {corner.name} extracted core: levels {lv}; fastest tap "
          f"{r['fastest_delay_s'] / cb.N_TAPS * 1e12:.1f} ps; "
          + (f"lock {r['v_lock_v']:.3f} V, headroom {r['headroom']:.2f}, static phase error "
             f"{r.get('static_phase_error_s', math.nan) * 1e12:.1f} ps, tap DNL {r['tap_dnl_max']:.3f}, sub DNL "
             f"{r['sub_dnl_max']:.3f}, code density DNL {r['code_density_dnl_max_lsb']:.2f} LSB"
             if r["reaches_t"] else f"does not reach T ({r['headroom']:+.2f} of T)")
          + f"; {r['wall_s']:.0f} s")
    # the bench's own consistency
    assert r["levels"][0]["v"] == pytest.approx(vdd)  # vdd first and alone
    if r["reaches_t"]:
        assert r["levels"][1]["v"] == pytest.approx(guess_v(kit, corner))
    else:
        assert len(r["levels"]) == 1, "a line slower than T at vdd ends the bench"
    by_v = sorted(r["levels"], key=lambda x: x["v"])
    seen = [x for x in by_v if math.isfinite(x["delay_s"])]
    if not seen:
        # no settled edge within the bench's cycles even at vctrl = vdd: the line cannot reach T
        # (the SKY130 core's folded line with its supply wiring kept, issue 15); nothing more
        # for the bench to read, and the gate holds the figures
        assert not r["reaches_t"]
        return
    assert seen[-1]["v"] == pytest.approx(vdd), "the line must switch at vctrl = vdd"
    assert all(a["delay_s"] > b["delay_s"] for a, b in zip(seen, seen[1:])), "delay must fall as vctrl rises"
    # a level too slow to show a settled edge lies below every level that shows one
    assert all(x["v"] < seen[0]["v"] for x in by_v if not math.isfinite(x["delay_s"]))
    assert r["reaches_t"] == (r["fastest_delay_s"] <= cb.T_REF_S)
    if r["reaches_t"]:
        assert 0 < r["v_lock_v"] < vdd
        assert len(r["tap_delays_s"]) == cb.N_TAPS - 1 and all(d > 0 for d in r["tap_delays_s"])
        # the taps of the level nearest T add up to its line delay less the last tap (on the
        # other edge: the sub-tap buffers invert, and the line's rise and fall differ by ~10 %)
        d = next(x["delay_s"] for x in r["levels"] if x["v"] == r["level_near_t"])
        assert sum(r["tap_delays_s"]) == pytest.approx(d * 31 / 32, rel=0.2)
    else:
        assert r["headroom"] < 0 and math.isfinite(r["headroom"])
    if kit_name == "sky130":
        # issue 29: the extracted SKY130 core finds its lock point inside the line's working
        # range (0..vdd with the vi law, issue 28) with the headroom row's margin on each side
        assert r["reaches_t"], f"the extracted core's fastest line is {r['fastest_delay_s'] * 1e9:.3f} ns"
        assert headroom_ok(r["headroom"]), f"lock at {r['v_lock_v']:.3f} V: headroom {r['headroom']:.3f}"


def headroom_ok(h: float) -> bool:
    """The tap_delay_headroom row's limit (>= 0.10 of the control range on each side)."""
    (row,) = [x for x in table.load() if x["quantity"] == "tap_delay_headroom"]
    return table.row_limit(row, "sky130").holds(h)


def test_headroom_check_fails_just_past_its_limit():
    assert headroom_ok(0.10) and headroom_ok(0.45)
    assert not headroom_ok(0.0999) and not headroom_ok(-0.2)


@pytest.mark.slow("static_phase_error")
@pytest.mark.parametrize("corner_index", [0, 1, 2], ids=["typical", "slow", "fast"])
@pytest.mark.parametrize("kit_name", KITS)
def test_schematic_core_lock_point(kit_name, corner_index, gate):
    """The same bench on the schematic core: the before-extraction twin (long form; the flip
    deck alone is ~26 cycles at the accurate settings)."""
    kit = get_kit(kit_name)
    corner = kit.corner_set("short")[corner_index]
    vdd = kit.vdd(corner.supply)
    r = pl.lock_point(kit, corner, v_guess=vdd / 2, name=f"pre_{corner.name}", **accurate(kit))
    assert r["reaches_t"], f"the schematic line's fastest tap is {r['fastest_delay_s'] / cb.N_TAPS * 1e12:.1f} ps"
    label = f"{corner.name} (schematic core, lock bench)"
    cond = dict(f_ref_mhz=1e-6 / cb.T_REF_S, vdd_v=vdd)
    gate.figure(kit.name, "static_phase_error", label, r["static_phase_error_s"] * 1e12,
                source=runner.shunt_marked("schematic", r["shunted"]),
                note="error where the detector's call changes, real line edges through the tap buffers", **cond)
    gate.figure(kit.name, "tap_delay_headroom", label, r["headroom"],
                source=runner.shunt_marked("schematic, to the rail", r["shunted"]), **cond)
    print(f"\n{kit_name} {corner.name} schematic core: lock {r['v_lock_v']:.3f} V, headroom {r['headroom']:.2f}, "
          f"static phase error {r['static_phase_error_s'] * 1e12:.1f} ps, tap DNL {r['tap_dnl_max']:.3f}, "
          f"sub DNL {r['sub_dnl_max']:.3f}; {r['wall_s']:.0f} s")


def test_next_level_stays_inside_a_bracket_and_takes_a_dead_line_as_zero():
    t = cb.T_REF_S
    # SG13G2 ss/low/125 C, extracted: two levels on the saturating fast side and one slow
    lv = [{"v": 1.08, "delay_s": 4.617e-9}, {"v": 0.54, "delay_s": 10.882e-9}, {"v": 0.835, "delay_s": 4.926e-9}]
    v = pl._next_level(lv)
    assert 0.54 < v < 0.835
    # 1/delay linear in vctrl: the step lands on T exactly
    line = [{"v": x, "delay_s": 1 / (2e9 * (x - 0.3))} for x in (1.2, 0.9)]
    assert pl._next_level(line) == pytest.approx(0.3 + 1 / (2e9 * t))
    # a level that showed no edge (a dead line): the bracket is halved, nearest dead level first
    # (SG13G2 ff/high/-40 C, extracted: regula falsi on a dead end kept landing on 0.459 V)
    v = pl._next_level([{"v": 1.2, "delay_s": 3e-9}, {"v": 0.3, "delay_s": math.inf}])
    assert v == pytest.approx(0.75)
    v = pl._next_level([{"v": 1.32, "delay_s": 1.94e-9}, {"v": 0.66, "delay_s": 3.33e-9},
                        {"v": 0.23, "delay_s": math.inf}, {"v": 0.459, "delay_s": math.inf}])
    assert v == pytest.approx((0.66 + 0.459) / 2)
    # outside a bracket the step is limited (SG13G2 ff/high/-40 C extrapolated to a dead 0.23 V)
    v = pl._next_level([{"v": 1.32, "delay_s": 1.941e-9}, {"v": 0.66, "delay_s": 3.332e-9}], max_step=0.264)
    assert v == pytest.approx(0.66 - 0.264)
    with pytest.raises(Exception, match="does not change"):
        pl._next_level([{"v": 1.2, "delay_s": 3e-9}, {"v": 1.1, "delay_s": 3e-9}])


class _Figures:
    """The gate fixture's figure() as a list (the record's fields, no file)."""

    def __init__(self):
        self.got = []

    def figure(self, kit, quantity, corner, value, *, source, note="", f_ref_mhz=None, vdd_v=None):
        self.got.append(dict(kit=kit, quantity=quantity, value=value, source=source, f_ref_mhz=f_ref_mhz, vdd_v=vdd_v))

    def sources(self) -> dict:
        return {f["quantity"]: f["source"] for f in self.got}


def _fake_levels(monkeypatch, v_lock: float, *, shunted_at: float | None = None):
    """lock_point's decks replaced by a line whose 1/delay is linear in vctrl and crosses 1/T at
    v_lock (dead 0.1 V below it); the deck at vctrl = shunted_at had rshunt."""
    t = cb.T_REF_S
    g = 1 / (t * 0.1)

    def level_run(kit, corner, v, **kw):
        run = SimpleNamespace(shunted=shunted_at is not None and abs(v - shunted_at) < 1e-9, speed_ns_per_s=1.0)
        delay = 1 / (g * (v - (v_lock - 0.1))) if v > v_lock - 0.1 else math.inf
        return {"v": v, "delay_s": delay, "i_supply_a": 1e-3, "run": run}
    monkeypatch.setattr(pl, "level_run", level_run)
    monkeypatch.setattr(pl, "level_taps", lambda kit, corner, level: (np.full(cb.N_TAPS - 1, t / cb.N_TAPS),
                                                                      np.full(pl.N_SUB - 4, t / pl.N_SUB)))


@pytest.mark.parametrize("frac,headroom", [(0.2, 0.2), (0.85, 0.15)], ids=["near-low-rail", "near-high-rail"])
def test_lock_point_headroom_is_to_the_nearer_rail(monkeypatch, frac, headroom):
    """A lock point near the low rail and one near the high rail: min(v, vdd - v)/vdd each time
    (min and max swapped would give 0.8 and 0.85)."""
    kit = get_kit("sky130")
    corner = kit.typical()
    vdd = kit.vdd(corner.supply)
    _fake_levels(monkeypatch, frac * vdd)
    r = pl.lock_point(kit, corner, v_guess=vdd / 2, flip=False)
    assert r["reaches_t"] and r["v_lock_v"] == pytest.approx(frac * vdd, abs=1e-6)
    assert r["headroom"] == pytest.approx(headroom, abs=1e-6)
    assert not r["shunted"]


def test_open_loop_core_figures_are_qualified_and_carry_their_conditions(monkeypatch):
    """The open-loop bench records no condition as a figure; its tap and bin are "open loop", its
    headroom "to the rail" (neither counts); its current and static phase error count; every
    figure names 160 MHz and the corner's supply. One deck with rshunt among the bench's decks
    qualifies every figure, and the gate counts none of them."""
    from retap.spec.gate import signs_off
    kit = get_kit("sky130")
    corner = kit.typical()
    vdd = kit.vdd(corner.supply)
    r = {"levels": [{"v": vdd, "delay_s": 5e-9}], "reaches_t": True, "i_supply_a": 1e-3, "headroom": 0.4,
         "static_phase_error_s": 2e-12, "spe_beyond_sweep": False, "tap_delay_at_lock_s": 195.3e-12,
         "shunted": False}
    g = _Figures()
    _record(g, kit, corner, r, "magic", "extracted")
    assert g.sources() == {"current": "extracted", "tap_delay_headroom": "extracted, to the rail",
                           "static_phase_error": "extracted", "tap_delay": "extracted, open loop",
                           "bin_width": "extracted, open loop"}
    assert all(f["f_ref_mhz"] == pytest.approx(160.0) and f["vdd_v"] == vdd for f in g.got)
    counted = {q for q, s in g.sources().items() if signs_off(q, s)}
    assert counted == {"current", "static_phase_error"}
    # the same bench with one shunted deck (the lock-point search's third level)
    _fake_levels(monkeypatch, 0.47 * vdd, shunted_at=0.5 * vdd)
    shunted = pl.lock_point(kit, corner, v_guess=0.5 * vdd, flip=False)
    assert shunted["shunted"]
    shunted.update(static_phase_error_s=2e-12, spe_beyond_sweep=False, tap_delay_at_lock_s=195.3e-12)
    g = _Figures()
    _record(g, kit, corner, shunted, "magic", "extracted")
    assert len(g.got) == 5 and all(f["source"].endswith(", rshunt") for f in g.got)
    assert g.sources()["static_phase_error"] == "extracted, rshunt"
    assert not any(signs_off(f["quantity"], f["source"]) for f in g.got)
