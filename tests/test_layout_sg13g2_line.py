"""The compact SG13G2 delay line (retap.layout.sg13g2_line): tiles in mirrored serpentine rows.

Without tools: it follows the line Cell (pins, sizes, dummies, chain), stays on grid, and the
guard-ring check sees the row rings and misses them when they are left open. With the kit's
decks: a 4-tap line drawn by the same tiling code as the 32-tap one signs off (full DRC deck,
LVS against the Cell's CDL, klayout-pex R/C); LVS catches a changed size and an opened jumper.
The 32-tap sign-off is the slow form.
"""
from __future__ import annotations

import json
import os
import re
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor

import gdstk
import klayout.db as kdb
import pytest

import damage

from retap.cells import line, starved
from retap.cells.base import Cell, netlist
from retap.errors import InputError
from retap.kits import get_kit
from retap.layout import sg13g2_blocks, sg13g2_line
from retap.signoff import cdl, guard_ring_sg13g2, klayout_ihp
from retap.signoff import sg13g2 as flow

KIT = get_kit("sg13g2")


def _line(n, **sizes):
    return line.line(KIT, starved, n_taps=n, sizes=sizes or None)


def _flat_labels(gds):
    lib = gdstk.read_gds(str(gds))
    top = lib.top_level()[0]
    return {lb.text: lb for lb in top.labels}


def test_line_layout_follows_the_cell(tmp_path):
    cell = _line(4)
    L = sg13g2_line.draw(KIT, cell, per_row=4)
    gds = L.write(tmp_path / "l.gds")
    # every pin is labelled once, on a layer the LVS deck reads
    labels = _flat_labels(gds)
    assert set(labels) == set(cell.pins)
    readable = {KIT.layers[f"metal{k}_label"] for k in (1, 3, 4)}
    assert all((lb.layer, lb.texttype) in readable for lb in labels.values())
    # 4 taps + 2 dummies each end = 8 stages: 7 stage+segment tiles, 1 stage-only, 1 bias
    lib = gdstk.read_gds(str(gds))
    refs = [r for r in lib.top_level()[0].references]
    names = [r.cell.name for r in refs]
    assert names.count(f"{cell.name}_tile") == 7
    assert names.count(f"{cell.name}_tile_end") == 1
    assert names.count(f"{cell.name}_bias") == 1
    # the second row runs the other way: its tiles are mirrored
    mirrored = [r for r in refs if r.x_reflection and r.cell.name.endswith("_tile")]
    assert len(mirrored) == 3
    assert L.nrows == 2


@pytest.mark.parametrize("fold, shrink", [(False, 4.0), (True, 2.0)])
def test_tile_sizes_come_from_the_stage(fold, shrink):
    """The P band is as tall as MPS (half of it when each device is drawn as two fingers)."""
    a = sg13g2_line.draw(KIT, _line(4), per_row=4, fold=fold)
    b = sg13g2_line.draw(KIT, _line(4, wps=4.0), per_row=4, fold=fold)
    assert a.fold is fold and b.fold is fold
    assert b.tile_h == pytest.approx(a.tile_h - shrink, abs=1e-6)
    assert b.area_um2 < a.area_um2


def test_default_picks_the_smaller_drawing():
    cell = _line(8)
    best = sg13g2_line.draw(KIT, cell)
    for fold in (False, True):
        for per_row in (3, 4, 6):
            assert best.area_um2 <= sg13g2_line.draw(KIT, cell, per_row=per_row, fold=fold).area_um2 + 1e-6
    with pytest.raises(InputError):  # 0.5 um fingers of a 0.5 um switch would be too narrow
        sg13g2_line.draw(KIT, _line(2, wn=0.5), per_row=2, fold=True)


def test_on_grid(tmp_path):
    gds = sg13g2_line.draw(KIT, _line(4), per_row=4).write(tmp_path / "g.gds")
    lib = gdstk.read_gds(str(gds))
    g = KIT.rules["grid"]
    off = [(c.name, x, y) for c in lib.cells for p in c.polygons for x, y in p.points
           if abs(round(x / g) * g - x) > 1e-6 or abs(round(y / g) * g - y) > 1e-6]
    assert not off[:5]


def test_other_cells_are_refused():
    inv = sg13g2_blocks.inverter(KIT)
    with pytest.raises(InputError):
        sg13g2_line._stage_sizes(inv)
    with pytest.raises(InputError):
        sg13g2_line._chain(Cell("empty", ("a",)))


