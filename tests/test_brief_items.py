"""The brief as a checklist (retap/spec/brief_items.csv): every sentence of the brief is an item
or is named here as not one, every item quotes the brief word for word, and the unmet list
(retap/spec/known_gaps.csv) names only items of the checklist. The project-wide items the
checklist proves here (packages, tools, test inputs, nothing out of scope committed)."""
from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from retap.spec import gate as gate_mod, table

pytest_plugins = ["pytester"]
HERE = Path(__file__).parent
ROOT = HERE.parent
BRIEF = HERE / "fixtures" / "brief.md"  # verbatim copy of ../shared/brief.md (tests/test_spec.py)
KINDS = ("row", "invariant", "spec", "part", "bench", "fault", "layout", "study", "handover", "next release",
         "project", "ci")
# Sentences of the brief that ask for nothing by themselves, each with the reason.
NOT_ITEMS = {
    "From the mixed-signal platform group.": "who wrote it",
    "Several detector-readout and ranging projects need one timing core": "why; the core itself is run.outputs",
    "Specification.": "heading",
    "Invariants:": "heading",
    "The parts that produce these:": "heading",
    "Loop design as code.": "heading of part.loop_equations",
    "Benches:": "heading",
    "Planted faults that must fail:": "heading",
    "Next release:": "heading",
    "Only what lands in the project serves us.": "a rule the project.* items follow",
    "Preferred language: Python.": "project.language",
}


def norm(s: str) -> str:
    return re.sub(r"\s+", " ", s).strip()


def brief_sentences(text: str) -> list[str]:
    """Every line of the brief (a bullet without its dash), cut into sentences."""
    out = []
    for line in text.splitlines()[1:]:  # the first line is the title of the copy
        line = norm(line[2:] if line.startswith("- ") else line)
        out += [s for s in re.split(r"(?<=\.)\s+(?=[A-Z])", line) if s]
    return out


def uncovered(items: list[gate_mod.Item], text: str) -> list[str]:
    """Sentences of the brief that no item quotes (in part or whole) and NOT_ITEMS does not name."""
    quotes = [norm(it.brief) for it in items]
    return [s for s in brief_sentences(text)
            if not any(q in s or s in q for q in quotes) and not any(s.startswith(n) for n in NOT_ITEMS)]


def test_every_sentence_of_the_brief_is_an_item():
    assert uncovered(gate_mod.brief_items(), BRIEF.read_text()) == []


def test_a_dropped_item_is_caught():
    items = [it for it in gate_mod.brief_items() if it.item != "bench.supply_step"]
    assert uncovered(items, BRIEF.read_text()) == ["Supply-step jitter."]
    # and a sentence added to the brief that no item quotes
    assert uncovered(gate_mod.brief_items(), BRIEF.read_text() + "\n- Add a PLL too.\n") == ["Add a PLL too."]


def test_every_quote_is_the_brief_word_for_word():
    text = norm(BRIEF.read_text())
    for it in gate_mod.brief_items():
        assert norm(it.brief) in text, it.item


def test_checklist_shape():
    items = gate_mod.brief_items()
    ids = [it.item for it in items]
    assert len(ids) == len(set(ids)), "one row per item"
    rows = {r["quantity"] for r in table.load()}
    for it in items:
        assert it.kind in KINDS, it
        assert it.kits in ("both", "-"), it
        assert it.proof in gate_mod.PROOFS or it.proof.startswith("same:"), it
        assert it.check.strip() and it.where.strip(), it
        if it.proof == "row":
            assert it.item in rows, it
        if it.proof == "fault":
            assert it.item in gate_mod.EXPECTED_FAULTS, it
        if it.proof.startswith("same:"):
            assert it.proof[5:] in ids, it
    # every row of the table and every planted fault is an item, per kit
    assert rows <= set(ids) and set(gate_mod.EXPECTED_FAULTS) <= set(ids)


def test_unmet_list_names_only_items_of_the_checklist():
    items = gate_mod.unique_items(gate_mod.brief_items())
    for (kit, item), g in gate_mod.known_gaps().items():
        assert item in items, item
        assert kit in items[item].for_kits(), (kit, item)
        assert items[item].proof != "n/a", item
        assert g["issue"].strip() and g["best"].strip() and g["reason"].strip(), (kit, item)


