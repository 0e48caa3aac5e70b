"""SG13G2 loop blocks (phase detector, charge pump, start-up logic) and the whole core, laid out
from their Cells (retap.layout.sg13g2_rows, retap.layout.sg13g2_core) and signed off with the
kit's decks.

Without tools: the layouts follow their Cells (pins, one gate per finger), are reproducible,
carry guard rings that the check sees, and the core's drawn box is within the core_area row.
With the decks (one module fixture): the three blocks and the whole core sign off on the full
DRC deck, LVS and the wire-RC extraction (klayout-pex takes minutes a block: the `signoff`
command runs it on the blocks), the core within the core_area row, and planted faults are
caught: a Metal1 shape within M1_b of the guard ring -> DRC; the pump's vctrl track cut or
shorted to its neighbour, the core's pump-to-filter net opened (the filter's top plate off
vctrl), and the detector's nMOS widths differing from its schematic -> LVS.
"""
from __future__ import annotations

import json
import time
from concurrent.futures import ThreadPoolExecutor

import gdstk
import klayout.db as kdb
import pytest

import damage

from retap.cells import core, pd, pump, startup
from retap.kits import get_kit
from retap.layout import sg13g2_core, sg13g2_rows
from retap.signoff import cdl, guard_ring_sg13g2, klayout_ihp
from retap.signoff import sg13g2 as flow

KIT = get_kit("sg13g2")
BLOCKS = {"pd": pd.phase_detector, "pump": pump.charge_pump, "startup": startup.startup}


def _layout(name, **kw):
    return sg13g2_rows.draw(KIT, BLOCKS[name](KIT), width=flow.ROW_WIDTH[name], **kw)


def _gate_count(gds):
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    act = kdb.Region(top.begin_shapes_rec(ly.layer(*KIT.layers["activ"])))
    poly = kdb.Region(top.begin_shapes_rec(ly.layer(*KIT.layers["gatpoly"])))
    return (act & poly).merged().count()


@pytest.mark.parametrize("name", list(BLOCKS))
def test_block_layout_follows_the_cell(tmp_path, name):
    cell = BLOCKS[name](KIT)
    gds = _layout(name).write(tmp_path / f"{name}.gds")
    lib = gdstk.read_gds(str(gds))
    (top,) = lib.top_level()
    assert {lb.text for lb in top.labels} == set(cell.pins)
    fingers = sum(len(u) for u in sg13g2_rows.units_of(cell))
    assert _gate_count(gds) == fingers
    assert guard_ring_sg13g2.check(KIT, gds, cell.name) == []
    assert guard_ring_sg13g2.enclosing(KIT, gds, cell.name) == []


def test_layout_is_reproducible(tmp_path):
    a = _layout("startup").write(tmp_path / "a.gds")
    b = _layout("startup").write(tmp_path / "b.gds")
    assert a.read_bytes()[100:] == b.read_bytes()[100:]  # past the header's time stamp


def test_open_rings_are_flagged(tmp_path):
    cell = BLOCKS["pd"](KIT)
    # a deliberate test bug (tests/damage.py): the detector's layout copy without its tap rings
    gds = damage.strip_tap_rings(KIT, _layout("pd").write(tmp_path / "pd.gds"), tmp_path / "open.gds", cell.name)
    problems = guard_ring_sg13g2.check(KIT, gds, cell.name)
    assert len(problems) == _gate_count(gds)
    assert guard_ring_sg13g2.enclosing(KIT, gds, cell.name)


def test_core_layout_fits_the_area_row(tmp_path):
    cell = core.core(KIT)
    L = sg13g2_core.draw(KIT, cell)
    gds = L.write(tmp_path / "core.gds")
    (top,) = gdstk.read_gds(str(gds)).top_level()
    (x0, y0), (x1, y1) = top.bounding_box()
    area = (x1 - x0) * (y1 - y0)
    print(f"\nSG13G2 core {x1 - x0:.1f} x {y1 - y0:.1f} um = {area:.0f} um2 "
          f"(limit {flow.core_area_limit_um2():.0f}); {L.info['pairs']} row pairs, {L.info['trunks']} trunks")
    assert abs(area - L.area_um2) < 1.0
    assert area <= flow.core_area_limit_um2()
    assert {lb.text for lb in top.labels} >= set(cell.pins)
    assert guard_ring_sg13g2.check(KIT, gds, cell.name) == []
    assert guard_ring_sg13g2.enclosing(KIT, gds, cell.name) == []


