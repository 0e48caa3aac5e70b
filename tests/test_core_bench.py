"""Closed-loop benches of the whole core at transistor level (schematic netlist), the
behavioural loop validated against them, and planted faults applied to the generated netlist.

Cost (see `make bench-speed`): the core simulates at a few ns of reference time per wall
second (SKY130, loaded machine), so a 20 us lock at the real filter is out of reach of a
test. The cold-start validation therefore runs at a small filter (0.5 pF: the same circuit
with a faster loop, lock in ~140 cycles) and holds the behavioural loop, calibrated from the
line's and the pump's characterisation only, to within 5 % of lock time and tap delay there.
Benches of the locked loop start from vctrl pre-charged to the characterised lock point with
the sequencer preset to 'locked' (.ic, no reset), and say so in their figures.
Everything that runs ngspice on the core is marked slow; the default run checks the fault
transforms and the trace reader.
"""
from __future__ import annotations

import json
import re
import struct

import numpy as np
import pytest

import damage
from retap.benches import core_bench as cb
from retap.cells.base import netlist
from retap.errors import SimulationError
from retap.kits import get_kit
from retap.loop import jitter_pp

KITS = ("sky130", "sg13g2")
needs_ngspice = pytest.mark.tools("ngspice")
C_COLD = 0.1e-12  # short-form filter of the cold start (see the module docstring)
C_SMALL = 0.5e-12  # short-form filter of the pre-charged benches: relock within ~20 cycles
FAST = dict(tstep="50p", options=cb.FAST_OPTIONS)


# -- fast: netlist transforms of the planted faults and the trace reader ----------------------
def _filter_c_units(text: str) -> float:
    a, b = damage._named_span(text, "rt_filter")
    tot = 0.0
    for ln in text[a:b].splitlines()[1:]:
        w = float(re.search(r"\b[wW]=([0-9.]+)", ln).group(1))
        l_ = float(re.search(r"\b[lL]=([0-9.]+)", ln).group(1))
        tot += w * l_
    return tot


@pytest.mark.parametrize("kit_name", KITS)
def test_fault_transforms_change_only_their_target(kit_name):
    kit = get_kit(kit_name)
    text = netlist(kit, cb.core_cell(kit))
    half = damage.halve_filter(text)
    assert _filter_c_units(half) == pytest.approx(_filter_c_units(text) / 2, rel=1e-6)
    assert len(half.splitlines()) == len(text.splitlines())

    up = damage.double_up_current(text)
    diff = [(a, b) for a, b in zip(text.splitlines(), up.splitlines()) if a != b]
    assert len(diff) == 1 and diff[0][0].split()[0] == "XMPS"
    wa = float(re.search(r"\b[wW]=([0-9.]+)", diff[0][0]).group(1))
    wb = float(re.search(r"\b[wW]=([0-9.]+)", diff[0][1]).group(1))
    assert wb == pytest.approx(2 * wa)

    op = damage.open_pump_output(text)
    xcp = [ln for ln in op.splitlines() if ln.startswith("XCP ")]
    assert xcp[0].split()[1] == "vctrl_open"
    # the filter, the line and the sequencer still share vctrl: only the pump is cut off
    core_body = op[slice(*damage._named_span(op, "rt_core"))]
    assert sum(" vctrl " in f" {ln} " for ln in core_body.splitlines()[1:]) == 3


def _write_raw(path, names, rows):
    head = ("Title: t\nDate: x\nPlotname: Transient Analysis\nFlags: real\n"
            f"No. Variables: {len(names)}\nNo. Points: {len(rows)}\nVariables:\n"
            + "".join(f"\t{i}\t{n}\t{'time' if i == 0 else 'voltage'}\n" for i, n in enumerate(names)) + "Binary:\n")
    with open(path, "wb") as f:
        f.write(head.encode())
        for r in rows:
            f.write(struct.pack(f"<{len(r)}d", *r))


def test_raw_reader_and_edge_crossings(tmp_path):
    t = np.linspace(0, 10e-9, 1001)
    ref = np.where((t % 2e-9) < 1e-9, 1.0, 0.0)
    out = np.clip((t - 0.3e-9) % 2e-9 / 0.1e-9, 0, 1)  # ramps from 0.3 ns each 2 ns
    _write_raw(tmp_path / "x.raw", ["time", "v(ref)", "v(xcore.lout)"], list(zip(t, ref, out)))
    w = cb.read_raw(tmp_path / "x.raw")
    assert set(w) == {"time", "ref", "xcore.lout"}
    x = cb._crossings(w["time"], w["xcore.lout"], 0.5)
    assert np.allclose(x, 0.35e-9 + 2e-9 * np.arange(x.size), atol=1e-13)


