"""The Verilog-A model of the locked line, written from a SKY130 characterisation report
(tests/cases/char_sky130_starved_tt.json: the starved line at the typical corner, with its loop
design), compiled by OpenVAF and run in ngspice, held against the calibrated behavioural model
(retap/loop/behavioural.py) with the same data.

Tolerances: tap and sub-tap delays within 2 % of the table the model was written from (the
rebuild is exact; what is left is the 2 ps step and the threshold of the measurement); lock time
(same criterion, retap.loop.behavioural.figures) and the time the `locked` flag rises within 5 %
of the behavioural model's lock time and first reversal (one cycle of the model's continuous
pump against the cycle model's discrete one, and half a cycle of pumping before the first edge).

The default form shortens the start-up ramp (start at 1.0 V instead of the rail, 10 ps a step)
so the lock takes about 220 cycles; the slow form runs the design's own pump and rail.
"""
import dataclasses
import json
from pathlib import Path

import numpy as np
import pytest

from retap.cells.core import core
from retap.kits import get_kit
from retap.loop.behavioural import figures, simulate
from retap.study.handover import build, symbol
from retap.study.handover import veriloga as va

CASE = Path(__file__).parent / "cases" / "char_sky130_starved_tt.json"
KIT = get_kit("sky130")
PINS = core(KIT).pins

pytestmark = pytest.mark.tools("openvaf", "ngspice")  # OpenVAF compiles the model, ngspice runs it


def case_data(short: bool = True) -> va.ModelData:
    char = json.loads(CASE.read_text())
    d = va.from_char(char, design=char["design"])
    if short:
        kv = 26.7e-9  # s/V near the lock point of this table
        d = dataclasses.replace(d, vmax_v=1.0, icp_acq_a=10e-12 / kv * d.c_filter_f / d.t_ref_s,
                                icp_a=1e-12 / kv * d.c_filter_f / d.t_ref_s)
    return d


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    d = case_data()
    out = tmp_path_factory.mktemp("va")
    paths = va.write(d, PINS, out, subckt="rt_core")
    return {"d": d, "paths": {**paths, "subckt": "rt_core"}, "dir": out}


def test_model_is_written_from_the_data(model):
    text = model["paths"]["va"].read_text()
    d = model["d"]
    assert model["paths"]["osdi"].stat().st_size > 0
    # the table's points and the measured sub-tap shares are in the source, not typed
    assert f"if (vc <= {d.vctrl_v[0]:.6g}) dline = {d.line_delay_s[0]:.6e};" in text
    assert f"parameter real share0 = {d.sub_share[0]:.6f};" in text
    assert d.sub_share[0] > 0.4  # the measured interpolator is uneven (README: ~100/52/26/13 ps)
    assert "absdelay" not in text


def test_tap_and_subtap_delays_follow_the_table(model):
    d, line = model["d"], va.behavioural(model["d"])[0]
    v_lock = line.vctrl_for(d.t_ref_s)
    subs = [1, 2, 3, 4, 5, 64, 124, 127]
    for v in (v_lock, d.vctrl_v[0], 0.99):
        got = va.sub_delays(model["paths"], PINS, d, v, model["dir"] / "subs", subs)
        for i in subs:
            k, j = divmod(i, va.SUBTAPS)
            want = line.delay(v) / d.n_taps * (k + sum(d.sub_share[:j]))
            assert got[i] == pytest.approx(want, rel=build.TAP_TOL), (v, i)
    # at the lock point tap 1 is 195.3 ps within the table's own accuracy
    assert va.tap_delays(model["paths"], PINS, d, v_lock, model["dir"] / "lock_taps", taps=[1])[1] == \
        pytest.approx(d.t_ref_s / 32, rel=build.TAP_TOL)


