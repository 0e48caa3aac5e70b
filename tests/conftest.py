"""Shared test plumbing: the CI gate's record (retap.spec.gate).

Tests that measure a table figure or plant a fault record it through the `gate` fixture; after
the run, `python -m retap gate` holds the whole table per kit, so a row no test measured fails.
"""
from __future__ import annotations

import json
import os
import resource
import shutil
import time
from collections import defaultdict
from pathlib import Path

import pytest

from retap.benches import runner
from retap.spec import gate as gate_mod


def pytest_configure(config):
    # every simulated deck leaves a record of its cost (retap.benches.runner): the terminal
    # summary prints it per test; the controller clears the folder with the gate's records
    os.environ.setdefault(runner.COST_LOG, str(gate_mod.gate_dir() / "ngspice"))
    config.addinivalue_line("markers", "tools(*names): programs the test needs on PATH; a missing one fails "
                                       "the test, naming it (never a skip)")
    config.addinivalue_line("markers", "listed_miss(*'kit:item'): while the item is on retap/spec/known_gaps.csv "
                                       "for the kit, the test's assertion failing is expected (strict xfail: a "
                                       "pass fails, the list only shrinks); other errors and pytest.fail still "
                                       "fail; once the item is off the list the marker does nothing")


def missing_tool_message(*names) -> str | None:
    """The line that names every program of `names` not on PATH, or None when all are there."""
    missing = [n for n in dict.fromkeys(names) if shutil.which(n) is None]
    return f"tool(s) not on PATH: {', '.join(missing)} (needed by this test)" if missing else None


def pytest_runtest_setup(item):
    # @pytest.mark.tools("ngspice", ...): a missing tool is a failure that names it, not a skip
    msg = missing_tool_message(*(n for m in item.iter_markers("tools") for n in m.args))
    if msg:
        pytest.fail(msg, pytrace=False)


def pytest_sessionstart(session):
    # only the controller clears: xdist workers start after it and must not wipe each other
    if not hasattr(session.config, "workerinput"):
        gate_mod.clear()


@pytest.hookimpl(tryfirst=True)
def pytest_collection_modifyitems(session, config, items):
    """Before `-m "not slow"` deselects anything: a long-form test names the brief items it
    serves, each on the unmet list (retap/spec/known_gaps.csv) for the kits it serves, or names
    with ``short=`` the test that runs its short form in CI. A slow mark can then hide no item
    of the brief. A listed miss is run and expected to fail while its item is listed."""
    gaps = gate_mod.known_gaps()
    bad = slow_marks_hiding_items(items, gaps) + listed_misses(items, gaps)
    if bad:
        raise pytest.UsageError("slow or listed-miss marks that hide a brief item (name it as 'kit:item' for the "
                                "kits it is listed for, or give short= the CI test of its short form):\n  "
                                + "\n  ".join(bad))
    _xdist_groups(items)


def _kit_and_item(arg: str) -> tuple[str | None, str]:
    """'kit:item' -> (kit, item); a plain 'item' -> (None, item)."""
    kit, _, item = arg.rpartition(":")
    return (kit or None), item


def _test_kits(item) -> set[str]:
    """The kits a test runs on: a parameter named kit or kit_name, or any parameter whose value
    is a kit (its name, or an object named as one); else its module's one KIT, if it has one."""
    params = getattr(getattr(item, "callspec", None), "params", {})
    kits = set()
    for name, v in params.items():
        v = getattr(v, "name", v)
        if isinstance(v, str) and (v in gate_mod.KITS or name in ("kit", "kit_name")):
            kits.add(v)
    module_kit = getattr(getattr(getattr(item, "module", None), "KIT", None), "name", None)
    return kits or ({module_kit} if module_kit in gate_mod.KITS else set())


def slow_marks_hiding_items(items, gaps=None) -> list[str]:
    gaps = gate_mod.known_gaps() if gaps is None else gaps
    known = gate_mod.unique_items(gate_mod.brief_items())
    ids = {i.nodeid.split("[")[0] for i in items if i.get_closest_marker("slow") is None}
    collected = {i.nodeid.split("::")[0] for i in items}
    bad = []
    for it in items:
        m = it.get_closest_marker("slow")
        if m is None:
            continue
        short = m.kwargs.get("short")
        if not m.args and not short:
            bad.append(f"{it.nodeid}: slow, but names no brief item nor its short form")
        for a in m.args:
            kit, name = _kit_and_item(a)
            if name not in known:
                bad.append(f"{it.nodeid}: slow for {a!r}, which is no item of retap/spec/brief_items.csv")
                continue
            of_item = known[name].for_kits()
            if kit is not None:
                served = [kit]
            else:  # the kit the test runs on, else every kit of the item
                served = sorted(_test_kits(it) & set(of_item)) or list(of_item)
            for k in served:
                if k not in of_item:
                    bad.append(f"{it.nodeid}: slow for {a}, but {k} is no kit of {name} ({', '.join(of_item)})")
                elif (k, name) not in gaps:
                    bad.append(f"{it.nodeid}: slow for {name}, which is not on the unmet list for {k}")
        if short and short.split("::")[0] in collected and short not in ids:
            bad.append(f"{it.nodeid}: its short form {short} is not a test that CI runs")
    return bad