@needs_ngspice
def test_raw_reader_refuses_a_truncated_or_empty_file(tmp_path):
    """A real raw file of a tiny deck reads whole; cut by one record, cut inside a record, with
    bytes after its plot, emptied, or without its header: each fails (none gives the points it
    has)."""
    import subprocess
    deck = tmp_path / "rc.spice"
    deck.write_text("* rc\nV1 a 0 PULSE(0 1 1n 1n 1n 5n 10n)\nR1 a b 1k\nC1 b 0 1p\n.control\nset filetype=binary\n"
                    "tran 0.5n 20n\nwrite rc.raw v(a) v(b)\nquit\n.endc\n.end\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, stdin=subprocess.DEVNULL, check=True)
    good = (tmp_path / "rc.raw").read_bytes()
    w = cb.read_raw(tmp_path / "rc.raw")
    npts = int(re.search(rb"No. Points:\s*(\d+)", good).group(1))
    assert set(w) == {"time", "a", "b"} and w["time"].size == npts > 10 and w["time"][-1] == pytest.approx(20e-9)
    record = 3 * 8
    bad = {"one record short": good[:-record], "cut inside a record": good[:-3], "more than its plot": good + b"\0" * 8,
           "empty": b"", "header only": good[:good.index(b"Binary:")]}
    for why, data in bad.items():
        p = tmp_path / f"{why}.raw"
        p.write_bytes(data)
        with pytest.raises(SimulationError):
            cb.read_raw(p)
            pytest.fail(f"read a raw file {why}")


def test_core_run_reads_only_its_own_raw_and_carries_the_shunt(tmp_path, monkeypatch):
    """A deck that wrote no core.raw fails even when an earlier run left one in its folder; a
    result whose deck had rshunt gives a shunted CoreRun."""
    kit = get_kit("sky130")
    folder = tmp_path / "run"
    written = {}

    def fake_run(kit_, template, ctx, corner, *, name, folder, **kw):
        if written.get("write"):
            t = np.linspace(0, float(ctx["tstop"]), 400)
            clk = np.where((t % cb.T_REF_S) < cb.T_REF_S / 2, 1.8, 0.0)
            _write_raw(folder / "core.raw", ["time", *cb.PROBES], [(x, c, c, c, 0, 0, 0, 0.9, -1e-3)
                                                                  for x, c in zip(t, clk)])
        return cb.runner.Result(name, corner.name, wall_s=1.0, folder=str(folder), shunted=written.get("write", False))
    monkeypatch.setattr(cb.runner, "run", fake_run)
    folder.mkdir()
    _write_raw(folder / "core.raw", ["time", *cb.PROBES], [(0.0, *[0.0] * 8), (1e-9, *[0.0] * 8)])
    with pytest.raises(SimulationError, match="no core.raw"):
        cb.run(kit, kit.typical(), cycles=3, folder=folder)
    written["write"] = True
    r = cb.run(kit, kit.typical(), cycles=3, folder=folder)
    assert r.shunted and r.ref_t.size >= 3


# -- slow: transistor-level runs ----------------------------------------------------------
@pytest.fixture(scope="module")
def calib(tmp_path_factory):
    """Per kit, at tt: the line's characterisation and the pump's DC currents (no closed loop)."""
    from retap.benches import pump_bench as pb
    from retap.benches.characterize import characterize
    out = {}

    def get(kit_name):
        if kit_name not in out:
            kit = get_kit(kit_name)
            ch = characterize(kit_name, "starved", corners="typical", seeds=0, plots=False, quiet=True,
                              out_dir=tmp_path_factory.mktemp(f"char_{kit_name}"))
            pdc = pb.dc_currents(kit, kit.typical(), name="pump_dc_core")
            chc = ch["corners"][kit.typical().name]
            # the rest of vctrl's capacitance (starving gates, pump, follower): ~0.57 pF on SKY130
            cv = cb.vctrl_capacitance(kit, kit.typical(), cb.lock_vctrl(chc) + 0.04, **FAST)
            chc["c_vctrl_f"], chc["c_vctrl_shunted"] = cv["c_f"], cv["shunted"]
            out[kit_name] = (chc, pdc)
        return out[kit_name]
    return get


def _band(ch, pdc, c):
    # lock band: the table's 10 ps, or three fine pump steps where a small filter dithers wider
    return max(10e-12, 3 * cb.fine_step_s(ch, pdc, c, c_vctrl_f=ch["c_vctrl_f"]))


def _record(kit_name, figures):
    return cb.record_results(kit_name, figures)


@pytest.mark.slow("bench.cold_start", "lock_time")
@needs_ngspice
@pytest.mark.parametrize("kit_name", KITS)
def test_cold_start_locks_and_behavioural_loop_agrees(kit_name, calib):
    kit = get_kit(kit_name)
    ch, pdc = calib(kit_name)
    # sg13g2 carries 1.1 pF of starving gates on vctrl: its ramp takes ~300 cycles at 0.1 pF
    out = cb.cold_start(kit, kit.typical(), cycles={"sky130": 240, "sg13g2": 380}[kit_name], c_filter_f=C_COLD,
                        settle_window=48, **FAST)
    f = out["figures"]
    band = _band(ch, pdc, f["c_filter_f"])
    tr = cb.lock_figures(out["run"], settle_window=48, lock_band_s=band)
    beh = cb.behavioural_lock(ch, pdc, f["c_filter_f"], cycles=out["run"].n, settle_window=48, lock_band_s=band,
                              c_vctrl_f=ch["c_vctrl_f"])
    print(f"{kit_name} cold start (C {f['c_filter_f'] * 1e12:.2f} pF): transistor locked flag at "
          f"{tr['flag_rise_s'] * 1e6:.3f} us, tap {tr['tap_delay_s'] * 1e12:.2f} ps, phase error "
          f"{tr['phase_error_mean_s'] * 1e12:.1f} ps; behavioural flag at {beh['flag_rise_s'] * 1e6:.3f} us, tap "
          f"{beh['tap_delay_s'] * 1e12:.2f} ps; wall {f['wall_s']:.0f} s ({f['speed_ns_per_s']:.2f} ns/s)")
    corner = f"{kit.typical().name} (cold start, C {f['c_filter_f'] * 1e12:.1f} pF)"
    sch = {"corner": corner, "source": cb.runner.shunt_marked("schematic", out["run"].shunted)}
    _record(kit_name, [
        {"quantity": "tap_delay", "value": tr["tap_delay_s"] * 1e12, **sch,
         "note": "mean (lout - t0)/32 over the last 48 cycles; the loop locks the line input, 2 lead dummies included"},
        {"quantity": "static_phase_error", "value": tr["static_phase_error_s"] * 1e12, **sch},
        {"quantity": "current", "value": f["i_supply_a"] * 1e3, **sch,
         "note": "whole core from reset release (line, detector, sequencer, pump)"},
    ])
    # lock time: the sequencer's 'locked' flag (the detector's first reversal after the
    # ramp) in both; the band criterion is not used because the transistor-level loop at a
    # 0.1-0.5 pF test filter dithers ~50 ps peak to peak (before the detector compared tap 0
    # with tap 32 through matched buffers it also settled ~110 ps off, from the 400 ps edge)
    assert tr["locked_flag"] and not out["run"].lost[out["run"].n - 1]
    assert tr["flag_rise_s"] == pytest.approx(beh["flag_rise_s"], rel=0.05)
    assert tr["tap_delay_s"] == pytest.approx(beh["tap_delay_s"], rel=0.05)


@pytest.mark.slow("lock_time")
@needs_ngspice
@pytest.mark.parametrize("kit_name", KITS)
def test_behavioural_lock_time_at_the_real_filter(kit_name, calib):
    """The validated behavioural loop at the real filter: the lock-time figure of the table."""
    kit = get_kit(kit_name)
    ch, pdc = calib(kit_name)
    c = cb.filter_c(cb.core_cell(kit))
    beh = cb.behavioural_lock(ch, pdc, c, cycles=int(40e-6 / cb.T_REF_S), settle_window=256, lock_band_s=10e-12,
                              c_vctrl_f=ch["c_vctrl_f"])
    assert beh["locked"]
    # qualified when a calibration deck had rshunt (pump DC, vctrl's capacitance; characterize's
    # report does not say so yet)
    shunted = pdc["shunted"] or ch["c_vctrl_shunted"]
    _record(kit_name, [{"quantity": "lock_time", "corner": kit.typical().name, "value": beh["lock_time_s"] * 1e6,
                        "source": cb.runner.shunt_marked("behavioural", shunted), "note": "calibrated from characterisation; validated against the "
                        "transistor-level cold start at 0.1 pF (test_cold_start_locks_and_behavioural_loop_agrees)"}])


@pytest.mark.slow("bench.supply_step", "tracking_jitter_pp")
@needs_ngspice
@pytest.mark.parametrize("kit_name", ["sky130"])
def test_supply_step_and_tracking_jitter_on_the_locked_loop(kit_name, calib):
    kit = get_kit(kit_name)
    ch, pdc = calib(kit_name)
    r = cb.supply_step(kit, kit.typical(), ch, cycles_before=40, cycles_after=40, settle=24, c_filter_f=C_SMALL,
                       **FAST)
    b = r["before"]
    c = r["c_filter_f"]
    line, p = cb.calibrated_loop(ch, pdc, c, c_vctrl_f=ch["c_vctrl_f"])
    v = cb.lock_vctrl(ch)
    jf = jitter_pp(cb.T_REF_S, p.icp_a, p.c_filter_f, line.kvcdl(v, 5e-3))
    print(f"{kit_name} locked (pre-charged to {r['precharged_v']:.4f} V): static phase error "
          f"{b['phase_error_mean_s'] * 1e12:.2f} ps, tracking jitter pp {b['jitter_pp_s'] * 1e12:.2f} ps "
          f"(Jpp formula {jf * 1e12:.2f} ps), supply step {r['dv_v'] * 1e3:.0f} mV: peak "
          f"{r['peak_delay_disturbance_s'] * 1e12:.1f} ps, recovery {r['recovery_time_s'] * 1e9:.0f} ns; "
          f"wall {r['wall_s']:.0f} s")
    # figures of a 0.5 pF filter are not the table's (its dither is ~30x the real one's):
    # printed, not recorded. The disturbance must be seen and the loop must recover.
    assert abs(r["peak_delay_disturbance_s"]) > 10e-12
    assert r["recovered"]


@pytest.mark.slow("bench.period_step", "period_step_relock")
@needs_ngspice
@pytest.mark.parametrize("kit_name", KITS)
def test_period_step_inside_relocks_outside_reports_lost(kit_name, calib):
    kit = get_kit(kit_name)
    ch, pdc = calib(kit_name)
    band = _band(ch, pdc, C_SMALL)
    fast = dict(FAST, c_filter_f=C_SMALL)
    inside = cb.period_step(kit, kit.typical(), ch, 1.25, cycles_before=6, cycles_after=90, band_s=band, **fast)
    outside = cb.period_step(kit, kit.typical(), ch, 0.6, cycles_before=6, cycles_after=50, band_s=band, **fast)
    for s in (inside, outside):
        print(f"{kit_name} period step x{s['ratio']}: relocked {s['relocked']}, lost flag {s['lost_flag']}, "
              f"final error {s['final_error_s'] * 1e12:.1f} ps, wall {s['wall_s']:.0f} s")
    assert inside["relocked"]
    assert outside["lost_flag"] and not outside["relocked"]
    _record(kit_name, [{"quantity": "period_step_relock", "corner": f"{kit.typical().name} (C 0.5 pF, x1.25, x0.6)",
                        "value": bool(inside["relocked"] and outside["lost_flag"] and not outside["relocked"]),
                        "source": cb.runner.shunt_marked("schematic", inside["run"].shunted or outside["run"].shunted)}])


# -- planted faults -----------------------------------------------------------------------
def spe_check(w: dict, *, limit_s: float = 10e-12, balance: float = 0.1) -> bool:
    """The static-phase-error check: |mean error| within the limit and the detector's decisions
    balanced (the hand analysis, "Static phase error ≤ 10 ps": a pump imbalance skews the up/down
    pattern more than it moves the mean phase, so the check holds both)."""
    return w["static_phase_error_s"] <= limit_s and abs(w["early_fraction"] - 0.5) <= balance


@pytest.mark.slow("pump_up_current_doubled")
@needs_ngspice
@pytest.mark.parametrize("kit_name", ["sky130"])
def test_fault_pump_up_doubled_fails_the_static_phase_error_check(kit_name, calib):
    kit = get_kit(kit_name)
    ch, _ = calib(kit_name)
    res = {}
    for label, tf in (("healthy", None), ("up x2", damage.double_up_current)):
        r = cb.run(kit, kit.typical(), cycles=70, c_filter_f=C_SMALL, ic_vctrl=cb.lock_vctrl(ch), transform=tf,
                   name=f"core_fault_up_{'x2' if tf else 'ok'}", **FAST)
        res[label] = cb.locked_window(r, 30, r.n)
        print(kit_name, label, res[label])
    assert spe_check(res["healthy"])
    assert not spe_check(res["up x2"])


@pytest.mark.slow("pump_to_filter_opened")
@needs_ngspice
@pytest.mark.parametrize("kit_name", ["sky130"])
def test_fault_pump_output_open_reports_no_lock(kit_name):
    """60 cycles of a cold start at 0.1 pF: the healthy loop's vctrl has moved ~0.25 V by
    then (sky130 run of 2026-12-16); with the pump cut off it stays at the rail."""
    kit = get_kit(kit_name)
    out = cb.cold_start(kit, kit.typical(), cycles=60, c_filter_f=C_COLD, settle_window=16,
                        transform=damage.open_pump_output, name="core_fault_open", **FAST)
    f = out["figures"]
    print(kit_name, "pump open:", {k: f[k] for k in ("locked", "locked_flag", "band_locked", "vctrl_v")})
    assert not f["locked"] and not f["locked_flag"]
    assert f["vctrl_v"] > kit.vdd("nom") - 0.02


@pytest.mark.slow("filter_cap_halved")
@needs_ngspice
@pytest.mark.parametrize("kit_name", KITS)
def test_fault_filter_halved_doubles_jitter_in_the_calibrated_loop(kit_name, calib):
    """Behavioural loop calibrated from characterisation (a transistor-level pair at the real
    filter would take hours): jitter ratio between 1.6 and 2.4."""
    from retap.loop.behavioural import simulate
    kit = get_kit(kit_name)
    ch, pdc = calib(kit_name)
    text = netlist(kit, cb.core_cell(kit))
    c = cb.filter_c(cb.core_cell(kit))
    c_half = c * _filter_c_units(damage.halve_filter(text)) / _filter_c_units(text)
    j = {}
    for cc in (c, c_half):
        line, p = cb.calibrated_loop(ch, pdc, cc, c_vctrl_f=ch["c_vctrl_f"])
        tr = simulate(line, p, cycles=int(60e-6 / cb.T_REF_S))  # cold start, locked after ~30 us
        j[cc] = tr.figures["jitter_pp_s"]
    ratio = j[c_half] / j[c]
    print(kit_name, f"jitter {j[c] * 1e12:.2f} -> {j[c_half] * 1e12:.2f} ps, ratio {ratio:.2f}")
    assert 1.6 <= ratio <= 2.4


@pytest.mark.slow("ci.short_forms")
@pytest.mark.parametrize("kit_name", KITS)
def test_recorded_figures_hold_against_the_table(kit_name):
    """The figures the benches above recorded (run them first), held by the checker."""
    from retap.spec.check import check, passed, render
    p = cb.runner.BUILD / kit_name / "core_bench" / "results.json"
    assert p.is_file(), f"no core-bench figures recorded in {p}: run this file's benches first"
    verdicts = check(json.loads(p.read_text()), only_measured=True)
    print(render(verdicts))
    assert passed(verdicts, only_measured=True)


class _Rendered(Exception):
    pass


@pytest.mark.parametrize("kit_name", KITS)
def test_decks_render_for_every_bench(kit_name, monkeypatch):
    """Every deck form renders (no ngspice): cold start, pre-charged with a supply step and
    a period step, the vctrl-capacitance deck, the line alone of bench-speed."""
    from retap.benches import bench_speed as bs
    kit = get_kit(kit_name)
    decks = []

    def fake_run(kit_, template, ctx, corner, **kw):
        decks.append(cb.runner.render(template, cb.runner.deck_context(kit_, corner) | ctx))
        raise _Rendered
    monkeypatch.setattr(cb.runner, "run", fake_run)
    c = kit.typical()
    calls = [dict(cycles=3), dict(cycles=3, ic_vctrl=0.9, supply_step=(20e-9, -0.05, 1e-9)),
             dict(cycles=3, ic_vctrl=0.9, periods=np.full(6, cb.T_REF_S * 1.25)),
             dict(cycles=3, ic_vctrl=0.9, transform=cb.without_filter, pump_idle=True, extra_lines=("Itest 0 vctrl 1u",))]
    for kw in calls:
        with pytest.raises(_Rendered):
            cb.run(kit, c, **kw)
    job, _ = bs._line_job(kit, c, 2, "20p", "reltol=1e-4", "x")
    decks.append(cb.runner.render(job[2], cb.runner.deck_context(kit, c) | job[3]))
    assert ".ic v(vctrl)=0.9 v(xcore.xsu.h)=" in decks[1] and "Vrst rstb 0 PWL" in decks[0]
    assert "Vvdd vdd 0 PWL(" in decks[1] and "Itest 0 vctrl 1u" in decks[3] and "Vpe pe 0 0" in decks[3]
    assert "Vvctrl vctrl 0" in decks[4] and "Iref" not in decks[4]
