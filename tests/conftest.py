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
