"""The compact line tile (issue 15): one kit-free generator (retap.layout.tile) that draws the
SKY130 starved line from the line Cell, signed off on both DRC decks and LVS with pins and
sizes, and its extracted nodes held to their wiring budgets: every tap net <= 3.5 fF (the line's
input, whose run crosses the bias strip since issue 28, 4.5 fF), every stage's inner node <= 1.5
fF (read from the extracted netlist, each capacitance counted once).
The budgets were 3 and 1 fF at issue 15's sizes; issue 16 doubled the switches (2/4 um), whose
drain columns and input gates are twice as tall: 3.15 and 1.35 fF now, about a fifth of each
node's device load (next stage's gates, drains, sub-tap buffer: ~15 fF on a tap) where the
old line's wiring was two fifths of its.

The geometry tests need no tool: they read the drawing the generator returns."""
from __future__ import annotations

import re
from pathlib import Path

import gdstk
import pytest

from retap.benches import line_postlayout as lp
from retap.cells import line, starved
from retap.errors import InputError
from retap.kits import get_kit
from retap.layout import tile

KIT = get_kit("sky130")
TAP_LIMIT_F = 3.5e-15
INNER_LIMIT_F = 1.5e-15
INP_LIMIT_F = 4.5e-15  # the line's input: a tap net's budget and its run over the bias strip


@pytest.fixture(scope="module")
def short_line():
    cell = line.line(KIT, starved, n_taps=4)
    return cell, tile.draw_line(KIT, cell)


# -- kit-free ------------------------------------------------------------------------------
def _shapes(lay) -> set:
    c = lay.drawing.cell
    return ({(p.layer, p.datatype, tuple(map(tuple, p.points.round(4).tolist()))) for p in c.polygons}
            | {(lb.layer, lb.texttype, lb.text, tuple(round(v, 4) for v in lb.origin)) for lb in c.labels})


def test_the_generator_reads_only_the_kits_tile_data():
    """Drawn again with every kit layer renamed and the kit's rule manual emptied (only the
    tile data's generic names left), the line comes out shape for shape the same: the
    generator names no kit layer and reads no kit rule of its own."""
    import dataclasses
    rename = {k: f"x_{k}" for k in KIT.layers}
    roles = {role: (tuple(rename[n] for n in name) if isinstance(name, tuple) else rename[name])
             for role, name in KIT.tile["layers"].items()}
    other = dataclasses.replace(KIT, layers={rename[k]: v for k, v in KIT.layers.items()},
                                rules={"grid": KIT.rules["grid"]}, tile={"layers": roles, "rules": KIT.tile["rules"]})
    cell = line.line(KIT, starved, n_taps=2)
    assert _shapes(tile.draw_line(KIT, cell)) == _shapes(tile.draw_line(other, cell))
    src = Path(tile.__file__).read_text()
    assert "kit.rules" not in src and "sky130" not in src.lower()


def test_a_kit_without_tile_data_is_refused_by_name():
    sg = get_kit("sg13g2")
    cell = line.line(sg, starved, n_taps=2)
    assert tile.supports(sg, cell) is False  # its tile data comes with issue 17
    with pytest.raises(InputError, match="tile"):
        tile.draw_line(sg, cell)


def test_only_the_starved_line_is_drawn_by_the_tile():
    from retap.cells import diff, regulated
    assert tile.supports(KIT, line.line(KIT, starved, n_taps=2))
    assert not tile.supports(KIT, line.line(KIT, diff, n_taps=2))
    assert not tile.supports(KIT, line.line(KIT, regulated, n_taps=2))


# -- the tile's shape ------------------------------------------------------------------------
def _polys(lay, layer: str):
    ln, dt = KIT.layers[layer]
    return [p for p in lay.drawing.cell.polygons if (p.layer, p.datatype) == (ln, dt)]


def _merged(lay, layer: str):
    return gdstk.boolean(_polys(lay, layer), [], "or")


def _inside(poly, x, y) -> bool:
    return gdstk.inside([(x, y)], poly)[0]


