"""The study machinery (retap.study.study) on a small case: SKY130, the starved cell, from a
characterisation and control-block currents recorded by a real `python -m retap study` run
(tests/cases/study_sky130_starved_*.json), the loop closed again here in the behavioural model,
every table row held, and the ranking. The core's sign-off runs in the slow form."""
from __future__ import annotations

import copy
import json
from pathlib import Path

import gdstk
import pytest

from retap.spec import table
from retap.study import report, study

CASES = Path(__file__).parent / "cases"
CHAR = json.loads((CASES / "study_sky130_starved_char.json").read_text())
CTRL = json.loads((CASES / "study_sky130_ctrl_current.json").read_text())
# the layout rows of the same run (area, DRC, LVS of the starved core), recorded from its signoff
SIGNOFF = json.loads((CASES / "study_sky130_starved_signoff.json").read_text())
SEEDS = CHAR["study"]["seeds"]


@pytest.fixture(scope="module")
def closed(tmp_path_factory):
    """The loop closed on the recorded characterisation (no ngspice), layout rows from the record."""
    out = tmp_path_factory.mktemp("study")
    e = study.prepare("sky130", "starved", "short", SEEDS, out, char=copy.deepcopy(CHAR))
    loop = copy.deepcopy(e["_loop"])
    unsigned = study.finish(copy.deepcopy(e), "short", SEEDS, CTRL, out, signoff=False)
    e["_signoff"] = SIGNOFF
    res = study.figures("sky130", CHAR, loop, SIGNOFF, CTRL)
    return {"out": out, "loop": loop, "unsigned": unsigned, "res": res, "rows": study.row_summary(res)}


def test_every_row_is_held_with_worst_corner(closed):
    rows = closed["rows"]
    assert [r["quantity"] for r in rows] == [r["quantity"] for r in table.load()]
    by = {r["quantity"]: r for r in rows}
    # loop figures at all three corners of the short set, the worst one named
    for q in ("lock_time", "static_phase_error", "tracking_jitter_pp", "current"):
        assert by[q]["corners"] == 3, by[q]
        assert by[q]["worst_corner"] in CHAR["corners"]
    assert by["supply_range"]["status"] == "PASS"  # the short set reaches both supply ends
    assert by["tap_dnl_rms"]["worst_corner"].endswith(f"({len(SEEDS)} seeds)")
    # the current row is the line plus the control blocks, never the line alone
    cur = [f for f in closed["res"]["figures"] if f["quantity"] == "current"]
    for f in cur:
        line = CHAR["corners"][f["corner"]]["current_a"]
        assert f["value"] == pytest.approx((line + CTRL[f["corner"]]["i_supply_a"]) * 1e3)
    jpp = max(c["jitter_pp_s"] for c in closed["loop"]["corners"].values()) * 1e12
    assert by["tracking_jitter_pp"]["measured"] == pytest.approx(jpp)
    assert by["core_area"]["measured"] == pytest.approx(SIGNOFF["area_um2"] * 1e-6)


def test_no_signoff_fails_the_layout_rows_with_the_reason(closed):
    e = closed["unsigned"]
    assert not e["meets_table"]
    for q in ("core_area", "drc_errors", "lvs_match"):
        (r,) = [r for r in e["rows"] if r["quantity"] == q]
        assert r["status"] != "PASS" and "sign-off not run" in r["note"]


def _entry(rows, area_um2):
    rows = copy.deepcopy(rows)
    for r in rows:
        if r["quantity"] == "core_area":
            r["measured"] = area_um2 * 1e-6
    return {"rows": rows}


def _all_pass(rows):
    rows = copy.deepcopy(rows)
    for r in rows:
        r["status"], r["failing_corners"] = "PASS", []
    return rows


