"""One-page summary of a kit's delay-cell characterisations (``build/<kit>/cells/*/char.json``).

    python -m retap.benches.cells_summary sky130      # writes build/sky130/cells/summary.md

Per cell: sizes, corners run, lock-point vctrl range, Kvcdl, worst headroom (on the working
range: retap.benches.characterize), worst line
current, tap DNL over the Monte Carlo seeds (worst of both edges), supply sensitivity, the
sub-taps at typical; the loop code's filter and pump for that cell's worst Kvcdl (the study's
rule: the largest Icp whose jitter-limited MiM fits the filter area, retap.study.main), and a
core-area estimate (see ``line_area_estimate``).
"""
from __future__ import annotations

import importlib
import json
import math
import sys
from pathlib import Path

from retap.benches import runner
from retap.cells import interp, line
from retap.kits import get_kit
from retap.loop.design import design_filter, icp_for_area

CELLS = ("starved", "diff", "regulated")
FILTER_AREA_UM2 = 8000.0  # as retap.study.main
JPP_MAX_S, LOCK_MAX_S = 2e-12, 20e-6
T_REF_S = 1 / 160e6

# Drawn whole cores with the starved line and the default 8000 um2 filter (README; layouts of
# issues 4 and 5: retap/layout/core.py, retap/layout/sg13g2_core.py).
DRAWN_CORE_UM2 = {"sky130": 19787.0, "sg13g2": 18664.0}  # signed off 2026-12-16 (make signoff)


def line_area_um2(kit, cell_name: str) -> tuple[float, str]:
    """The 32-tap line's box from the layout generator that draws that cell (signed off by
    ``make signoff``; not re-checked here): SKY130's compact tile line for the starved cell
    (retap.layout.tile) and its folded lines for the other two, SG13G2's tiled starved line
    and its row-pair diff/regulated lines."""
    from retap.layout import tile
    from retap.layout.linefold import fold_line

    mod = importlib.import_module(f"retap.cells.{cell_name}")
    if kit.name == "sky130":
        cell = line.line(kit, mod)
        if tile.supports(kit, cell):
            return tile.draw_line(kit, cell).area_um2, "generator box (compact tile)"
        return fold_line(kit, cell).area_um2, "generator box"
    if cell_name == "starved":
        from retap.layout import sg13g2_line
        return sg13g2_line.draw(kit, line.line(kit, mod)).area_um2, "generator box"
    from retap.layout import sg13g2_cells
    dw = sg13g2_cells.draw_line(kit, line.line(kit, mod), family=cell_name)
    x0, y0, x1, y1 = dw.bbox()
    return (x1 - x0) * (y1 - y0), "generator box (row pairs)"


def rest_of_core_um2(kit) -> float:
    """Detector, pump, start-up, 8000 um2 filter, ring and routing: the drawn core less its line."""
    return DRAWN_CORE_UM2[kit.name] - line_area_um2(kit, "starved")[0]


def design_corners(per: dict) -> tuple[float, float]:
    """What the loop is designed for over the locked corners: the steepest line's Kvcdl (s/V: the
    jitter is worst there) and the longest vctrl ramp from the fast end to the lock point (V:
    the start-up ramps from there)."""
    kv = max(c["kvcdl_s_per_v"] for c in per.values())
    span = max((c["vdd_v"] - c["vctrl_lock_v"]) if c.get("delay_slope_s_per_v", -1) < 0 else c["vctrl_lock_v"]
               for c in per.values())
    return kv, span


def _headroom(s: dict | None) -> str:
    if not s:
        return "-"
    if "working_range_v" not in s:  # a char.json from before issue 27: its figure is to the rails
        return f"{s['value']:.3f} ({s['corner']}; to the rails, not on the working range: characterise again)"
    lo, hi = s["working_range_v"]
    return f"{s['value']:.3f} ({s['corner']}; working range {lo:.3f}..{hi:.3f} V)"


def loop_design(kit, char: dict):
    per = {n: c for n, c in char["corners"].items() if "kvcdl_s_per_v" in c}
    if not per:
        return None
    kv, span = design_corners(per)
    icp = icp_for_area(kit, kv, FILTER_AREA_UM2, t_ref=T_REF_S, jpp_max=JPP_MAX_S)
    return design_filter(kit, kv, icp, t_ref=T_REF_S, jpp_max=JPP_MAX_S, lock_max=LOCK_MAX_S, delay_span=0.0,
                         vctrl_span=span)


def _sizes(d: dict) -> str:
    return ", ".join(f"{k} {v:g}" if isinstance(v, (int, float)) else f"{k} {v}" for k, v in d.items())


def _w(s: dict | None, scale=1.0, fmt="{:.3g}") -> str:
    if not s:
        return "-"
    return f"{fmt.format(s['value'] * scale)} ({s['corner']})"


