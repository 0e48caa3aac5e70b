"""Sign-off gates on missing, empty or garbled input, without the layout tools: each must fail
(or refuse), never read as a pass or as zero errors.

The guard-ring checks of both kits on tiny GDS files drawn here (no device; devices in an open
ring; devices in a closed ring), and a refused block failing each kit's sign-off; the SG13G2
DRC counter on a report database written here in run_drc.py's form, and a run that exits 1
with a clean report; the Magic DRC report reader. Garbled real reports (netgen, run_lvs.py,
run_drc.py, Magic with a missing top cell) are in the kits' sign-off tests.
"""
from __future__ import annotations

import subprocess
from pathlib import Path

import gdstk
import pytest

from retap.errors import RetapError, SignoffFailed
from retap.kits import get_kit
from retap.layout import sg13g2_blocks
from retap.layout.demo_cells import inverter
from retap.signoff import guard_ring_sg13g2, klayout_ihp, magic
from retap.signoff import sg13g2 as ihp_flow
from retap.signoff import sky130 as sky_flow
from retap.signoff.guard_ring import check_guard_ring

SKY = get_kit("sky130")
IHP = get_kit("sg13g2")

# a device at (1..2, 1..2) um; a ring's four sides around it, 0.5 um wide
RING = {"bottom": (-1, -1, 4, -0.5), "top": (-1, 3.5, 4, 4), "left": (-1, -1, -0.5, 4), "right": (3.5, -1, 4, 4)}


def _rect(cell, kit, layer, x0, y0, x1, y1):
    lay, dt = kit.layers[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=lay, datatype=dt))


def _gds(path, kit, draw):
    lib = gdstk.Library()
    cell = lib.new_cell("blk")
    draw(cell)
    lib.write_gds(str(path))
    return path


def _sky(path, *, device=True, sides=(), res_outside=False, mim=False):
    """SKY130: a met1 plate; a transistor's diffusion; a substrate-tap ring (tap in p implant)."""
    def draw(c):
        _rect(c, SKY, "met1", 0, 0, 3, 3)
        if device:
            _rect(c, SKY, "diff", 1, 1, 2, 2)
        for s in sides:
            x0, y0, x1, y1 = RING[s]
            _rect(c, SKY, "tap", x0, y0, x1, y1)
            _rect(c, SKY, "psdm", x0 - 0.13, y0 - 0.13, x1 + 0.13, y1 + 0.13)
        if res_outside:  # a poly resistor body beyond the ring
            _rect(c, SKY, "poly_res", 6, 1, 8, 1.35)
        if mim:
            _rect(c, SKY, "capm", 0, 0, 3, 3)
    return _gds(path, SKY, draw)


