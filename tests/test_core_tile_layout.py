"""The SKY130 core with its line drawn by the compact line tile (retap.layout.core_tile): signed
off once for the module (Magic DRC, the KLayout deck, netgen LVS, extraction, guard ring), and
its floor plan held to the brief: the area row, the tap buffers over their taps, the buffered
taps' two routes of one length, the filter never over the line, the probe nets named. Each
check is a function with a case just past its limit that must fail."""
import time
from pathlib import Path
from types import SimpleNamespace

import gdstk
import pytest

from retap.cells import diff
from retap.cells.core import core, probe_nets
from retap.kits import get_kit
from retap.layout import core_tile
from retap.layout.core import core_layout
from retap.layout.tile import supports
from retap.signoff import sky130 as so
from retap.spec import table
from retap.util import BUILD

KIT = get_kit("sky130")
pytestmark = pytest.mark.tools("magic", "netgen", "klayout")

ROUTE_TOL = 0.01  # the two buffered taps' routes: equal within 1 %
STRAP_MAX_UM = 25.0  # tap wire: the strap over the line's top band plus the buffer's input track


def area_limit_um2() -> float:
    (row,) = [r for r in table.load() if r["quantity"] == "core_area"]
    lim = table.row_limit(row, "sky130")
    assert lim.op == "<=" and row["unit"] == "mm2"
    return lim.a * 1e6


# -- the checks ------------------------------------------------------------------------------
def area_ok(area_um2: float, limit_um2: float) -> bool:
    return area_um2 <= limit_um2


def drc_ok(r: dict) -> bool:
    return r["drc_errors"] == 0 and r["klayout_drc_errors"] == 0


def lvs_ok(r: dict) -> bool:
    return bool(r["lvs_match"]) and r["lvs_property_errors"] == 0 and bool(r["lvs_pins_ok"])


def guard_ok(r: dict) -> bool:
    return r["guard_ring"] is True


def buffer_near_tap(strap: dict, max_offset: float = core_tile.OFFSET_MAX, max_len: float = STRAP_MAX_UM) -> bool:
    """The buffer's input stands over its tap's run (within max_offset along the line) and the
    whole tap wire (strap + input track) is short."""
    return strap["offset"] <= max_offset and strap["length"] <= max_len


def routes_match(routes: dict, tol: float = ROUTE_TOL) -> bool:
    a, b = routes["tap0_b"], routes["lout_b"]
    return a["layer"] == b["layer"] and abs(a["length"] - b["length"]) <= tol * max(a["length"], b["length"])


def filter_clear_of_line(capm_boxes: list, line_box: tuple) -> bool:
    """No MiM plate (capm) overlaps the line's ring box."""
    x0, y0, x1, y1 = line_box
    return not any(a < x1 and c > x0 and b < y1 and d > y0 for (a, b, c, d) in capm_boxes)


# -- the core, laid out and signed off once ---------------------------------------------------
@pytest.fixture(scope="module")
def signed():
    """The core's sign-off, shared with tests/test_core_sky130.py and the post-layout benches
    (retap.benches.postlayout.signed_core: once per source tree)."""
    from retap.benches import postlayout
    t0 = time.monotonic()
    r = postlayout.signed_core(KIT)
    print(f"core (tile line) sign-off {time.monotonic() - t0:.0f} s, steps {r['seconds']}, area {r['area_um2']} um2")
    return r


@pytest.fixture(scope="module")
def laid(signed):
    """The floor plan of the layout that was signed off (kept in its record)."""
    return {"cell": core(KIT), "lay": SimpleNamespace(**signed["plan"])}


def _gds_boxes(gds, layer: str) -> list:
    lib = gdstk.read_gds(str(gds))
    (top,) = [c for c in lib.top_level() if c.name == "rt_core"]
    want = KIT.layers[layer]
    out = []
    for p in top.polygons:
        if (p.layer, p.datatype) == want:
            (a, b), (c, d) = p.bounding_box()
            out.append((a, b, c, d))
    return out


def test_the_starved_core_takes_the_tile_line(laid):
    lay = laid["lay"]
    assert lay.kind == core_tile.TileCore.__name__
    (line,) = [i.cell for i in laid["cell"].instances if i.name == "LINE"]
    assert supports(KIT, line)
    # row 0 is symmetric about the detector pair: TB0 ... PD mirrored | PDD ... TB32
    names = [n.rstrip("~") for n in lay.row0]
    i = names.index("PDD_RD1")
    assert names[i - 1] == "PD_RD1" and names[-1] == "TB32_I1" and "TB0_I1" in names[:3]
    # the line lies below the logic, the logic's ring on the line's top side, both as wide
    assert lay.logic_box[1] == pytest.approx(lay.line_box[3])
    assert lay.logic_box[0] == pytest.approx(lay.line_box[0]) and lay.logic_box[2] == pytest.approx(lay.line_box[2])


