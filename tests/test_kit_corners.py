"""Corners as kit data: every process corner paired with an R model corner, a C model corner and an
extraction corner (Kit.rc_corners), held against the kit files themselves.

Each check is a function that returns its list of problems; the tests hold the real tables (no
problem) and a broken copy (the problem found). Values are read from the kit files, never typed
here, except the brief's supply ends (read from tests/fixtures/brief.md and also written out).
"""
from __future__ import annotations

import ast
import copy
import dataclasses
import operator
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

import retap.util
from retap.cells.base import Cell, Device, netlist
from retap.kits import KITS, Corner, get_kit
from retap.kits import base as kbase

BRIEF = Path(__file__).parent / "fixtures" / "brief.md"
needs_ngspice = pytest.mark.tools("ngspice")  # a missing ngspice fails, naming it
_LIB_LINE = re.compile(r"^\.lib\s+(\S+)\s+(\S+)\s*$", re.I)


# -- reading values from the kit files -------------------------------------------------------------
_OPS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


def _eval(expr: str, names: dict) -> float:
    """A SPICE parameter expression of numbers, names, + - * / and parentheses."""
    def ev(n):
        if isinstance(n, ast.Expression):
            return ev(n.body)
        if isinstance(n, ast.Constant) and isinstance(n.value, (int, float)):
            return float(n.value)
        if isinstance(n, ast.Name):
            if n.id.lower() not in names:
                raise ValueError(f"unknown name {n.id} in {expr!r}")
            return names[n.id.lower()]
        if isinstance(n, ast.UnaryOp) and isinstance(n.op, (ast.USub, ast.UAdd)):
            return -ev(n.operand) if isinstance(n.op, ast.USub) else ev(n.operand)
        if isinstance(n, ast.BinOp) and type(n.op) in _OPS:
            return _OPS[type(n.op)](ev(n.left), ev(n.right))
        raise ValueError(f"cannot evaluate {expr!r}")
    return ev(ast.parse(expr.strip(), mode="eval"))


def _section_params(lines) -> dict:
    """`.param a=1 b=2` lines of a section: lower-case name -> number (numbers only)."""
    out = {}
    for ln in lines:
        if ln.lower().startswith(".param"):
            for name, val in re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)(?=\s|$)", ln[6:]):
                out[name.lower()] = float(val)
    return out


def rc_value(kit, kind: str, corner: str) -> float:
    """The value of an R corner ('res') or C corner ('cap') as the kit file gives it: SKY130's
    `{nominal+corner_factor*delta} + process_mc_factor*MC_PR_SWITCH*...` takes its braces (the
    process Monte Carlo term is off, MC_PR_SWITCH=0) with corner_factor from the kit's own
    section; SG13G2's `.param rsh_rppd = 286.0`, `cap_carea = 1.1*1.5E-15` as written."""
    d = kit.rc_corners[kind]
    path = kit.path(d["file"].format(**{kind: corner}))
    if "section" in d:
        lines = kbase.lib_sections(path)[d["section"].format(**{kind: corner})]
    else:
        lines = [ln.strip() for ln in path.read_text().splitlines()]
    names = {}
    for lib in kit.model["libs"]:  # the parameters the kit's section sets before it (corner_factor=1)
        if "rc_reference" in lib:
            names.update(_section_params(kbase.lib_sections(kit.path(lib["file"]))[lib["rc_reference"].format(mm="")]))
    pat = re.compile(rf"^\.param\s+{re.escape(d['param'])}\s*=\s*(.+)$", re.I)
    for ln in lines:
        m = pat.match(ln)
        if m:
            expr = m.group(1).strip()
            b = re.match(r"^\{([^}]*)\}", expr)
            return _eval(b.group(1) if b else expr, names)
    raise LookupError(f"{d['param']} not in {path}")


