"""SG13G2 sign-off flow on real tools: the kit's KLayout DRC (full rules) and LVS, klayout-pex.

The inverter and the current-starved stage with its bias mirror must come out DRC-clean, LVS
matched and with R and C extracted; the extracted netlist must simulate in ngspice with the
kit's models. Planted faults (a spacing cut, a changed width, a short, an open) must be caught.
All tool runs start at once from one fixture: about a minute of wall time on two cores.
"""
from __future__ import annotations

import json
import os
import re
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as kdb
import pytest

import damage

from retap.errors import ToolMissing
from retap.kits import get_kit
from retap.layout import sg13g2_blocks, sg13g2_cell
from retap.signoff import cdl, klayout_ihp, kpex
from retap.signoff import sg13g2 as flow

KIT = get_kit("sg13g2")
TIMES = {}


def _timed(name, fn, *a, **kw):
    t0 = time.monotonic()
    try:
        return fn(*a, **kw)
    finally:
        TIMES[name] = round(time.monotonic() - t0, 1)


def _edit(gds, out, layer, add=(), cut=()):
    """Deliberate test bug: writes a damaged copy of a layout (or view) to `out`/`dst`."""
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    li = ly.layer(*KIT.layers[layer])
    reg = kdb.Region(top.shapes(li))
    for b in add:
        reg += kdb.Region(kdb.Box(*[round(v / ly.dbu) for v in b]))
    for b in cut:
        reg -= kdb.Region(kdb.Box(*[round(v / ly.dbu) for v in b]))
    top.shapes(li).clear()
    top.shapes(li).insert(reg.merged())
    ly.write(str(out))
    return out


def _expect_failure(cell, outdir):
    try:
        # a deliberate test bug (tests/damage.py): the block's layout written without its tap rings
        flow.signoff(KIT, cell, outdir=outdir,
                     layout=lambda kit, c: damage.Damaged(sg13g2_cell.draw(kit, c),
                                                          lambda p: damage.strip_tap_rings(kit, p, p, c.name)))
    except flow.SignoffFailed as e:
        return {"error": e, "json": json.loads((outdir / "signoff.json").read_text())}
    return None


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    try:
        klayout_ihp.python_exe()
        KIT.root()
    except Exception as e:  # no kit or no KLayout Python here: a failure that names what is missing
        pytest.fail(f"SG13G2 sign-off tools missing: {e}", pytrace=False)
    d = tmp_path_factory.mktemp("sg13g2_signoff")
    inv = sg13g2_blocks.inverter(KIT)
    stage = sg13g2_blocks.starved_with_bias(KIT)
    dw = sg13g2_cell.draw(KIT, inv)
    gds = d / "inv.gds"
    dw.write(gds)
    good_cdl = cdl.write(KIT, inv, d / "inv.cdl")
    t = dw.tracks
    ra = [a.x for a in dw.accesses if a.net == "y"]
    ga = [a.x for a in dw.accesses if a.net == "a"]
    xm = (max(min(ra), min(ga)) + min(max(ra), max(ga))) / 2
    x0 = dw.bbox(("metal1",))[0]
    faults = {
        # a Metal1 patch 0.1 um beside the leftmost Metal1 (M1_b is 0.18)
        "spacing": _edit(gds, d / "spacing.gds", "metal1", add=[(x0 - 0.4, 1.0, x0 - 0.1, 1.5)]),
        "short": _edit(gds, d / "short.gds", "metal4", add=[(xm - 0.15, t["a"], xm + 0.15, t["y"])]),
        "open": _edit(gds, d / "open.gds", "metal4",
                      cut=[((ra[0] + ra[1]) / 2 - 0.15, t["y"] - 0.3, (ra[0] + ra[1]) / 2 + 0.15, t["y"] + 0.3)]),
    }
    wide_cdl = cdl.write(KIT, sg13g2_blocks.inverter(KIT, wn=0.7), d / "inv_wide.cdl")
    with ThreadPoolExecutor(8) as ex:
        jobs = {
            "inv": ex.submit(_timed, "signoff inv", flow.signoff, KIT, inv, outdir=d / "inv", raise_on_fail=False),
            "stage": ex.submit(_timed, "signoff starved_stage_bias", flow.signoff, KIT, stage,
                               outdir=d / "stage", raise_on_fail=False),
            "unguarded": ex.submit(_timed, "signoff inv without rings (main rules)", _expect_failure, inv,
                                   d / "unguarded"),
            "drc_spacing": ex.submit(_timed, "drc spacing fault (main rules)", klayout_ihp.run_drc, KIT,
                                     faults["spacing"], "inv", d / "f_spacing", full=False),
            "lvs_width": ex.submit(_timed, "lvs width fault", klayout_ihp.run_lvs, KIT, gds, wide_cdl, "inv",
                                   d / "f_width"),
            "lvs_short": ex.submit(_timed, "lvs short fault", klayout_ihp.run_lvs, KIT, faults["short"], good_cdl,
                                   "inv", d / "f_short"),
            "lvs_open": ex.submit(_timed, "lvs open fault", klayout_ihp.run_lvs, KIT, faults["open"], good_cdl,
                                  "inv", d / "f_open"),
        }
        out = {k: f.result() for k, f in jobs.items()}
    out["dir"] = d
    print("\nSG13G2 sign-off step times (s):", json.dumps(TIMES))
    for k in ("inv", "stage"):
        print(k, "seconds", out[k]["seconds"], "area", out[k]["area_um2"])
    return out