def cell_section(kit, cell_name: str, char: dict) -> str:
    mod = importlib.import_module(f"retap.cells.{cell_name}")
    s = char["summary"]
    per = char["corners"]
    locks = [c["vctrl_lock_v"] for c in per.values() if "vctrl_lock_v" in c]
    out = [f"### {cell_name}", ""]
    out.append("Sizes (um): " + _sizes(mod.DEFAULT_SIZES[kit.name]))
    out.append("")
    cov = s["tap_delay_coverage"]
    rows = [
        ("corners characterised", f"{cov['corners']} (195.3 ps covered at all: {cov['value']}"
                                  + (f"; missing {', '.join(cov['corners_missing'])}" if cov["corners_missing"] else "") + ")"),
        ("lock-point vctrl", f"{min(locks):.3f} .. {max(locks):.3f} V" if locks else "-"),
        ("Kvcdl of the 32-tap line", f"{s['kvcdl_min_s_per_v']['value'] * 1e9:.3g} .. {s['kvcdl_s_per_v']['value'] * 1e9:.3g} ns/V"
                                     f" (max at {s['kvcdl_s_per_v']['corner']})" if s.get("kvcdl_s_per_v") else "-"),
        ("worst headroom (fraction of the working range, >= 0.10)", _headroom(s.get("headroom_frac"))),
        ("worst line current (line + interpolator + sub-tap buffers, 160 MHz)", _w(s.get("current_a"), 1e3, "{:.3f} mA")),
        ("supply sensitivity, worst (per stage)", _w(s.get("supply_sens_ps_per_mv"), 1, "{:.3f} ps/mV")),
    ]
    for cn, c in per.items():
        if "mc" in c:
            m = c["mc"]
            rows.append((f"tap DNL {cn} ({m['seeds_ok']} seeds, worst tap rms, both edges; <= 0.3)",
                         f"{m['tap_dnl_rms_taps']:.3f} tap (tap {m['tap_dnl_worst_tap']}, {m.get('tap_dnl_edge', 'rise')} edge;"
                         f" rise {m.get('rise_tap_dnl_rms_taps', '-')}, fall {m.get('fall_tap_dnl_rms_taps', '-')});"
                         f" vctrl {m.get('vctrl_v', '-')} V on the mismatch models"))
    tt = per.get(kit.typical().name, {})
    if "subtap_spacing_in_tap_ps" in tt:
        rows.append(("sub-taps within a tap at typical (target 4 x 48.8 ps)",
                     " / ".join(f"{x:.1f}" for x in tt["subtap_spacing_in_tap_ps"]) + " ps"))
    d = loop_design(kit, char)
    if d:
        rows.append(("loop: Icp (fits 8000 um2 of MiM at worst Kvcdl), acquisition pump",
                     f"{d.icp_a * 1e9:.3g} nA, {d.icp_acq_a / d.icp_a:.0f}x ({d.scheme.split(' (')[0]})"))
        rows.append(("loop: filter", f"{d.c_filter_f * 1e12:.2f} pF ({d.mim_units} x {d.mim_side_um:.2f} um {d.mim_device}),"
                                      f" Jpp {d.jpp_s * 1e12:.2f} ps, lock {d.lock_time_s * 1e6:.1f} us"))
        la, how = line_area_um2(kit, cell_name)
        rest = rest_of_core_um2(kit)
        rows.append(("core area estimate (<= 0.02 mm2)",
                     f"{(la + rest) / 1e6:.4f} mm2 = line {la:.0f} um2 ({how}) + the rest of the drawn core "
                     f"{rest:.0f} um2 (detector, pump, start-up, 8000 um2 filter, ring)"))
    out += ["| figure | value (corner) |", "|---|---|"] + [f"| {a} | {b} |" for a, b in rows]
    if char.get("failed"):
        out += ["", "Failed points: " + "; ".join(f"{k}: {v}" for k, v in char["failed"].items())]
    out.append("")
    return "\n".join(out)


def summary(kit_name: str, build: Path | None = None) -> str:
    kit = get_kit(kit_name)
    base = Path(build or runner.BUILD) / kit.name / "cells"
    parts = [f"# {kit.name}: delay cells at schematic level", "",
             "Interpolator sizes (um): " + _sizes(interp.DEFAULT_SIZES[kit.name]),
             f"(R = {interp.resistance_ohm(kit):.0f} ohm each).", ""]
    for c in CELLS:
        f = base / c / "char.json"
        if not f.is_file():
            parts += [f"### {c}", "", "not characterised (no char.json)", ""]
            continue
        char = json.loads(f.read_text())
        parts.append(cell_section(kit, c, char))
        parts.append(f"Reproduce: `python -m retap characterize --kit {kit.name} --cell {c} --corners "
                     f"{'full' if len(set(char['corners']) | set(char.get('failed', {}))) == 45 else 'short'} --seeds 40` "
                     f"(wall {char.get('wall_s', '-')} s here).\n")
    text = "\n".join(parts)
    (base / "summary.md").parent.mkdir(parents=True, exist_ok=True)
    (base / "summary.md").write_text(text)
    return text


if __name__ == "__main__":
    print(summary(sys.argv[1]))
