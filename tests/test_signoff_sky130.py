"""SKY130 sign-off (Magic full DRC, Magic + netgen LVS, Magic R/C) on generated cells, and
planted faults that each check must catch. Each fault transforms the generated GDS."""
import json
import time

import gdstk
import pytest

from retap.cells import diff, interp, line, regulated, starved
from retap.errors import RetapError
from retap.kits import get_kit
from retap.layout import demo_cells
from retap.layout.rowplace import place_row
from retap.signoff import klayout_sky130, netgen
from retap.signoff import sky130 as so

KIT = get_kit("sky130")
pytestmark = pytest.mark.tools("magic", "netgen")  # the SKY130 sign-off tools
TIMES = {}


def timed(step, fn, *a, **k):
    t0 = time.monotonic()
    out = fn(*a, **k)
    TIMES.setdefault(step, []).append(round(time.monotonic() - t0, 2))
    return out


@pytest.fixture(scope="module")
def inv(tmp_path_factory):
    d = tmp_path_factory.mktemp("inv")
    cell = demo_cells.inverter()
    lay = place_row(KIT, cell)
    gds = lay.write(d / "inv.gds")
    sch = so.write_schematic(KIT, cell, d / "inv.spice")
    return {"dir": d, "cell": cell, "layout": lay, "gds": gds, "sch": sch}


def edit(src, dst, fn):
    """Deliberate test bug: writes a copy of GDS `src` to `dst` after fn(top cell) damages it."""
    lib = gdstk.read_gds(str(src))
    fn(lib.cells[0])
    lib.write_gds(str(dst))
    return dst


def on(cell, name):
    lay = KIT.layers[name]
    return [p for p in cell.polygons if (p.layer, p.datatype) == lay]


def box(p):
    (a, b), (c, d) = p.bounding_box()
    return a, b, c, d


@pytest.mark.parametrize("make", [demo_cells.inverter, demo_cells.starved_stage,
                                  lambda: starved.stage(KIT), lambda: starved.bias(KIT),
                                  lambda: interp.segment(KIT),
                                  lambda: line.line(KIT, starved, n_taps=2, n_dummy=1),
                                  lambda: diff.stage(KIT), lambda: regulated.stage(KIT)],
                         ids=["inv", "starved_demo", "starved_stage", "starved_bias", "interp_segment",
                              "starved_line2", "diff_stage", "reg_stage"])
def test_generated_cells_are_drc_lvs_clean_and_extract(make, tmp_path):
    cell = make()
    r = timed("signoff", so.signoff, KIT, cell, place_row(KIT, cell), outdir=tmp_path)
    saved = json.loads((tmp_path / "signoff.json").read_text())
    for key in ("drc_errors", "lvs_match", "pex_r_count", "pex_c_count", "area_um2"):
        assert key in saved
    assert saved["drc_errors"] == 0 and saved["klayout_drc_errors"] == 0 and saved["lvs_match"] is True
    assert saved["lvs_property_errors"] == 0 and saved["lvs_pins_ok"] is True
    assert saved["pex_r_count"] > 0 and saved["pex_c_count"] > 0
    assert saved["guard_ring"] is True
    # the row placer draws the vi bias's floor resistor (RF, 240 um) straight: the bias's and the
    # two-tap line's rows are long; the product line is the tile's (retap.layout.tile), which
    # folds it into passes
    long_res = cell.name in ("starved_bias", "starved_stage_line2")
    assert 10 < r["area_um2"] < (50000 if long_res else 5000)
    print(f"{cell.name}: area {r['area_um2']} um2, seconds {r['seconds']}")


def test_passives_extract_as_kit_devices_with_cell_sizes(tmp_path):
    for cell in (demo_cells.resistor(0.35, 2.0), demo_cells.mim(4.0, 4.0)):
        r = so.signoff(KIT, cell, demo_cells.passive_layout(KIT, cell), outdir=tmp_path / cell.name)
        assert r["drc_errors"] == 0 and r["klayout_drc_errors"] == 0 and r["lvs_match"]
        text = open(so.lvs(KIT, r["gds"], cell.name, tmp_path / cell.name / f"{cell.name}_schematic.spice",
                           tmp_path / cell.name / "lvs2")["layout_spice"]).read()
        assert ("res_high_po w=0.35 l=2" in text) or ("cap_mim_m3_1 l=4 w=4" in text)