def test_uneven_string_folds_into_the_ladder_of_the_equal_one():
    """The default (weighted) string in the ladder's four rows: R3, longer than a row, cut into
    pieces on neighbouring rows (the LVS deck merges them again), R0 and R1 sharing a row and a
    head; the tile as wide as with four equal resistors of the same total."""
    from retap.cells import interp
    from retap.layout import sg13g2_slice as sl
    seg = sg13g2_line._seg_sizes(interp.segment(KIT))
    assert len(set(seg["rls"])) == 4
    a = sg13g2_line.draw(KIT, _line(4), per_row=4)
    b = sg13g2_line.draw(KIT, line.line(KIT, starved, n_taps=4, interp_sizes={"rls": None}), per_row=4)
    plan, equal = a.ladder, b.ladder
    assert len(plan.rows) == sl.LADDER_ROWS
    for i, L in enumerate(seg["rls"]):
        assert sum(p for j, p in (x for row in plan.rows for x in row) if j == i) == pytest.approx(L, abs=1e-9)
    assert min(p for row in plan.rows for _, p in row) >= min(min(seg["rls"]), 2.0)
    names = [n for k in range(len(plan.rows)) for n in plan.heads(k) if n is not None]
    assert set(names) == {0, 1, 2, 3, 4}  # every node a head a Metal2 line can leave from
    assert equal.gaps() == (sl.RES_SPACE,) * 3 and all(len(r) == 1 for r in equal.rows)
    # as wide; taller only by the wider gaps between rows whose bodies do not line up
    assert a.tile_w == pytest.approx(b.tile_w)
    assert a.tile_h == pytest.approx(b.tile_h + sum(plan.gaps()) - sum(equal.gaps()))
    with pytest.raises(InputError):  # a tap resistor in front of the string: not this ladder
        sg13g2_line._seg_sizes(interp.segment(KIT, rl0=2.0))


def test_32_tap_line_is_compact():
    L = sg13g2_line.draw(KIT, _line(32))
    x0, y0, x1, y1 = L.bbox()
    print(f"\n32-tap line: {L.area_um2} um2 ({x1 - x0:.1f} x {y1 - y0:.1f} um), {L.nrows} rows of {L.per_row}, "
          f"tile {L.tile_w:.2f} x {L.tile_h:.2f} um, folded {L.fold}")
    assert L.area_um2 <= 8000
    assert L.nrows * L.per_row >= 36


def _cut(gds, out, layer, box):
    """Deliberate test bug: writes a damaged copy of a layout (or view) to `out`/`dst`."""
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    li = ly.layer(*KIT.layers[layer])
    reg = kdb.Region(top.begin_shapes_rec(li)).merged() - kdb.Region(kdb.Box(*[round(v / ly.dbu) for v in box]))
    top.flatten(True)
    top.shapes(li).clear()
    top.shapes(li).insert(reg)
    ly.write(str(out))
    return out


def test_guard_ring_check_sees_the_line_rings(tmp_path, gate):
    cell = _line(4)
    good = sg13g2_line.draw(KIT, cell, per_row=4).write(tmp_path / "good.gds")
    assert guard_ring_sg13g2.check(KIT, good, cell.name) == []
    # deliberate test bugs (tests/damage.py): copies without rings, or with one side cut
    open_ = damage.strip_tap_rings(KIT, good, tmp_path / "open.gds", cell.name)
    problems = guard_ring_sg13g2.check(KIT, open_, cell.name)
    assert len(problems) >= 8 * 8  # every transistor of every stage
    # one ring side cut through: that row's devices lose their ring, the other row keeps it
    y = sg13g2_line.draw(KIT, cell, per_row=4).rows[0]
    x0 = -sg13g2_line.SIDE[1] - 0.1
    cut = _cut(good, tmp_path / "cut.gds", "activ", (x0, y + 1.0, x0 + 0.5, y + 1.4))
    p_cut = guard_ring_sg13g2.check(KIT, cut, cell.name)
    assert 0 < len(p_cut) < len(problems)
    assert all("ring" in p for p in p_cut)
    gate.item("guard_ring", "sg13g2", True, detail=f"line rings seen; without rings {len(problems)} problems, "
                                                   f"one side cut {len(p_cut)}")


def test_guard_ring_around_the_whole_line(tmp_path):
    """Row rings guard each device; one more ptap ring encloses the line, and its absence is flagged."""
    cell = _line(4)
    good = sg13g2_line.draw(KIT, cell, per_row=4).write(tmp_path / "good.gds")
    assert guard_ring_sg13g2.enclosing(KIT, good, cell.name) == []
    # deliberate test bugs (tests/damage.py): copies without the outer ring, or without any
    bare = damage.strip_tap_rings(KIT, good, tmp_path / "bare.gds", cell.name, which="outer")
    assert guard_ring_sg13g2.check(KIT, bare, cell.name) == []  # every device still in its row's ring
    assert guard_ring_sg13g2.enclosing(KIT, bare, cell.name) == ["no closed ptap ring surrounds the whole block"]
    # with every ring left open there is no enclosing ring either
    assert guard_ring_sg13g2.enclosing(KIT, damage.strip_tap_rings(KIT, good, tmp_path / "open.gds", cell.name),
                                       cell.name)