@pytest.mark.parametrize("block", ["inv", "stage"])
def test_block_signs_off(runs, block):
    r = runs[block]
    assert r["drc_rules"] == "full"
    assert r["drc_errors"] == 0, r["drc_by_rule"]
    assert r["lvs_match"], r["lvs_outcome"]
    assert r["pex_r_count"] > 0 and r["pex_c_count"] > 0
    # the kit's table gives these blocks kpex: extracted, never the estimate in its place
    assert (r["pex_engine"], r["pex_level"]) == ("kpex", "extracted"), r["pex_tool"]
    assert r["guard_ring"], r["guard_ring_problems"]
    assert r["passed"]
    on_disk = json.loads((runs["dir"] / block / "signoff.json").read_text())
    for key in ("drc_errors", "lvs_match", "pex_r_count", "pex_c_count", "area_um2", "pex_engine", "pex_level"):
        assert on_disk[key] == r[key]
    assert 5 < r["area_um2"] < 2000


def test_unguarded_block_fails_sign_off(runs):
    """No tap rings: the bodies float (LVS fails) and the guard-ring check says so; the flow
    raises and still writes its verdict."""
    f = runs["unguarded"]
    assert f is not None, "sign-off passed a layout without tap rings"
    j = f["json"]
    assert j["passed"] is False and j["guard_ring"] is False
    assert not j["lvs_match"]
    assert f["error"].exit_status == 1


def test_spacing_cut_is_a_drc_error(runs):
    r = runs["drc_spacing"]
    assert r.errors > 0
    assert r.by_rule.get("M1.b", 0) > 0


@pytest.mark.parametrize("fault", ["lvs_width", "lvs_short", "lvs_open"])
def test_lvs_catches_planted_fault(runs, fault):
    """Each fault fails LVS and the report names it: the resized nMOS at both sizes, the net
    that joins a and y, the cut y net beside the piece cut off it."""
    r = runs[fault]
    assert not r.match
    assert "FAIL" in r.outcome
    if fault == "lvs_width":
        assert r.unnamed_resizes(sg13g2_blocks.inverter(KIT), sg13g2_blocks.inverter(KIT, wn=0.7)) == []
    elif fault == "lvs_short":  # one layout net holding both labels, matched to no schematic net
        assert [n for n in r.net_named("a") if n[1] and set(n[1].split(",")) == {"a", "y"}], r.nets
    else:
        assert r.net_named("y") and [n for n in r.nets if n[2] is None], r.nets


