"""Shared test plumbing: the CI gate's record (retap.spec.gate).

Tests that measure a table figure or plant a fault record it through the `gate` fixture; after
the run, `python -m retap gate` holds the whole table per kit, so a row no test measured fails.
"""
from __future__ import annotations

import pytest

from retap.spec import gate as gate_mod


def pytest_sessionstart(session):
    # only the controller clears: xdist workers start after it and must not wipe each other
    if not hasattr(session.config, "workerinput"):
        gate_mod.clear()


def pytest_collection_modifyitems(config, items):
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

    def fault(self, fault, kit, caught_by, caught, *, detail=""):
        gate_mod.record_fault(fault, kit, caught_by, caught, detail=detail, test=self.test)


@pytest.fixture
def gate(request):
    return _Gate(request.node.nodeid)