# -- the checks ---------------------------------------------------------------------------------------
def check_coverage(kit) -> list[str]:
    """Every process of the kit and every process of the short and full corner sets has a pairing
    naming an R corner and a C corner of the kit, and an extraction corner."""
    pairs, out = kit.rc_corners.get("pairs", {}), []
    wanted = list(kit.processes) + [c.process for w in ("short", "full") for c in kit.corner_set(w)]
    for p in dict.fromkeys(wanted):
        if p not in pairs:
            out.append(f"{kit.name}: process {p} has no pairing")
            continue
        for key in ("res", "cap", "extraction"):
            if not pairs[p].get(key):
                out.append(f"{kit.name}: {p} names no {key} corner")
        for kind in ("res", "cap"):
            if pairs[p].get(kind) not in kit.rc_corners[kind]["corners"]:
                out.append(f"{kit.name}: {p} {kind} corner {pairs[p].get(kind)!r} is not one of "
                           f"{kit.rc_corners[kind]['corners']}")
    return out


def check_sections(kit) -> list[str]:
    """Every `.lib FILE SECTION` that model_lines writes, with and without mismatch, names a file
    that exists and a section in it; every R/C corner's file/section exists; a kit section named
    as the carrier of an R/C pair (rc_section) includes that pair's R and C files."""
    out = []
    for p, pair in kit.rc_corners.get("pairs", {}).items():
        for mm in (False, True):
            try:
                lines = kit.model_lines(Corner(p, "nom", 27.0), mismatch=mm)
            except Exception as exc:  # a made-up section stops model_lines itself
                out.append(f"{kit.name}: {p}{' mismatch' if mm else ''}: model_lines: {exc}")
                continue
            for ln in lines:
                m = _LIB_LINE.match(ln)
                if not m:
                    out.append(f"{kit.name}: {p}: not a .lib line: {ln}")
                elif not Path(m.group(1)).is_file():
                    out.append(f"{kit.name}: {p}: no file {m.group(1)}")
                elif m.group(2) not in kbase.lib_sections(m.group(1)):
                    out.append(f"{kit.name}: {p}: no section {m.group(2)} in {m.group(1)}")
        files = {}
        for kind in ("res", "cap"):
            d = kit.rc_corners[kind]
            path = kit.path(d["file"].format(**{kind: pair[kind]}))
            files[kind] = path
            if not path.is_file():
                out.append(f"{kit.name}: {p}: no {kind} file {path}")
            elif "section" in d and d["section"].format(**{kind: pair[kind]}) not in kbase.lib_sections(path):
                out.append(f"{kit.name}: {p}: no section {d['section'].format(**{kind: pair[kind]})} in {path}")
        for lib in kit.model["libs"]:
            if "rc_section" not in lib or "rc_section" not in pair:
                continue
            sections = kbase.lib_sections(kit.path(lib["file"]))
            name = lib["rc_section"].format(rc_section=pair["rc_section"], mm="")
            if name not in sections:
                out.append(f"{kit.name}: {p}: no section {name} in {lib['file']}")
                continue
            incs = {Path(ln.split()[1]).name for ln in sections[name] if ln.lower().startswith(".include")}
            for kind, path in files.items():
                if path.name not in incs:
                    out.append(f"{kit.name}: {p}: section {name} does not include {path.name}")
    return out


def check_ends(kit) -> list[str]:
    """ss pairs with the R corner of the highest sheet resistance and the C corner of the highest
    density of the kit's corners, ff with the lowest, the others with the corner between."""
    out = []
    for kind in ("res", "cap"):
        vals = {c: rc_value(kit, kind, c) for c in kit.rc_corners[kind]["corners"]}
        hi, lo = max(vals, key=vals.get), min(vals, key=vals.get)
        for p, pair in kit.rc_corners["pairs"].items():
            want = {"ss": hi, "ff": lo}.get(p)
            got = pair[kind]
            if want is not None and got != want:
                out.append(f"{kit.name}: {p} pairs with {kind} {got} ({vals.get(got)}), not {want} ({vals[want]})")
            if want is None and got in (hi, lo):
                out.append(f"{kit.name}: {p} pairs with an end of {kind} ({got}), not the nominal corner")
    return out


