"""Place a Cell's transistors in one row and route every net in a channel below it.

Row: per cluster (the whole cell if flat, else one cluster per instance so nets stay
local) an n-well holding the pmos devices with a well tap in the middle of every run of
0.6 x the latch-up distance, then the nmos devices (or some left of the well), then the poly
resistors standing upright, or lying as one series chain under the channel; every
terminal leaves its device as a met1 column heading down. Channel: one horizontal met2
track per net (left-edge packing), a via1 where a column meets its own net's track, so
columns never need to cross each other. A p-tap guard ring closes around row and channel
and joins the nmos body net's track. Pins are met2 pin-purpose shapes with a label, which
Magic reads as ports. The tiled line (linefold.py) calls this once per row, draws the ring
itself and joins the rows' tracks with met3 risers.

Because the only inputs are the Cell's devices and pins, the layout and `netlist(kit,
cell)` are two views of one description.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field, replace
from pathlib import Path

from retap.cells.base import Cell, Device
from retap.errors import InputError
from retap.layout.drawing import Drawing, Shifted
from retap.layout.fingers import column_width, draw_fingers
from retap.layout.flatten import flatten
from retap.layout.polyres import chain_length, draw_res, draw_res_chain, res_rules
from retap.layout.reschain import head_columns, series_chains
from retap.layout.taps import draw_ring, draw_tap, tap_width
from retap.layout.vias import via

TERMINAL = {"d": 0, "g": 1, "s": 2}


@dataclass
class RowLayout:
    drawing: Drawing
    top: str
    ring_box: tuple  # outer edge of the guard ring (the block's extent)
    tracks: dict = field(default_factory=dict)  # net -> track centre y
    columns: list = field(default_factory=list)  # (net, x, y_top)
    inner_box: tuple | None = None  # what the ring must enclose (set when the caller draws it)
    ports: dict = field(default_factory=dict)  # net -> x where its track meets a riser

    @property
    def area_um2(self) -> float:
        """The box of everything drawn (the ring's implant and any via pad reach past the
        ring's tap), which is what the block takes on the die."""
        bb = self.drawing.cell.bounding_box()
        if bb is None:
            x0, y0, x1, y1 = self.ring_box
        else:
            (x0, y0), (x1, y1) = bb
        return round((x1 - x0) * (y1 - y0), 4)

    def write(self, path) -> Path:
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.drawing.write(path)
        return path


def split_symmetric(devices: list) -> list:
    """A B C -> A1 B1 C1 C2 B2 A2 for devices with an even finger count (mirror symmetry about
    the row centre); odd-finger devices stay whole in the middle."""
    off = [d for d in devices if len(set(d.nets)) == 1]  # dummies: stay at the row ends
    devices = [d for d in devices if len(set(d.nets)) > 1]
    left, mid = [], []
    for d in devices:
        if d.nf % 2 == 0 and d.nf >= 2:
            left.append(replace(d, name=d.name + "_a", nf=d.nf // 2))
        else:
            mid.append(d)
    right = [replace(d, name=d.name[:-2] + "_b") for d in reversed(left)]
    head, tail = off[: len(off) // 2], off[len(off) // 2:]
    return head + left + mid + right + tail


def with_dummies(cell: Cell, body: dict | None = None) -> Cell:
    """The cell with an off dummy transistor at both ends of each device type: every terminal
    on the body net, so it carries no current and the netlist says so as well as the layout."""
    body = body or {}
    devs = list(cell.devices)
    out = []
    for role in ("pmos", "nmos"):
        group = [d for d in devs if d.role == role]
        if not group:
            continue
        b = body.get(role, group[0].nets[3])
        ref = group[0]
        dummy = lambda tag: Device(f"DUM{role[0].upper()}{tag}", role, (b, b, b, b), w=ref.w, l=ref.l, nf=1)
        out += [dummy("L"), *group, dummy("R")]
    out += [d for d in devs if d.role not in ("pmos", "nmos")]
    return replace(cell, devices=tuple(out))


def clusters(devices: list) -> list[list]:
    """Devices grouped by instance prefix (S3_MN1 -> S3), in first-seen order, so each
    instance's nets stay local in the channel; a flat cell is one cluster."""
    out: dict = {}
    for d in devices:
        key = d.name.split("_", 1)[0] if "_" in d.name else ""
        out.setdefault(key, []).append(d)
    return [g for grp in out.values() for g in split_by_well(grp)]


def split_by_well(group: list) -> list[list]:
    """A cluster whose pmos sit on several body nets as one sub-cluster per well, in the order
    the bodies first appear; each instance's nmos and resistors join the well of that
    instance's first pmos (or the first well), so a stage keeps its pull-downs beside it."""
    bodies = list(dict.fromkeys(d.nets[3] for d in group if d.role == "pmos"))
    if len(bodies) < 2:
        return [group]
    prefix = lambda d: d.name.rsplit("_", 1)[0] if "_" in d.name else ""  # noqa: E731
    home = {}
    for d in group:
        if d.role == "pmos":
            home.setdefault(prefix(d), d.nets[3])
    out = {b: [] for b in bodies}
    for d in group:
        out[d.nets[3] if d.role == "pmos" else home.get(prefix(d), bodies[0])].append(d)
    return [g for g in out.values() if g]


def _one_body(devices: list, role: str) -> str | None:
    nets = {d.nets[3] for d in devices}
    if len(nets) > 1:
        raise InputError(f"{role} bodies", f"on several nets {sorted(nets)}; the row has one well",
                         "one body net per device type")
    return nets.pop() if nets else None


def fold_fingers(kit, d: Device, max_w: float | None) -> Device:
    """Layout-only: a single-finger device wider than max_w drawn as nf equal fingers. The
    extracted fingers are parallel devices netgen adds back to the schematic's W."""
    if not max_w or d.nf != 1 or d.w <= max_w + 1e-9:
        return d
    g = kit.rules["grid"]
    for nf in range(math.ceil(d.w / max_w - 1e-9), int(d.w / g) + 1):
        wf = d.w / nf
        if abs(round(wf / g) * g - wf) < 1e-9 and wf >= kit.rules["licon.1"] + 2 * kit.rules["licon.5c"]:
            return replace(d, w=round(wf, 6), nf=nf)
    return d


def place_row(kit, cell: Cell, *, symmetric: bool = False, mirror: bool = False,
              groups: list | None = None, res_strip: bool = False, max_finger_w: float | None = None,
              ports: dict | None = None, labels=None, ring: bool = True,
              left_nmos: frozenset = frozenset(), body_to_ring: bool = False,
              device_gap: float | None = None, thin_tracks: bool = False,
              over_levels: int = 0, probes=(), stacked: bool = False, over_first=()) -> RowLayout:
    """groups: explicit device clusters (lists of the cell's Devices) in row order.
    res_strip: each cluster's series resistors lie as one horizontal chain under the channel
    instead of standing upright in the row. ports: {net: x} points where the net's track must
    reach (a via2 to a met3 riser drawn by the caller). labels: nets given a pin label
    (default: the cell's pins). ring=False leaves the guard ring to the caller (inner_box).
    left_nmos: nmos devices drawn left of their cluster's n-well rather than right of it, so
    the nets that cross from pmos to nmos split between the well's two edges.
    body_to_ring: terminals on the substrate net climb straight to the ring side above the
    row instead of taking a channel track. device_gap: space between the implant edges of
    neighbouring transistors (default difftap.3; their implants may touch, so down to the
    diffusion spacing less both implant enclosures). thin_tracks: minimum-width met2 tracks
    with a via pad only where a column lands (pads of neighbouring columns stand m2.2 apart
    side by side), so the pitch is set by a pad and the next track, not by two pads.
    over_levels: up to this many met2 track levels laid over the devices themselves (met2 has
    nothing else to do there), left-edge packed with the nets no resistor head reaches; their
    columns climb to them, and the channel below keeps the rest. probes: internal nets given a
    plain (not pin) label where one of their columns lands on their met2 track, so extraction
    names them and a post-layout bench can watch them; LVS compares them as any other net.
    over_first: nets packed over the devices before the others, in this order (two routes
    that must match take neighbouring levels).
    stacked: groups of minimum-length transistors drawn as stacked gates (retap.layout.stack:
    pmos over the row's n-tap rail, nmos above, shared poly), the others as above."""
    R = kit.rules
    ports = dict(ports or {})
    labels = set(cell.pins if labels is None else labels)
    other = [d.role for d in cell.devices if d.role not in ("nmos", "pmos", "res")]
    if other:
        raise InputError("cell.devices", f"row placer draws transistors and resistors, got {sorted(set(other))}",
                         "nmos, pmos, res")
    hierarchical = bool(cell.instances)
    if hierarchical:
        cell = flatten(cell)
    devices = list(cell.devices)
    pm_all = [d for d in devices if d.role == "pmos"]
    nm_all = [d for d in devices if d.role == "nmos"]
    rs_all = [d for d in devices if d.role == "res"]
    # one n-well per cluster: its body net may differ from cluster to cluster (the regulated
    # line's stages sit in wells on vreg, its interpolator buffers in wells on vdd)
    nbody = _one_body(nm_all, "nmos")
    pbody = None
    rbody = {d.nets[2] for d in rs_all}
    if rs_all and (len(rbody) > 1 or (nbody and rbody != {nbody})):
        raise InputError("res bodies", f"on {sorted(rbody)}; the substrate ring is {nbody}",
                         "the resistor body on the nmos body net")
    nbody = nbody or (rbody.pop() if rbody else None)

    dw = Drawing(kit, cell.name)
    colw = column_width(kit)
    t = tap_width(kit)
    gap = R["difftap.3"]
    dgap = gap if device_gap is None else device_gap
    columns, boxes = [], []
    y_ref = -1.0  # lower edge of the passives: set from the first transistor drawn
    lu = 0.6 * R["lu.3"]  # well-tap pitch with margin on the latch-up distance

    def put(dev: Device, x_left: float) -> float:
        dev = fold_fingers(kit, dev, max_finger_w)
        probe = draw_fingers(Drawing(kit, "probe"), dev.role, dev.w, dev.l, dev.nf)
        bx0, by0, bx1, by1 = probe.bbox
        dx = dw.snap(x_left - bx0)
        placed = draw_fingers(Shifted(dw, dx, 0.0), dev.role, dev.w, dev.l, dev.nf)
        for c in placed.columns:
            columns.append((dev.nets[TERMINAL[c.terminal]], c.x + dx, c.y_top))
        boxes.append((bx0 + dx, by0, bx1 + dx, by1))
        return bx1 + dx

    def ntap(x: float, h: float) -> float:
        draw_tap(dw, "n", x, 0.0, x + t, h)
        xc = x + t / 2
        yc = R["licon.7"] + R["licon.1"] / 2
        via(dw, "mcon", xc, yc)
        columns.append((pbody, xc, yc + R["ct.1"] / 2 + R["m1.5"]))
        boxes.append((x - R["nsd.5a"], -R["nsd.5a"], x + t + R["nsd.5a"], h + R["nsd.5a"]))
        return x + t + R["nsd.5a"] + gap

    def put_res(d: Device, x: float) -> float:
        probe = draw_res(Drawing(kit, "probe"), d.w, d.l)
        bx0, by0, bx1, by1 = probe.bbox
        dx, dy = dw.snap(x - bx0), dw.snap(y_ref - by0)
        placed = draw_res(Shifted(dw, dx, dy), d.w, d.l)
        # r0's column drops from the lower head; r1's runs beside the body from the upper head
        x0, y0, x1, y1 = placed.pads["r0"]
        columns.append((d.nets[0], (x0 + x1) / 2 + dx, y1 + dy))
        x0, y0, x1, y1 = placed.pads["r1"]
        xr = (x0 + x1) / 2 + colw + R["m1.2"] + 2 * kit.rules["grid"]
        dw.rect("met1", x0 + dx, y0 + dy, xr + colw / 2 + dx, y1 + dy)
        columns.append((d.nets[1], xr + dx, y1 + dy))
        boxes.append((bx0 + dx, by0 + dy, bx1 + dx, by1 + dy))
        return bx1 + dx

    res_gap = max(R["poly.9"], R["nsd.2"] + R["psd.5a"], R["rpm.2"])
    x = 0.0
    n_right = None  # right edge of the last nmos drawn
    well_right = None  # the last n-well's right edge: the next keeps nwell.2a from it
    chains = []  # (x_left, [res devices]) drawn under the channel once its depth is known
    mark = 0.0
    if groups is None:
        groups = clusters(devices) if hierarchical else [devices]
    groups = [sub for g in groups for sub in split_by_well(g)]
    plans: dict = {}
    ceil: dict = {}  # (net, x) -> highest via1 centre a stacked gate's column may climb to
    if stacked:
        from retap.layout import stack
        for i, g in enumerate(groups):
            if stack.stackable(g, R["poly.1a"]):
                # nets reached from beyond the group keep their contacts (a row cell's pins
                # may be all of its nets: the labelled ones, ports and probes count)
                outside = set(labels) | set(ports) | set(probes)
                outside |= {n for j, h in enumerate(groups) if j != i for d in h for n in d.nets}
                units = stack.plan_units(kit, g, frozenset(outside))
                if units:
                    plans[i] = units
        if plans:
            fs = [c for us in plans.values() for u in us for c in u.p + u.n if isinstance(c, stack.Finger)]
            ph = max((f.w for f in fs if f.dev.role == "pmos"), default=0.42)
            nh = max((f.w for f in fs if f.dev.role == "nmos"), default=0.42)
            tiers = stack.tiers(kit, ph, nh, any(u.split is not None for us in plans.values() for u in us))
    last_kind = None
    for gi, group in enumerate(groups):
        if gi in plans:
            if last_kind == "dev":
                x = max(x, max(b[2] for b in boxes) + R["nwell.2a"])
            drawn = stack.draw_group(dw, plans[gi], dw.snap(x), tiers)
            columns.extend(drawn.columns)
            ceil.update(drawn.ceil)
            boxes.append(drawn.box)
            x = drawn.box[2] - R["difftap.10"]  # the next stacked group abuts
            well_right = n_right = drawn.box[2]
            last_kind = "stack"
            continue
        if last_kind == "stack":
            x = max(x, well_right + R["nwell.2a"])
        last_kind = "dev"
        x_group = x
        # m parallel copies are drawn as m devices; Magic and netgen merge them again
        group = [replace(d, name=f"{d.name}_m{k}" if d.m > 1 else d.name, m=1)
                 for d in group for k in range(d.m)]
        pm = [d for d in group if d.role == "pmos"]
        nm = [d for d in group if d.role == "nmos"]
        rs = [d for d in group if d.role == "res"]
        if symmetric:
            pm, nm = split_symmetric(pm), split_symmetric(nm)
        if mirror:
            pm, nm = pm[::-1], nm[::-1]
        nml = [d for d in nm if d.name in left_nmos]
        nm = [d for d in nm if d.name not in left_nmos]
        for d in nml:
            x = put(d, x) + dgap
        if nml and pm:
            x = boxes[-1][2] + R["difftap.9"]
        elif pm and n_right is not None:
            # the previous cluster's nmos keep difftap.9 from this cluster's well too
            x = max(x, n_right + R["difftap.9"])
        if pm:
            pbody = _one_body(pm, "pmos")
            well = R["difftap.8"]
            h = max(max(fold_fingers(kit, d, max_finger_w).w for d in pm), t)
            if well_right is not None:
                x = max(x, well_right + R["nwell.2a"])
            x_well = x
            x += well
            # a well tap in the middle of each run of at most 2 x lu of devices: every pmos is
            # within lu of a tap, as with a tap every lu from the left end, in half the taps
            widths = [_width(kit, fold_fingers(kit, d, max_finger_w)) + gap for d in pm]
            runs = max(1, math.ceil(sum(widths) / (2 * lu)))
            per = sum(widths) / runs
            acc, tapped = 0.0, 0
            for d, wd in zip(pm, widths):
                if tapped < runs and acc + wd / 2 >= per * (tapped + 0.5):
                    x += (gap - dgap) if acc else 0.0  # the tap's diffusion keeps difftap.3
                    x = ntap(x, h)
                    tapped += 1
                x = put(d, x) + dgap
                acc += wd
            while tapped < runs:
                x += gap - dgap
                x = ntap(x, h)
                tapped += 1
            p_right = boxes[-1][2] - R["psd.5a"] + well
            dw.rect("nwell", x_well, -well, p_right, h + well)
            boxes.append((x_well, -well, p_right, h + well))
            well_right = p_right
            x = p_right + R["difftap.9"]
        for d in nm:
            x = put(d, x) + dgap
            n_right = boxes[-1][2]
        if boxes:
            y_ref = min(b[1] for b in boxes)
        if rs and res_strip:
            mark = res_rules(kit)["mark"]
            xc = x_group + mark
            for chain in series_chains(rs):
                chains.append((xc, chain))
                xc += chain_length(kit, [d.l for d in chain]) + 2 * mark + R["rpm.2"]
            x = max(x, xc - R["rpm.2"] + res_gap)
            rs = []
        if rs:
            x += res_gap - gap
        for d in rs:
            x = put_res(d, x) + res_gap

    # channel: one met2 track per net, left-edge packed; the ring's net sits lowest
    ring_net = nbody
    stub_x = min(c[1] for c in columns) - colw - 2 * R["m1.2"]
    up = [c for c in columns if body_to_ring and c[0] == ring_net]
    if up:
        columns = [c for c in columns if c[0] != ring_net]
        ring_net = None  # the body net needs no track: its columns reach the ring directly
    rails: dict = {}  # net -> level over the devices
    if over_levels and thin_tracks:
        m_top = max(R["difftap.9"], 2 * R["difftap.3"])
        rails = _pack_over(kit, columns, ports, chains, over_levels, max(b[3] for b in boxes) + m_top + t, ceil,
                           over_first)
    rail_cols = [c for c in columns if c[0] in rails]
    columns = [c for c in columns if c[0] not in rails]
    rcols = []  # (net, x): resistor-head risers climbing from the chains to their tracks
    if chains:
        rcols = head_columns(kit, chains, columns, colw)
    columns_for_span = columns + [(n, cx, None) for n, cx in rcols]
    columns_for_span += [(n, px, None) for n, px in ports.items() if n not in rails]
    if ring_net:
        columns_for_span.append((ring_net, stub_x, None))
    ext = R["via.1a"] / 2 + R["m2.5"]
    span = {}
    for net, cx, _ in columns_for_span:
        lo, hi = span.get(net, (cx, cx))
        span[net] = (min(lo, cx), max(hi, cx))
    th = R["via.1a"] + 2 * R["m2.4"]
    pitch = th + R["m2.2"] + 2 * kit.rules["grid"]
    half = th / 2  # how far a track's metal reaches from its centre line
    if thin_tracks:
        pad_h = R["via.1a"] + 2 * R["m2.5"]
        half = pad_h / 2
        pitch = math.ceil((half + R["m2.2"] + R["m2.1"] / 2) / R["grid"] - 1e-6) * R["grid"]
        th = R["m2.1"]

    def land(cx, yc):
        dw.square("via1", cx, yc, R["via.1a"])
        if thin_tracks:
            dw.rect("met2", cx - colw / 2, yc - half, cx + colw / 2, yc + half)
    low = {n for n, _ in rcols}  # nets the chains reach: their tracks lie lowest
    order = sorted((n for n in span if n != ring_net), key=lambda n: (n in low, span[n][0]))
    rows: list[float] = []  # right end of each track
    assign = {}
    first_low = None
    for n in order:
        lo, hi = span[n][0] - ext, span[n][1] + ext
        if n in low and first_low is None:
            first_low = len(rows)
        for k, right in enumerate(rows):
            if (first_low is None or k >= first_low or n not in low) and right + R["m2.2"] <= lo:
                rows[k] = hi
                assign[n] = k
                break
        else:
            rows.append(hi)
            assign[n] = len(rows) - 1
    if ring_net and chains:
        # on top, so the many body columns stay short and leave the chains' risers room
        assign = {n: k + 1 for n, k in assign.items()}
        assign[ring_net] = 0
    elif ring_net:
        assign[ring_net] = len(rows)
    y_top = min(b[1] for b in boxes) - 2 * R["m1.2"]
    # a riser from a chain may stand right under a column of an upper net: the low tracks
    # keep the two via ends m1.2 apart
    first = min((assign[n] for n in low), default=None)
    drop = max(0.0, 2 * (R["via.1a"] / 2 + R["via.5a"]) + R["m1.2"] - pitch)
    track_y = {n: dw.snap(y_top - half - k * pitch - (drop if first is not None and k >= first else 0.0))
               for n, k in assign.items()}

    vh = R["via.1a"] / 2
    for n, yc in track_y.items():
        lo, hi = span[n]
        dw.rect("met2", lo - ext, yc - th / 2, hi + ext, yc + th / 2)
        if n in labels:  # the pin shape only at the port, not along the track (issue 37)
            xm = (lo + hi) / 2
            dw.rect("met2_pin", max(lo - ext, xm - th), yc - th / 2, min(hi + ext, xm + th), yc + th / 2)
            dw.label("met2_pin", n, xm, yc)
    for net, cx, ytop in columns:
        yc = track_y[net]
        dw.rect("met1", cx - colw / 2, yc - vh - R["via.5a"], cx + colw / 2, ytop)
        land(cx, yc)
    if rail_cols:
        track_y.update(_draw_rails(dw, rails, rail_cols, ports, labels, colw, th, pitch, half, land))
    if chains:
        ph = max(R["ct.1"] + 2 * R["m1.4"], R["m1.1"]) / 2
        y_low = min(track_y[n] for n in low)
        yc_chain = dw.snap(y_low - vh - R["via.5a"] - R["m1.2"] - ph)
        for xc, chain in chains:
            p = draw_res_chain(Shifted(dw, xc, yc_chain), chain[0].w, chain)
            b = p.bbox
            boxes.append((b[0] + xc, b[1] + yc_chain, b[2] + xc, b[3] + yc_chain))
        for n, cx in rcols:
            dw.rect("met1", cx - colw / 2, yc_chain - ph, cx + colw / 2, track_y[n] + vh + R["via.5a"])
            land(cx, track_y[n])

    # guard ring around row and channel, tied to the nmos body's track
    m = max(R["difftap.9"], 2 * R["difftap.3"])
    x0 = min(min(b[0] for b in boxes), stub_x - colw / 2) - m
    x1 = max(b[2] for b in boxes) + m
    if ports:
        x0 = min(x0, min(ports.values()) - m - 0.3)
        x1 = max(x1, max(ports.values()) + m + 0.3)
    # under a resistor chain the ring comes close enough that the chain's psdm merges into
    # the ring's (a gap would be a psdm sliver); the resistor body still keeps poly.9 to the tap
    m_low = m
    if chains:
        r = res_rules(kit)
        w = max(d.w for _, ch in chains for d in ch)
        need = R["poly.9"] - (max(w / 2 + r["mark"], r["rpm_min"] / 2) - w / 2)
        if need <= R["psd.5a"] - 0.025:
            m_low = R["psd.5a"] - 0.025
    # a row whose nets all ride over its devices has no channel below it
    low_track = min((v - half - m for n, v in track_y.items() if n not in rails), default=math.inf)
    y0 = min(low_track, min(b[1] for b in boxes) - m_low)
    y1 = max(b[3] for b in boxes) + m
    x0, y0, x1, y1 = (dw.snap(v) for v in (x0, y0, x1, y1))
    ring = draw_ring(dw, x0, y0, x1, y1, t) if ring else None
    for k, (net, cx, ytop) in enumerate(up):
        ry = y1 + t / 2
        via(dw, "mcon", cx, ry)
        dw.rect("met1", cx - colw / 2, ytop - R["ct.1"], cx + colw / 2, ry)
        if k == 0 and net in labels:
            pad = R["ct.1"] / 2 + R["m1.5"]
            dw.rect("met1_pin", cx - colw / 2, ry - pad, cx + colw / 2, ry + pad)
            dw.label("met1_pin", net, cx, ry)
    if ring_net:
        ry = y0 - t / 2
        via(dw, "mcon", stub_x, ry)
        yc = track_y[ring_net]
        dw.rect("met1", stub_x - colw / 2, ry - R["ct.1"] / 2 - R["m1.5"], stub_x + colw / 2, yc + vh + R["via.5a"])
        land(stub_x, yc)
    _unwired_pins(dw, [n for n in cell.pins if n in labels], (x0, y0, x1, y1))
    for n in probes:
        cx = next((c[1] for c in columns + rail_cols if c[0] == n), None)
        if cx is None or n not in track_y:
            raise InputError("probes", f"net {n!r} has no met2 track in {cell.name}", "a net routed in this row")
        dw.label("met2_label", n, cx, track_y[n])
    return RowLayout(dw, cell.name, ring, track_y, columns, (x0, y0, x1, y1), ports)


def _unwired_pins(dw, pins, box) -> None:
    """A pin no device of this cell touches (the regulated stage's vctrl and vdd, there for the
    line's interface) still gets a port: a lone met3 pad inside the ring, so LVS compares the
    same pin list and reports the net as disconnected on both sides. The rows use no met3."""
    R = dw.kit.rules
    texts = {lb.text for lb in dw.cell.labels}
    side = max(R["m3.1"], math.sqrt(R["m3.6"])) + 0.1
    x = box[0] + 1.0
    for n in (n for n in pins if n not in texts):
        y = box[3] - 1.0
        dw.rect("met3", x, y - side, x + side, y)
        dw.rect("met3_pin", x, y - side, x + side, y)
        dw.label("met3_pin", n, x + side / 2, y - side / 2)
        x += side + R["m3.2"] + 0.1


def _over_y0(kit) -> float:
    """The lowest level over the devices (diffusions start at y=0): a via pad above the centre
    of the narrowest device's contact, so it lands on that device's contact strip."""
    R = kit.rules
    return R["licon.5c"] + R["licon.1"] / 2 + (R["via.1a"] + 2 * R["m2.5"]) / 2


def _over_pitch(kit) -> float:
    R = kit.rules
    return math.ceil(((R["via.1a"] + 2 * R["m2.5"]) / 2 + R["m2.2"] + R["m2.1"] / 2) / R["grid"] - 1e-6) * R["grid"]


def _pack_over(kit, columns, ports, chains, levels: int, y_ceiling: float, ceil: dict | None = None,
               first=()) -> dict:
    """Left-edge packing of the nets no chain head reaches into the levels over the devices
    that stay under `y_ceiling` (the ring's outer edge); nets that do not fit stay below."""
    R = kit.rules
    low = {n for _, ch in chains for n in [ch[0].nets[0]] + [d.nets[1] for d in ch]}
    half = (R["via.1a"] + 2 * R["m2.5"]) / 2
    fit = int((y_ceiling - half - _over_y0(kit)) / _over_pitch(kit) + 1e-9) + 1
    levels = max(0, min(levels, fit))
    span: dict = {}
    for n, cx, _ in columns + [(n, px, None) for n, px in ports.items()]:
        lo, hi = span.get(n, (cx, cx))
        span[n] = (min(lo, cx), max(hi, cx))
    ext = R["via.1a"] / 2 + R["m2.5"]
    right = [-math.inf] * levels
    out = {}
    ceil = ceil or {}
    top: dict = {}  # net -> highest level centre every one of its columns reaches
    for n, cx, _ in columns:
        top[n] = min(top.get(n, math.inf), ceil.get((n, cx), math.inf))
    y0, pitch = _over_y0(kit), _over_pitch(kit)
    lead = [n for n in first if n in top and n not in low]  # nets with columns of their own
    for n in lead + sorted((n for n in span if n not in low and n not in lead and any(c[0] == n for c in columns)),
                           key=lambda n: span[n][0]):
        lo, hi = span[n][0] - ext, span[n][1] + ext
        for k in range(levels):
            if y0 + k * pitch > top[n] + 1e-9:
                break
            if right[k] + R["m2.2"] <= lo:
                right[k] = hi
                out[n] = k
                break
    return out


def _draw_rails(dw, rails, rail_cols, ports, labels, colw, th, pitch, half, land) -> dict:
    """The met2 tracks over the device row; each net's columns climb to its own."""
    R = dw.kit.rules
    y0 = _over_y0(dw.kit)
    rail_y, span = {}, {}
    for n, cx, _ in rail_cols + [(n, px, None) for n, px in ports.items() if n in rails]:
        lo, hi = span.get(n, (cx, cx))
        span[n] = (min(lo, cx), max(hi, cx))
    ext = R["via.1a"] / 2 + R["m2.5"]
    for n, k in rails.items():
        yc = rail_y[n] = dw.snap(y0 + k * pitch)
        lo, hi = span[n]
        dw.rect("met2", lo - ext, yc - th / 2, hi + ext, yc + th / 2)
        if n in labels:  # the pin shape only at the port, not along the track (issue 37)
            xm = (lo + hi) / 2
            dw.rect("met2_pin", max(lo - ext, xm - th), yc - th / 2, min(hi + ext, xm + th), yc + th / 2)
            dw.label("met2_pin", n, xm, yc)
    vh = R["via.1a"] / 2 + R["via.5a"]
    for n, cx, ytop in rail_cols:
        yc = rail_y[n]
        lo, hi = min(ytop - R["ct.1"], yc - vh), max(ytop, yc + half, yc + vh)
        # a rail right over a narrow device's contact leaves a met1 island of one via pad:
        # grow it up to met1's minimum area
        hi = max(hi, lo + math.ceil(R["m1.6"] / colw / R["grid"]) * R["grid"] + R["grid"])
        dw.rect("met1", cx - colw / 2, lo, cx + colw / 2, hi)
        land(cx, yc)
    return rail_y


def _width(kit, d: Device) -> float:
    b = draw_fingers(Drawing(kit, "probe"), d.role, d.w, d.l, d.nf).bbox
    return b[2] - b[0]
