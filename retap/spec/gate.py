"""The CI gate: every item of the brief (``brief_items.csv``) per kit, met or on the one list of
what is unmet (``known_gaps.csv``), from what the test run recorded.

Why a second look after pytest: a test asserts its own figure, but only the gate sees the whole
brief, so an item no test proved (a bench dropped, a kit forgotten) turns CI red instead of
passing silently. Each record is its own small JSON file (pytest-xdist workers write at once),
under ``build/ci/`` unless ``RETAP_GATE_DIR`` says otherwise.

Figures name their level (``source``). A row of the table is met only by figures at a sign-off
level (``SIGNOFF_LEVELS``): transistor level on the extracted netlist of the signed-off layout,
a behavioural model whose every parameter was measured on that netlist and which a test holds
against a transistor-level run ("calibrated"), or, for the layout rows, the signed-off layout
itself. Schematic, behavioural (calibrated on schematic runs), estimate and design figures are
printed beside them as the best so far, and never meet a row. A qualified level such as
"extracted, no lock" is shown but does not count either.

Records:
- figure: ``{"kit", "quantity", "corner", "value", "source", "test", "note"}``;
- fault: ``{"fault", "kit", "expected_check", "caught_by", "caught", "level", "detail", "test"}``;
- item: ``{"item", "kit", "met", "detail", "test"}`` for items that are neither rows nor faults.

Verdicts per (item, kit): met, unmet or n/a. Met and listed as a gap is stale (the list only
shrinks); unmet and not listed fails; listed but unknown fails.
"""
from __future__ import annotations

import argparse
import csv
import json
import math
import os
import time
import uuid
from dataclasses import dataclass
from pathlib import Path

from retap.errors import InputError
from retap.util import BUILD, write_json

# What CI must plant and which check must catch each (the brief's planted faults and CI's).
EXPECTED_FAULTS = {
    "device_missized_layout": "lvs",
    "net_shorted_layout": "lvs",
    "net_opened_layout": "lvs",
    "spacing_cut": "drc",
    "filter_cap_halved": "spec",
    "pump_up_current_doubled": "spec",
    "starving_device_halved": "spec",
    "pump_to_filter_opened": "spec",
}
KITS = ("sky130", "sg13g2")
HERE = Path(__file__).parent
BRIEF_ITEMS = HERE / "brief_items.csv"
KNOWN_GAPS = HERE / "known_gaps.csv"
GAP_COLUMNS = ("kit", "item", "issue", "best", "reason")
ITEM_COLUMNS = ("item", "kind", "kits", "proof", "brief", "check", "where")

# The levels a figure can name (the first word of its source).
LEVELS = {
    "extracted": "transistor level on the extracted netlist of the signed-off layout (the kit's extractor)",
    "calibrated": "behavioural model, every parameter measured on the extracted netlist, held against a "
                  "transistor-level run",
    "layout": "the signed-off layout (area; the full DRC deck with antenna rules; LVS with pin lists)",
    "schematic": "transistor level on the schematic netlist",
    "behavioural": "behavioural model calibrated on schematic-level runs",
    "estimate": "a netlist from the wire-RC estimate, not the kit's extractor",
    "design": "the design equations' own figure",
    "run": "a condition of the run (frequency, supplies) the figures beside it were taken at",
    "test": "a made-up figure in the gate's own tests",
}
SIGNOFF_LEVELS = ("extracted", "calibrated")
LAYOUT_ROWS = ("core_area", "drc_errors", "lvs_match")
# Faults count as caught only by a check at a level that could sign the row off.
FAULT_LEVELS = ("extracted", "calibrated", "layout")
PROOFS = ("row", "fault", "record", "rows-after-extraction", "faults", "corners", "ci-time", "n/a")
CI_TIME_LIMIT_S = 3600.0  # the brief: CI "ends within 60 minutes"


def level_of(source: str) -> str:
    """The base level of a source string ('extracted, no lock' -> 'extracted')."""
    return str(source).replace("(", ",").split(",")[0].strip().split(" ")[0]