def test_unmet_list_is_printed_by_ci():
    text = (ROOT / ".ci" / "run").read_text()
    assert "gate" in text and ("--unmet" in text or "make test" in text)


# -- project-wide items -------------------------------------------------------------------
PACKAGES = ("numpy", "scipy", "gdstk", "klayout", "spicelib", "jinja2", "pytest", "matplotlib")
TOOLS = {"ngspice": (["ngspice", "-v"], r"ngspice-45"), "magic": (["magic", "--version"], r"^8\.3\."),
         "netgen": (["netgen", "-batch", "quit"], r"Netgen"), "klayout": (["klayout", "-v"], r"KLayout 0\.30")}


def test_packages_and_tools(gate):
    req = (ROOT / "requirements.txt").read_text().lower()
    missing = [p for p in PACKAGES if not re.search(rf"^{p}==", req, re.M)]
    assert not missing, f"requirements.txt lacks {missing}"
    for name, (cmd, pat) in TOOLS.items():
        exe = shutil.which(cmd[0])
        assert exe, f"{cmd[0]} is not on PATH (the brief names it)"
        p = subprocess.run(cmd, capture_output=True, text=True, stdin=subprocess.DEVNULL)
        assert re.search(pat, p.stdout + p.stderr, re.M), f"{name}: {(p.stdout + p.stderr)[:200]}"
    readme = norm((ROOT / "README.md").read_text())
    assert "Every package the brief names is served by PyPI; none was replaced." in readme
    gate.item("project.language", "-", True, detail="Python; " + ", ".join(PACKAGES) + "; " + ", ".join(TOOLS))
    gate.item("project.packages_served", "-", True, detail="every named package pinned; none replaced")


def test_test_inputs_are_kept_apart(gate):
    assert (HERE / "cases").is_dir() and (HERE / "fixtures").is_dir()
    fixtures = sorted(p.name for p in (HERE / "fixtures").iterdir())
    assert fixtures == ["brief.md"], fixtures  # the only file taken from elsewhere
    gate.item("project.test_inputs", "-", True, detail=f"tests/cases: {len(list((HERE / 'cases').iterdir()))} files; "
                                                       f"tests/fixtures: {', '.join(fixtures)}")


def test_nothing_out_of_scope_is_committed(gate):
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    assert files, "not a git checkout"
    bad = [f for f in files if re.search(r"\.(gds|gds2|oas|raw|ext|sim|nodes|spef|dspf|vcd|fst|lyrdb)$", f, re.I)]
    assert bad == []
    # no kit standard cell or macro in a generated netlist: the core is the project's own devices
    from retap.benches.core_bench import core_cell
    from retap.cells.base import netlist
    from retap.kits import get_kit
    for k in gate_mod.KITS:
        text = netlist(get_kit(k), core_cell(get_kit(k)))
        assert not re.search(r"sky130_fd_sc_|sg13g2_(?!lv_)[a-z0-9]+_\d", text), k
    gate.item("project.out_of_scope", "-", True, detail=f"{len(files)} files, none generated; no kit cells instantiated")


def test_reference_documents_with_index(gate):
    ref = ROOT.parent / "shared" / "reference"
    if not ref.is_dir():
        pytest.fail(f"{ref} missing: CI lays ../shared beside the clone")
    docs = [p for p in ref.iterdir() if p.suffix == ".txt"]
    assert (ref / "README.md").is_file() and len(docs) >= 2
    assert len((ref / "README.md").read_text().splitlines()) <= 60  # one page
    gate.item("project.reference_docs", "-", True, detail=f"{len(docs)} documents and README.md in ../shared/reference")


class _FakeItem:
    """A collected test as the guards see it: its node id, its marks, its parameters, its module."""

    def __init__(self, nodeid, *args, params=None, module_kit=None, mark="slow", **kwargs):
        self.nodeid = nodeid
        made = args or kwargs or nodeid.endswith("slow")
        self._marks = [getattr(pytest.mark, mark)(*args, **kwargs).mark] if made else []
        if params is not None:
            self.callspec = type("CallSpec", (), {"params": params})()
        if module_kit is not None:
            self.module = type("Module", (), {"KIT": type("Kit", (), {"name": module_kit})()})()
        self.added = []

    def get_closest_marker(self, name):
        return next(self.iter_markers(name), None)

    def iter_markers(self, name):
        return iter([m for m in self._marks + [a.mark for a in self.added] if m.name == name])

    def add_marker(self, marker):
        self.added.append(marker)


