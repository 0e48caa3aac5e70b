"""An open in a metal's drawing layer under its pin shape (issue 37): on SKY130 Magic reads the pin
shape as metal, so its DRC and its LVS (and the KLayout deck, which sees a legal gap) pass such a
copy; retap.signoff.pin_bridges traces the drawing layers alone and fails it, and the sign-off
with it. On SG13G2 the deck connects drawing layers only and the blocks label their ports with
no pin shape: a gap in a labelled rail under its label fails the deck's LVS and the label check.
Each damaged copy is a deliberate test bug (the functions below say so in their first line)."""
from __future__ import annotations

import json
from pathlib import Path

import klayout.db as kdb
import pytest

from retap.errors import InputError, SignoffFailed
from retap.kits import get_kit
from retap.layout import demo_cells
from retap.signoff import pin_bridges

SKY, IHP = get_kit("sky130"), get_kit("sg13g2")
GAP_UM = 0.16  # wider than SKY130's met2 spacing (m2.2, 0.14): a legal gap; SG13G2's test cuts 0.3 (Mn_b 0.21)


def gap_under_pin(kit, src: Path, dst: Path, top: str, metal: str, net: str, *, gap_um: float = GAP_UM,
                  marker: str = "pin") -> Path:
    """Deliberate test bug, on a copy: a `gap_um` cut across `metal`'s drawn track under the port
    of `net` (its pin shape, or its label with marker='label'), where no cut layer lands, so that
    the drawing layer alone no longer joins the two sides. Raises ValueError if no such place."""
    ly = kdb.Layout()
    ly.read(str(src))
    cell = ly.cell(top)
    cell.flatten(-1, True)
    dbu = ly.dbu
    mi = ly.layer(*kit.layers[metal])
    texts = [s.text for s in cell.shapes(ly.layer(*kit.layers[f"{metal}_{marker}"])).each() if s.is_text()
             and s.text.string == net]
    if not texts and marker == "pin":
        texts = [s.text for s in cell.shapes(ly.layer(*kit.layers[f"{metal}_label"])).each() if s.is_text()
                 and s.text.string == net]
    if not texts:
        raise ValueError(f"no {net} port on {metal} in {top}")
    p = texts[0].trans.disp
    drawn = kdb.Region(cell.shapes(mi)).merged()
    piece = next(q for q in drawn.each() if q.bbox().contains(p))
    cuts = kdb.Region()
    for name in kit.wiring[1::2]:
        cuts += kdb.Region(cell.shapes(ly.layer(*kit.layers[name])))
    b = piece.bbox()
    horizontal = b.width() >= b.height()
    g = round(gap_um / dbu)
    for off in range(0, round(0.6 / dbu), round(0.02 / dbu)):
        for sign in (1, -1):
            c = (p.x if horizontal else p.y) + sign * off
            box = (kdb.Box(c - g // 2, b.bottom - 10, c + g // 2, b.top + 10) if horizontal else
                   kdb.Box(b.left - 10, c - g // 2, b.right + 10, c + g // 2))
            if (cuts & kdb.Region(box)).is_empty():
                cell.shapes(mi).clear()
                cell.shapes(mi).insert(drawn - kdb.Region(box))
                ly.write(str(dst))
                return dst
    raise ValueError(f"no place free of cuts for a gap under {net}'s port on {metal}")


# -- the check on its own -----------------------------------------------------------------------
@pytest.fixture(scope="module")
def stage(tmp_path_factory):
    d = tmp_path_factory.mktemp("pin_bridges")
    from retap.cells import starved
    cell = starved.stage(SKY)
    gds = demo_cells.layout_for(SKY, cell).write(d / "starved_stage.gds")
    return cell, gds, d


def test_the_drawn_stage_passes_and_its_pins_are_small(stage):
    cell, gds, _ = stage
    r = pin_bridges.check(SKY, gds, cell.name)
    assert r["problems"] == [] and r["pins"] >= len(cell.pins)
    ly = kdb.Layout()
    ly.read(str(gds))
    pins = kdb.Region(ly.cell(cell.name).begin_shapes_rec(ly.layer(*SKY.layers["met2_pin"]))).merged()
    assert pins.count() >= 4
    for p in pins.each():  # a small shape at the port, never the whole track
        assert max(p.bbox().width(), p.bbox().height()) * ly.dbu <= 0.6


@pytest.mark.parametrize("net", ["vss", "vdd"])
def test_a_gap_under_a_rails_pin_shape_is_found(stage, net):
    cell, gds, d = stage
    bad = gap_under_pin(SKY, gds, d / f"gap_{net}.gds", cell.name, "met2", net)
    r = pin_bridges.check(SKY, bad, cell.name)
    # the pin shape joins the two sides (and the label, at the gap, sits on no metal)
    assert any("joins 2 met2 nets" in p for p in r["problems"]), r["problems"]
    assert all("joins 2 met2 nets" in p or "no met2 drawn under it" in p for p in r["problems"]), r["problems"]


def test_a_label_or_pin_off_metal_and_a_layout_without_ports_are_findings(stage, tmp_path):
    cell, gds, _ = stage
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell.name)
    b = top.dbbox()
    top.shapes(ly.layer(*SKY.layers["met2_pin"])).insert(kdb.DBox(b.left - 5, b.bottom - 5, b.left - 4, b.bottom - 4))
    top.shapes(ly.layer(*SKY.layers["met1_label"])).insert(kdb.DText("vdd", kdb.DTrans(b.left - 8, b.bottom - 8)))
    ly.write(str(tmp_path / "off.gds"))
    got = pin_bridges.check(SKY, tmp_path / "off.gds", cell.name)["problems"]
    assert len(got) == 2 and any("no met2 drawn under it" in g for g in got) and any("label 'vdd'" in g for g in got)
    for li in (ly.layer(*SKY.layers[n]) for n in SKY.layers if n.endswith(("_pin", "_label"))):
        top.shapes(li).clear()
    ly.write(str(tmp_path / "none.gds"))
    assert any("no verdict" in p for p in pin_bridges.check(SKY, tmp_path / "none.gds", cell.name)["problems"])
    with pytest.raises(Exception, match="no top cell"):
        pin_bridges.check(SKY, gds, "other")
    from dataclasses import replace
    with pytest.raises(InputError):
        pin_bridges.check(replace(SKY, wiring=("li", "mcon")), gds, cell.name)


# -- through each kit's sign-off ------------------------------------------------------------------
@pytest.mark.tools("magic", "netgen", "klayout")
def test_sky130_the_kits_own_checks_pass_the_gap_and_the_sign_off_fails_it(stage, tmp_path):
    """Magic DRC, the KLayout deck and netgen LVS pass the damaged copy (Magic joins the two
    sides through the pin shape); the pin-bridge check alone fails it."""
    import shutil
    from retap.signoff import sky130 as so
    cell, gds, d = stage
    bad = gap_under_pin(SKY, gds, d / "gap_vss_so.gds", cell.name, "met2", "vss")

    class Copy:
        area_um2 = 1.0

        def write(self, path):
            shutil.copy(bad, path)
            return Path(path)

    with pytest.raises(SignoffFailed, match="bridging an open"):
        so.signoff(SKY, cell, Copy(), outdir=tmp_path / "so")
    r = json.loads((tmp_path / "so" / "signoff.json").read_text())
    assert r["drc_errors"] == 0 and r["klayout_drc_errors"] == 0 and r["lvs_match"], r["failures"]
    assert [f for f in r["failures"] if "bridging an open" not in f] == []


@pytest.mark.tools("klayout")
def test_sg13g2_a_gap_under_a_rails_label_fails_lvs_and_the_label_check(tmp_path):
    from retap.layout import sg13g2_cells
    from retap.signoff import cdl, klayout_ihp
    cell, draw = sg13g2_cells.blocks(IHP, lines=False)["interp_segment"]
    gds = draw(IHP, cell).write(tmp_path / "seg.gds")
    net = cdl.write(IHP, cell, tmp_path / "seg.cdl")
    assert pin_bridges.check(IHP, gds, cell.name)["problems"] == []
    ly = kdb.Layout()
    ly.read(str(gds))
    texts = {(n, s.text.string) for n in IHP.wiring[::2] for s in
             ly.cell(cell.name).shapes(ly.layer(*IHP.layers[f"{n}_label"])).each() if s.is_text()}
    metal, name = next((m, t) for m, t in sorted(texts) if t == "vss")
    bad = gap_under_pin(IHP, gds, tmp_path / "gap.gds", cell.name, metal, name, gap_um=0.3, marker="label")
    got = pin_bridges.check(IHP, bad, cell.name)["problems"]
    assert len(got) == 1 and "label 'vss'" in got[0], got
    v = klayout_ihp.run_lvs(IHP, bad, net, cell.name, tmp_path / "lvs", pins=cell.pins)
    assert v.match is False, v.outcome
