"""LEF abstract of a generated layout and its check against the GDS: on the SKY130 core (laid out
in about 4 s) and on a small SG13G2 block (the writer is kit-generic); planted faults in the LEF
and in the layout must be caught. KLayout's own LEF reader is the second opinion."""
import gdstk
import klayout.db as kdb
import pytest

from retap.cells.core import core
from retap.errors import InputError
from retap.kits import get_kit
from retap.layout.core import core_layout
from retap.study.handover import lef

SKY = get_kit("sky130")


@pytest.fixture(scope="module")
def sky_core(tmp_path_factory):
    d = tmp_path_factory.mktemp("lef")
    cell = core(SKY)
    lay = core_layout(SKY, cell)
    gds = d / "rt_core.gds"
    lay.write(gds)
    a = lef.abstract(SKY, lay.drawing.cell, cell.pins)
    path = lef.write(a, d / "rt_core.lef")
    return {"dir": d, "cell": cell, "gcell": lay.drawing.cell, "gds": gds, "lef": path, "abstract": a}


def test_core_lef_matches_gds(sky_core):
    a = sky_core["abstract"]
    (x0, y0), (x1, y1) = sky_core["gcell"].bounding_box()
    assert a.size == pytest.approx((x1 - x0, y1 - y0), abs=1e-3)
    assert set(a.pins) == set(sky_core["cell"].pins)
    # every sub-tap and control pin lies on the metal of its label; the core's pins are met1/met2
    assert {p["layer"] for p in a.pins.values()} <= {"met1", "met2"}
    assert lef.check(SKY, sky_core["lef"], sky_core["gds"], "rt_core", sky_core["cell"].pins) == []


def test_core_lef_obstructions_cover_every_metal_drawn(sky_core):
    a = sky_core["abstract"]
    drawn = {lef.LEF_NAMES["sky130"][m] for m in lef.metals(SKY) if lef._shapes(sky_core["gcell"], SKY, m)}
    assert set(a.obs) == drawn
    assert all(a.obs[k] for k in a.obs)
    # the dense lower metals are covered whole, minus the pins; the sparse upper ones exactly
    assert a.obs_mode["li1"] == "cover" and a.obs_mode["met4"] == "exact"


def test_klayout_reads_the_lef_like_the_gds(sky_core):
    ly = kdb.Layout()
    ly.read(str(sky_core["lef"]))
    top = ly.cell("rt_core")
    (x0, y0), (x1, y1) = sky_core["gcell"].bounding_box()
    box = top.dbbox()
    assert (box.left, box.bottom, box.right, box.top) == pytest.approx((x0, y0, x1, y1), abs=2e-3)
    pins = {}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if info.name.endswith(".PIN"):
            pins[info.name] = top.shapes(li).size()
    want = {}
    for p in sky_core["abstract"].pins.values():
        want[p["layer"] + ".PIN"] = want.get(p["layer"] + ".PIN", 0) + len(p["polys"])
    assert pins == want


def _edit_lef(src, dst, old, new):
    """Deliberate test bug: writes a damaged copy of a layout (or view) to `out`/`dst`."""
    text = src.read_text()
    assert old in text
    dst.write_text(text.replace(old, new, 1))
    return dst


def test_check_catches_a_wrong_size(sky_core, tmp_path):
    w, h = sky_core["abstract"].size
    bad = _edit_lef(sky_core["lef"], tmp_path / "a.lef", f"SIZE {w:.3f} BY", f"SIZE {w + 1:.3f} BY")
    probs = lef.check(SKY, bad, sky_core["gds"], "rt_core", sky_core["cell"].pins)
    assert any("SIZE" in p for p in probs)


def test_check_catches_a_moved_pin_and_a_missing_one(sky_core, tmp_path):
    text = sky_core["lef"].read_text()
    start = text.index("  PIN locked")
    rect = text.index(" RECT ", start) + 1
    end = text.index(";", rect)
    x0, y0, x1, y1 = map(float, text[rect + 4:end].split())
    moved = text[:rect] + f"RECT {x0:.3f} {y0 + 3:.3f} {x1:.3f} {y1 + 3:.3f} " + text[end:]
    (tmp_path / "m.lef").write_text(moved)
    probs = lef.check(SKY, tmp_path / "m.lef", sky_core["gds"], "rt_core", sky_core["cell"].pins)
    assert any(p.startswith("pin locked") for p in probs), probs
    # drop PIN lost ... END lost
    s = text.index("  PIN lost\n")
    e = text.index("  END lost\n") + len("  END lost\n")
    (tmp_path / "d.lef").write_text(text[:s] + text[e:])
    probs = lef.check(SKY, tmp_path / "d.lef", sky_core["gds"], "rt_core", sky_core["cell"].pins)
    assert "pin lost missing from the LEF" in probs


def test_unlabelled_pin_in_layout_is_refused(sky_core):
    c = sky_core["gcell"].copy("rt_core_nolabel")
    for lab in [lb for lb in c.labels if lb.text == "rstb"]:
        c.remove(lab)
    with pytest.raises(InputError, match="rstb"):
        lef.abstract(SKY, c, sky_core["cell"].pins)


def test_sg13g2_block_abstract(tmp_path):
    """The same writer on the other kit: a small SG13G2 block (an inverter, pins on Metal1)."""
    from retap.layout import sg13g2_blocks, sg13g2_cell
    kit = get_kit("sg13g2")
    cell = sg13g2_blocks.inverter(kit)
    dw = sg13g2_cell.draw(kit, cell)
    gds = tmp_path / f"{cell.name}.gds"
    dw.write(gds)
    a = lef.abstract(kit, dw.cell, cell.pins)
    path = lef.write(a, tmp_path / f"{cell.name}.lef")
    assert set(a.pins) == set(cell.pins)
    assert all(p["layer"].startswith(("Metal", "TopMetal")) for p in a.pins.values())
    assert "Metal1" in a.obs
    assert lef.check(kit, path, gds, dw.cell.name, cell.pins) == []
    lib = gdstk.read_gds(str(gds))
    assert lib.top_level()[0].name == dw.cell.name


def test_sg13g2_core_abstract(tmp_path):
    """The SG13G2 core (retap/layout/sg13g2_core.py) labels its drawn metal, with no pin-purpose
    shapes: the port is the metal under each label, and the check holds it to that."""
    from retap.layout import sg13g2_core
    kit = get_kit("sg13g2")
    cell = core(kit)
    lay = sg13g2_core.draw(kit, cell)
    gds = lay.write(tmp_path / "rt_core.gds")
    a = lef.abstract(kit, lay.drawing.cell, cell.pins)
    path = lef.write(a, tmp_path / "rt_core.lef")
    assert set(a.pins) == set(cell.pins)
    assert lef.check(kit, path, gds, "rt_core", cell.pins) == []
    # a port shape moved off its metal is caught
    text = path.read_text()
    s = text.index("  PIN rstb")
    r = text.index(" RECT ", s) + 1
    e = text.index(";", r)
    x0, y0, x1, y1 = map(float, text[r + 4:e].split())
    (tmp_path / "m.lef").write_text(text[:r] + f"RECT {x0 + 0.5:.3f} {y0:.3f} {x1 + 0.5:.3f} {y1:.3f} " + text[e:])
    probs = lef.check(kit, tmp_path / "m.lef", gds, "rt_core", cell.pins)
    assert any(p.startswith("pin rstb") for p in probs), probs
