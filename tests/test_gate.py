"""The CI gate itself: every item of the brief met or listed; an unmeasured row, a figure below the
sign-off level, a failing figure, a missed or unplanted fault, an item no test proved, an unlisted
gap and a stale gap each turn it red; and each row's limit fails just past it, on every side.
The condition rows from the conditions of the passing sign-off figures; long-form records held
against the netlists this run built; ci.time from the recorded runs, never the clock."""
from __future__ import annotations

import csv
import itertools
import json
import math

import pytest

from retap.errors import InputError
from retap.kits import get_kit
from retap.spec import gate, table
from retap.spec.check import check

F_REF_MHZ = 160.0
DIGEST = "ab" * 32


@pytest.fixture
def gdir(tmp_path, monkeypatch):
    monkeypatch.setenv("RETAP_GATE_DIR", str(tmp_path / "ci"))
    monkeypatch.delenv("RETAP_CI_START", raising=False)
    monkeypatch.setattr(gate, "KNOWN_GAPS", tmp_path / "gaps.csv")
    monkeypatch.setattr(gate, "LONG_RUNS", tmp_path / "long_runs")
    monkeypatch.setattr(gate, "CI_RUNS", tmp_path / "ci_runs.csv")
    _ci_runs(tmp_path / "ci_runs.csv", [("2026-12-17T12:00", "abc1234", 2, 3000, 600)])
    return tmp_path


def _ci_runs(path, rows, header=gate.CI_RUN_COLUMNS):
    """Write a ci_runs.csv: (date, commit, cores, seconds, tests) rows, or a raw line as text."""
    with open(path, "w", newline="") as f:
        csv.writer(f).writerow(header)
        for r in rows:
            if isinstance(r, str):
                f.write(r + "\n")
            else:
                csv.writer(f).writerow([*r, "taskset -c 0,1 bash .ci/run", "a test's run"])


def _vdd(kit, corner_name):
    k = get_kit(kit)
    return k.vdd(next(c for c in k.corner_set("short") if c.name == corner_name).supply)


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
    """A passing sign-off figure of every row at every short corner, each at 160 MHz and its
    corner's supply; the condition rows follow from those conditions (recorded by no one)."""
    for row in table.load():
        q = row["quantity"]
        if q in gate.CONDITION_ROWS:
            continue
        level = "layout" if q in gate.LAYOUT_ROWS else "extracted"
        for corner in (c.name for c in get_kit(kit).corner_set("short")):
            conds = {} if level == "layout" else {"f_ref_mhz": F_REF_MHZ, "vdd_v": _vdd(kit, corner)}
            gate.record_figure(kit, q, corner, _good_value(kit, row), source=level, **conds)


def _all_faults_caught(kits=gate.KITS):
    for kit in kits:
        for name, check_ in gate.EXPECTED_FAULTS.items():
            gate.record_fault(name, kit, check_, True, level="layout" if check_ != "spec" else "extracted")


def _all_items_proved():
    for it in gate.unique_items(gate.brief_items()).values():
        if it.proof == "record":
            for kit in it.for_kits():
                gate.record_item(it.item, kit, True)


def _all_damages_caught(kits=gate.KITS, skip=None, override=None):
    """Every damaged copy of the fixed list, failed by the check it names; `skip` a (kit, block,
    damage) not made, `override` {(kit, block, damage): (caught_by, caught)}."""
    for kit in kits:
        for (block, dmg), check_ in gate.damage_list(kit).items():
            if (kit, block, dmg) == skip:
                continue
            by, caught = (override or {}).get((kit, block, dmg), (check_, True))
            gate.record_damage(dmg, kit, block, by, caught, detail="a test's record")


def _everything():
    for kit in gate.KITS:
        _all_rows_pass(kit)
    _all_faults_caught()
    _all_items_proved()
    _all_damages_caught()


def _statuses(gdir, figs=None) -> dict:
    """(item, kit) -> Status from the records under gdir (or from `figs`, in that order)."""
    figs = gate._load("figures") if figs is None else figs
    return {(st.item, st.kit): st for st in gate.evaluate(figs, gate._load("faults"), gate._load("items"),
                                                           damages=gate._load("damages"))}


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
    gate.record_figure("sg13g2", "static_phase_error", "ss_low_125C", -12.0, source="extracted",
                       f_ref_mhz=F_REF_MHZ, vdd_v=1.08)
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


