"""SKY130 layout primitives: each builds from the kit's rule table alone, and the row placer
keeps the Cell as the single source of the layout."""

from dataclasses import replace

import gdstk
import pytest

from retap.cells.base import Cell, Device, netlist
from retap.errors import InputError
from retap.kits import get_kit
from retap.layout import demo_cells
from retap.layout.drawing import Drawing
from retap.layout.flatten import flatten
from retap.layout.fingers import draw_fingers, geometry
from retap.layout.mimcap import draw_mim
from retap.layout.polyres import draw_res
from retap.layout.rowplace import place_row, split_symmetric, with_dummies
from retap.layout.taps import draw_ring, draw_tap
from retap.layout.vias import via_stack
from retap.signoff.guard_ring import check_guard_ring

KIT = get_kit("sky130")


def shapes(dw, name):
    lay, dt = KIT.layers[name]
    return [p for p in dw.cell.polygons if (p.layer, p.datatype) == (lay, dt)]


def test_rule_table_is_by_manual_name_and_in_um():
    r = KIT.rules
    assert r["licon.1"] == pytest.approx(0.17) and r["poly.8"] == pytest.approx(0.13)
    assert r["ct.2"] == pytest.approx(0.19) and r["m1.2"] == pytest.approx(0.14)
    assert get_kit("sg13g2").rules is not None  # the other kit still builds with the field


@pytest.mark.parametrize("role,nf", [("nmos", 1), ("nmos", 4), ("pmos", 3)])
def test_fingers_draw_one_gate_per_finger_and_alternate_source_drain(role, nf):
    dw = Drawing(KIT, "t")
    p = draw_fingers(dw, role, 0.84, 0.15, nf)
    g = geometry(KIT, 0.84, 0.15, nf)
    terms = [c.terminal for c in p.columns]
    assert terms.count("g") == 1 and len(terms) == nf + 2
    assert terms[:-1] == ["s" if j % 2 == 0 else "d" for j in range(nf + 1)]
    (x0, y0), (x1, y1) = shapes(dw, "diff")[0].bounding_box()
    assert x1 - x0 == pytest.approx(g["length"]) and y1 - y0 == pytest.approx(0.84)
    assert len(shapes(dw, "psdm" if role == "pmos" else "nsdm")) == 1
    assert len(shapes(dw, "licon")) >= 2 * (nf + 1) + 1  # two per region at W=0.84, plus the gate


def test_too_narrow_finger_is_refused():
    with pytest.raises(InputError):
        draw_fingers(Drawing(KIT, "t"), "nmos", 0.2, 0.15, 1)


def test_taps_ring_vias_res_and_mim_build():
    dw = Drawing(KIT, "t")
    draw_tap(dw, "n", 0, 0, 0.41, 2.0)
    assert len(shapes(dw, "licon")) >= 4 and shapes(dw, "nsdm")
    outer = draw_ring(dw, 0, 0, 5, 4)
    assert outer[2] - outer[0] == pytest.approx(5 + 2 * 0.41)
    via_stack(dw, "li", "met4", 10, 10)
    for cut in ("mcon", "via1", "via2", "via3"):
        assert shapes(dw, cut)
    dr = Drawing(KIT, "r")
    p = draw_res(dr, 0.35, 2.0)
    (x0, y0), (x1, y1) = shapes(dr, "poly_res")[0].bounding_box()
    assert (x1 - x0, y1 - y0) == pytest.approx((0.35, 2.0))
    assert set(p.pads) == {"r0", "r1"} and shapes(dr, "rpm") and shapes(dr, "npc")
    with pytest.raises(InputError):
        draw_res(Drawing(KIT, "r2"), 0.5, 2.0)  # not a fixed width
    dm = Drawing(KIT, "m")
    draw_mim(dm, 4.0, 3.0)
    assert len(shapes(dm, "via3")) >= 4 and shapes(dm, "capm") and shapes(dm, "met4")


def test_row_layout_has_a_track_per_net_and_a_pin_label_per_pin():
    cell = demo_cells.starved_stage()
    r = place_row(KIT, cell)
    nets = {n for d in cell.devices for n in d.nets}
    assert set(r.tracks) == nets
    labels = {lb.text for lb in r.drawing.cell.labels}
    assert labels == set(cell.pins)
    assert 20 < r.area_um2 < 400


def test_symmetric_split_mirrors_halves_and_keeps_dummies_at_the_ends():
    cell = with_dummies(demo_cells.starved_stage())
    nm = split_symmetric([d for d in cell.devices if d.role == "nmos"])
    names = [d.name for d in nm]
    assert names[0] == "DUMNL" and names[-1] == "DUMNR"
    halves = [n for n in names if n.endswith(("_a", "_b"))]
    assert [h[:-2] for h in halves] == [h[:-2] for h in reversed(halves)]
    assert "XDUMNL vss vss vss vss" in netlist(KIT, cell)


def test_mixed_body_nets_are_refused():
    c = Cell("bad", ("a", "vss"), (Device("M1", "nmos", ("a", "a", "vss", "vss"), 0.5, 0.15),
                                  Device("M2", "nmos", ("a", "a", "vss", "a"), 0.5, 0.15)))
    with pytest.raises(InputError):
        place_row(KIT, c)


