"""The specification table (spec/table.csv) and its limits as data.

Limit syntax, kept readable in the CSV: ``<= x``, ``>= x``, ``== x``, ``== true``,
``|x| <= a`` (a signed figure held by its magnitude), ``lo..hi`` (inside), and per kit
``sky130: lo..hi | sg13g2: lo..hi``. A ``supply_range``-
style row (unit V, range limit) is a coverage check: the measured [low, high] must reach
both ends.
"""
from __future__ import annotations

import csv
import re
from dataclasses import dataclass
from pathlib import Path

TABLE = Path(__file__).with_name("table.csv")
COLUMNS = ("quantity", "unit", "brief", "limit", "reason", "how_measured", "corners")
COVERAGE_ROWS = {"supply_range"}


@dataclass(frozen=True)
class Limit:
    op: str  # '<=', '>=', '==', 'abs<=', 'in', 'covers'
    a: float | bool | None = None
    b: float | None = None

    def holds(self, value) -> bool:
        if self.op == "covers":
            lo, hi = value
            return lo <= self.a + 1e-9 and hi >= self.b - 1e-9
        if isinstance(self.a, bool):
            # a flag must be a flag: 1, "false" or None is no proof either way
            if type(value).__name__ == "bool_":  # numpy's
                value = bool(value)
            return isinstance(value, bool) and value is self.a
        v = float(value)
        if self.op == "<=":
            return v <= self.a
        if self.op == "abs<=":
            return abs(v) <= self.a
        if self.op == ">=":
            return v >= self.a
        if self.op == "==":
            return abs(v - self.a) <= 1e-9 * max(1.0, abs(self.a))
        return self.a <= v <= self.b

    def margin(self, value):
        """Distance to the limit, positive when inside (None for flags)."""
        if isinstance(self.a, bool) or self.op == "covers":
            return None
        v = float(value)
        if self.op == "<=":
            return self.a - v
        if self.op == "abs<=":
            return self.a - abs(v)
        if self.op == ">=":
            return v - self.a
        if self.op == "==":
            return -abs(v - self.a)
        return min(v - self.a, self.b - v)

    def __str__(self):
        if self.op == "in":
            return f"{self.a:g}..{self.b:g}"
        if self.op == "covers":
            return f"covers {self.a:g}..{self.b:g}"
        if self.op == "abs<=":
            return f"|x| <= {self.a:g}"
        a = str(self.a).lower() if isinstance(self.a, bool) else f"{self.a:g}"
        return f"{self.op} {a}"


def parse_limit(text: str, kit: str | None = None, coverage: bool = False) -> Limit:
    text = text.strip()
    if re.match(r"^\w+\s*:", text):  # per kit (a "|x|" limit is not)
        per_kit = dict(p.split(":", 1) for p in text.split("|"))
        per_kit = {k.strip(): v.strip() for k, v in per_kit.items()}
        if kit not in per_kit:
            raise ValueError(f"limit {text!r} has no value for kit {kit!r}")
        text = per_kit[kit]
    m = re.fullmatch(r"(-?[\d.eE+-]+)\s*\.\.\s*(-?[\d.eE+-]+)", text)
    if m:
        return Limit("covers" if coverage else "in", float(m.group(1)), float(m.group(2)))
    m = re.fullmatch(r"\|x\|\s*<=\s*(\S+)", text)
    if m:
        return Limit("abs<=", float(m.group(1)))
    m = re.fullmatch(r"(<=|>=|==)\s*(\S+)", text)
    if not m:
        raise ValueError(f"limit {text!r} not understood")
    op, v = m.groups()
    if v.lower() in ("true", "false"):
        return Limit(op, v.lower() == "true")
    return Limit(op, float(v))


def brief_figure(text: str) -> Limit | None:
    """The brief's figure as a limit where it is a number ('<= 10 ps', '160 MHz')."""
    m = re.match(r"\s*(<=|>=)?\s*(\d+(?:\.\d+)?)\s*[A-Za-zµ]", text)
    if not m:
        return None
    return Limit(m.group(1) or "==", float(m.group(2)))


def load(path: Path = TABLE) -> list[dict]:
    with open(path, newline="") as f:
        rows = list(csv.DictReader(f))
    if not rows or tuple(rows[0].keys()) != COLUMNS:
        raise ValueError(f"{path}: columns must be {', '.join(COLUMNS)}")
    return rows


def row_limit(row: dict, kit: str | None) -> Limit:
    return parse_limit(row["limit"], kit, coverage=row["quantity"] in COVERAGE_ROWS)
