"""The CI gate itself: an unmeasured row, a failing figure, a missed or unplanted fault and a
stale known gap each turn it red."""
from __future__ import annotations

import json

import pytest

from retap.spec import gate, table


@pytest.fixture
def gdir(tmp_path, monkeypatch):
    monkeypatch.setenv("RETAP_GATE_DIR", str(tmp_path / "ci"))
    monkeypatch.setattr(gate, "KNOWN_GAPS", tmp_path / "gaps.csv")
    return tmp_path


def _all_rows_pass(kit: str):
    good = json.loads(open("tests/cases/results_pass.json").read())
    for f in good["figures"]:
        v = [1.08, 1.32] if (kit, f["quantity"]) == ("sg13g2", "supply_range") else f["value"]
        gate.record_figure(kit, f["quantity"], f.get("corner", "-"), v, source="test")


def _all_faults_caught(kits=gate.KITS):
    for kit in kits:
        for name, check in gate.EXPECTED_FAULTS.items():
            gate.record_fault(name, kit, check, True)


def test_everything_recorded_and_good_passes(gdir, capsys):
    for kit in gate.KITS:
        _all_rows_pass(kit)
    _all_faults_caught()
    assert gate.run_gate() == 0
    out = capsys.readouterr().out
    for row in table.load():  # every row of the brief's table is printed, with the brief's figure
        assert row["quantity"] in out and row["brief"] in out


def test_nothing_recorded_fails(gdir):
    assert gate.run_gate() == 1


def test_missing_row_fails(gdir, capsys):
    for kit in gate.KITS:
        _all_rows_pass(kit)
    _all_faults_caught()
    for p in (gdir / "ci" / "figures").glob("*.json"):
        if json.loads(p.read_text())["quantity"] == "lock_time":
            p.unlink()
    assert gate.run_gate() == 1
    assert "NOT MEASURED" in capsys.readouterr().out


def test_failing_figure_and_missed_fault_fail(gdir, capsys):
    for kit in gate.KITS:
        _all_rows_pass(kit)
    _all_faults_caught()
    gate.record_figure("sg13g2", "static_phase_error", "ss_low_125C", 12.0, source="test")
    assert gate.run_gate() == 1
    gate.clear()
    for kit in gate.KITS:
        _all_rows_pass(kit)
    _all_faults_caught(["sky130"])
    for name in gate.EXPECTED_FAULTS:
        # caught, but by the wrong check: a DRC error is no proof the LVS catches an open
        gate.record_fault(name, "sg13g2", "drc" if gate.EXPECTED_FAULTS[name] != "drc" else "lvs", True)
    assert gate.run_gate() == 1
    assert "MISSED" in capsys.readouterr().out


def test_known_gap_is_shown_and_a_stale_one_fails(gdir, capsys):
    for kit in gate.KITS:
        _all_rows_pass(kit)
    _all_faults_caught()
    for p in (gdir / "ci" / "figures").glob("*.json"):
        r = json.loads(p.read_text())
        if r["quantity"] == "core_area" and r["kit"] == "sg13g2":
            p.unlink()
    (gdir / "gaps.csv").write_text("kit,item,issue,reason\nsg13g2,core_area,5,core not laid out yet\n")
    assert gate.run_gate() == 0
    assert "GAP core_area: issue 5" in capsys.readouterr().out
    (gdir / "gaps.csv").write_text("kit,item,issue,reason\nsky130,core_area,4,stale\n")
    assert gate.run_gate() == 1


def test_unknown_fault_or_kit_is_named(gdir):
    with pytest.raises(Exception, match="fault"):
        gate.record_fault("cosmic_ray", "sky130", "spec", True)
    with pytest.raises(Exception, match="kit"):
        gate.record_figure("gf180", "lock_time", "-", 1.0, source="x")


def test_fault_listed_as_gap_passes_only_while_missed(gdir):
    for kit in gate.KITS:
        _all_rows_pass(kit)
    _all_faults_caught(["sky130"])
    for name, check in gate.EXPECTED_FAULTS.items():
        if name != "starving_device_halved":
            gate.record_fault(name, "sg13g2", check, True)
    gate.record_fault("starving_device_halved", "sg13g2", "spec", False)
    (gdir / "gaps.csv").write_text("kit,item,issue,reason\nsg13g2,starving_device_halved,3,thin margin\n")
    assert gate.run_gate() == 0
    gate.clear()  # caught now: the gap is stale
    for kit in gate.KITS:
        _all_rows_pass(kit)
    _all_faults_caught()
    assert gate.run_gate() == 1
