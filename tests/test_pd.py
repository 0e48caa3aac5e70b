"""Phase detector at transistor level: threshold offset and hysteresis by bisection (previous
decision early, then late), and the structure (matched splitters, NAND2-only latches, no
standard cells). The filter capacitor cell is checked here too (a device array, no simulation).

Static phase error budget 10 ps (the hand analysis, "Static phase error ≤ 10 ps"): the detector
gets half."""
from __future__ import annotations

import pytest

from retap.benches import pd_bench
from retap.cells.base import netlist
from retap.cells.filter import filter_cap
from retap.cells.pd import phase_detector
from retap.kits import get_kit
from retap.loop.design import design_filter

KITS = ("sky130", "sg13g2")
needs_ngspice = pytest.mark.tools("ngspice")
OFFSET_MAX = 5e-12
# Bench period: 2 ns (the 160 MHz reference's 3.1 ns high phase is longer still); at 1 ns the
# slow SG13G2 corner's latch does not settle within the cycle.
PERIOD = 2e-9


@pytest.mark.parametrize("kit_name", KITS)
def test_pd_structure_matched(kit_name, gate):
    kit = get_kit(kit_name)
    cell = phase_detector(kit)
    by = {i.name: i for i in cell.instances}
    assert by["IR"].cell is by["IL"].cell and by["TR"].cell is by["TL"].cell
    latch = by["FF"].cell
    assert {i.cell.name for i in latch.instances} == {"pd_dff_nand2"}
    # an even number of inverting replica stages: the reference keeps its polarity
    assert len([n for n in by if n.startswith("RD")]) % 2 == 0
    text = netlist(kit, cell)
    assert all(ln[:1] in ("X", ".", "") for ln in text.splitlines())

    def fanout(net):
        return sum(n == net for i in cell.instances for n in i.nets[:-3])
    # every splitter output drives as many gate inputs on the line side as on the reference side
    assert fanout("lineb") == fanout("linet") == 2
    gate.item("part.phase_detector", kit_name, True,
              detail="DFF (NAND2 latch) detector, equal input splitters, fan-out 2 on both sides")


def _check(r):
    print(r)
    assert abs(r["offset_s"]) <= OFFSET_MAX
    # the only memory is the previous cycle's charge on the latch nodes: about 1 ps, the same
    # at a 0.5 ps step cap as at 5 ps (measured), so it is the circuit's, not the integrator's
    assert abs(r["hysteresis_s"]) < 2.5e-12
    assert r["dead_zone_s"] < 1.5e-12


@needs_ngspice
@pytest.mark.parametrize("kit_name", KITS)
def test_pd_offset_and_hysteresis(kit_name):
    kit = get_kit(kit_name)
    _check(pd_bench.measure(kit, kit.typical(), period=PERIOD, tmax="5p", n_iter=9, name="pd_test"))


@needs_ngspice
@pytest.mark.slow("bench.pd_sweep")
@pytest.mark.parametrize("kit_name", KITS)
def test_pd_offset_at_extremes_and_fine_step(kit_name):
    kit = get_kit(kit_name)
    for corner in kit.extremes():
        _check(pd_bench.measure(kit, corner, period=PERIOD, tmax="5p", window_ps=100.0, name="pd_test_x"))
    coarse = pd_bench.measure(kit, kit.typical(), period=PERIOD, tmax="5p", name="pd_test_c")
    fine = pd_bench.measure(kit, kit.typical(), period=PERIOD, tmax="0.5p", name="pd_test_f")
    print(coarse, fine)
    assert abs(fine["hysteresis_s"] - coarse["hysteresis_s"]) < 0.5e-12
    assert abs(fine["offset_s"] - coarse["offset_s"]) < 0.5e-12


@needs_ngspice
@pytest.mark.slow("bench.pd_sweep")
def test_pd_equal_replica_overcompensates_sg13g2():
    """The replica that suits sky130's latch, copied unchanged, misses the budget on SG13G2:
    the bench sees it (why the replica is sized per kit)."""
    kit = get_kit("sg13g2")
    r = pd_bench.measure(kit, kit.typical(), period=PERIOD, tmax="5p", n_iter=9, name="pd_test_rd11",
                         cell=phase_detector(kit, rd=(1, 1)))
    print(r)
    assert r["offset_s"] > OFFSET_MAX


@needs_ngspice
@pytest.mark.slow("bench.pd_sweep")
@pytest.mark.parametrize("kit_name", KITS)
def test_pd_dense_sweep_agrees(kit_name):
    """Long form: decisions one after another with sub-ps steps, as the loop's dither sees them."""
    kit = get_kit(kit_name)
    r = pd_bench.measure_sweep(kit, kit.typical(), period=PERIOD, name="pd_test_sweep")
    r.pop("early_in_window")
    b = pd_bench.measure(kit, kit.typical(), period=PERIOD, tmax="5p", name="pd_test_b")
    print(r, b)
    assert r["flips"] == 2
    assert abs(r["offset_s"] - b["offset_s"]) < 1.5e-12


@pytest.mark.parametrize("kit_name", KITS)
def test_filter_is_mim_array_of_design(kit_name):
    kit = get_kit(kit_name)
    d = design_filter(kit, 10e-9, 64e-9, t_ref=6.25e-9, jpp_max=2e-12, lock_max=20e-6, delay_span=3e-9)
    cell = filter_cap(kit, d)
    assert len(cell.devices) == d.mim_units and all(x.role == "mim" for x in cell.devices)
    area = sum(x.w * x.l for x in cell.devices)
    assert area * kit.mim["density_f_per_um2"] >= d.c_min_f
    assert kit.mim["device"] in netlist(kit, cell)