@pytest.mark.parametrize("kit,corner", [(k, c.name) for k in gate.KITS for c in get_kit(k).corner_set("short")])
def test_corners_item_needs_typical_and_both_extremes(gdir, kit, corner):
    """Each short corner dropped in turn: the corners item is unmet and names it (and with the
    extreme corner's supply gone, so is the supply row)."""
    _everything()
    _drop(gdir, "figures", kit=kit, corner=corner)
    assert gate.run_gate() == 1
    st = _statuses(gdir)[("ci.corners", kit)]
    assert st.state == "unmet" and st.detail.endswith(f"none at {corner}")
    gaps = [(kit, "ci.corners", "18", "-", f"no {corner}")]
    if corner != "tt_nom_27C":
        gaps.append((kit, "supply_range", "18", "-", "one end of the band"))
    _gaps(gdir / "gaps.csv", gaps)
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
    ("sky130", "lock_time", 20.9, False), ("sky130", "tap_delay_headroom", 0.099, False),
    ("sky130", "lock_time", 20.0, True)])
def test_figures_a_hair_past_each_limit_fail_through_the_gate_and_one_on_it_passes(gdir, kit, quantity, value, passes):
    _everything()
    _drop(gdir, "figures", kit=kit, quantity=quantity)
    gate.record_figure(kit, quantity, "ss_low_125C", value, source="extracted", f_ref_mhz=F_REF_MHZ,
                       vdd_v=_vdd(kit, "ss_low_125C"))
    assert (gate.run_gate() == 0) is passes


# -- the reference frequency and the supply: conditions of the passing sign-off figures --------
def _fig(quantity, value, f_ref_mhz, vdd_v, *, kit="sky130", source="extracted", corner="c"):
    return {"kit": kit, "quantity": quantity, "corner": corner, "value": value, "source": source,
            "f_ref_mhz": f_ref_mhz, "vdd_v": vdd_v}


def _conditions_met(gdir, figs, kit="sky130") -> tuple[bool, bool]:
    st = _statuses(gdir, figs)
    return st[("ref_frequency", kit)].state == "met", st[("supply_range", kit)].state == "met"


def _both_orders(*figs):
    return [list(figs), list(reversed(figs))]


def test_passing_sign_off_figures_at_160_mhz_and_both_supply_ends_meet_both_rows(gdir):
    for figs in _both_orders(_fig("lock_time", 8.0, 160, 1.62), _fig("current", 1.0, 160, 1.98)):
        assert _conditions_met(gdir, figs) == (True, True)
    # each kit's own band: SG13G2 at 1.08 and 1.32 V
    for figs in _both_orders(_fig("lock_time", 8.0, 160, 1.08, kit="sg13g2"),
                             _fig("current", 1.0, 160, 1.32, kit="sg13g2")):
        assert _conditions_met(gdir, figs, "sg13g2") == (True, True)


@pytest.mark.parametrize("mhz", [160.1, 159.9])
def test_one_figure_off_160_mhz_fails_the_reference_row(gdir, mhz):
    good = [_fig("lock_time", 8.0, 160, 1.62), _fig("current", 1.0, 160, 1.98)]
    for i in range(len(good) + 1):  # the odd one first, between and last
        figs = good[:i] + [_fig("tap_delay_headroom", 0.3, mhz, 1.8)] + good[i:]
        assert _conditions_met(gdir, figs) == (False, True)


@pytest.mark.parametrize("supplies", [(1.62, 1.8), (1.8, 1.98), (1.63, 1.98), (1.62, 1.97), (1.8,)])
def test_supplies_short_of_either_end_fail_the_supply_row(gdir, supplies):
    figs = [_fig("lock_time", 8.0, 160, v) for v in supplies]
    for order in (figs, figs[::-1]):
        assert _conditions_met(gdir, order) == (True, False)


def test_the_supply_span_is_min_to_max_in_any_order(gdir):
    """Unequal supplies in every order: the derived span is [lowest, highest] (a swap of min and
    max would make [1.98, 1.62], which covers nothing)."""
    for order in itertools.permutations((1.8, 1.62, 1.98)):
        figs = [_fig("lock_time", 8.0, 160, v) for v in order]
        (span,) = [f for f in gate.held_figures(figs) if f["quantity"] == "supply_range"]
        assert span["value"] == [1.62, 1.98] and span["source"] == "extracted"
        assert _conditions_met(gdir, figs) == (True, True)


