"""The CI gate itself: every item of the brief met or listed; an unmeasured row, a figure below the
sign-off level, a failing figure, a missed or unplanted fault, an item no test proved, an unlisted
gap and a stale gap each turn it red; and each row's limit fails just past it, on every side."""
from __future__ import annotations

import csv
import json
import math

import pytest

from retap.kits import get_kit
from retap.spec import gate, table
from retap.spec.check import check


@pytest.fixture
def gdir(tmp_path, monkeypatch):
    monkeypatch.setenv("RETAP_GATE_DIR", str(tmp_path / "ci"))
    monkeypatch.delenv("RETAP_CI_START", raising=False)
    monkeypatch.setattr(gate, "KNOWN_GAPS", tmp_path / "gaps.csv")
    return tmp_path


def _good_value(kit, row):
    """A value at the middle of the row's limit (a passing figure)."""
    lim = table.row_limit(row, kit)
    if lim.op == "covers":
        return [lim.a, lim.b]
    if isinstance(lim.a, bool):
        return lim.a
    return {"in": lambda: (lim.a + lim.b) / 2, "<=": lambda: lim.a / 2, "abs<=": lambda: -lim.a / 2,
            ">=": lambda: lim.a * 2 or 1.0, "==": lambda: lim.a}[lim.op]()


def _all_rows_pass(kit: str):
    for row in table.load():
        q = row["quantity"]
        level = "layout" if q in gate.LAYOUT_ROWS else "extracted"
        for corner in (c.name for c in get_kit(kit).corner_set("short")):
            gate.record_figure(kit, q, corner, _good_value(kit, row), source=level)


def _all_faults_caught(kits=gate.KITS):
    for kit in kits:
        for name, check_ in gate.EXPECTED_FAULTS.items():
            gate.record_fault(name, kit, check_, True, level="layout" if check_ != "spec" else "extracted")


def _all_items_proved():
    for it in gate.unique_items(gate.brief_items()).values():
        if it.proof == "record":
            for kit in it.for_kits():
                gate.record_item(it.item, kit, True)


def _everything():
    for kit in gate.KITS:
        _all_rows_pass(kit)
    _all_faults_caught()
    _all_items_proved()


def _drop(gdir, kind: str, **match):
    """Remove the recorded `kind` (figures, faults, items) whose fields equal `match`."""
    for p in (gdir / "ci" / kind).glob("*.json"):
        r = json.loads(p.read_text())
        if all(r.get(k) == v for k, v in match.items()):
            p.unlink()


