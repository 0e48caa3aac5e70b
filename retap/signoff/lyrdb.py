"""A KLayout DRC report database (.lyrdb), read whole as XML, for both kits' decks: a report that
is missing, cut short, not XML, without its rule list or items section, made for another top
cell, or with an item that names no rule is no verdict (SignoffError), never zero violations."""
from __future__ import annotations

import xml.etree.ElementTree as ET
from collections import Counter
from pathlib import Path

from retap.errors import RetapError


class SignoffError(RetapError):
    """A deck ran but its report could not be read: no verdict is a failure, not a pass."""


def count_lyrdb(path, top: str | None = None) -> dict:
    """Violations per rule name in a KLayout report database. A report that is missing, not
    XML, without its rule list or its items section, made for another top cell, or with an item
    that names no rule raises SignoffError: it is no verdict, and never zero violations."""
    path = Path(path)
    if not path.is_file():
        raise SignoffError(f"DRC report {path} is missing")
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as e:
        raise SignoffError(f"DRC report {path} is not readable XML ({e})") from None
    if root.tag != "report-database":
        raise SignoffError(f"DRC report {path}: <{root.tag}> is not a KLayout report database")
    if not root.findall("categories/category"):
        raise SignoffError(f"DRC report {path} lists no rule: the deck checked nothing")
    items = root.find("items")
    if items is None:
        raise SignoffError(f"DRC report {path} has no items section")
    if top is not None and root.findtext("top-cell", "") != top:
        raise SignoffError(f"DRC report {path} is for top cell {root.findtext('top-cell', '')!r}, not {top!r}")
    rules = [i.findtext("category", "").strip().strip("'\"") for i in items.findall("item")]
    if not all(rules):
        raise SignoffError(f"DRC report {path}: {rules.count('')} item(s) name no rule")
    return dict(Counter(rules))
