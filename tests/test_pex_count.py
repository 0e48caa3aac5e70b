"""SKY130 post-layout netlists count each capacitance once (retap.signoff.magic.pex).

Magic 8.3.629's extresist adds each net's coupling again as grounded C, keeps the coupling
capacitors on named nets as well and drops them, with the substrate C, on nets with generated
names (Magic issue 550). The netlist pex() writes must hold, net by net, the .ext file's
capacitance: its node (substrate) C and its coupling C, each once. The checks here read the
.ext and the netlist with their own few lines, not with the module under test.
"""
import re
from collections import defaultdict
from pathlib import Path

import numpy as np
import pytest

from retap.cells import line, starved
from retap.errors import RetapError
from retap.kits import get_kit
from retap.layout import demo_cells
from retap.layout.linefold import fold_line
from retap.signoff import magic
from retap.signoff.reduce import reduce_rc

KIT = get_kit("sky130")
FIXTURES = Path(__file__).parent / "cases" / "pex"
SUFFIX = re.compile(r"\.[nt]\d+$")
NUMBER = re.compile(r"[-+]?[0-9.]+(?:e[-+]?\d+)?(f)?", re.I)


def _net(node):
    return SUFFIX.sub("", node).rstrip("#")


def ext_totals(path) -> dict:
    """Each net's C in a flat .ext (farad): its node C (to the substrate net, which gets it too)
    and every `cap` on both its nets; an `equiv` name counts as its node's."""
    scale, sub, ground, caps, equiv = 1.0, None, [], [], []
    for ln in open(path):
        f = [x.strip('"') for x in ln.split()]
        if not f:
            continue
        if f[0] == "scale":
            scale = float(f[2])
        elif f[0] == "substrate":
            sub = _net(f[1])
        elif f[0] == "node":
            ground.append((_net(f[1]), float(f[3])))
        elif f[0] == "cap":
            caps.append((_net(f[1]), _net(f[2]), float(f[3])))
        elif f[0] == "equiv":
            equiv.append((_net(f[1]), _net(f[2])))
    named = {n for n, _ in ground}
    alias = {b if a in named else a: a if a in named else b for a, b in equiv}
    out = defaultdict(float)
    for a, b, v in [(n, sub, v) for n, v in ground] + caps:
        a, b = alias.get(a, a), alias.get(b, b)
        if a != b:
            out[a] += v * scale * 1e-18
            out[b] += v * scale * 1e-18
    return dict(out)


def c_cards(text):
    """(node, node, farad) of every capacitor card with a plain value."""
    for ln in text.splitlines():
        f = ln.split()
        if len(f) >= 4 and f[0][0] in "Cc" and (m := NUMBER.fullmatch(f[3])):
            yield f[1], f[2], float(f[3].rstrip("fF")) * (1e-15 if m.group(1) else 1.0)


def netlist_totals(text) -> dict:
    out = defaultdict(float)
    for a, b, v in c_cards(text):
        a, b = _net(a), _net(b)
        if a != b:
            out[a] += v
            out[b] += v
    return dict(out)


def miscounted(text, ext_path, rel=0.01) -> dict:
    """{net: (netlist C, .ext C)} where the two differ by more than `rel` (and 0.1 aF)."""
    got, want = netlist_totals(text), ext_totals(ext_path)
    return {n: (got.get(n, 0.0), want.get(n, 0.0)) for n in set(got) | set(want)
            if abs(got.get(n, 0.0) - want.get(n, 0.0)) > max(rel * want.get(n, 0.0), 1e-19)}


def r_eff(text, a, b):
    """DC resistance between nodes a and b of the R cards (Laplacian pseudo-inverse of a's net)."""
    edges = [(f[1], f[2], magic.spice_value(f[3])) for f in (ln.split() for ln in text.splitlines())
             if len(f) >= 4 and f[0][0] == "R" and _net(f[1]) == _net(a) == _net(f[2])]
    nodes = sorted({n for e in edges for n in e[:2]})
    ix = {n: i for i, n in enumerate(nodes)}
    lap = np.zeros((len(nodes), len(nodes)))
    for p, q, r in edges:
        i, j = ix[p], ix[q]
        lap[[i, j], [i, j]] += 1 / r
        lap[i, j] -= 1 / r
        lap[j, i] -= 1 / r
    x = np.zeros(len(nodes))
    x[ix[a]], x[ix[b]] = 1, -1
    return float(x @ np.linalg.pinv(lap) @ x)