def test_a_slow_mark_must_name_a_listed_item_or_its_short_form():
    from conftest import slow_marks_hiding_items
    ok = [_FakeItem("tests/a.py::t1", "bench.trnoise_jitter"), _FakeItem("tests/a.py::short"),
          _FakeItem("tests/a.py::t2", short="tests/a.py::short")]
    assert slow_marks_hiding_items(ok) == []
    assert slow_marks_hiding_items([_FakeItem("tests/a.py::t_slow")])  # names nothing
    assert slow_marks_hiding_items([_FakeItem("tests/a.py::t", "project.language")])  # met, not listed
    assert slow_marks_hiding_items([_FakeItem("tests/a.py::t", "bench.teleport")])  # no such item
    assert slow_marks_hiding_items([_FakeItem("tests/a.py::t", short="tests/a.py::gone"),
                                    _FakeItem("tests/a.py::other")])  # its short form does not run


class _KitObject:
    name = "sky130"


# an item of both kits, listed for SG13G2 only; an item of no kit, listed as such
ONE_KIT_GAPS = {("sg13g2", "bench.trnoise_jitter"): {"issue": "21"}, ("-", "study.ranking"): {"issue": "-"}}


@pytest.mark.parametrize("item,refused", [
    # the kit from the parametrisation: a parameter named kit or kit_name, or any value that is a kit
    (_FakeItem("t[sg13g2]", "bench.trnoise_jitter", params={"kit_name": "sg13g2"}), False),
    (_FakeItem("t[sky130]", "bench.trnoise_jitter", params={"kit_name": "sky130"}), True),
    (_FakeItem("t[sky130]", "bench.trnoise_jitter", params={"kit": "sky130"}), True),
    (_FakeItem("t[sg13g2-slow]", "bench.trnoise_jitter", params={"which": "slow", "k": "sg13g2"}), False),
    (_FakeItem("t[sky130-slow]", "bench.trnoise_jitter", params={"which": "slow", "k": "sky130"}), True),
    (_FakeItem("t[kit0]", "bench.trnoise_jitter", params={"k": _KitObject()}), True),
    # no kit parameter: the module's one kit, else every kit of the item
    (_FakeItem("t", "bench.trnoise_jitter", module_kit="sg13g2"), False),
    (_FakeItem("t", "bench.trnoise_jitter", module_kit="sky130"), True),
    (_FakeItem("t", "bench.trnoise_jitter"), True),
    (_FakeItem("t[3]", "bench.trnoise_jitter", params={"n": 3}), True),
    # 'kit:item' names the kit whatever the test runs on
    (_FakeItem("t[sky130]", "sg13g2:bench.trnoise_jitter", params={"kit_name": "sky130"}), False),
    (_FakeItem("t[sg13g2]", "sky130:bench.trnoise_jitter", params={"kit_name": "sg13g2"}), True),
    (_FakeItem("t", "nokit:bench.trnoise_jitter"), True),
    (_FakeItem("t", "sg13g2:bench.teleport"), True),
    # an item of no kit is listed as '-', whatever kit the test runs on
    (_FakeItem("t", "study.ranking"), False),
    (_FakeItem("t[sky130]", "study.ranking", params={"kit_name": "sky130"}), False),
    (_FakeItem("t", "-:study.ranking"), False),
    (_FakeItem("t", "sky130:study.ranking"), True)], ids=lambda x: getattr(x, "nodeid", str(x)))
def test_the_slow_mark_guard_takes_the_kit(item, refused):
    from conftest import slow_marks_hiding_items
    assert bool(slow_marks_hiding_items([item], ONE_KIT_GAPS)) is refused
    # listed for both kits, no plain or kit-named mark of a real kit is refused
    both = {**ONE_KIT_GAPS, ("sky130", "bench.trnoise_jitter"): {"issue": "21"}}
    args = item.get_closest_marker("slow").args
    if all(a.split(":")[-1] == "bench.trnoise_jitter" and not a.startswith("nokit") for a in args):
        assert slow_marks_hiding_items([item], both) == []


GAPS_AREA = {("sky130", "core_area"): {"issue": "16"}}