def extraction_corners(kit) -> set:
    """The extraction corners the kit offers: Magic's `style NAME variants (...)` of the extract
    section as NAME(variant); klayout-pex: the ITF files named by the pattern."""
    d = kit.rc_corners["extraction"]
    path = kit.path(d["file"])
    if d["tool"] == "magic":
        text = path.read_text(errors="replace")
        extract = text[text.index("\nextract\n"):]
        m = re.search(rf"^\s*style\s+{re.escape(d['style'])}\s+variants\s+(\S+)", extract, re.M)
        return {f"{d['style']}({v})" for v in re.findall(r"\(([^)]*)\)", m.group(1))} if m else set()
    pat = re.compile("^" + re.escape(path.name).replace(re.escape("{extraction}"), r"(.+)") + "$")
    return {m.group(1) for f in path.parent.glob("*") if (m := pat.match(f.name))}


def check_extraction(kit) -> list[str]:
    have = extraction_corners(kit)
    return [f"{kit.name}: {p}: extraction corner {pair['extraction']} not in the kit ({sorted(have)})"
            for p, pair in kit.rc_corners["pairs"].items() if pair["extraction"] not in have]


def brief_supply(kit) -> tuple[float, float]:
    """(nominal V, tolerance) of the brief's supply line for the kit's core devices."""
    line = next(ln for ln in BRIEF.read_text().splitlines() if ln.lstrip("- ").startswith("Supply:"))
    for v, tol, devs in re.findall(r"([\d.]+) V ±(\d+)% \(([^)]*)\)", line):
        if kit.devices["nmos"] in devs:
            return float(v), float(tol) / 100
    raise LookupError(f"no supply for {kit.devices['nmos']} in the brief's line {line!r}")


def check_supply(kit) -> list[str]:
    """The short corners' supply ends are the brief's nominal -/+ its tolerance."""
    v, tol = brief_supply(kit)
    out = []
    for c in kit.corner_set("short"):
        want = round(v * {"nom": 1, "low": 1 - tol, "high": 1 + tol}[c.supply], 6)
        if abs(kit.vdd(c.supply) - want) > 1e-9:
            out.append(f"{kit.name}: {c.name}: vdd {kit.vdd(c.supply)} V, the brief's {want} V")
    return out


CHECKS = (check_coverage, check_sections, check_ends, check_extraction, check_supply)


def broken(kit, process: str, **change):
    """A copy of the kit with one pairing changed."""
    rc = copy.deepcopy(kit.rc_corners)
    rc["pairs"][process].update(change)
    return dataclasses.replace(kit, rc_corners=rc)


@pytest.fixture
def scratch_build(tmp_path, monkeypatch):
    """A broken copy's generated library goes to a scratch build folder, not build/models."""
    monkeypatch.setattr(retap.util, "BUILD", tmp_path)
    return tmp_path


# -- the real tables ----------------------------------------------------------------------------------
@pytest.mark.parametrize("check", CHECKS, ids=lambda f: f.__name__)
@pytest.mark.parametrize("kit_name", list(KITS))
def test_real_tables_have_no_problem(kit_name, check):
    assert check(get_kit(kit_name)) == []


def test_brief_supply_ends_written_out():
    assert [get_kit("sky130").vdd(s) for s in ("low", "high")] == [1.62, 1.98]
    assert [get_kit("sg13g2").vdd(s) for s in ("low", "high")] == [1.08, 1.32]
    assert brief_supply(get_kit("sky130")) == (1.8, 0.1) and brief_supply(get_kit("sg13g2")) == (1.2, 0.1)


