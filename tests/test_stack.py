"""Stacked gates (retap.layout.stack): the unit planner's choices, the met2 levels a stacked
column may climb to, and a row of stacked gates (inverter, NAND, NOR, the sequencer's
transmission-gate flip-flop) signed off on SKY130 with both DRC decks and netgen, then damaged
copies of it that LVS must fail."""
import math
from pathlib import Path

import gdstk
import pytest

from retap.cells import gates, startup
from retap.cells.base import Cell, Device, Instance
from retap.kits import get_kit
from retap.layout import stack
from retap.layout.flatten import flatten
from retap.layout.rowplace import _over_pitch, _over_y0, _pack_over, place_row
from retap.signoff import sky130 as so
from retap.util import BUILD

KIT = get_kit("sky130")
G = startup.sizes(KIT)


def _chains(u):
    def one(ch):
        return [x.g if isinstance(x, stack.Finger) else (x[0] + ":" + x[1] if x else None) for x in ch]
    return one(u.p), one(u.n)


def test_inverter_is_three_slots():
    (u,) = stack.plan_units(KIT, list(gates.inv(G).devices))
    p, n = _chains(u)
    assert u.slots == 3 and u.split is None
    assert {p[0], p[2]} == {"c:vdd", "c:y"} and p[1] == "a" and n[1] == "a"
    assert p.index("c:vdd") == n.index("c:vss")  # supplies share a slot: the output gets the other


def test_nand_series_node_has_no_contact():
    (u,) = stack.plan_units(KIT, list(gates.nand2(G).devices))
    p, n = _chains(u)
    assert u.slots == 5 and u.split is None
    assert "n:n1" in n, n  # the series node between the two nmos: diffusion, no contact
    assert p[1] == n[1] and p[3] == n[3]  # each input one poly through both tiers
    # a slot where pmos sources vdd carries the rail's column (no other net needs it there)
    assert any(a == "c:vdd" and b in (None, "c:vss", "n:n1") for a, b in zip(p, n))


def test_nor_series_node_has_no_contact():
    (u,) = stack.plan_units(KIT, list(gates.nor2(G).devices))
    p, n = _chains(u)
    assert "n:p1" in p and u.slots == 5


def test_flip_flop_is_ten_pairs_four_of_them_split():
    us = stack.plan_units(KIT, list(startup.tg_dff(G).devices))
    assert len(us) == 10
    assert sum(u.split is not None for u in us) == 4  # the four transmission gates
    assert all(u.slots == 4 for u in us if u.split is not None)


def test_two_nets_on_one_slot_are_refused():
    # a pmos and an nmos sharing no net at all: every order puts two nets on a contact slot
    devs = [Device("MPX", "pmos", ("a", "g", "b", "vdd"), 0.84, 0.15),
            Device("MNX", "nmos", ("c", "g", "d", "vss"), 0.42, 0.15)]
    assert stack.plan_units(KIT, devs) is None


def test_long_gates_do_not_stack():
    assert stack.stackable(list(gates.inv(G).devices), KIT.rules["poly.1a"])
    long_ = [Device("MN", "nmos", ("y", "a", "vss", "vss"), 0.5, 4.0)]
    assert not stack.stackable(long_, KIT.rules["poly.1a"])


def test_slot_pitch_holds_two_columns_side_by_side():
    from retap.layout.fingers import column_width
    p = stack.slot_pitch(KIT)
    assert p >= column_width(KIT) + KIT.rules["m1.2"]
    assert abs(round(p / KIT.rules["grid"]) * KIT.rules["grid"] - p) < 1e-9


@pytest.mark.parametrize("ceiling,placed", [(math.inf, True), (None, True), (-1.0, False)])
def test_a_column_never_climbs_past_its_ceiling(ceiling, placed):
    """_pack_over puts a net on a level over the devices only where every one of its columns
    reaches it: the lowest level's centre is allowed exactly, a ceiling under it is not."""
    y0 = _over_y0(KIT)
    cap = {None: y0, math.inf: math.inf, -1.0: y0 - KIT.rules["grid"]}[ceiling]
    cols = [("x", 1.0, 3.0), ("x", 5.0, 3.0), ("z", 9.0, 3.0)]
    rails = _pack_over(KIT, cols, {}, [], 4, 10.0, {("x", 5.0): cap})
    assert ("x" in rails) is placed
    assert rails.get("z") == 0 or (not placed and "z" in rails)


def test_the_level_order_starts_with_the_named_nets():
    cols = [("a", 1.0, 3.0), ("a", 9.0, 3.0), ("b", 2.0, 3.0), ("b", 8.0, 3.0)]
    assert _pack_over(KIT, cols, {}, [], 1, 10.0)["a"] == 0  # left edge first by default
    r = _pack_over(KIT, cols, {}, [], 1, 10.0, first=("b",))
    assert r == {"b": 0}
    assert _over_pitch(KIT) > 0


