"""The specification table: the brief's figures unchanged, every revision with a reason,
and the checker's verdicts on passing and failing results."""
import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

from retap.spec import table
from retap.spec.check import check, passed

HERE = Path(__file__).parent
BRIEF = HERE / "fixtures" / "brief.md"  # verbatim copy of ../shared/brief.md
BRIEF_ROWS = {  # table row -> words of the brief's specification line
    "ref_frequency": "Reference", "static_phase_error": "Static phase error",
    "tracking_jitter_pp": "Peak-to-peak tracking jitter", "lock_time": "Lock time",
    "tap_dnl_rms": "Tap DNL over 40 Monte Carlo runs", "current": "Current", "core_area": "Core area",
}


def brief_spec_lines():
    text = BRIEF.read_text()
    spec = text.split("Specification.", 1)[1].split("Invariants:", 1)[0]
    return [l[2:] for l in spec.splitlines() if l.startswith("- ")]


def test_fixture_is_the_brief():
    shared = HERE.parent.parent / "shared" / "brief.md"
    if shared.exists():
        assert shared.read_text() == BRIEF.read_text()


def test_every_brief_row_present():
    rows = {r["quantity"] for r in table.load()}
    assert set(BRIEF_ROWS) | {"tap_delay", "bin_width", "supply_range", "tap_delay_headroom",
                              "period_step_relock", "drc_errors", "lvs_match"} <= rows


@pytest.mark.parametrize("quantity,words", BRIEF_ROWS.items())
def test_brief_column_is_the_brief(quantity, words):
    row = next(r for r in table.load() if r["quantity"] == quantity)
    line = next(l for l in brief_spec_lines() if l.startswith(words))
    figure = re.search(r"(≤)?\s*(\d+(?:\.\d+)?)\s*(MHz|ps|µs|tap|mA|mm)", line.split(":", 1)[1])
    brief = table.brief_figure(row["brief"])
    assert brief.a == float(figure.group(2))
    assert brief.op == ("<=" if figure.group(1) else "==")


def test_tap_bin_supply_figures_in_brief_column():
    rows = {r["quantity"]: r for r in table.load()}
    ref = next(l for l in brief_spec_lines() if l.startswith("Reference"))
    assert "195.3 ps" in ref and rows["tap_delay"]["brief"].startswith("195.3 ps")
    assert "48.8 ps" in ref and rows["bin_width"]["brief"].startswith("48.8 ps")
    sup = next(l for l in brief_spec_lines() if l.startswith("Supply"))
    assert "1.8 V ±10%" in sup and "1.2 V ±10%" in sup
    assert "1.8 V +-10%" in rows["supply_range"]["brief"] and "1.2 V +-10%" in rows["supply_range"]["brief"]


def revised_without_reason(rows):
    bad = []
    for r in rows:
        brief = table.brief_figure(r["brief"])
        same = brief is not None and str(brief) == str(table.parse_limit(r["limit"], "sky130"))
        if not same and not r["reason"].strip():
            bad.append(r["quantity"])
    return bad


def test_every_revision_has_a_reason():
    assert revised_without_reason(table.load()) == []


def test_revision_without_reason_is_caught():
    rows = table.load()
    for r in rows:
        if r["quantity"] == "static_phase_error":
            r["limit"] = "<= 12"  # a loosened limit with no reason must be flagged
    assert revised_without_reason(rows) == ["static_phase_error"]


def load_case(name):
    return json.loads((HERE / "cases" / name).read_text())


def test_check_passes_good_results():
    v = check(load_case("results_pass.json"))
    assert passed(v), [x for x in v if x.status != "PASS"]


@pytest.mark.parametrize("quantity,value", [
    ("static_phase_error", 10.5), ("tracking_jitter_pp", 2.01), ("lock_time", 21.0),
    ("tap_dnl_rms", 0.31), ("current", 1.51), ("core_area", 0.0201), ("tap_delay", 196.0),
    ("tap_delay_headroom", 0.09), ("period_step_relock", False), ("drc_errors", 1), ("lvs_match", False),
    ("supply_range", [1.7, 1.98]), ("ref_frequency", 150.0)])
def test_check_fails_each_row(quantity, value):
    res = load_case("results_pass.json")
    next(f for f in res["figures"] if f["quantity"] == quantity)["value"] = value
    v = check(res)
    assert not passed(v)
    assert [x.quantity for x in v if x.status == "FAIL"] == [quantity]


def test_unmeasured_row_fails_unless_partial_asked():
    res = load_case("results_pass.json")
    res["figures"] = [f for f in res["figures"] if f["quantity"] != "lock_time"]
    assert not passed(check(res))
    assert passed(check(res, only_measured=True), only_measured=True)


def test_nan_is_a_failure():
    res = load_case("results_pass.json")
    res["figures"][0]["value"] = float("nan")
    assert not passed(check(res))


@pytest.mark.parametrize("case,status", [("results_pass.json", 0), ("results_fail.json", 1)])
def test_check_cli(case, status):
    r = subprocess.run([sys.executable, "-m", "retap", "check", str(HERE / "cases" / case)],
                       capture_output=True, text=True)
    assert r.returncode == status, r.stdout + r.stderr
    assert "brief" in r.stdout and "margin" in r.stdout
    for q in BRIEF_ROWS:
        assert q in r.stdout  # every row printed, none dropped
