"""SG13G2 layouts of the differential and regulated delay cells (retap.layout.sg13g2_cells on
the row-pair placer): their blocks and 32-tap lines follow the Cell, keep every device in a
ring and the line in a guard ring, and sign off on the kit's DRC and LVS.

Default run: sign-off of both stages, and LVS faults planted in a stage and in the regulated
bias (a changed width, a changed resistor length, a short) must be caught; about a minute of
wall time on two cores. The other blocks and the whole lines are the slow form.
"""
from __future__ import annotations

import json
from collections import Counter
from concurrent.futures import ThreadPoolExecutor

import klayout.db as kdb
import pytest

import damage

from retap.cells import diff, line, regulated
from retap.kits import get_kit
from retap.layout import sg13g2_cells, sg13g2_rows
from retap.layout.flatten import flatten
from retap.signoff import cdl, guard_ring_sg13g2, klayout_ihp
from retap.signoff import sg13g2 as flow

KIT = get_kit("sg13g2")
LINES = {"diff": line.line(KIT, diff), "regulated": line.line(KIT, regulated)}


def _tools():
    try:
        klayout_ihp.python_exe()
        KIT.root()
    except Exception as e:  # no kit or no KLayout Python here: a failure that names what is missing
        pytest.fail(f"SG13G2 sign-off tools missing: {e}", pytrace=False)


def _layer_boxes(gds, layer):
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    reg = kdb.Region(top.begin_shapes_rec(ly.layer(*KIT.layers[layer]))).merged()
    return [(b.width() * ly.dbu, b.height() * ly.dbu) for b in (p.bbox() for p in reg.each())]


@pytest.mark.parametrize("fam", ["diff", "regulated"])
def test_line_draws_every_device_of_the_cell(fam, tmp_path):
    """Every resistor at the length its Device carries (the interpolator's four unequal ones),
    every transistor finger, dummies included."""
    cell = LINES[fam]
    gds = sg13g2_cells.draw_line(KIT, cell, family=fam).write(tmp_path / "l.gds")
    flat = flatten(cell)
    want = Counter(round(d.l, 3) for d in flat.devices if d.role == "res" for _ in range(d.m))
    # a horizontal rppd: PolyRes exactly the body, l along x
    got = Counter(round(w, 3) for w, h in _layer_boxes(gds, "polyres"))
    assert got == want
    assert len(set(want)) >= 4  # the segment's unequal split is what is drawn
    # every finger drawn: total gate width on the GDS is the Cell's total W
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    R = {n: kdb.Region(top.begin_shapes_rec(ly.layer(*KIT.layers[n]))).merged() for n in ("activ", "gatpoly")}
    gates = [p.bbox() for p in (R["activ"] & R["gatpoly"]).each()]
    w_total = sum(d.w * d.nf * d.m for d in flat.devices if d.role in ("nmos", "pmos"))
    assert sum(b.height() for b in gates) * ly.dbu == pytest.approx(w_total, abs=1e-3)


def test_chain_order_keeps_every_instance():
    for fam, cell in LINES.items():
        for chunk in (None, 5):
            o = sg13g2_cells._chain_order(cell, chunk)
            assert sorted(i.name for i in o.instances) == sorted(i.name for i in cell.instances)
            assert cdl.cdl(KIT, o).count("\n") == cdl.cdl(KIT, cell).count("\n")
    # stage k, its converter and its segment side by side (diff)
    names = [i.name for i in sg13g2_cells._chain_order(LINES["diff"]).instances]
    k = names.index("S3")
    assert names[k:k + 3] == ["S3", "CS3", "I4"]


def test_regulated_line_puts_stages_and_segments_on_their_own_wells():
    L = sg13g2_cells.draw_line(KIT, LINES["regulated"], family="regulated")
    bodies = {p.p.ring_net for p in L.pairs}
    assert bodies == {"vreg", "vdd"}
    for p in L.pairs:  # every pMOS of a pair on its P row's body net
        assert {u.nets[3] for u in p.p.units} <= {p.p.ring_net}


@pytest.mark.parametrize("fam", ["diff", "regulated"])
def test_guard_ring_around_the_line(fam, tmp_path):
    cell = LINES[fam]
    good = sg13g2_cells.draw_line(KIT, cell, family=fam).write(tmp_path / "good.gds")
    assert guard_ring_sg13g2.enclosing(KIT, good, cell.name) == []
    assert guard_ring_sg13g2.check(KIT, good, cell.name) == []
    # deliberate test bugs (tests/damage.py): copies without the outer ring, or without any
    bare = damage.strip_tap_rings(KIT, good, tmp_path / "bare.gds", cell.name, which="outer")
    assert guard_ring_sg13g2.enclosing(KIT, bare, cell.name) == ["no closed ptap ring surrounds the whole block"]
    open_ = damage.strip_tap_rings(KIT, good, tmp_path / "open.gds", cell.name)
    assert guard_ring_sg13g2.check(KIT, open_, cell.name)