# -- a stacked row signed off, and damaged -----------------------------------------------------
def _cell() -> Cell:
    ff = startup.tg_dff(G)
    return Cell("st_test", ("a", "b", "c", "y", "z", "q", "qb", "clk", "vdd", "vss"), (), (
        Instance("I1", gates.inv(G, "su_inv"), ("a", "y", "vdd", "vss")),
        Instance("N1", gates.nand2(G, "su_nand2"), ("a", "b", "z", "vdd", "vss")),
        Instance("R1", gates.nor2(G, "su_nor2"), ("b", "c", "q", "vdd", "vss")),
        Instance("F1", ff, ("y", "clk", "qb", "c", "vdd", "vss")),
    ))


def _groups(cell):
    fl = flatten(cell)
    names = sorted((i.name for i in cell.instances), key=len, reverse=True)
    out: dict = {}
    for d in fl.devices:
        out.setdefault(next(n for n in names if d.name.startswith(n + "_")), []).append(d)
    return list(out.values())


@pytest.fixture(scope="module")
def signed():
    cell = _cell()
    lay = place_row(KIT, cell, groups=_groups(cell), stacked=True, ring=True, body_to_ring=True,
                    thin_tracks=True, max_finger_w=1.5, device_gap=0.1, over_levels=6)
    out = BUILD / "sky130" / "stack_row"
    r = so.signoff(KIT, cell, lay, outdir=out, raise_on_fail=False)
    return {"cell": cell, "lay": lay, "r": r, "dir": out}


@pytest.mark.tools("magic", "netgen", "klayout")
def test_stacked_row_signs_off(signed):
    r = signed["r"]
    assert r["drc_errors"] == 0, r["drc_by_rule"]
    assert r["klayout_drc_errors"] == 0, r["klayout_drc_by_rule"]
    assert r["lvs_match"] and r["lvs_property_errors"] == 0 and r["lvs_pins_ok"]
    assert r["guard_ring"] is True
    # 26 transistors in about 20 um of row (the plain style took about 2.2 um a transistor)
    assert signed["lay"].ring_box[2] - signed["lay"].ring_box[0] < 26 * 1.2


def _damaged(src: Path, dst: Path, layer: str, pick) -> Path:
    """Deliberate test bug, on a copy: the GDS with the shapes of `layer` that `pick` chooses
    removed."""
    lib = gdstk.read_gds(str(src))
    top = lib.top_level()[0]
    want = KIT.layers[layer]
    shapes = [p for p in top.polygons if (p.layer, p.datatype) == want]
    gone = pick(shapes)
    assert gone, "the damage found nothing to remove"
    top.remove(*gone)
    lib.write_gds(str(dst))
    return dst


@pytest.mark.tools("magic", "netgen")
@pytest.mark.parametrize("damage", ["gate_contact", "drain_join"])
def test_a_damaged_stacked_row_fails_lvs(signed, tmp_path, damage):
    """Deliberate test bug, on a copy: one gate contact's cut removed (that input floats), or
    the li that joins an inverter's two drains (its pmos drain is left open). LVS must fail."""
    src = Path(signed["r"]["gds"])
    lib = gdstk.read_gds(str(src))
    top = lib.top_level()[0]
    npc = [p.bounding_box() for p in top.polygons if (p.layer, p.datatype) == KIT.layers["npc"]]

    def inside(p, boxes):
        (a, b), (c, d) = p.bounding_box()
        return any(x0 <= a and c <= x1 and y0 <= b and d <= y1 for (x0, y0), (x1, y1) in boxes)

    if damage == "gate_contact":
        pick = lambda ps: [next(p for p in ps if inside(p, npc))]  # noqa: E731
        layer = "licon"
    else:
        # the drain join: an li strip through the middle of the gap between the tiers (the
        # gate contacts' li pads stand above and below that line, the vdd strips end under it)
        T = stack.tiers(KIT, 1.68, 0.84, True)
        mid = (T.p1 + T.n0) / 2

        def pick(ps):
            return [next(p for p in ps if p.bounding_box()[0][1] < mid < p.bounding_box()[1][1])]
        layer = "li"
    bad = _damaged(src, tmp_path / "st_test.gds", layer, pick)
    sch = so.write_schematic(KIT, signed["cell"], tmp_path / "st_test.spice")
    v = so.lvs(KIT, bad, "st_test", sch, tmp_path / "lvs")
    assert not (v["match"] and v["property_errors"] == 0 and v["pins_ok"]), v["report"]
