"""The SKY130 core (line + detector + sequencer + pump + MiM filter) signed off whole, and
planted faults on its layout that DRC and LVS must catch. The sign-off runs once for the
module (about 100 s, more than half of it R/C extraction)."""
import time
from pathlib import Path

import gdstk
import pytest

from retap.cells.core import core
from retap.kits import get_kit
from retap.signoff import sky130 as so
from retap.spec import table

KIT = get_kit("sky130")
pytestmark = pytest.mark.tools("magic", "netgen")  # the SKY130 sign-off tools


def area_limit_um2() -> float:
    (row,) = [r for r in table.load() if r["quantity"] == "core_area"]
    assert row["unit"] == "mm2"
    lim = table.row_limit(row, "sky130")
    assert lim.op == "<="
    return lim.a * 1e6


@pytest.fixture(scope="module")
def signed():
    """The core's sign-off, shared with the post-layout benches (retap.benches.postlayout: one
    per source tree, under a file lock), so CI lays out, checks and extracts the core once."""
    from retap.benches import postlayout
    cell = core(KIT)
    t0 = time.monotonic()
    r = postlayout.signed_core(KIT)
    r["wall_s"] = time.monotonic() - t0
    return {"dir": Path(r["gds"]).parent, "cell": cell, "result": r}


def test_core_is_drc_lvs_clean_and_extracts(signed, gate):
    r = signed["result"]
    # neither deck runs the antenna rules yet (issue 18): not the full deck the row asks for
    gate.figure("sky130", "drc_errors", "core (Magic drc(full))", r["drc_errors"], source="layout, no antenna rules")
    gate.figure("sky130", "drc_errors", "core (KLayout deck)", r["klayout_drc_errors"],
                source="layout, no antenna rules")
    gate.figure("sky130", "lvs_match", "core (netgen)",
                bool(r["lvs_match"] and r["lvs_property_errors"] == 0 and r["lvs_pins_ok"]), source="layout")
    print(f"core sign-off {r['wall_s']:.1f} s, steps {r['seconds']}, area {r['area_um2']} um2")
    assert r["drc_errors"] == 0, r["drc_by_rule"]
    assert r["klayout_drc_errors"] == 0, r["klayout_drc_by_rule"]
    assert r["lvs_match"] and r["lvs_property_errors"] == 0 and r["lvs_pins_ok"]
    assert r["pex_r_count"] > 0 and r["pex_c_count"] > 0
    assert r["guard_ring"] is True
    gate.item("ci.laid_out_whole", "sky130", True, detail=f"rt_core drawn whole, {r['area_um2']} um2, signed off")


def test_core_area_within_spec(signed, gate):
    """The box of every shape in the generated GDS (read back, not the generator's own
    figure) against the core_area row of the specification table (the stacked sequencer rows
    and the filter over the logic, issue 29: 19,466 um2 at commit d1afc3a)."""
    try:
        limit = area_limit_um2()
    except AssertionError as e:
        pytest.fail(f"the core_area row is not an upper limit in mm2: {e}")
    lib = gdstk.read_gds(signed["result"]["gds"])
    (top,) = [c for c in lib.top_level() if c.name == "rt_core"]
    (x0, y0), (x1, y1) = top.bounding_box()
    measured = (x1 - x0) * (y1 - y0)
    if abs(measured - signed["result"]["area_um2"]) >= 0.01:
        pytest.fail(f"signoff.json reports {signed['result']['area_um2']} um2, the GDS box is {measured} um2")
    if not 5000 < measured < 5 * limit:
        pytest.fail(f"core box {measured:.0f} um2: not a real core's (empty or runaway)")
    print(f"core area {measured:.0f} um2, limit {limit:.0f} um2")
    gate.figure("sky130", "core_area", "layout (starved core)", measured * 1e-6, source="layout")
    assert measured <= limit, f"core area {measured:.0f} um2 over the row's {limit:.0f} um2"


def _edit(src, dst, fn):
    """Deliberate test bug: writes a damaged copy of a layout (or view) to `out`/`dst`."""
    lib = gdstk.read_gds(str(src))
    fn(lib.top_level()[0])
    lib.write_gds(str(dst))
    return dst


