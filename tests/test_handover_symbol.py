"""xschem symbol of the core from its pin list: buses grouped, pins in the Cell's order, and
xschem itself netlisting a test-bench schematic that places it (the instance line must carry
the .subckt's pins in its order, bus bits expanded)."""

import pytest

from retap.cells.core import core
from retap.kits import get_kit
from retap.study.handover import build, pins, symbol

KIT = get_kit("sky130")


def test_pin_groups():
    gs = pins.groups(["ref", "a0", "a1", "a2", "x3", "b2", "b1", "b0", "c0", "c2", "vdd", "a"])
    names = [g.name for g in gs]
    # a0..a2 would clash with the scalar pin `a`; c0, c2 have a gap: neither becomes a bus
    assert names == ["ref", "a0", "a1", "a2", "x3", "b[2:0]", "c0", "c2", "vdd", "a"]
    assert [g.members for g in gs if g.name == "b[2:0]"] == [["b2", "b1", "b0"]]
    assert pins.role("sub17")[0] == "output" and pins.role("vdd")[1] == "power"
    assert pins.role("mystery") == ("inout", "analog", "")


def test_core_symbol_structure():
    cell = core(KIT)
    text = symbol.symbol_text(cell.name, cell.pins)
    boxes = [ln for ln in text.splitlines() if ln.startswith("B 5 ")]
    names = [ln.split("name=")[1].split()[0] for ln in boxes]
    assert names == ["ref", "vctrl", "iref", "pe", "rstb", "locked", "lost", "sub[0:127]", "vdd", "vss"]
    dirs = dict(zip(names, (ln.split("dir=")[1].rstrip("}") for ln in boxes)))
    assert dirs["sub[0:127]"] == "out" and dirs["ref"] == "in" and dirs["vdd"] == "inout"
    assert 'format="@name @pinlist @symname"' in text


@pytest.mark.tools("xschem")  # xschem netlists the test bench
def test_xschem_netlists_a_bench_placing_the_symbol(tmp_path):
    cell = core(KIT)
    sym = symbol.write(tmp_path / f"{cell.name}.sym", symbol.symbol_text(cell.name, cell.pins))
    sch = symbol.write(tmp_path / "tb.sch", symbol.testbench_sch(sym, cell.pins, commands=build.bench_commands(KIT)))
    net = build.xschem_netlist(sch, tmp_path / "net").read_text()
    got = build.instance_pins(net, "x1")
    assert got == list(cell.pins)
    lines = net.splitlines()
    i = next(k for k, ln in enumerate(lines) if ln.startswith("x1 "))
    while lines[i + 1].startswith("+"):
        i += 1
    assert lines[i].split()[-1] == cell.name
    assert "Vref ref 0 pulse" in net and "tran 2p" in net
    # an empty .subckt shell would hide the real one: the symbol is a primitive
    assert f".subckt {cell.name}" not in net


@pytest.mark.tools("xschem")  # xschem netlists the test bench
def test_a_symbol_with_pins_out_of_order_is_caught(tmp_path):
    """The check that guards the bench: swapping two pins of the symbol changes the instance line."""
    cell = core(KIT)
    swapped = list(cell.pins)
    swapped[0], swapped[1] = swapped[1], swapped[0]
    sym = symbol.write(tmp_path / f"{cell.name}.sym", symbol.symbol_text(cell.name, swapped))
    sch = symbol.write(tmp_path / "tb.sch", symbol.testbench_sch(sym, swapped, commands="* none"))
    got = build.instance_pins(build.xschem_netlist(sch, tmp_path / "net").read_text(), "x1")
    assert got != list(cell.pins) and sorted(got) == sorted(cell.pins)
