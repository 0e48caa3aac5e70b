"""``python -m retap handover --kit K``: the hand-over views of the core, each from the project's
own generated data, under build/<kit>/handover/ (report: handover.json).

- LEF of the generated layout (checked against the GDS it came from);
- xschem symbol, a test-bench schematic placing it, and its netlist by xschem;
- the Verilog-A model from a characterisation report and the loop design, compiled by OpenVAF
  and held against the behavioural model in ngspice;
- the datasheet from a results file (only with --results: figures come from a run, never typed).

A view whose input is missing is reported as skipped with the reason and the command that makes
its input; the verb then exits 1, so a hand-over is never mistaken for complete.
"""
from __future__ import annotations

import json
import math
import shutil
import subprocess
import time
from pathlib import Path

from retap.errors import InputError, RetapError, ToolMissing
from retap.kits import get_kit
from retap.util import BUILD

TOOLS = {"lef": None, "symbol": "xschem", "veriloga": "openvaf", "datasheet": None}


def core_layout(kit, cell):
    """(gdstk cell to abstract, its pins, what it is): the whole core from the kit's layout
    generator (retap/layout/core.py on SKY130, retap/layout/sg13g2_core.py on SG13G2)."""
    if kit.name == "sky130":
        from retap.layout.core import core_layout as draw
    else:
        from retap.layout.sg13g2_core import draw
    return draw(kit, cell).drawing.cell, cell.pins, "core"


def _write_gds(gcell, path: Path) -> Path:
    import gdstk
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(gcell, *gcell.dependencies(True))
    path.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(path))
    return path


def make_lef(kit, cell, out: Path) -> dict:
    from retap.study.handover import lef
    t0 = time.monotonic()
    gcell, pins, what = core_layout(kit, cell)
    gds = _write_gds(gcell, out / f"{gcell.name}.gds")
    a = lef.abstract(kit, gcell, pins)
    path = lef.write(a, out / f"{gcell.name}.lef", comment=f"retap: abstract of the {what}, written from {gds.name}")
    problems = lef.check(kit, path, gds, gcell.name, pins)
    return {"lef": str(path), "gds": str(gds), "block": what, "size_um": a.size, "pins": len(a.pins),
            "obs": {k: {"mode": a.obs_mode[k], "shapes": len(v)} for k, v in a.obs.items()},
            "check_problems": problems, "ok": not problems, "seconds": round(time.monotonic() - t0, 1)}


def xschem_netlist(sch: Path, outdir: Path) -> Path:
    exe = shutil.which("xschem")
    if not exe:
        raise ToolMissing("xschem", "it netlists the symbol's test bench")
    outdir.mkdir(parents=True, exist_ok=True)
    r = subprocess.run([exe, "-q", "-x", "-n", "-s", "-o", str(outdir), str(sch)], capture_output=True, text=True,
                       cwd=sch.parent, stdin=subprocess.DEVNULL)
    net = outdir / (sch.stem + ".spice")
    if not net.is_file():  # xschem's exit status says nothing useful; the file does
        raise RetapError(f"xschem wrote no netlist for {sch}: {(r.stderr or r.stdout).strip()[-400:]}")
    return net


def bench_commands(kit, *, model: dict | None = None, tstep: str = "2p") -> str:
    """Sources and analysis of the symbol's test bench: reference, supply, reset release, pump
    enable. The block comes from an included netlist: the Verilog-A model's wrapper (and its
    OSDI file) when given, else a line to point at the transistor netlist."""
    t = 1 / 160e6
    vdd = kit.vdd_nominal_v
    lines = ([f".include {model['wrapper']}"] if model else ["* .include the block's netlist here"]) + [
        f"Vdd vdd 0 {vdd:g}", "Vss vss 0 0",
        f"Vref ref 0 pulse(0 {vdd:g} 0 20p 20p {t / 2 - 20e-12:.4e} {t:.4e})",
        f"Vrst rstb 0 pwl(0 0 {4.5 * t:.4e} 0 {4.5 * t + 20e-12:.4e} {vdd:g})",
        f"Vpe pe 0 {vdd:g}", "Iref iref 0 0",
        ".control", "set num_threads=1"]
    if model:
        lines.append(f"pre_osdi {model['osdi']}")
    lines += [f"tran {tstep} {40 * t:.4e}", ".endc"]
    return "\n".join(lines)


