"""The compact SKY130 line's tap delay after extraction (issue 15), at the fastest setting
(vctrl = vdd) at the three short corners, beside its schematic; each figure goes to the gate at
the level of its netlist, qualified "line alone at vctrl = vdd": it shows where the line stands
against 195.3 ps but is not the locked core's tap delay, so it never meets the row.

Independent check: the same extracted netlist in a deck of its own (a plain transient that
writes its waveforms), read with spicelib and crossed with numpy, against the bench's `.meas`
tap times: tightly enough to catch a factor of 2, a rising edge reported as falling, early
reported as late; the three corners' order (ff fastest, ss slowest) catches the best corner
reported as the worst. In CI the gate's figure (rising edge, tt); the page's full decks (both
edges and the current at each corner) in the long form.
"""
from __future__ import annotations

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from retap.benches import line_postlayout as lp
from retap.benches import linebench as lb
from retap.kits import get_kit

KIT = get_kit("sky130")
CORNERS = KIT.corner_set("short")
IDS = ["typical", "slow", "fast"]
pytestmark = pytest.mark.tools("ngspice", "magic", "netgen", "klayout")


def corner_level(corner, rec) -> str:
    """'extracted' where the line was extracted at the corner the kit pairs with the process
    corner (retap/kits: slow with high R and C); the sign-off extraction is the typical one."""
    base = rec.get("pex_level", "extracted")
    want = KIT.pairing(corner.process)["extraction"]
    got = rec.get("pex_corner") or KIT.pairing("tt")["extraction"]
    return base if want == got else f"{base}, extraction corner {got} not the paired {want}"


@pytest.mark.parametrize("i", range(3), ids=IDS)
def test_extracted_line_tap_delay(i, gate):
    corner = CORNERS[i]
    rec = lp.signed_line(KIT)
    r = lp.run_taps(KIT, corner, "extracted", rec=rec)
    t = np.array(r["rise_times_s"])
    assert np.all(np.diff(t) > 0), "taps out of order"
    assert 20 < r["rise_tap_ps"] < 1000
    label = f"{corner.name} (compact line alone)"
    lvl = corner_level(corner, rec)
    # the run's reference period and supply: the line's own bench runs at 160 MHz like the core's
    gate.figure(KIT.name, "ref_frequency", label, 1e-6 / lb.T_REF_S, source=lvl)
    vdd = KIT.vdd(corner.supply)
    gate.figure(KIT.name, "supply_range", label, [vdd, vdd], source=lvl)
    gate.figure(KIT.name, "tap_delay", label, r["rise_tap_ps"], source=f"{lvl}, line alone at vctrl = vdd",
                note=f"mean tap delay of the rising edge (the one the detector compares) at vctrl = vdd, "
                     f"the fastest setting: {'reaches' if r['rise_tap_ps'] < 195.3125 else 'misses'} 195.3 ps")
    if lvl == "extracted":
        # SKY130's post-layout figures in CI come from Magic's extraction of this line (the
        # core's run, on the same flow, is long form: tests/test_postlayout.py)
        gate.item("part.extraction", KIT.name, True, detail=f"compact line extracted by {rec['pex_engine']}")
    print(f"{corner.name}: extracted line at vctrl = vdd: {r['rise_tap_ps']} ps a tap (rising edge)")


def test_schematic_line_tap_delay_typical():
    """The schematic beside it at tt (the doc's table has all three corners)."""
    corner = CORNERS[0]
    sch = lp.run_taps(KIT, corner, "schematic")
    ext = lp.run_taps(KIT, corner, "extracted", rec=lp.signed_line(KIT))
    # extraction only adds load (wiring, and the junctions the schematic leaves out): slower,
    # and by less than the old line's 2.2-2.5x
    ratio = ext["rise_tap_ps"] / sch["rise_tap_ps"]
    assert 1.0 < ratio < 2.0, ratio
    print(f"tt schematic {sch['rise_tap_ps']} ps, extracted {ext['rise_tap_ps']} ps a tap (rising edge)")


def test_extracted_corners_run_in_order():
    rec = lp.signed_line(KIT)
    tt, ss, ff = (lp.run_taps(KIT, c, "extracted", rec=rec) for c in CORNERS)
    assert ff["rise_tap_ps"] < tt["rise_tap_ps"] < ss["rise_tap_ps"]


# -- the independent deck ----------------------------------------------------------------------
def _crossings(t, v, level_v, rising: bool):
    s = v - level_v
    idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0) if rising else (s[:-1] > 0) & (s[1:] <= 0))[0]
    return t[idx] + (t[idx + 1] - t[idx]) * (0 - s[idx]) / (s[idx + 1] - s[idx])