def test_a_failing_figures_conditions_do_not_count(gdir):
    # the only figure at 1.98 V misses its own row: the supply row is unmet
    for figs in _both_orders(_fig("lock_time", 8.0, 160, 1.62), _fig("lock_time", 20.01, 160, 1.98)):
        assert _conditions_met(gdir, figs) == (True, False)
    # the only figure off 160 MHz misses its row: its frequency does not unmeet the reference row
    for figs in _both_orders(_fig("lock_time", 8.0, 160, 1.62), _fig("current", 1.0, 160, 1.98),
                             _fig("current", 1.51, 150, 1.8)):
        assert _conditions_met(gdir, figs) == (True, True)
    # no passing sign-off figure at all: neither row
    assert _conditions_met(gdir, [_fig("lock_time", 21.0, 160, 1.62), _fig("lock_time", 21.0, 160, 1.98)]) \
        == (False, False)


@pytest.mark.parametrize("source", ["schematic", "behavioural", "estimate", "run", "extracted, no lock"])
def test_figures_below_sign_off_never_meet_the_condition_rows(gdir, source):
    figs = [_fig("lock_time", 8.0, 160, 1.62, source=source), _fig("current", 1.0, 160, 1.98, source=source),
            _fig("ref_frequency", 160.0, None, None, source="run" if source == "extracted, no lock" else source),
            _fig("supply_range", [1.62, 1.98], None, None, source="run" if source == "extracted, no lock" else source)]
    assert _conditions_met(gdir, figs) == (False, False)
    for order in _both_orders(*figs):  # shown as the best so far: the span of that level's runs
        st = _statuses(gdir, order)[("supply_range", "sky130")]
        assert "1.62..1.98" in st.detail, st.detail


@pytest.mark.parametrize("quantity,value", [("ref_frequency", 160.0), ("supply_range", [1.62, 1.98])])
@pytest.mark.parametrize("source", ["extracted", "calibrated", "extracted, no lock"])
def test_a_bench_constant_at_a_sign_off_level_is_refused(gdir, quantity, value, source):
    with pytest.raises(InputError, match="condition"):
        gate.record_figure("sky130", quantity, "tt_nom_27C", value, source=source, f_ref_mhz=160, vdd_v=1.8)
    gate.record_figure("sky130", quantity, "tt_nom_27C", value, source="run")  # the main job's own run


def test_a_bench_constant_written_outside_the_recorder_never_counts(gdir):
    """A record the recorder would refuse (written into the file directly) is qualified, never counted."""
    figs = [_fig("ref_frequency", 160.0, None, None), _fig("supply_range", [1.62, 1.98], None, None)]
    assert _conditions_met(gdir, figs) == (False, False)
    held = gate.held_figures(figs)
    assert all(f["source"] == "extracted, a bench constant" for f in held)


@pytest.mark.parametrize("f_ref_mhz,vdd_v", [(None, 1.8), (160.0, None), (None, None), (0.0, 1.8), (160.0, math.nan),
                                             (160.0, True), (160.0, "1.8")])
def test_a_sign_off_figure_must_name_its_conditions(gdir, f_ref_mhz, vdd_v):
    with pytest.raises(InputError, match="f_ref_mhz|vdd_v"):
        gate.record_figure("sky130", "lock_time", "tt", 8.0, source="extracted", f_ref_mhz=f_ref_mhz, vdd_v=vdd_v)
    with pytest.raises(InputError, match="f_ref_mhz|vdd_v"):
        gate.record_figure("sky130", "lock_time", "tt", 8.0, source="calibrated", f_ref_mhz=f_ref_mhz, vdd_v=vdd_v)
    # layout rows and figures below sign-off level need none
    gate.record_figure("sky130", "core_area", "layout", 0.01, source="layout")
    gate.record_figure("sky130", "lock_time", "tt", 8.0, source="schematic")
    gate.record_figure("sky130", "lock_time", "tt", 8.0, source="extracted, no lock")
    # a sign-off record written outside the recorder without them is qualified: it meets neither its row nor a condition
    figs = [_fig("lock_time", 8.0, f_ref_mhz, vdd_v), _fig("current", 1.0, 160, 1.62), _fig("current", 1.0, 160, 1.98)]
    st = _statuses(gdir, figs)
    assert st[("lock_time", "sky130")].state == "unmet" and "no conditions" in st[("lock_time", "sky130")].detail


