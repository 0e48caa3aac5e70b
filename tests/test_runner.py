"""The simulation runner on real ngspice: measurements, failures, mismatch, speed."""
from __future__ import annotations

import math

import numpy as np
import pytest

from retap.benches import linebench as lb
from retap.benches import runner
from retap.cells import starved
from retap.cells.base import Cell, Device, netlist
from retap.errors import SimulationError
from retap.kits import get_kit

KITS = ("sky130", "sg13g2")
needs_ngspice = pytest.mark.tools("ngspice")


def test_parse_output_groups_points_and_repeats():
    text = "junk\nx = 1.5e-9\n@point 0\nd  =  2e-12 extra\n@point 1\nd = 3e-12\nTotal analysis time (seconds) = 0.5\n"
    values, points = runner.parse_output(text)
    assert values["x"] == 1.5e-9 and values["d"] == [2e-12, 3e-12]
    assert points == {"0": {"d": 2e-12}, "1": {"d": 3e-12}}
    assert values["analysis_s"] == 0.5


def _pair(kit, w=4.0, l=4.0) -> Cell:
    devs = (Device("M1", "nmos", ("g1", "g1", "vss", "vss"), w, l), Device("M2", "nmos", ("g2", "g2", "vss", "vss"), w, l))
    return Cell("mmpair", ("g1", "g2", "vss"), devs)


def _pair_ctx(kit, seeds):
    return dict(netlist=netlist(kit, _pair(kit), mismatch=True), cell="mmpair", i_bias="10u", seeds=seeds)


@needs_ngspice
@pytest.mark.parametrize("kit_name", KITS)
def test_failed_measurement_and_missing_model_raise(kit_name, tmp_path):
    kit = get_kit(kit_name)
    ctx = dict(title="t", netlist=netlist(kit, _pair(kit)).replace(kit.devices["nmos"], "no_such_model"),
               cell="mmpair", i_bias="10u", seeds=[1])
    with pytest.raises(SimulationError) as e:
        runner.run(kit, "mismatch_pair.spice.j2", ctx, kit.typical(), name="t_missing", folder=tmp_path / "a",
                   mismatch=True, expect=("dvgs",))
    assert e.value.corner == "tt_nom_27C" and e.value.line
    # A measurement the deck never prints is a failure, not a silent NaN.
    with pytest.raises(SimulationError, match="measurement nothere failed"):
        runner.run(kit, "mismatch_pair.spice.j2", _pair_ctx(kit, [1]), kit.typical(), name="t_meas",
                   folder=tmp_path / "b", mismatch=True, expect=("dvgs", "nothere"))


@needs_ngspice
@pytest.mark.parametrize("kit_name", KITS)
def test_mismatch_per_instance_with_kit_sigma_and_reproducible(kit_name, tmp_path):
    """Check: 30 seeds of two identical diode-connected 4x4 um NMOS at 10 uA. Their gate-voltage
    difference is nonzero, differs from seed to seed, repeats bit for bit with the same seeds,
    and its standard deviation is within 0.6 .. 1.6 x sqrt(2) * avt / sqrt(W L) (the kit's
    documented Vth mismatch; the band holds the 30-sample estimate error and SKY130's
    small-geometry factor, 1.04 at 4x4 um)."""
    kit = get_kit(kit_name)
    seeds = list(range(1, 31))
    r1 = runner.run(kit, "mismatch_pair.spice.j2", _pair_ctx(kit, seeds), kit.typical(), name="t_mm",
                    folder=tmp_path / "a", mismatch=True, expect=("dvgs",))
    r2 = runner.run(kit, "mismatch_pair.spice.j2", _pair_ctx(kit, seeds[:5]), kit.typical(), name="t_mm",
                    folder=tmp_path / "b", mismatch=True, expect=("dvgs",))
    dv = np.array(r1["dvgs"])
    assert len(dv) == len(seeds)
    assert np.all(dv != 0) and len(set(dv)) == len(dv)
    assert list(dv[:5]) == list(r2["dvgs"])  # same seeds, same draws
    expected = math.sqrt(2) * kit.mismatch["avt_v_um"]["nmos"] / 4.0
    ratio = dv.std(ddof=1) / expected
    print(f"{kit_name}: sigma(dVgs) {dv.std(ddof=1)*1e3:.3f} mV, kit {expected*1e3:.3f} mV, ratio {ratio:.2f}")
    assert 0.6 < ratio < 1.6