# ---- with the kit's decks ----------------------------------------------------------------------

def _tools():
    try:
        klayout_ihp.python_exe()
        KIT.root()
    except Exception as e:  # no kit or no KLayout Python here: a failure that names what is missing
        pytest.fail(f"SG13G2 sign-off tools missing: {e}", pytrace=False)


def _edit(gds, out, fn):
    """Deliberate test bug: writes a damaged copy of a layout (or view) to `out`/`dst`."""
    ly = kdb.Layout()
    ly.read(str(gds))
    fn(ly, ly.top_cell())
    ly.write(str(out))
    return out


def _erase(ly, top, layer, box):
    """Deliberate test bug, on a copy: ``box`` (um) taken out of ``layer`` in the (flat) top cell."""
    li = ly.layer(*KIT.layers[layer])
    reg = kdb.Region(top.shapes(li)) - kdb.Region(kdb.Box(*[round(v / ly.dbu) for v in box]))
    top.shapes(li).clear()
    top.shapes(li).insert(reg)


def _spacing_cut(gds, out):
    """Deliberate test bug, on a copy: a Metal1 bar 0.1 um (M1_b is 0.18) right of the guard ring's
    outer edge."""
    def fn(ly, top):
        (x0, y0, x1, y1) = [v * ly.dbu for v in (lambda b: (b.left, b.bottom, b.right, b.top))(top.bbox())]
        ym = (y0 + y1) / 2
        top.shapes(ly.layer(*KIT.layers["metal1"])).insert(
            kdb.Box(*[round(v / ly.dbu) for v in (x1 + 0.1, ym - 0.5, x1 + 0.4, ym + 0.5)]))
    return _edit(gds, out, fn)


def _cut_track(gds, out, L, net):
    """Deliberate test bug, on a copy: ``net``'s Metal3 track cut between two of its stubs in the
    pair where it has most."""
    best = None
    for pr in L.pairs:
        if net not in pr.track_y:
            continue
        xs = sorted(x for row in (pr.n, pr.p) for u in row.units
                    for t, x in ((u.nets[2], u.xs), (u.nets[0], u.xd), (u.nets[1], u.xg))
                    if t == net and not (x != u.xg and net == row.ring_net))
        if len(xs) >= 2 and (best is None or len(xs) > len(best[1])):
            best = (pr.track_y[net], xs)
    assert best, f"{net} has no track with two stubs"
    y, xs = best
    xc = (xs[0] + xs[1]) / 2

    return _edit(gds, out, lambda ly, top: _erase(ly, top, "metal3", (xc - 0.1, y - 0.3, xc + 0.1, y + 0.3)))


TIMES = {}


def _timed(name, fn, *a, **kw):
    t0 = time.monotonic()
    try:
        return fn(*a, **kw)
    finally:
        TIMES[name] = round(time.monotonic() - t0, 1)


def _short_tracks(gds, out, L, net):
    """Deliberate test bug, on a copy: a Metal3 bar from ``net``'s track to the next track up, where
    both run."""
    for pr in L.pairs:
        if net not in pr.track_y:
            continue
        y = pr.track_y[net]
        above = [(n, yy) for n, yy in pr.track_y.items() if yy > y + 1e-6]
        if not above:
            continue
        other, y2 = min(above, key=lambda t: t[1])
        a = max(pr.span[net][0], pr.span[other][0]) + 0.5
        b = min(pr.span[net][1], pr.span[other][1]) - 0.5
        if a < b:
            def fn(ly, top):
                top.shapes(ly.layer(*KIT.layers["metal3"])).insert(
                    kdb.Box(*[round(v / ly.dbu) for v in (a, y - 0.1, a + 0.2, y2 + 0.1)]))
            return _edit(gds, out, fn), other
    raise AssertionError(f"no neighbouring track of {net} to short")


def _cut_via4(gds, out, x, y):
    """Deliberate test bug, on a copy: remove the Via4s within 0.3 um of (x, y)."""
    return _edit(gds, out, lambda ly, top: _erase(ly, top, "via4", (x - 0.3, y - 0.3, x + 0.3, y + 0.3)))


