"""Current-starved line, short form on real ngspice: eight fixed Monte Carlo seeds at typical and
the planted fault (one starving device halved). CI runs SG13G2 at typical only and without the
full line's working range (`char`); the slow and fast corners, the working range and the
headroom on it are SG13G2's long form (`ranged`, SG13G2_RANGE_LONG), as is SKY130's whole
schematic line (SKY130_LONG)."""
from __future__ import annotations

import numpy as np
import pytest

import damage
from retap.benches import linebench as lb
from retap.benches import runner
from retap.benches.characterize import characterize, line_current_budget_a, spec_limit
from retap.cells import starved
from retap.kits import get_kit
from retap.study.main import schematic_source

pytestmark = pytest.mark.tools("ngspice")
KITS = ("sky130", "sg13g2")
SEEDS = [1, 2, 3, 4, 5, 6, 7, 8]  # CI: at least 8 fixed seeds where matching matters
HEADROOM = spec_limit("tap_delay_headroom")  # >= 0.10 of the control range each side
DNL = spec_limit("tap_dnl_rms")  # <= 0.3 tap
FAULT_STAGE = 10
# Which edge each starving device sets: a rising tap edge is the first inverter pulling down
# (MNS1) then the second pulling up (MPS2); a falling one is MPS1 then MNS2. The second
# inverter drives the next stage and two interpolator strings, so it carries most of the stage
# delay: halving one of its starvers moves its edge by ~0.4 tap (SKY130 tt: MNS2 falling tap
# +65 ps, MPS2 rising +79 ps); the first inverter drives one gate, so halving its starvers moves
# its edge by only ~0.2-0.26 tap (MNS1 +44 ps rising, MPS1 +36 ps falling): within the 0.3 tap
# limit, a fault the specification rightly lets through. The NMOS fault the check used to miss
# was a falling-edge fault seen by a rising-edge-only measurement: DNL is now taken on both.
# SG13G2: with balanced pull-up and pull-down currents (the sizes before issue 3) any one
# starver halved moved its edge by only 0.27-0.31 tap, inside the limit. Its stage now mirrors
# twice the pull-down current into the pull-ups (retap/cells/starved.py), so the NMOS starvers
# set both tap edges and MNS2 halved moves the falling tap edge by ~0.41 tap (4-tap line, tt):
# both kits plant the same device, the starver the second inverter's falling edge waits on.
FAULT_DEVICES = {"sky130": "MNS2", "sg13g2": "MNS2"}
FAULT_EDGE = {"MNS1": "rise", "MPS2": "rise", "MPS1": "fall", "MNS2": "fall"}

# SKY130's schematic line is superseded by its extracted line (tests/test_line_coverage.py: the
# coverage, headroom, lock figures, tap DNL and the halved starver on the extracted netlist, the
# behavioural loop on its curves), so its schematic characterisation is the long form (issue 31);
# SG13G2's schematic line is still that kit's highest level in CI.
SKY130_LONG = pytest.mark.slow("sky130:tap_delay_headroom", "sky130:tap_dnl_rms", "sky130:part.cell_starved",
                               "sky130:lock_time", "sky130:tracking_jitter_pp", "sky130:filter_cap_halved",
                               "sky130:pump_to_filter_opened",
                               short="tests/test_line_coverage.py::test_line_covers_t_with_headroom")


# The SG13G2 working range (three probe decks of the 32-tap line a corner, 1,115 s of ngspice
# CPU in the 6-worker run of 005aa11, two thirds of the characterisation) and the slow and fast
# corners (about 130 s of ngspice CPU each without the range, from the same run's deck records)
# serve only items on the unmet list (issue 31): the headroom row, the starved cell's part, the
# tap delay, bin width and current rows at those corners and the short corners of CI, whose
# schematic figures count for no row. CI runs the typical corner (coverage, lock, current,
# sub-taps, the 8-seed tap DNL, the planted fault and the loop closed on it); the three corners
# with their working ranges are the long form. The long form's typical decks other than the
# probes are the CI fixture's, word for word, so the result cache serves them.
SG13G2_RANGE_LONG = pytest.mark.slow("sg13g2:tap_delay_headroom", "sg13g2:part.cell_starved", "sg13g2:tap_delay",
                                     "sg13g2:bin_width", "sg13g2:current", "sg13g2:ci.corners")
CI_CORNERS = {"sky130": "short", "sg13g2": "typical"}  # SKY130's `char` is its long form (SKY130_LONG)