def test_the_gate_prints_the_conditions_it_derived(gdir, capsys):
    _everything()
    assert gate.run_gate() == 0
    out = capsys.readouterr().out
    assert "supplies of" in out and "reference of" in out


# -- long-form records: counted only on the netlist this run built, with 40 distinct seeds -------
NETLIST = "line32_tt_nom_27C"


def _long_record(folder, name="sky130_tap_dnl_rms.json", **over):
    rec = {"kit": "sky130", "quantity": "tap_dnl_rms", "corner": "tt_nom_27C", "value": 0.05, "source": "extracted",
           "netlist": NETLIST, "netlist_digest": DIGEST, "seeds": list(range(1, 41)), "f_ref_mhz": 160.0,
           "vdd_v": 1.8, "command": "pytest -m slow tests/test_line_coverage.py", "commit": "abc1234",
           "date": "2026-12-17", "note": "worst tap", "per_tap_rms": [0.05] * 32}
    rec.update(over)
    for k in [k for k, v in over.items() if v is _GONE]:
        del rec[k]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(json.dumps(rec))
    return rec


_GONE = object()


def _tap_dnl_from_long_form(gdir, **over):
    """Everything passes except sky130's tap DNL, which only the long-form record can meet."""
    _everything()
    _drop(gdir, "figures", kit="sky130", quantity="tap_dnl_rms")
    _long_record(gdir / "long_runs", **over)


def test_a_long_form_record_on_the_built_netlist_meets_its_row(gdir, capsys):
    _tap_dnl_from_long_form(gdir)
    gate.record_netlist("sky130", NETLIST, DIGEST)
    assert gate.run_gate() == 0
    st = _statuses(gdir, gate._load("figures") + gate.long_run_figures(gate._load("netlists"))[0])
    assert st[("tap_dnl_rms", "sky130")].state == "met"


@pytest.mark.parametrize("netlists,seeds,qualifier", [
    ([("sky130", NETLIST, "cd" * 32)], range(1, 41), "long form on another netlist"),
    ([("sky130", NETLIST, DIGEST), ("sky130", NETLIST, "cd" * 32)], range(1, 41), "long form on another netlist"),
    ([("sg13g2", NETLIST, DIGEST)], range(1, 41), "not built in this run"),
    ([("sky130", "line32_ss_low_125C", DIGEST)], range(1, 41), "not built in this run"),
    ([], range(1, 41), "not built in this run"),
    ([("sky130", NETLIST, DIGEST)], range(1, 40), "39 distinct seeds of 39"),
    ([("sky130", NETLIST, DIGEST)], [*range(1, 40), 1], "39 distinct seeds of 40"),
    ([("sky130", NETLIST, DIGEST)], range(1, 9), "8 distinct seeds of 8")])
def test_a_long_form_record_is_shown_qualified_and_does_not_count(gdir, capsys, netlists, seeds, qualifier):
    _tap_dnl_from_long_form(gdir, seeds=list(seeds))
    for n in netlists:
        gate.record_netlist(*n)
    assert gate.run_gate() == 1
    out = capsys.readouterr().out
    assert qualifier in out and "tap_dnl_rms: unmet and not in known_gaps.csv" in out
    _gaps(gdir / "gaps.csv", [("sky130", "tap_dnl_rms", "27", "-", "long form stale")])
    assert gate.run_gate() == 0  # unmet and listed: a stale record is no problem of the input


def test_more_than_40_distinct_seeds_count(gdir):
    _tap_dnl_from_long_form(gdir, seeds=list(range(100, 141)))
    gate.record_netlist("sky130", NETLIST, DIGEST)
    assert gate.run_gate() == 0


def _garbled_cases():
    out = [(f"no {k}", {k: _GONE}) for k in ("kit", "quantity", "corner", "value", "source", "netlist",
                                              "netlist_digest", "seeds", "command", "commit", "date", "note",
                                              "f_ref_mhz", "vdd_v")]
    out += [("value null", {"value": None}), ("seeds a number", {"seeds": 40}),
            ("seeds as text", {"seeds": [str(i) for i in range(40)]}), ("seed true", {"seeds": [True] * 40}),
            ("digest short", {"netlist_digest": "ab" * 8}), ("digest upper", {"netlist_digest": "AB" * 32}),
            ("source schematic", {"source": "schematic"}), ("source qualified", {"source": "extracted, 8 seeds"}),
            ("kit unknown", {"kit": "nokit"}), ("quantity unknown", {"quantity": "tap_teleport"}),
            ("vdd zero", {"vdd_v": 0}), ("f_ref text", {"f_ref_mhz": "160"}), ("command empty", {"command": " "}),
            ("netlist empty", {"netlist": ""})]
    return out