def test_ranking_catches_a_failing_row(closed):
    """Two cells meeting the table and one with the current row 0.3 mA over at one corner: the
    smaller passing core wins, the failing cell is a loser that names the row, corner and amount
    even though its core is the smallest."""
    res = copy.deepcopy(closed["res"])
    bad = next(f for f in res["figures"] if f["quantity"] == "current")
    bad["value"] = 1.8
    bad_rows = study.row_summary(res)
    (cur,) = [r for r in bad_rows if r["quantity"] == "current"]
    assert cur["status"] == "FAIL" and cur["worst_corner"] == bad["corner"]
    assert cur["margin"] == pytest.approx(-0.3)
    good = _all_pass(closed["rows"])
    one_bad = [cur if r["quantity"] == "current" else r for r in good]  # only the planted row fails
    entries = {k: {"starved": _entry(good, 15000), "diff": _entry(good, 14000),
                   "regulated": _entry(one_bad if k == "sg13g2" else good, 9000)}
               for k in ("sky130", "sg13g2")}
    # diff passes everywhere and is smaller than starved; regulated is smallest but fails on sg13g2
    r = study.rank(entries)
    assert r["winner"] == "diff"
    assert [x["cell"] for x in r["per_kit"]["sg13g2"]] == ["diff", "starved", "regulated"]
    assert [x["cell"] for x in r["per_kit"]["sky130"]] == ["regulated", "diff", "starved"]
    (miss,) = r["losers"]["regulated"]["sg13g2"]
    assert miss.startswith("current: 1.8 mA at " + bad["corner"]) and "by 0.3 mA" in miss
    assert r["losers"]["starved"]["area"]  # meets the table but is larger: said so
    # diff failing on both kits: the larger starved core wins
    for k in ("sky130", "sg13g2"):
        entries[k]["diff"]["rows"][1]["status"] = "FAIL"
    assert study.rank(entries)["winner"] == "starved"
    # starved failing one row too: nobody wins; best is the fewest failing rows, then the smaller cores
    entries["sky130"]["starved"]["rows"][1]["status"] = "FAIL"
    r = study.rank(entries)
    assert r["winner"] is None and r["best"] == "regulated"


def test_report_from_the_case(closed, tmp_path):
    e = dict(closed["unsigned"])
    e["signoff"] = {**SIGNOFF, "ok": True}
    e["rows"] = closed["rows"]
    e["meets_table"] = all(r["status"] == "PASS" for r in closed["rows"])
    entries = {"sky130": {"starved": e}}
    data = {"command": study.command_line(["sky130"], ["starved"], "short", len(SEEDS)), "corners": "short",
            "seeds": len(SEEDS), "corner_names": {"sky130": list(CHAR["corners"])}, "entries": entries,
            "ranking": study.rank(entries), "wall_s": 1.0}
    md = report.write(data, tmp_path / "study.md").read_text()
    assert "short form" in md and data["command"] in md
    assert "starved, sky130: " in md and "x1.5" in md  # the failing period steps are spelt out
    for png in ("study-area-jitter.png", "study-area-current.png"):
        assert (tmp_path / "img" / png).stat().st_size > 1000
    for r in closed["rows"]:
        assert f"| {r['quantity']} (" in md


def test_char_reuse_needs_same_corners_seeds_and_line(tmp_path):
    from retap.benches import linebench as lb
    names = list(CHAR["corners"])
    fp = CHAR["study"]["line_netlist_sha"]
    # the recorded run held its headroom to the rails (made before issue 27): characterised again
    ok, why = study.char_matches(CHAR, names, SEEDS, fp)
    assert not ok and "no working range" in why
    char = copy.deepcopy(CHAR)
    for c in char["corners"].values():  # the working range its own sweep shows
        w = lb.sweep_working_range(c["delay_vs_vctrl"], c["vctrl_lock_v"])
        c["working_range_v"] = [w["v_lo"], w["v_hi"]]
    assert study.char_matches(char, names, SEEDS, fp) == (True, "same corners, seeds and line netlist")
    assert not study.char_matches(char, names[:1], SEEDS, fp)[0]
    assert not study.char_matches(char, names, SEEDS[:4], fp)[0]
    assert not study.char_matches(char, names, SEEDS, "0" * 16)[0]


@pytest.mark.slow("study.ranking")
@pytest.mark.tools("magic", "netgen")  # the SKY130 sign-off tools
def test_core_signoff_with_the_loop_filter(closed, tmp_path):
    """The starved core with the loop's filter, signed off as the study does (about 2 min)."""
    r = study.signoff_core("sky130", "starved", closed["loop"]["design"], tmp_path, log=lambda *a: None)
    assert r["ok"], r
    (top,) = [c for c in gdstk.read_gds(str(tmp_path / "rt_core.gds")).top_level() if c.name == "rt_core"]
    (x0, y0), (x1, y1) = top.bounding_box()
    assert (x1 - x0) * (y1 - y0) == pytest.approx(r["area_um2"], abs=0.01)
    assert r["area_um2"] == pytest.approx(SIGNOFF["area_um2"], abs=0.01)  # the recorded run's core