def _on(cell, name):
    return [p for p in cell.polygons if (p.layer, p.datatype) == KIT.layers[name]]


def test_spacing_cut_in_core_fails_drc(signed, tmp_path, gate):
    """A met1 sliver 0.08 um beside a met1 shape (met1.2 is 0.14)."""
    gds = signed["result"]["gds"]

    def cut(cell):
        p = max(_on(cell, "met1"), key=lambda p: p.bounding_box()[1][1] - p.bounding_box()[0][1])
        (x0, y0), (x1, y1) = p.bounding_box()
        lay, dt = KIT.layers["met1"]
        cell.add(gdstk.rectangle((x1 + 0.08, y0), (x1 + 0.3, y1), layer=lay, datatype=dt))

    d = so.drc(KIT, _edit(gds, tmp_path / "cut.gds", cut), "rt_core", tmp_path / "drc")
    gate.fault("spacing_cut", "sky130", "drc", d["errors"] > 0, level="layout", detail=f"core met1 sliver: {d['errors']} DRC errors")
    assert d["errors"] > 0


def test_pump_to_filter_opened_fails_lvs(signed, tmp_path, gate):
    """Drop the via3 joining the filter's top plate strap to the vctrl riser: the filter
    (on vctrl in the schematic) floats off the pump's output."""
    gds = signed["result"]["gds"]

    def open_it(cell):
        plates = _on(cell, "capm")
        left = min(p.bounding_box()[0][0] for p in plates)
        # left of the plates: the top plate's via3 onto the vctrl strap (the highest one) and the
        # via3 of the nets that cross the line's band in met4 (retap.layout.core_tile)
        left_vias = [p for p in _on(cell, "via3") if p.bounding_box()[1][0] < left]
        vias = [max(left_vias, key=lambda p: p.bounding_box()[0][1])]
        cell.remove(*vias)

    sch = tmp_path / "core.spice"
    so.write_schematic(KIT, signed["cell"], sch)
    v = so.lvs(KIT, _edit(gds, tmp_path / "open.gds", open_it), "rt_core", sch, tmp_path / "lvs")
    gate.fault("net_opened_layout", "sky130", "lvs", not (v["match"] and v["property_errors"] == 0 and v["pins_ok"]),
               level="layout",
               detail="core: via3 filter plate to vctrl riser removed")
    assert not (v["match"] and v["property_errors"] == 0 and v["pins_ok"])


@pytest.mark.parametrize("block", ["filter", "pd", "pump", "startup"])
def test_core_blocks_sign_off_alone(block, tmp_path):
    from retap.layout import demo_cells
    cell = demo_cells.blocks(KIT)[block]
    r = so.signoff(KIT, cell, demo_cells.layout_for(KIT, cell), outdir=tmp_path, raise_on_fail=False)
    assert r["drc_errors"] == 0 and r["klayout_drc_errors"] == 0, (r["drc_by_rule"], r["klayout_drc_by_rule"])
    assert r["lvs_match"], r["lvs_report"]
    assert r["pex_r_count"] > 0 and r["pex_c_count"] > 0


def test_filter_plate_size_change_is_a_property_error(tmp_path):
    """netgen calls the MiM cells black boxes but still compares their w/l (and the merged
    parallel area): a schematic with smaller plates must not pass."""
    from types import SimpleNamespace

    from retap.cells.core import default_filter
    from retap.cells.filter import filter_cap
    from retap.layout.core import filter_layout

    good = default_filter(KIT)
    gds = filter_layout(KIT, good).write(tmp_path / "rt_filter.gds")
    side = good.devices[0].w
    bad = filter_cap(KIT, SimpleNamespace(kit=KIT.name, mim_side_um=round(side * 0.8, 2),
                                          mim_units=len(good.devices), c_filter_f=0.0))
    ok = so.lvs(KIT, gds, "rt_filter", so.write_schematic(KIT, good, tmp_path / "good.spice"), tmp_path / "a")
    v = so.lvs(KIT, gds, "rt_filter", so.write_schematic(KIT, bad, tmp_path / "bad.spice"), tmp_path / "b")
    assert ok["match"] and ok["property_errors"] == 0
    assert v["property_errors"] > 0
