"""Merging a cell's per-kit size table with caller overrides."""
from __future__ import annotations

from retap.errors import InputError


def resolve(table: dict, kit_name: str, overrides: dict, cell: str) -> dict:
    if kit_name not in table:
        raise InputError("kit", f"{cell} has no sizes for {kit_name!r}", ", ".join(table))
    sizes = dict(table[kit_name])
    unknown = set(overrides) - set(sizes)
    if unknown:
        raise InputError(f"{cell}.sizes", f"unknown size(s) {', '.join(sorted(unknown))}", ", ".join(sizes))
    sizes.update(overrides)
    return sizes