def test_lock_from_reset_matches_the_behavioural_model(model):
    d = model["d"]
    line, p = va.behavioural(d)
    n = 230
    beh = simulate(line, p, cycles=n)
    fb = figures(beh, settle_window=32)
    run = va.lock_run(model["paths"], PINS, d, model["dir"] / "lock", cycles=n)
    fv = figures(run["trace"], settle_window=32)
    t_rev = beh.t_s[np.nonzero(beh.phase == 2)[0][0]]
    print(f"lock: model {fv['lock_time_s'] * 1e9:.1f} ns, behavioural {fb['lock_time_s'] * 1e9:.1f} ns; locked flag "
          f"{run['t_locked_flag_s'] * 1e9:.1f} ns, first reversal {t_rev * 1e9:.1f} ns")
    assert fb["locked"] and fv["locked"]
    assert fv["lock_time_s"] == pytest.approx(fb["lock_time_s"], rel=build.LOCK_TOL)
    assert run["t_locked_flag_s"] == pytest.approx(t_rev, rel=build.LOCK_TOL)
    assert fv["vctrl_v"] == pytest.approx(fb["vctrl_v"], abs=2e-3)
    assert fv["static_phase_error_s"] < 10e-12 and not run["lost_final"]
    # the forced ramp: vctrl follows the cycle model's within two acquisition steps
    k = min(len(beh.vctrl_v), len(run["trace"].vctrl_v))
    step = p.icp_acq_a * d.t_ref_s / d.c_filter_f
    assert np.max(np.abs(beh.vctrl_v[:k] - run["trace"].vctrl_v[:k])) < 2 * step


def test_no_pump_no_lock(model):
    """Planted fault: the pump disabled (pe low) must leave the loop at minimum delay, unlocked."""
    d = model["d"]
    run = va.lock_run(model["paths"], PINS, d, model["dir"] / "nopump", cycles=80, pe=False)
    assert np.isnan(run["t_locked_flag_s"])
    assert run["trace"].vctrl_v[-1] == pytest.approx(d.vmax_v, abs=1e-3)


@pytest.mark.tools("xschem")  # xschem netlists the symbol's bench
def test_symbol_bench_runs_the_model(model, tmp_path):
    """The symbol's test bench, netlisted by xschem with the model behind the symbol, runs in
    ngspice: tap 16 after reset sits at half the line's minimum delay."""
    import subprocess
    d = model["d"]
    sym = symbol.write(tmp_path / "rt_core.sym", symbol.symbol_text("rt_core", PINS))
    cmds = build.bench_commands(KIT, model={k: str(model["paths"][k]) for k in ("wrapper", "osdi")}, tstep="10p")
    sch = symbol.write(tmp_path / "tb.sch", symbol.testbench_sch(sym, PINS, commands=cmds))
    net = build.xschem_netlist(sch, tmp_path / "net")
    # a bus bit's node name has brackets: ngspice takes it quoted (added after xschem, which drops quotes)
    net.write_text(net.read_text().replace(".endc", 'wrdata tb.dat v(ref) v("sub[64]")\n.endc'))
    subprocess.run(["ngspice", "-b", str(net)], cwd=tmp_path, capture_output=True, stdin=subprocess.DEVNULL)
    a = np.loadtxt(tmp_path / "tb.dat")
    t, ref, s64 = a[:, 0], a[:, 1], a[:, 3]
    half = KIT.vdd_nominal_v / 2
    r = va.crossings(t, ref, half)
    c = va.crossings(t, s64, half)
    edge = r[2]  # in reset: vctrl at vmax
    got = c[c > edge][0] - edge
    assert got == pytest.approx(va.behavioural(d)[0].delay(d.vmax_v) / 2, rel=build.TAP_TOL)


@pytest.mark.slow("handover.veriloga")
def test_design_lock_matches_behavioural(tmp_path):
    """The design's own pump, filter and rail (lock about 10 us): build.compare() as the
    handover verb runs it."""
    d = case_data(short=False)
    paths = va.write(d, PINS, tmp_path, subckt="rt_core")
    res = build.compare(d, {**paths, "subckt": "rt_core"}, PINS, tmp_path / "bench")
    print(res)
    assert res["ok"], res


def test_taps_at_lock_match_the_transistor_line(model):
    """At the lock point the model's taps against the transistor-level line's own tap edges
    (schematic characterisation of the 32-tap line, tests/cases): within 2 % each."""
    char = json.loads(CASE.read_text())["corners"]["tt_nom_27C"]
    measured = np.cumsum(char["tap_delays_ps"]) * 1e-12
    got = va.tap_delays(model["paths"], PINS, model["d"], char["vctrl_lock_v"], model["dir"] / "tr", taps=[1, 8, 16, 31])
    for k, t in got.items():
        assert t == pytest.approx(measured[k - 1], rel=build.TAP_TOL), k
