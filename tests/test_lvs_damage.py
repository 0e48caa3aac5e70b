"""LVS on both kits against damaged copies of each block's schematic netlist (tests/damage.py,
the deliberate test bugs), issue 30 part 1: for the fixed list of blocks (retap.spec.gate's
DAMAGE_BLOCKS: the delay stage, the interpolator segment, the detector, the pump, the start-up
logic, the 32-tap line, the core), one device's W and one device's L just past the LVS setup's
tolerance fail (SKY130 netgen 1 %: +1.5 % on the 5 nm grid; SG13G2's deck compares MOS sizes
exactly: one 5 nm step), two ports swapped in the block's .subckt line, a port more and a port
less all fail, and the report names the device or the pins. On SKY130 a W change inside the
tolerance (-0.9 %, on the grid) passes, as a check of the setup; on both the undamaged copy
passes. Each case is recorded for the gate's fixed list (item ci.damage_list).

The comparison is each sign-off's own: SKY130 retap.signoff.sky130.compare_pinned (the block
wrapped by position in its ordered pin list, the pin lists compared, judged match and no
property error and pins equivalent) on the layout netlist Magic extracted from the signed-off
GDS; SG13G2 retap.signoff.klayout_ihp.run_lvs with the block's pins, the deck's comparison alone
(``layout_netlist=``) on the netlist it extracted from the block's GDS in the undamaged run.
The layout side is never damaged here; the layouts' DRC is held by the blocks' sign-off tests.
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

import damage
from retap.kits import get_kit
from retap.spec import gate as gate_mod
from retap.util import BUILD

SKY, IHP = get_kit("sky130"), get_kit("sg13g2")
pytestmark = pytest.mark.tools("magic", "netgen", "klayout")

BLOCKS = gate_mod.DAMAGE_BLOCKS
# the blocks by the names each kit's block tables use
SKY130_NAMES = {"stage": "starved_stage", "interp_segment": "interp_segment", "pd": "pd", "pump": "pump",
                "startup": "startup", "line": "line", "core": "core"}


# -- SKY130 ---------------------------------------------------------------------------------
def _sky130_signed(block: str) -> tuple:
    """(Cell, the layout's extracted LVS netlist, the schematic netlist) of the block's sign-off."""
    from retap.signoff import sky130 as so
    name = SKY130_NAMES[block]
    if name == "core":
        from retap.benches import postlayout
        from retap.cells.core import core
        rec, cell = postlayout.signed_core(SKY), core(SKY)
    elif name == "line":
        from retap.benches import line_postlayout as lp
        rec, cell = lp.signed_line(SKY), lp.line_cell(SKY)
    else:
        from retap.layout import demo_cells
        cell = demo_cells.blocks(SKY)[name]
        rec = so.signoff(SKY, cell, demo_cells.layout_for(SKY, cell), outdir=BUILD / "sky130" / "lvs_damage" / name,
                         raise_on_fail=True)
    d = Path(rec["gds"]).parent
    lay, sch = d / "lvs" / f"{cell.name}_layout.spice", d / f"{cell.name}_schematic.spice"
    assert lay.is_file() and sch.is_file(), (lay, sch)
    return cell, lay, sch


def _sky130_lvs(cell, lay: Path, sch_text: str, rundir: Path) -> tuple[bool, set, str]:
    """(LVS passed, the devices the report names with a property error, the pin-list problems)."""
    from retap.signoff import sky130 as so
    rundir.mkdir(parents=True, exist_ok=True)
    sch = rundir / "schematic.spice"
    sch.write_text(sch_text)
    v = so.compare_pinned(SKY, lay, sch, cell.name, cell.pins, rundir)
    # netgen: "sky130_fd_pr__pfet_01v8:88 vs. su_nand2:N14/sky130_fd_pr__pfet_01v8:MPA:" then the delta
    named = set(re.findall(r"sky130_fd_pr__\w+:([A-Za-z]\w*):\s*\n\s*\w+ circuit1:", Path(v["report"]).read_text()))
    return (bool(v["match"] and v["property_errors"] == 0 and v["pins_ok"]), {n.upper() for n in named},
            "\n".join(v.get("pin_list_problems", [])))


# -- SG13G2 ---------------------------------------------------------------------------------
def _sg13g2_block(block: str) -> tuple:
    """(Cell, its layout function) as the SG13G2 sign-off draws the block."""
    from retap.cells import line, starved
    from retap.layout import sg13g2_blocks, sg13g2_cell, sg13g2_cells, sg13g2_line
    from retap.signoff import sg13g2 as flow
    if block == "stage":
        return sg13g2_blocks.starved_with_bias(IHP), sg13g2_cell.draw
    if block == "interp_segment":
        return sg13g2_cells.blocks(IHP, lines=False)["interp_segment"]
    if block == "line":
        return line.line(IHP, starved), sg13g2_line.draw
    return flow.loop_blocks(IHP)[block]


def _sg13g2_signed(block: str, d: Path) -> tuple:
    """(Cell, GDS, the deck's extracted netlist, the schematic CDL) from an undamaged LVS run
    with the block's pins, which must pass."""
    from retap.signoff import cdl, klayout_ihp
    cell, draw = _sg13g2_block(block)
    d.mkdir(parents=True, exist_ok=True)
    gds = draw(IHP, cell).write(d / f"{cell.name}.gds") or d / f"{cell.name}.gds"
    sch = cdl.write(IHP, cell, d / f"{cell.name}.cdl")
    v = klayout_ihp.run_lvs(IHP, gds, sch, cell.name, d / "lvs", pins=cell.pins)
    assert v.match and v.pins_ok, f"{block}: the undamaged block fails LVS: {v.outcome}"
    return cell, Path(gds), Path(v.extracted), sch


def _sg13g2_lvs(cell, gds: Path, extracted: Path, sch_text: str, rundir: Path) -> tuple[bool, set, str]:
    """(LVS passed, the schematic devices the .lvsdb leaves unmatched or matched at another size,
    the pin-list problems)."""
    from retap.signoff import klayout_ihp
    rundir.mkdir(parents=True, exist_ok=True)
    sch = rundir / "schematic.cdl"
    sch.write_text(sch_text)
    v = klayout_ihp.run_lvs(IHP, gds, sch, cell.name, rundir / "lvs", pins=cell.pins, layout_netlist=extracted)
    named = {dv[2].split(".")[-1].upper() for dv in v.devices if dv[2]}
    return bool(v.match and v.pins_ok), named, "\n".join(v.pin_problems)


# -- the cases ------------------------------------------------------------------------------
def _cases(kit, cell, text: str) -> list:
    """[(damage name or None for a setup check, case text, damaged text, LVS must pass, the
    device or the pins the report must name)]: the fixed list, each a deliberate test bug on a
    copy."""
    top, pins = cell.name, cell.pins
    if kit is SKY:
        w_up, dev_w, w0, w1 = damage.resize(text, "W", +0.015)
        l_up, dev_l, l0, l1 = damage.resize(text, "L", +0.015)
        assert (w1 - w0) / w0 > 0.01 and (l1 - l0) / l0 > 0.01
    else:  # the deck holds MOS sizes exactly: one step of the 5 nm grid is past it
        w_up, dev_w, w0, w1 = damage.resize(text, "W", +1, steps=1)
        l_up, dev_l, l0, l1 = damage.resize(text, "L", +1, steps=1)
        assert round(w1 - w0, 6) == 0.005 and round(l1 - l0, 6) == 0.005
    out = [(None, "undamaged", text, True, ())]
    if kit is SKY:
        w_in, dev_i, i0, i1 = damage.resize(text, "W", -0.009, inside=True, w_min=0.56)
        assert -0.009 <= (i1 - i0) / i0 < 0
        out.append((None, f"{dev_i} W {i0:g} -> {i1:g} (inside the 1 % tolerance)", w_in, True, ()))
    # the device as both reports name it: its card without the element letter (XMPA -> MPA, MN1 -> N1)
    name = lambda dev: ("device", dev[1:].upper())  # noqa: E731
    pin = lambda *p: tuple(("pin", x) for x in p)  # noqa: E731
    out += [
        ("w_past_tolerance", f"{dev_w} W {w0:g} -> {w1:g}", w_up, False, (name(dev_w),)),
        ("l_past_tolerance", f"{dev_l} L {l0:g} -> {l1:g}", l_up, False, (name(dev_l),)),
        ("ports_swapped", f"ports {pins[0]} and {pins[1]} swapped", damage.swap_ports(text, top), False,
         pin(pins[0], pins[1])),
        ("port_added", "a port more (xpin)", damage.add_port(text, top), False, pin("xpin")),
        ("port_dropped", f"a port less ({pins[0]})", damage.drop_port(text, top, index=0), False, pin(pins[0])),
    ]
    return out


def _run(kit, block, tmp_path, gate) -> list[str]:
    if kit is SKY:
        cell, lay, sch = _sky130_signed(block)
        lvs = lambda t, d: _sky130_lvs(cell, lay, t, d)  # noqa: E731
    else:
        cell, gds, extracted, sch = _sg13g2_signed(block, tmp_path / "signed")
        lvs = lambda t, d: _sg13g2_lvs(cell, gds, extracted, t, d)  # noqa: E731
    wrong = []
    for k, (dmg, case, text, want, words) in enumerate(_cases(kit, cell, sch.read_text())):
        passed, devices, pin_text = lvs(text, tmp_path / f"case{k}")
        unnamed = [w for kind, w in words if (w not in devices if kind == "device" else
                                              not re.search(rf"(?<![\w]){re.escape(w)}(?![\w])", pin_text))]
        if dmg is not None:
            gate.damage(dmg, kit.name, block, "lvs", not passed and not unnamed,
                        detail=f"{case}: LVS {'passed' if passed else 'failed'}"
                               + (f"; the report does not name {unnamed}" if unnamed else ""))
        if passed != want:
            wrong.append(f"{case}: LVS {'passed' if passed else 'failed'}")
        elif unnamed:
            wrong.append(f"{case}: LVS failed but the report does not name {', '.join(unnamed)}")
    return wrong


@pytest.mark.parametrize("block", BLOCKS)
def test_sky130_lvs_fails_just_past_its_tolerance_and_on_pin_damage(block, tmp_path, gate):
    wrong = _run(SKY, block, tmp_path, gate)
    assert not wrong, f"{block}: " + "; ".join(wrong)


@pytest.mark.parametrize("block", BLOCKS)
def test_sg13g2_lvs_fails_one_grid_step_off_and_on_pin_damage(block, tmp_path, gate):
    wrong = _run(IHP, block, tmp_path, gate)
    assert not wrong, f"{block}: " + "; ".join(wrong)


def test_the_case_list_is_the_gates_fixed_list():
    """The cases each kit makes are exactly the gate's DAMAGE list, never a draw."""
    from retap.layout import sg13g2_blocks
    cell = sg13g2_blocks.inverter(IHP)
    from retap.signoff import cdl
    text = cdl.cdl(IHP, cell)
    made = {c[0] for c in _cases(IHP, cell, text)} - {None}
    assert made == set(gate_mod.DAMAGE)
    assert all(check == "lvs" for check in gate_mod.DAMAGE.values())
