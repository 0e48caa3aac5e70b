"""The SKY130 line sized against its extracted load (issue 16): the 32-tap line drawn by the
kit-free tile, extracted by Magic at the R/C corner each process corner pairs with (ss with
high R and C, ff with low), covers 195.3 ps a tap on both edges with >= 10 % of the control
range left at each end, at the three short corners, with both of the kit's ngspice libraries.

What runs in CI, per short corner:
- the default library (libs.tech/combined): one deck at 10 %, the last lock point and 90 % of vdd, then
  secant steps on the rising edge (the one the detector compares) to the lock point, where
  the tap delay is T/32 within 0.25 ps; that deck also reads every sub-tap edge: the bin
  width is their measured mean spacing (and its min and max), not the tap delay / 4;
- libs.tech/ngspice: one deck at 10 %, the combined lock point and 90 % (and vdd where 90 % is
  short): coverage of both edges and the headroom, interpolated on 1/delay;
- the tap DNL on the extracted line with the mismatch models, 8 fixed seeds at tt, and the
  brief's planted fault (one starving device halved, in the extracted netlist).
Every figure goes to the gate at the level "extracted", its corner name saying the library
(``ss_low_125C_ngspice``). Long form: all 45 corners with both libraries, 40 seeds.

Independent check: the lock deck's tap and sub-tap edges against a deck of its own (plain
transient, waveforms read with spicelib and crossed with numpy); the corners' order catches
the best corner reported as the worst; each corner's two libraries held against each other.
"""
from __future__ import annotations

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from retap.benches import line_postlayout as lp
from retap.benches import linebench as lb
from retap.benches.characterize import spec_limit
from retap.kits import get_kit

KIT = get_kit("sky130")
CORNERS = KIT.corner_set("short")
IDS = ["typical", "slow", "fast"]
HEADROOM = spec_limit("tap_delay_headroom")  # >= 0.10
TAP = spec_limit("tap_delay")  # 195.0 .. 195.61 ps
BIN = spec_limit("bin_width")  # 48.75 .. 48.87 ps
DNL = spec_limit("tap_dnl_rms")  # <= 0.3 tap
SEEDS = [1, 2, 3, 4, 5, 6, 7, 8]
FAULT_STAGE, FAULT_DEVICE = 10, "MNS2"
pytestmark = pytest.mark.tools("ngspice", "magic", "netgen", "klayout")
# Two xdist groups of about equal work (CI runs two workers): each runs its tests in file order,
# so the tests that compare the corners come last in B, after A has simulated its corners (a
# deck another worker is running is waited for, never run twice: retap.benches.runner).
A, B = pytest.mark.xdist_group("line_cov_a"), pytest.mark.xdist_group("line_cov_b")
# each corner's two libraries in one group (the ngspice test reads its corner's default-library
# deck): A tt and ff, the independent deck and the corners' order last; B ss, the DNL, the fault
GROUPS = {"typical": A, "slow": B, "fast": A}


# The interpolator's sub-tap spread on the extracted line: the string split of issue 16 gives
# about half a bin at worst (32-tap line at lock, every bin: ss 22.1 .. 65.0 ps, 0.55; ff 30.3 ..
# 73.3, 0.50; tt 37.6 .. 55.8, 0.23), the floor of any split of that string
# (retap/cells/interp.py); a design target held against regressions, not a row of the table.
SUBTAP_MAX = 0.6


def subtaps_ok(bins_ps, lim: float = SUBTAP_MAX) -> bool:
    b = np.asarray(bins_ps, float) / (lb.TAP_TARGET_S * 1e12 / 4)
    return bool(np.all(b > 0) and np.all(np.abs(b - 1) <= lim))


# ngspice / combined rising tap delay at 90 % of vdd: 5-30 % slower at ss, 5-30 % faster at ff,
# within 5 % at tt (six-inverter chain: +15 %, -20 %, -7 %; this line: +20 %, -16 %, 0 %)
LIBRARY_RATIO = {"ss": (1.05, 1.30), "ff": (0.70, 0.95), "tt": (0.95, 1.05)}


def _cov(corner, **kw):
    """The coverage bench (decks are cached by their text: tests that share one run it once)."""
    return lp.coverage(KIT, corner, rec=lp.signed_line(KIT), **kw)


def _cov_ngspice(corner):
    lock = _cov(corner)
    return _cov(corner.with_library("ngspice"), guesses=(lock.get("lock_frac", 0.5),), find_lock=False)