# ---- with the kit's decks -------------------------------------------------------------------

TIMES = {}


def _timed(name, fn, *a, **kw):
    t0 = time.monotonic()
    try:
        return fn(*a, **kw)
    finally:
        TIMES[name] = round(time.monotonic() - t0, 1)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    try:
        klayout_ihp.python_exe()
        KIT.root()
    except Exception as e:  # no kit or no KLayout Python here: a failure that names what is missing
        pytest.fail(f"SG13G2 sign-off tools missing: {e}", pytrace=False)
    d = tmp_path_factory.mktemp("sg13g2_line")
    cell = _line(4)
    L = sg13g2_line.draw(KIT, cell)
    gds = L.write(d / "ref.gds")
    # a jumper between the rows opened: the chain breaks at the row turn
    ly = kdb.Layout()
    ly.read(str(gds))
    m5 = kdb.Region(ly.top_cell().begin_shapes_rec(ly.layer(*KIT.layers["metal5"])))
    jb = next(m5.each()).bbox()
    xm, ym = (jb.left + jb.right) / 2 * ly.dbu, (jb.bottom + jb.top) / 2 * ly.dbu
    opened = _cut(gds, d / "open.gds", "metal5", (xm - 0.5, ym - 0.5, xm + 0.5, ym + 0.5))
    good_cdl = cdl.write(KIT, cell, d / "good.cdl")
    bad_cdl = cdl.write(KIT, _line(4, wns=3.0), d / "bad.cdl")
    with ThreadPoolExecutor(3) as ex:
        jobs = {
            "line4": ex.submit(_timed, "signoff line4", flow.signoff, KIT, cell, outdir=d / "line4",
                               raise_on_fail=False, layout=sg13g2_line.draw),
            "size": ex.submit(_timed, "lvs size fault", klayout_ihp.run_lvs, KIT, gds, bad_cdl, cell.name,
                              d / "f_size"),
            "open": ex.submit(_timed, "lvs open jumper", klayout_ihp.run_lvs, KIT, opened, good_cdl, cell.name,
                              d / "f_open"),
        }
        out = {k: f.result() for k, f in jobs.items()}
    out["dir"], out["per_row"] = d, L.per_row
    print("\nSG13G2 line sign-off step times (s):", json.dumps(TIMES), "flow:", out["line4"]["seconds"])
    return out


def test_short_line_signs_off(runs):
    r = runs["line4"]
    print(f"\n4-tap line: area {r['area_um2']} um2, R {r['pex_r_count']}, C {r['pex_c_count']} ({r['pex_engine']})")
    assert r["drc_rules"] == "full"
    assert r["drc_errors"] == 0, r["drc_by_rule"]
    assert r["lvs_match"], r["lvs_outcome"]
    assert r["pex_r_count"] > 0 and r["pex_c_count"] > 0
    assert r["guard_ring"], r["guard_ring_problems"]
    assert r["passed"]
    assert json.loads((runs["dir"] / "line4" / "signoff.json").read_text())["passed"] is True


@pytest.mark.parametrize("fault", ["size", "open"])
def test_lvs_catches_line_faults(runs, fault):
    """Each fault fails LVS and the report names it: every stage's starving nMOS at both
    widths; the chain node the opened jumper carries from the first row to the second, beside
    the piece cut off it."""
    r = runs[fault]
    assert not r.match
    assert "FAIL" in r.outcome
    if fault == "size":
        assert r.unnamed_resizes(_line(4), _line(4, wns=3.0)) == []
    else:
        stages = [i for i in _line(4).instances if i.name[:1] in "DS" and i.name[1:].isdigit()]
        turn = stages[runs["per_row"] - 1].nets[1]  # the last stage of the first row drives it
        assert r.net_named(turn) and [n for n in r.nets if n[2] is None], (turn, r.nets)


@pytest.mark.slow("part.layout_generators", "tap_delay_headroom")
def test_32_tap_line_signs_off(tmp_path):
    klayout_ihp.python_exe()  # ToolMissing names PYTHON_EXE or the klayout module
    cell = _line(32)
    t0 = time.monotonic()
    r = flow.signoff(KIT, cell, outdir=tmp_path / "line32", raise_on_fail=False, layout=sg13g2_line.draw)
    print(f"\n32-tap line sign-off: {time.monotonic() - t0:.0f} s, steps {r['seconds']}, area {r['area_um2']} um2, "
          f"R {r['pex_r_count']}, C {r['pex_c_count']}")
    assert r["passed"], r["failures"]
    assert r["area_um2"] <= 8000