def make_symbol(kit, cell, out: Path, model: dict | None = None) -> dict:
    from retap.cells.base import netlist
    from retap.study.handover import symbol
    sym = symbol.write(out / f"{cell.name}.sym", symbol.symbol_text(cell.name, cell.pins))
    (out / f"{cell.name}.spice").write_text(netlist(kit, cell))
    sch = symbol.write(out / f"{cell.name}_tb.sch",
                       symbol.testbench_sch(sym, cell.pins, commands=bench_commands(kit, model=model)))
    res = {"sym": str(sym), "sch": str(sch), "netlist": str(out / f"{cell.name}.spice")}
    try:
        net = xschem_netlist(sch, out / "xschem")
        res["tb_netlist"] = str(net)
        res["instance_pins_ok"] = instance_pins(net.read_text(), "x1") == list(cell.pins)
    except RetapError as e:
        res["skipped"] = str(e)
    return res


def instance_pins(netlist_text: str, inst: str) -> list[str]:
    """Nets of one instance line in a SPICE netlist (continuations joined; bus bits a[3] -> a3),
    without the subcircuit name."""
    lines, cur = [], None
    for ln in netlist_text.splitlines():
        if ln.startswith("+") and cur is not None:
            cur += " " + ln[1:]
            continue
        if cur is not None:
            lines.append(cur)
            cur = None
        if ln.split() and ln.split()[0].lower() == inst.lower():
            cur = ln
    if cur is not None:
        lines.append(cur)
    if not lines:
        return []
    toks = lines[0].split()[1:-1]
    return [t.replace("[", "").replace("]", "") for t in toks]


def find_char(kit_name: str, cell_name: str) -> Path | None:
    for p in (BUILD / kit_name / "run" / cell_name / "char.json", BUILD / kit_name / "cells" / cell_name / "char.json"):
        if p.is_file():
            return p
    return None


def make_veriloga(kit, cell, out: Path, char_path: Path | None, *, delay_cell: str = "starved") -> dict:
    """The model compiled by OpenVAF and always held against the behavioural model in ngspice
    (compare): a model that was not compared is never reported as one that passed."""
    from retap.study.handover import veriloga as va
    char_path = char_path or find_char(kit.name, delay_cell)
    if char_path is None:
        return {"skipped": f"no characterisation report for {kit.name} {delay_cell}: run "
                           f"`python -m retap characterize --kit {kit.name} --cell {delay_cell}` or `make study`"}
    char = json.loads(Path(char_path).read_text())
    design = char.get("design")
    loop_json = Path(char_path).with_name("loop.json")
    if design is None and loop_json.is_file():
        design = json.loads(loop_json.read_text()).get("design")
    if design is None:
        from retap.study.main import close_loop
        design = close_loop(char, 1.0 / char.get("f_ref_hz", 160e6), steps=())["design"]
    d = va.from_char(char, design=design)
    t0 = time.monotonic()
    paths = va.write(d, cell.pins, out / "veriloga", subckt=cell.name)
    res = {"char": str(char_path), "corner": d.source.get("corner"), "va": str(paths["va"]),
           "osdi": str(paths["osdi"]), "wrapper": str(paths["wrapper"]), "compile_s": round(time.monotonic() - t0, 1)}
    res["check"] = compare(d, {**paths, "subckt": cell.name}, cell.pins, out / "veriloga" / "bench",
                           plots_dir=out / "img")
    res["plots"] = {"Lock from reset (Verilog-A model and behavioural model)": "img/lock.png",
                    "Tap delay against vctrl": "img/delay_vs_vctrl.png"}
    return res


TAP_TOL = 0.02  # relative, tap delay of the model against the table it was written from
LOCK_TOL = 0.05  # relative, lock time and locked-flag time against the behavioural model


def tap_error(got: dict, want: dict) -> float:
    """The largest relative error of the model's tap delays against the table's, over the taps;
    inf when a tap is missing or not a number (an edge the model never gave fails, whatever
    the other taps' order)."""
    errs = [abs(got[k] / want[k] - 1) if k in got else math.inf for k in want]
    return worst_error(errs)


def worst_error(errs) -> float:
    """The largest of a list of errors; inf for none, or for any that is not a number."""
    errs = list(errs)
    if not errs or not all(math.isfinite(e) for e in errs):
        return math.inf
    return max(errs)


