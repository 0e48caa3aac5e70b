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


def read_brief(path: Path = BRIEF) -> str:
    """The brief's copy; a missing one fails every test that reads it (never a silent pass)."""
    if not path.is_file():
        pytest.fail(f"{path}: the brief's copy is missing (tests/fixtures/brief.md, ../shared/brief.md verbatim)",
                    pytrace=False)
    return path.read_text()


def brief_spec_lines(path: Path = BRIEF):
    text = read_brief(path)
    if "Specification." not in text or "Invariants:" not in text.split("Specification.", 1)[1]:
        pytest.fail(f"{path}: no 'Specification.' section ending at 'Invariants:'", pytrace=False)
    spec = text.split("Specification.", 1)[1].split("Invariants:", 1)[0]
    lines = [l[2:] for l in spec.splitlines() if l.startswith("- ")]
    if not lines:
        pytest.fail(f"{path}: the specification section lists no line", pytrace=False)
    return lines


def test_fixture_is_the_brief():
    # CI lays ../shared beside the clone (tests/test_brief_items.py): without it the copy is unchecked
    shared = HERE.parent.parent / "shared" / "brief.md"
    assert read_brief(shared) == read_brief()


@pytest.mark.parametrize("text", [None, "", "# brief\nSpecification.\nno lines\nInvariants:\n",
                                  "# brief\n- Reference: 160 MHz\n"])
def test_a_missing_or_garbled_brief_copy_fails(tmp_path, text):
    path = tmp_path / "brief.md"
    if text is not None:
        path.write_text(text)
    with pytest.raises(pytest.fail.Exception, match="brief.md"):
        brief_spec_lines(path)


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


def brief_limits(kit: str) -> dict[str, table.Limit]:
    """Each row's limit as the brief sets it, computed from the brief's own words (the
    tap and bin bands from 160 MHz and the 10 ps phase error), never from table.csv."""
    lines = brief_spec_lines()
    num = lambda words: float(re.search(r"(\d+(?:\.\d+)?)\s*(?:MHz|ps|µs|tap|mA|mm)",  # noqa: E731
                                        next(l for l in lines if l.startswith(words)).split(":", 1)[1]).group(1))
    f_mhz, spe = num("Reference"), num("Static phase error")
    ref = next(l for l in lines if l.startswith("Reference"))
    tap_r, bin_r = (float(x) for x in re.findall(r"is (\d+\.\d+) ps", ref))
    tap_x = 1e6 / f_mhz / 32  # ps: the exact tap of a locked line
    tol = spe / 32  # the static phase error spread over the 32 taps
    # inside both the exact figure's band and the brief's rounded figure's band
    tap = (max(tap_x, tap_r) - tol, min(tap_x, tap_r) + tol)
    bins = (max(tap_x / 4, bin_r) - tol / 4, min(tap_x / 4, bin_r) + tol / 4)
    sup = next(l for l in lines if l.startswith("Supply"))
    nom = {k: float(v) for k, v in zip(("sky130", "sg13g2"), re.findall(r"(\d+\.\d+) V ±10%", sup))}
    assert re.findall(r"±(\d+)%", sup) == ["10", "10"]
    invariants = read_brief().split("Invariants:", 1)[1]
    assert "covers 195.3 ps per tap at every corner" in invariants and "2/3·T to 2·T" in invariants
    return {
        "ref_frequency": table.Limit("==", f_mhz),
        "tap_delay": table.Limit("in", *tap),
        "bin_width": table.Limit("in", *bins),
        "supply_range": table.Limit("covers", round(nom[kit] * 0.9, 6), round(nom[kit] * 1.1, 6)),
        "static_phase_error": table.Limit("abs<=", spe),
        "tracking_jitter_pp": table.Limit("<=", num("Peak-to-peak tracking jitter")),
        "lock_time": table.Limit("<=", num("Lock time")),
        "tap_dnl_rms": table.Limit("<=", num("Tap DNL over 40 Monte Carlo runs")),
        "current": table.Limit("<=", num("Current")),
        "core_area": table.Limit("<=", num("Core area")),
        # 'covers at every corner': at least the first milestone's 10 % of the control range each side
        "tap_delay_headroom": table.Limit(">=", 0.10),
        "period_step_relock": table.Limit("==", True),
        "drc_errors": table.Limit("==", 0.0),
        "lvs_match": table.Limit("==", True),
    }