@needs_ngspice
@pytest.mark.parametrize("kit_name", KITS)
def test_sweep_reports_each_corner_and_line_speed(kit_name, capsys):
    """An 8-tap line (with dummies and interpolator) for two reference periods at each
    short-form corner, side by side; prints the simulated ns per wall second. (The sweep and its
    report are what is tested: the 32-tap line's speed is make bench-speed's.)"""
    kit = get_kit(kit_name)
    vdd_frac = 0.6
    periods = 2

    def ctx(c):
        vdd = kit.vdd(c.supply)
        pts = [dict(vctrl=vdd_frac * vdd, vdd=vdd, tstop=periods * lb.T_REF_S, i_from=(periods - 1) * lb.T_REF_S)]
        return lb.context(kit, starved, pts, n_taps=8)

    done, failed = runner.sweep(kit, lb.TEMPLATE, kit.corner_set("short"), ctx, name="t_speed")
    out = capsys.readouterr().out
    assert not failed and len(done) == 3
    assert out.count("ok") >= 3 and "wall" in out
    for name, r in done.items():
        sim_ns = periods * lb.T_REF_S * 1e9
        print(f"{kit_name} {name}: {sim_ns / r.wall_s:.2f} ns/s wall ({sim_ns / r['analysis_s']:.2f} ns/s analysis), "
              f"I {-r.points['0']['iavg']*1e3:.3f} mA")
        assert r.points["0"]["iavg"] < 0 and r["analysis_s"] > 0


def test_tap_dnl_takes_the_worse_edge():
    """A stage slow on its falling edge only (an NMOS starver of the second inverter) must show,
    although its rising-edge delays are clean."""
    rng = np.random.default_rng(1)
    rise = 195e-12 * (1 + 0.02 * rng.standard_normal((8, 32)))
    fall = 195e-12 * (1 + 0.02 * rng.standard_normal((8, 32)))
    fall[:, 10] += 70e-12
    d = lb.tap_dnl({"rise": rise, "fall": fall})
    assert d["tap_dnl_edge"] == "fall" and d["tap_dnl_worst_tap"] == 10 and d["tap_dnl_rms_taps"] > 0.3
    assert d["rise_tap_dnl_rms_taps"] < 0.1
    assert lb.tap_dnl(rise)["tap_dnl_rms_taps"] == d["rise_tap_dnl_rms_taps"]


def test_workers_cap_from_environment(monkeypatch):
    monkeypatch.setenv("RETAP_WORKERS", "2")
    assert runner.workers() == min(2, len(__import__("os").sched_getaffinity(0)))
    monkeypatch.setenv("RETAP_WORKERS", "")
    assert runner.workers() >= 1


def _mm_job(kit, seeds, folder):
    return (folder.name, kit, "mismatch_pair.spice.j2", _pair_ctx(kit, seeds), kit.typical(),
            dict(name="t_cache", folder=folder, mismatch=True, expect=("dvgs",)))