def test_garbled_lvs_log_or_report_fails(runs, tmp_path):
    """Copies of a passing run's log and .lvsdb, garbled one at a time: each is refused."""
    d = runs["dir"] / "inv" / "lvs"
    log, db = (d / "run_lvs.out").read_text(), d / "inv.lvsdb"
    assert klayout_ihp.lvs_verdict(log, db, "inv")[0] is True
    outcome = next(ln for ln in log.splitlines() if "| Outcome" in ln)
    for why, text in [("no Outcome line", log.replace(outcome, "")),
                      ("no Outcome line", log[: log.index(outcome)]),  # cut short
                      ("gives no verdict", log.replace("PASS (netlists match)", "outcome unknown")),
                      ("comparer's log disagree", log.replace("Congratulations! Netlists match", ""))]:
        with pytest.raises(klayout_ihp.SignoffError, match=why):
            klayout_ihp.lvs_verdict(text, db, "inv")
    good = db.read_text()
    reports = {"empty": "", "cut": good[: len(good) // 2], "no_xref": good[: good.index("\nZ(")] + "\n"}
    for name, text in reports.items():
        (tmp_path / f"{name}.lvsdb").write_text(text)
    for why, path, top in [("is missing", tmp_path / "none.lvsdb", "inv"),
                           ("holds no comparison", tmp_path / "empty.lvsdb", "inv"),
                           ("not readable", tmp_path / "cut.lvsdb", "inv"),
                           ("holds no comparison", tmp_path / "no_xref.lvsdb", "inv"),
                           ("does not compare the top cell 'other'", db, "other"),
                           # a passing log beside a failing run's report
                           ("Outcome .* and the report .* disagree", runs["lvs_width"].report, "inv")]:
        with pytest.raises(klayout_ihp.SignoffError, match=why):
            klayout_ihp.lvs_verdict(log, path, top)


def test_garbled_drc_report_fails(runs, tmp_path):
    """A copy of a real report with one violation, without its items section, cut short or
    emptied, or gone: no verdict, never 0 errors."""
    real = Path(runs["drc_spacing"].report)
    text = real.read_text()
    assert klayout_ihp.count_lyrdb(real, "inv") == {"M1.b": 1}
    start, end = text.index(" <items>"), text.index("</items>") + len("</items>\n")
    for why, garbled in [("no items section", text[:start] + text[end:]),
                         ("not readable XML", text[: len(text) // 2]), ("not readable XML", "")]:
        (tmp_path / "g.lyrdb").write_text(garbled)
        with pytest.raises(klayout_ihp.SignoffError, match=why):
            klayout_ihp.count_lyrdb(tmp_path / "g.lyrdb", "inv")
    with pytest.raises(klayout_ihp.SignoffError, match="is missing"):
        klayout_ihp.count_lyrdb(tmp_path / "gone.lyrdb", "inv")


def _tpd(deck_dir, netlist, ports):
    deck_dir.mkdir(parents=True, exist_ok=True)
    (deck_dir / ".spiceinit").write_text(KIT.spiceinit())
    conn = {"a": "a", "y": "y", "vdd": "vdd", "vss": "0"}
    text = "\n".join([
        "* inverter delay, 5 fF load", *KIT.model_lines(KIT.typical()), f".include {netlist}",
        "Vdd vdd 0 1.2", "Va a 0 pulse(0 1.2 100p 20p 20p 500p 1n)",
        f"Xdut {' '.join(conn[p] for p in ports)} inv", "Cl y 0 5f", ".tran 1p 1.2n",
        ".control", "run", "meas tran tpd trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1", "quit",
        ".endc", ".end"])
    (deck_dir / "tb.cir").write_text(text + "\n")
    env = dict(os.environ, **KIT.model.get("env", {}))
    p = subprocess.run(["ngspice", "-b", "tb.cir"], cwd=deck_dir, capture_output=True, text=True, env=env,
                       stdin=subprocess.DEVNULL)
    m = re.search(r"tpd\s*=\s*([-+0-9.eE]+)", p.stdout)
    assert m, p.stdout[-2000:] + p.stderr[-2000:]
    return float(m.group(1))


def test_extracted_netlist_simulates_slower_than_devices_alone(runs):
    """The kpex netlist runs with the kit's models; its wires add delay to the LVS devices alone."""
    r = runs["inv"]
    assert r["pex_engine"] == "kpex", r["pex_tool"]
    lvs_cir = next((runs["dir"] / "inv" / "lvs").glob("*_extracted.cir"))
    bare, ports = kpex.to_ngspice(lvs_cir.read_text(), KIT)
    (runs["dir"] / "bare.spice").write_text(bare)
    t_bare = _tpd(runs["dir"] / "sim_bare", runs["dir"] / "bare.spice", ports)
    t_pex = _tpd(runs["dir"] / "sim_pex", r["pex_netlist"], tuple(r["pex_ports"]))
    print(f"\ninverter tpd: devices only {t_bare * 1e12:.2f} ps, with kpex R/C {t_pex * 1e12:.2f} ps")
    assert 1e-12 < t_bare < t_pex < 3 * t_bare


def test_missing_kit_script_is_named(tmp_path, monkeypatch):
    monkeypatch.setattr(klayout_ihp, "DRC_SCRIPT", "libs.tech/klayout/tech/drc/no_such_run_drc.py")
    with pytest.raises(ToolMissing, match="no_such_run_drc.py"):
        klayout_ihp.run_drc(KIT, tmp_path / "x.gds", "x", tmp_path / "d")


def test_missing_python_is_named(monkeypatch):
    monkeypatch.setenv("PYTHON_EXE", "/nonexistent/python3")
    with pytest.raises(ToolMissing, match="PYTHON_EXE"):
        klayout_ihp.python_exe()


def test_missing_kpex_fails_naming_it(runs, monkeypatch, tmp_path):
    """A block whose engine is kpex, with no kpex installed: ToolMissing naming kpex, from the
    extraction and from the sign-off (before any tool runs); never the estimate in its place."""
    monkeypatch.setattr(kpex, "VENV", tmp_path / "no-kpex-venv")
    d = runs["dir"] / "inv"
    with pytest.raises(ToolMissing, match="'kpex'"):
        flow.extract(KIT, d / "inv.gds", d / "inv.cdl", "inv", tmp_path / "x", sg13g2_blocks.inverter(KIT))
    with pytest.raises(ToolMissing, match="'kpex'.*make venv"):
        flow.signoff(KIT, sg13g2_blocks.inverter(KIT), outdir=tmp_path / "so")
    assert not (tmp_path / "so" / "signoff.json").exists()


def test_wire_rc_estimate_simulates(runs, tmp_path):
    """The wire-RC engine (the kit's table's for the core and filter): lumped wire R/C from the
    kit's ITF, recorded as an estimate, and the netlist simulates."""
    inv = sg13g2_blocks.inverter(KIT)
    d = runs["dir"] / "inv"
    p = flow.extract(KIT, d / "inv.gds", d / "inv.cdl", "inv", tmp_path, inv, engine="wire_rc")
    assert (p["engine"], p["level"]) == ("wire_rc", "estimate") and p["tool"].startswith("klayout.db wire RC")
    assert p["r_count"] > 0 and p["c_count"] > 0
    c_a = p["by_net"]["a"]["c_f"]
    assert 0.1e-15 < c_a < 50e-15
    lvs_cir = next((d / "lvs").glob("*_extracted.cir"))
    bare, ports = kpex.to_ngspice(lvs_cir.read_text(), KIT)
    (tmp_path / "bare.spice").write_text(bare)
    t_bare = _tpd(tmp_path / "sim_bare", tmp_path / "bare.spice", ports)
    t_wire = _tpd(tmp_path / "sim_wire", p["netlist"], tuple(p["ports"]))
    print(f"\ninverter tpd: devices only {t_bare * 1e12:.2f} ps, wire-RC estimate {t_wire * 1e12:.2f} ps")
    assert t_bare < t_wire < 3 * t_bare


@pytest.mark.slow("part.extraction")
def test_rppd_and_cmim_sign_off_and_filter(tmp_path):
    """rppd + cap_cmim: clean, matched, sizes compared by LVS, and the extracted RC corner
    near the one the kit's sheet resistance and MiM density predict."""
    klayout_ihp.python_exe()  # ToolMissing names PYTHON_EXE or the klayout module
    cell = sg13g2_blocks.rc(KIT, w=0.5, l=2.0, c_side=5.0)
    r = flow.signoff(KIT, cell, outdir=tmp_path / "rc", raise_on_fail=False)
    assert r["passed"], r["failures"]
    gds = tmp_path / "rc" / "rc.gds"
    for bad in (sg13g2_blocks.rc(KIT, l=3.0), sg13g2_blocks.rc(KIT, c_side=6.0)):
        net = cdl.write(KIT, bad, tmp_path / "bad.cdl")
        assert not klayout_ihp.run_lvs(KIT, gds, net, "rc", tmp_path / "lvs_bad").match
    d = tmp_path / "sim"
    d.mkdir()
    (d / ".spiceinit").write_text(KIT.spiceinit())
    conn = {"a": "a", "b": "b", "t": "0", "vss": "0"}
    (d / "tb.cir").write_text("\n".join([
        "* rc corner", *KIT.model_lines(KIT.typical()), f".include {r['pex_netlist']}",
        "Va a 0 dc 0 ac 1", f"Xd {' '.join(conn[p] for p in r['pex_ports'])} rc", ".ac dec 40 1e7 1e12",
        ".control", "run", "meas ac f3db when vdb(b)=-3.0103", "quit", ".endc", ".end"]) + "\n")
    p = subprocess.run(["ngspice", "-b", "tb.cir"], cwd=d, capture_output=True, text=True,
                       env=dict(os.environ, **KIT.model.get("env", {})), stdin=subprocess.DEVNULL)
    f3db = float(re.search(r"f3db\s*=\s*([-+0-9.eE]+)", p.stdout).group(1))
    f_kit = 1 / (2 * 3.14159265 * KIT.res["sheet_ohm_per_sq"] * 2.0 / 0.5 * KIT.mim["density_f_per_um2"] * 25)
    print(f"\nrc corner: extracted {f3db / 1e9:.2f} GHz, from kit sheet R and MiM density {f_kit / 1e9:.2f} GHz")
    assert 0.5 * f_kit < f3db < 1.05 * f_kit


@pytest.mark.slow("part.layout_generators")
def test_generators_clean_over_a_size_sweep(tmp_path):
    klayout_ihp.python_exe()  # ToolMissing names PYTHON_EXE or the klayout module
    cell = sg13g2_blocks.sweep(KIT)
    gds = sg13g2_cell.write(KIT, cell, tmp_path / "sweep.gds")
    net = cdl.write(KIT, cell, tmp_path / "sweep.cdl")
    with ThreadPoolExecutor(2) as ex:
        fd = ex.submit(klayout_ihp.run_drc, KIT, gds, "sweep", tmp_path / "drc", full=True)
        fl = ex.submit(klayout_ihp.run_lvs, KIT, gds, net, "sweep", tmp_path / "lvs")
        d, v = fd.result(), fl.result()
    assert d.errors == 0, d.by_rule
    assert v.match, v.outcome
