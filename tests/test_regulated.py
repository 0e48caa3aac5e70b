"""Inverter pair on a regulated supply: structure, and on real ngspice the 195.3 ps coverage at
typical and both extremes with 10 % of the control window free each side, and the current."""
import pytest

from retap.cells import base, line, regulated
from retap.errors import InputError
from retap.kits import get_kit

from sizing_checks import KITS, CellSizingChecks


@pytest.mark.parametrize("kit_name", KITS)
def test_cells_use_only_kit_devices(kit_name):
    kit = get_kit(kit_name)
    for cell in (regulated.stage(kit), regulated.bias(kit)):
        # transistors, plus the kit's poly resistor that sets the regulator's bias current
        assert cell.devices and all(d.role in ("nmos", "pmos", "res") for d in cell.devices)
    text = base.netlist(kit, line.line(kit, regulated, n_taps=4))
    ideal = [ln for ln in text.splitlines() if ln and ln[0].upper() in "RCLEGBVIS"]
    assert not ideal, ideal
    # one regulator for the whole line: every stage's inverters sit on vreg
    st = regulated.stage(kit)
    assert all("vreg" in d.nets for d in st.devices if d.role == "pmos")


def test_unknown_size_is_an_input_error():
    with pytest.raises(InputError):
        regulated.stage(get_kit("sky130"), w_nn=1.0)


class TestRegulatedSizing(CellSizingChecks):
    MODULE = regulated
    # delay falls as vctrl (hence vreg) rises: slow at the low end of the window, fast at the top
    DELAY_RISES = False
    # the typical sweep is the lock search's coarse sweep too (the whole 32-tap
    # line, as the regulator carries the line's current: ~50 s a point, 5 points)
    TYPICAL_POINTS = 5