def _ihp(path, *, device=True, sides=(), mim=False):
    """SG13G2: a Metal1 plate; an nMOS gate (Activ crossed by GatPoly); a ptap ring (Activ in
    pSD, contacted on each side)."""
    def draw(c):
        _rect(c, IHP, "metal1", 0, 0, 3, 3)
        if device:
            _rect(c, IHP, "activ", 1, 1, 2, 2)
            _rect(c, IHP, "gatpoly", 1.4, 0.7, 1.6, 2.3)
        for s in sides:
            x0, y0, x1, y1 = RING[s]
            _rect(c, IHP, "activ", x0, y0, x1, y1)
            _rect(c, IHP, "psd", x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
            xc, yc = (x0 + x1) / 2, (y0 + y1) / 2
            _rect(c, IHP, "cont", xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)
        if mim:
            _rect(c, IHP, "mim", 0, 0, 3, 3)
    return _gds(path, IHP, draw)


ALL = tuple(RING)
OPEN = ("top", "left", "right")  # the bottom side missing


def test_sky130_guard_ring_refuses_a_block_without_devices(tmp_path):
    g = check_guard_ring(SKY, _sky(tmp_path / "none.gds", device=False, sides=ALL), "blk")
    assert g["enclosed"] is False and g["why"].startswith("refused: no device in blk")


def test_sky130_guard_ring_fails_an_open_ring_and_passes_a_closed_one(tmp_path):
    bad = check_guard_ring(SKY, _sky(tmp_path / "open.gds", sides=OPEN), "blk")
    assert bad["enclosed"] is False and bad["ring_found"] is True
    assert check_guard_ring(SKY, _sky(tmp_path / "bare.gds"), "blk")["enclosed"] is False  # no ring at all
    ok = check_guard_ring(SKY, _sky(tmp_path / "closed.gds", sides=ALL), "blk")
    assert ok["enclosed"] is True and ok["ring_found"] is True
    # a poly resistor is a device too: its body outside the ring fails the block
    res = check_guard_ring(SKY, _sky(tmp_path / "res.gds", sides=ALL, res_outside=True), "blk")
    assert res["enclosed"] is False
    # MiM capacitors alone: nothing in the substrate, a pass that says why
    mim = check_guard_ring(SKY, _sky(tmp_path / "mim.gds", device=False, mim=True), "blk")
    assert mim["enclosed"] is True and "MiM capacitors only" in mim["why"]


def test_sg13g2_guard_ring_refuses_a_block_without_devices(tmp_path):
    gds = _ihp(tmp_path / "none.gds", device=False, sides=ALL)
    for problems in (guard_ring_sg13g2.check(IHP, gds, "blk"), guard_ring_sg13g2.enclosing(IHP, gds, "blk")):
        assert len(problems) == 1 and problems[0].startswith("refused: no device in blk")


def test_sg13g2_guard_ring_fails_an_open_ring_and_passes_a_closed_one(tmp_path):
    gds = _ihp(tmp_path / "open.gds", sides=OPEN)
    assert guard_ring_sg13g2.check(IHP, gds, "blk") == ["nMOS gate at (1.400, 1.000) has no closed ptap ring"]
    assert guard_ring_sg13g2.enclosing(IHP, gds, "blk") == ["no closed ptap ring surrounds the whole block"]
    gds = _ihp(tmp_path / "closed.gds", sides=ALL)
    assert guard_ring_sg13g2.check(IHP, gds, "blk") == []
    assert guard_ring_sg13g2.enclosing(IHP, gds, "blk") == []
    gds = _ihp(tmp_path / "mim.gds", device=False, mim=True)  # MiM alone: nothing to guard
    assert guard_ring_sg13g2.check(IHP, gds, "blk") == [] and guard_ring_sg13g2.enclosing(IHP, gds, "blk") == []


class _Drawn:
    """A layout object that writes a given GDS (both kits' sign-off take one)."""

    area_um2 = 9.0

    def __init__(self, src):
        self.src = src

    def write(self, path):
        path.write_bytes(self.src.read_bytes())
        return path

    def bbox(self, layers=()):
        return (0.0, 0.0, 3.0, 3.0)


def test_sky130_signoff_fails_a_refused_block(tmp_path, monkeypatch):
    """Every tool clean, the guard-ring check refused: the block fails sign-off."""
    src = _sky(tmp_path / "none.gds", device=False, sides=ALL)
    monkeypatch.setattr(sky_flow, "drc", lambda *a, **k: {"errors": 0, "by_rule": {}, "seconds": 0.0})
    monkeypatch.setattr(sky_flow.klayout_sky130, "drc", lambda *a, **k: {"errors": 0, "by_rule": {}, "seconds": 0.0})
    monkeypatch.setattr(sky_flow, "lvs", lambda *a, **k: {"match": True, "property_errors": 0, "pins_ok": True,
                                                          "report": "", "seconds": 0.0})
    monkeypatch.setattr(sky_flow, "pex", lambda *a, **k: {"r_count": 1, "c_count": 1, "path": "", "c_per_net": {},
                                                          "note": "", "seconds": 0.0})
    cell = inverter()
    block = type(cell)("blk", cell.pins, cell.devices)
    with pytest.raises(SignoffFailed, match="guard ring: refused: no device in blk"):
        sky_flow.signoff(SKY, block, _Drawn(src), outdir=tmp_path / "so")


def test_sg13g2_signoff_fails_a_refused_block(tmp_path, monkeypatch):
    src = _ihp(tmp_path / "none.gds", device=False, sides=ALL)
    monkeypatch.setattr(klayout_ihp, "run_drc", lambda *a, **k: klayout_ihp.DrcResult(0))
    monkeypatch.setattr(klayout_ihp, "run_lvs", lambda *a, **k: klayout_ihp.LvsResult(True, "PASS"))
    monkeypatch.setattr(ihp_flow, "extract", lambda *a, **k: {
        "r_count": 1, "c_count": 1, "netlist": "", "engine": "wire_rc", "level": "estimate", "tool": "",
        "why": "", "seconds": 0.0})
    cell = sg13g2_blocks.inverter(IHP)
    block = type(cell)("blk", cell.pins, cell.devices)
    with pytest.raises(SignoffFailed, match="guard ring: refused: no device in blk"):
        ihp_flow.signoff(IHP, block, layout=lambda kit, c: _Drawn(src), outdir=tmp_path / "so",
                         pex="wire_rc")


# ---- the SG13G2 DRC counter -----------------------------------------------------------------

def lyrdb(top="blk", rules=("M1.b", "Cnt.a"), items=(("M1.b", "blk"), ("Cnt.a", "blk")), items_section=True):
    """A report database in the form run_drc.py writes (read from one of its reports):
    description, generator, top cell, the rule categories, the cells, then one item per violation
    with its rule name quoted."""
    cats = "".join(f"  <category>\n   <name>{r}</name>\n   <description>{r} : rule text</description>\n"
                   "   <categories>\n   </categories>\n  </category>\n" for r in rules)
    its = "".join(f"  <item>\n   <tags />\n   <category>'{r}'</category>\n   <cell>{c}</cell>\n"
                  "   <visited>false</visited>\n   <multiplicity>1</multiplicity>\n   <comment />\n"
                  "   <image />\n   <values>\n    <value>edge-pair: (0,0;0,1)|(0.1,1;0.1,0)</value>\n"
                  "   </values>\n  </item>\n" for r, c in items)
    return ("<?xml version='1.0' encoding='utf-8'?>\n<report-database>\n"
            " <description>Main DRC Run Report at</description>\n <original-file />\n"
            " <generator>drc: script='ihp-sg13g2.drc'</generator>\n"
            f" <top-cell>{top}</top-cell>\n <tags>\n </tags>\n <categories>\n{cats} </categories>\n"
            f" <cells>\n  <cell>\n   <name>{top}</name>\n   <variant />\n   <layout-name />\n"
            "   <references>\n   </references>\n  </cell>\n </cells>\n"
            + (f" <items>\n{its} </items>\n" if items_section else "") + "</report-database>\n")


def test_drc_counter_counts_a_report_and_refuses_garbled_ones(tmp_path):
    def count(text, top="blk"):
        p = tmp_path / "r.lyrdb"
        p.write_text(text)
        return klayout_ihp.count_lyrdb(p, top)

    assert count(lyrdb()) == {"M1.b": 1, "Cnt.a": 1}
    assert count(lyrdb(items=())) == {}  # a clean report: its items section is there and empty
    garbled = [
        ("no items section", lyrdb(items_section=False)),
        ("not readable XML", lyrdb()[: len(lyrdb()) // 2]),  # cut short
        ("not readable XML", lyrdb()[:-30]),
        ("not readable XML", ""),
        ("lists no rule", lyrdb(rules=(), items=())),
        ("is for top cell 'other'", lyrdb(top="other")),
        ("name no rule", lyrdb(items=(("", "blk"),))),
        ("not a KLayout report database", "<?xml version='1.0'?>\n<html></html>\n"),
    ]
    for why, text in garbled:
        with pytest.raises(klayout_ihp.SignoffError, match=why):
            count(text)
    with pytest.raises(klayout_ihp.SignoffError, match="is missing"):
        klayout_ihp.count_lyrdb(tmp_path / "none.lyrdb")


@pytest.mark.parametrize("exit_code,items,verdict", [(1, (), "crash"), (0, (), 0), (1, (("M1.b", "blk"),), 1)],
                         ids=["exit1_clean_report", "exit0_clean", "exit1_one_violation"])
def test_drc_run_that_fails_without_a_violation_is_no_verdict(tmp_path, monkeypatch, exit_code, items, verdict):
    """run_drc.py exits 1 on violations: exit 1 with a clean report is a crash, not a pass. A full
    run ends with the decks' merged report (_full), as run_drc.py writes it."""
    real_run = subprocess.run

    def fake_run(cmd, **kw):
        if "-c" in cmd:  # python_exe()'s probe
            return real_run(cmd, **kw)
        (kw["cwd"] / "blk_blk_full.lyrdb").write_text(lyrdb(items=items))
        return subprocess.CompletedProcess(cmd, exit_code, "", "Traceback: the deck stopped")

    monkeypatch.setattr(klayout_ihp.subprocess, "run", fake_run)
    if verdict == "crash":
        with pytest.raises(klayout_ihp.SignoffError, match="exited 1 and its report lists no violation"):
            klayout_ihp.run_drc(IHP, tmp_path / "blk.gds", "blk", tmp_path / "drc")
    else:
        assert klayout_ihp.run_drc(IHP, tmp_path / "blk.gds", "blk", tmp_path / "drc").errors == verdict


@pytest.mark.parametrize("full,written,exit_code,ok", [
    (True, ("main",), 0, False),  # the extra-rules deck died, run_drc.py still exited 0
    (True, ("main",), 1, False),
    (True, ("main", "full"), 0, True),
    (False, ("main",), 0, True),  # the quick look runs the main deck alone
    (False, (), 0, False),
], ids=["full_extra_deck_died_exit0", "full_extra_deck_died_exit1", "full_complete", "quick_complete",
        "quick_no_report"])
def test_a_deck_that_ends_without_its_report_fails(tmp_path, monkeypatch, full, written, exit_code, ok):
    """Deliberate test damage: a run_drc.py whose decks do not all finish (planted by a fake
    runner). The main deck's clean report alone is no verdict on a full run."""
    real_run = subprocess.run

    def fake_run(cmd, **kw):
        if "-c" in cmd:
            return real_run(cmd, **kw)
        for name in written:
            (kw["cwd"] / f"blk_blk_{name}.lyrdb").write_text(lyrdb(items=()))
        return subprocess.CompletedProcess(cmd, exit_code, "", "")

    monkeypatch.setattr(klayout_ihp.subprocess, "run", fake_run)
    if ok:
        assert klayout_ihp.run_drc(IHP, tmp_path / "blk.gds", "blk", tmp_path / "drc", full=full).errors == 0
    else:
        with pytest.raises(klayout_ihp.SignoffError, match="no report of blk_blk_"):
            klayout_ihp.run_drc(IHP, tmp_path / "blk.gds", "blk", tmp_path / "drc", full=full)


@pytest.mark.parametrize("exit_code,report,ok", [
    (0, "clean", True), (0, "one_error", True), (1, "clean", False), (0, None, False), (0, "no_categories", False),
    (0, "cut_at_38", False), (0, "cut_at_44", False), (0, "cut_before_end", False), (0, "garbled", False),
    (0, "other_top", False)],
    ids=["clean", "one_error", "crashed_after_its_report", "no_report", "checked_nothing", "cut_at_38_percent",
         "cut_at_44_percent", "cut_before_its_end", "not_xml", "another_top_cell"])
def test_sky130_klayout_deck_that_crashes_fails(tmp_path, monkeypatch, exit_code, report, ok):
    """Deliberate test bugs on SKY130's second-opinion deck (a fake klayout): a run that exits
    non-zero, leaves no report, reports no rule category, or leaves a report cut short (at 38 %
    or 44 % of its length, or just before its end), garbled or made for another top cell is no
    verdict; the report is read whole as XML (retap.signoff.lyrdb)."""
    from retap.kits import get_kit
    from retap.signoff import klayout_sky130
    from retap.signoff.magic import ToolFailed
    sky = get_kit("sky130")

    def fake_run(cmd, **kw):
        rep = Path(next(a.split("=", 1)[1] for a in cmd if str(a).startswith("report=")))
        full = lyrdb(top="blk", items=(("M1.b", "blk"),))
        texts = {"clean": lyrdb(top="blk", items=()), "one_error": full,
                 "no_categories": lyrdb(top="blk", rules=(), items=()),
                 "cut_at_38": full[: int(0.38 * len(full))], "cut_at_44": full[: int(0.44 * len(full))],
                 "cut_before_end": full[:-20], "garbled": full.replace("<", "[", 3),
                 "other_top": lyrdb(top="other", items=())}
        if report is not None:
            rep.write_text(texts[report])
        return subprocess.CompletedProcess(cmd, exit_code)

    monkeypatch.setattr(klayout_sky130.subprocess, "run", fake_run)
    if ok:
        got = klayout_sky130.drc(sky, tmp_path / "blk.gds", "blk", tmp_path / "k")
        assert (got["errors"], got["by_rule"]) == ((1, {"M1.b": 1}) if report == "one_error" else (0, {}))
    else:
        with pytest.raises(ToolFailed):
            klayout_sky130.drc(sky, tmp_path / "blk.gds", "blk", tmp_path / "k")


# ---- the Magic DRC report ---------------------------------------------------------------------

def test_magic_drc_report_reader(tmp_path):
    why = "Metal1 spacing < 0.14um (met1.2)"
    assert magic.read_drc("total 0\n", "drc.txt") == (0, {})
    assert magic.read_drc(f"total 3\nrule 3 {why}\n", "drc.txt") == (3, {why: 3})
    for text in ("", f"rule 1 {why}\n"):  # no count printed
        with pytest.raises(magic.ToolFailed, match="a DRC count"):
            magic.read_drc(text, tmp_path / "drc.txt")
    for text in ("total x\n", "total 1\ntotal 1\n", "total 0\nerror: no cell\n", f"total 0\nrule 2 {why}\n",
                 "total 2\nrule two why\n"):
        with pytest.raises(RetapError, match="drc.txt"):
            magic.read_drc(text, tmp_path / "drc.txt")