def _characterize(kit, tmp_path_factory, *, working_range: bool, corners: str = "short"):
    out = tmp_path_factory.mktemp(f"char_{kit}_{corners}{'' if working_range else '_no_range'}")
    return characterize(kit, "starved", corners=corners, seeds=SEEDS, out_dir=out,
                        working_range=working_range), out


@pytest.fixture(scope="module", params=[pytest.param("sky130", marks=SKY130_LONG), "sg13g2"])
def char(request, tmp_path_factory):
    """The characterisation as CI runs it: SG13G2 at typical without the working range; SKY130
    (long form) at the short corners with it."""
    return _characterize(request.param, tmp_path_factory, working_range=request.param == "sky130",
                         corners=CI_CORNERS[request.param])


@pytest.fixture(scope="module", params=[pytest.param("sky130", marks=SKY130_LONG),
                                        pytest.param("sg13g2", marks=SG13G2_RANGE_LONG)])
def ranged(request, tmp_path_factory):
    """The characterisation at the short corners with the full line's working range (long form
    on both kits)."""
    return _characterize(request.param, tmp_path_factory, working_range=True)


def _covers(rep, out, corners: str):
    """195.3 ps covered at each corner of the set and the line at its lock point; a
    characterisation run without the working range says so and gives the headroom row no figure."""
    assert not rep["failed"], rep["failed"]
    assert set(rep["corners"]) == {c.name for c in get_kit(rep["kit"]).corner_set(corners)}
    for c, d in rep["corners"].items():
        assert d["tap_delay_coverage"], c
        assert abs(d["delay_ps"] - 195.3) < 1.0, (c, d["delay_ps"])  # the line really sits at the lock point
        assert d["kvcdl_s_per_v"] > 0
        # the table's 1.5 mA core current less the control blocks' share (1.38 mA)
        assert 0 < d["current_a"] <= line_current_budget_a(rep["kit"]), (c, d["current_a"])
        if not rep["working_range_run"]:
            assert "working_range" not in d and "headroom_frac" not in d
            (f,) = [x for x in rep["figures"] if x["quantity"] == "tap_delay_headroom" and x["corner"] == c]
            assert f["value"] is None and "working_range=False" in f["note"]
    assert rep["summary"]["tap_delay_coverage"]["value"]
    assert (out / "char.json").is_file() and (out / "delay_vs_vctrl.png").is_file() and (out / "dnl_hist.png").is_file()


def test_covers_tap_delay(char):
    """CI's corners: SG13G2 at typical (SKY130's `char`, the long form, at the short corners)."""
    rep, out = char
    _covers(rep, out, CI_CORNERS[rep["kit"]])


def test_covers_tap_delay_at_short_corners(ranged):
    """The long form: coverage, lock and current at the three short corners."""
    rep, out = ranged
    _covers(rep, out, "short")


def test_finds_the_working_range_at_short_corners(ranged):
    """The working range found by the benches: with the direct law the starved line dies at low
    vctrl (the sweep saw a dead level there, the full line's low end is bracketed above it by
    three probe decks); with the vi law (SKY130) its floor current keeps it alive at vctrl = 0
    (one probe deck there); it works up to vdd."""
    rep, out = ranged
    assert not rep["failed"], rep["failed"]
    assert rep["working_range_run"] and set(rep["corners"]) == {"tt_nom_27C", "ss_low_125C", "ff_high_-40C"}
    for c, d in rep["corners"].items():
        w = d["working_range"]
        print(f"{rep['kit']} {c}: working range {w['v_lo']:.4f}..{w['v_hi']:.4f} V (sweep {w['sweep_v_lo']}..; "
              f"bracket {w.get('v_lo_bracket')}), lock {d['vctrl_lock_v']}, headroom {d['headroom_frac']:.4f}, "
              f"{w['probe_decks']} probe decks {w['probe_wall_s']} s")
        if starved.law(get_kit(rep["kit"])) == "vi":
            # the floor current keeps the line alive at vctrl = 0: no level dead, one probe deck there
            assert w["dead_below"] is None and w["dead_above"] is None and w["probe_decks"] == 1
            assert w["v_lo"] == 0.0 < d["vctrl_lock_v"] < w["v_hi"] == pytest.approx(d["vdd_v"])
        else:
            assert w["dead_below"] is not None and w["dead_above"] is None and w["probe_decks"] == 3
            assert w["dead_below"] < w["v_lo"] < d["vctrl_lock_v"] < w["v_hi"] == pytest.approx(d["vdd_v"])
        assert d["working_range_v"] == [round(w["v_lo"], 5), round(w["v_hi"], 5)]
        assert d["headroom_frac"] == pytest.approx(lb.working_headroom(d["vctrl_lock_v"], w["v_lo"], w["v_hi"]), abs=1e-4)


