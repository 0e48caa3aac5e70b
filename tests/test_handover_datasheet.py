"""Datasheet generator on the checker case written for it (tests/cases/results_pass.json): every
table row present with brief figure, our limit, typical and worst corner and margin; a row the
results lack says NOT MEASURED; a failing figure shows as FAIL."""
import copy
import re
import json
from pathlib import Path

import pytest

from retap.cells.core import core
from retap.kits import get_kit
from retap.spec import table
from retap.study.handover import datasheet

CASE = Path(__file__).parent / "cases" / "results_pass.json"
PINS = core(get_kit("sky130")).pins


@pytest.fixture
def results():
    return json.loads(CASE.read_text())


def _row(text, quantity):
    for ln in text.splitlines():
        if ln.startswith(f"| {quantity} |"):
            return [c.strip().replace("\\|", "|") for c in re.split(r"(?<!\\)\|", ln.strip().strip("|"))]
    raise AssertionError(f"no row {quantity}")


def test_every_table_row_with_typical_worst_and_margin(results, tmp_path):
    text = datasheet.render(results, PINS, results_path=str(CASE))
    for r in table.load():
        cols = _row(text, r["quantity"])
        assert cols[2] == r["brief"]
    # static phase error: typical 2.1 at tt; worst is the corner with the least margin
    figs = [f for f in results["figures"] if f["quantity"] == "static_phase_error"]
    worst = max(figs, key=lambda f: f["value"])
    cols = _row(text, "static_phase_error")
    assert cols[3] == "|x| <= 10"
    assert cols[4] == "2.1 (tt_nom_27C)"
    assert cols[5] == f"{worst['value']:.4g} ({worst['corner']})"
    assert float(cols[6]) == pytest.approx(10 - worst["value"])
    assert cols[7] == "PASS"
    assert "every row passes" in text
    path = datasheet.write(tmp_path / "datasheet-sky130.md", text)
    assert path.read_text() == text


def test_pinout_operating_conditions_and_regeneration(results):
    text = datasheet.render(results, PINS, results_path=str(CASE))
    assert "| `sub[0:127]` | output |" in text
    assert "| `vdd` | inout | power |" in text
    assert "1.62..1.98 V" in text and "-40..125 °C" in text
    assert f"python -m retap handover --kit sky130 --results {CASE}" in text
    assert "Core area: typical -, worst 0.015 (layout) mm²" in text


def test_missing_and_failing_rows_are_shown(results):
    bad = copy.deepcopy(results)
    bad["figures"] = [f for f in bad["figures"] if f["quantity"] != "lock_time"]
    for f in bad["figures"]:
        if f["quantity"] == "current" and f["corner"] == "ff_high_-40C":
            f["value"] = 1.7
    text = datasheet.render(bad, PINS)
    assert _row(text, "lock_time")[7] == "NOT MEASURED"
    cols = _row(text, "current")
    assert cols[7] == "FAIL" and cols[5] == "1.7 (ff_high_-40C)" and float(cols[6]) == pytest.approx(-0.2)
    assert "not every row passes" in text


def test_a_figure_below_sign_off_level_does_not_pass(results):
    """The datasheet calls a row PASS only as the gate would: a behavioural lock time is shown
    with its level and does not pass."""
    beh = copy.deepcopy(results)
    for f in beh["figures"]:
        if f["quantity"] == "lock_time":
            f["source"] = "behavioural"
    text = datasheet.render(beh, PINS)
    cols = _row(text, "lock_time")
    assert cols[7] == "pass, not signed off" and "behavioural" in cols[8]
    assert "not every row passes after extraction" in text