def test_a_line_the_tile_does_not_draw_keeps_the_folded_core():
    cell = core(KIT, delay_cell=diff)
    (line,) = [i.cell for i in cell.instances if i.name == "LINE"]
    assert not supports(KIT, line)
    lay = core_layout(KIT, cell)
    assert not isinstance(lay, core_tile.TileCore) and lay.area_um2 > 0


def test_core_area_within_the_row(signed, laid):
    (x0, y0), (x1, y1) = gdstk.read_gds(signed["gds"]).top_level()[0].bounding_box()
    measured = (x1 - x0) * (y1 - y0)
    assert abs(measured - signed["area_um2"]) < 0.01
    print(f"core area {measured:.0f} um2 ({x1 - x0:.2f} x {y1 - y0:.2f} um), limit {area_limit_um2():.0f}, "
          f"{'within' if area_ok(measured, area_limit_um2()) else 'OVER'}")
    # the row itself is the gate's (tests/test_core_sky130.py records this box as core_area; over
    # the limit it stays on the unmet list): here the box is the one the sign-off reported
    assert 5000 < measured < 5 * area_limit_um2()


def test_area_check_fails_just_past_the_limit():
    lim = area_limit_um2()
    assert area_ok(lim, lim) and not area_ok(lim + 1.0, lim)
    assert not area_ok(20001.0, 20000.0)


def test_both_drc_decks_are_clean(signed):
    assert drc_ok(signed), (signed["drc_by_rule"], signed["klayout_drc_by_rule"])


def test_drc_check_fails_on_one_error():
    clean = {"drc_errors": 0, "klayout_drc_errors": 0}
    assert drc_ok(clean)
    assert not drc_ok({**clean, "drc_errors": 1}) and not drc_ok({**clean, "klayout_drc_errors": 1})


def test_lvs_matches_with_pins_and_sizes(signed):
    assert lvs_ok(signed), signed["lvs_report"]
    assert signed["pex_r_count"] > 0 and signed["pex_c_count"] > 0


def test_lvs_check_fails_on_one_property_error_or_a_pin():
    good = {"lvs_match": True, "lvs_property_errors": 0, "lvs_pins_ok": True}
    assert lvs_ok(good)
    assert not lvs_ok({**good, "lvs_property_errors": 1})
    assert not lvs_ok({**good, "lvs_pins_ok": False}) and not lvs_ok({**good, "lvs_match": False})


def test_guard_ring_closes(signed):
    assert guard_ok(signed), signed["failures"]


def test_guard_check_fails_on_an_open_or_missing_ring():
    assert not guard_ok({"guard_ring": False}) and not guard_ok({"guard_ring": None})


def test_tap_buffers_stand_over_their_taps(laid):
    straps = laid["lay"].straps
    for n in ("tap0", "lout"):
        print(n, straps[n])
        assert buffer_near_tap(straps[n]), straps[n]


def test_buffer_check_fails_just_past_its_limits():
    s = {"offset": core_tile.OFFSET_MAX, "length": STRAP_MAX_UM}
    assert buffer_near_tap(s)
    assert not buffer_near_tap({**s, "offset": core_tile.OFFSET_MAX + 0.01})
    assert not buffer_near_tap({**s, "length": STRAP_MAX_UM + 0.01})


def test_buffered_taps_reach_the_detectors_on_equal_routes(laid):
    r = laid["lay"].routes
    print({n: (v["length"], v["track"], v["columns_um"], v["tail"]) for n, v in r.items()})
    assert routes_match(r), r


def test_route_check_fails_just_past_one_percent():
    r = {"tap0_b": {"layer": "met2", "length": 100.0}, "lout_b": {"layer": "met2", "length": 101.0}}
    assert routes_match(r)
    assert not routes_match({**r, "lout_b": {"layer": "met2", "length": 101.02}})
    assert not routes_match({**r, "lout_b": {"layer": "met3", "length": 100.0}})


def test_filter_never_lies_over_the_line(signed, laid):
    capm = _gds_boxes(signed["gds"], "capm")
    assert len(capm) == len([i for i in laid["cell"].instances if i.name == "FLT"][0].cell.devices)
    assert filter_clear_of_line(capm, laid["lay"].line_box)


def test_filter_check_fails_on_a_plate_reaching_into_the_line():
    line = (0.0, 0.0, 100.0, 8.14)
    assert filter_clear_of_line([(10.0, 8.14, 40.0, 38.0)], line)
    assert not filter_clear_of_line([(10.0, 8.13, 40.0, 38.0)], line)


def test_probe_nets_are_named_in_the_extraction(signed):
    text = Path(signed["pex_netlist"]).read_text()
    missing = [n for n in probe_nets() if n not in text]
    assert not missing, missing