def _gaps(path, rows):
    """Write a known_gaps.csv; an unmet circuit row makes the items built on every row unmet too."""
    rows = list(rows)
    for kit, item, issue, *_ in list(rows):
        if item in {r["quantity"] for r in table.load()} and item not in gate.LAYOUT_ROWS:
            rows += [(kit, d, issue, "-", f"follows {item}") for d in ("run.outputs", "ci.after_extraction")]
    with open(path, "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(gate.GAP_COLUMNS)
        for r in rows:
            w.writerow(r)


def test_everything_met_passes_and_prints_every_row_and_item(gdir, capsys):
    _everything()
    assert gate.run_gate() == 0
    out = capsys.readouterr().out
    for row in table.load():  # every row of the brief's table is printed, with the brief's figure
        assert row["quantity"] in out and row["brief"] in out
    for it in gate.brief_items():
        assert it.item in out
    assert "UNMET: 0 item(s)" in out


def test_nothing_recorded_fails(gdir):
    assert gate.run_gate() == 1


def test_missing_row_fails(gdir, capsys):
    _everything()
    _drop(gdir, "figures", quantity="lock_time")
    assert gate.run_gate() == 1
    assert "UNMET, NOT LISTED" in capsys.readouterr().out


@pytest.mark.parametrize("source", ["schematic", "behavioural", "estimate", "design", "extracted, no lock"])
def test_a_figure_below_sign_off_level_meets_no_row(gdir, source):
    """The lock time measured only in a schematic-calibrated model (or an estimate, or with a
    qualifier) leaves the row unmet: the gate fails unless it is listed, and passes when it is."""
    _everything()
    _drop(gdir, "figures", quantity="lock_time", kit="sky130")
    gate.record_figure("sky130", "lock_time", "tt_nom_27C", 8.0, source=source)
    assert gate.run_gate() == 1
    _gaps(gdir / "gaps.csv", [("sky130", "lock_time", "21", "27.4 us (behavioural)", "model only")])
    assert gate.run_gate() == 0


def test_failing_figure_and_missed_fault_fail(gdir, capsys):
    _everything()
    gate.record_figure("sg13g2", "static_phase_error", "ss_low_125C", -12.0, source="extracted")
    assert gate.run_gate() == 1
    gate.clear()
    for kit in gate.KITS:
        _all_rows_pass(kit)
    _all_items_proved()
    _all_faults_caught(["sky130"])
    for name in gate.EXPECTED_FAULTS:
        # caught, but by the wrong check: a DRC error is no proof the LVS catches an open
        gate.record_fault(name, "sg13g2", "drc" if gate.EXPECTED_FAULTS[name] != "drc" else "lvs", True, level="layout")
    assert gate.run_gate() == 1
    assert "caught by drc" in capsys.readouterr().out


@pytest.mark.parametrize("level", ["behavioural", "schematic"])
def test_a_fault_caught_below_sign_off_level_is_not_caught(gdir, level):
    _everything()
    _drop(gdir, "faults", fault="filter_cap_halved", kit="sky130")
    gate.record_fault("filter_cap_halved", "sky130", "spec", True, level=level)
    assert gate.run_gate() == 1
    _gaps(gdir / "gaps.csv", [("sky130", "filter_cap_halved", "21", "behavioural only", "x"),
                              ("sky130", "ci.faults", "21", "behavioural only", "x")])
    assert gate.run_gate() == 0


def test_known_gap_is_shown_and_a_stale_one_fails(gdir, capsys):
    _everything()
    _drop(gdir, "figures", quantity="core_area", kit="sg13g2")
    _gaps(gdir / "gaps.csv", [("sg13g2", "core_area", "5", "-", "core not laid out yet")])
    assert gate.run_gate() == 0
    assert "GAP (issue 5)" in capsys.readouterr().out
    _gaps(gdir / "gaps.csv", [("sg13g2", "core_area", "5", "-", "x"), ("sky130", "core_area", "4", "-", "stale")])
    assert gate.run_gate() == 1


def test_an_item_no_test_proved_must_be_listed(gdir):
    _everything()
    _drop(gdir, "items", item="bench.trnoise_jitter")
    assert gate.run_gate() == 1
    _gaps(gdir / "gaps.csv", [(k, "bench.trnoise_jitter", "21", "-", "not built") for k in gate.KITS])
    assert gate.run_gate() == 0
    gate.record_item("bench.trnoise_jitter", "sky130", False, detail="ran, missed")
    assert gate.run_gate() == 0  # still unmet: the listing holds


def test_a_listed_item_that_is_not_an_item_fails(gdir):
    _everything()
    _gaps(gdir / "gaps.csv", [("sky130", "bench.teleport", "1", "-", "no such item")])
    assert gate.run_gate() == 1


def test_unknown_fault_kit_item_or_level_is_named(gdir):
    with pytest.raises(Exception, match="fault"):
        gate.record_fault("cosmic_ray", "sky130", "spec", True, level="layout")
    with pytest.raises(Exception, match="kit"):
        gate.record_figure("nokit", "lock_time", "-", 1.0, source="extracted")
    with pytest.raises(Exception, match="source"):
        gate.record_figure("sky130", "lock_time", "-", 1.0, source="guesswork")
    with pytest.raises(Exception, match="item"):
        gate.record_item("bench.teleport", "sky130", True)
    with pytest.raises(Exception, match="item"):
        gate.record_item("lock_time", "sky130", True)  # a row is proved by its figures, not by a record


def test_ci_time_is_judged_under_ci_only(gdir, monkeypatch):
    import time
    _everything()
    assert gate.run_gate() == 0
    monkeypatch.setenv("RETAP_CI_START", str(time.time() - 3599))
    assert gate.run_gate() == 0
    monkeypatch.setenv("RETAP_CI_START", str(time.time() - 3601))
    assert gate.run_gate() == 1


def test_corners_item_needs_typical_and_both_extremes(gdir):
    _everything()
    _drop(gdir, "figures", kit="sg13g2", corner="ff_high_-40C")
    assert gate.run_gate() == 1
    _gaps(gdir / "gaps.csv", [("sg13g2", "ci.corners", "18", "-", "no fast corner")])
    assert gate.run_gate() == 0


# -- every row's limit fails just past it, on every side and kind --------------------------------
def boundary_cases():
    """(kit, quantity, value, passes) at each side of each row's limit: at the limit passes, a
    hair past it fails; signed figures on both signs; coverage at each end of each kit's supply."""
    out = []
    for row in table.load():
        q = row["quantity"]
        for kit in gate.KITS:
            lim = table.row_limit(row, kit)
            eps = lambda x: 1e-6 * max(1.0, abs(x))  # noqa: E731
            if lim.op == "covers":
                out += [(kit, q, [lim.a, lim.b], True), (kit, q, [lim.a - 0.01, lim.b + 0.01], True),
                        (kit, q, [lim.a + eps(lim.a), lim.b], False), (kit, q, [lim.a, lim.b - eps(lim.b)], False)]
            elif isinstance(lim.a, bool):
                out += [(kit, q, lim.a, True), (kit, q, not lim.a, False), (kit, q, None, False),
                        (kit, q, 1, False), (kit, q, "true", False)]
            elif lim.op == "in":
                out += [(kit, q, lim.a, True), (kit, q, lim.b, True),
                        (kit, q, lim.a - eps(lim.a), False), (kit, q, lim.b + eps(lim.b), False)]
            elif lim.op == "<=":
                out += [(kit, q, lim.a, True), (kit, q, lim.a + eps(lim.a), False)]
            elif lim.op == "abs<=":
                out += [(kit, q, lim.a, True), (kit, q, -lim.a, True),
                        (kit, q, lim.a + eps(lim.a), False), (kit, q, -lim.a - eps(lim.a), False)]
            elif lim.op == ">=":
                out += [(kit, q, lim.a, True), (kit, q, lim.a - eps(lim.a), False)]
            elif lim.op == "==":
                out += [(kit, q, lim.a, True), (kit, q, lim.a + eps(lim.a), False), (kit, q, lim.a - eps(lim.a), False)]
            else:
                raise AssertionError(f"{q}: limit kind {lim.op} has no boundary cases")
            out += [(kit, q, math.nan, False)]
    return out


@pytest.mark.parametrize("kit,quantity,value,passes", boundary_cases(),
                         ids=lambda x: str(x) if not isinstance(x, float) else f"{x:.8g}")
def test_each_limit_fails_just_past_it(kit, quantity, value, passes):
    v = [x for x in check({"kit": kit, "figures": [{"quantity": quantity, "corner": "c", "value": value,
                                                     "source": "extracted"}]}, only_measured=True)]
    assert len(v) == 1 and (v[0].status == "PASS") is passes, (v[0].status, v[0].limit)


def test_boundary_cases_cover_every_row_kind_and_side():
    cases = boundary_cases()
    for row in table.load():
        for kit in gate.KITS:
            mine = [c for c in cases if c[:2] == (kit, row["quantity"])]
            assert any(c[3] for c in mine) and sum(not c[3] for c in mine) >= 2, row["quantity"]


@pytest.mark.parametrize("kit,quantity,value,passes", [
    ("sky130", "static_phase_error", -10.01, False), ("sg13g2", "static_phase_error", 10.01, False),
    ("sky130", "tap_delay", 194.99, False), ("sky130", "tap_delay", 195.62, False),
    ("sky130", "bin_width", 48.74, False), ("sg13g2", "bin_width", 48.88, False),
    ("sky130", "supply_range", [1.63, 1.98], False), ("sg13g2", "supply_range", [1.08, 1.31], False),
    ("sky130", "lock_time", 20.9, False), ("sky130", "tap_delay_headroom", 0.099, False)])
def test_the_cases_the_review_named_fail_through_the_gate(gdir, kit, quantity, value, passes):
    _everything()
    _drop(gdir, "figures", kit=kit, quantity=quantity)
    gate.record_figure(kit, quantity, "ss_low_125C", value, source="extracted")
    assert (gate.run_gate() == 0) is passes


@pytest.mark.parametrize("supplies,met", [((1.62, 1.8, 1.98), True), ((1.62, 1.8), False), ((1.8, 1.98), False),
                                          ((1.62,), False)])
def test_the_supply_row_spans_the_runs_of_one_level(gdir, supplies, met):
    """Each bench records the supply it ran at; the row is met when the runs of one sign-off
    level together reach both ends of the kit's range."""
    _everything()
    _drop(gdir, "figures", kit="sky130", quantity="supply_range")
    for v in supplies:
        gate.record_figure("sky130", "supply_range", f"{v} V", [v, v], source="extracted")
    gate.record_figure("sky130", "supply_range", "schematic run", [1.62, 1.98], source="schematic")  # never counts
    assert (gate.run_gate() == 0) is met