def _short(gds, out, net_a, net_b, pair):
    """Deliberate test bug, on a copy: a Metal3 bar across the tracks of two nets, where both
    tracks run."""
    (a0, a1), (b0, b1) = pair.span[net_a], pair.span[net_b]
    x = (max(a0, b0) + min(a1, b1)) / 2
    assert max(a0, b0) <= min(a1, b1), "the two tracks do not overlap"
    ya, yb = pair.track_y[net_a], pair.track_y[net_b]
    ly = kdb.Layout()
    ly.read(str(gds))
    li = ly.layer(*KIT.layers["metal3"])
    ly.top_cell().shapes(li).insert(kdb.DBox(x - 0.1, min(ya, yb) - 0.1, x + 0.1, max(ya, yb) + 0.1))
    ly.write(str(out))
    return out


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    _tools()
    d = tmp_path_factory.mktemp("sg13g2_cells")
    blocks = sg13g2_cells.blocks(KIT, lines=False)
    jobs = {}
    with ThreadPoolExecutor(2) as ex:
        for n in ("diff_stage", "reg_stage"):
            c, lay = blocks[n]
            jobs[n] = ex.submit(flow.signoff, KIT, c, layout=lay, outdir=d / n, raise_on_fail=False)
        # planted faults, each against a layout drawn from the unchanged Cell
        st, lay = blocks["diff_stage"]
        gds = lay(KIT, st).write(d / "st" / "diff_stage.gds")
        wrong_w = cdl.write(KIT, diff.stage(KIT, w_pair=0.6), d / "st" / "w.cdl")
        jobs["width"] = ex.submit(klayout_ihp.run_lvs, KIT, gds, wrong_w, st.name, d / "lvs_w")
        shorted = _short(gds, d / "st" / "short.gds", "outp", "outn", lay(KIT, st).pairs[0])
        good = cdl.write(KIT, st, d / "st" / "good.cdl")
        jobs["short"] = ex.submit(klayout_ihp.run_lvs, KIT, shorted, good, st.name, d / "lvs_short")
        bi, lay = blocks["reg_bias"]
        bgds = lay(KIT, bi).write(d / "bi" / "reg_bias.gds")
        long_r = cdl.write(KIT, regulated.bias(KIT, l_rb=150.0), d / "bi" / "r.cdl")
        jobs["res_length"] = ex.submit(klayout_ihp.run_lvs, KIT, bgds, long_r, bi.name, d / "lvs_r")
        return {k: f.result() for k, f in jobs.items()}


@pytest.mark.parametrize("name", ["diff_stage", "reg_stage"])
def test_stage_signs_off(runs, name):
    r = runs[name]
    assert r["failures"] == [] and r["passed"]
    assert r["drc_errors"] == 0 and r["drc_rules"] == "full"
    assert r["lvs_match"] is True
    assert r["pex_r_count"] > 0 and r["pex_c_count"] > 0
    assert r["guard_ring"] is True
    assert 20 < r["area_um2"] < 400


@pytest.mark.parametrize("fault", ["width", "short", "res_length"])
def test_lvs_catches_planted_faults(runs, fault):
    """Each fault fails LVS and the report names it: the input pair at both widths, the net
    that joins outp and outn, the bias resistor at both lengths."""
    r = runs[fault]
    assert r.match is False, r.outcome
    if fault == "width":
        assert r.unnamed_resizes(diff.stage(KIT), diff.stage(KIT, w_pair=0.6)) == []
    elif fault == "short":  # one layout net holding both labels, matched to no schematic net
        assert [n for n in r.net_named("outp") if n[1] and set(n[1].split(",")) == {"outp", "outn"}], r.nets
    else:
        assert r.unnamed_resizes(regulated.bias(KIT), regulated.bias(KIT, l_rb=150.0)) == []


@pytest.mark.slow("part.layout_generators")
@pytest.mark.parametrize("name", ["diff_bias", "diff_tap", "diff_split", "reg_bias", "interp_segment",
                                  "diff_stage_line32", "reg_stage_line32"])
def test_block_signs_off(name, tmp_path):
    """The whole form: every other block (1-2 min each) and both 32-tap lines (kpex: 14 and
    31 min)."""
    _tools()
    c, lay = sg13g2_cells.blocks(KIT)[name]
    r = flow.signoff(KIT, c, layout=lay, outdir=tmp_path, name=name)  # the kit's table's engine, no time limit
    saved = json.loads((tmp_path / "signoff.json").read_text())
    assert saved["passed"] and r["drc_errors"] == 0 and r["lvs_match"]
    assert r["pex_r_count"] > 0 and r["pex_c_count"] > 0 and r["guard_ring"]
    # the engine the kit's table names (kpex: measured 14 and 31 min on the lines), and its level
    rule = KIT.pex_rule(name)
    assert (r["pex_engine"], r["pex_level"]) == (rule["engine"], rule["level"]), r["pex_tool"]
    assert saved["pex_engine"] == rule["engine"] and saved["pex_level"] == rule["level"]