def test_ends_read_from_the_kit_files():
    """The values the end check compares (printed: these are what `sources` quotes)."""
    for name in KITS:
        kit = get_kit(name)
        for kind in ("res", "cap"):
            vals = {c: rc_value(kit, kind, c) for c in kit.rc_corners[kind]["corners"]}
            print(name, kind, kit.rc_corners[kind]["param"], vals)
            assert len(set(vals.values())) == 3
    s = get_kit("sky130")
    assert rc_value(s, "res", "high") == pytest.approx(370.0) and rc_value(s, "cap", "low") == pytest.approx(1.78e-15)
    g = get_kit("sg13g2")
    assert rc_value(g, "res", "res_wcs") == 286.0 and rc_value(g, "cap", "cap_wcs") == pytest.approx(1.65e-15)


# -- broken copies: each check finds its fault ------------------------------------------------------
@pytest.mark.parametrize("kit_name", list(KITS))
def test_slow_paired_with_the_low_end_is_rejected(kit_name):
    kit = get_kit(kit_name)
    low = kit.rc_corners["pairs"]["ff"]
    bad = broken(kit, "ss", res=low["res"], cap=low["cap"])
    probs = check_ends(bad)
    assert len(probs) == 2 and all(p.startswith(f"{kit_name}: ss pairs with") for p in probs), probs
    bad = broken(kit, "tt", res=kit.rc_corners["pairs"]["ss"]["res"])
    assert any("tt pairs with an end of res" in p for p in check_ends(bad))


def test_made_up_section_is_rejected(scratch_build):
    g = get_kit("sg13g2")
    probs = check_sections(broken(g, "ss", res="res_xyz"))
    assert any("no section res_xyz" in p for p in probs), probs
    s = get_kit("sky130")
    probs = check_sections(broken(s, "ss", rc_section="qq"))
    assert any("model_lines" in p and "qq" in p for p in probs), probs
    # a real section that carries another R/C pair than the one named
    probs = check_sections(broken(s, "ss", rc_section="ll"))
    assert any("section ll does not include parameters_res_high.spice" in p for p in probs), probs


def test_missing_pairing_and_unknown_corner_are_rejected():
    for name in KITS:
        kit = get_kit(name)
        rc = copy.deepcopy(kit.rc_corners)
        del rc["pairs"]["sf"]
        assert check_coverage(dataclasses.replace(kit, rc_corners=rc)) == [f"{name}: process sf has no pairing"]
        assert any("is not one of" in p for p in check_coverage(broken(kit, "ff", cap="cap_min")))


def test_made_up_extraction_corner_is_rejected():
    s, g = get_kit("sky130"), get_kit("sg13g2")
    assert "ngspice(hrhc)" in extraction_corners(s) and "ngspice()" in extraction_corners(s)
    assert extraction_corners(g) == {"typ"}  # the kit ships one ITF
    assert check_extraction(broken(s, "ss", extraction="ngspice(hrxc)")) != []
    assert check_extraction(broken(s, "ss", extraction="sky130(hrhc)")) != []
    assert check_extraction(broken(g, "ss", extraction="wcs")) != []


def test_supply_off_the_brief_is_rejected():
    for name in KITS:
        kit = get_kit(name)
        assert len(check_supply(dataclasses.replace(kit, vdd_tolerance=0.05))) == 2
        assert len(check_supply(dataclasses.replace(kit, vdd_nominal_v=kit.vdd_nominal_v + 0.1))) == 3


