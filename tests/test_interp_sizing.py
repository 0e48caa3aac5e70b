"""The interpolator split's update step (retap.benches.interp_sizing.next_split), without ngspice."""
from __future__ import annotations

import pytest

from retap.benches.interp_sizing import next_split


def test_even_subtaps_keep_the_split():
    rls = (3.0, 4.0, 6.0, 19.0)
    got = {c: {"in_tap_ps": [48.8] * 4} for c in ("tt", "ss", "ff")}
    assert next_split(rls, got) == pytest.approx(rls, abs=0.011)


def test_bunched_subtaps_move_the_nodes_and_keep_the_total():
    rls = (8.0, 8.0, 8.0, 8.0)
    # the equal string: the first sub-tap far too late, the last ones crowded
    got = {"tt": {"in_tap_ps": [100.5, 51.0, 27.2, 13.6]}, "ff": {"in_tap_ps": [98.0, 52.0, 29.0, 16.0]}}
    new = next_split(rls, got)
    assert sum(new) == pytest.approx(sum(rls), abs=1e-9)
    assert new[0] < new[1] < new[2] < new[3]  # node n1 nearer a, the long resistor at b
    assert new[3] > 0.45 * sum(rls)
    assert all(abs(v * 100 - round(v * 100)) < 1e-6 for v in new)  # on the 0.01 um grid