def test_pex_counts_and_caps_per_net(inv, tmp_path):
    p = timed("pex", so.pex, KIT, inv["gds"], "inv", tmp_path)
    assert p["r_count"] > 0 and p["c_count"] > 0
    assert p["c_per_net"].get("out", 0) > 1e-17  # out sees gate-drain overlap wiring at least
    assert "FLOATING" not in open(p["path"]).read()


def test_spacing_cut_fails_drc(inv, tmp_path, gate):
    """Widen one met1 column towards its neighbour: 0.17 um becomes 0.07 um (met1.2 is 0.14)."""
    cols = sorted((c for c in inv["layout"].columns), key=lambda c: c[1])
    pitch = [(a, b) for a, b in zip(cols, cols[1:]) if 0.3 < b[1] - a[1] < 0.5]
    left, right = pitch[0]

    def widen(cell):
        m1 = [p for p in on(cell, "met1") if abs((box(p)[0] + box(p)[2]) / 2 - left[1]) < 1e-3]
        x0, y0, x1, y1 = box(max(m1, key=lambda p: box(p)[3] - box(p)[1]))
        cell.add(gdstk.rectangle((x1, y0), (x1 + 0.10, y1), layer=KIT.layers["met1"][0],
                                 datatype=KIT.layers["met1"][1]))

    bad = edit(inv["gds"], tmp_path / "cut.gds", widen)
    clean = timed("drc", so.drc, KIT, inv["gds"], "inv", tmp_path / "clean")
    d = timed("drc", so.drc, KIT, bad, "inv", tmp_path / "cut")
    assert clean["errors"] == 0
    caught = d["errors"] > 0 and any("met1.2" in why for why in d["by_rule"])
    gate.fault("spacing_cut", "sky130", "drc", caught, level="layout", detail=f"inverter met1: {d['errors']} DRC errors")
    assert caught


@pytest.mark.tools("klayout")  # the second opinion
def test_klayout_deck_agrees_clean_and_cut(inv, tmp_path):
    ok = timed("klayout_drc", klayout_sky130.drc, KIT, inv["gds"], "inv", tmp_path / "k0")
    assert ok["errors"] == 0

    def shove(cell):  # a poly finger copy 0.1 um from the first gate: poly.2 is 0.21
        g = min(on(cell, "poly"), key=lambda p: box(p)[2] - box(p)[0])
        x0, y0, x1, y1 = box(g)
        cell.add(gdstk.rectangle((x1 + 0.1, y0 + 2.0), (x1 + 0.25, y0 + 2.5), layer=KIT.layers["poly"][0],
                                 datatype=KIT.layers["poly"][1]))
    bad = edit(inv["gds"], tmp_path / "poly.gds", shove)
    k = klayout_sky130.drc(KIT, bad, "inv", tmp_path / "k1")
    assert k["errors"] > 0


def test_lvs_clean_then_width_change_caught(inv, tmp_path, gate):
    ok = timed("lvs", so.lvs, KIT, inv["gds"], "inv", inv["sch"], tmp_path / "ok")
    assert ok["match"] and ok["property_errors"] == 0 and ok["pins_ok"]

    def narrow(cell):  # nmos diffusion 0.5 -> 0.4 um wide (its contacts stay inside)
        well_right = max(box(p)[2] for p in on(cell, "nwell"))
        diff = [p for p in on(cell, "diff") if box(p)[0] > well_right]
        assert len(diff) == 1
        x0, y0, x1, y1 = box(diff[0])
        cell.remove(diff[0])
        cell.add(gdstk.rectangle((x0, y0), (x1, y1 - 0.1), layer=KIT.layers["diff"][0],
                                 datatype=KIT.layers["diff"][1]))
    bad = edit(inv["gds"], tmp_path / "narrow.gds", narrow)
    v = timed("lvs", so.lvs, KIT, bad, "inv", inv["sch"], tmp_path / "narrow")
    caught = v["property_errors"] > 0 and "w circuit1: 0.8   circuit2: 1 " in open(v["report"]).read()
    gate.fault("device_missized_layout", "sky130", "lvs", caught, level="layout",
               detail=f"inverter nmos 0.5 -> 0.4 um: {v['property_errors']} property errors")
    assert v["property_errors"] > 0
    assert "w circuit1: 0.8   circuit2: 1 " in open(v["report"]).read()  # 2 fingers x 0.4 vs 2 x 0.5