# -- model_lines and the generated library -----------------------------------------------------------
def test_nominal_pairings_load_the_kit_sections_themselves():
    """Where the kit has a section with the paired FET and R/C corners, model_lines names it (the
    generated library is used only for ss and ff on SKY130); the generated library's nominal
    sections are the kit's sections line for line, with the includes made absolute."""
    s = get_kit("sky130")
    lib = s.model["libs"][0]
    kit_lib = s.path(lib["file"])
    sections = kbase.lib_sections(kit_lib)
    gen = kbase.lib_sections(s.paired_library())
    for p in s.processes:
        for mm in ("", "_mm"):
            keys = {**s.pairing(p), "process": p, "mm": mm}
            line = s.model_lines(Corner(p, "nom", 27.0), mismatch=bool(mm))[0]
            nominal = s.pairing(p)["rc_section"] == "tt"
            assert (line == f".lib {kit_lib} {p}{mm}") == nominal
            own = kbase.absolute_includes(sections[f"{p}{mm}"], kit_lib.parent)
            assert (gen[s.paired_section_name(keys)] == own) == nominal
    g = get_kit("sg13g2")
    assert g.model_lines(Corner("ss", "low", 125.0), mismatch=True)[1:] == [
        f".lib {g.path('libs.tech/ngspice/models/cornerRES.lib')} res_wcs",  # no res_wcs_mismatch
        f".lib {g.path('libs.tech/ngspice/models/cornerCAP.lib')} cap_wcs"]


def test_paired_sections_differ_from_the_fet_section_only_in_rc_lines():
    s = get_kit("sky130")
    lib_path = s.path(s.model["libs"][0]["file"])
    sections = kbase.lib_sections(lib_path)
    gen = kbase.lib_sections(s.paired_library())
    for p, rc in (("ss", "hh"), ("ff", "ll"), ("ss_mm", "hh_mm"), ("ff_mm", "ll_mm")):
        name = s.paired_section_name({**s.pairing(p[:2]), "process": p[:2], "mm": p[2:]})
        own = kbase.absolute_includes(sections[p], lib_path.parent)
        carrier = kbase.absolute_includes(sections[rc], lib_path.parent)
        diff = [(a, b) for a, b in zip(own, gen[name]) if a != b]
        assert len(gen[name]) == len(own) and len(diff) == 4  # res, cap parameters; two rescap files
        assert all(b in carrier for _, b in diff)
        assert ("MC_MM_SWITCH=1" in " ".join(gen[name])) == p.endswith("_mm")
        for ln in gen[name]:
            if ln.lower().startswith(".include"):
                f = Path(ln.split()[1])
                assert f.is_absolute() and f.is_file() and s.root() in f.parents


def test_generated_library_is_written_once_whole_by_parallel_callers(scratch_build):
    s = get_kit("sky130")
    kbase._GENERATED.clear()
    with ThreadPoolExecutor(8) as ex:
        paths = list(ex.map(lambda _: s.paired_library(), range(16)))
    kbase._GENERATED.clear()
    assert len(set(paths)) == 1 and paths[0].parent == scratch_build / "models"
    assert [f.name for f in (scratch_build / "models").iterdir()] == [paths[0].name]  # no temporary left
    text = paths[0].read_text()
    assert text.count(".lib ") == text.count(".endl ") == 2 * len(s.processes)
    # a cleaned build folder gets the file back on the next call
    paths[0].unlink()
    assert s.paired_library() == paths[0] and paths[0].read_text() == text
    kbase._GENERATED.clear()


# -- ngspice: the same figures through the generated library, a higher R at ss ----------------------
def _probe(kit) -> Cell:
    l_min = {"sky130": 0.15, "sg13g2": 0.13}[kit.name]
    side = max(5.0, kit.mim["min_side_um"])
    devs = (Device("MP", "pmos", ("out", "in", "vdd", "vdd"), 2.0, l_min),
            Device("MN", "nmos", ("out", "in", "vss", "vss"), 1.0, l_min),
            Device("R1", "res", ("r0", "vss", "vss"), kit.res["widths_um"][0], 10.0),
            Device("C1", "mim", ("out", "vss"), side, side),
            Device("M1", "nmos", ("g1", "g1", "vss", "vss"), 4.0, 4.0),
            Device("M2", "nmos", ("g2", "g2", "vss", "vss"), 4.0, 4.0))
    return Cell("rcprobe", ("in", "out", "r0", "g1", "g2", "vdd", "vss"), devs)