@pytest.fixture(scope="module")
def signed(tmp_path_factory):
    _tools()
    d = tmp_path_factory.mktemp("sg13g2_loop")
    out = {"dir": d}
    pump_cell, core_cell = BLOCKS["pump"](KIT), core.core(KIT)
    L = _layout("pump")
    opened = _cut_track(L.write(d / "pump_ref.gds"), d / "pump_open.gds", L, "vctrl")
    shorted, out["short_with"] = _short_tracks(d / "pump_ref.gds", d / "pump_short.gds", L, "vctrl")
    pd_ref = _layout("pd").write(d / "pd_ref.gds")
    cut = _spacing_cut(pd_ref, d / "pd_cut.gds")
    # the layout's nMOS 0.6 um wide against a schematic that says 0.7 um: a size fault
    wide = cdl.write(KIT, pd.phase_detector(KIT, wn=0.7), d / "pd_wide.cdl")
    C = sg13g2_core.draw(KIT, core_cell)
    # pump-to-filter opened: the filter's top plate loses its Via4 down to vctrl
    core_open = _cut_via4(C.write(d / "core_ref.gds"), d / "core_open.gds", *C.info["island_via4"])
    nets = {c.name: cdl.write(KIT, c, d / f"{c.name}.cdl") for c in (pump_cell, core_cell)}

    def blocks():  # one block at a time: each runs DRC and LVS side by side
        for name in BLOCKS:
            layout = lambda kit, cell, name=name: _layout(name)  # noqa: E731
            out[name] = _timed(f"signoff {name}", flow.signoff, KIT, BLOCKS[name](KIT), outdir=d / name,
                               raise_on_fail=False, layout=layout, pex="wire_rc")
        # the core as `signoff --block core` does it: the kit's table's engine (wire-RC, see retap/kits/sg13g2.py)
        out["core"] = _timed("signoff core", flow.signoff, KIT, core_cell, outdir=d / "core", raise_on_fail=False,
                             layout=sg13g2_core.draw)

    def faults():  # beside them, one deck run at a time (three processes at most)
        # the spacing fault needs only the main rules (M1.b is one): the quick run
        out["drc_fault"] = _timed("drc spacing fault", klayout_ihp.run_drc, KIT, cut, "rt_pd", d / "f_drc",
                                  full=False)
        out["lvs_fault"] = _timed("lvs open pump vctrl", klayout_ihp.run_lvs, KIT, opened, nets[pump_cell.name],
                                  pump_cell.name, d / "f_lvs")
        out["lvs_size_fault"] = _timed("lvs size fault", klayout_ihp.run_lvs, KIT, pd_ref, wide, "rt_pd",
                                       d / "f_lvs_size")
        out["lvs_short_fault"] = _timed("lvs short pump vctrl", klayout_ihp.run_lvs, KIT, shorted,
                                        nets[pump_cell.name], pump_cell.name, d / "f_lvs_short")
        out["lvs_core_fault"] = _timed("lvs open pump-to-filter", klayout_ihp.run_lvs, KIT, core_open,
                                       nets[core_cell.name], core_cell.name, d / "f_lvs_core")

    with ThreadPoolExecutor(2) as ex:
        for f in [ex.submit(blocks), ex.submit(faults)]:
            f.result()
    print("\nSG13G2 loop-block step times (s):", json.dumps(TIMES),
          {n: out[n]["seconds"] for n in (*BLOCKS, "core")})
    return out


@pytest.mark.parametrize("name", [*BLOCKS, "core"])
def test_block_signs_off(signed, name, gate):
    r = signed[name]
    # run_drc.py without its antenna run (issue 18) is not yet the check the DRC row asks for;
    # LVS is: run_lvs.py deep and the block's ordered pin list (retap.signoff.pins)
    gate.figure("sg13g2", "drc_errors", f"{name} (run_drc.py {r['drc_rules']})", r["drc_errors"],
                source="layout, no antenna rules")
    gate.figure("sg13g2", "lvs_match", f"{name} (run_lvs.py deep, pin list held)",
                bool(r["lvs_match"] and r["lvs_pins_ok"]), source="layout")
    print(f"\n{name}: area {r['area_um2']} um2, R {r['pex_r_count']}, C {r['pex_c_count']}, steps {r['seconds']}")
    assert r["drc_rules"] == "full"
    assert r["drc_errors"] == 0, r["drc_by_rule"]
    assert r["lvs_match"] and r["lvs_pins_ok"] is True and r["lvs_pin_problems"] == [], r["lvs_outcome"]
    assert r["pex_r_count"] > 0 and r["pex_c_count"] > 0
    assert r["guard_ring"], r["guard_ring_problems"]
    assert r["passed"] and not r["failures"]
    on_disk = json.loads((signed["dir"] / name / "signoff.json").read_text())
    for key in ("drc_errors", "lvs_match", "pex_r_count", "pex_c_count", "area_um2"):
        assert on_disk[key] == r[key]
    if name == "core":
        gate.item("ci.laid_out_whole", "sg13g2", True, detail=f"core drawn whole, {r['area_um2']} um2, signed off")