# SG13G2 (direct law): the schematic line locks within a few percent of where it stops passing
# both edges of the 160 MHz clock through all 32 taps: a listed miss. SKY130 (vi law, issue 28):
# the schematic line works from vctrl = 0 and locks at 0.41 / 0.50 / 0.41 of vdd at ss / tt / ff
# (headroom 0.25 / 0.28 / 0.21): met here; its row stays listed for the extracted line's
# libs.tech/ngspice cross-check (tests/test_line_coverage.py).
@pytest.mark.listed_miss("sg13g2:tap_delay_headroom")
def test_headroom_on_the_working_range(ranged):
    rep, _ = ranged
    for c, d in rep["corners"].items():
        assert HEADROOM.holds(d["headroom_low_frac"]) and HEADROOM.holds(d["headroom_high_frac"]), (
            c, d["vctrl_lock_v"], d["working_range_v"])
    assert rep["summary"]["headroom_ok"]


def test_headroom_figures_on_the_working_range(ranged, gate):
    rep, _ = ranged
    for c, d in rep["corners"].items():
        lo, hi = d["working_range_v"]
        gate.figure(rep["kit"], "tap_delay_headroom", c, d["headroom_frac"], source=schematic_source(d),
                    note=f"starved line at its lock vctrl, on the working range {lo:.4g}..{hi:.4g} V")


def test_tap_dnl_within_limit(char, gate):
    rep, _ = char
    mc = rep["corners"]["tt_nom_27C"]["mc"]
    gate.figure(rep["kit"], "tap_dnl_rms", "tt_nom_27C", mc["tap_dnl_rms_taps"],
                source=schematic_source(rep["corners"]["tt_nom_27C"]),
                note=f"starved line, {len(SEEDS)} fixed seeds, worst tap of both edges")
    assert mc["seeds_ok"] == len(SEEDS)
    assert 0 < mc["tap_dnl_rms_taps"] and DNL.holds(mc["tap_dnl_rms_taps"])
    assert any(f["quantity"] == "tap_dnl_rms" for f in rep["figures"])


def _fault_dnl(rep, out, device):
    kit = get_kit(rep["kit"])
    c = kit.typical()
    v_mc = rep["corners"][c.name]["mc"]["vctrl_v"]  # the lock point on the mismatch models
    job = lb.mc_job(kit, starved, c, v_mc, SEEDS, transform=lambda t: damage.halve_starving(t, FAULT_STAGE, device),
                    tag=f"_fault{device}")
    job[5]["folder"] = out / "sim" / f"fault_{device}"
    done, failed = runner.run_jobs([job], title="fault")
    assert not failed
    d = lb.tap_dnl(lb.read_mc(list(done.values()), SEEDS))
    print(f"{kit.name}: {device} halved: tap DNL {d['tap_dnl_rms_taps']} (tap {d['tap_dnl_worst_tap']}, "
          f"{d['tap_dnl_edge']}; rise {d['rise_tap_dnl_rms_taps']}, fall {d['fall_tap_dnl_rms_taps']}), "
          f"clean {rep['corners'][c.name]['mc']['tap_dnl_rms_taps']}")
    return d


def test_planted_fault_half_starving_device_fails_dnl(char, gate):
    rep, out = char
    dev = FAULT_DEVICES[rep["kit"]]
    d = _fault_dnl(rep, out, dev)
    if rep["kit"] != "sky130":
        # SKY130's fault is planted in the extracted line (tests/test_line_coverage.py), the level
        # the gate counts; a schematic record beside it would only stand against that one
        gate.fault("starving_device_halved", rep["kit"], "spec", not DNL.holds(d["tap_dnl_rms_taps"]),
                   level="schematic", detail=f"{dev} of stage {FAULT_STAGE} halved: tap DNL "
                                             f"{d['tap_dnl_rms_taps']} (tap {d['tap_dnl_worst_tap']}, "
                                             f"{d['tap_dnl_edge']} edge)")
    assert d["tap_dnl_worst_tap"] == FAULT_STAGE and d["tap_dnl_edge"] == FAULT_EDGE[dev]
    assert not DNL.holds(d["tap_dnl_rms_taps"])
    # caught with 10 % to spare (8 seeds: SKY130 0.358, SG13G2 0.386 tap): a fault caught by a
    # hair at 8 seeds may slip through at the study's 40 (SG13G2 MPS2 before issue 3: 0.29-0.31)
    assert d["tap_dnl_rms_taps"] > 1.1 * DNL.a
    # the other edge does not see it (for MNS2: what the rising-edge-only check missed)
    other = "rise" if FAULT_EDGE[dev] == "fall" else "fall"
    assert DNL.holds(d[f"{other}_tap_dnl_rms_taps"])