def signs_off(quantity: str, source: str) -> bool:
    """Whether a figure of this source can meet this row (exact level, no qualifier)."""
    src = str(source).strip()
    return src == "layout" if quantity in LAYOUT_ROWS else src in SIGNOFF_LEVELS


# -- the brief's checklist and the unmet list -------------------------------------------------
@dataclass(frozen=True)
class Item:
    item: str
    kind: str
    kits: str
    proof: str
    brief: str
    check: str
    where: str

    def for_kits(self) -> tuple[str, ...]:
        return KITS if self.kits == "both" else ("-",) if self.kits == "-" else tuple(self.kits.split("|"))


def brief_items(path: Path | None = None) -> list[Item]:
    path = path or BRIEF_ITEMS
    with open(path, newline="") as f:
        rows = list(csv.DictReader(f))
    if not rows or tuple(rows[0]) != ITEM_COLUMNS:
        raise ValueError(f"{path}: columns must be {', '.join(ITEM_COLUMNS)}")
    return [Item(**r) for r in rows]


def unique_items(items: list[Item]) -> dict[str, Item]:
    """One entry per item id (an id may quote the brief in two places; the first row rules)."""
    out: dict[str, Item] = {}
    for it in items:
        out.setdefault(it.item, it)
    return out


def known_gaps(path: Path | None = None) -> dict[tuple[str, str], dict]:
    path = path or KNOWN_GAPS
    if not path.is_file():
        return {}
    with open(path, newline="") as f:
        rows = list(csv.DictReader(f))
    if rows and tuple(rows[0]) != GAP_COLUMNS:
        raise ValueError(f"{path}: columns must be {', '.join(GAP_COLUMNS)}")
    return {(r["kit"], r["item"]): r for r in rows}


# -- records ------------------------------------------------------------------------------
def gate_dir() -> Path:
    return Path(os.environ.get("RETAP_GATE_DIR", BUILD / "ci"))


def _write(kind: str, data: dict) -> Path:
    return write_json(gate_dir() / kind / f"{uuid.uuid4().hex}.json", data)


def record_figure(kit: str, quantity: str, corner: str, value, *, source: str, test: str = "", note: str = ""):
    if kit not in KITS:
        raise InputError("kit", f"{kit!r} is not a kit of the gate", ", ".join(KITS))
    if level_of(source) not in LEVELS:
        raise InputError("source", f"{source!r} names no level", ", ".join(LEVELS))
    return _write("figures", {"kit": kit, "quantity": quantity, "corner": corner, "value": value,
                              "source": source, "test": test, "note": note})


def record_results(results: dict, *, test: str = "", sources: set[str] | None = None):
    """Every figure of a results file (``retap.study.main.results`` format)."""
    for f in results["figures"]:
        if sources is None or f.get("source") in sources:
            record_figure(results["kit"], f["quantity"], f.get("corner", "-"), f.get("value"),
                          source=f.get("source", "?"), test=test, note=f.get("note", ""))


def record_fault(fault: str, kit: str, caught_by: str, caught: bool, *, level: str, detail: str = "", test: str = ""):
    if fault not in EXPECTED_FAULTS:
        raise InputError("fault", f"{fault!r} is not a planted fault of the gate", ", ".join(EXPECTED_FAULTS))
    if level_of(level) not in LEVELS:
        raise InputError("level", f"{level!r} names no level", ", ".join(LEVELS))
    return _write("faults", {"fault": fault, "kit": kit, "expected_check": EXPECTED_FAULTS[fault], "level": level,
                             "caught_by": caught_by, "caught": bool(caught), "detail": detail, "test": test})