def _run(kit, models: list[str], folder: Path, *, mismatch: bool = False) -> dict:
    """An inverter driving a MiM capacitor (delay), a poly resistor at 1 V (current) and two
    diode-connected 4x4 um nMOS at 10 uA (their Vgs difference: zero unless mismatch is on)."""
    vdd = kit.vdd("nom")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(kit.spiceinit())
    (folder / "deck.spice").write_text("\n".join([
        "* rc corner probe", *models, netlist(kit, _probe(kit), mismatch=mismatch),
        # a fixed seed: ngspice otherwise seeds its mismatch draw from the clock (a draw once
        # moved the resistor past the 10 % this test holds)
        *([".option seed=1"] if mismatch else []),
        "X1 in out r0 g1 g2 vdd 0 rcprobe", f"Vdd vdd 0 {vdd}", "Vr r0 0 1.0",
        "I1 0 g1 10u", "I2 0 g2 10u",
        f"Vin in 0 PULSE(0 {vdd} 100p 20p 20p 2n 4n)",
        ".control", "op", "let ir = -vr#branch", "let dvgs = v(g1) - v(g2)", "print ir dvgs",
        "tran 1p 1.5n",
        f"meas tran tpd trig v(in) val={vdd / 2} rise=1 targ v(out) val={vdd / 2} fall=1",
        ".endc", ".end", ""]))
    env = dict(os.environ, **kit.model.get("env", {}))
    p = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, env=env, capture_output=True, text=True)
    out = p.stdout + p.stderr
    vals = dict(re.findall(r"^\s*(ir|dvgs|tpd)\s*=\s*(\S+)", out, re.M | re.I))
    assert set(vals) == {"ir", "dvgs", "tpd"}, out[-2000:]
    return vals  # the printed text: equal runs print the same digits


@needs_ngspice
def test_sky130_generated_tt_equals_the_kit_section_and_ss_pairs_high_r(tmp_path):
    s = get_kit("sky130")
    kit_lib = s.path(s.model["libs"][0]["file"])
    gen = s.paired_library()
    tt_kit = _run(s, [f".lib {kit_lib} tt"], tmp_path / "tt_kit")
    tt_gen = _run(s, [f".lib {gen} tt_res_nom_cap_nom"], tmp_path / "tt_gen")
    assert tt_gen == tt_kit
    ss_plain = _run(s, [f".lib {kit_lib} ss"], tmp_path / "ss_kit")
    ss = _run(s, s.model_lines(Corner("ss", "nom", 27.0)), tmp_path / "ss_paired")
    ff_plain = _run(s, [f".lib {kit_lib} ff"], tmp_path / "ff_kit")
    ff = _run(s, s.model_lines(Corner("ff", "nom", 27.0)), tmp_path / "ff_paired")
    r = {k: 1.0 / float(v["ir"]) for k, v in (("ss", ss), ("ss_plain", ss_plain), ("ff", ff), ("ff_plain", ff_plain))}
    d = {k: float(v["tpd"]) for k, v in (("ss", ss), ("ss_plain", ss_plain), ("ff", ff), ("ff_plain", ff_plain))}
    print(f"sky130 res_high_po 0.35x10: R ss {r['ss_plain']:.0f} -> {r['ss']:.0f} ohm, ff {r['ff_plain']:.0f} -> "
          f"{r['ff']:.0f}; inverter into MiM: ss {d['ss_plain']*1e12:.2f} -> {d['ss']*1e12:.2f} ps, "
          f"ff {d['ff_plain']*1e12:.2f} -> {d['ff']*1e12:.2f} ps")
    assert r["ss"] > 1.1 * r["ss_plain"] and r["ff"] < 0.9 * r["ff_plain"]
    assert d["ss"] > d["ss_plain"] and d["ff"] < d["ff_plain"]
    assert abs(float(ss["dvgs"])) < 1e-9  # no mismatch: equal to rounding
    mm = _run(s, s.model_lines(Corner("ss", "nom", 27.0), mismatch=True), tmp_path / "ss_mm", mismatch=True)
    print(f"sky130 ss paired with mismatch: dVgs {float(mm['dvgs'])*1e3:.3f} mV")
    assert abs(float(mm["dvgs"])) > 1e-5 and 1.0 / float(mm["ir"]) > 1.1 * r["ss_plain"]


