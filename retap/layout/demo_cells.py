"""Small Cells the sign-off flow is proven on: an inverter and one current-starved inverter
stage with its bias mirror. The project's real delay cells live in retap/cells/."""
from __future__ import annotations

from retap.cells.base import Cell, Device


def inverter(wn: float = 0.5, wp: float = 1.0, l: float = 0.15, nf: int = 2) -> Cell:
    return Cell("inv", ("in", "out", "vdd", "vss"), (
        Device("MP", "pmos", ("out", "in", "vdd", "vdd"), w=wp, l=l, nf=nf),
        Device("MN", "nmos", ("out", "in", "vss", "vss"), w=wn, l=l, nf=nf),
    ))


def starved_stage(w_sw: float = 0.5, w_st: float = 1.0, l_st: float = 0.5, nf_st: int = 2) -> Cell:
    """vctrl sets the nmos starving current directly; the bias pair mirrors it into vbp for
    the pmos starving device, so rise and fall are starved alike."""
    return Cell("starved_demo", ("in", "out", "vctrl", "vdd", "vss"), (
        Device("MPB", "pmos", ("vbp", "vbp", "vdd", "vdd"), w=w_st, l=l_st, nf=nf_st),
        Device("MPS", "pmos", ("xp", "vbp", "vdd", "vdd"), w=w_st, l=l_st, nf=nf_st),
        Device("MPW", "pmos", ("out", "in", "xp", "vdd"), w=2 * w_sw, l=0.15, nf=1),
        Device("MNW", "nmos", ("out", "in", "xn", "vss"), w=w_sw, l=0.15, nf=1),
        Device("MNS", "nmos", ("xn", "vctrl", "vss", "vss"), w=w_st, l=l_st, nf=nf_st),
        Device("MNB", "nmos", ("vbp", "vctrl", "vss", "vss"), w=w_st, l=l_st, nf=nf_st),
    ))


def blocks(kit, whole_line: bool = False) -> dict:
    """Blocks `python -m retap.signoff.sky130` knows: these demos, the three delay cells' own
    cells (stage, bias, the differential cell's tap converter and input splitter), the
    interpolator segment, with whole_line the three 32-tap lines, and the loop's blocks."""
    from retap.cells import interp, line, starved

    from retap.cells import diff, regulated

    cells = [inverter(), starved_stage(), resistor(), mim(), starved.stage(kit), starved.bias(kit),
             interp.segment(kit), diff.stage(kit), diff.bias(kit), diff.tap(kit), diff.splitter(kit),
             regulated.stage(kit), regulated.bias(kit)]
    if whole_line:
        cells += [line.line(kit, m) for m in (starved, diff, regulated)]
    out = {c.name: c for c in cells}
    # the loop's blocks and the whole core, under short names
    from retap.cells import core, pd, pump, startup
    out.update({"pd": pd.phase_detector(kit), "pump": pump.charge_pump(kit),
                "startup": startup.startup(kit), "filter": core.default_filter(kit),
                "core": core.core(kit)})
    return out


def layout_for(kit, cell: Cell, **options):
    """The row placer for transistor cells, the folded tiling for a tapped line, the
    lone-passive layout for res_demo/mim_demo."""
    from retap.layout.linefold import fold_line
    from retap.layout.rowplace import place_row

    from retap.layout import core as core_layout

    if cell.name == "rt_core":
        return core_layout.core_layout(kit, cell, **options)
    if cell.name == "rt_startup":
        return core_layout.fold_block(kit, cell, **options)
    if cell.devices and all(d.role == "mim" for d in cell.devices) and len(cell.devices) > 1:
        return core_layout.filter_layout(kit, cell)
    if any(i.cell.name == "interp_segment" for i in cell.instances):
        if any(d.role == "res" and d.l > LONG_RES_UM for i in cell.instances for d in i.cell.devices):
            # the regulated line's bias resistor lies in the first row: 3 um fingers keep
            # that row's other wide devices (follower, decap) short, 14,300 um2 against 18,000
            options = {"max_finger_w": 3.0, **options}
        from retap.layout import tile
        if not options and tile.supports(kit, cell):
            return tile.draw_line(kit, cell)  # the compact tile (issue 15): the starved line
        return fold_line(kit, cell, **options)
    if len(cell.devices) == 1 and cell.devices[0].role in ("res", "mim"):
        return passive_layout(kit, cell)
    if any(d.role == "res" and d.l > LONG_RES_UM for d in cell.devices):
        # a long bias resistor standing upright sets the row's height (120 um in the regulated
        # cell's bias: 8,900 um2); lying under the channel, with the wide devices folded to
        # 3 um fingers, the row is 8 um tall and 1,640 um2
        options = {"res_strip": True, "max_finger_w": 3.0, **options}
    return place_row(kit, cell, **options)


LONG_RES_UM = 20.0


def resistor(w: float = 0.35, l: float = 2.0) -> Cell:
    return Cell("res_demo", ("a", "b", "vss"), (Device("R1", "res", ("a", "b", "vss"), w=w, l=l),))


def mim(w: float = 4.0, l: float = 4.0) -> Cell:
    return Cell("mim_demo", ("top", "bot"), (Device("C1", "mim", ("top", "bot"), w=w, l=l),))


def passive_layout(kit, cell: Cell):
    """A lone resistor (inside a substrate-tap ring tied to its body pin) or MiM capacitor,
    with met1/met3/met4 pin labels: the proof that the passive primitives extract as the
    kit's devices with the Cell's sizes."""
    from retap.layout.drawing import Drawing
    from retap.layout.mimcap import draw_mim
    from retap.layout.polyres import draw_res
    from retap.layout.rowplace import RowLayout
    from retap.layout.taps import draw_ring, tap_width

    (d,) = cell.devices
    dw = Drawing(kit, cell.name)
    if d.role == "res":
        p = draw_res(dw, d.w, d.l)
        for net, key in zip(d.nets[:2], ("r0", "r1")):
            x0, y0, x1, y1 = p.pads[key]
            dw.rect("met1_pin", x0, y0, x1, y1)
            dw.label("met1_pin", net, (x0 + x1) / 2, (y0 + y1) / 2)
        bx0, by0, bx1, by1 = p.bbox
        m = max(kit.rules["poly.9"], kit.rules["nsd.2"] + kit.rules["psd.5a"])
        t = tap_width(kit)
        ring = draw_ring(dw, bx0 - m, by0 - m, bx1 + m, by1 + m, t)
        yl = (by0 + by1) / 2
        xl = bx0 - m - t / 2
        dw.square("li_pin", xl, yl, kit.rules["licon.1"])
        dw.label("li_pin", d.nets[2], xl, yl)
        return RowLayout(dw, cell.name, ring)
    if d.role == "mim":
        p = draw_mim(dw, d.w, d.l)
        x0, y0, x1, y1 = p.top
        dw.label("met4_pin", d.nets[0], (x0 + x1) / 2, (y0 + y1) / 2)
        dw.rect("met4_pin", x0, y0, x1, y1)
        x0, y0, x1, y1 = p.bottom_tab
        dw.rect("met3_pin", x0, y0, x1, y1)
        dw.label("met3_pin", d.nets[1], (x0 + x1) / 2, (y0 + y1) / 2)
        return RowLayout(dw, cell.name, p.bbox)
    raise ValueError(d.role)