def compare(d, paths: dict, pins, outdir: Path, *, cycles: int | None = None, plots_dir: Path | None = None) -> dict:
    """The compiled model against the calibrated behavioural model with the same data: tap delays
    at the lock point's vctrl and at both table ends, and the lock from reset."""
    import numpy as np
    from retap.loop.behavioural import figures, simulate
    from retap.study.handover import veriloga as va
    line, p = va.behavioural(d)
    v_lock = line.vctrl_for(d.t_ref_s)
    taps = {}
    errs = []
    for v in [x for x in (v_lock, d.vctrl_v[0], d.vctrl_v[-1]) if x is not None]:
        got = va.tap_delays(paths, pins, d, v, outdir)
        want = {k: line.delay(v) * k / d.n_taps for k in got}
        err = tap_error(got, want)
        errs.append(err)
        taps[f"{v:.4f}"] = {"tap1_ps": got[1] * 1e12, "tap31_ps": got[max(got)] * 1e12, "max_rel_err": err}
    beh = simulate(line, p, cycles=cycles or int(round(40e-6 / d.t_ref_s)))
    n = cycles or (int(1.3 * (beh.figures["lock_time_s"] / d.t_ref_s + 64)) if beh.figures["locked"] else 3000)
    beh = simulate(line, p, cycles=n)
    run = va.lock_run(paths, pins, d, outdir, cycles=n)
    fb, fv = figures(beh, settle_window=32), figures(run["trace"], settle_window=32)
    if plots_dir is not None:
        from retap.study.handover import datasheet
        tag = f"{d.source.get('kit', '')} {d.source.get('cell', '')} {d.source.get('corner', '')}".strip()
        datasheet.plot_lock(run["trace"], beh, Path(plots_dir) / "lock.png", title=f"lock from reset, {tag}")
        datasheet.plot_delay_vs_vctrl(d.vctrl_v, [x / d.n_taps for x in d.line_delay_s],
                                      Path(plots_dir) / "delay_vs_vctrl.png",
                                      model_points={float(v): t["tap1_ps"] * 1e-12 for v, t in taps.items()},
                                      t_tap_s=d.t_ref_s / d.n_taps, title=f"tap delay vs vctrl, {tag}")
    reversal = np.nonzero(beh.phase == 2)[0]
    t_rev = float(beh.t_s[reversal[0]]) if reversal.size else float("nan")
    rel = lambda a, b: abs(a / b - 1) if b else float("inf")  # noqa: E731
    worst = worst_error(errs)
    out = {"tap_delay": taps, "tap_max_rel_err": worst,
           "lock_time_model_s": fv["lock_time_s"], "lock_time_behavioural_s": fb["lock_time_s"],
           "locked_flag_s": run["t_locked_flag_s"], "first_reversal_behavioural_s": t_rev,
           "vctrl_final_model_v": fv["vctrl_v"], "vctrl_final_behavioural_v": fb["vctrl_v"], "cycles": n}
    out["ok"] = bool(worst <= TAP_TOL and fv["locked"] and fb["locked"]
                     and rel(fv["lock_time_s"], fb["lock_time_s"]) <= LOCK_TOL
                     and rel(run["t_locked_flag_s"], t_rev) <= LOCK_TOL)
    return out


def make_datasheet(kit, cell, results_path: Path, dest: Path, plots: dict | None = None) -> dict:
    from retap.spec.check import load_results
    from retap.study.handover import datasheet
    res = load_results(results_path)
    if res.get("kit") != kit.name:
        raise InputError("results", f"{results_path} is for kit {res.get('kit')!r}", kit.name)
    st = res.get("study")  # a study run names its corner set and seeds: say which one made these figures
    notes = [f"Figures from `python -m retap study --corners {st['corners']} --seeds {st['seeds']}`"
             + (" (the short form: typical and two extreme corners; the table's DNL row asks for 40 seeds)."
                if st["corners"] != "full" or st["seeds"] < 40 else ".")] if st else None
    text = datasheet.render(res, cell.pins, block=cell.name, plots=plots, results_path=str(results_path), notes=notes,
                            plots_source="Made by `python -m retap handover` from the characterisation report and "
                                         "the Verilog-A model's ngspice runs (not from the results file).")
    return {"datasheet": str(datasheet.write(dest, text))}


