"""Charge pump at transistor level: up/down match over vctrl at three corners, the 8x
acquisition ratio, compliance, the follower's range against the line's lock point, the
charge-sharing kick with and without the follower, and the planted fault (up current doubled)
seen as a 2:1 mismatch."""
from __future__ import annotations

import pytest

import damage
from retap.benches import pump_bench as pb
from retap.benches import runner
from retap.cells.base import netlist
from retap.cells.pump import N_ACQ, charge_pump
from retap.kits import get_kit
from retap.loop import charge_sharing_step

KITS = ("sky130", "sg13g2")
needs_ngspice = pytest.mark.tools("ngspice")
# The hand analysis, "The jitter / filter-area / lock-time triangle".
C_FILTER = {"sky130": 16.0e-12, "sg13g2": 12.0e-12}


@pytest.mark.parametrize("kit_name", KITS)
def test_pump_is_unit_copies_without_ideal_elements(kit_name):
    kit = get_kit(kit_name)
    cell = charge_pump(kit)
    units = [i for i in cell.instances if i.cell.name == "pump_unit"]
    assert len(units) == N_ACQ
    text = netlist(kit, cell)
    for line in text.splitlines():
        assert line[:1].upper() not in ("R", "C", "L", "E", "G", "B", "V", "I", "S"), line
    for c in cell.subckts():
        for d in c.devices:  # bodies on the rails (row placer)
            assert d.nets[3] == ("vdd" if d.role == "pmos" else "vss")


@needs_ngspice
@pytest.mark.parametrize("kit_name", KITS)
def test_match_and_compliance_at_three_corners(kit_name):
    kit = get_kit(kit_name)
    for corner in (kit.typical(), *kit.extremes()):
        m = pb.match(pb.dc_currents(kit, corner))
        print(kit_name, corner.name, m)
        assert 0.9 < m["ratio_mid"] < 1.1
        assert 0.8 * pb.IREF[kit_name] < m["i_up_mid_a"] < 1.2 * pb.IREF[kit_name]
        assert abs(m["acq_ratio_up"] - N_ACQ) < 0.1 and abs(m["acq_ratio_dn"] - N_ACQ) < 0.1
        lo, hi = m["compliance_v"]
        assert hi - lo >= 0.35 * kit.vdd(corner.supply)
        assert abs(m["idle_a"]) < 0.01 * m["i_up_mid_a"]  # current always flows, none into vctrl
        # the follower tracks vctrl around the line's lock point, with 0.1 V to spare
        flo, fhi = m["follower_v"]
        lock = pb.LOCK_VCTRL[kit_name][corner.name]
        assert flo + 0.1 <= lock <= fhi - 0.1, (m["follower_v"], lock)


@needs_ngspice
@pytest.mark.parametrize("kit_name", KITS)
def test_planted_fault_up_current_doubled(kit_name, gate):
    kit = get_kit(kit_name)
    dc = pb.dc_currents(kit, kit.typical(), cell=damage.double_up_source(charge_pump(kit)), name="pump_dc_upx")
    m = pb.match(dc)
    print(kit_name, m)
    caught = 1.7 < m["ratio_mid"] < 2.3 and m["ratio_worst_in_range"] != m["ratio_worst_in_range"]
    # The brief's check for this fault is the static phase error; a DC current ratio is not it,
    # so the gate counts this catch as the pump-match check's, not the specification's.
    gate.fault("pump_up_current_doubled", kit_name, "pump match (DC)", caught,
               level=runner.shunt_marked("schematic", dc["shunted"]),
               detail=f"DC ratio only: up/down {m['ratio_mid']:.2f} at mid-rail, no matched range left; "
                      "static phase error not measured with the fault")
    assert 1.7 < m["ratio_mid"] < 2.3
    assert m["ratio_worst_in_range"] != m["ratio_worst_in_range"]  # nan: no matched range left


@needs_ngspice
@pytest.mark.parametrize("kit_name", KITS)
def test_charge_sharing_kick(kit_name):
    """The plain pump's up switch closes onto a node at vdd: vctrl steps up, less at higher
    vcont; with the follower the charge-sharing part is gone and what remains is switch
    feedthrough, which the opening edge returns. Both stay inside the hand analysis' bound
    for a 5 fF node, Cd/(C+Cd)*(Vdd-Vcont)."""
    kit = get_kit(kit_name)
    c = C_FILTER[kit_name]
    on = pb.kick(kit, kit.typical(), control=True, c_filter=c)
    off = pb.kick(kit, kit.typical(), control=False, c_filter=c)
    print(kit_name, "control", on, "plain", off)
    vdd = kit.vdd("nom")
    for k, vc in enumerate(off["vcont"]):
        bound = charge_sharing_step(c, 5e-15, vdd, vc)
        assert abs(off["kick_up_v"][k]) < bound and abs(on["kick_up_v"][k]) < bound
    assert off["kick_up_v"][0] > 0  # charge from the node at vdd
    assert off["kick_up_v"][0] > off["kick_up_v"][1]  # smaller as vcont nears vdd
    assert on["kick_up_v"][0] < off["kick_up_v"][0] - 2e-5