# the kit's planted device runs in CI (above); SG13G2's item is listed (schematic level only)
@pytest.mark.slow("sg13g2:starving_device_halved",
                  short="tests/test_starved.py::test_planted_fault_half_starving_device_fails_dnl")
@pytest.mark.parametrize("device", ["MNS1", "MPS1", "MNS2", "MPS2"])
def test_planted_fault_other_starving_devices(char, device):
    """Every starving device shows on its own edge and stage, and more than twice the clean
    line's DNL; the kit's planted one fails the check (see FAULT_DEVICES)."""
    rep, out = char
    d = _fault_dnl(rep, out, device)
    e = FAULT_EDGE[device]
    assert d[f"{e}_tap_dnl_worst_tap"] == FAULT_STAGE
    clean = rep["corners"][get_kit(rep["kit"]).typical().name]["mc"]["tap_dnl_rms_taps"]
    assert d[f"{e}_tap_dnl_rms_taps"] > 2 * clean
    if device == FAULT_DEVICES[rep["kit"]]:
        assert not DNL.holds(d["tap_dnl_rms_taps"])


def test_loop_closed_on_the_measured_line(char, gate):
    """The main job's loop step on this characterisation: filter and pump designed from the
    measured Kvcdl, the calibrated behavioural loop at each corner; every figure goes to the
    gate, which holds the whole table. Then the loop's planted faults on the same line."""
    from retap import runcfg
    from retap.loop.behavioural import LoopParams, simulate
    from retap.spec.check import check
    from retap.study.main import close_loop, line_model, results
    rep, _ = char
    run = runcfg.from_dict({"kit": rep["kit"], "corners": CI_CORNERS[rep["kit"]], "seeds": SEEDS})
    loop = close_loop(rep, run.t_ref_s)
    res = results(run, rep, loop)
    gate.results(res)
    assert {v.quantity for v in check(res, only_measured=True)} >= {
        "lock_time", "static_phase_error", "tracking_jitter_pp", "period_step_relock", "tap_delay"}

    d, tt = loop["design"], get_kit(rep["kit"]).typical().name
    m = line_model(rep["corners"][tt])
    lc = loop["corners"][tt]  # the drawn pump's currents measured at tt

    def figs(c_filter_f=d["c_filter_f"], fault=None, **kw):
        p = LoopParams(c_filter_f, lc["icp_a"], lc["icp_acq_a"], rep["corners"][tt]["vdd_v"], run.t_ref_s, **kw)
        p = fault(p) if fault else p
        # long enough for the drawn pump's slow start-up (~27 us on SKY130) to show its lock
        return simulate(m, p, cycles=int(4 * 20e-6 / run.t_ref_s)).figures

    good = figs()
    halved = figs(c_filter_f=d["c_filter_f"] / 2)
    ratio = halved["jitter_pp_s"] / good["jitter_pp_s"]
    gate.fault("filter_cap_halved", rep["kit"], "spec", 1.6 <= ratio <= 2.4, level="behavioural",
               detail=f"behavioural loop on the measured line: Jpp {good['jitter_pp_s']*1e12:.3g} -> "
                      f"{halved['jitter_pp_s']*1e12:.3g} ps (x{ratio:.2f})")
    opened = figs(fault=damage.pump_opened)
    lock_row = [r for r in check({"kit": rep["kit"], "figures": [
        {"quantity": "lock_time", "corner": tt, "value": opened["lock_time_s"] * 1e6 if opened["locked"] else None}]},
        only_measured=True)]
    gate.fault("pump_to_filter_opened", rep["kit"], "spec", lock_row[0].status == "FAIL", level="behavioural",
               detail=f"behavioural loop, pump open: locked={opened['locked']}, lock_time row {lock_row[0].status}")
    assert good["locked"] and 1.6 <= ratio <= 2.4
    assert not opened["locked"] and lock_row[0].status == "FAIL"