def _plots_for(va_rep: dict, out: Path, dest: Path) -> dict | None:
    """The model's plots, as paths relative to the datasheet (copied beside it when it is
    written elsewhere, e.g. docs/img/)."""
    plots = va_rep.get("plots")
    if not plots:
        return None
    rel = {}
    for title, p in plots.items():
        src = out / p
        if not src.is_file():
            continue
        target = dest.parent / "img" / f"{dest.stem}-{src.name}"
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(src, target)
        rel[title] = str(target.relative_to(dest.parent))
    return rel or None


def handover(kit_name: str, *, views=("lef", "symbol", "veriloga", "datasheet"), char: Path | None = None,
             results: Path | None = None, datasheet_out: Path | None = None, out: Path | None = None) -> dict:
    from retap.cells.core import core
    kit = get_kit(kit_name)
    cell = core(kit)
    out = Path(out or BUILD / kit.name / "handover")
    out.mkdir(parents=True, exist_ok=True)
    rep: dict = {"kit": kit.name, "block": cell.name}
    t0 = time.monotonic()
    if "lef" in views:
        rep["lef"] = make_lef(kit, cell, out)
    if "veriloga" in views:
        rep["veriloga"] = make_veriloga(kit, cell, out, char)
    if "symbol" in views:
        va = rep.get("veriloga", {})
        model = {"wrapper": va["wrapper"], "osdi": va["osdi"]} if "osdi" in va else None
        rep["symbol"] = make_symbol(kit, cell, out, model=model)
    if "datasheet" in views:
        if results is None:
            rep["datasheet"] = {"skipped": "no --results file: the datasheet takes its figures from a run "
                                           "(make study-full writes one)"}
        else:
            dest = Path(datasheet_out or out / f"datasheet-{kit.name}.md")
            plots = _plots_for(rep.get("veriloga", {}), out, dest)
            rep["datasheet"] = make_datasheet(kit, cell, Path(results), dest, plots=plots)
    rep["seconds"] = round(time.monotonic() - t0, 1)
    (out / "handover.json").write_text(json.dumps(rep, indent=1, default=str) + "\n")
    return rep


def add_parser(subparsers) -> None:
    p = subparsers.add_parser("handover", help="LEF, xschem symbol, Verilog-A model and datasheet of the core; "
                                               "writes build/<kit>/handover/")
    p.add_argument("--kit", required=True)
    p.add_argument("--view", nargs="*", choices=tuple(TOOLS), default=list(TOOLS), help="views to make (default: all)")
    p.add_argument("--char", type=Path, help="characterisation report (default: build/<kit>/run|cells/starved/char.json)")
    p.add_argument("--results", type=Path, help="results file the datasheet is written from")
    p.add_argument("--datasheet-out", type=Path, help="datasheet path (default build/<kit>/handover/datasheet-<kit>.md)")
    p.set_defaults(func=_main)


def _main(args) -> int:
    rep = handover(args.kit, views=tuple(args.view), char=args.char, results=args.results,
                   datasheet_out=args.datasheet_out)
    status = 0
    for view in args.view:
        r = rep.get(view, {})
        if "skipped" in r:
            print(f"{view}: skipped: {r['skipped']}")
            status = 1
            continue
        bad = (r.get("ok") is False or r.get("instance_pins_ok") is False
               or (view == "veriloga" and not (isinstance(r.get("check"), dict) and r["check"].get("ok") is True)))
        status = 1 if bad else status
        files = ", ".join(str(v) for k, v in r.items() if k in ("lef", "sym", "sch", "osdi", "datasheet"))
        print(f"{view}: {'FAIL' if bad else 'ok'}: {files}")
        if view == "lef":
            print(f"  {r['block']}: {r['size_um'][0]} x {r['size_um'][1]} um, {r['pins']} pins; "
                  f"check: {r['check_problems'] or 'pins and size match the GDS'}")
        if view == "veriloga" and isinstance(r.get("check"), dict):
            c = r["check"]
            print(f"  taps: worst {c['tap_max_rel_err']:.2%} off the table (tolerance {TAP_TOL:.0%}); lock "
                  f"{c['lock_time_model_s'] * 1e6:.3f} us vs behavioural {c['lock_time_behavioural_s'] * 1e6:.3f} us, "
                  f"locked flag {c['locked_flag_s'] * 1e6:.3f} us vs first reversal "
                  f"{c['first_reversal_behavioural_s'] * 1e6:.3f} us (tolerance {LOCK_TOL:.0%})")
    print(f"handover {rep['kit']}: {rep['seconds']} s -> {BUILD / rep['kit'] / 'handover' / 'handover.json'}")
    return status
