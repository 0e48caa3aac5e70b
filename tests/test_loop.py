"""The documents' worked example ("Picosecond TDC Design", "DLL: linear analysis" to the
charge-sharing example before slide "Charge Sharing Control")."""
import json
import subprocess
import sys

import pytest

from retap.kits import get_kit
from retap.loop import (charge_sharing_step, jitter_pp, omega_n, period_step_relocks, tau,
                        tracking_slope)
from retap.loop.design import design_filter, icp_for_area, mim_array

T, ICP, C, KV = 10e-9, 1e-6, 100e-12, 2e-9


def test_worked_example(gate):
    assert omega_n(T, ICP, C, KV) == pytest.approx(2e3, rel=1e-12)  # 2 krad/s
    assert tau(T, ICP, C, KV) == pytest.approx(0.5e-3, rel=1e-12)  # 0.5 ms
    assert tracking_slope(ICP, C, KV) == pytest.approx(20e-9 / 1e-3, rel=1e-12)  # 20 ns/ms
    assert jitter_pp(T, ICP, C, KV) == pytest.approx(0.8e-12, rel=1e-12)  # 0.8 ps
    gate.item("part.loop_equations", "-", True, detail="omega_n, tau, tracking slope, Jpp, charge sharing as code")


def test_charge_sharing_example(gate):
    # 10 fF node at 1 V from the rail onto 100 pF: 100 uV (exactly 99.99 uV with C+Cd).
    assert charge_sharing_step(100e-12, 10e-15, 1.0, 0.0) == pytest.approx(100e-6, rel=2e-4)
    assert charge_sharing_step(100e-12, 10e-15, 1.0, 1.0) == 0.0
    assert omega_n(T, ICP, C, KV) == pytest.approx(2e3, rel=1e-12) and jitter_pp(T, ICP, C, KV) == pytest.approx(0.8e-12)
    gate.item("part.worked_example", "-", True, detail="2 krad/s, 0.5 ms, 20 ns/ms, 0.8 ps, 100 uV reproduced")


@pytest.mark.parametrize("ratio,relocks", [(0.5, False), (0.66, False), (0.67, True), (1.0, True),
                                           (1.99, True), (2.0, False), (3.0, False),
                                           # a hair inside and outside each end of 2/3 T..2 T
                                           (2 / 3 + 1e-9, True), (2 / 3 - 1e-9, False), (2 / 3, False),
                                           (2 - 1e-9, True), (2 + 1e-9, False)])
def test_period_step_rule(ratio, relocks):
    assert period_step_relocks(6.25e-9, ratio * 6.25e-9) is relocks


def test_cli_loop_json():
    out = subprocess.run([sys.executable, "-m", "retap", "loop", "--t-ref", "10e-9", "--icp", "1e-6",
                          "--c-filter", "100e-12", "--kvcdl", "2e-9", "--cd", "10e-15", "--vdd", "1",
                          "--vcont", "0", "--json"], capture_output=True, text=True, check=True).stdout
    d = json.loads(out)
    assert set(d) == {"omega_n", "tau", "slope", "jpp", "charge_sharing_step"}
    assert d["omega_n"] == pytest.approx(2e3) and d["jpp"] == pytest.approx(0.8e-12)


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_filter_is_smallest_that_meets_jitter(kit_name):
    kit = get_kit(kit_name)
    t, kv, jmax = 1 / 160e6, 10e-9, 2e-12
    icp = icp_for_area(kit, kv, 6000, t_ref=t, jpp_max=jmax)
    d = design_filter(kit, kv, icp, t_ref=t, jpp_max=jmax, lock_max=20e-6, delay_span=3e-9)
    assert d.jpp_s <= 0.5 * jmax * (1 + 1e-9)  # dither share of the limit
    # one grid step smaller plate no longer meets it
    dens = kit.mim["density_f_per_um2"]
    smaller = d.mim_units * (d.mim_side_um - 0.01) ** 2 * dens
    assert jitter_pp(t, icp, smaller, kv) > 0.5 * jmax
    assert d.area_um2 == pytest.approx(d.c_filter_f / dens)
    # this pump alone is too slow from a 3 ns start-up span; the acquisition pump fixes it
    assert d.lock_time_fine_s > 10e-6 and d.lock_time_s <= 10e-6 and d.icp_acq_a > icp


def test_doubling_c_halves_jitter():
    assert jitter_pp(T, ICP, C / 2, KV) == pytest.approx(2 * jitter_pp(T, ICP, C, KV))


def test_mim_array_respects_side_limits():
    kit = get_kit("sky130")
    units, side, c = mim_array(kit, 50e-12)
    assert side <= kit.mim["max_side_um"] and c >= 50e-12 and units >= 2


def test_mim_plates_stay_within_the_floor_plans_side():
    """mim_array's max_side (the SKY130 core's filter band, issue 29): more, smaller plates of
    the same capacitance; a side at the cap passes, every plate stays under it."""
    from retap.cells.core import FILTER_MAX_SIDE_UM, default_filter
    from retap.kits import get_kit
    from retap.loop.design import mim_array
    kit = get_kit("sky130")
    units, side, c = mim_array(kit, 16e-12)
    units2, side2, c2 = mim_array(kit, 16e-12, max_side=22.4)
    assert side2 <= 22.4 < side and units2 > units
    assert c2 >= 16e-12 and abs(c2 - c) / c < 0.01
    cap = FILTER_MAX_SIDE_UM["sky130"]
    assert all(d.w <= cap and d.l <= cap for d in default_filter(kit).devices)
    assert mim_array(kit, 16e-12, max_side=side)[1] == side  # the cap itself is allowed
