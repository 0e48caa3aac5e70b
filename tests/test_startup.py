"""Start-up sequencer at transistor level: counts 32 consecutive early decisions (a late one
restarts the run), hands over to the detector with the acquisition pump, drops to the fine pump
at the first reversal and flags lock; 32 equal decisions once locked set `lost`, late ones
(short form) or early ones (long form); reset pulls vctrl to vdd."""
from __future__ import annotations

import pytest

from retap.benches import startup_bench as sb
from retap.cells.base import netlist
from retap.cells.startup import startup
from retap.kits import get_kit

KITS = ("sky130", "sg13g2")
needs_ngspice = pytest.mark.tools("ngspice")


def _expected(dec):
    """Reference sequence from the behavioural rules, register state one cycle behind the
    decision: run length of equal decisions (reset counts as late), hand-over on the 32nd
    early, lock on the first late after it, lost on any 32nd equal decision once locked."""
    prev, run, h, f, lq = 0, 0, 0, 0, 0
    out = {"count": [], "h": [], "f": [], "lost": []}
    for d in dec:
        for k, v in (("count", run % 32), ("h", h), ("f", f), ("lost", lq)):
            out[k].append(v)
        same = d == prev
        full = same and run % 32 == 31
        h_was = h
        h = h or (full and d == 1)
        lq = lq or (f and full)
        f = f or (h_was and d == 0)
        run = run + 1 if same else 1
        prev = d
    return out


def _check(kit, r):
    dec = r["decisions"]
    exp = _expected(dec)
    print(kit.name, r["count"], r["wall_s"])
    # cycle 0 is reset
    for key in ("count", "h", "f", "lost"):
        assert r[key][1:] == exp[key][1:], key
    assert r["locked"][1:] == [int(a and not b) for a, b in zip(exp["f"][1:], exp["lost"][1:])]
    assert 31 in r["count"] and any(r["lost"])  # the counter reached 31, the flag fired
    for k in range(1, len(dec)):
        grow = (not r["h"][k]) or dec[k]
        assert r["dn"][k] == int(grow) and r["up"][k] == int(not grow)
        assert r["dna"][k] == (r["dn"][k] and not r["f"][k]) and r["upa"][k] == (r["up"][k] and not r["f"][k])
    assert r["vctrl_reset_v"] > 0.98 * kit.vdd("nom")


@pytest.mark.parametrize("kit_name", KITS)
def test_startup_has_no_standard_cells_or_ideal_elements(kit_name):
    text = netlist(get_kit(kit_name), startup(get_kit(kit_name)))
    assert "sky130_fd_sc" not in text and "sg13g2_" not in text.replace("sg13_", "")
    assert all(ln[:1] in ("X", ".", "") for ln in text.splitlines())


def test_reference_model_reads_the_patterns():
    """The model itself: hand-over after the 32nd early of a run, lost after 32 late."""
    e = _expected(sb.pattern_default())
    assert e["h"].index(1) == 36 and e["f"].index(1) == 37 and e["lost"].index(1) == 70
    p = sb.pattern_long()
    e = _expected(p)
    # the run of 31 early does not set it; the 32nd of the last run shows in the last cycle
    assert e["h"].index(1) == 43 and e["lost"].index(1) == len(p) - 1


# Bench clock: 1 ns on sky130; SG13G2's ripple carry (four AND2 stages after the counter's
# clock-to-output) needs more than 1 ns at tt, so 2 ns there (the loop's clock is 6.25 ns).
# The SG13G2 run takes minutes (PSP models, ~400 devices): long form only.
PERIOD = {"sky130": 1e-9, "sg13g2": 2e-9}


@needs_ngspice
@pytest.mark.parametrize("kit_name", [KITS[0], pytest.param(KITS[1], marks=pytest.mark.slow("part.startup"))])
def test_counts_32_hands_over_locks_and_loses_late(kit_name, gate):
    kit = get_kit(kit_name)
    r = sb.run(kit, kit.typical(), period=PERIOD[kit_name])
    _check(kit, r)
    assert r["h"].index(1) == 36 and r["lost"].index(1) == 70
    gate.item("part.startup", kit_name, True, detail="transistor-level sequencer: hands over after 32 consecutive "
                                                    "early decisions, flags a late loss")


@needs_ngspice
# SKY130's sequencer item is proved in CI by the short pattern (above); SG13G2's is listed
@pytest.mark.slow("sg13g2:part.startup", short="tests/test_startup.py::test_counts_32_hands_over_locks_and_loses_late")
@pytest.mark.parametrize("kit_name", KITS)
def test_long_pattern_loses_early(kit_name):
    kit = get_kit(kit_name)
    dec = sb.pattern_long()
    r = sb.run(kit, kit.typical(), dec, period=2e-9, name="startup_long")
    _check(kit, r)
    assert r["lost"].index(1) == len(dec) - 1
