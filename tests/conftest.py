"""Shared test plumbing: the CI gate's record (retap.spec.gate).

Tests that measure a table figure or plant a fault record it through the `gate` fixture; after
the run, `python -m retap gate` holds the whole table per kit, so a row no test measured fails.
"""
from __future__ import annotations

import shutil

import pytest

from retap.spec import gate as gate_mod


def pytest_configure(config):
    config.addinivalue_line("markers", "tools(*names): programs the test needs on PATH; a missing one fails "
                                       "the test, naming it (never a skip)")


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
    serves, each on the unmet list (retap/spec/known_gaps.csv), or names with ``short=`` the
    test that runs its short form in CI. A slow mark can then hide no item of the brief."""
    bad = slow_marks_hiding_items(items)
    if bad:
        raise pytest.UsageError("slow tests that hide a brief item:\n  " + "\n  ".join(bad))
    _xdist_groups(items)


def slow_marks_hiding_items(items) -> list[str]:
    listed = {item for (_kit, item) in gate_mod.known_gaps()}
    known = set(gate_mod.unique_items(gate_mod.brief_items()))
    ids = {i.nodeid.split("[")[0] for i in items if i.get_closest_marker("slow") is None}
    bad = []
    for it in items:
        m = it.get_closest_marker("slow")
        if m is None:
            continue
        short = m.kwargs.get("short")
        if not m.args and not short:
            bad.append(f"{it.nodeid}: slow, but names no brief item nor its short form")
        for a in m.args:
            if a not in known:
                bad.append(f"{it.nodeid}: slow for {a!r}, which is no item of retap/spec/brief_items.csv")
            elif a not in listed:
                bad.append(f"{it.nodeid}: slow for {a}, which is not on the unmet list")
        collected = {i.nodeid.split("::")[0] for i in items}
        if short and short.split("::")[0] in collected and short not in ids:
            bad.append(f"{it.nodeid}: its short form {short} is not a test that CI runs")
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

    def figure(self, kit, quantity, corner, value, *, source, note=""):
        gate_mod.record_figure(kit, quantity, corner, value, source=source, test=self.test, note=note)

    def results(self, results, *, sources=None):
        gate_mod.record_results(results, test=self.test, sources=sources)

    def fault(self, fault, kit, caught_by, caught, *, level, detail=""):
        gate_mod.record_fault(fault, kit, caught_by, caught, level=level, detail=detail, test=self.test)

    def item(self, item, kit, met, *, detail=""):
        gate_mod.record_item(item, kit, met, detail=detail, test=self.test)


@pytest.fixture
def gate(request):
    return _Gate(request.node.nodeid)
