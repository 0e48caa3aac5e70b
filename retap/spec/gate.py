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

The reference frequency and the supply are conditions, not figures: a sign-off figure names
the ``f_ref_mhz`` and ``vdd_v`` it was measured at, and the ``ref_frequency`` and ``supply_range``
rows are held on the conditions of the sign-off figures that meet their own rows (a bench's
constant proves nothing about the design). A long-form run's figure is a committed record
(``long_runs/``, README.md there) that counts only when this run built the same netlist.
``ci.time`` is judged from the recorded two-core runs (``ci_runs.csv``), never from this run's
clock.

Records:
- figure: ``{"kit", "quantity", "corner", "value", "source", "test", "note", "f_ref_mhz", "vdd_v"}``;
- fault: ``{"fault", "kit", "expected_check", "caught_by", "caught", "level", "detail", "test"}``;
- item: ``{"item", "kit", "met", "detail", "test"}`` for items that are neither rows nor faults;
- netlist: ``{"kit", "name", "digest", "test"}``, a netlist CI built and simulated
  (``retap.util.netlist_digest``), which a long-form record names;
- damage: ``{"damage", "kit", "block", "expected_check", "caught_by", "caught", "detail", "test"}``,
  one damaged copy of the fixed list (``DAMAGE``, ``DAMAGE_BLOCKS``, ``KIT_DAMAGE``).

