"""The checks tests/test_diff.py and tests/test_regulated.py make on real ngspice, for either
cell (retap/benches/diff_regulated_sizing.py measures): 195.3 ps per tap covered with 10 % of the
control window free each side, and the 32-tap line's lock point, Kvcdl sign and current."""
import math

import pytest

from retap.benches.characterize import line_current_budget_a, spec_limit
from retap.benches.diff_regulated_sizing import TAP_PS, coverage, coverage_sweep, lock
from retap.kits import get_kit

KITS = ("sky130", "sg13g2")
HEADROOM = spec_limit("tap_delay_headroom")  # >= 0.10 of the control window each side


def corner(kit, which):
    return {"typical": kit.typical(), "slow": kit.extremes()[0], "fast": kit.extremes()[1]}[which]


def assert_covers(low_v: dict, high_v: dict, *, delay_rises: bool) -> None:
    """low_v, high_v: the short line at 10 % and 90 % of the window; the fast end must be measured
    below 195.3 ps, the slow end above it (its edge may be too slow to arrive: its bound counts)."""
    fast, slow = (low_v, high_v) if delay_rises else (high_v, low_v)
    assert math.isfinite(fast["delay_ps"]) and fast["delay_ps"] < TAP_PS, fast
    assert slow["min_delay_ps"] > TAP_PS, slow


def assert_lock(got: dict | None, kit_name: str, *, delay_rises: bool) -> None:
    assert got is not None, "the 32-tap line does not reach 195.3 ps per tap"
    lo, hi = got["window"]
    h = HEADROOM.a * (hi - lo)
    assert lo + h < got["vctrl"] < hi - h
    assert (got["kvcdl_s_per_v"] > 0) is delay_rises
    # the table's 1.5 mA core current less the control blocks' share (1.38 mA)
    assert 0 < got["i_ua"] * 1e-6 <= line_current_budget_a(kit_name), got


class CellSizingChecks:
    """The tests themselves; a cell's test file subclasses this with its module, the sign of
    delay against vctrl, and how many points its typical sweep needs."""
    MODULE = None
    DELAY_RISES: bool
    TYPICAL_POINTS: int

    @pytest.fixture(scope="module", params=KITS)
    @classmethod
    def typical_sweep(cls, request):
        """At typical one sweep from 10 % to 90 % of the control window serves two tests: its
        end points are the coverage measurement, all of it the lock search's coarse sweep."""
        kit = get_kit(request.param)
        return kit, coverage_sweep(kit, cls.MODULE, kit.typical(), n_points=cls.TYPICAL_POINTS)

    def test_covers_tap_delay_with_margin_typical(self, typical_sweep):
        _, rows = typical_sweep
        assert_covers(rows[0], rows[-1], delay_rises=self.DELAY_RISES)

    # Coverage at the extremes is long form too since issue 15 (the compact line's post-layout
    # benches joined CI and a two-core run must end within 60 minutes): both rival cells are on
    # the unmet list, and their typical coverage and lock stay in the default run.
    @pytest.mark.slow("part.cell_diff", "part.cell_regulated")
    @pytest.mark.parametrize("which", ("slow", "fast"))
    @pytest.mark.parametrize("kit_name", KITS)
    def test_covers_tap_delay_with_margin(self, kit_name, which):
        kit = get_kit(kit_name)
        assert_covers(*coverage(kit, self.MODULE, corner(kit, which)), delay_rises=self.DELAY_RISES)

    def test_lock_current_and_kvcdl_typical(self, typical_sweep):
        kit, rows = typical_sweep
        assert_lock(lock(kit, self.MODULE, kit.typical(), coarse=rows), kit.name, delay_rises=self.DELAY_RISES)

    # The extremes' lock points cost three to four 32-tap decks each: long form (their currents
    # are in docs/cells-*.md from the characterisation).
    @pytest.mark.slow("part.cell_diff", "part.cell_regulated")
    @pytest.mark.parametrize("which", ("slow", "fast"))
    @pytest.mark.parametrize("kit_name", KITS)
    def test_lock_current_and_kvcdl(self, kit_name, which):
        kit = get_kit(kit_name)
        assert_lock(lock(kit, self.MODULE, corner(kit, which)), kit_name, delay_rises=self.DELAY_RISES)