def test_guard_ring_check_sees_the_ring_and_its_removal(tmp_path, gate):
    r = place_row(KIT, demo_cells.inverter())
    gds = r.write(tmp_path / "inv.gds")
    ok = check_guard_ring(KIT, gds, "inv")
    assert ok["enclosed"] is True
    lib = gdstk.read_gds(str(gds))
    cell = lib.cells[0]
    x0, y0, x1, y1 = r.ring_box
    tap = KIT.layers["tap"]
    bottom = [p for p in cell.polygons if (p.layer, p.datatype) == tap
              and abs(p.bounding_box()[0][1] - y0) < 1e-6 and abs(p.bounding_box()[1][0] - x1) < 1e-6
              and abs(p.bounding_box()[0][0] - x0) < 1e-6]
    assert len(bottom) == 1
    cell.remove(*bottom)
    lib.write_gds(str(tmp_path / "open.gds"))
    bad = check_guard_ring(KIT, tmp_path / "open.gds", "inv")
    assert bad["enclosed"] is False and bad["ring_found"] is True
    gate.item("guard_ring", "sky130", True, detail="ring found and enclosing; one side removed: flagged")


def test_resistor_chain_shares_inner_heads():
    from retap.cells import interp
    from retap.layout.polyres import chain_length, draw_res_chain, res_rules
    seg = interp.segment(KIT)
    rs = [d for d in seg.devices if d.role == "res"]
    dw = Drawing(KIT, "chain")
    p = draw_res_chain(dw, rs[0].w, rs)
    assert [h[0] for h in p.heads] == ["a", "n1", "n2", "n3", "b"]
    bodies = sorted(box for box in (s.bounding_box() for s in shapes(dw, "poly_res")))
    assert [round(b[1][0] - b[0][0], 6) for b in bodies] == [d.l for d in rs]
    assert len(shapes(dw, "licon")) == len(rs) + 1  # one resistor contact per head
    assert chain_length(KIT, [d.l for d in rs]) == pytest.approx(sum(d.l for d in rs) + 5 * res_rules(KIT)["head"])
    with pytest.raises(InputError):
        draw_res_chain(Drawing(KIT, "bad"), rs[0].w, [rs[0], rs[2]])  # not in series


def test_wide_single_finger_folds_in_layout_only():
    from retap.layout.rowplace import fold_fingers
    d = Device("MPS1", "pmos", ("a", "b", "vdd", "vdd"), 6.0, 0.3)
    f = fold_fingers(KIT, d, 1.5)
    assert (f.nf, f.w) == (4, 1.5)
    assert fold_fingers(KIT, d, None) is d and fold_fingers(KIT, replace(d, w=1.0), 1.5).nf == 1


def folded_rows_tracks(cell):
    """(net, track y) of every row of the folded line, in the row's own coordinates."""
    from retap.layout import linefold
    seen = []
    real = linefold.place_row

    def spy(*a, **k):
        r = real(*a, **k)
        seen.extend(r.tracks.items())
        return r
    linefold.place_row = spy
    try:
        linefold.fold_line(KIT, cell, left_units=linefold.LEFT_UNITS[0])
    finally:
        linefold.place_row = real
    return seen


def test_folded_line_keeps_every_device_and_is_a_quarter_of_the_flat_row():
    """The fold tiler on the starved line of the direct law (the SKY130 product line, vi law, is
    the tile's: tests/test_line_tile.py; the fold tiler draws the diff and regulated lines)."""
    from retap.cells import line, starved
    from retap.layout.linefold import fold_line, tiles
    cell = line.line(KIT, starved.with_law("direct"))
    groups = tiles(cell)
    flat = place_row(KIT, cell)
    folded = fold_line(KIT, cell)
    assert len(groups) == 36 and sum(map(len, groups)) == len(flatten(cell).devices)
    assert folded.area_um2 < flat.area_um2 / 4
    over = [y for n, y in folded_rows_tracks(cell)]
    assert any(y > 0 for y in over)  # some nets ride met2 over the devices
    labels = {lb.text for lb in folded.drawing.cell.labels}
    assert labels == set(cell.pins)  # each pin labelled, vbp (internal) not
    x0, y0, x1, y1 = folded.ring_box
    assert (y1 - y0) > 0.05 * (x1 - x0)  # folded into rows, not one strip (flat: 0.02)
    print(f"line32 folded {folded.area_um2} um2 vs flat {flat.area_um2} um2")


def test_pmos_on_two_body_nets_get_a_well_each_with_its_own_tap():
    """The regulated line: stage pmos on vreg, buffer pmos on vdd, in one cluster."""
    from retap.layout.rowplace import split_by_well
    c = Cell("wells", ("a", "y", "z", "vreg", "vdd", "vss"), (
        Device("S_MP", "pmos", ("y", "a", "vreg", "vreg"), 0.84, 0.15),
        Device("S_MN", "nmos", ("y", "a", "vss", "vss"), 0.42, 0.15),
        Device("B_MP", "pmos", ("z", "y", "vdd", "vdd"), 0.84, 0.15),
        Device("B_MN", "nmos", ("z", "y", "vss", "vss"), 0.42, 0.15)))
    groups = split_by_well(list(c.devices))
    assert [[d.name for d in g] for g in groups] == [["S_MP", "S_MN"], ["B_MP", "B_MN"]]
    lay = place_row(KIT, c)
    wells = [p for p in lay.drawing.cell.polygons if (p.layer, p.datatype) == KIT.layers["nwell"]]
    assert len(wells) == 2
    # each well's tap column lands on its own body net's track
    assert {"vreg", "vdd"} <= {n for n, _, _ in lay.columns}