def _tap_delay(deck_dir, include, pins, cell, vctrl=0.7):
    """Falling-edge delay sub0 -> sub4 (one tap) after a rising input edge."""
    deck_dir.mkdir(parents=True, exist_ok=True)
    (deck_dir / ".spiceinit").write_text(KIT.spiceinit())
    conn = {"vss": "0"}
    text = "\n".join([
        "* one tap of the line", *KIT.model_lines(KIT.typical()), f".include {include}",
        "Vdd vdd 0 1.2", f"Vc vctrl 0 {vctrl}", "Vin inp 0 pulse(0 1.2 0.2n 30p 30p 3n 6n)",
        f"Xl {' '.join(conn.get(p, p) for p in pins)} {cell.name}", ".tran 5p 1.5n", ".option reltol=1e-4",
        ".control", "run", "meas tran tap trig v(sub0) val=0.6 fall=1 targ v(sub4) val=0.6 fall=1", "quit",
        ".endc", ".end"])
    (deck_dir / "tb.cir").write_text(text + "\n")
    # no time limit (the kpex netlist's 1.5 ns took 175-240 s on a quiet machine, past 600 s on a loaded one)
    p = subprocess.run(["ngspice", "-b", "tb.cir"], cwd=deck_dir, capture_output=True, text=True,
                       stdin=subprocess.DEVNULL, env=dict(os.environ, **KIT.model.get("env", {})))
    m = re.search(r"^tap\s*=\s*([-+0-9.eE]+)", p.stdout, re.M)
    assert m, p.stdout[-2000:] + p.stderr[-2000:]
    return float(m.group(1))


def test_extracted_line_runs_slower_than_its_schematic(runs):
    """The kpex netlist of the 4-tap line simulates with the kit's models; its wiring adds delay."""
    r = runs["line4"]
    assert (r["pex_engine"], r["pex_level"]) == ("kpex", "extracted"), r["pex_tool"]
    cell = _line(4)
    d = runs["dir"]
    (d / "sch.spice").write_text(netlist(KIT, cell))
    t_sch = _tap_delay(d / "sim_sch", d / "sch.spice", cell.pins, cell)
    t_pex = _tap_delay(d / "sim_pex", r["pex_netlist"], tuple(r["pex_ports"]), cell)
    print(f"\ntap delay at vctrl 0.7 V, tt: schematic {t_sch * 1e12:.1f} ps, extracted {t_pex * 1e12:.1f} ps")
    assert 20e-12 < t_sch < t_pex < 2 * t_sch


@pytest.mark.slow("part.layout_generators")
@pytest.mark.parametrize("n, per_row, fold, sizes, interp_sizes", [
    (5, 2, False, {"wps": 5.0, "wns": 2.5, "wp": 1.8, "wn": 0.9, "lps": 0.5, "lns": 0.5},
     {"rl": 6.0, "rls": None, "wbp": 0.8, "wbn": 0.4}),
    (3, None, True, {"lp": 0.2, "ln": 0.2, "wpb": 3.0, "wnb": 1.5}, {"rl": 12.0, "rls": None, "rw": 1.0}),
    (6, 3, None, {"wps": 3.0, "wns": 1.5}, {"rls": (1.0, 6.0, 2.5, 12.0), "rw": 2.0}),
    (4, 4, False, {}, {}),
])
def test_tiling_stays_clean_over_sizes(tmp_path, n, per_row, fold, sizes, interp_sizes):
    """Other stage, interpolator and row sizes than the defaults, folded or not: still DRC-clean
    and matched."""
    klayout_ihp.python_exe()  # ToolMissing names PYTHON_EXE or the klayout module
    cell = line.line(KIT, starved, n_taps=n, sizes=sizes, interp_sizes=interp_sizes)
    gds = sg13g2_line.draw(KIT, cell, per_row=per_row, fold=fold).write(tmp_path / "l.gds")
    net = cdl.write(KIT, cell, tmp_path / "l.cdl")
    with ThreadPoolExecutor(2) as ex:
        fd = ex.submit(klayout_ihp.run_drc, KIT, gds, cell.name, tmp_path / "drc", full=True)
        fl = ex.submit(klayout_ihp.run_lvs, KIT, gds, net, cell.name, tmp_path / "lvs")
        d, v = fd.result(), fl.result()
    assert d.errors == 0, d.by_rule
    assert v.match, v.outcome
