"""Start-up sequencer at transistor level: counts 32 consecutive early decisions, clears on a
late one, hands over to the detector with the acquisition pump, drops to the fine pump at the
first reversal and flags lock; reset pulls vctrl to vdd."""
from __future__ import annotations

import shutil

import pytest

from retap.benches import startup_bench as sb
from retap.cells.base import netlist
from retap.cells.startup import startup
from retap.kits import get_kit

KITS = ("sky130", "sg13g2")
needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not on PATH")


def _expected(dec):
    """Reference sequence from the behavioural rules (register lag of one cycle)."""
    run, h, f, cnt, hs, fs = 0, 0, 0, [], [], []
    for d in dec:
        cnt.append(run % 32)
        hs.append(h)
        fs.append(f)
        if d and run == 31:
            h = 1
        if h and not d and hs[-1]:
            f = 1
        run = run + 1 if d else 0
    return cnt, hs, fs


@pytest.mark.parametrize("kit_name", KITS)
def test_startup_has_no_standard_cells_or_ideal_elements(kit_name):
    text = netlist(get_kit(kit_name), startup(get_kit(kit_name)))
    assert "sky130_fd_sc" not in text and "sg13g2_" not in text.replace("sg13_", "")
    assert all(ln[:1] in ("X", ".", "") for ln in text.splitlines())


@needs_ngspice
@pytest.mark.parametrize("kit_name", KITS)
def test_counts_32_early_and_resets_on_late(kit_name):
    kit = get_kit(kit_name)
    r = sb.run(kit, kit.typical())
    dec = r["decisions"]
    cnt, hs, fs = _expected(dec)
    print(kit_name, r["count"], r["wall_s"])
    # register state one cycle behind the decision: compare from cycle 1 (cycle 0 is reset)
    assert r["count"][1:] == cnt[1:]
    assert r["h"][1:] == hs[1:]
    assert r["f"][1:] == fs[1:] and r["locked"] == r["f"] and not any(r["lost"])
    first_h = r["h"].index(1)
    assert first_h == 43  # 32nd consecutive early is decision 42 (after the late at 10)
    for k in range(1, len(dec)):
        grow = (not r["h"][k]) or dec[k]
        assert r["dn"][k] == int(grow) and r["up"][k] == int(not grow)
        assert r["dna"][k] == (r["dn"][k] and not r["f"][k]) and r["upa"][k] == (r["up"][k] and not r["f"][k])
    assert r["vctrl_reset_v"] > 0.98 * kit.vdd("nom")