def library_ratio_ok(process: str, ratio: float) -> bool:
    lo, hi = LIBRARY_RATIO[process]
    return lo <= ratio <= hi


def test_library_ratio_check_fails_just_past_its_bands():
    for proc, (lo, hi) in LIBRARY_RATIO.items():
        assert library_ratio_ok(proc, lo) and library_ratio_ok(proc, hi)
        assert not library_ratio_ok(proc, lo - 0.001) and not library_ratio_ok(proc, hi + 0.001), proc
    # a library ignored (both the same) fails at ss and ff
    assert not library_ratio_ok("ss", 1.0) and not library_ratio_ok("ff", 1.0)


def _label(r) -> str:
    return f"{r['corner']} (32-tap line, extracted {r['extraction']})"


def _note(r) -> str:
    return (f"library {r['library']}; line alone at its lock point (vctrl where the rising tap delay is T/32), "
            f"static phase error not included")


@pytest.mark.parametrize("i", [pytest.param(i, id=n, marks=GROUPS[n]) for i, n in enumerate(IDS)])
def test_line_covers_t_with_headroom(i, gate):
    corner = CORNERS[i]
    r = _cov(corner)
    assert r["covered_rise"] and r["covered_fall"], r["points"]
    assert r["headroom"] is not None and HEADROOM.holds(r["headroom"]), (r["headroom_rise"], r["headroom_fall"])
    assert abs(r["tap_delay_ps"] - lb.TAP_TARGET_S * 1e12) <= lp.TOL_PS and TAP.holds(r["tap_delay_ps"])
    # the bin width is measured on the sub-tap edges: 127 spacings from sub0 to sub127, every one
    # positive (the sub-taps in order) and within SUBTAP_MAX of a bin (retap/cells/interp.py)
    assert len(r["bins_ps"]) == 127 and 0 < r["bin_min_ps"] <= r["bin_width_ps"] <= r["bin_max_ps"]
    assert subtaps_ok(r["bins_ps"]), (r["bins_in_tap_ps"], r["bin_min_ps"], r["bin_max_ps"])
    lvl = "extracted"
    vdd = KIT.vdd(corner.supply)
    label = _label(r)
    gate.figure(KIT.name, "ref_frequency", label, 1e-6 / lb.T_REF_S, source=lvl)
    gate.figure(KIT.name, "supply_range", label, [vdd, vdd], source=lvl)
    gate.figure(KIT.name, "tap_delay", label, r["tap_delay_ps"], source=lvl, note=_note(r))
    gate.figure(KIT.name, "bin_width", label, round(r["bin_width_ps"], 4), source=lvl,
                note=_note(r) + f"; sub-tap spacing {r['bin_min_ps']:.1f} .. {r['bin_max_ps']:.1f} ps")
    gate.figure(KIT.name, "tap_delay_headroom", label, r["headroom"], source=lvl,
                note=f"library {r['library']}; rising edge at {r['v_frac_rise']:.3f}, falling at "
                     f"{r['v_frac_fall']:.3f} of vdd")
    gate.item("part.extraction", KIT.name, True, detail=f"32-tap line extracted by Magic at {r['extraction']}")
    print(f"{corner.name}: lock at {r['lock_frac']:.4f} vdd, tap {r['tap_delay_ps']} ps, bin "
          f"{r['bin_width_ps']:.3f} ps ({r['bin_min_ps']:.2f}..{r['bin_max_ps']:.2f}), headroom rise "
          f"{r['headroom_rise']} fall {r['headroom_fall']}, {r['decks']} decks, {r['wall_s']} s")