@pytest.fixture(scope="module")
def demo(tmp_path_factory):
    """The starved-inverter demo: named nets in, out, vctrl, vdd, vss and three nets with
    generated names (the bias node and the two starved sources), all split by extresist."""
    d = tmp_path_factory.mktemp("pex_count")
    cell = demo_cells.starved_stage()
    gds = demo_cells.layout_for(KIT, cell).write(d / f"{cell.name}.gds")
    p = magic.pex(KIT, gds, cell.name, d / "pex")
    p["text"] = Path(p["path"]).read_text()
    return p


@pytest.mark.tools("magic")
def test_each_net_holds_its_ext_capacitance_once(demo):
    text, ext_path = demo["text"], demo["ext_path"]
    want = ext_totals(ext_path)
    assert miscounted(text, ext_path) == {}
    for n, v in want.items():  # pex()'s own figures agree
        assert demo["c_per_net"][n] == pytest.approx(v, rel=0.01, abs=1e-19)
        assert demo["ext_c_per_net"][n] == pytest.approx(v, rel=1e-6, abs=1e-21)
    # a coupling capacitor between two named nets: one card, the .ext value
    ext_cap = [float(ln.split()[3]) * 1e-18 for ln in open(ext_path)
               if ln.startswith("cap") and {x.strip('"') for x in ln.split()[1:3]} == {"in", "out"}]
    cards = [v for a, b, v in c_cards(text) if {_net(a), _net(b)} == {"in", "out"}]
    assert len(ext_cap) == 1 and ext_cap[0] > 1e-16
    assert cards == [pytest.approx(ext_cap[0], rel=1e-5)]
    # nets with generated names that extresist split into points are there and count right
    split = {_net(a) for a, _, _ in c_cards(text) if SUFFIX.search(a) and a.startswith("a_")}
    assert len(split) >= 2 and all(want[n] > 1e-16 for n in split)
    # Magic's own netlist miscounts those very nets (issue 550): the check has something to catch
    raw = Path(demo["raw_path"]).read_text()
    bad = miscounted(raw, ext_path)
    assert {"in", "out"} <= set(bad) and split & set(bad)
    # the supply nets keep their wiring's R: a vdd device terminal is not at the vdd pin
    vdd_terms = {x for ln in text.splitlines() if ln.startswith("X") for x in ln.split()[1:5]
                 if x.startswith("vdd.t")}
    assert vdd_terms and max(r_eff(text, "vdd", t) for t in vdd_terms) > 1.0


@pytest.mark.tools("magic")
def test_a_doubled_coupling_capacitor_fails_the_check(demo):
    text, ext_path = demo["text"], demo["ext_path"]
    doubled, n = [], 0
    for ln in text.splitlines():
        f = ln.split()
        if len(f) >= 4 and f[0][0] == "C" and {_net(f[1]), _net(f[2])} == {"in", "out"}:
            f[3] = f"{2 * magic.spice_value(f[3]):.6e}"
            ln, n = " ".join(f), n + 1
        doubled.append(ln)
    doubled = "\n".join(doubled) + "\n"
    assert n == 1
    assert set(miscounted(doubled, ext_path)) == {"in", "out"}
    # and pex()'s own guard, which raises on a miscounted netlist, sees it too
    errs = magic.c_count_errors(doubled, magic.ExtCaps(ext_path))
    assert any("net in:" in e for e in errs) and any("net out:" in e for e in errs)
    assert magic.c_count_errors(text, magic.ExtCaps(ext_path)) == []