@pytest.mark.parametrize("case,over", _garbled_cases(), ids=[c for c, _ in _garbled_cases()])
def test_a_garbled_long_form_record_fails_the_gate_naming_it(gdir, capsys, case, over):
    _tap_dnl_from_long_form(gdir, **over)
    gate.record_netlist("sky130", NETLIST, DIGEST)
    _gaps(gdir / "gaps.csv", [("sky130", "tap_dnl_rms", "27", "-", "x")])
    assert gate.run_gate() == 1  # even with the row listed: the input itself is broken
    assert "long-form record sky130_tap_dnl_rms.json" in capsys.readouterr().out


@pytest.mark.parametrize("text", ["", "{", "[1, 2]", "null", "\xff\xfe"])
def test_an_unreadable_long_form_file_fails_the_gate(gdir, capsys, text):
    _tap_dnl_from_long_form(gdir)
    gate.record_netlist("sky130", NETLIST, DIGEST)
    (gdir / "long_runs" / "sky130_tap_dnl_rms.json").write_bytes(text.encode("latin-1"))
    _gaps(gdir / "gaps.csv", [("sky130", "tap_dnl_rms", "27", "-", "x")])
    assert gate.run_gate() == 1
    assert "long-form record sky130_tap_dnl_rms.json" in capsys.readouterr().out


def test_a_long_form_record_under_another_name_fails(gdir, capsys):
    _tap_dnl_from_long_form(gdir)
    (gdir / "long_runs" / "sky130_tap_dnl_rms.json").rename(gdir / "long_runs" / "sg13g2_tap_dnl_rms.json")
    gate.record_netlist("sky130", NETLIST, DIGEST)
    _gaps(gdir / "gaps.csv", [("sky130", "tap_dnl_rms", "27", "-", "x")])
    assert gate.run_gate() == 1


def test_a_long_form_records_conditions_count_like_any_figure(gdir):
    """Its 160 MHz and supply join the passing sign-off figures' (here the only one at 1.98 V)."""
    figs = [_fig("lock_time", 8.0, 160, 1.62)]
    gate.record_netlist("sky130", NETLIST, DIGEST)
    _long_record(gdir / "long_runs", vdd_v=1.98)
    long_figs, problems = gate.long_run_figures(gate._load("netlists"))
    assert problems == [] and _conditions_met(gdir, figs + long_figs) == (True, True)
    _long_record(gdir / "long_runs", vdd_v=1.98, netlist_digest="cd" * 32)  # stale: its conditions go too
    assert _conditions_met(gdir, figs + gate.long_run_figures(gate._load("netlists"))[0]) == (True, False)


@pytest.mark.parametrize("kit,name,digest", [("nokit", NETLIST, DIGEST), ("sky130", "", DIGEST),
                                             ("sky130", NETLIST, "ab" * 31), ("sky130", NETLIST, "zz" * 32),
                                             ("sky130", NETLIST, None)])
def test_a_netlist_record_names_a_kit_a_netlist_and_a_digest(gdir, kit, name, digest):
    with pytest.raises(InputError):
        gate.record_netlist(kit, name, digest)


# -- ci.time: from the recorded two-core runs of the newest recorded commit, never the clock -----
def _ci_time(gdir, rows, **kw):
    _ci_runs(gdir / "ci_runs.csv", rows, **kw)
    return gate._ci_time_status()


@pytest.mark.parametrize("seconds,met", [(3600, True), (3600.5, False), (3601, False), (1000, True)])
def test_ci_time_holds_the_worst_two_core_run_of_the_newest_commit(gdir, seconds, met):
    # the other run of the same commit passes, in either order
    for rows in _both_orders(("2026-12-17T10:00", "aaaaaaa", 2, 1500, 600), ("2026-12-17T11:00", "aaaaaaa", 2, seconds, 600)):
        st, problems = _ci_time(gdir, rows)
        assert (st.state == "met") is met and problems == [], st.detail


