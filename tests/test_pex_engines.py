"""The extraction engine of every block is kit data, stated up front (Kit.pex_engines): each
block the sign-off flows sign off has one the flow runs, the level of its netlist goes with the
engine (the wire-RC estimate is never "extracted"), and nothing else picks an engine. No tools."""
from __future__ import annotations

import dataclasses

import pytest

from retap.errors import InputError
from retap.kits import KITS, get_kit
from retap.kits.base import PEX_LEVELS
from retap.signoff import sg13g2 as sg13g2_flow


def signed_off_blocks(kit) -> list[str]:
    """Every block name the kit's sign-off flow signs off (`python -m retap signoff --kit K`),
    and the core the post-layout benches sign off (retap.benches.postlayout.signed_core)."""
    if kit.name == "sky130":
        from retap.layout import demo_cells
        return [*demo_cells.blocks(kit, whole_line=True), "core"]
    from retap.layout import sg13g2_blocks, sg13g2_cells
    return [*sg13g2_blocks.blocks(kit), *sg13g2_cells.blocks(kit), "line32", *sg13g2_flow.LOOP]


FLOW_ENGINES = {"sky130": ("magic",), "sg13g2": sg13g2_flow.ENGINES}


@pytest.mark.parametrize("kit_name", sorted(KITS))
def test_every_signed_off_block_has_an_engine_the_flow_runs(kit_name):
    kit = get_kit(kit_name)
    blocks = signed_off_blocks(kit)
    assert "default" in kit.pex_engines and "core" in blocks
    for b in blocks:
        rule = kit.pex_rule(b)
        assert rule["engine"] in FLOW_ENGINES[kit_name], (b, rule)
        assert rule["level"] == PEX_LEVELS[rule["engine"]], (b, rule)
    # every block the table names is one the flows sign off (no stale entry)
    assert set(kit.pex_engines) - {"default"} <= set(blocks)
    assert "pex_engines" in kit.sources


@pytest.mark.parametrize("kit_name", sorted(KITS))
def test_wire_rc_is_always_an_estimate_with_its_reason(kit_name):
    kit = get_kit(kit_name)
    for block, rule in kit.pex_engines.items():
        assert rule["level"] == PEX_LEVELS[rule["engine"]], (block, rule)
        if rule["engine"] == "wire_rc":
            assert rule["level"] == "estimate" and rule.get("why"), (block, rule)
        else:
            assert rule["level"] == "extracted", (block, rule)
    assert PEX_LEVELS["wire_rc"] == "estimate"
    assert {PEX_LEVELS[e] for e in ("magic", "kpex")} == {"extracted"}


def test_the_tables_as_stated():
    sky, ihp = get_kit("sky130"), get_kit("sg13g2")
    assert {b: r["engine"] for b, r in sky.pex_engines.items()} == {"default": "magic"}
    assert ihp.pex_rule("default") == {"engine": "kpex", "level": "extracted"}
    for b in ("core", "filter"):
        r = ihp.pex_rule(b)
        assert (r["engine"], r["level"]) == ("wire_rc", "estimate") and "min" in r["why"]
    # the loop's Cells (rt_<name>) go by the name `signoff --block` uses
    assert sg13g2_flow.table_name("rt_core") == "core" and sg13g2_flow.table_name("rt_filter") == "filter"
    assert sg13g2_flow.table_name("inv") == "inv" and sg13g2_flow.table_name("rt_other") == "rt_other"
    assert sg13g2_flow.PEX_ENGINE == {"core": "wire_rc", "filter": "wire_rc"}  # derived from the table


def test_a_rule_that_misstates_its_level_or_engine_is_refused():
    kit = get_kit("sg13g2")
    wrong = dataclasses.replace(kit, pex_engines={**kit.pex_engines, "core": {"engine": "wire_rc", "level": "extracted"}})
    with pytest.raises(InputError, match="pex_engines.core"):
        wrong.pex_rule("core")
    unknown = dataclasses.replace(kit, pex_engines={"default": {"engine": "fastcap", "level": "extracted"}})
    with pytest.raises(InputError, match="pex_engines"):
        unknown.pex_rule("inv")
    with pytest.raises(InputError, match="no default"):
        dataclasses.replace(kit, pex_engines={}).pex_rule("inv")


def test_a_caller_naming_the_engine_is_recorded_as_such():
    kit = get_kit("sg13g2")
    assert sg13g2_flow.engine_for(kit, "core") == {**kit.pex_rule("core")}
    r = sg13g2_flow.engine_for(kit, "pd", "wire_rc")
    assert (r["engine"], r["level"]) == ("wire_rc", "estimate") and "chosen by the caller" in r["why"]
    with pytest.raises(InputError, match="pex"):
        sg13g2_flow.engine_for(kit, "pd", "auto")