@needs_ngspice
def test_result_cache_serves_identical_decks_only(tmp_path, monkeypatch):
    """Same deck text in another folder: read back, not simulated, same figures. Another seed
    list, RETAP_SIM_CACHE=0, or a deck that writes a file: simulated."""
    monkeypatch.setenv("RETAP_SIM_CACHE_DIR", str(tmp_path / "cache"))
    kit = get_kit("sky130")
    _, k, t, ctx, c, kw = _mm_job(kit, [1, 2], tmp_path / "a")
    first = runner.run(k, t, ctx, c, **kw)
    again = runner.run(k, t, ctx, c, **{**kw, "folder": tmp_path / "b"})
    assert not first.cached and again.cached
    assert again.values == first.values and again.wall_s == first.wall_s
    assert "served from cache" in (tmp_path / "b" / "cache_key").read_text()
    assert runner.cache_stats() == {"stored": 1, "hits": 1, "saved_s": round(first.wall_s, 1)}
    other = runner.run(k, t, _pair_ctx(kit, [1, 3]), c, **{**kw, "folder": tmp_path / "c"})
    assert not other.cached and other["dvgs"][0] == first["dvgs"][0] and other["dvgs"][1] != first["dvgs"][1]
    monkeypatch.setenv("RETAP_SIM_CACHE", "0")
    assert not runner.run(k, t, ctx, c, **{**kw, "folder": tmp_path / "d"}).cached
    monkeypatch.setenv("RETAP_SIM_CACHE", "1")
    assert runner.cache_key("/bin/true", "x\n.control\nwrite out.raw v(a)\n.endc\n", "", {}) is None
    # the kit's model files enter the key by identity, though the deck holds only their paths
    lib = tmp_path / "m.lib"
    lib.write_text("* a\n")
    k1 = runner.cache_key("/bin/true", f".lib {lib} tt\n", "", {})
    lib.write_text("* a changed model\n")
    assert k1 != runner.cache_key("/bin/true", f".lib {lib} tt\n", "", {})


@needs_ngspice
def test_result_cache_one_run_for_simultaneous_requests(tmp_path, monkeypatch):
    """Four processes ask for the same deck at once: one simulates, three wait and read it."""
    monkeypatch.setenv("RETAP_SIM_CACHE_DIR", str(tmp_path / "cache"))
    kit = get_kit("sky130")
    jobs = [_mm_job(kit, [4, 5], tmp_path / f"p{i}") for i in range(4)]
    done, failed = runner.run_jobs(jobs, title="cache", quiet=True, max_workers=4)
    assert not failed and sorted(r.cached for r in done.values()) == [False, True, True, True]
    assert len({tuple(r["dvgs"]) for r in done.values()}) == 1


def test_singular_matrix_is_fatal_unless_stepping_recovers():
    recovered = "Warning: singular matrix:  check node n.x1.nr1#i2\n\nNote: Starting dynamic gmin stepping\n" \
                "Note: Dynamic gmin stepping completed\ntr_out = 1e-9\n"
    assert runner.fatal_line(recovered) is None
    stuck = "Warning: singular matrix:  check node n.x1.nr1#i2\n\nNote: Starting dynamic gmin stepping\n" \
            "Warning: Dynamic gmin stepping failed\nError: Transient op failed, timestep too small\n"
    assert "singular matrix" in runner.fatal_line(stuck)
    assert "Timestep too small" in runner.fatal_line("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")


