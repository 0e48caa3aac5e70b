"""Poly-resistor heads and their contact cuts on SKY130 (retap.signoff.res_heads): Magic's tech
file builds the resistor contact without licon, so neither DRC deck nor netgen sees a missing
cut. The check runs in every SKY130 sign-off; damaged copies of a signed block (one head's cut
removed, every head's cut removed) must fail it, and the sign-off with it."""
import json
import shutil
from pathlib import Path

import gdstk
import pytest

from retap.errors import RetapError, SignoffFailed
from retap.kits import get_kit
from retap.layout import demo_cells
from retap.signoff import res_heads
from retap.signoff import sky130 as so
from retap.util import BUILD

KIT = get_kit("sky130")
pytestmark = pytest.mark.tools("magic", "netgen", "klayout")


@pytest.fixture(scope="module")
def signed():
    cell = demo_cells.blocks(KIT, whole_line=False)["interp_segment"]
    out = BUILD / "sky130" / "res_heads_interp"
    r = so.signoff(KIT, cell, demo_cells.layout_for(KIT, cell), outdir=out, raise_on_fail=False)
    return {"cell": cell, "r": r}


def _bars(top) -> list:
    """The resistor contacts: licon bars licon.1b wide and licon.1c long (a transistor's cuts
    are licon.1 squares)."""
    want = KIT.layers["licon"]
    w, l = KIT.rules["licon.1b"], KIT.rules["licon.1c"]
    out = []
    for p in top.polygons:
        if (p.layer, p.datatype) != want:
            continue
        (a, b), (c, d) = p.bounding_box()
        if sorted((round(c - a, 3), round(d - b, 3))) == sorted((w, l)):
            out.append(p)
    return out


def _damaged(src: Path, dst: Path, how: str) -> Path:
    """Deliberate test bug, on a copy: one resistor head's cut, or every one, removed."""
    lib = gdstk.read_gds(str(src))
    top = lib.top_level()[0]
    bars = _bars(top)
    assert bars, "no resistor contact bar to remove"
    top.remove(*(bars[:1] if how == "one" else bars))
    lib.write_gds(str(dst))
    return dst


def test_signed_block_has_every_head_cut(signed):
    """Deliberate test bug: writes a damaged copy of a layout (or view) to `out`/`dst`."""
    r = signed["r"]
    assert r["passed"], r["failures"]
    assert r["res_heads"] == 8 and r["res_heads_open"] == []  # four upright resistors, two heads each


@pytest.mark.parametrize("how,n_open", [("one", 1), ("all", 8)])
def test_missing_head_cuts_fail_the_check_and_the_signoff(signed, tmp_path, how, n_open, gate):
    bad = _damaged(Path(signed["r"]["gds"]), tmp_path / "interp_segment.gds", how)
    got = res_heads.check(KIT, bad, signed["cell"].name)
    # the gate's fixed list (item ci.damage_list): caught when the check names every removed cut
    gate.damage(f"res_head_cut_{how}", "sky130", "interp_segment", "res_heads",
                len(got["open"]) == n_open and got["heads"] == 8,
                detail=f"{how} head cut removed: {len(got['open'])} of {got['heads']} heads open")
    assert len(got["open"]) == n_open and got["heads"] == 8

    class Copy:
        area_um2 = signed["r"]["area_um2"]

        def write(self, path):
            shutil.copy(bad, path)
            return Path(path)

    with pytest.raises(SignoffFailed, match="poly-resistor head"):
        so.signoff(KIT, signed["cell"], Copy(), outdir=tmp_path / "so")
    # the kit's own checks pass the damage: this check alone is what catches it
    r = json.loads((tmp_path / "so" / "signoff.json").read_text())
    assert r["drc_errors"] == 0 and r["klayout_drc_errors"] == 0 and r["lvs_match"]
    assert [f for f in r["failures"] if "poly-resistor head" not in f] == []


def test_bodies_without_heads_is_no_verdict(tmp_path):
    lib = gdstk.Library()
    top = lib.new_cell("blk")
    for name in ("poly", "poly_res"):
        lay, dt = KIT.layers[name]
        top.add(gdstk.rectangle((0, 0), (0.35, 5.0), layer=lay, datatype=dt))
    lib.write_gds(str(tmp_path / "blk.gds"))
    with pytest.raises(RetapError, match="no head found"):
        res_heads.check(KIT, tmp_path / "blk.gds", "blk")
    with pytest.raises(RetapError, match="no top cell"):
        res_heads.check(KIT, tmp_path / "blk.gds", "other")