def test_line_structure_and_size_errors(gate):
    """No simulator: the 32-tap line has its stages, dummies, segments and pins; bad sizes are refused."""
    from retap.cells import interp, line
    from retap.cells.base import netlist
    from retap.errors import InputError

    for name in KITS:
        kit = get_kit(name)
        ln = line.line(kit, starved)
        stages = [i for i in ln.instances if i.cell.name == "starved_stage"]
        segs = [i for i in ln.instances if i.cell.name == "interp_segment"]
        assert len([i for i in stages if i.name.startswith("S")]) == 32 and len(stages) == 36
        assert len(segs) == 35  # every stage output to the next, dummies included
        assert ln.pins[:5] == ("inp", "out", "vctrl", "vdd", "vss") and ln.pins[-1] == "sub127"
        # every active tap node is loaded by two segments and drives exactly one stage
        for k in range(32):
            assert sum(f"t{k}" in i.nets for i in segs) == 2
            assert sum(i.nets[0] == f"t{k}" for i in stages) == 1
        text = netlist(kit, ln)
        assert kit.devices["res"] in text and text.count(".subckt") == 4
        with pytest.raises(InputError):
            starved.stage(kit, wxx=1.0)
        with pytest.raises(InputError):
            interp.segment(kit, rw=0.5 if name == "sky130" else 0.35)
        gate.item("part.interp_resistors", name, kit.devices["res"] in text and kit.res["device"] == kit.devices["res"],
                  detail=f"interpolator strings of {kit.devices['res']}")


# Sub-tap spread the schematic line may show, per kit. SG13G2's split is fitted to its schematic
# (+-0.3 sub). SKY130's is fitted to the *extracted* line since issue 16 (retap/cells/interp.py:
# worst 0.51 sub there, the floor of any split on that string; held in
# tests/test_line_coverage.py), and the schematic, without the string's wiring and junctions,
# bunches the other way (tt 25.5/39.8/51.8/78.2 ps, 0.61 sub): there the sub-taps need only stay
# in order.
SUBTAP_SCHEMATIC_MAX = {"sky130": None, "sg13g2": 0.3}


def _subtaps_ok(rep):
    lim = SUBTAP_SCHEMATIC_MAX[rep["kit"]]
    for c, d in rep["corners"].items():
        print(rep["kit"], c, d["subtap_spacing_in_tap_ps"], d["subtap_dnl_max_sub"])
        assert min(d["subtap_spacing_in_tap_ps"]) > 0, (c, d["subtap_spacing_in_tap_ps"])
        if lim is not None:
            assert 0 < d["subtap_dnl_max_sub"] <= lim, (c, d["subtap_dnl_max_sub"], d["subtap_spacing_in_tap_ps"])


def test_subtap_dnl_within_limit(char):
    """The default interpolator (interp.WEIGHTED split, what both layouts draw) in the 32-tap
    line at lock, at CI's corners: the four sub-taps of a tap in order and within
    SUBTAP_SCHEMATIC_MAX (the equal string bunched to ~100/51/27/14 ps, worst ~1.1-1.3 sub)."""
    _subtaps_ok(char[0])


def test_subtap_dnl_within_limit_at_short_corners(ranged):
    """The same at the three short corners (the long form)."""
    _subtaps_ok(ranged[0])


@pytest.mark.tools("ngspice")
def test_a_monte_carlo_deck_reads_in_its_window_what_a_longer_one_read(tmp_path, monkeypatch):
    """Issue 31's cut of the Monte Carlo window (linebench.MC_WINDOW_TAPS 2.0 -> 1.5) changes
    no tap: one seed of the SKY130 schematic line at tt at 12 % of vdd (about 145 ps a tap) in the
    old window and the new reads the same crossing times on both edges."""
    kit = get_kit("sky130")
    c = kit.typical()
    v = round(0.12 * kit.vdd(c.supply), 5)

    def taps(window):
        monkeypatch.setattr(lb, "MC_WINDOW_TAPS", window)
        job = lb.mc_job(kit, starved, c, v, [1], tag=f"_window{window}")
        job[5]["folder"] = tmp_path / f"w{window}"
        done, failed = runner.run_jobs([job], title=f"window {window}", quiet=True)
        assert not failed
        (res,) = done.values()
        return job[3]["points"][0]["tstop"], {e: lb.read_mc([res], [1], e)[0] for e in lb.EDGES}

    t_new, new = taps(1.5)
    t_old, old = taps(2.0)
    assert t_new < t_old - 3e-9  # the cut is real: more than 3 ns of transient less
    for e in lb.EDGES:
        assert np.all(np.isfinite(new[e])) and new[e].size == lb.N_TAPS
        print(e, f"mean tap {new[e].mean() * 1e12:.1f} ps")
        # the same steps: equal to far below the 0.5 % the issue allows (a tap moved by a
        # different step would differ by about a femtosecond or more)
        np.testing.assert_allclose(new[e], old[e], rtol=1e-6, atol=0)