@pytest.mark.parametrize("i", [pytest.param(i, id=n, marks=GROUPS[n]) for i, n in enumerate(IDS)])
def test_line_coverage_with_the_ngspice_library(i, gate):
    """The kit's other library (libs.tech/ngspice): slower than combined at ss, faster at ff.
    Its headroom goes to the gate as a sign-off figure like the default's: where it misses, the
    row stays on the unmet list with this figure."""
    corner = CORNERS[i]
    r = _cov_ngspice(corner)
    assert r["library"] == "ngspice" and r["corner"].endswith("_ngspice")
    fr = [p["frac"] for p in r["points"]]
    assert 0.1 in fr and 0.9 in fr
    # a measurement, whatever it says: a crossing inside the points, or none (never reached)
    for edge in ("rise", "fall"):
        f = r[f"v_frac_{edge}"]
        assert f is None or 0.0 < f <= 1.0
    gate.figure(KIT.name, "tap_delay_headroom", _label(r), r["headroom"], source="extracted",
                note=f"library ngspice; rising edge at {r['v_frac_rise']}, falling at {r['v_frac_fall']} of vdd")
    # held against the default library on the same netlist at the same vctrl (90 % of vdd): the
    # kit's known disagreement, so that a library swapped or ignored shows
    a = next(p for p in _cov(corner)["points"] if p["frac"] == 0.9)
    b = next(p for p in r["points"] if p["frac"] == 0.9)
    ratio = b["rise_tap_ps"] / a["rise_tap_ps"]
    assert library_ratio_ok(corner.process, ratio), (corner.name, ratio)
    print(f"{r['corner']}: covered rise {r['covered_rise']} fall {r['covered_fall']}, headroom rise "
          f"{r['headroom_rise']} fall {r['headroom_fall']}; points "
          + ", ".join(f"{p['frac']}: {p['rise_tap_ps']:.1f}/{p['fall_tap_ps']:.1f} ps" for p in r["points"]))


@B
def test_tap_dnl_on_the_extracted_line(gate):
    corner = CORNERS[0]
    lock = _cov(corner)
    r = lp.dnl_mc(KIT, corner, lock["lock_frac"], SEEDS, rec=lp.signed_line(KIT))
    assert r["seeds"] == SEEDS and len(r["edges"]["rise"]["tap_dnl_rms"]) == lb.N_TAPS
    # mismatch really drawn: the seeds differ
    per = np.array(r["dnl_per_seed"]["rise"])
    assert np.ptp(per[:, 5]) > 0
    assert 0 < r["tap_dnl_rms_taps"] and DNL.holds(r["tap_dnl_rms_taps"]), r["tap_dnl_rms_taps"]
    gate.figure(KIT.name, "tap_dnl_rms", f"{corner.name} (32-tap line, extracted, {len(SEEDS)} seeds)",
                round(r["tap_dnl_rms_taps"], 4), source="extracted",
                note=f"library combined; worst tap {r['worst_tap']} ({r['worst_edge']} edge) at the lock point")
    print(f"tap DNL rms (extracted, {len(SEEDS)} seeds): {r['tap_dnl_rms_taps']:.4f} tap, worst tap "
          f"{r['worst_tap']} {r['worst_edge']}, {r['wall_s']:.0f} s")


@B
def test_starving_device_halved_in_the_extracted_line_fails_tap_dnl(gate):
    """The brief's planted fault on the extracted line: one starving device (stage FAULT_STAGE's
    MNS2, the second inverter's pull-down starver, which the falling tap edge waits on) at half
    its width in the extracted netlist; the tap DNL check must fail."""
    corner = CORNERS[0]
    lock = _cov(corner)
    r = lp.fault_dnl(KIT, corner, lock["lock_frac"], FAULT_STAGE, FAULT_DEVICE, rec=lp.signed_line(KIT))
    caught = not DNL.holds(r["tap_dnl_max"])
    gate.fault("starving_device_halved", KIT.name, "spec", caught, level="extracted",
               detail=f"{FAULT_DEVICE} of stage {FAULT_STAGE} halved in the extracted line: tap DNL "
                      f"{r['tap_dnl_max']:.3f} tap at tap {r['tap']} ({r['edge']} edge)")
    assert r["tap"] in (FAULT_STAGE, FAULT_STAGE + 1), r
    assert caught, r


