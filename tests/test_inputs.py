"""Every wrong input stops with one message naming the field and the allowed values, exit 2."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

from retap import runcfg
from retap.errors import InputError
from retap.util import write_atomic

CASES = Path(__file__).parent / "cases"


@pytest.mark.parametrize("name", ["sky130_typical.yaml", "sg13g2_typical.yaml", "sky130_short.yaml",
                                  "sg13g2_full.yaml"])
def test_default_runs_load(name):
    run = runcfg.load(CASES / name)
    assert run.f_ref_hz == 160e6 and run.seeds


def test_full_set_is_45_corners():
    run = runcfg.load(CASES / "sg13g2_full.yaml")
    assert len(run.corners) == 45 and len(set(run.corners)) == 45 and len(run.seeds) == 40


def test_short_set_has_the_extremes(gate):
    run = runcfg.load(CASES / "sky130_short.yaml")
    assert [run.vdd(c) for c in run.corners] == [1.8, 1.62, 1.98]
    # the brief's inputs: a reference clock, a supply, a corner and a seed list
    assert run.f_ref_hz == 160e6 and run.vdd_nominal_v == 1.8 and run.corners and run.seeds
    gate.item("run.inputs", "-", True, detail="run descriptions give f_ref_hz, supply, corners and seeds; "
                                              "bad input exits 2 naming the field")
    assert run.kit.corner_set("short") == run.corners


BAD = [
    ({"kit": "nokit"}, "kit", "sky130, sg13g2"),
    ({"cell": "ring"}, "cell", "starved, diff, regulated"),
    ({"colour": "red"}, "colour", "kit"),
    ({"f_ref_hz": -160e6}, "f_ref_hz", "> 0"),
    ({"f_ref_hz": 0}, "f_ref_hz", "> 0"),
    ({"f_ref_hz": "fast"}, "f_ref_hz", "Hz"),
    ({"supply": {"nominal_v": 2.5}}, "supply.nominal_v", "1.98"),
    ({"kit": "sg13g2", "supply": {"nominal_v": 1.8}}, "supply.nominal_v", "1.32"),
    ({"supply": {"tolerance": 0.9}}, "supply.tolerance", "0..0.5"),
    ({"supply": {"volts": 1.8}}, "supply.volts", "nominal_v"),
    ({"seeds": []}, "seeds", "non-empty"),
    ({"seeds": [1, -2]}, "seeds", "integers"),
    ({"corners": [{"process": "tf"}]}, "corners.process", "tt, ss, ff, sf, fs"),
    ({"corners": [{"supply": "max"}]}, "corners.supply", "nom, low, high"),
    ({"corners": [{"temp_c": 85}]}, "corners.temp_c", "-40, 27, 125"),
    ({"corners": "nightly"}, "corners", "typical, short, full"),
    ({"corners": []}, "corners", "at least one"),
]


@pytest.mark.parametrize("d,field,allowed", BAD)
def test_bad_input_names_field(d, field, allowed):
    with pytest.raises(InputError) as e:
        runcfg.from_dict(d)
    assert e.value.field == field and allowed in str(e.value)


def run_cli(*args, env=None):
    return subprocess.run([sys.executable, "-m", "retap", *args], capture_output=True, text=True,
                          env=env, cwd=Path(__file__).parent.parent)


@pytest.mark.parametrize("d,field,allowed", BAD[:6])
def test_cli_exit_2(tmp_path, d, field, allowed):
    import yaml
    f = tmp_path / "run.yaml"
    f.write_text(yaml.safe_dump(d))
    r = run_cli("validate", str(f))
    assert r.returncode == 2
    err = r.stderr.strip().splitlines()
    assert len(err) == 1 and field in err[0] and allowed in err[0]


def test_missing_file_and_bad_yaml(tmp_path):
    r = run_cli("validate", str(tmp_path / "none.yaml"))
    assert r.returncode == 2 and "does not exist" in r.stderr
    (tmp_path / "bad.yaml").write_text("kit: [sky130\n")
    r = run_cli("validate", str(tmp_path / "bad.yaml"))
    assert r.returncode == 2 and "not valid YAML" in r.stderr


def test_missing_pdk_root():
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    r = run_cli("doctor", env=env)
    assert r.returncode == 2 and "PDK_ROOT" in r.stderr


def test_missing_tool(tmp_path):
    env = dict(os.environ, PATH=str(tmp_path))  # no ngspice on this PATH
    r = subprocess.run([sys.executable, "-m", "retap", "doctor"], capture_output=True, text=True,
                       env=env, cwd=Path(__file__).parent.parent)
    assert r.returncode == 2 and "ngspice" in r.stderr


LOOP_OK = {"--t-ref": "6.25e-9", "--icp": "1e-6", "--c-filter": "1e-10", "--kvcdl": "2e-9"}
FILTER_OK = {"--kit": "sky130", "--kvcdl": "2e-9", "--icp": "1e-7"}
NOT_POSITIVE = ["0", "-1", "nan", "inf"]


def _argv(ok: dict, **override) -> list[str]:
    return [f"{k}={v}" for k, v in {**ok, **override}.items()]  # --x=-1: argparse takes it as a value


@pytest.mark.parametrize("value", NOT_POSITIVE)
@pytest.mark.parametrize("flag", ["--t-ref", "--icp", "--c-filter", "--kvcdl", "--vdd"])
def test_loop_refuses_a_bad_number(flag, value):
    """`loop` printed negative figures from a negative period and exited 0: every input that must
    be positive and finite stops with one line naming it, exit 2."""
    r = run_cli("loop", *_argv(LOOP_OK, **{flag: value}))
    err = r.stderr.strip().splitlines()
    assert r.returncode == 2 and r.stdout == "", r.stdout
    assert len(err) == 1 and flag in err[0] and "finite" in err[0], err


@pytest.mark.parametrize("flag,value", [("--cd", "-1e-15"), ("--cd", "nan"), ("--cd", "inf"), ("--vcont", "-0.1"),
                                        ("--vcont", "1.9"), ("--vcont", "nan")])
def test_loop_refuses_a_bad_charge_sharing_input(flag, value):
    r = run_cli("loop", *_argv(LOOP_OK, **{"--cd": "1e-15", flag: value}))
    err = r.stderr.strip().splitlines()
    assert r.returncode == 2 and len(err) == 1 and flag in err[0], err


@pytest.mark.parametrize("value", NOT_POSITIVE)
@pytest.mark.parametrize("flag", ["--t-ref", "--icp", "--kvcdl", "--charge-per-cycle", "--filter-area-um2",
                                  "--jpp-max", "--lock-max"])
def test_filter_refuses_a_bad_number(flag, value):
    argv = dict(FILTER_OK)
    if flag in ("--charge-per-cycle", "--filter-area-um2"):  # one of the pump/area group only
        del argv["--icp"]
    r = run_cli("filter", *_argv(argv, **{flag: value}))
    err = r.stderr.strip().splitlines()
    assert r.returncode == 2 and r.stdout == "", r.stdout
    assert len(err) == 1 and flag in err[0] and "finite" in err[0], err


@pytest.mark.parametrize("value", ["-1e-9", "nan", "inf"])
def test_filter_refuses_a_bad_delay_span(value):
    r = run_cli("filter", *_argv(FILTER_OK, **{"--delay-span": value}))
    err = r.stderr.strip().splitlines()
    assert r.returncode == 2 and len(err) == 1 and "--delay-span" in err[0], err


def test_good_numbers_still_pass():
    r = run_cli("loop", *_argv(LOOP_OK, **{"--cd": "0", "--vcont": "0"}), "--json")
    assert r.returncode == 0 and r.stderr == "", r.stderr
    r = run_cli("filter", *_argv(FILTER_OK), "--json")
    assert r.returncode == 0 and r.stderr == "", r.stderr


def test_filter_names_a_kit_that_is_not_here():
    r = run_cli("filter", *_argv(FILTER_OK, **{"--kit": "nokit"}))
    assert r.returncode == 2 and "kit" in r.stderr and "sky130, sg13g2" in r.stderr


def test_bad_results_file(tmp_path):
    (tmp_path / "r.json").write_text("{not json")
    r = run_cli("check", str(tmp_path / "r.json"))
    assert r.returncode == 2 and "not valid JSON" in r.stderr
    (tmp_path / "r.json").write_text('{"kit": "sky130", "figures": [{"quantity": "speed", "value": 1}]}')
    r = run_cli("check", str(tmp_path / "r.json"))
    assert r.returncode == 2 and "speed" in r.stderr and "static_phase_error" in r.stderr


def test_atomic_write_leaves_nothing_on_failure(tmp_path):

    target = tmp_path / "results.json"
    with pytest.raises(TypeError):
        write_atomic(target, None)  # fails while writing
    assert list(tmp_path.iterdir()) == []
    write_atomic(target, "ok\n")
    assert target.read_text() == "ok\n" and len(list(tmp_path.iterdir())) == 1


def test_every_verb_has_help():
    from retap.cli import build_parser
    sub = next(a for a in build_parser()._actions if a.dest == "verb")
    for verb in sub.choices:
        r = run_cli(verb, "--help")
        assert r.returncode == 0 and "usage" in r.stdout, verb