def eased(rows, kit: str) -> list[str]:
    """Rows whose limit is looser than the brief's in any way, whatever the reason says."""
    want = brief_limits(kit)
    bad = []
    for r in rows:
        got, b = table.row_limit(r, kit), want.get(r["quantity"])
        if b is None:
            bad.append(f"{r['quantity']}: not a row of the brief")
            continue
        ok = {
            "==": lambda: got.op == "==" and (got.a is b.a if isinstance(b.a, bool) else got.a == b.a),
            "in": lambda: got.op == "in" and b.a - 1e-9 <= got.a <= got.b <= b.b + 1e-9,
            "covers": lambda: got.op == "covers" and got.a <= b.a + 1e-9 and got.b >= b.b - 1e-9,
            "abs<=": lambda: got.op == "abs<=" and got.a <= b.a,
            "<=": lambda: got.op == "<=" and got.a <= b.a,
            ">=": lambda: got.op == ">=" and got.a >= b.a,
        }[b.op]()
        if not ok:
            bad.append(f"{r['quantity']}: {got} is looser than the brief's {b}")
    missing = set(want) - {r["quantity"] for r in rows}
    return bad + [f"{q}: row missing" for q in sorted(missing)]


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_every_limit_is_the_brief_or_tighter(kit, gate):
    assert eased(table.load(), kit) == []
    gate.item("spec.limits_fixed", "-", True, detail="every limit equal to the brief's or tighter, from its text")


@pytest.mark.parametrize("quantity,limit", [
    ("lock_time", "<= 20.9"), ("static_phase_error", "<= 10"), ("static_phase_error", "|x| <= 10.01"),
    ("tap_delay", "194.99..195.61"), ("tap_delay", "195.0..195.62"), ("bin_width", "48.74..48.87"),
    ("bin_width", "48.75..48.88"), ("supply_range", "sky130: 1.63..1.98 | sg13g2: 1.08..1.32"),
    ("supply_range", "sky130: 1.62..1.98 | sg13g2: 1.08..1.31"), ("tap_delay_headroom", ">= 0.09"),
    ("tap_dnl_rms", "<= 0.31"), ("current", "<= 1.51"), ("core_area", "<= 0.0201"), ("tracking_jitter_pp", "<= 2.01"),
    ("ref_frequency", "== 160.1"), ("drc_errors", "== 1"), ("lvs_match", "== false"),
    ("period_step_relock", "== false")])
def test_an_eased_limit_is_caught_whatever_its_reason(quantity, limit):
    rows = table.load()
    for r in rows:
        if r["quantity"] == quantity:
            r["limit"], r["reason"] = limit, "a good reason"
    bad = eased(rows, "sky130") + eased(rows, "sg13g2")
    assert any(b.startswith(quantity + ":") for b in bad), bad


def test_a_tighter_limit_is_allowed():
    rows = table.load()
    for r in rows:
        if r["quantity"] == "lock_time":
            r["limit"] = "<= 15"
    assert eased(rows, "sky130") == []


def test_a_dropped_row_is_caught():
    rows = [r for r in table.load() if r["quantity"] != "current"]
    assert eased(rows, "sky130") == ["current: row missing"]


def test_every_revision_has_a_reason(gate):
    rows = table.load()
    for r in rows:
        brief = table.brief_figure(r["brief"])
        if brief is None or str(brief) != str(table.parse_limit(r["limit"], "sky130")):
            assert r["reason"].strip(), r["quantity"]
    gate.item("ci.rows_stay", "-", True, detail="every row of the brief in table.csv, limits equal or tighter, "
                                                 "each revision with its reason; the gate prints the brief's figure")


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


def test_check_cli_fails_a_negative_phase_error_past_the_limit(tmp_path):
    res = load_case("results_pass.json")
    next(f for f in res["figures"] if f["quantity"] == "static_phase_error")["value"] = -10.01
    (tmp_path / "r.json").write_text(json.dumps(res))
    r = subprocess.run([sys.executable, "-m", "retap", "check", str(tmp_path / "r.json")], capture_output=True, text=True)
    assert r.returncode == 1, r.stdout


@pytest.mark.parametrize("case,status", [("results_pass.json", 0), ("results_fail.json", 1)])
def test_check_cli(case, status):
    r = subprocess.run([sys.executable, "-m", "retap", "check", str(HERE / "cases" / case)],
                       capture_output=True, text=True)
    assert r.returncode == status, r.stdout + r.stderr
    assert "brief" in r.stdout and "margin" in r.stdout
    for q in BRIEF_ROWS:
        assert q in r.stdout  # every row printed, none dropped
