"""The CI gate: figures and planted-fault verdicts that the test run records, held once more
against the table after the tests, in one printed table per kit.

Why a second look after pytest: a test asserts its own figure, but only the gate sees the
whole table, so a row that no test measured (a bench dropped, a kit forgotten) turns CI red
instead of passing silently. Each record is its own small JSON file (pytest-xdist workers
write at once), under ``build/ci/`` unless ``RETAP_GATE_DIR`` says otherwise.

Records:
- figure: ``{"kit", "quantity", "corner", "value", "source", "test"}`` as in a results file;
- fault: ``{"fault", "expected_check", "caught", "caught_by", "detail", "test"}``.
"""
from __future__ import annotations

import argparse
import json
import os
import uuid
from pathlib import Path

from retap.errors import InputError
from retap.util import BUILD, write_json

# What CI must plant and which check must catch each (issue 7 and the brief). The key device
# mis-sized in the schematic is the starving device halved (tap DNL); in the layout, a width.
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
# Rows and faults not yet measured or caught, each with its open issue: printed as GAP, never as
# PASS. A listed item that passes is a failure too, so the list only shrinks.
KNOWN_GAPS = Path(__file__).with_name("known_gaps.csv")


def known_gaps(path: Path | None = None) -> dict[tuple[str, str], str]:
    import csv
    path = path or KNOWN_GAPS
    if not path.is_file():
        return {}
    with open(path, newline="") as f:
        return {(r["kit"], r["item"]): f"issue {r['issue']}: {r['reason']}" for r in csv.DictReader(f)}


def gate_dir() -> Path:
    return Path(os.environ.get("RETAP_GATE_DIR", BUILD / "ci"))


def _write(kind: str, data: dict) -> Path:
    return write_json(gate_dir() / kind / f"{uuid.uuid4().hex}.json", data)


def record_figure(kit: str, quantity: str, corner: str, value, *, source: str, test: str = "", note: str = ""):
    if kit not in KITS:
        raise InputError("kit", f"{kit!r} is not a kit of the gate", ", ".join(KITS))
    return _write("figures", {"kit": kit, "quantity": quantity, "corner": corner, "value": value,
                              "source": source, "test": test, "note": note})


def record_results(results: dict, *, test: str = "", sources: set[str] | None = None):
    """Every figure of a results file (``retap.study.main.results`` format)."""
    for f in results["figures"]:
        if sources is None or f.get("source") in sources:
            record_figure(results["kit"], f["quantity"], f.get("corner", "-"), f.get("value"),
                          source=f.get("source", "?"), test=test, note=f.get("note", ""))


def record_fault(fault: str, kit: str, caught_by: str, caught: bool, *, detail: str = "", test: str = ""):
    if fault not in EXPECTED_FAULTS:
        raise InputError("fault", f"{fault!r} is not a planted fault of the gate", ", ".join(EXPECTED_FAULTS))
    return _write("faults", {"fault": fault, "kit": kit, "expected_check": EXPECTED_FAULTS[fault],
                             "caught_by": caught_by, "caught": bool(caught), "detail": detail, "test": test})


def _load(kind: str) -> list[dict]:
    d = gate_dir() / kind
    return [json.loads(p.read_text()) for p in sorted(d.glob("*.json"))] if d.is_dir() else []


def clear() -> None:
    import shutil
    shutil.rmtree(gate_dir(), ignore_errors=True)


def fault_table(faults: list[dict], kits=KITS, gaps=None) -> tuple[str, bool]:
    gaps = known_gaps() if gaps is None else gaps
    lines, ok = [], True
    head = f"{'planted fault':28s} {'kit':7s} {'must be caught by':18s} {'caught by':10s} verdict   test / detail"
    lines += [head, "-" * len(head)]
    for name, want in EXPECTED_FAULTS.items():
        for kit in kits:
            recs = [f for f in faults if f["fault"] == name and f["kit"] == kit]
            gap = gaps.get((kit, name))
            if not recs:
                ok &= gap is not None
                lines.append(f"{name:28s} {kit:7s} {want:18s} {'-':10s} "
                             + (f"GAP       {gap}" if gap else "NOT PLANTED"))
                continue
            good = all(r["caught"] and r["caught_by"] == want for r in recs)
            ok &= (not good) if gap else good  # a gap that is caught now is stale
            for r in recs:
                verdict = ("CAUGHT" if r["caught"] and r["caught_by"] == want else "MISSED")
                if gap:
                    verdict += " (listed as a gap: remove it)" if good else f" GAP {gap}"
                lines.append(f"{name:28s} {kit:7s} {want:18s} {r['caught_by']:10s} "
                             f"{verdict:9s} {r['test']} {r['detail']}".rstrip())
    return "\n".join(lines), ok


def run_gate(kits=KITS) -> int:
    from retap.spec.check import check, passed, render
    figs, faults = _load("figures"), _load("faults")
    if not figs and not faults:
        print(f"gate: no records under {gate_dir()}: the test run measured nothing (FAIL)")
        return 1
    status, gaps = 0, known_gaps()
    for kit in kits:
        res = {"kit": kit, "figures": [f for f in figs if f["kit"] == kit]}
        verdicts = check(res)
        bad = {v.quantity for v in verdicts if v.status != "PASS"}
        rows = {v.quantity for v in verdicts}
        for v in verdicts:
            if (kit, v.quantity) in gaps and v.quantity in bad:
                v.status += " (GAP)"
        print(f"\n== {kit}: every row of the table, from {len(res['figures'])} recorded figures ==")
        print(render(verdicts))
        failing = sorted(q for q in bad if (kit, q) not in gaps)
        stale = sorted(q for q in rows - bad if (kit, q) in gaps)
        for q in sorted(bad - set(failing)):
            print(f"  GAP {q}: {gaps[(kit, q)]}")
        for q in stale:
            print(f"  {q} passes but is listed as a known gap: remove it")
        ok = not failing and not stale
        print(f"gate {kit}: {'PASS' if ok else 'FAIL'} ({len(rows) - len(bad)} rows pass, "
              f"{len(bad) - len(failing)} known gaps, failing: {', '.join(failing) or 'none'})")
        status |= 0 if ok else 1
    table, ok = fault_table(faults, kits, gaps)
    print("\n== planted faults ==")
    print(table)
    print(f"gate faults: {'PASS' if ok else 'FAIL'}")
    status |= 0 if ok else 1
    return status


def add_parser(subparsers) -> None:
    s = subparsers.add_parser("gate", help="hold every figure the test run recorded against the table; list planted faults")
    s.add_argument("--kit", nargs="+", default=list(KITS), help="kits to hold (default: both)")
    s.set_defaults(func=lambda a: run_gate(tuple(a.kit)))


if __name__ == "__main__":
    p = argparse.ArgumentParser()
    add_parser(p.add_subparsers(dest="verb", required=True))
    a = p.parse_args()
    raise SystemExit(a.func(a))