def test_short_between_nets_fails_lvs(inv, tmp_path, gate):
    t = inv["layout"].tracks

    def short(cell):  # a met2 strap across the in and out tracks
        xs = [c[1] for c in inv["layout"].columns if c[0] in ("in", "out")]
        x = sorted(xs)[len(xs) // 2]
        cell.add(gdstk.rectangle((x - 0.2, min(t["in"], t["out"])), (x + 0.2, max(t["in"], t["out"])),
                                 layer=KIT.layers["met2"][0], datatype=KIT.layers["met2"][1]))
    bad = edit(inv["gds"], tmp_path / "short.gds", short)
    v = so.lvs(KIT, bad, "inv", inv["sch"], tmp_path / "short")
    gate.fault("net_shorted_layout", "sky130", "lvs", not v["match"], level="layout", detail="inverter in/out met2 strap")
    assert not v["match"]


def test_open_net_fails_lvs(inv, tmp_path):
    t = inv["layout"].tracks
    nmos_drain = [c for c in inv["layout"].columns if c[0] == "out"][-1]

    def open_it(cell):  # drop the via1 joining the nmos drain column to the out track
        cut = [p for p in on(cell, "via1") if abs((box(p)[0] + box(p)[2]) / 2 - nmos_drain[1]) < 1e-3
               and abs((box(p)[1] + box(p)[3]) / 2 - t["out"]) < 1e-3]
        assert len(cut) == 1
        cell.remove(*cut)
    bad = edit(inv["gds"], tmp_path / "open.gds", open_it)
    v = so.lvs(KIT, bad, "inv", inv["sch"], tmp_path / "open")
    assert not v["match"]


def test_signoff_raises_on_a_planted_fault(tmp_path):
    cell = demo_cells.inverter()
    lay = place_row(KIT, cell)

    class Faulty:  # the same layout, with the guard ring's bottom side missing
        area_um2 = lay.area_um2

        def write(self, path):
            lay.write(path)
            x0, y0, x1, y1 = lay.ring_box
            edit(path, path, lambda c: c.remove(*[p for p in on(c, "tap")
                                                  if abs(box(p)[1] - y0) < 1e-6 and abs(box(p)[2] - x1) < 1e-6
                                                  and abs(box(p)[0] - x0) < 1e-6]))
            return path
    with pytest.raises(so.SignoffFailed, match="guard ring"):
        so.signoff(KIT, cell, Faulty(), outdir=tmp_path)
    assert json.loads((tmp_path / "signoff.json").read_text())["guard_ring"] is False


def test_missing_tool_is_named(monkeypatch, inv, tmp_path):
    from retap.errors import ToolMissing
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ToolMissing, match="magic"):
        so.drc(KIT, inv["gds"], "inv", tmp_path)


def test_a_top_cell_the_gds_does_not_hold_fails(inv, tmp_path):
    """Magic makes an empty cell for a name it cannot read and finds 0 DRC errors in it (and
    nothing to extract): each Magic step refuses the name instead."""
    for step, args in (("drc", ()), ("lvs", (inv["sch"],)), ("pex", ())):
        with pytest.raises(RetapError, match=f"no cell no_such_top in {inv['gds']}"):
            getattr(so, step)(KIT, inv["gds"], "no_such_top", *args, tmp_path / step)


def test_garbled_netgen_report_fails(inv, tmp_path):
    """A copy of a real report, emptied, cut short before or inside its verdict, or with the
    verdict line gone: no verdict, never a match nor a quiet mismatch."""
    ok = so.lvs(KIT, inv["gds"], "inv", inv["sch"], tmp_path / "ok")
    text = open(ok["report"]).read()
    assert netgen.parse_report(text)["match"] is True
    final = text.rfind("Final result:")
    verdict = text.index("Circuits match uniquely.", final)
    for garbled in ("", text[:final], text[:verdict + 10], text[:verdict] + text[verdict + 24:],
                    text.replace("Final result:", "Result:")):
        with pytest.raises(RetapError, match="Final result"):
            netgen.parse_report(garbled)


