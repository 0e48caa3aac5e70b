"""Self-biased differential cell: structure, and on real ngspice the 195.3 ps coverage at
typical and both extremes with 10 % of the control window free each side, and the current."""
import pytest

from retap.cells import base, diff
from retap.errors import InputError
from retap.kits import get_kit

from sizing_checks import KITS, CellSizingChecks


@pytest.mark.parametrize("kit_name", KITS)
def test_cells_use_only_kit_devices(kit_name):
    kit = get_kit(kit_name)
    for cell in (diff.stage(kit), diff.bias(kit), diff.tap(kit)):
        assert cell.devices and all(d.role in ("nmos", "pmos") for d in cell.devices)
    text = base.netlist(kit, diff.line(kit, n_taps=4))
    ideal = [ln for ln in text.splitlines() if ln and ln[0].upper() in "RCLEGBVIS"]
    assert not ideal, ideal
    # the replica holds the same load devices as the stage
    st, bi = diff.stage(kit), diff.bias(kit)
    assert {(d.w, d.l) for d in st.devices if d.role == "pmos"} <= {(d.w, d.l) for d in bi.devices}


def test_unknown_size_is_an_input_error():
    with pytest.raises(InputError):
        diff.stage(get_kit("sky130"), w_tial=1.0)


class TestDiffSizing(CellSizingChecks):
    MODULE = diff
    # delay rises with vctrl: fast at the low end of the window, slow at the high end
    DELAY_RISES = True
    # the typical sweep is the lock search's coarse sweep too (an 8-tap line,
    # ~12 s a point: 9 points put the 32-tap search's first guess close to the lock)
    TYPICAL_POINTS = 9