def record_item(item: str, kit: str, met: bool, *, detail: str = "", test: str = ""):
    """A test's proof of an item of brief_items.csv whose proof is 'record'."""
    known = unique_items(brief_items())
    if item not in known or known[item].proof != "record":
        raise InputError("item", f"{item!r} is not an item proved by a record",
                         ", ".join(sorted(k for k, v in known.items() if v.proof == "record")))
    if kit not in known[item].for_kits():
        raise InputError("kit", f"{kit!r} is not a kit of item {item}", ", ".join(known[item].for_kits()))
    return _write("items", {"item": item, "kit": kit, "met": bool(met), "detail": detail, "test": test})


def _load(kind: str) -> list[dict]:
    d = gate_dir() / kind
    return [json.loads(p.read_text()) for p in sorted(d.glob("*.json"))] if d.is_dir() else []


def clear() -> None:
    import shutil
    shutil.rmtree(gate_dir(), ignore_errors=True)


# -- verdicts -----------------------------------------------------------------------------
@dataclass
class Status:
    item: str
    kit: str
    state: str  # met | unmet | n/a
    detail: str


def _row_status(q: str, kit: str, verdicts: list) -> Status:
    mine = [v for v in verdicts if v.quantity == q]
    signed = [v for v in mine if v.status != "NOT MEASURED" and signs_off(q, v.level)]
    if signed and all(v.status == "PASS" for v in signed):
        worst = min(signed, key=lambda v: math.inf if v.margin is None else v.margin)
        return Status(q, kit, "met", f"{len(signed)} sign-off figure(s); worst {_fmt(worst.measured)} at {worst.corner}")
    return Status(q, kit, "unmet", best_so_far(mine) if mine else "not measured")


def best_so_far(verdicts: list) -> str:
    """The worst corner of the best level recorded: what the row stands on so far."""
    order = ["extracted", "calibrated", "layout", "estimate", "schematic", "behavioural", "design", "run", "test"]
    got = [v for v in verdicts if v.status != "NOT MEASURED"]
    if not got:
        return "not measured"
    rank = lambda v: (order.index(level_of(v.level)) if level_of(v.level) in order else 99,  # noqa: E731
                      v.level != level_of(v.level))
    top = min(got, key=rank)
    same = [v for v in got if rank(v) == rank(top)]
    worst = min(same, key=lambda v: -math.inf if v.margin is None else v.margin)
    fails = sum(v.status != "PASS" for v in same)
    tail = f"{fails} of {len(same)} fail" if fails else f"all {len(same)} pass"
    return f"{worst.level}: {_fmt(worst.measured)} at {worst.corner} ({tail})"


def _fault_status(name: str, kit: str, faults: list[dict]) -> Status:
    recs = [f for f in faults if f["fault"] == name and f["kit"] == kit]
    if not recs:
        return Status(name, kit, "unmet", "not planted in this run")
    want = EXPECTED_FAULTS[name]
    good = [r for r in recs if r["caught"] and r["caught_by"] == want and r.get("level") in FAULT_LEVELS]
    text = "; ".join(f"{'caught' if r['caught'] else 'MISSED'} by {r['caught_by']} at {r.get('level', '?')} level"
                     f"{': ' + r['detail'] if r['detail'] else ''}" for r in recs)
    return Status(name, kit, "met" if len(good) == len(recs) else "unmet", text)


def _corner_status(kit: str, figs: list[dict]) -> Status:
    from retap.kits import get_kit
    k = get_kit(kit)
    want = [c.name for c in k.corner_set("short")]
    seen = {c for c in want for f in figs if f["kit"] == kit and signs_off(f["quantity"], f["source"])
            and str(f.get("corner", "")).startswith(c)}
    missing = [c for c in want if c not in seen]
    return Status("ci.corners", kit, "unmet" if missing else "met",
                  f"sign-off figures at {', '.join(sorted(seen)) or 'no corner'}"
                  + (f"; none at {', '.join(missing)}" if missing else ""))


def _ci_time_status() -> Status:
    start = os.environ.get("RETAP_CI_START")
    if not start:
        return Status("ci.time", "-", "n/a", "judged only under .ci/run (RETAP_CI_START unset)")
    took = time.time() - float(start)
    return Status("ci.time", "-", "met" if took <= CI_TIME_LIMIT_S else "unmet",
                  f"{took:.0f} s up to the gate (limit {CI_TIME_LIMIT_S:.0f} s)")