def test_core_area_is_held_against_the_spec_row(signed, gate):
    r = signed["core"]
    (top,) = gdstk.read_gds(r["gds"]).top_level()
    (x0, y0), (x1, y1) = top.bounding_box()
    measured = (x1 - x0) * (y1 - y0)  # the GDS read back, not the generator's own figure
    print(f"\nSG13G2 core area {measured:.0f} um2, limit {r['area_limit_um2']:.0f} um2")
    gate.figure("sg13g2", "core_area", "layout (starved core)", measured * 1e-6, source="layout")
    assert abs(measured - r["area_um2"]) < 0.01
    assert r["area_within_spec"] is True
    assert measured <= flow.core_area_limit_um2()


def test_spacing_cut_fails_drc(signed, gate):
    d = signed["drc_fault"]
    gate.fault("spacing_cut", "sg13g2", "drc", d.errors > 0 and "M1.b" in d.by_rule, level="layout",
               detail=f"detector M1 bar 0.1 um from the ring: {d.errors} errors")
    assert d.errors > 0 and "M1.b" in d.by_rule, d.by_rule


GATE_FAULT = {"lvs_fault": ("net_opened_layout", "pump vctrl track cut"),
              "lvs_short_fault": ("net_shorted_layout", "pump vctrl track shorted to its neighbour"),
              "lvs_core_fault": ("net_opened_layout", "core pump-to-filter Via4 removed"),
              "lvs_size_fault": ("device_missized_layout", "detector nMOS 0.6 um in layout vs 0.7 um")}


def _unnamed(signed, fault) -> list:
    """What the report of `fault` does not say about it (empty: it names the planted net or
    devices): the cut vctrl beside the piece cut off it, both nets of the short, the detector's
    nMOS at both widths."""
    v = signed[fault]
    if fault == "lvs_size_fault":
        return v.unnamed_resizes(pd.phase_detector(KIT), pd.phase_detector(KIT, wn=0.7))
    inst, _, net = signed["short_with"].partition("_")  # the flat name of the net in instance `inst`
    nets = ("vctrl", f"{inst}.{net}") if fault == "lvs_short_fault" else ("vctrl",)
    out = [f"{n} not named" for n in nets if not v.net_named(n)]
    if fault != "lvs_short_fault" and not [n for n in v.nets if n[2] is None]:
        out.append("no layout net without a schematic counterpart (the piece cut off)")
    return out


@pytest.mark.parametrize("fault", ["lvs_fault", "lvs_short_fault", "lvs_core_fault", "lvs_size_fault"])
def test_opened_shorted_or_resized_fails_lvs(signed, fault, gate):
    v = signed[fault]
    unnamed = _unnamed(signed, fault)
    gate.fault(GATE_FAULT[fault][0], "sg13g2", "lvs", not v.match and "FAIL" in v.outcome and not unnamed,
               level="layout", detail=GATE_FAULT[fault][1])
    assert not v.match and "FAIL" in v.outcome
    assert unnamed == [], (unnamed, v.nets[:20], v.devices[:20])


@pytest.mark.slow("part.extraction")
def test_detector_extracts_with_klayout_pex(tmp_path):
    """The `signoff` command's engine on a block: klayout-pex 2.5D R and C (about 2 min)."""
    _tools()
    r = flow.signoff(KIT, BLOCKS["pd"](KIT), outdir=tmp_path / "pd", raise_on_fail=False,
                     layout=lambda kit, cell: _layout("pd"))
    print(f"\npd with kpex: R {r['pex_r_count']}, C {r['pex_c_count']}, steps {r['seconds']} ({r['pex_engine']})")
    assert (r["pex_engine"], r["pex_level"]) == ("kpex", "extracted"), r["pex_tool"]
    assert r["passed"], r["failures"]
    assert r["pex_r_count"] > 100 and r["pex_c_count"] > 100