@pytest.mark.tools("magic")
def test_reduction_keeps_each_net_total_and_the_supply_resistance(demo):
    text, ext_path = demo["text"], demo["ext_path"]
    red, stats = reduce_rc(text)
    assert stats["eliminated"] > 0 and miscounted(red, ext_path) == {}
    vss_terms = sorted({x for ln in red.splitlines() if ln.startswith("X") for x in ln.split()[1:5]
                        if x.startswith("vss.t")})
    assert vss_terms
    for t in vss_terms:
        assert r_eff(red, "vss", t) == pytest.approx(r_eff(text, "vss", t), rel=1e-6)
    assert max(r_eff(red, "vss", t) for t in vss_terms) > 1.0


@pytest.mark.tools("magic")
def test_split_named_nets_with_negative_points_count_once(tmp_path):
    """Two line stages in the folded row layout: named nets long enough that extresist writes
    negative corrections on their label's node (which Magic's own netlist loses), and tap nets
    with generated names. (The compact line tile's shorter nets get no such corrections.)"""
    cell = line.line(KIT, starved, n_taps=2, n_dummy=1)
    gds = fold_line(KIT, cell).write(tmp_path / f"{cell.name}.gds")
    p = magic.pex(KIT, gds, cell.name, tmp_path / "pex")
    negative = [ln for ln in open(tmp_path / "pex" / f"{cell.name}.res.ext")
                if ln.startswith("rnode") and float(ln.split()[3]) < 0]
    assert negative
    assert miscounted(Path(p["path"]).read_text(), p["ext_path"]) == {}


def test_recount_of_a_known_netlist(tmp_path):
    """A netlist written by this project in the form Magic writes (tests/cases/pex): each net's C from
    the .ext (aF), spread over extresist's points by their positive share, coupling once on a
    pin or device terminal; coupling to the substrate net is C to ground; an equiv alias folds."""
    raw = (FIXTURES / "tiny_pex_raw_written_for_a_parser_test.spice").read_text()
    # kept as .txt: the repository holds no extraction output by its extension (a case this
    # project wrote in Magic's .ext and .res.ext form), copied back to the names Magic gives them
    for src, dst in (("tiny_ext_written_for_a_parser_test.txt", "tiny.ext"),
                     ("tiny_res_ext_written_for_a_parser_test.txt", "tiny.res.ext")):
        (tmp_path / dst).write_text((FIXTURES / src).read_text())
    text, ext = magic.count_once(raw, tmp_path / "tiny.ext", tmp_path / "tiny.res.ext")
    assert miscounted(raw, tmp_path / "tiny.ext")  # the form Magic writes miscounts
    assert miscounted(text, tmp_path / "tiny.ext") == {}
    cards = {(a, b): round(v * 1e18, 3) for a, b, v in c_cards(text)}
    assert cards == {("a", "vss"): 26.667, ("a.t0", "vss"): 160.0, ("a.n0", "vss"): 213.333,
                     ("b", "vss"): 200.0, ("a_10_20.t0", "vss"): 170.0, ("a_10_20.t1", "vss"): 170.0,
                     ("m2_0_148#", "vss"): 150.0, ("a.t0", "b"): 1000.0,
                     ("a.t0", "a_10_20.t0"): 500.0, ("b", "m2_0_148#"): 250.0}
    assert {k: round(v * 1e18, 3) for k, v in ext.c_per_net().items()} == {
        "a": 1900.0, "b": 1450.0, "a_10_20": 840.0, "m2_0_148": 400.0, "vss": 1090.0, "a_99_0": 0.0}
    assert "FLOATING" not in text and "X0 a.t0 a_10_20.t0 vss vss" in text and "R1 a.n0 a.t0 20" in text


def scaled(text, pick, factor):
    """The netlist with every capacitor card between nets a and b for which pick(a, b) holds
    multiplied by `factor` (the others as they were)."""
    out, n = [], 0
    for ln in text.splitlines():
        f = ln.split()
        if len(f) >= 4 and f[0][0] in "Cc" and NUMBER.fullmatch(f[3]) and pick(_net(f[1]), _net(f[2])):
            f[3] = f"{magic.spice_value(f[3]) * factor:.9e}"
            ln, n = " ".join(f), n + 1
        out.append(ln)
    assert n, "no capacitor to plant on"
    return "\n".join(out) + "\n"


