"""The main job end to end at the typical corner on real ngspice: characterisation, filter
design from the measured line, behavioural loop, check against the table."""
import json

import pytest

from retap import runcfg
from retap.spec.check import check, passed
from retap.study.main import main_job
from retap.util import BUILD

# The starved fixture's seeds (tests/test_starved.py): the typical corner's decks (sweep, lock
# steps, Monte Carlo chunks) are then the fixture's, word for word, and the runner's result cache
# serves whichever of the two asks second; the loop design and the check below are this job's own.
SEEDS = [1, 2, 3, 4, 5, 6, 7, 8]


@pytest.fixture(scope="module")
def sky130_typical():
    run = runcfg.from_dict({"kit": "sky130", "corners": "typical", "seeds": SEEDS})
    status = main_job(run)
    res = json.loads((BUILD / "sky130" / "run" / "starved" / "results.json").read_text())
    return status, res


def test_main_job_passes_measured_rows(sky130_typical):
    """Every measured row passes except the rows the gate lists as known gaps (each with its
    open issue); the job's exit status says whether anything failed."""
    from retap.spec.gate import known_gaps
    status, res = sky130_typical
    v = check(res, only_measured=True)
    failing = {x.quantity for x in v if x.status != "PASS"}
    assert failing <= {q for (k, q) in known_gaps() if k == "sky130"}, failing
    assert status == (1 if failing else 0)
    assert passed(v, only_measured=True) is (not failing)
    measured = {x.quantity for x in v}
    assert {"tap_delay", "bin_width", "static_phase_error", "tracking_jitter_pp", "lock_time",
            "tap_dnl_rms", "current", "tap_delay_headroom", "period_step_relock"} <= measured


def test_loop_is_the_netlisted_one(sky130_typical):
    """The loop the job closes is the drawn one: the core's filter, the drawn pump's measured
    currents (fine, and the acquisition copies about N_ACQ times it). The design equations'
    own choice is reported beside it, at the design level, and sets none of the figures."""
    from retap.cells import pump
    from retap.cells.core import default_filter
    from retap.kits import get_kit
    _, res = sky130_typical
    d = res["loop_design"]
    assert d["source"] == "netlisted"
    assert d["c_filter_f"] == pytest.approx(default_filter(get_kit("sky130")).params["c_f"])
    assert d["icp_a"] > 0 and d["icp_acq_a"] / d["icp_a"] == pytest.approx(pump.N_ACQ, rel=0.15)
    m = d["design_model"]
    assert m["jpp_s"] <= 1e-12 * (1 + 1e-6)  # the equations' capacitor holds the dither to half the limit
    assert m["icp_acq_a"] != d["icp_acq_a"]  # and its pump is not the drawn one


def test_figures_name_their_source(sky130_typical):
    _, res = sky130_typical
    assert all(f.get("source") for f in res["figures"])
    beh = {f["quantity"] for f in res["figures"] if f["source"] == "behavioural"}
    assert beh == {"lock_time", "static_phase_error", "tracking_jitter_pp", "period_step_relock"}


def test_headroom_is_held_on_the_working_range(sky130_typical):
    """The headroom figure is the lock point's distance to the working range the bench found
    (the full line passing both edges), not assumed to be the rails; the job's summary names the
    range. The SKY130 line's vi law (issue 28) keeps it alive at vctrl = 0: the bench probed the
    full line there (one deck) and the range is the rails because the line works on all of it."""
    from retap.benches.linebench import working_headroom
    _, res = sky130_typical
    char = json.loads((BUILD / "sky130" / "run" / "starved" / "char.json").read_text())
    (h,) = [f for f in res["figures"] if f["quantity"] == "tap_delay_headroom"]
    c = char["corners"][h["corner"]]
    lo, hi = c["working_range_v"]
    w = c["working_range"]
    assert w["probe_decks"] > 0
    if w["dead_below"] is None:  # probed live at vctrl = 0
        assert lo == 0.0 and w["v_lo_bracket"] == [None, 0.0] and hi == pytest.approx(c["vdd_v"])
    else:
        assert lo > w["dead_below"]
        assert h["value"] < min(c["vctrl_lock_v"], c["vdd_v"] - c["vctrl_lock_v"]) / c["vdd_v"]  # tighter than to the rails
    assert h["value"] == pytest.approx(working_headroom(c["vctrl_lock_v"], lo, hi), abs=1e-4)
    assert "working range" in h["note"]
    summary = (BUILD / "sky130" / "run" / "starved" / "summary.md").read_text()
    assert f"working range {lo:.4g}..{hi:.4g} V" in summary
