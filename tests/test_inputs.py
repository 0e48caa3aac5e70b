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


def test_short_set_has_the_extremes():
    run = runcfg.load(CASES / "sky130_short.yaml")
    assert [run.vdd(c) for c in run.corners] == [1.8, 1.62, 1.98]
    assert run.kit.corner_set("short") == run.corners


BAD = [
    ({"kit": "gf180"}, "kit", "sky130, sg13g2"),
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
