"""The behavioural loop: the documents' relations come out of it, and planted faults show."""
import numpy as np
import pytest

import damage
from retap.benches.code_density import code_density, edges, tap_dnl_rms_worst
from retap.kits import get_kit
from retap.loop import jitter_pp
from retap.loop.behavioural import LineModel, LoopParams, period_step, simulate
from retap.loop.design import design_filter, icp_for_area

T = 6.25e-9
LINE = LineModel.linear(3.2e-9, 13e-9, 0.5, 1.8)


def params(**kw):
    kv = LINE.kvcdl(LINE.vctrl_for(T))
    kit = get_kit("sky130")
    icp = icp_for_area(kit, kv, 8000, t_ref=T, jpp_max=2e-12)
    d = design_filter(kit, kv, icp, t_ref=T, jpp_max=2e-12, lock_max=20e-6, delay_span=T - 3.2e-9)
    base = dict(c_filter_f=d.c_filter_f, icp_a=d.icp_a, icp_acq_a=d.icp_acq_a, vdd_v=1.8, t_ref_s=T)
    base.update(kw)
    return LoopParams(**base), d


def test_locks_inside_the_budget_the_design_predicts():
    p, d = params()
    f = simulate(LINE, p, cycles=5000).figures
    assert f["locked"]
    assert f["lock_time_s"] == pytest.approx(d.lock_time_s, rel=0.1)
    assert f["lock_time_s"] < 20e-6 and f["static_phase_error_s"] < 1e-12


def test_jitter_scales_with_one_over_c_and_stays_under_formula():
    kv = LINE.kvcdl(LINE.vctrl_for(T))
    p, _ = params(edge_noise_s=0.3e-12)
    noisy = simulate(LINE, p, cycles=8000).figures["jitter_pp_s"]
    assert noisy <= jitter_pp(T, p.icp_a, p.c_filter_f, kv) * 1.05  # the documents' bound holds
    p, _ = params()
    j1 = simulate(LINE, p, cycles=8000).figures["jitter_pp_s"]
    p2, _ = params(c_filter_f=p.c_filter_f / 2)
    j2 = simulate(LINE, p2, cycles=8000).figures["jitter_pp_s"]
    assert 1.6 <= j2 / j1 <= 2.4  # planted fault 'filter halved': jitter doubles


def test_without_acquisition_pump_lock_is_too_slow():
    p, _ = params()
    p.icp_acq_a = p.icp_a
    f = simulate(LINE, p, cycles=5000).figures  # 31 us of simulated time
    assert not f["locked"]


def test_open_pump_never_locks():
    p, _ = params()
    assert not simulate(LINE, damage.pump_opened(p), cycles=5000).figures["locked"]


def test_doubled_up_current_skews_decisions():
    p, _ = params()
    assert simulate(LINE, p, cycles=6000).figures["early_fraction"] == pytest.approx(0.5, abs=0.02)
    assert simulate(LINE, damage.pump_up_doubled(p), cycles=6000).figures["early_fraction"] > 0.6


def test_charge_sharing_without_control_adds_jitter():
    p, _ = params(c_switch_f=5e-15, charge_sharing_control=False)
    q, _ = params(c_switch_f=5e-15, charge_sharing_control=True)
    assert simulate(LINE, p, cycles=6000).figures["jitter_pp_s"] > 3 * simulate(LINE, q, cycles=6000).figures["jitter_pp_s"]


@pytest.mark.parametrize("ratio,relock", [(0.6, False), (0.75, True), (1.25, True), (1.8, True), (2.2, False)])
def test_period_step_limits(ratio, relock):
    p, _ = params()
    line = LineModel.linear(1.0e-9, 16e-9, 0.3, 1.8)  # wide enough to reach every new period
    r = period_step(line, p, ratio, cycles_before=4000, cycles_after=60000)
    assert r["relocked"] is relock


def test_code_density_uniform_and_faulty():
    ok = code_density(edges(np.full(32, T / 32), t_ref_s=T), T, hits=1_000_000)
    assert ok["dnl_max_lsb"] < 0.06  # ~7800 hits a bin: 1.1 % rms counting noise
    bad_taps = np.full(32, T / 32)
    bad_taps[7] *= 2
    bad = code_density(edges(bad_taps, t_ref_s=T), T, hits=200_000)
    assert bad["dnl_max_lsb"] > 0.8
    assert tap_dnl_rms_worst([bad_taps] * 8) > 0.3 > tap_dnl_rms_worst([np.full(32, T / 32)] * 8)


def test_measured_pump_curve_replaces_the_constant_currents():
    """A pump curve (retap.benches.core_bench.pump_curve) that is flat gives the constant-current
    loop; one whose acquisition current falls with vctrl slows the ramp accordingly."""
    p, _ = params()
    flat = lambda v, grow, acq: (-1 if grow else 1) * (p.icp_acq_a if acq else p.icp_a)  # noqa: E731
    a = simulate(LINE, p, cycles=3000)
    q, _ = params(pump_curve=flat)
    b = simulate(LINE, q, cycles=3000)
    assert np.allclose(a.vctrl_v, b.vctrl_v)
    weak = lambda v, grow, acq: 0.5 * flat(v, grow, acq)  # noqa: E731
    w, _ = params(pump_curve=weak)
    fw = simulate(LINE, w, cycles=6000).figures
    assert fw["locked"] and fw["lock_time_s"] == pytest.approx(2 * a.figures["lock_time_s"], rel=0.1)