def test_coverage_checks_fail_just_past_each_limit():
    t = lb.TAP_TARGET_S * 1e12
    assert HEADROOM.holds(0.10) and not HEADROOM.holds(0.0999)
    # covered only when the 10 % point is no faster and the 90 % point no slower than T/32
    assert lp.covers(t + 0.01, t - 0.01) and lp.covers(t, t)
    assert not lp.covers(t - 0.01, t - 1.0)   # even 10 % is too fast (the fast end)
    assert not lp.covers(t + 1.0, t + 0.01)   # even 90 % is too slow (the slow end)
    assert TAP.holds(195.0) and not TAP.holds(194.99) and TAP.holds(195.61) and not TAP.holds(195.62)
    assert BIN.holds(48.75) and not BIN.holds(48.74) and BIN.holds(48.87) and not BIN.holds(48.88)
    bin_ps = lb.TAP_TARGET_S * 1e12 / 4
    assert subtaps_ok([bin_ps * 0.41, bin_ps * 1.59]) and not subtaps_ok([bin_ps * 0.39])
    assert not subtaps_ok([bin_ps * 1.61]) and not subtaps_ok([-1.0])
    # the crossing: interpolated between the points on each side, None when not bracketed
    pts = [{"frac": 0.4, "rise_tap_ps": 250.0}, {"frac": 0.6, "rise_tap_ps": 150.0}]
    f = lp.crossing(pts, "rise")
    assert 0.4 < f < 0.6
    assert lp.crossing(pts[:1], "rise") is None
    assert lp.crossing([{"frac": 0.1, "rise_tap_ps": float("inf")}, {"frac": 0.9, "rise_tap_ps": 150.0}], "rise") > 0.1


def test_bins_are_the_sub_tap_edges_spacing():
    ts = np.cumsum(np.r_[0.0, np.full(127, 48.8e-12)])
    b = lp.bins_of(ts)
    assert b["bin_width_ps"] == pytest.approx(48.8) and len(b["bins_ps"]) == 127
    # unequal bins inside each tap (30, 50, 70, 45.2 ps): the mean over whole taps is the tap / 4,
    # where the mean over all 127 would count the last tap's first three bins without its fourth
    ts = np.cumsum(np.r_[0.0, np.tile([30e-12, 50e-12, 70e-12, 45.2e-12], 32)[:127]])
    b = lp.bins_of(ts)
    assert b["bin_width_ps"] == pytest.approx(48.8) and b["bin_min_ps"] == pytest.approx(30.0)
    assert b["bins_in_tap_ps"] == pytest.approx([30.0, 50.0, 70.0, 45.2])
    with pytest.raises(Exception):
        lp.bins_of(np.r_[ts[:-1], np.nan])


# -- the independent deck ----------------------------------------------------------------------
def _crossings(t, v, level_v, rising: bool):
    s = v - level_v
    idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0) if rising else (s[:-1] > 0) & (s[1:] <= 0))[0]
    return t[idx] + (t[idx + 1] - t[idx]) * (0 - s[idx]) / (s[idx + 1] - s[idx])


def independent_run(corner, frac: float, tmp: Path) -> dict:
    """The corner's extracted line in a plain deck (its own sources and stimulus, no .meas) at
    vctrl = frac * vdd, the first rising and falling crossings of t0 and out and the first
    falling crossing of every sub-tap output (inverted: the taps' rising edge) from the
    waveforms."""
    from spicelib import RawRead
    rec = lp.signed_line(KIT)
    cell = lp.line_cell(KIT)
    vdd = KIT.vdd(corner.supply)
    T, t1 = lb.T_REF_S, lb.T_FIRST_S
    subs = " ".join(f"sub{i}" for i in range(128))
    deck = "\n".join([
        f"* independent deck: {cell.name} extracted, {corner.name}",
        *KIT.model_lines(corner),
        lp.extracted_path(KIT, corner, rec).read_text(),
        f".temp {corner.temp_c}",
        ".option reltol=1e-4 method=gear" + (" klu" if KIT.model.get("klu") else ""),
        f"VDD vdd 0 {vdd}", f"VCTRL vctrl 0 {frac * vdd}",
        f"VIN inp 0 PULSE(0 {vdd} {t1} 50p 50p {T / 2 - 50e-12} {T})",
        f"XL inp out vctrl vdd 0 {subs} {cell.name}",
        *[f"CS{i} sub{i} 0 2f" for i in range(128)],
        ".control", "save v(xl.t0) v(out) " + " ".join(f"v(sub{i})" for i in range(128)),
        f"tran 20p {t1 + 1.8 * T}", "write line.raw", "quit", ".endc", ".end"])
    (tmp / "deck.spice").write_text(deck)
    (tmp / ".spiceinit").write_text(KIT.spiceinit())
    subprocess.run([shutil.which("ngspice"), "-b", "deck.spice"], cwd=tmp, check=True, capture_output=True)
    raw = RawRead(str(tmp / "line.raw"))
    t = np.abs(np.asarray(raw.get_trace("time").get_wave(), dtype=float))
    out = {}
    for node, name in (("v(xl.t0)", "t0"), ("v(out)", "out")):
        v = np.asarray(raw.get_trace(node).get_wave(), dtype=float)
        out[f"{name}_rise"] = float(_crossings(t, v, vdd / 2, True)[0])
        out[f"{name}_fall"] = float(_crossings(t, v, vdd / 2, False)[0])
    out["sub_fall"] = [float(_crossings(t, np.asarray(raw.get_trace(f"v(sub{i})").get_wave(), float), vdd / 2,
                                        False)[0]) for i in range(128)]
    return out


