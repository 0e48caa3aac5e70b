"""LVS on SKY130 against damaged copies of each block's schematic netlist (tests/damage.py, the
deliberate test bugs), issue 30 part 1 for this kit: for the fixed list of blocks below, one
device's W and one device's L just past netgen's 1 % tolerance (+1.5 %, on the 5 nm grid) fail,
a W change inside it (-0.9 %, on the grid) passes as a check of the setup, and two ports
swapped in the block's .subckt line, a port more and a port less all fail. The comparison is
the sign-off's own (retap.signoff.sky130.compare_pinned): the block wrapped by position in its
ordered pin list, the pin lists compared, judged match and no property error and pins
equivalent. The layout side is each block's signed-off extraction, never damaged here."""
from pathlib import Path

import pytest

import damage
from retap.kits import get_kit
from retap.signoff import sky130 as so
from retap.util import BUILD

KIT = get_kit("sky130")
pytestmark = pytest.mark.tools("magic", "netgen", "klayout")

# the fixed list (issue 30): delay stage, interpolator segment, detector, pump, start-up logic,
# the 32-tap line, the core
BLOCKS = ("starved_stage", "interp_segment", "pd", "pump", "startup", "line", "core")


def _signed(block: str) -> tuple:
    """(Cell, the layout's extracted LVS netlist, the schematic netlist) of the block's sign-off."""
    if block == "core":
        from retap.benches import postlayout
        from retap.cells.core import core
        rec, cell = postlayout.signed_core(KIT), core(KIT)
    elif block == "line":
        from retap.benches import line_postlayout as lp
        rec, cell = lp.signed_line(KIT), lp.line_cell(KIT)
    else:
        from retap.layout import demo_cells
        cell = demo_cells.blocks(KIT)[block]
        rec = so.signoff(KIT, cell, demo_cells.layout_for(KIT, cell), outdir=BUILD / "sky130" / "lvs_damage" / block,
                         raise_on_fail=True)
    d = Path(rec["gds"]).parent
    lay, sch = d / "lvs" / f"{cell.name}_layout.spice", d / f"{cell.name}_schematic.spice"
    assert lay.is_file() and sch.is_file(), (lay, sch)
    return cell, lay, sch


def _lvs_ok(cell, lay: Path, sch_text: str, rundir: Path) -> bool:
    rundir.mkdir(parents=True, exist_ok=True)
    sch = rundir / "schematic.spice"
    sch.write_text(sch_text)
    v = so.compare_pinned(KIT, lay, sch, cell.name, cell.pins, rundir)
    return bool(v["match"] and v["property_errors"] == 0 and v["pins_ok"])


@pytest.mark.parametrize("block", BLOCKS)
def test_lvs_fails_just_past_its_tolerance_and_on_pin_damage(block, tmp_path):
    cell, lay, sch = _signed(block)
    text = sch.read_text()
    top = cell.name
    w_up, dev_w, w0, w1 = damage.resize(text, "W", +0.015)
    l_up, dev_l, l0, l1 = damage.resize(text, "L", +0.015)
    w_in, dev_i, i0, i1 = damage.resize(text, "W", -0.009, inside=True, w_min=0.56)
    assert (w1 - w0) / w0 > 0.01 and (l1 - l0) / l0 > 0.01 and -0.009 <= (i1 - i0) / i0 < 0
    cases = {
        "clean": (text, True),
        f"{dev_w} W {w0:g} -> {w1:g}": (w_up, False),
        f"{dev_l} L {l0:g} -> {l1:g}": (l_up, False),
        f"{dev_i} W {i0:g} -> {i1:g} (inside the 1 % tolerance)": (w_in, True),
        f"ports {cell.pins[0]} and {cell.pins[1]} swapped": (damage.swap_ports(text, top), False),
        "a port more": (damage.add_port(text, top), False),
        "a port less": (damage.drop_port(text, top, index=0), False),
    }
    wrong = [f"{name}: LVS {'passed' if not want else 'failed'}"
             for k, (name, (t, want)) in enumerate(cases.items())
             if _lvs_ok(cell, lay, t, tmp_path / f"case{k}") != want]
    assert not wrong, f"{block}: " + "; ".join(wrong)