def test_zz_report_step_times():
    print("sign-off step seconds:", TIMES)


def test_mirrored_symmetric_layout_with_dummies_and_multiplier_is_clean(tmp_path):
    from dataclasses import replace
    from retap.layout.rowplace import with_dummies
    c = demo_cells.starved_stage()
    c = replace(c, name="opt_test", devices=tuple(replace(d, m=2) if d.name == "MNW" else d for d in c.devices))
    c = with_dummies(c)
    r = so.signoff(KIT, c, place_row(KIT, c, symmetric=True, mirror=True), outdir=tmp_path)
    assert r["drc_errors"] == 0 and r["lvs_match"] and r["pex_c_count"] > 0


# The fold tiler (retap.layout.linefold) lays each device flat in its rows and was built for the
# two-device bias of the direct law; with the vi law's strip (a 240 um floor resistor among
# eight devices) it breaks LU.3 and finds no riser room. The SKY130 starved line is the tile's
# (tests/test_line_tile.py, the vi law); the fold tiler draws the diff and regulated lines, and
# these cases test it on the starved line of the direct law (starved.with_law).
DIRECT = starved.with_law("direct")


@pytest.mark.parametrize("rows,kw", [
    (3, {}),
    # other sizes than the product's defaults: a wider, longer resistor, one dummy, two rows
    (2, {"n_dummy": 1, "interp_sizes": {"rw": 0.69, "rl": 8.0, "rls": None}, "sizes": {"wps": 8.0}}),
], ids=["line4_3rows", "line4_other_sizes"])
def test_folded_short_line_signs_off_and_an_open_ring_fails(rows, kw, tmp_path):
    """The whole line's tiling code on a 4-tap line (8 tiles in 3 snaking rows, so both turns
    and the left risers are drawn): both DRC decks, LVS with pins, PEX and the guard ring."""
    from retap.layout.linefold import fold_line
    cell = line.line(KIT, DIRECT, n_taps=4, **kw)
    lay = fold_line(KIT, cell, n_rows=rows)
    r = timed("signoff_line4", so.signoff, KIT, cell, lay, outdir=tmp_path / "ok")
    assert r["drc_errors"] == 0 and r["klayout_drc_errors"] == 0
    assert r["lvs_match"] and r["lvs_property_errors"] == 0 and r["lvs_pins_ok"]
    assert r["pex_r_count"] > 100 and r["pex_c_count"] > 100 and r["guard_ring"] is True
    assert r["area_um2"] < 0.5 * place_row(KIT, cell).area_um2  # the flat row: ~5,500 um2
    print(f"{cell.name} folded: area {r['area_um2']} um2, seconds {r['seconds']}")

    x0, y0, x1, y1 = lay.ring_box

    class OpenRing:  # the same layout without the outer ring's bottom side
        area_um2 = lay.area_um2

        def write(self, path):
            lay.write(path)
            edit(path, path, lambda c: c.remove(*[p for p in on(c, "tap")
                                                  if abs(box(p)[1] - y0) < 1e-6 and abs(box(p)[2] - x1) < 1e-6
                                                  and abs(box(p)[0] - x0) < 1e-6]))
            return path
    from retap.signoff.guard_ring import check_guard_ring
    gds = OpenRing().write(tmp_path / "open.gds")
    g = check_guard_ring(KIT, gds, cell.name)
    assert g["enclosed"] is False and g["ring_found"] is True


@pytest.mark.slow(short="tests/test_core_sky130.py::test_core_is_drc_lvs_clean_and_extracts")
def test_whole_32_tap_line_signs_off(tmp_path):
    """The fold tiler on the whole starved line of the direct law (36 stages with dummies, 35 interpolator
    segments, bias, in 3 snaking rows): about 30 s, half of it Magic's R extraction."""
    from retap.layout.linefold import fold_line
    cell = line.line(KIT, DIRECT)
    r = so.signoff(KIT, cell, fold_line(KIT, cell), outdir=tmp_path)
    assert r["drc_errors"] == 0 and r["klayout_drc_errors"] == 0 and r["lvs_match"]
    assert r["lvs_property_errors"] == 0 and r["lvs_pins_ok"] and r["guard_ring"] is True
    assert r["pex_r_count"] > 1000 and r["pex_c_count"] > 1000
    assert r["area_um2"] < 0.25 * place_row(KIT, cell).area_um2  # the flat row: 41,981 um2
    print(f"{cell.name}: area {r['area_um2']} um2, seconds {r['seconds']}")