# just past the 1 % tolerance on each side (caught), and just inside it (passes)
NEAR_LIMIT = [(1.0105, True), (0.9895, True), (1.0095, False), (0.9905, False)]
NEAR_IDS = ["high_past", "low_past", "high_inside", "low_inside"]


@pytest.mark.tools("magic")
@pytest.mark.parametrize("factor,caught", NEAR_LIMIT, ids=NEAR_IDS)
def test_one_pair_just_past_the_tolerance_fails(demo, factor, caught):
    """The in/out coupling alone a hair over or under its .ext value (C added, C missing),
    every other capacitance as extracted: the check names that pair and nothing else."""
    text, ext = demo["text"], magic.ExtCaps(demo["ext_path"])
    assert magic.c_count_errors(text, ext) == []
    errs = magic.c_count_errors(scaled(text, lambda a, b: {a, b} == {"in", "out"}, factor), ext)
    if caught:
        assert len(errs) == 1 and errs[0].startswith("pair ('in', 'out'):"), errs
    else:
        assert errs == []


@pytest.mark.tools("magic")
@pytest.mark.parametrize("factor,caught", NEAR_LIMIT, ids=NEAR_IDS)
def test_one_net_total_just_past_the_tolerance_fails(demo, factor, caught):
    """Every capacitance on net out a hair over or under: out's total is named (with the
    nets whose own totals the test's independent reading also finds moved past 1 %)."""
    text, ext_path = demo["text"], demo["ext_path"]
    planted = scaled(text, lambda a, b: "out" in (a, b), factor)
    errs = magic.c_count_errors(planted, magic.ExtCaps(ext_path))
    nets = {e.split(":")[0][len("net "):] for e in errs if e.startswith("net ")}
    if caught:
        assert "out" in nets and nets == set(miscounted(planted, ext_path)), errs
    else:
        assert errs == [] and miscounted(planted, ext_path) == {}


def test_an_empty_c_reading_fails(tmp_path):
    """A netlist without capacitors, or a .ext without capacitance, is a finding (two empty
    readings agree on nothing); pex()'s guard raises on either."""
    raw = (FIXTURES / "tiny_pex_raw_written_for_a_parser_test.spice").read_text()
    (tmp_path / "tiny.ext").write_text((FIXTURES / "tiny_ext_written_for_a_parser_test.txt").read_text())
    (tmp_path / "tiny.res.ext").write_text((FIXTURES / "tiny_res_ext_written_for_a_parser_test.txt").read_text())
    text, ext = magic.count_once(raw, tmp_path / "tiny.ext", tmp_path / "tiny.res.ext")
    no_caps = "\n".join(ln for ln in text.splitlines()
                        if not (len(f := ln.split()) >= 4 and f[0][0] in "Cc" and NUMBER.fullmatch(f[3]))) + "\n"
    assert not list(c_cards(no_caps))
    assert "the netlist holds no parasitic capacitor" in magic.c_count_errors(no_caps, ext)
    (tmp_path / "empty.ext").write_text("")
    empty = magic.ExtCaps(tmp_path / "empty.ext")
    assert any("holds no capacitance" in e for e in magic.c_count_errors(text, empty))
    assert len(magic.c_count_errors("", empty)) == 2
    with pytest.raises(RetapError, match="holds no capacitance"):
        magic.count_once(raw, tmp_path / "empty.ext", tmp_path / "no.res.ext")
    # node capacitance with no substrate line to hold it against: refused when read
    ext_text = (FIXTURES / "tiny_ext_written_for_a_parser_test.txt").read_text()
    (tmp_path / "nosub.ext").write_text("\n".join(ln for ln in ext_text.splitlines()
                                                   if not ln.startswith("substrate")) + "\n")
    with pytest.raises(RetapError, match="no substrate line"):
        magic.ExtCaps(tmp_path / "nosub.ext")