def span_coverage(figs: list[dict]) -> list[dict]:
    """A coverage row (the supply range) is met by the figures of one level together: each bench
    records the supply it ran at, and the row holds the span of all of them, per kit and level."""
    from retap.spec.table import COVERAGE_ROWS
    out = [f for f in figs if f["quantity"] not in COVERAGE_ROWS]
    groups: dict[tuple, list] = {}
    for f in figs:
        if f["quantity"] in COVERAGE_ROWS:
            groups.setdefault((f["kit"], f["quantity"], f["source"]), []).append(f)
    for (kit, q, src), fs in groups.items():
        try:
            lo = min(min(f["value"]) for f in fs)
            hi = max(max(f["value"]) for f in fs)
            val = [lo, hi]
        except (TypeError, ValueError):
            val = None
        out.append({"kit": kit, "quantity": q, "corner": f"span of {len(fs)} run(s)", "value": val, "source": src})
    return out


def evaluate(figs: list[dict], faults: list[dict], items: list[dict], *, brief=None) -> list[Status]:
    from retap.spec.check import check
    table_items = unique_items(brief if brief is not None else brief_items())
    figs = span_coverage(figs)
    verdicts = {kit: check({"kit": kit, "figures": [f for f in figs if f["kit"] == kit]}) for kit in KITS}
    out: dict[tuple[str, str], Status] = {}
    rows = [i for i, it in table_items.items() if it.proof == "row"]

    def status(it: Item, kit: str) -> Status:
        key = (it.item, kit)
        if key in out:
            return out[key]
        p = it.proof
        if p == "row":
            s = _row_status(it.item, kit, verdicts[kit])
        elif p == "fault":
            s = _fault_status(it.item, kit, faults)
        elif p == "record":
            recs = [r for r in items if r["item"] == it.item and r["kit"] == kit]
            met = bool(recs) and all(r["met"] for r in recs)
            s = Status(it.item, kit, "met" if met else "unmet",
                       "; ".join(r["detail"] for r in recs if r["detail"]) if recs else "no test proved it in this run")
        elif p == "rows-after-extraction":
            bad = [q for q in rows if q not in LAYOUT_ROWS and status(table_items[q], kit).state != "met"]
            s = Status(it.item, kit, "unmet" if bad else "met",
                       f"rows not met after extraction: {', '.join(bad)}" if bad else "every row met after extraction")
        elif p == "faults":
            bad = [n for n in EXPECTED_FAULTS if status(table_items[n], kit).state != "met"]
            s = Status(it.item, kit, "unmet" if bad else "met",
                       f"not caught at a sign-off level: {', '.join(bad)}" if bad else "every planted fault caught")
        elif p == "corners":
            s = _corner_status(kit, figs)
        elif p == "ci-time":
            s = _ci_time_status()
        elif p.startswith("same:"):
            ref = status(table_items[p[5:]], kit)
            s = Status(it.item, kit, ref.state, f"as {ref.item}: {ref.detail}")
        elif p == "n/a":
            s = Status(it.item, kit, "n/a", it.check)
        else:
            raise ValueError(f"item {it.item}: proof {p!r} unknown ({', '.join(PROOFS)}, same:ITEM)")
        out[key] = s
        return s

    for it in table_items.values():
        for kit in it.for_kits():
            status(it, kit)
    return list(out.values())


# -- printing -----------------------------------------------------------------------------
def _fmt(v) -> str:
    from retap.spec.check import _fmt as f
    return f(v)


def _columns(head, lines) -> list[str]:
    widths = [max(len(str(x)) for x in col) for col in zip(head, *lines)]
    fmt = "  ".join(f"{{:<{w}}}" for w in widths)
    return [fmt.format(*head), fmt.format(*["-" * w for w in widths])] + [fmt.format(*map(str, ln)) for ln in lines]