def test_ci_time_the_newest_commit_wins(gdir):
    old_slow, new_fast = ("2026-12-16T10:00", "aaaaaaa", 2, 4028, 600), ("2026-12-17T10:00", "bbbbbbb", 2, 2000, 600)
    old_fast, new_slow = ("2026-12-16T10:00", "aaaaaaa", 2, 2000, 600), ("2026-12-17T10:00", "bbbbbbb", 2, 4028, 600)
    for rows in _both_orders(old_slow, new_fast):
        assert _ci_time(gdir, rows)[0].state == "met"
    for rows in _both_orders(old_fast, new_slow):
        assert _ci_time(gdir, rows)[0].state == "unmet"
    # an older run of the newest commit still counts: the worst of its runs
    st, _ = _ci_time(gdir, [("2026-12-15T10:00", "bbbbbbb", 2, 3700, 600), old_fast, new_fast])
    assert st.state == "unmet" and "3700 s" in st.detail


@pytest.mark.parametrize("cores", [1, 8])
def test_ci_time_counts_only_two_core_runs(gdir, cores):
    # another core count's slow run of the newest commit does not fail it, nor its fast one meet it
    st, _ = _ci_time(gdir, [("2026-12-17T10:00", "bbbbbbb", 2, 3000, 600), ("2026-12-17T10:00", "bbbbbbb", cores, 5000, 600)])
    assert st.state == "met" and "not counted" in st.detail
    st, _ = _ci_time(gdir, [("2026-12-16T10:00", "aaaaaaa", 2, 3000, 600), ("2026-12-17T10:00", "bbbbbbb", cores, 900, 600)])
    assert st.state == "unmet" and "no 2-core run" in st.detail


@pytest.mark.parametrize("rows,header", [
    (["2026-12-17T10:00,bbbbbbb,2,3000"], gate.CI_RUN_COLUMNS),
    (["not-a-date,bbbbbbb,2,3000,600,cmd,"], gate.CI_RUN_COLUMNS),
    (["2026-12-17T10:00,not-a-hash,2,3000,600,cmd,"], gate.CI_RUN_COLUMNS),
    (["2026-12-17T10:00,bbbbbbb,two,3000,600,cmd,"], gate.CI_RUN_COLUMNS),
    (["2026-12-17T10:00,bbbbbbb,2,,600,cmd,"], gate.CI_RUN_COLUMNS),
    (["2026-12-17T10:00,bbbbbbb,2,nan,600,cmd,"], gate.CI_RUN_COLUMNS),
    (["2026-12-17T10:00,bbbbbbb,2,-5,600,cmd,"], gate.CI_RUN_COLUMNS),
    (["2026-12-17T10:00,bbbbbbb,2,3000,many,cmd,"], gate.CI_RUN_COLUMNS),
    (["2026-12-17T10:00,bbbbbbb,2,3000,600,,"], gate.CI_RUN_COLUMNS),
    (["2026-12-17T10:00,bbbbbbb,2,3000,600,cmd,note,extra"], gate.CI_RUN_COLUMNS),
    (["2026-12-17T10:00,bbbbbbb,2,3000,600,cmd,"], ("date", "commit", "cores", "seconds")),
    ([], gate.CI_RUN_COLUMNS),
    (["2026-12-17T10:00,aaaaaaa,2,3000,600,cmd,", "2026-12-17T10:00,bbbbbbb,2,3000,600,cmd,"], gate.CI_RUN_COLUMNS)])
def test_ci_time_fails_on_a_garbled_record(gdir, capsys, rows, header):
    good = "2026-12-16T10:00,aaaaaaa,2,1000,600,cmd,"
    st, problems = _ci_time(gdir, ([good] if rows else []) + rows, header=header)
    assert st.state == "unmet" and problems, st.detail
    _everything()
    _gaps(gdir / "gaps.csv", [("-", "ci.time", "27", "-", "x")])
    assert gate.run_gate() == 1  # even listed: the record itself is broken
    assert "ci_runs.csv" in capsys.readouterr().out


def test_ci_time_fails_without_its_record(gdir):
    (gdir / "ci_runs.csv").unlink()
    st, problems = gate._ci_time_status()
    assert st.state == "unmet" and problems
    _everything()
    assert gate.run_gate() == 1


