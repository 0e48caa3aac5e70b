"""Hold every figure of a results file against the specification table.

A results file is JSON: ``{"kit": "sky130", "cell": "starved", "figures": [{"quantity":
"static_phase_error", "corner": "tt_nom_27C", "value": 3.1}, ...]}``, values in the table's
unit. Every table row must be measured at least once unless ``only_measured`` is asked: an
unmeasured row is a failure, never a pass.
"""
from __future__ import annotations

import json
import math
from dataclasses import dataclass
from pathlib import Path

from retap.errors import InputError
from retap.spec import table
from retap.spec.levels import signs_off


@dataclass
class Verdict:
    quantity: str
    corner: str
    measured: object
    limit: str
    brief: str
    margin: float | None
    status: str  # PASS | FAIL | NOT MEASURED (on the value alone; the gate adds the level)
    level: str = "-"  # the figure's source: extracted, layout, schematic, behavioural, ...


def load_results(path: str | Path) -> dict:
    p = Path(path)
    if not p.is_file():
        raise InputError("results", f"{p} does not exist", "a results JSON file written by a retap run")
    try:
        data = json.loads(p.read_text())
    except json.JSONDecodeError as e:
        raise InputError("results", f"{p} is not valid JSON ({e.msg}, line {e.lineno})", "JSON") from None
    if not isinstance(data, dict) or not isinstance(data.get("figures"), list):
        raise InputError("results", f"{p} has no 'figures' list", '{"kit": ..., "figures": [...]}')
    return data


def check(results: dict, *, only_measured: bool = False, rows: list[dict] | None = None) -> list[Verdict]:
    rows = rows if rows is not None else table.load()
    kit = results.get("kit")
    known = {r["quantity"] for r in rows}
    verdicts = []
    for i, f in enumerate(results["figures"]):
        if f.get("quantity") not in known:
            raise InputError(f"figures[{i}].quantity", f"{f.get('quantity')!r} is not a table row", ", ".join(sorted(known)))
    for row in rows:
        lim = table.row_limit(row, kit)
        figs = [f for f in results["figures"] if f["quantity"] == row["quantity"]]
        if not figs:
            if not only_measured:
                verdicts.append(Verdict(row["quantity"], "-", None, str(lim), row["brief"], None, "NOT MEASURED"))
            continue
        for f in figs:
            v = f.get("value")
            bad = v is None or (isinstance(v, float) and not math.isfinite(v))
            try:
                ok = (not bad) and lim.holds(v)
                margin = None if bad else lim.margin(v)
            except (TypeError, ValueError):
                ok, margin = False, None
            verdicts.append(Verdict(row["quantity"], f.get("corner", "-"), v, str(lim), row["brief"], margin,
                                    "PASS" if ok else "FAIL", str(f.get("source", "?"))))
    return verdicts


def passed(verdicts: list[Verdict], *, only_measured: bool = False) -> bool:
    bad = {"FAIL"} if only_measured else {"FAIL", "NOT MEASURED"}
    return bool(verdicts) and not any(v.status in bad for v in verdicts)


def _fmt(v) -> str:
    if v is None:
        return "-"
    if isinstance(v, bool):
        return str(v).lower()
    if isinstance(v, (list, tuple)):
        return "..".join(_fmt(x) for x in v)
    if isinstance(v, (int, float)):
        return f"{v:.4g}"
    return str(v)


def _signoff_verdict(v: Verdict, signs_off) -> str:
    """PASS/FAIL on the value; a pass below the sign-off level says that it does not count."""
    if v.status != "PASS" or signs_off(v.quantity, v.level):
        return v.status
    return "pass, not sign-off level"


def render(verdicts: list[Verdict], units: dict[str, str] | None = None) -> str:
    units = units or {r["quantity"]: r["unit"] for r in table.load()}
    head = ("row", "unit", "corner", "level", "measured", "our limit", "brief", "margin", "verdict")
    lines = [[v.quantity, units.get(v.quantity, ""), v.corner[:60], v.level, _fmt(v.measured), v.limit, v.brief,
              _fmt(v.margin), _signoff_verdict(v, signs_off)] for v in verdicts]
    widths = [max(len(str(x)) for x in col) for col in zip(head, *lines)]
    fmt = "  ".join(f"{{:<{w}}}" for w in widths)
    out = [fmt.format(*head), fmt.format(*["-" * w for w in widths])]
    out += [fmt.format(*map(str, line)) for line in lines]
    return "\n".join(out)