def run_gate(kits=KITS) -> int:
    from retap.spec.check import check, render
    figs, faults, items = _load("figures"), _load("faults"), _load("items")
    if not figs and not faults and not items:
        print(f"gate: no records under {gate_dir()}: the test run measured nothing (FAIL)")
        return 1
    for kit in kits:
        res = {"kit": kit, "figures": [f for f in span_coverage(figs) if f["kit"] == kit]}
        print(f"\n== {kit}: every row of the table, from {len(res['figures'])} recorded figures ==")
        print(render(check(res)))
    gaps = known_gaps()
    statuses = [s for s in evaluate(figs, faults, items) if s.kit in (*kits, "-")]
    problems = []
    lines = []
    for s in statuses:
        gap = gaps.get((s.kit, s.item))
        if s.state == "met":
            verdict = "MET" if not gap else "MET, listed as a gap: remove it"
            if gap:
                problems.append(f"{s.kit} {s.item}: met but listed in known_gaps.csv")
        elif s.state == "n/a":
            verdict = "n/a" if not gap else "n/a, listed as a gap: remove it"
            if gap:
                problems.append(f"{s.kit} {s.item}: not applicable but listed in known_gaps.csv")
        else:
            verdict = f"GAP (issue {gap['issue']})" if gap else "UNMET, NOT LISTED"
            if not gap:
                problems.append(f"{s.kit} {s.item}: unmet and not in known_gaps.csv ({s.detail})")
        lines.append((s.kit, s.item, verdict, s.detail[:150]))
    for (kit, item) in gaps:
        if not any(s.kit == kit and s.item == item for s in statuses) and (kit in kits or kit == "-"):
            problems.append(f"{kit} {item}: listed in known_gaps.csv but no such item of the brief")
    print("\n== the brief, item by item (retap/spec/brief_items.csv) ==")
    print("\n".join(_columns(("kit", "item", "verdict", "this run"), lines)))
    print_unmet(gaps, statuses)
    n = {k: sum(s.state == k for s in statuses) for k in ("met", "unmet", "n/a")}
    print(f"\ngate: {'FAIL' if problems else 'PASS'} ({n['met']} met, {n['unmet']} unmet and listed, "
          f"{n['n/a']} n/a, {len(problems)} problem(s))")
    for p in problems:
        print(f"  FAIL {p}")
    return 1 if problems else 0


def print_unmet(gaps: dict, statuses: list[Status] | None = None) -> None:
    """The one list of what is unmet, with the best figure so far (and this run's, after a run)."""
    now = {(s.kit, s.item): s for s in statuses or []}
    print(f"\n== UNMET: {len(gaps)} item(s) in retap/spec/known_gaps.csv ==")
    head = ("kit", "item", "issue", "best so far (known_gaps.csv)") + (("this run",) if now else ())
    lines = []
    for (kit, item), g in sorted(gaps.items(), key=lambda kv: (kv[0][1], kv[0][0])):
        s = now.get((kit, item))
        lines.append((kit, item, g["issue"], g["best"][:100]) + (((s.detail[:80] if s else ""),) if now else ()))
    print("\n".join(_columns(head, lines)))


def add_parser(subparsers) -> None:
    s = subparsers.add_parser("gate", help="hold every item of the brief against what the test run recorded; "
                                           "print the unmet list")
    s.add_argument("--kit", nargs="+", default=list(KITS), help="kits to hold (default: both)")
    s.add_argument("--unmet", action="store_true", help="only print the unmet list (known_gaps.csv)")
    s.set_defaults(func=lambda a: (print_unmet(known_gaps()), 0)[1] if a.unmet else run_gate(tuple(a.kit)))


if __name__ == "__main__":
    p = argparse.ArgumentParser()
    add_parser(p.add_subparsers(dest="verb", required=True))
    a = p.parse_args()
    raise SystemExit(a.func(a))