def listed_misses(items, gaps) -> list[str]:
    """Mark each test of ``@pytest.mark.listed_miss("kit:item")`` whose item is listed as an
    expected failure of its assertion (strict: an unexpected pass fails, so a met item leaves the
    list); return the marks that name no listable item."""
    known = gate_mod.unique_items(gate_mod.brief_items())
    bad = []
    for it in items:
        # a test parametrised by kit is a miss only for its own kit's item (one mark may name both)
        runs_on = _test_kits(it)
        for m in it.iter_markers("listed_miss"):
            if not m.args:
                bad.append(f"{it.nodeid}: listed_miss names no 'kit:item'")
            for a in m.args:
                kit, name = _kit_and_item(a)
                if kit is None or name not in known or kit not in known[name].for_kits():
                    bad.append(f"{it.nodeid}: listed_miss {a!r} is no 'kit:item' of retap/spec/brief_items.csv")
                elif (kit, name) in gaps and (not runs_on or kit in runs_on):
                    reason = f"listed miss: {kit} {name} on the unmet list ({gaps[(kit, name)]['issue']})"
                    it.add_marker(pytest.mark.xfail(strict=True, raises=AssertionError, reason=reason))
    return bad


def _xdist_groups(items):
    """Under pytest-xdist's `loadgroup`, tests that share a module-scoped fixture (one
    characterisation, one sign-off) go to one worker per fixture parameter (the kit), so
    the fixture runs once instead of once per worker that happens to get one of its tests;
    tests without such a fixture still spread over every worker."""
    for item in items:
        info = getattr(item, "_fixtureinfo", None)
        if info is None:
            continue
        shared = sorted(n for n, defs in info.name2fixturedefs.items()
                        if defs and defs[-1].scope in ("module", "package", "session")
                        and defs[-1].baseid)  # the project's own, not pytest's tmp_path_factory
        if not shared:
            continue
        params = getattr(getattr(item, "callspec", None), "params", {})
        key = "-".join([item.module.__name__, *shared, *(str(params[n]) for n in shared if n in params)])
        item.add_marker(pytest.mark.xdist_group(key))


class _Gate:
    def __init__(self, test: str):
        self.test = test

    def figure(self, kit, quantity, corner, value, *, source, note="", f_ref_mhz=None, vdd_v=None):
        gate_mod.record_figure(kit, quantity, corner, value, source=source, test=self.test, note=note,
                               f_ref_mhz=f_ref_mhz, vdd_v=vdd_v)

    def netlist(self, kit, name, digest):
        gate_mod.record_netlist(kit, name, digest, test=self.test)

    def results(self, results, *, sources=None):
        gate_mod.record_results(results, test=self.test, sources=sources)

    def fault(self, fault, kit, caught_by, caught, *, level, detail=""):
        gate_mod.record_fault(fault, kit, caught_by, caught, level=level, detail=detail, test=self.test)

    def item(self, item, kit, met, *, detail=""):
        gate_mod.record_item(item, kit, met, detail=detail, test=self.test)

    def damage(self, damage, kit, block, caught_by, caught, *, detail=""):
        gate_mod.record_damage(damage, kit, block, caught_by, caught, detail=detail, test=self.test)


@pytest.fixture
def gate(request):
    return _Gate(request.node.nodeid)


