"""The run description: a small YAML file naming the kit, reference, supply, corners, seeds.

Defaults come from the brief; every bad value stops with an InputError naming the field.
"""
from __future__ import annotations

import itertools
import math
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from retap.errors import InputError
from retap.kits import KITS, SUPPLY_LEVELS, Corner, Kit, get_kit

CELLS = ("starved", "diff", "regulated")
KEYS = {"kit", "cell", "f_ref_hz", "supply", "corners", "seeds"}
SUPPLY_KEYS = {"nominal_v", "tolerance"}
CORNER_KEYS = {"process", "supply", "temp_c"}


@dataclass
class Run:
    kit: Kit
    cell: str
    f_ref_hz: float
    vdd_nominal_v: float
    vdd_tolerance: float
    corners: list = field(default_factory=list)
    seeds: list = field(default_factory=list)

    @property
    def t_ref_s(self) -> float:
        return 1.0 / self.f_ref_hz

    def vdd(self, corner: Corner) -> float:
        k = {"nom": 0.0, "low": -1.0, "high": 1.0}[corner.supply]
        return round(self.vdd_nominal_v * (1.0 + k * self.vdd_tolerance), 6)


def _number(field_name: str, v, allowed: str) -> float:
    if isinstance(v, bool) or not isinstance(v, (int, float, str)):
        raise InputError(field_name, f"{v!r} is not a number", allowed)
    try:
        x = float(v)
    except ValueError:
        raise InputError(field_name, f"{v!r} is not a number", allowed) from None
    if not math.isfinite(x):
        raise InputError(field_name, f"{v!r} is not finite", allowed)
    return x


def _corners(kit: Kit, spec) -> list[Corner]:
    if spec is None:
        return [kit.typical()]
    if isinstance(spec, str):
        return kit.corner_set(spec)
    if isinstance(spec, dict):  # product form: {process: [...], supply: [...], temp_c: [...]}
        unknown = set(spec) - CORNER_KEYS
        if unknown:
            raise InputError(f"corners.{sorted(unknown)[0]}", "unknown key", ", ".join(sorted(CORNER_KEYS)))
        lists = []
        for key, default in (("process", ["tt"]), ("supply", ["nom"]), ("temp_c", [27])):
            v = spec.get(key, default)
            v = v if isinstance(v, list) else [v]
            if not v:
                raise InputError(f"corners.{key}", "is empty", "at least one value")
            lists.append(v)
        return [kit.corner(str(p), str(s), _number("corners.temp_c", t, "-40, 27, 125"))
                for p, s, t in itertools.product(*lists)]
    if isinstance(spec, list):
        if not spec:
            raise InputError("corners", "is empty", "at least one corner")
        out = []
        for i, c in enumerate(spec):
            if not isinstance(c, dict):
                raise InputError(f"corners[{i}]", f"{c!r} is not a mapping", "{process, supply, temp_c}")
            unknown = set(c) - CORNER_KEYS
            if unknown:
                raise InputError(f"corners[{i}].{sorted(unknown)[0]}", "unknown key", ", ".join(sorted(CORNER_KEYS)))
            out.append(kit.corner(str(c.get("process", "tt")), str(c.get("supply", "nom")),
                                  _number(f"corners[{i}].temp_c", c.get("temp_c", 27), "-40, 27, 125")))
        return out
    raise InputError("corners", f"{spec!r} not understood", "typical, short, full, a list or a product mapping")


def from_dict(d: dict) -> Run:
    if not isinstance(d, dict):
        raise InputError("run", "the file is not a YAML mapping", ", ".join(sorted(KEYS)))
    unknown = set(d) - KEYS
    if unknown:
        raise InputError(sorted(unknown)[0], "unknown key", ", ".join(sorted(KEYS)))
    kit = get_kit(str(d.get("kit", "sky130")))
    cell = str(d.get("cell", "starved"))
    if cell not in CELLS:
        raise InputError("cell", f"{cell!r} unknown", ", ".join(CELLS))
    f_ref = _number("f_ref_hz", d.get("f_ref_hz", 160e6), "a frequency in Hz > 0, e.g. 160e6")
    if f_ref <= 0:
        raise InputError("f_ref_hz", f"{f_ref:g} Hz must be > 0", "a frequency in Hz > 0, e.g. 160e6")
    supply = d.get("supply", {}) or {}
    if not isinstance(supply, dict):
        raise InputError("supply", f"{supply!r} is not a mapping", "nominal_v, tolerance")
    unknown = set(supply) - SUPPLY_KEYS
    if unknown:
        raise InputError(f"supply.{sorted(unknown)[0]}", "unknown key", ", ".join(sorted(SUPPLY_KEYS)))
    vnom = _number("supply.nominal_v", supply.get("nominal_v", kit.vdd_nominal_v), "volts > 0")
    tol = _number("supply.tolerance", supply.get("tolerance", kit.vdd_tolerance), "a fraction 0..0.5")
    if not 0 <= tol <= 0.5:
        raise InputError("supply.tolerance", f"{tol:g} out of range", "a fraction 0..0.5, e.g. 0.1")
    vmax = vnom * (1 + tol)
    if vnom <= 0 or vmax > kit.vdd_max_v + 1e-9:
        raise InputError("supply.nominal_v",
                         f"{vnom:g} V +{tol:.0%} reaches {vmax:.3g} V, beyond what {kit.name}'s core devices stand",
                         f"nominal*(1+tolerance) <= {kit.vdd_max_v} V")
    corners = _corners(kit, d.get("corners"))
    seeds = d.get("seeds", list(range(1, 41)))
    if not isinstance(seeds, list) or not seeds:
        raise InputError("seeds", f"{seeds!r} is empty or not a list", "a non-empty list of integers")
    for s in seeds:
        if isinstance(s, bool) or not isinstance(s, int) or s < 0:
            raise InputError("seeds", f"{s!r} is not a non-negative integer", "a non-empty list of integers")
    return Run(kit=kit, cell=cell, f_ref_hz=f_ref, vdd_nominal_v=vnom, vdd_tolerance=tol,
               corners=corners, seeds=seeds)


def load(path: str | Path) -> Run:
    p = Path(path)
    if not p.is_file():
        raise InputError("run file", f"{p} does not exist", "a YAML run description, e.g. tests/cases/sky130_typical.yaml")
    try:
        d = yaml.safe_load(p.read_text())
    except yaml.YAMLError as e:
        raise InputError("run file", f"{p} is not valid YAML ({e.__class__.__name__})", "YAML") from None
    return from_dict(d)


def default(kit: str = "sky130") -> Run:
    """The embedded default: the brief's figures at the typical corner."""
    return from_dict({"kit": kit, "corners": "typical"})


__all__ = ["CELLS", "KITS", "Run", "SUPPLY_LEVELS", "default", "from_dict", "load"]