def test_ci_time_is_never_judged_by_the_clock(gdir, monkeypatch, capsys):
    import time
    _everything()
    for took in (10, 3601, 10 ** 6):
        monkeypatch.setenv("RETAP_CI_START", str(time.time() - took))
        assert gate.run_gate() == 0
        assert "information only" in capsys.readouterr().out
    _ci_runs(gdir / "ci_runs.csv", [("2026-12-17T10:00", "bbbbbbb", 2, 3601, 600)])
    monkeypatch.setenv("RETAP_CI_START", str(time.time()))
    assert gate.run_gate() == 1
    monkeypatch.setenv("RETAP_CI_START", "garbled")  # printed as unknown, decides nothing
    _ci_runs(gdir / "ci_runs.csv", [("2026-12-17T10:00", "bbbbbbb", 2, 3599, 600)])
    assert gate.run_gate() == 0 and "unknown" in capsys.readouterr().out


def test_the_committed_ci_runs_record_reads():
    runs, problems = gate.ci_runs()
    assert problems == [] and runs
    assert all(r["note"].strip() for r in runs)  # each says where its figure was read


# -- reductions in both orders; one corner just past a limit on each side -----------------------
def _verdicts(kit, figs):
    return check({"kit": kit, "figures": figs}, only_measured=True)


def test_best_so_far_is_the_worst_corner_in_either_order():
    a = {"quantity": "lock_time", "corner": "tt", "value": 12.0, "source": "schematic"}
    b = {"quantity": "lock_time", "corner": "ss", "value": 18.0, "source": "schematic"}
    c = {"quantity": "lock_time", "corner": "ff", "value": 15.0, "source": "schematic"}
    for order in itertools.permutations((a, b, c)):
        assert gate.best_so_far(_verdicts("sky130", list(order))).startswith("schematic: 18 at ss (all 3 pass)")
    # failing ones: the worst is the furthest past
    d = {**b, "value": 30.0}
    e = {**c, "value": 25.0}
    for order in itertools.permutations((a, d, e)):
        assert gate.best_so_far(_verdicts("sky130", list(order))).startswith("schematic: 30 at ss (2 of 3 fail)")
    # signed rows: the worst is the largest magnitude, either sign
    p = {"quantity": "static_phase_error", "corner": "tt", "value": 4.0, "source": "schematic"}
    n = {"quantity": "static_phase_error", "corner": "ss", "value": -6.0, "source": "schematic"}
    for order in (p, n), (n, p):
        assert gate.best_so_far(_verdicts("sky130", list(order))).startswith("schematic: -6 at ss")


def test_a_met_rows_worst_corner_in_either_order():
    a = {"quantity": "current", "corner": "tt", "value": 1.0, "source": "extracted"}
    b = {"quantity": "current", "corner": "ss", "value": 1.4, "source": "extracted"}
    c = {"quantity": "current", "corner": "ff", "value": 0.8, "source": "extracted"}
    for order in itertools.permutations((a, b, c)):
        st = gate._row_status("current", "sky130", _verdicts("sky130", list(order)))
        assert st.state == "met" and st.detail.endswith("worst 1.4 at ss"), st.detail
    h = {"quantity": "tap_delay_headroom", "corner": "tt", "value": 0.4, "source": "extracted"}
    lo = {"quantity": "tap_delay_headroom", "corner": "ss", "value": 0.2, "source": "extracted"}
    for order in (h, lo), (lo, h):  # a lower limit: the worst is the smallest
        st = gate._row_status("tap_delay_headroom", "sky130", _verdicts("sky130", list(order)))
        assert st.detail.endswith("worst 0.2 at ss"), st.detail


def test_the_display_span_is_min_to_max_in_any_order():
    for order in itertools.permutations(([1.7, 1.7], [1.62, 1.62], [1.98, 1.98])):
        figs = [{"kit": "sky130", "quantity": "supply_range", "corner": "c", "value": v, "source": "schematic"}
                for v in order]
        (span,) = gate._display_span(figs)
        assert span["value"] == [1.62, 1.98], span


def _past_cases(kit, row):
    """(value, passes) just past each side of a row's limit, from the boundary cases."""
    return [(v, ok) for (k, q, v, ok) in boundary_cases() if (k, q) == (kit, row) and not ok
            and not (isinstance(v, float) and math.isnan(v))]


@pytest.mark.parametrize("kit,row", [(k, r["quantity"]) for k in gate.KITS for r in table.load()
                                     if r["quantity"] not in gate.CONDITION_ROWS])