def test_switch_and_starver_share_one_diffusion_without_a_stack_contact(short_line):
    cell, lay = short_line
    diff = _merged(lay, "diff")
    conts = [((c.bounding_box()[0][0] + c.bounding_box()[1][0]) / 2, (c.bounding_box()[0][1] + c.bounding_box()[1][1]) / 2)
             for c in _polys(lay, "licon")]
    s = cell.params["stage"]
    ext = KIT.rules["poly.8"]
    B = lay.bands
    for st in lay.tiles:
        gl1, gl2, gl3, gl4 = st["gates"]
        for sw_y, st_y in ((B.gn + 0.1, B.gn + ext + 0.1), (-B.gp - 0.1, -B.gp - ext - 0.1)):
            for gs, gt in ((gl1 + s["ln"] / 2, gl2 + s["lns"] / 2), (gl4 + s["ln"] / 2, gl3 + s["lns"] / 2)):
                a = [p for p in diff if _inside(p, gs, sw_y)]
                assert a and _inside(a[0], gt, st_y), f"{st['name']}: switch and starver not in one diffusion"
                # no contact on the stack node: none inside that diffusion between the two gates
                lo, hi = sorted((gs, gt))
                hits = [(x, y) for x, y in conts if lo < x < hi and _inside(a[0], x, y)]
                assert not hits, f"{st['name']}: a contact on the stack node at {hits}"


def test_each_stage_is_mirrored_about_its_supply_contact(short_line):
    _cell, lay = short_line
    diff = _merged(lay, "diff")
    for st in lay.tiles:
        xc = st["xc1"]
        for p in diff:
            (x0, _), (x1, _) = p.bounding_box()
            if x0 <= xc <= x1:
                mirrored = gdstk.boolean(p.copy().mirror((xc, 0), (xc, 1)), p, "xor")
                assert sum(q.area() for q in mirrored) < 1e-6, f"{st['name']} not mirrored about x={xc}"


def test_dummies_at_both_ends_and_tap_runs_never_double_back(short_line):
    cell, lay = short_line
    names = [st["name"] for st in lay.tiles]
    n = cell.params["n_dummy"]
    assert all(x.startswith("D") for x in names[:n] + names[-n:]) and not any(x.startswith("D") for x in names[n:-n])
    # the stages run left to right; each tap's met2 run stays between its driver and its load
    xs = [st["x0"] for st in lay.tiles]
    assert xs == sorted(xs)
    for drv, load in zip(lay.tiles, lay.tiles[1:]):
        a, b = lay.runs[load["inp"]]
        assert drv["x1"] - 0.3 <= a and b <= load["x0"] + 1e-6, (load["inp"], a, b)
        blk = lay.blocks[load["inp"]]
        assert drv["x1"] < min(blk.values()) and max(blk.values()) < load["x0"]


def test_guard_ring_closes_around_the_line(short_line):
    _cell, lay = short_line
    taps = _merged(lay, "tap")
    x0, y0, x1, y1 = lay.ring_box
    ring = max(taps, key=lambda p: p.area())
    (bx0, by0), (bx1, by1) = ring.bounding_box()
    assert (round(bx0, 3), round(by0, 3), round(bx1, 3), round(by1, 3)) == (x0, y0, x1, y1)
    assert len(ring.points) > 4  # a frame, not a filled box


# -- sign-off and the nodes' wiring ---------------------------------------------------------
@pytest.mark.tools("magic", "netgen", "klayout")
def test_line_signs_off_with_pins_sizes_and_guard_ring(gate):
    rec = lp.signed_line(KIT)
    assert rec["drc_errors"] == 0 and rec["klayout_drc_errors"] == 0, (rec["drc_by_rule"], rec["klayout_drc_by_rule"])
    assert rec["lvs_match"] and rec["lvs_property_errors"] == 0 and rec["lvs_pins_ok"]
    assert rec["guard_ring"] is True and rec["passed"]
    assert rec["pex_engine"] == "magic" and rec["pex_level"] == "extracted"
    # the area the page quotes against the GDS read back (gdstk's box of every shape written)
    (top,) = gdstk.read_gds(rec["gds"]).top_level()
    (x0, y0), (x1, y1) = top.bounding_box()
    assert rec["area_um2"] == pytest.approx((x1 - x0) * (y1 - y0), rel=1e-6)
    print(f"line: area {rec['area_um2']} um2, tile pitch {rec['pitch_um']} um, seconds {rec['seconds']}")
    gate.item("part.layout_generators", "sky130", True,
              detail=f"{rec['block']}: compact kit-free tile, stages mirrored, dummies at both ends, DRC and LVS clean")