def test_a_listed_miss_is_a_strict_expected_failure_while_listed():
    from conftest import listed_misses
    listed = _FakeItem("t", "sky130:core_area", mark="listed_miss")
    assert listed_misses([listed], GAPS_AREA) == []
    (xfail,) = [m.mark for m in listed.added]
    assert xfail.name == "xfail" and xfail.kwargs["strict"] is True and xfail.kwargs["raises"] is AssertionError
    assert xfail.kwargs["reason"] == "listed miss: sky130 core_area on the unmet list (16)"
    # off the list (or listed for the other kit only): the mark does nothing, a failure fails
    for gaps in ({}, {("sg13g2", "core_area"): {"issue": "18"}}):
        unlisted = _FakeItem("t", "sky130:core_area", mark="listed_miss")
        assert listed_misses([unlisted], gaps) == [] and unlisted.added == []


def test_a_listed_miss_of_both_kits_applies_to_the_kit_the_test_runs_on():
    from conftest import listed_misses
    gaps = {**GAPS_AREA, ("sg13g2", "core_area"): {"issue": "18"}}
    for kit, issue in (("sky130", "16"), ("sg13g2", "18")):
        item = _FakeItem(f"t[{kit}]", "sky130:core_area", "sg13g2:core_area", params={"kit_name": kit},
                         mark="listed_miss")
        assert listed_misses([item], gaps) == []
        (xfail,) = [m.mark for m in item.added]  # one mark, its own kit's reason
        assert xfail.kwargs["reason"] == f"listed miss: {kit} core_area on the unmet list ({issue})"
    # listed for one kit only: the other kit's instance fails as any test does
    item = _FakeItem("t[sg13g2]", "sky130:core_area", "sg13g2:core_area", params={"kit_name": "sg13g2"},
                     mark="listed_miss")
    assert listed_misses([item], GAPS_AREA) == [] and item.added == []


@pytest.mark.parametrize("args", [(), ("core_area",), ("nokit:core_area",), ("sky130:core_teleport",),
                                  ("-:core_area",)])
def test_a_listed_miss_must_name_a_kit_and_an_item(args):
    from conftest import listed_misses
    item = _FakeItem("t_slow" if not args else "t", *args, mark="listed_miss")
    assert listed_misses([item], GAPS_AREA) and item.added == []


def test_a_listed_miss_fails_ci_on_a_pass_and_on_any_other_failure(pytester):
    """Run for real: while listed, the row's assertion failing is xfailed; a pass (XPASS), a
    pytest.fail or another error fails; off the list, the failing assertion fails."""
    pytester.makeconftest(f"""
import importlib.util, sys
sys.path.insert(0, {str(ROOT)!r})
spec = importlib.util.spec_from_file_location("retap_plumbing", {str(HERE / 'conftest.py')!r})
plumbing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plumbing)

def pytest_configure(config):
    config.addinivalue_line("markers", "listed_miss(x): test")

def pytest_collection_modifyitems(items):
    assert plumbing.listed_misses(items, {{("sky130", "core_area"): {{"issue": "16"}}}}) == []
""")
    pytester.makepyfile(test_miss="""
import pytest
LISTED, OFF = pytest.mark.listed_miss("sky130:core_area"), pytest.mark.listed_miss("sg13g2:core_area")

@LISTED
def test_listed_fails():
    assert 23252 <= 20000

@LISTED
def test_listed_passes():
    assert 19000 <= 20000

@LISTED
def test_listed_pytest_fail():
    pytest.fail("the GDS box is not the reported one")

@LISTED
def test_listed_other_error():
    raise ValueError("no top cell")

@OFF
def test_off_fails():
    assert 23252 <= 20000

@OFF
def test_off_passes():
    assert 19000 <= 20000
""")
    r = pytester.runpytest_subprocess("-p", "no:cacheprovider", "-rA")
    outcome = {ln.split()[1].split("::")[-1]: ln.split()[0] for ln in r.outlines
               if ln.split()[:1] and ln.split()[0] in ("PASSED", "FAILED", "XFAIL") and "::" in ln}
    assert outcome == {"test_listed_fails": "XFAIL", "test_listed_passes": "FAILED",
                       "test_listed_pytest_fail": "FAILED", "test_listed_other_error": "FAILED",
                       "test_off_fails": "FAILED", "test_off_passes": "PASSED"}, r.outlines
    assert r.ret == 1