def test_operating_point_failure_is_retried_once_with_a_shunt(tmp_path, monkeypatch):
    """A deck that stops on "Transient op failed, timestep too small" runs once more with a 1 Tohm
    shunt on every node (SG13G2 at -40 C); the retried deck is what the result comes from, the
    folder says so, and a deck that fails again (or has its shunt already) is reported."""
    from retap.benches import runner
    kit = get_kit("sky130")
    monkeypatch.setenv("RETAP_SIM_CACHE", "0")
    monkeypatch.setattr(runner.shutil, "which", lambda exe: "/bin/true")
    decks = []

    def fake(exe, deck, folder, env, name, corner):
        text = deck.read_text()
        decks.append(text)
        if "rshunt=1e12" in text:
            return "x = 1.5\n", "", 0, 0.1, False
        return "Error: Transient op failed, timestep too small\n", "", 1, 0.1, False
    monkeypatch.setattr(runner, "_simulate", fake)
    ctx = {"options": "reltol=1e-3", "netlist": "R1 a 0 1k", "title": "t"}
    text = "* t\n{{ models }}\n.option reltol=1e-3 method=gear\nR1 a 0 1k\n.control\nquit\n.endc\n.end\n"
    (tmp_path / "t.j2").write_text(text)
    monkeypatch.setattr(runner, "_ENV", runner.jinja2.Environment(loader=runner.jinja2.FileSystemLoader(str(tmp_path))))
    r = runner.run(kit, "t.j2", ctx, kit.typical(), name="retry", folder=tmp_path / "run")
    assert r.values["x"] == 1.5 and len(decks) == 2
    assert r.shunted  # its figures are qualified (shunt_marked)
    assert ".option reltol=1e-3 method=gear rshunt=1e12" in decks[1] and "rshunt" not in decks[0]
    assert "retried" in (tmp_path / "run" / "retried.txt").read_text()
    assert runner.with_rshunt(decks[1]) is None
    assert ".option rshunt=1e12\n.control" in runner.with_rshunt("* t\nR1 a 0 1\n.control\n.endc\n")
    decks.clear()
    monkeypatch.setattr(runner, "_simulate", lambda *a: ("Error: Transient op failed, timestep too small\n", "", 1,
                                                         0.1, False))
    with pytest.raises(SimulationError, match="timestep too small"):
        runner.run(kit, "t.j2", ctx, kit.typical(), name="retry2", folder=tmp_path / "run2")