Verdicts per (item, kit): met, unmet or n/a. Met and listed as a gap is stale (the list only
shrinks); unmet and not listed fails; listed but unknown fails.
"""
from __future__ import annotations

import argparse
import csv
import json
import math
import os
import re
import time
import uuid
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

from retap.errors import InputError
from retap.spec.levels import LAYOUT_ROWS, LEVELS, SIGNOFF_LEVELS, level_of, signs_off  # noqa: F401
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
# The fixed list of damaged copies CI makes of every block of DAMAGE_BLOCKS on each kit, and the
# check that must fail each (issue 30). The list is fixed: never drawn by commit, hash, count or
# chance. Each is a deliberate test bug applied to a copy (tests/damage.py).
DAMAGE_BLOCKS = ("stage", "interp_segment", "pd", "pump", "startup", "line", "core")
DAMAGE = {
    "w_past_tolerance": "lvs",  # one device's W just past the LVS setup's tolerance
    "l_past_tolerance": "lvs",  # one device's L likewise
    "ports_swapped": "lvs",  # two ports swapped in the block's .subckt line
    "port_added": "lvs",  # a port more on that line
    "port_dropped": "lvs",  # a port less
}
# damage only one kit's checks see: SKY130's resistor heads without their contact cut (Magic
# extracts a head as contacted without one; the resistor-head check must catch it)
KIT_DAMAGE = {"sky130": {("interp_segment", "res_head_cut_one"): "res_heads",
                         ("interp_segment", "res_head_cut_all"): "res_heads"}}
HERE = Path(__file__).parent
BRIEF_ITEMS = HERE / "brief_items.csv"
KNOWN_GAPS = HERE / "known_gaps.csv"
GAP_COLUMNS = ("kit", "item", "issue", "best", "reason")
ITEM_COLUMNS = ("item", "kind", "kits", "proof", "brief", "check", "where")

# Faults count as caught only by a check at a level that could sign the row off.
FAULT_LEVELS = ("extracted", "calibrated", "layout")
PROOFS = ("row", "fault", "record", "rows-after-extraction", "faults", "corners", "ci-time", "damage-list", "n/a")
# Rows that are the conditions of the others: the gate derives them from the sign-off figures.
CONDITION_ROWS = ("ref_frequency", "supply_range")
LONG_RUNS = HERE / "long_runs"
# The brief: "Tap DNL over 40 Monte Carlo runs"; a record of fewer distinct seeds is a short form.
LONG_FORM_SEEDS = {"tap_dnl_rms": 40}
CI_RUNS = HERE / "ci_runs.csv"
CI_RUN_COLUMNS = ("date", "commit", "cores", "seconds", "tests", "command", "note")
CI_TIME_LIMIT_S = 3600.0  # the brief: CI "ends within 60 minutes"
CI_CORES = 2  # the budget is held on a two-core run of a clean clone (`taskset -c 0,1 bash .ci/run`)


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


def _positive(x) -> bool:
    return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x) and x > 0


def needs_conditions(quantity: str, source: str) -> bool:
    """A figure that could sign its row off, of a row measured on a running circuit."""
    return str(source).strip() in SIGNOFF_LEVELS and quantity not in LAYOUT_ROWS and quantity not in CONDITION_ROWS


def record_figure(kit: str, quantity: str, corner: str, value, *, source: str, test: str = "", note: str = "",
                  f_ref_mhz: float | None = None, vdd_v: float | None = None):
    if kit not in KITS:
        raise InputError("kit", f"{kit!r} is not a kit of the gate", ", ".join(KITS))
    if level_of(source) not in LEVELS:
        raise InputError("source", f"{source!r} names no level", ", ".join(LEVELS))
    if quantity in CONDITION_ROWS and level_of(source) in SIGNOFF_LEVELS:
        raise InputError("source", f"{quantity} is a condition, not a figure: the gate takes it from the "
                                   f"f_ref_mhz and vdd_v of the sign-off figures ({source!r} refused)",
                         ", ".join(lv for lv in LEVELS if lv not in SIGNOFF_LEVELS))
    for name, x in (("f_ref_mhz", f_ref_mhz), ("vdd_v", vdd_v)):
        if x is not None and not _positive(x):
            raise InputError(name, f"{x!r} is not a positive finite number", "MHz or V of the run")
    if needs_conditions(quantity, source) and (f_ref_mhz is None or vdd_v is None):
        raise InputError("f_ref_mhz, vdd_v", f"a {source} figure of {quantity} must name the reference frequency "
                                             f"and the supply it was measured at", "MHz and V")
    return _write("figures", {"kit": kit, "quantity": quantity, "corner": corner, "value": value,
                              "source": source, "test": test, "note": note, "f_ref_mhz": f_ref_mhz, "vdd_v": vdd_v})


def record_results(results: dict, *, test: str = "", sources: set[str] | None = None):
    """Every figure of a results file (``retap.study.main.results`` format)."""
    for f in results["figures"]:
        if sources is None or f.get("source") in sources:
            record_figure(results["kit"], f["quantity"], f.get("corner", "-"), f.get("value"),
                          source=f.get("source", "?"), test=test, note=f.get("note", ""),
                          f_ref_mhz=f.get("f_ref_mhz"), vdd_v=f.get("vdd_v"))


def record_netlist(kit: str, name: str, digest: str, *, test: str = ""):
    """A netlist this run built and simulated, by its ``retap.util.netlist_digest``: a long-form
    record of the same name counts only when its digest is this one."""
    if kit not in KITS:
        raise InputError("kit", f"{kit!r} is not a kit of the gate", ", ".join(KITS))
    if not isinstance(name, str) or not name.strip():
        raise InputError("name", f"{name!r} names no netlist", "e.g. line32_tt_nom_27C")
    if not isinstance(digest, str) or not re.fullmatch(r"[0-9a-f]{64}", digest):
        raise InputError("digest", f"{digest!r} is not a SHA-256 hex digest", "retap.util.netlist_digest")
    return _write("netlists", {"kit": kit, "name": name, "digest": digest, "test": test})


def record_fault(fault: str, kit: str, caught_by: str, caught: bool, *, level: str, detail: str = "", test: str = ""):
    if fault not in EXPECTED_FAULTS:
        raise InputError("fault", f"{fault!r} is not a planted fault of the gate", ", ".join(EXPECTED_FAULTS))
    if level_of(level) not in LEVELS:
        raise InputError("level", f"{level!r} names no level", ", ".join(LEVELS))
    return _write("faults", {"fault": fault, "kit": kit, "expected_check": EXPECTED_FAULTS[fault], "level": level,
                             "caught_by": caught_by, "caught": bool(caught), "detail": detail, "test": test})


def damage_list(kit: str) -> dict:
    """{(block, damage): the check that must catch it} of the fixed list on `kit`."""
    if kit not in KITS:
        raise InputError("kit", f"{kit!r} is not a kit of the gate", ", ".join(KITS))
    out = {(b, d): c for b in DAMAGE_BLOCKS for d, c in DAMAGE.items()}
    out.update(KIT_DAMAGE.get(kit, {}))
    return out


def record_damage(damage: str, kit: str, block: str, caught_by: str, caught: bool, *, detail: str = "",
                  test: str = ""):
    """A damaged copy of a block of the fixed list, and whether `caught_by` failed it."""
    want = damage_list(kit)
    if (block, damage) not in want:
        raise InputError("damage", f"{damage!r} on {block!r} is not on {kit}'s fixed list",
                         ", ".join(sorted({f"{d} on {b}" for b, d in want})[:8]) + " ...")
    return _write("damages", {"damage": damage, "kit": kit, "block": block, "expected_check": want[(block, damage)],
                              "caught_by": caught_by, "caught": bool(caught), "detail": detail, "test": test})


def _damage_status(item: str, kit: str, damages: list[dict]) -> Status:
    """Met when every (block, damage) of the kit's fixed list was made in this run and every
    record of it was failed by the check it names."""
    want = damage_list(kit)
    mine = [r for r in damages if r.get("kit") == kit]
    missing = [f"{d} on {b}" for (b, d) in want if not any(r["block"] == b and r["damage"] == d for r in mine)]
    missed = [f"{r['damage']} on {r['block']} ({'passed' if not r['caught'] else 'caught by ' + r['caught_by']}, "
              f"{want.get((r['block'], r['damage']), '?')} must fail it)" for r in mine
              if not (r["caught"] and r["caught_by"] == want.get((r["block"], r["damage"])))]
    if missing or missed:
        said = []
        if missing:
            more = f" and {len(missing) - 6} more" if len(missing) > 6 else ""
            said.append(f"not made: {', '.join(missing[:6])}{more}")
        if missed:
            said.append("MISSED: " + "; ".join(missed[:4]))
        return Status(item, kit, "unmet", "; ".join(said))
    return Status(item, kit, "met", f"all {len(want)} damaged copies failed by the check each names "
                                    f"({len(mine)} records)")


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


# -- long-form records (committed) --------------------------------------------------------
_LONG_FIELDS = {"kit": str, "quantity": str, "corner": str, "source": str, "netlist": str, "netlist_digest": str,
                "seeds": list, "command": str, "commit": str, "date": str, "note": str}


def _long_record_fault(path: Path, r) -> str | None:
    """What makes a long-form record unreadable as a figure, or None."""
    from retap.spec.table import load
    if not isinstance(r, dict):
        return "not a JSON object"
    for k, typ in _LONG_FIELDS.items():
        if not isinstance(r.get(k), typ):
            return f"field {k!r} missing or not a {typ.__name__}"
    if r["kit"] not in KITS or r["quantity"] not in {row["quantity"] for row in load()}:
        return f"{r['kit']} {r['quantity']}: not a kit and row of the table"
    if path.stem != f"{r['kit']}_{r['quantity']}":
        return f"named {path.name}, holds {r['kit']} {r['quantity']}"
    if r["source"] not in SIGNOFF_LEVELS:
        return f"source {r['source']!r} is no sign-off level ({', '.join(SIGNOFF_LEVELS)})"
    if r.get("value") is None:
        return "field 'value' missing"
    if not re.fullmatch(r"[0-9a-f]{64}", r["netlist_digest"]):
        return "netlist_digest is not a SHA-256 hex digest"
    if not all(isinstance(x, int) and not isinstance(x, bool) for x in r["seeds"]):
        return "seeds are not all integers"
    if not (_positive(r.get("f_ref_mhz")) and _positive(r.get("vdd_v"))):
        return "f_ref_mhz or vdd_v missing or not a positive number"
    if not all(r[k].strip() for k in ("netlist", "command", "commit", "date")):
        return "netlist, command, commit or date empty"
    return None


def long_run_figures(netlists: list[dict], folder: Path | None = None) -> tuple[list[dict], list[str]]:
    """The committed long-form records as figures, and the records the gate could not read.

    A record is a figure at its source only when this run recorded the netlist it names with the
    same digest (every record of that name agreeing) and, for a row the brief holds over a count
    of Monte Carlo runs, it lists that many distinct seeds; otherwise it is shown qualified."""
    folder = folder or LONG_RUNS
    figs, problems = [], []
    for path in sorted(folder.glob("*.json")) if folder.is_dir() else []:
        try:
            r = json.loads(path.read_text())
        except (OSError, UnicodeDecodeError, json.JSONDecodeError) as e:
            r, fault = None, f"not readable JSON ({e})"
        else:
            fault = _long_record_fault(path, r)
        if fault:
            problems.append(f"long-form record {path.name}: {fault}")
            from retap.spec.table import load
            if isinstance(r, dict) and r.get("kit") in KITS and r.get("quantity") in {x["quantity"] for x in load()}:
                figs.append({"kit": r["kit"], "quantity": r["quantity"], "corner": str(r.get("corner", "-")),
                             "value": r.get("value"), "source": "extracted, long form garbled",
                             "test": str(path), "note": fault})
            continue
        src = r["source"]
        built = {n["digest"] for n in netlists if n.get("kit") == r["kit"] and n.get("name") == r["netlist"]}
        seeds, want = r["seeds"], LONG_FORM_SEEDS.get(r["quantity"], 0)
        if not built:
            src += f", long form, {r['netlist']} not built in this run"
        elif built != {r["netlist_digest"]}:
            src += ", long form on another netlist"
        elif len(set(seeds)) < want or len(set(seeds)) != len(seeds):
            src += f", {len(set(seeds))} distinct seeds of {len(seeds)}"
        figs.append({"kit": r["kit"], "quantity": r["quantity"], "corner": r["corner"], "value": r["value"],
                     "source": src, "test": str(path), "f_ref_mhz": r["f_ref_mhz"], "vdd_v": r["vdd_v"],
                     "note": f"{r['note']}; {r['command']} at {r['commit']} ({r['date']}), "
                             f"netlist {r['netlist']}, {len(seeds)} seeds"})
    return figs, problems


# -- recorded CI runs (committed) ---------------------------------------------------------
def _run_date(text: str) -> datetime:
    d = datetime.fromisoformat(text.strip())
    return d.astimezone(timezone.utc).replace(tzinfo=None) if d.tzinfo else d


def ci_runs(path: Path | None = None) -> tuple[list[dict], list[str]]:
    """The recorded clean-clone CI runs, and what in the file could not be read."""
    path = path or CI_RUNS
    if not path.is_file():
        return [], [f"{path.name} missing: no recorded CI run"]
    with open(path, newline="") as f:
        rows = list(csv.DictReader(f))
    if not rows or tuple(rows[0]) != CI_RUN_COLUMNS:
        return [], [f"{path.name}: no rows, or columns are not {', '.join(CI_RUN_COLUMNS)}"]
    runs, problems = [], []
    for i, r in enumerate(rows, start=2):
        try:
            if None in r or any(r[k] is None for k in CI_RUN_COLUMNS):
                raise ValueError("wrong number of fields")
            run = {"date": _run_date(r["date"]), "commit": r["commit"].strip(), "cores": int(r["cores"]),
                   "seconds": float(r["seconds"]), "tests": int(r["tests"]) if r["tests"].strip() else None,
                   "command": r["command"].strip(), "note": r["note"]}
            if not re.fullmatch(r"[0-9a-f]{7,40}", run["commit"]):
                raise ValueError(f"commit {run['commit']!r} is no git hash")
            if run["cores"] < 1 or not (math.isfinite(run["seconds"]) and run["seconds"] > 0) or not run["command"]:
                raise ValueError("cores, seconds or command out of range")
        except ValueError as e:
            problems.append(f"{path.name} line {i}: {e}")
            continue
        runs.append(run)
    return runs, problems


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


def _ci_time_status(path: Path | None = None) -> tuple[Status, list[str]]:
    """Met when the worst recorded two-core run of the newest recorded commit ended within the
    limit. A run's own clock never decides it: a loaded machine would turn CI red, an idle one
    green. A run on other cores is shown but not counted; the newest commit must have a two-core
    run of its own."""
    runs, problems = ci_runs(path)
    if problems:
        return Status("ci.time", "-", "unmet", "; ".join(problems)), problems
    if not runs:
        return Status("ci.time", "-", "unmet", "no recorded run"), []
    newest = max(r["date"] for r in runs)
    commits = {r["commit"] for r in runs if r["date"] == newest}
    if len(commits) > 1:
        bad = f"{(path or CI_RUNS).name}: commits {', '.join(sorted(commits))} share the newest date {newest}"
        return Status("ci.time", "-", "unmet", bad), [bad]
    (commit,) = commits
    mine = [r for r in runs if r["commit"] == commit]
    counted = [r for r in mine if r["cores"] == CI_CORES]
    others = "".join(f"; not counted: {r['seconds']:.0f} s on {r['cores']} cores" for r in mine if r not in counted)
    if not counted:
        return Status("ci.time", "-", "unmet", f"newest recorded commit {commit} has no {CI_CORES}-core run{others}"), []
    worst = max(counted, key=lambda r: r["seconds"])
    return (Status("ci.time", "-", "met" if worst["seconds"] <= CI_TIME_LIMIT_S else "unmet",
                   f"{commit}: worst of {len(counted)} {CI_CORES}-core run(s) {worst['seconds']:.0f} s "
                   f"(limit {CI_TIME_LIMIT_S:.0f} s, retap/spec/ci_runs.csv){others}"), [])


def _display_span(figs: list[dict]) -> list[dict]:
    """Below sign-off level, the supply figures of one source together, as the best so far."""
    from retap.spec.table import COVERAGE_ROWS
    out = [f for f in figs if f["quantity"] not in COVERAGE_ROWS]
    groups: dict[tuple, list] = {}
    for f in figs:
        if f["quantity"] in COVERAGE_ROWS:
            groups.setdefault((f["kit"], f["quantity"], f["source"]), []).append(f)
    for (kit, q, src), fs in groups.items():
        try:
            val = [min(min(f["value"]) for f in fs), max(max(f["value"]) for f in fs)]
        except (TypeError, ValueError):
            val = None
        out.append({"kit": kit, "quantity": q, "corner": f"span of {len(fs)} run(s)", "value": val, "source": src})
    return out


def _conditions(kit: str, figs: list[dict], rows: list[dict]) -> list[dict]:
    """The reference frequency and supply range of a kit, as figures: the conditions of the
    sign-off figures that meet their own rows (every one at the row's frequency; their supplies
    together reaching both ends of the band). The conditions of failing ones, and of figures
    below sign-off level that name theirs, are shown as the best so far only."""
    from retap.spec.check import check
    signed = [f for f in figs if f["kit"] == kit and needs_conditions(f["quantity"], f["source"])]
    passing = [f for f in signed
               if check({"kit": kit, "figures": [f]}, only_measured=True, rows=rows)[0].status == "PASS"]
    failing = [f for f in signed if f not in passing]
    signoff_level = lambda fs: "extracted" if all(f["source"] == "extracted" for f in fs) else "calibrated"  # noqa: E731
    groups = [(passing, signoff_level(passing)), (failing, f"{signoff_level(failing)}, conditions of failing figures")]
    below: dict[str, list] = {}
    for f in figs:
        if (f["kit"] == kit and f["quantity"] not in CONDITION_ROWS and f["source"] not in SIGNOFF_LEVELS
                and _positive(f.get("f_ref_mhz")) and _positive(f.get("vdd_v"))):
            below.setdefault(f"{f['source']}, conditions", []).append(f)
    out = []
    for group, level in groups + [(fs, lv) for lv, fs in below.items()]:
        if not group:
            continue
        for mhz in sorted({f["f_ref_mhz"] for f in group}):
            n = sum(f["f_ref_mhz"] == mhz for f in group)
            out.append({"kit": kit, "quantity": "ref_frequency", "corner": f"reference of {n} figure(s)",
                        "value": mhz, "source": level})
        vdds = [f["vdd_v"] for f in group]
        out.append({"kit": kit, "quantity": "supply_range", "value": [min(vdds), max(vdds)], "source": level,
                    "corner": f"supplies of {len(group)} figure(s): "
                              + ", ".join(f"{v:g}" for v in sorted(set(vdds)))})
    return out


def held_figures(figs: list[dict]) -> list[dict]:
    """The figures as the gate holds them: a sign-off figure without its conditions, or a
    condition recorded as a sign-off figure (a bench's constant), is qualified and never
    counts; the condition rows come from the conditions of the passing sign-off figures."""
    from retap.spec.table import load
    rows = load()
    out = []
    for f in figs:
        if f["quantity"] in CONDITION_ROWS and level_of(f["source"]) in SIGNOFF_LEVELS:
            f = {**f, "source": f"{f['source']}, a bench constant"}
        elif needs_conditions(f["quantity"], f["source"]) and not (_positive(f.get("f_ref_mhz"))
                                                                   and _positive(f.get("vdd_v"))):
            f = {**f, "source": f"{f['source']}, no conditions"}
        out.append(f)
    out = _display_span(out)
    for kit in KITS:
        out += _conditions(kit, out, rows)
    return out


def evaluate(figs: list[dict], faults: list[dict], items: list[dict], *, brief=None,
             problems: list[str] | None = None, damages: list[dict] | None = None) -> list[Status]:
    """Every item per kit; input the gate could not read is added to `problems`. `damages`: the
    damaged copies recorded (record_damage), for the item whose proof is 'damage-list'."""
    damages = damages or []
    from retap.spec.check import check
    table_items = unique_items(brief if brief is not None else brief_items())
    figs = held_figures(figs)
    problems = problems if problems is not None else []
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
        elif p == "damage-list":
            s = _damage_status(it.item, kit, damages)
        elif p == "ci-time":
            s, bad = _ci_time_status()
            problems.extend(bad)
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
    figs, faults, items, damages = _load("figures"), _load("faults"), _load("items"), _load("damages")
    if not figs and not faults and not items and not damages:
        print(f"gate: no records under {gate_dir()}: the test run measured nothing (FAIL)")
        return 1
    long_figs, problems = long_run_figures(_load("netlists"))
    figs += long_figs
    held = held_figures(figs)
    for kit in kits:
        res = {"kit": kit, "figures": [f for f in held if f["kit"] == kit]}
        print(f"\n== {kit}: every row of the table, from {len(res['figures'])} figures (recorded, long-form "
              f"records and the conditions of the sign-off figures) ==")
        print(render(check(res)))
    gaps = known_gaps()
    statuses = [s for s in evaluate(figs, faults, items, problems=problems, damages=damages)
                if s.kit in (*kits, "-")]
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
    _print_run_time()
    n = {k: sum(s.state == k for s in statuses) for k in ("met", "unmet", "n/a")}
    print(f"\ngate: {'FAIL' if problems else 'PASS'} ({n['met']} met, {n['unmet']} unmet and listed, "
          f"{n['n/a']} n/a, {len(problems)} problem(s))")
    for p in problems:
        print(f"  FAIL {p}")
    return 1 if problems else 0


def _print_run_time() -> None:
    """This run's wall time up to the gate, as information: ci.time is judged from ci_runs.csv."""
    start = os.environ.get("RETAP_CI_START")
    if start is None:
        return
    try:
        took = f"{time.time() - float(start):.0f} s"
    except ValueError:
        took = f"unknown (RETAP_CI_START={start!r} is no time)"
    print(f"\nci: this run took {took} up to the gate (information only: ci.time is judged from the recorded "
          f"two-core runs in retap/spec/ci_runs.csv)")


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