def independent_run(corner, tmp: Path, full: bool = False) -> dict:
    """The extracted line in a plain deck (its own sources and stimulus, no .meas), its crossings
    from the waveforms: the first rising crossing of t0 and out, stopped once the edge has left
    the line (`stop when`); `full`: three reference periods, the first falling crossings too and
    the supply current averaged over the third period."""
    from spicelib import RawRead
    rec = lp.signed_line(KIT)
    cell = lp.line_cell(KIT)
    vdd = KIT.vdd(corner.supply)
    T, t1 = lb.T_REF_S, lb.T_FIRST_S
    subs = " ".join(f"sub{i}" for i in range(128))
    run = [f"tran 20p {t1 + 3 * T}"] if full else [f"stop when v(xl.dr1) > {vdd / 2}", f"tran 20p {t1 + 40 * 0.6e-9}"]
    deck = "\n".join([
        f"* independent deck: {cell.name} extracted, {corner.name}",
        *KIT.model_lines(corner),
        Path(rec["sim"]["path"]).read_text(),
        f".temp {corner.temp_c}",
        ".option reltol=1e-4 method=gear" + (" klu" if KIT.model.get("klu") else ""),
        f"VDD vdd 0 {vdd}", f"VCTRL vctrl 0 {vdd}",
        f"VIN inp 0 PULSE(0 {vdd} {t1} 50p 50p {T / 2 - 50e-12} {T})",
        f"XL inp out vctrl vdd 0 {subs} {cell.name}",
        *[f"CS{i} sub{i} 0 2f" for i in range(128)],
        ".control", "save v(xl.t0) v(out) v(xl.dr1) i(vdd)", *run, "write line.raw", "quit", ".endc", ".end"])
    (tmp / "deck.spice").write_text(deck)
    (tmp / ".spiceinit").write_text(KIT.spiceinit())
    subprocess.run([shutil.which("ngspice"), "-b", "deck.spice"], cwd=tmp, check=True, capture_output=True)
    raw = RawRead(str(tmp / "line.raw"))
    t = np.asarray(raw.get_trace("time").get_wave(), dtype=float)
    t = np.abs(t)  # ngspice marks some points with a negative time (spicelib reads them as such)
    out = {}
    for node, name in (("v(xl.t0)", "t0"), ("v(out)", "out")):
        v = np.asarray(raw.get_trace(node).get_wave(), dtype=float)
        out[f"{name}_rise"] = float(_crossings(t, v, vdd / 2, True)[0])
        if full:
            out[f"{name}_fall"] = float(_crossings(t, v, vdd / 2, False)[0])
    if full:
        i = np.asarray(raw.get_trace("i(vdd)").get_wave(), dtype=float)
        m = (t >= t1 + 2 * T) & (t <= t1 + 3 * T)
        out["current_ma"] = float(-np.trapezoid(i[m], t[m]) / (t[m][-1] - t[m][0]) * 1e3)
    return out


def test_bench_figures_match_an_independent_deck(tmp_path):
    """The gate's figure (the rising edge at tt) against the independent deck."""
    corner = CORNERS[0]
    r = lp.run_taps(KIT, corner, "extracted", rec=lp.signed_line(KIT))
    ind = independent_run(corner, tmp_path)
    times = r["rise_times_s"]
    # the same edge at t0 and at the output, to 1 ps: not early for late, not a factor off
    assert times[0] == pytest.approx(ind["t0_rise"], abs=1e-12)
    assert times[-1] == pytest.approx(ind["out_rise"], abs=1e-12)
    assert r["rise_tap_ps"] == pytest.approx((ind["out_rise"] - ind["t0_rise"]) / lb.N_TAPS * 1e12, rel=0.01)
    # the rising edge, not the falling one: the input falls only half a period after it rose
    assert times[0] < lb.T_FIRST_S + lb.T_REF_S / 2


_LONG = pytest.mark.slow(short="tests/test_line_tile_delay.py::test_bench_figures_match_an_independent_deck")


@_LONG
@pytest.mark.parametrize("i", range(3), ids=IDS)
def test_full_figures_match_an_independent_deck(i, tmp_path):
    """The page's full decks (both edges and the current, docs/line-layout.md) against the
    independent deck's full form, at each corner: long form (about 4 min a corner)."""
    corner = CORNERS[i]
    rec = lp.signed_line(KIT)
    r = lp.run_taps(KIT, corner, "extracted", rec=rec, mode="full")
    ind = independent_run(corner, tmp_path, full=True)
    for edge in ("rise", "fall"):
        times = r[f"{edge}_times_s"]
        assert times[0] == pytest.approx(ind[f"t0_{edge}"], abs=1e-12), edge
        assert times[-1] == pytest.approx(ind[f"out_{edge}"], abs=1e-12), edge
        tap = (ind[f"out_{edge}"] - ind[f"t0_{edge}"]) / lb.N_TAPS * 1e12
        assert r[f"{edge}_tap_ps"] == pytest.approx(tap, rel=0.01), edge
    # a rising edge read as the falling one would be off by the half period (3.1 ns)
    assert abs(r["rise_times_s"][0] - ind["t0_fall"]) > 1e-9
    assert r["current_ma"] == pytest.approx(ind["current_ma"], rel=0.02)
    assert math.isfinite(r["current_ma"]) and r["current_ma"] > 0