def _fake_ngspice(tmp_path, monkeypatch):
    """An `ngspice` first on PATH that prints a value and then ends as the deck's first line says:
    'exit 0', 'exit 1' or 'signal' (killed by SIGSEGV after printing, exit -11 to Python)."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    exe = bin_dir / "ngspice"
    exe.write_text("#!/bin/sh\n"
                   "[ \"$1\" = -v ] && { echo 'ngspice-fake'; exit 0; }\n"
                   "echo 'x = 1.5'\n"
                   "case \"$(head -n 1 \"$2\")\" in\n"
                   "  *signal*) kill -SEGV $$ ;;\n"
                   "  *'exit 1'*) exit 1 ;;\n"
                   "esac\n"
                   "exit 0\n")
    exe.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}:{__import__('os').environ['PATH']}")
    monkeypatch.setenv("RETAP_SIM_CACHE_DIR", str(tmp_path / "cache"))
    (tmp_path / "t.j2").write_text("* {{ end }}\n{{ models }}\nR1 a 0 1k\n.control\nquit\n.endc\n.end\n")
    monkeypatch.setattr(runner, "_ENV", runner.jinja2.Environment(loader=runner.jinja2.FileSystemLoader(str(tmp_path))))


def test_a_signal_or_a_nonzero_exit_fails_whatever_was_printed(tmp_path, monkeypatch):
    """ngspice that printed its value and then exited 1, or was killed by a signal: the run
    fails, and neither is stored in the result cache (nor served from an entry that says so);
    exit 0 with the same printout passes and is stored."""
    kit = get_kit("sky130")
    _fake_ngspice(tmp_path, monkeypatch)
    cache = tmp_path / "cache"
    for end, why in (("exit 1", "exit status 1"), ("signal", "killed by signal 11")):
        for attempt in range(2):  # the second would be served from the cache if the first were stored
            with pytest.raises(SimulationError, match=why):
                runner.run(kit, "t.j2", {"end": end}, kit.typical(), name="t_rc", folder=tmp_path / f"{end}{attempt}",
                           expect=("x",))
        assert not list(cache.glob("*.json"))
    ok = runner.run(kit, "t.j2", {"end": "exit 0"}, kit.typical(), name="t_rc", folder=tmp_path / "ok", expect=("x",))
    assert ok["x"] == 1.5 and not ok.cached and len(list(cache.glob("*.json"))) == 1
    # an entry stored with a failed exit (by an older runner) is checked again when read
    (entry,) = cache.glob("*.json")
    entry.write_text(entry.read_text().replace('"rc": 0', '"rc": -11'))
    with pytest.raises(SimulationError, match="killed by signal 11"):
        runner.run(kit, "t.j2", {"end": "exit 0"}, kit.typical(), name="t_rc", folder=tmp_path / "ok2", expect=("x",))


def test_a_deck_with_rshunt_gives_a_shunted_result_whose_figures_never_count(tmp_path, monkeypatch):
    """rshunt on an .option line (the retry's, or the deck's own) or as a control command marks
    the result; a comment naming it does not. Its figures' sources carry the qualifier, which the
    gate never counts at sign-off."""
    from retap.spec.gate import signs_off
    kit = get_kit("sky130")
    _fake_ngspice(tmp_path, monkeypatch)
    monkeypatch.setenv("RETAP_SIM_CACHE", "0")
    decks = {"own": "* exit 0\n{{ models }}\n.option reltol=1e-3 rshunt=1e12\n.end\n",
             "control": "* exit 0\n{{ models }}\n.control\noption rshunt = 1e12\nquit\n.endc\n.end\n",
             "comment": "* exit 0 (no rshunt=1e12 here)\n{{ models }}\n* .option rshunt=1e12\n.end\n"}
    for k, text in decks.items():
        (tmp_path / f"{k}.j2").write_text(text)
    got = {k: runner.run(kit, f"{k}.j2", {}, kit.typical(), name=f"t_{k}", folder=tmp_path / k).shunted for k in decks}
    assert got == {"own": True, "control": True, "comment": False}
    assert runner.shunt_marked("extracted", True) == "extracted, rshunt"
    assert runner.shunt_marked("schematic", True) == "schematic, rshunt"
    assert runner.shunt_marked("extracted", False) == "extracted"
    assert signs_off("static_phase_error", "extracted") and not signs_off("static_phase_error", "extracted, rshunt")


# -- what each deck cost (issue 31): ngspice's own figures and the process's CPU time -----------
def test_rusage_goes_after_the_last_analysis():
    deck = "* t\nR1 a 0 1\n.control\ntran 1n 10n\nquit\n.endc\n.end\n"
    assert runner.with_rusage(deck) == deck.replace("quit\n", runner.RUSAGE + "\nquit\n")
    no_quit = "* t\n.control\nop\n.endc\n.end\n"
    assert runner.with_rusage(no_quit) == no_quit.replace(".endc\n", runner.RUSAGE + "\n.endc\n")
    two = "* t\n.control\nquit\n.endc\n.control\nop\nquit\n.endc\n"  # the last block's quit only
    assert runner.with_rusage(two) == "* t\n.control\nquit\n.endc\n.control\nop\n" + runner.RUSAGE + "\nquit\n.endc\n"
    assert runner.with_rusage("* t\nR1 a 0 1\n.tran 1n 10n\n.end\n") == "* t\nR1 a 0 1\n.tran 1n 10n\n.end\n"


def test_own_times_read_the_last_total_and_the_set_up():
    out = ("Netlist loading time= 0.5\nNetlist parsing time= 0.25\nTotal analysis time (seconds) = 1.5\n"
           "x = 2\nTotal analysis time (seconds) = 4\n")
    assert runner.own_times(out) == {"analysis_s": 4.0, "setup_s": 0.75}
    assert runner.own_times("x = 2\n") == {"analysis_s": None, "setup_s": None}
    # a Monte Carlo deck: the total starts again with each seed's circuit (mc_source), whether
    # the later seed took longer or shorter; figures of one circuit are cumulative
    for a, b in ((3.0, 5.0), (5.0, 3.0)):
        mc = (f"Circuit: * line\nCircuit: * line\nTotal analysis time (seconds) = {a}\n"
              f"Total analysis time (seconds) = {a + 1}\nCircuit: * line\nTotal analysis time (seconds) = {b}\n")
        assert runner.own_times(mc)["analysis_s"] == pytest.approx(a + 1 + b)
    # the added lines are no measurement
    assert set(runner.parse_output(out)[0]) == {"x", "analysis_s"}


@needs_ngspice
def test_a_simulated_deck_leaves_its_cost_with_its_test_and_a_cached_one_none(tmp_path, monkeypatch):
    import json
    monkeypatch.setenv("RETAP_SIM_CACHE_DIR", str(tmp_path / "cache"))
    monkeypatch.setenv(runner.COST_LOG, str(tmp_path / "costs"))
    kit = get_kit("sky130")
    _, k, t, ctx, c, kw = _mm_job(kit, [1, 2], tmp_path / "a")
    runner.run(k, t, ctx, c, **kw)
    runner.run(k, t, ctx, c, **{**kw, "folder": tmp_path / "b"})  # served from the cache
    (rec,) = [json.loads(p.read_text()) for p in (tmp_path / "costs").glob("*.json")]
    assert rec["test"].endswith("test_a_simulated_deck_leaves_its_cost_with_its_test_and_a_cached_one_none")
    # an operating-point deck: ngspice prints its set-up times, and no total analysis time
    assert rec["cpu_s"] > 0 and rec["wall_s"] >= rec["setup_s"] > 0 and rec["analysis_s"] is None


def test_costs_per_test_sum_and_sort_costliest_first_in_either_order(tmp_path):
    import json
    import conftest
    recs = [("t_a", 1.0, 0.5, 0.2), ("t_b", 5.0, 4.0, 0.5), ("t_a", 2.0, None, None)]
    for order in (recs, recs[::-1]):
        d = tmp_path / f"o{order is recs}"
        d.mkdir()
        for i, (t, cpu, an, su) in enumerate(order):
            (d / f"{i}.json").write_text(json.dumps({"test": t, "deck": "x", "corner": "tt", "wall_s": cpu,
                                                     "cpu_s": cpu, "analysis_s": an, "setup_s": su}))
        rows = conftest.ngspice_costs(d)
        assert [r["test"] for r in rows] == ["t_b", "t_a"]
        a = rows[1]
        assert (a["decks"], a["cpu_s"], a["analysis_s"], a["unreported"]) == (2, 3.0, 0.5, 1)
        text = "\n".join(conftest.format_costs(rows))
        assert "3 decks, 8 s CPU" in text and "1 deck(s) printed no analysis or set-up time" in text
    (tmp_path / "bad").mkdir()
    (tmp_path / "bad" / "x.json").write_text("{not json")
    with pytest.raises(json.JSONDecodeError):
        conftest.ngspice_costs(tmp_path / "bad")


def test_cpu_per_test_sorts_costliest_first_in_either_order_and_counts_child_programs(tmp_path):
    import json
    import subprocess
    import conftest
    recs = [{"test": "t_a", "cpu_s": 2.0, "wall_s": 2.0}, {"test": "t_b", "cpu_s": 7.0, "wall_s": 3.0}]
    for order in (recs, recs[::-1]):
        d = tmp_path / f"o{order is recs}"
        d.mkdir()
        (d / "1.jsonl").write_text("".join(json.dumps(r) + "\n" for r in order))
        rows = conftest.cpu_costs(d)
        assert [r["test"] for r in rows] == ["t_b", "t_a"]
        text = "\n".join(conftest.format_cpu(rows))
        assert "9 s CPU in all, 5 s wall" in text and text.index("t_b") < text.index("t_a")
    (tmp_path / "bad").mkdir()
    (tmp_path / "bad" / "x.jsonl").write_text("{not json\n")
    with pytest.raises(json.JSONDecodeError):
        conftest.cpu_costs(tmp_path / "bad")
    # a program the test runs is counted once it has been waited for
    before = conftest._cpu_now()
    subprocess.run(["python3", "-c", "x = sum(i * i for i in range(3_000_000))"], check=True)
    assert conftest._cpu_now() - before > 0.05