@A
def test_lock_figures_match_an_independent_deck(tmp_path):
    """The tt lock deck's tap delay and bin width against the independent deck at the same
    vctrl: the same edges to 1 ps, the tap delay and the mean sub-tap spacing to 0.5 %."""
    corner = CORNERS[0]
    r = _cov(corner)
    ind = independent_run(corner, r["lock_frac"], tmp_path)
    times = r["rise_times_s"]
    assert times[0] == pytest.approx(ind["t0_rise"], abs=1e-12)
    assert times[-1] == pytest.approx(ind["out_rise"], abs=1e-12)
    tap = (ind["out_rise"] - ind["t0_rise"]) / lb.N_TAPS * 1e12
    assert r["tap_delay_ps"] == pytest.approx(tap, rel=0.005)
    sub = np.array(ind["sub_fall"])
    # the mean over whole taps, sub0 to sub124 (31 taps), and the narrowest and widest bins
    assert r["bin_width_ps"] == pytest.approx((sub[124] - sub[0]) / 124 * 1e12, rel=0.005)
    assert r["bin_min_ps"] == pytest.approx(np.diff(sub).min() * 1e12, abs=1.0)
    assert r["bin_max_ps"] == pytest.approx(np.diff(sub).max() * 1e12, abs=1.0)
    # the rising edge, not the falling one (which leaves the input half a period later)
    assert abs(times[0] - ind["t0_fall"]) > 1e-9 and times[0] < lb.T_FIRST_S + lb.T_REF_S / 2


@A
def test_corners_run_in_order():
    """At one vctrl fraction, ff is fastest and ss slowest (the best corner never reported as
    the worst), and each corner's lock point moves the way its speed says."""
    d = {c.process: next(p for p in _cov(c)["points"] if p["frac"] == 0.9)["rise_tap_ps"] for c in CORNERS}
    assert d["ff"] < d["tt"] < d["ss"], d
    f = {c.process: _cov(c)["lock_frac"] for c in CORNERS}
    assert f["ff"] < f["tt"] < f["ss"], f


# -- long form: every corner, both libraries; 40 seeds ---------------------------------------
_LONG = pytest.mark.slow(short="tests/test_line_coverage.py::test_line_covers_t_with_headroom")
FULL = KIT.corner_set("full")


@_LONG
@pytest.mark.parametrize("library", KIT.libraries())
@pytest.mark.parametrize("corner", FULL, ids=[c.name for c in FULL])
def test_line_covers_t_at_every_corner(corner, library, gate):
    """Coverage at each of the 45 corners: 10 %, 50 % and 90 % of vdd in one deck (and vdd where
    90 % is short); the crossings interpolated on 1/delay between the points (no secant)."""
    c = corner.with_library(library if library != KIT.libraries()[0] else "")
    r = _cov(c, guesses=(0.5,), find_lock=False)
    gate.figure(KIT.name, "tap_delay_headroom", _label(r), r["headroom"], source="extracted",
                note=f"library {r['library']}; long form, crossing interpolated between 10/50/90 % of vdd")
    assert r["covered_rise"] and r["covered_fall"] and HEADROOM.holds(r["headroom"]), (c.name, r["points"])


@pytest.mark.slow(short="tests/test_line_coverage.py::test_tap_dnl_on_the_extracted_line")
def test_tap_dnl_on_the_extracted_line_40_seeds(gate):
    corner = CORNERS[0]
    lock = _cov(corner)
    r = lp.dnl_mc(KIT, corner, lock["lock_frac"], range(1, 41), rec=lp.signed_line(KIT))
    gate.figure(KIT.name, "tap_dnl_rms", f"{corner.name} (32-tap line, extracted, 40 seeds)",
                round(r["tap_dnl_rms_taps"], 4), source="extracted", note="library combined; long form")
    assert DNL.holds(r["tap_dnl_rms_taps"])
