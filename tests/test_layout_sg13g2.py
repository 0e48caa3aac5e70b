"""SG13G2 layout primitives: they build, keep the kit's rules as drawn, and the guard-ring
check sees a ring that is there and misses one that is cut. No external tool needed."""
from __future__ import annotations

import json

import gdstk
import klayout.db as kdb
import pytest

import damage

from retap.cells.base import Device
from retap.kits import get_kit
from retap.layout import sg13g2_blocks, sg13g2_cell, sg13g2_devices as dev
from retap.layout.drawing import Drawing, Shifted
from retap.signoff import cdl, guard_ring_sg13g2

KIT = get_kit("sg13g2")
R = KIT.rules


def _polys(dw, name):
    lay, dt = KIT.layers[name]
    return [p for p in dw.cell.polygons if (p.layer, p.datatype) == (lay, dt)]


def _size(p):
    (a, b), (c, d) = p.bounding_box()
    return round(c - a, 4), round(d - b, 4)


def test_rules_are_the_kits_own():
    tech = json.loads(KIT.path("libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json").read_text())
    params = tech["techParams"]
    wrong = {k: (v, params.get(k)) for k, v in KIT.rules.items() if params.get(k) != v}
    assert not wrong


@pytest.mark.parametrize("role", ["nmos", "pmos"])
@pytest.mark.parametrize("nf", [1, 2, 3])
def test_mos_fingers_contacts_and_access(role, nf):
    dw = Drawing(KIT, "m")
    bbox, acc = dev.mos(Shifted(dw, 0, 0), role, 0.6, 0.13, nf, ("d", "g", "s", "b"))
    gates = (kdb.Region([kdb.Box(*[round(v * 1000) for v in (*p.bounding_box()[0], *p.bounding_box()[1])])
                         for p in _polys(dw, "gatpoly")]).merged()
             & kdb.Region([kdb.Box(*[round(v * 1000) for v in (*p.bounding_box()[0], *p.bounding_box()[1])])
                           for p in _polys(dw, "activ")]))
    assert gates.count() == nf
    assert all(_size(p) == (R["Cnt_a"], R["Cnt_a"]) for p in _polys(dw, "cont"))
    assert all(_size(p) == (R["V1_a"], R["V1_a"]) for p in _polys(dw, "via1"))
    assert bool(_polys(dw, "psd")) == (role == "pmos")
    xs = sorted(a.x for a in acc)
    assert {a.net for a in acc} == {"d", "g", "s"}
    assert min(b - a for a, b in zip(xs, xs[1:])) >= dev.ACCESS_PITCH - 1e-6
    x0, y0, x1, y1 = dw.bbox()
    assert bbox[0] <= x0 + 1e-6 and bbox[1] <= y0 + 1e-6 and bbox[2] >= x1 - 1e-6 and bbox[3] >= y1 - 1e-6


def test_mos_rejects_a_finger_too_narrow_to_contact():
    with pytest.raises(Exception, match="narrower"):
        dev.mos(Shifted(Drawing(KIT, "m"), 0, 0), "nmos", 0.2, 0.13, 1, ("d", "g", "s", "b"))


def test_everything_on_grid():
    dw = sg13g2_cell.draw(KIT, sg13g2_blocks.starved_with_bias(KIT))
    g = R["grid"]
    off = [p for p in dw.cell.polygons for x, y in p.points
           if abs(round(x / g) * g - x) > 1e-6 or abs(round(y / g) * g - y) > 1e-6]
    assert not off


def test_rppd_and_cmim_layers():
    dw = Drawing(KIT, "r")
    _, acc = dev.rppd(Shifted(dw, 0, 0), 0.5, 2.0, ("a", "b", "sub"))
    pr = _polys(dw, "polyres")
    assert len(pr) == 1 and _size(pr[0]) == (0.5, 2.0)
    for lay in ("extblock", "salblock", "psd", "gatpoly"):
        assert _polys(dw, lay), lay
    assert [a.net for a in acc] == ["a", "b"]
    dw = Drawing(KIT, "c")
    _, acc = dev.cmim(Shifted(dw, 0, 0), 5.0, 5.0, ("t", "b"))
    assert _size(_polys(dw, "mim")[0]) == (5.0, 5.0)
    assert len(_polys(dw, "vmim")) > 1 and _polys(dw, "topvia1")
    with pytest.raises(Exception):
        dev.cmim(Shifted(Drawing(KIT, "c"), 0, 0), 1.0, 1.0, ("t", "b"))


def test_cdl_lines_carry_total_width_and_fingers():
    text = cdl.cdl(KIT, sg13g2_blocks.inverter(KIT, wn=0.5, nf=2))
    assert "MN y a vss vss sg13_lv_nmos W=1u L=0.13u ng=2" in text
    assert cdl.device_line(KIT, Device("R1", "res", ("a", "b", "vss"), 0.5, 2.0)) == \
        "R1 a b vss rppd w=0.5u l=2u m=1"


def test_pins_are_labelled_on_a_layer_the_lvs_deck_reads(tmp_path):
    cell = sg13g2_blocks.starved_with_bias(KIT)
    gds = sg13g2_cell.write(KIT, cell, tmp_path / "s.gds")
    lib = gdstk.read_gds(str(gds))
    labels = {lb.text for lb in lib.cells[0].labels if (lb.layer, lb.texttype) == KIT.layers["metal4_label"]}
    assert labels == set(cell.pins)


def _cut(gds, out, layer, box_um):
    """Deliberate test bug: writes a damaged copy of a layout (or view) to `out`/`dst`."""
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    li = ly.layer(*KIT.layers[layer])
    reg = kdb.Region(top.shapes(li)) - kdb.Region(kdb.Box(*[round(v / ly.dbu) for v in box_um]))
    top.shapes(li).clear()
    top.shapes(li).insert(reg)
    ly.write(str(out))
    return out


@pytest.mark.parametrize("block", ["inv", "starved_stage_bias", "rc"])
def test_guard_ring_check_passes_then_fails_when_a_ring_is_opened(tmp_path, block):
    cell = sg13g2_blocks.blocks(KIT)[block]
    gds = sg13g2_cell.write(KIT, cell, tmp_path / f"{block}.gds")
    assert guard_ring_sg13g2.check(KIT, gds, block) == []
    # open the first ring: cut through its left side (rings are the leftmost Activ of each slot)
    ly = kdb.Layout()
    ly.read(str(gds))
    act = kdb.Region(ly.top_cell().begin_shapes_rec(ly.layer(*KIT.layers["activ"]))).merged()
    ring = max((p for p in act.each() if p.holes()), key=lambda p: -p.bbox().left)
    b = ring.bbox()
    x0, ymid = b.left * ly.dbu, (b.bottom + b.top) / 2 * ly.dbu
    bad = _cut(gds, tmp_path / "open.gds", "activ", (x0 - 0.1, ymid - 0.2, x0 + 0.5, ymid + 0.2))
    problems = guard_ring_sg13g2.check(KIT, bad, block)
    assert len(problems) >= 1
    assert "ring" in problems[0]


def test_unguarded_layout_is_caught(tmp_path):
    cell = sg13g2_blocks.inverter(KIT)
    gds = sg13g2_cell.write(KIT, cell, tmp_path / "inv.gds")
    # a deliberate test bug (tests/damage.py): the copy without its tap rings
    bare = damage.strip_tap_rings(KIT, gds, tmp_path / "unguarded.gds", "inv")
    assert len(guard_ring_sg13g2.check(KIT, bare, "inv")) == 4  # two fingers per device