@needs_ngspice
def test_sg13g2_ss_pairs_high_r_and_c(tmp_path):
    g = get_kit("sg13g2")
    mos = g.path("libs.tech/ngspice/models/cornerMOSlv.lib")
    res, cap = g.path("libs.tech/ngspice/models/cornerRES.lib"), g.path("libs.tech/ngspice/models/cornerCAP.lib")
    plain = _run(g, [f".lib {mos} mos_ss", f".lib {res} res_typ", f".lib {cap} cap_typ"], tmp_path / "plain")
    ss = _run(g, g.model_lines(Corner("ss", "nom", 27.0)), tmp_path / "paired")
    ff = _run(g, g.model_lines(Corner("ff", "nom", 27.0)), tmp_path / "ff")
    r_plain, r_ss, r_ff = (1.0 / float(v["ir"]) for v in (plain, ss, ff))
    print(f"sg13g2 rppd: R ss {r_plain:.0f} -> {r_ss:.0f} ohm (ff paired {r_ff:.0f}); inverter into MiM: "
          f"ss {float(plain['tpd'])*1e12:.2f} -> {float(ss['tpd'])*1e12:.2f} ps")
    assert r_ss > 1.05 * r_plain and float(ss["tpd"]) > float(plain["tpd"])
    assert abs(float(ss["dvgs"])) < 1e-9
    mm = _run(g, g.model_lines(Corner("ss", "nom", 27.0), mismatch=True), tmp_path / "mm", mismatch=True)
    print(f"sg13g2 ss paired with mismatch: dVgs {float(mm['dvgs'])*1e3:.3f} mV")
    assert abs(float(mm["dvgs"])) > 1e-5


# -- the kit's two ngspice libraries (issue 16) ----------------------------------------------
def test_a_corner_names_its_model_library():
    from retap.errors import InputError
    from retap.kits import get_kit
    s = get_kit("sky130")
    assert s.libraries() == ("combined", "ngspice")
    c = s.corner("ss", "low", 125, "ngspice")
    assert c.name == "ss_low_125C_ngspice" and c.library == "ngspice"
    # the default library is the corner without a name suffix: one corner, one name
    assert s.corner("ss", "low", 125, "combined") == s.corner("ss", "low", 125)
    assert s.corner("tt").with_library("ngspice").name == "tt_nom_27C_ngspice"
    with pytest.raises(InputError):
        s.corner("tt", library="nolib")
    # SG13G2 ships one library
    assert get_kit("sg13g2").libraries() == ("default",)


def test_the_ngspice_library_keeps_the_rc_pairing():
    """ss on libs.tech/ngspice: its FET corner file with the high R/C files of its hh section,
    in a generated library that names the kit's files by absolute path."""
    from retap.kits import get_kit
    from retap.kits.base import lib_sections
    s = get_kit("sky130")
    (line,) = s.model_lines(s.corner("ss", "low", 125, "ngspice"))
    path, section = line.split()[1:]
    body = lib_sections(path)[section]
    text = "\n".join(body)
    assert "libs.tech/ngspice/corners/ss.spice" in text and "res_high__cap_high" in text
    assert "libs.tech/combined" not in text
    (line_c,) = s.model_lines(s.corner("ss", "low", 125))
    assert "libs.tech/combined" in "\n".join(lib_sections(line_c.split()[1])[line_c.split()[2]])
    # tt needs no composition: the kit's own section
    (tt,) = s.model_lines(s.corner("tt", library="ngspice"))
    assert tt.endswith("libs.tech/ngspice/sky130.lib.spice tt")