def test_via_stacks_li_to_met4_are_drc_clean(tmp_path):
    from retap.layout.drawing import Drawing
    from retap.layout.vias import via_stack
    dw = Drawing(KIT, "vias")
    via_stack(dw, "li", "met4", 0, 0)
    via_stack(dw, "li", "met4", 3, 0)
    dw.rect("met4", 0, -0.2, 3, 0.2)  # a met4 route between the two stacks
    dw.write(tmp_path / "vias.gds")
    d = so.drc(KIT, tmp_path / "vias.gds", "vias", tmp_path / "drc")
    assert d["errors"] == 0, d["by_rule"]


def test_missing_pin_label_fails_pin_matching(inv, tmp_path):
    bad = edit(inv["gds"], tmp_path / "nolabel.gds",
               lambda c: c.remove(*[lb for lb in c.labels if lb.text == "vdd"]))
    v = so.lvs(KIT, bad, "inv", inv["sch"], tmp_path / "nolabel")
    assert v["pins_ok"] is False and not v["clean"]


def _line_checks(r, cell, lay):
    assert r["drc_errors"] == 0 and r["klayout_drc_errors"] == 0, (r["drc_by_rule"], r["klayout_drc_by_rule"])
    assert r["lvs_match"] and r["lvs_property_errors"] == 0 and r["lvs_pins_ok"], r["lvs_report"]
    assert r["pex_r_count"] > 100 and r["pex_c_count"] > 100 and r["guard_ring"] is True
    # dummies at both ends: the first and last stage instances are the line's dummies
    stages = [i.name for i in cell.instances if i.name[:1] in "SD" and i.name[1:].isdigit()]
    assert stages[0].startswith("D") and stages[-1].startswith("D")
    assert cell.params["n_dummy"] == 2


@pytest.mark.parametrize("mod", [diff, regulated], ids=["diff", "regulated"])
def test_short_diff_and_regulated_lines_sign_off(mod, tmp_path, gate):
    """The other two delay cells' lines, short form: 2 taps + 2 dummies at each end in 2
    snaking rows (the second mirrored), from the same Cell the netlist comes from; both
    DRC decks, LVS with pins, PEX and the guard ring. diff ~15 s, regulated ~30 s (its
    bias carries a 120 um resistor and a decap)."""
    cell = line.line(KIT, mod, n_taps=2)
    lay = demo_cells.layout_for(KIT, cell, n_rows=2)
    r = timed(f"signoff_{mod.__name__.rsplit('.', 1)[1]}_line2", so.signoff, KIT, cell, lay, outdir=tmp_path)
    _line_checks(r, cell, lay)
    print(f"{cell.name}: area {r['area_um2']} um2, seconds {r['seconds']}")
    # with the starved line signed off in the core, all three cells' lines are drawn and clean
    gate.item("part.layout_generators", "sky130", True,
              detail=f"{cell.name}: mirrored rows, dummies at both ends, DRC and LVS clean")


@pytest.mark.slow(short="tests/test_signoff_sky130.py::test_short_diff_and_regulated_lines_sign_off")
@pytest.mark.parametrize("mod", [diff, regulated], ids=["diff", "regulated"])
def test_whole_diff_and_regulated_lines_sign_off(mod, tmp_path):
    """The 32-tap lines of the other two cells laid out whole: diff about 55 s, regulated
    about 100 s (Magic's R extraction is most of it)."""
    cell = line.line(KIT, mod)
    lay = demo_cells.layout_for(KIT, cell)
    r = so.signoff(KIT, cell, lay, outdir=tmp_path)
    _line_checks(r, cell, lay)
    assert r["pex_r_count"] > 1000 and r["pex_c_count"] > 1000
    print(f"{cell.name}: area {r['area_um2']} um2, seconds {r['seconds']}")
