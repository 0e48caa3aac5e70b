"""The pin-list check both sign-offs run beside their LVS tool (retap.signoff.pins): the schematic's
.subckt line in the block's order, the layout's pins as a set. Each kind of difference fails,
on each side, one item at a time; on SG13G2 a layout pin is also read from a label on drawn
metal (the deck drops a net that reaches no device), and a layout copy with a pin label more or
one less fails LVS there (deliberate test bugs on copies of the inverter's GDS)."""
from __future__ import annotations

import klayout.db as kdb
import pytest

from retap.errors import RetapError
from retap.kits import get_kit
from retap.layout import sg13g2_blocks, sg13g2_cell
from retap.signoff import cdl, klayout_ihp
from retap.signoff.pins import problems, subckt_ports

PINS = ("a", "y", "vdd", "vss")


def test_the_same_lists_pass():
    assert problems(list(PINS), ["vss", "vdd", "y", "a"], PINS) == []
    assert problems(list(PINS), ["VSS", "VDD", "Y", "A"], PINS) == []  # an extractor may fold case


@pytest.mark.parametrize("sch,words", [
    (["y", "a", "vdd", "vss"], ["out of the block's order", "a at 2", "y at 1"]),  # two swapped
    (["a", "y", "vss", "vdd"], ["vdd at 4", "vss at 3"]),  # the last two swapped
    (["a", "y", "vdd", "vss", "x"], ["1 extra ['x']"]),
    (["a", "y", "vdd"], ["1 missing ['vss']"]),
    (["a", "y", "vdd", "vdd"], ["1 missing ['vss']"]),
    ([], ["4 missing"]),
])
def test_each_schematic_difference_fails_and_is_named(sch, words):
    got = problems(sch, list(PINS), PINS)
    assert len(got) == 1 and got[0].startswith("schematic ports"), got
    assert all(w in got[0] for w in words), got


@pytest.mark.parametrize("lay,words", [
    (["a", "y", "vdd", "vss", "x"], ["1 extra ['x']"]),
    (["a", "y", "vdd"], ["1 missing ['vss']"]),
    (["a", "y", "vdd", "vdd"], ["missing ['vss']", "extra ['vdd']"]),
    ([], ["4 missing"]),
])
def test_each_layout_difference_fails_and_is_named(lay, words):
    got = problems(list(PINS), lay, PINS)
    assert len(got) == 1 and got[0].startswith("layout pins"), got
    assert all(w in got[0] for w in words), got


def test_both_sides_wrong_are_both_named():
    got = problems(["y", "a", "vdd", "vss"], ["a", "y", "vdd"], PINS)
    assert [g.split(":")[0] for g in got] == ["schematic ports out of the block's order (a at 2, y at 1; the block's "
                                              "order is a y vdd vss)", "layout pins"]


def test_subckt_ports_reads_continuations_and_either_case():
    text = ".SUBCKT blk a y\n+ vdd vss w=1\nM1 y a vss vss n\n.ENDS\n.subckt other b\n.ends\n"
    assert subckt_ports(text, "blk") == ["a", "y", "vdd", "vss"]
    assert subckt_ports(text, "other") == ["b"]
    with pytest.raises(RetapError, match="no .subckt nope"):
        subckt_ports(text, "nope")


# -- on the SG13G2 deck ---------------------------------------------------------------------
IHP = get_kit("sg13g2")


def _with_label(src, dst, text, *, on_metal: bool, drop: str | None = None):
    """A deliberate test bug on a copy: a Metal1 label `text` added (on a Metal1 pad of its own, or
    off all metal), and/or the label `drop` removed."""
    ly = kdb.Layout()
    ly.read(str(src))
    top = ly.top_cell()
    lab = ly.layer(*IHP.layers["metal1_label"])
    if drop:
        gone = [(li, s) for name, ld in IHP.layers.items() if name.endswith("_label")
                for li in [ly.layer(*ld)] for s in top.shapes(li).each() if s.is_text() and s.text.string == drop]
        assert gone, f"no label {drop}"
        for li, s in gone:
            top.shapes(li).erase(s)
    if text:
        b = top.dbbox()
        x, y = b.left - 3.0, b.bottom - 3.0
        if on_metal:
            top.shapes(ly.layer(*IHP.layers["metal1"])).insert(kdb.DBox(x - 0.3, y - 0.3, x + 0.3, y + 0.3))
        top.shapes(lab).insert(kdb.DText(text, kdb.DTrans(x, y)))
    ly.write(str(dst))
    return dst


@pytest.fixture(scope="module")
def inv(tmp_path_factory):
    d = tmp_path_factory.mktemp("pins")
    cell = sg13g2_blocks.inverter(IHP)
    gds = sg13g2_cell.write(IHP, cell, d / "inv.gds")
    return cell, gds, cdl.write(IHP, cell, d / "inv.cdl"), d


def test_label_pins_counts_only_labels_on_their_metal(inv):
    cell, gds, _, d = inv
    assert klayout_ihp.label_pins(IHP, gds, "inv") == set(cell.pins)
    off = _with_label(gds, d / "off.gds", "xpin", on_metal=False)
    assert klayout_ihp.label_pins(IHP, off, "inv") == set(cell.pins)
    on = _with_label(gds, d / "on.gds", "xpin", on_metal=True)
    assert klayout_ihp.label_pins(IHP, on, "inv") == set(cell.pins) | {"xpin"}


@pytest.mark.tools("klayout")
@pytest.mark.parametrize("case", ["clean", "extra", "missing"])
def test_a_layout_pin_more_or_less_fails_lvs(inv, case):
    cell, gds, net, d = inv
    if case == "extra":
        gds = _with_label(gds, d / "extra.gds", "xpin", on_metal=True)
    elif case == "missing":  # the input's label gone: its net is no pin of the layout
        gds = _with_label(gds, d / "missing.gds", None, on_metal=False, drop="a")
    v = klayout_ihp.run_lvs(IHP, gds, net, "inv", d / f"lvs_{case}", pins=cell.pins)
    assert v.match is (case == "clean") and v.pins_ok is (case == "clean"), v.outcome
    if case != "clean":
        assert ("xpin" if case == "extra" else "'a'") in " ".join(v.pin_problems), v.pin_problems


def test_a_failed_port_check_under_a_matched_report_is_a_fail_and_nothing_else_is(inv):
    """run_lvs.py in strict port mode fails on a schematic port the layout does not label while
    its .lvsdb still matches: that is a FAIL verdict; the same logs without the strict-mode line
    (or a passing log beside it) are no verdict."""
    cell, gds, net, d = inv
    missing = _with_label(gds, d / "missing2.gds", None, on_metal=False, drop="a")
    v = klayout_ihp.run_lvs(IHP, missing, net, "inv", d / "lvs_strict")
    assert v.match is False and "port check failed" in v.outcome
    log = (d / "lvs_strict" / "run_lvs.out").read_text()
    db = d / "lvs_strict" / "missing2.lvsdb"
    assert klayout_ihp.read_lvsdb(db, "inv")["match"] is True
    with pytest.raises(klayout_ihp.SignoffError, match="disagree"):
        klayout_ihp.lvs_verdict(log.replace(klayout_ihp._STRICT_PORTS, "Comparison"), db, "inv")