def test_one_corner_just_past_a_limit_leaves_the_row_unmet(gdir, kit, row):
    """Every row: the other short corners pass; one, at each position and in both orders of the
    records, is just past the limit on one side (each side in turn): the row is unmet."""
    lim_row = next(r for r in table.load() if r["quantity"] == row)
    corners = [c.name for c in get_kit(kit).corner_set("short")]
    level = "layout" if row in gate.LAYOUT_ROWS else "extracted"

    def fig(corner, value):
        conds = {} if level == "layout" else {"f_ref_mhz": F_REF_MHZ, "vdd_v": _vdd(kit, corner)}
        return {"kit": kit, "quantity": row, "corner": corner, "value": value, "source": level, **conds}

    good = [fig(c, _good_value(kit, lim_row)) for c in corners]
    assert _statuses(gdir, good)[(row, kit)].state == "met"
    cases = _past_cases(kit, row)
    assert cases
    for value, _ in cases:
        for i, corner in enumerate(corners):
            figs = [fig(c, value) if j == i else f for j, (c, f) in enumerate(zip(corners, good))]
            for order in (figs, figs[::-1]):
                st = _statuses(gdir, order)[(row, kit)]
                assert st.state == "unmet", (value, corner, st.detail)


# -- the fixed list of damaged copies (issue 30) -------------------------------------------------
def test_the_fixed_damage_list_is_every_block_times_every_damage_and_the_kits_own():
    assert gate.DAMAGE_BLOCKS == ("stage", "interp_segment", "pd", "pump", "startup", "line", "core")
    assert set(gate.DAMAGE) == {"w_past_tolerance", "l_past_tolerance", "ports_swapped", "port_added",
                                "port_dropped"}
    ihp, sky = gate.damage_list("sg13g2"), gate.damage_list("sky130")
    assert len(ihp) == 7 * 5 and set(ihp.values()) == {"lvs"}
    assert len(sky) == 7 * 5 + 2
    assert sky[("interp_segment", "res_head_cut_one")] == sky[("interp_segment", "res_head_cut_all")] == "res_heads"


def test_every_damage_caught_meets_the_item_on_both_kits(gdir):
    _all_damages_caught()
    st = _statuses(gdir)
    assert st[("ci.damage_list", "sky130")].state == st[("ci.damage_list", "sg13g2")].state == "met"


@pytest.mark.parametrize("kit,block,dmg", [("sky130", "core", "ports_swapped"), ("sg13g2", "stage", "w_past_tolerance"),
                                           ("sky130", "interp_segment", "res_head_cut_all"),
                                           ("sg13g2", "line", "port_dropped")])
def test_one_damage_not_made_leaves_its_kit_unmet_and_the_other_met(gdir, kit, block, dmg):
    _all_damages_caught(skip=(kit, block, dmg))
    st = _statuses(gdir)
    other = next(k for k in gate.KITS if k != kit)
    assert st[("ci.damage_list", kit)].state == "unmet" and f"{dmg} on {block}" in st[("ci.damage_list", kit)].detail
    assert st[("ci.damage_list", other)].state == "met"


@pytest.mark.parametrize("by,caught", [("lvs", False), ("drc", True), ("res_heads", True)])
def test_a_damage_passed_or_caught_by_another_check_is_unmet(gdir, by, caught):
    _all_damages_caught(override={("sg13g2", "pump", "l_past_tolerance"): (by, caught)})
    st = _statuses(gdir)
    assert st[("ci.damage_list", "sg13g2")].state == "unmet"
    assert "MISSED: l_past_tolerance on pump" in st[("ci.damage_list", "sg13g2")].detail
    assert st[("ci.damage_list", "sky130")].state == "met"


def test_a_second_record_that_passed_the_damage_spoils_the_first(gdir):
    _all_damages_caught()
    gate.record_damage("port_added", "sky130", "core", "lvs", False, detail="a rerun that passed it")
    assert _statuses(gdir)[("ci.damage_list", "sky130")].state == "unmet"


@pytest.mark.parametrize("dmg,kit,block", [("res_head_cut_one", "sg13g2", "interp_segment"),
                                           ("w_past_tolerance", "sky130", "inverter"),
                                           ("halved", "sky130", "core"), ("port_added", "nokit", "core")])
def test_a_damage_off_the_fixed_list_is_refused(gdir, dmg, kit, block):
    with pytest.raises(InputError):
        gate.record_damage(dmg, kit, block, "lvs", True)


def test_nothing_but_damages_recorded_still_runs_the_gate(gdir, capsys):
    _all_damages_caught()
    assert gate.run_gate() == 1  # every row unmeasured and unlisted
    assert "ci.damage_list" in capsys.readouterr().out
