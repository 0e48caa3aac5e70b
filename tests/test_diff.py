"""Self-biased differential cell: structure, and on real ngspice the 195.3 ps coverage at
typical and both extremes with 10 % of the control window free each side, and the current."""
import math

import pytest

from retap.cells import base, diff
from retap.cells.diff_regulated_sizing import TAP_PS, coverage, lock
from retap.errors import InputError
from retap.benches.characterize import line_current_budget_a, spec_limit
from retap.kits import get_kit

KITS = ("sky130", "sg13g2")
HEADROOM = spec_limit("tap_delay_headroom")  # >= 0.10 of the control window each side


def _corner(kit, which):
    return {"typical": kit.typical(), "slow": kit.extremes()[0], "fast": kit.extremes()[1]}[which]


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


@pytest.mark.parametrize("which", ("typical", "slow", "fast"))
@pytest.mark.parametrize("kit_name", KITS)
def test_covers_tap_delay_with_margin(kit_name, which):
    kit = get_kit(kit_name)
    low_v, high_v = coverage(kit, diff, _corner(kit, which))
    # delay rises with vctrl: fast at the low end of the window, slow at the high end
    assert math.isfinite(low_v["delay_ps"]) and low_v["delay_ps"] < TAP_PS, low_v
    assert high_v["min_delay_ps"] > TAP_PS, high_v


# The extremes' lock points cost three to four 32-tap decks each: long form (their currents are
# in docs/cells-*.md from the characterisation); coverage with headroom at the extremes stays in
# the default run above.
@pytest.mark.parametrize("which", ("typical", pytest.param("slow", marks=pytest.mark.slow),
                                   pytest.param("fast", marks=pytest.mark.slow)))
@pytest.mark.parametrize("kit_name", KITS)
def test_lock_current_and_kvcdl(kit_name, which):
    kit = get_kit(kit_name)
    got = lock(kit, diff, _corner(kit, which))
    assert got is not None, "the 32-tap line does not reach 195.3 ps per tap"
    lo, hi = got["window"]
    h = HEADROOM.a * (hi - lo)
    assert lo + h < got["vctrl"] < hi - h
    assert got["kvcdl_s_per_v"] > 0
    # the table's 1.5 mA core current less the control blocks' share (1.38 mA)
    assert 0 < got["i_ua"] * 1e-6 <= line_current_budget_a(kit_name), got