# -- what each test cost in ngspice (issue 31) ----------------------------------------------
def ngspice_costs(folder: Path) -> list[dict]:
    """Per test, summed over the decks it simulated (cache hits cost nothing and leave no
    record): decks, wall and CPU seconds of the ngspice processes, and ngspice's own analysis
    and set-up (netlist loading and parsing) seconds, where it printed them (an operating-point
    deck prints no total analysis time: counted in 'unreported'). Costliest first.
    An unreadable record raises: a cost never reads as zero."""
    per: dict = defaultdict(lambda: {"decks": 0, "wall_s": 0.0, "cpu_s": 0.0, "analysis_s": 0.0, "setup_s": 0.0,
                                     "unreported": 0})
    for p in sorted(Path(folder).glob("*.json")) if Path(folder).is_dir() else []:
        r = json.loads(p.read_text())
        t = per[r["test"] or "(outside a test)"]
        t["decks"] += 1
        t["wall_s"] += r["wall_s"]
        t["cpu_s"] += r["cpu_s"]
        if r["analysis_s"] is None or r["setup_s"] is None:
            t["unreported"] += 1
        t["analysis_s"] += r["analysis_s"] or 0.0
        t["setup_s"] += r["setup_s"] or 0.0
    rows = [{"test": k, **v} for k, v in per.items()]
    return sorted(rows, key=lambda r: (-r["cpu_s"], r["test"]))


def format_costs(rows: list[dict], most: int = 40) -> list[str]:
    tot = {k: sum(r[k] for r in rows) for k in ("decks", "wall_s", "cpu_s", "analysis_s", "setup_s")}
    out = [f"ngspice per test, the {min(most, len(rows))} costliest of {len(rows)} (process CPU; ngspice's own "
           f"analysis and set-up figures): {tot['decks']} decks, {tot['cpu_s']:.0f} s CPU, {tot['analysis_s']:.0f} s "
           f"analysis, {tot['setup_s']:.0f} s set-up, {tot['wall_s']:.0f} s wall summed over parallel decks",
           f"{'cpu s':>8} {'analysis':>9} {'set-up':>7} {'wall s':>8} {'decks':>5}  test"]
    for r in rows[:most]:
        note = f" ({r['unreported']} deck(s) printed no analysis or set-up time)" if r["unreported"] else ""
        out.append(f"{r['cpu_s']:8.1f} {r['analysis_s']:9.1f} {r['setup_s']:7.1f} {r['wall_s']:8.1f} "
                   f"{r['decks']:5d}  {r['test']}{note}")
    return out


# -- what each test cost in CPU, every program it ran included (issue 31) -------------------
def _cpu_now() -> float:
    """CPU seconds of this process and of every child it has waited for (ngspice, Magic,
    netgen, KLayout, kpex): a worker runs one test at a time, so the difference over a test is
    that test's whole cost, its share of module fixtures' set-up included."""
    s, c = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return s.ru_utime + s.ru_stime + c.ru_utime + c.ru_stime


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_protocol(item, nextitem):
    cpu0, t0 = _cpu_now(), time.monotonic()
    yield
    folder = gate_mod.gate_dir() / "cpu"
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / f"{os.getpid()}.jsonl", "a") as f:
        f.write(json.dumps({"test": item.nodeid, "cpu_s": round(_cpu_now() - cpu0, 3),
                            "wall_s": round(time.monotonic() - t0, 3)}) + "\n")


def cpu_costs(folder: Path) -> list[dict]:
    """Per test: CPU seconds of it and of every program it ran, and its wall seconds;
    costliest first. An unreadable line raises: a cost never reads as zero."""
    rows = []
    for p in sorted(Path(folder).glob("*.jsonl")) if Path(folder).is_dir() else []:
        rows += [json.loads(line) for line in p.read_text().splitlines() if line.strip()]
    return sorted(rows, key=lambda r: (-r["cpu_s"], r["test"]))


def format_cpu(rows: list[dict], most: int = 40) -> list[str]:
    cpu, wall = sum(r["cpu_s"] for r in rows), sum(r["wall_s"] for r in rows)
    out = [f"CPU per test, the {min(most, len(rows))} costliest of {len(rows)} (the test's process and every "
           f"program it ran): {cpu:.0f} s CPU in all, {wall:.0f} s wall summed over workers",
           f"{'cpu s':>8} {'wall s':>8}  test"]
    out += [f"{r['cpu_s']:8.1f} {r['wall_s']:8.1f}  {r['test']}" for r in rows[:most]]
    return out


def pytest_terminal_summary(terminalreporter, exitstatus, config):
    if hasattr(config, "workerinput"):
        return
    rows = ngspice_costs(Path(os.environ[runner.COST_LOG]))
    terminalreporter.section("ngspice time per test")
    for line in format_costs(rows):
        terminalreporter.write_line(line)
    terminalreporter.section("CPU per test")
    for line in format_cpu(cpu_costs(gate_mod.gate_dir() / "cpu")):
        terminalreporter.write_line(line)