def _line_caps(rec) -> tuple[dict, dict]:
    cell = lp.line_cell(KIT)
    text = Path(rec["pex_netlist"]).read_text()
    return lp.node_caps(text, lp.tap_nets(cell)), lp.node_caps(text, lp.inner_nets(cell))


@pytest.mark.tools("magic", "netgen", "klayout")
def test_every_tap_and_inner_node_carries_little_wiring():
    rec = lp.signed_line(KIT)
    taps, inner = _line_caps(rec)
    assert len(taps) == 37 and len(inner) == 36
    # the line's input is driven by the core's reference path, not by a stage, and its met2 run
    # crosses the bias strip (issue 28: ~35 um, 3.52 fF in all): its own budget, INP_LIMIT_F
    chain = {n: c for n, c in taps.items() if n != "inp"}
    bad = (lp.check_node_caps(chain, TAP_LIMIT_F) + lp.check_node_caps({"inp": taps["inp"]}, INP_LIMIT_F)
           + lp.check_node_caps(inner, INNER_LIMIT_F))
    assert not bad, bad
    print("tap nets (fF):", ", ".join(f"{n} {c * 1e15:.3f}" for n, c in taps.items()))
    print("inner nodes (fF): max", f"{max(inner.values()) * 1e15:.3f}", "min", f"{min(inner.values()) * 1e15:.3f}")


@pytest.mark.tools("magic", "netgen", "klayout")
def test_node_capacitance_is_counted_once_against_magics_ext():
    """Each net's total in the post-layout netlist against Magic's .ext (an independent
    reading of the same extraction): within 1 %."""
    from retap.signoff.magic import ExtCaps
    rec = lp.signed_line(KIT)
    cell = lp.line_cell(KIT)
    ext = ExtCaps(Path(rec["pex_netlist"]).with_name(f"{cell.name}.ext")).c_per_net()
    text = Path(rec["pex_netlist"]).read_text()
    nets = lp.tap_nets(cell) + lp.inner_nets(cell)
    got = lp.node_caps(text, nets)
    for n in nets:
        assert got[n] == pytest.approx(ext[n], rel=0.01), n


def test_node_budget_check_fails_just_past_each_limit():
    taps = {"t0": 3.49e-15, "t1": 3.5e-15}
    assert lp.check_node_caps(taps, TAP_LIMIT_F) == []
    assert lp.check_node_caps({**taps, "t2": 3.501e-15}, TAP_LIMIT_F)
    inner = {"S0_mid": 1.499e-15}
    assert lp.check_node_caps(inner, INNER_LIMIT_F) == []
    assert lp.check_node_caps({"S0_mid": 1.501e-15}, INNER_LIMIT_F)
    # a label that names no net (no capacitance read) fails too: an empty reading never passes
    assert lp.check_node_caps({"t5": 0.0}, TAP_LIMIT_F)
    assert lp.node_caps("", ["t0"]) == {"t0": 0.0} and lp.check_node_caps(lp.node_caps("", ["t0"]), TAP_LIMIT_F)
    assert lp.check_node_caps({}, TAP_LIMIT_F) and lp.check_node_caps({}, INNER_LIMIT_F)
    # one net of 37 just past either end of its range (no C, over the budget) while the others
    # pass, first or last: found and named
    ok = {f"t{k}": 3.0e-15 for k in range(37)}
    assert lp.check_node_caps(ok, TAP_LIMIT_F) == []
    for net in ("t0", "t36"):
        for c in (0.0, 3.501e-15):
            bad = lp.check_node_caps({**ok, net: c}, TAP_LIMIT_F)
            assert len(bad) == 1 and bad[0].startswith(f"{net}:"), (net, c, bad)
