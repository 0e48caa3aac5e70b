"""LEF abstract of any generated block, from its gdstk cell and its Cell's pin list, and the
check that the abstract agrees with the GDS it came from.

What the abstract says:
- SIZE: the bounding box of every shape (all layers, hierarchy flattened). Geometry stays in
  the GDS frame and ORIGIN shifts it so the box's lower-left is the placement point (LEF 5.8
  reference, MACRO ORIGIN), so the GDS (FOREIGN at 0 0) and the abstract line up unchanged.
- PIN: each pin of the Cell, found by its label on a pin or label layer of a routing metal;
  its port shapes are the pin-purpose shapes of that metal that hold the label point, or,
  where there are none (SG13G2 labels the drawn metal), the drawn metal shape under it.
  A pin without a label is an error, never a silently missing pin.
- OBS per routing metal: the drawn metal minus the pin shapes. A layer whose merged metal
  breaks into more than MAX_EXACT_RECTS rectangles is covered whole instead (its bounding box
  minus each pin grown by the layer's spacing), as abstract writers usually do for the dense
  lower metals: a router gains nothing from thousands of small holes it cannot use.

Layer names are the kits' technology LEF names (see LEF_NAMES).
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import gdstk
import klayout.db as kdb

from retap.errors import InputError
from retap.study.handover import pins as pinmod

DBU = 0.001  # um; both kits draw on a 5 nm grid
MAX_EXACT_RECTS = 400

# generic metal name -> technology-LEF layer name, bottom up. Sources:
# sky130A libs.ref/sky130_fd_sc_hd/techlef/*.tlef; ihp-sg13g2 libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
LEF_NAMES = {
    "sky130": {"li": "li1", "met1": "met1", "met2": "met2", "met3": "met3", "met4": "met4", "met5": "met5"},
    "sg13g2": {"metal1": "Metal1", "metal2": "Metal2", "metal3": "Metal3", "metal4": "Metal4",
               "metal5": "Metal5", "topmetal1": "TopMetal1", "topmetal2": "TopMetal2"},
}
# spacing that keeps an obstruction clear of a pin (the layer's minimum space, kit rule names)
SPACE_RULES = {
    "sky130": {"li": "li.3", "met1": "m1.2", "met2": "m2.2", "met3": "m3.2", "met4": "m4.2"},
    "sg13g2": {"metal1": "M1_b", "metal2": "M2_b", "metal3": "M3_b", "metal4": "M4_b", "metal5": "M5_b"},
}


@dataclass
class Abstract:
    name: str
    bbox: tuple  # x0, y0, x1, y1 in GDS coordinates, um
    pins: dict  # pin -> {"layer": LEF name, "rects": [(x0, y0, x1, y1)], "direction", "use"}
    obs: dict  # LEF layer -> list of polygons [(x, y), ...] in GDS coordinates
    obs_mode: dict = field(default_factory=dict)  # LEF layer -> "exact" | "cover"

    @property
    def size(self) -> tuple[float, float]:
        x0, y0, x1, y1 = self.bbox
        return round(x1 - x0, 3), round(y1 - y0, 3)


def metals(kit) -> list[str]:
    """Routing metals of the kit that have a pin purpose, bottom up."""
    names = LEF_NAMES.get(kit.name)
    if names is None:
        raise InputError("kit", f"{kit.name!r} has no LEF layer names", ", ".join(LEF_NAMES))
    return [m for m in names if m in kit.layers and f"{m}_pin" in kit.layers]


def _region(polys) -> kdb.Region:
    r = kdb.Region()
    for p in polys:
        r.insert(kdb.Polygon([kdb.Point(round(x / DBU), round(y / DBU)) for x, y in p.points]))
    r.merge()
    return r


def _shapes(cell: gdstk.Cell, kit, name: str) -> list:
    lay, dt = kit.layers[name]
    return cell.get_polygons(apply_repetitions=True, include_paths=True, depth=None, layer=lay, datatype=dt)


def _label_metal(kit) -> dict:
    """(layer, texttype) of every pin and label layer -> its metal."""
    out = {}
    for m in metals(kit):
        for suffix in ("_pin", "_label"):
            if m + suffix in kit.layers:
                out[kit.layers[m + suffix]] = m
    return out


def _poly_points(poly: kdb.Polygon) -> list[tuple]:
    return [(round(p.x * DBU, 3), round(p.y * DBU, 3)) for p in poly.each_point_hull()]


class _Ports:
    """Where a label's pin lies: the pin-purpose shapes of its metal under the label (SKY130
    draws them), else the drawn metal under it (SG13G2 labels the metal itself)."""

    def __init__(self, kit, cell):
        self.kit, self.cell, self.cache = kit, cell, {}

    def _reg(self, name):
        if name not in self.cache:
            self.cache[name] = _region(_shapes(self.cell, self.kit, name))
        return self.cache[name]

    def at(self, metal: str, x: float, y: float) -> tuple[kdb.Region, str]:
        xi, yi = round(x / DBU), round(y / DBU)
        probe = kdb.Region(kdb.Box(xi - 1, yi - 1, xi + 1, yi + 1))
        hit = self._reg(metal + "_pin").interacting(probe)
        if not hit.is_empty():
            return hit, "pin"
        return self._reg(metal).interacting(probe), "metal"


def abstract(kit, cell: gdstk.Cell, pin_names, *, name: str | None = None,
             max_exact_rects: int = MAX_EXACT_RECTS) -> Abstract:
    pin_names = list(pin_names)
    bb = cell.bounding_box()
    if bb is None:
        raise InputError("layout", f"cell {cell.name} is empty", "a drawn block")
    bbox = (round(bb[0][0], 3), round(bb[0][1], 3), round(bb[1][0], 3), round(bb[1][1], 3))
    lab_metal = _label_metal(kit)
    lef = LEF_NAMES[kit.name]
    ports = _Ports(kit, cell)
    found: dict = {}
    for lab in cell.get_labels(depth=None):
        m = lab_metal.get((lab.layer, lab.texttype))
        if m is None or lab.text not in pin_names:
            continue
        entry = found.setdefault(lab.text, {"layer": lef[m], "metal": m, "polys": [], "region": kdb.Region()})
        if entry["metal"] != m:
            continue  # one layer per pin: the first label found decides
        hit, _ = ports.at(m, *lab.origin)
        for poly in hit.decompose_trapezoids_to_region().each():
            pts = _poly_points(poly)
            if pts not in entry["polys"]:
                entry["polys"].append(pts)
        entry["region"] += hit
    missing = [p for p in pin_names if p not in found or not found[p]["polys"]]
    if missing:
        raise InputError("layout pins", f"{cell.name} has no labelled pin shape for {', '.join(missing)}",
                         "a label on a pin shape (or on drawn metal) for every pin of the Cell")
    pins = {}
    for p in pin_names:
        d, use, _ = pinmod.role(p)
        pins[p] = {"layer": found[p]["layer"], "metal": found[p]["metal"], "polys": found[p]["polys"],
                   "direction": d, "use": use}
    obs, mode = {}, {}
    for m in metals(kit):
        metal = _region(_shapes(cell, kit, m))
        if metal.is_empty():
            continue
        pins_here = kdb.Region()
        for f in found.values():
            if f["metal"] == m:
                pins_here += f["region"]
        pins_here.merge()
        exact = (metal - pins_here)
        pieces = exact.decompose_trapezoids_to_region()
        if pieces.count() <= max_exact_rects:
            out, mode[lef[m]] = pieces, "exact"
        else:
            rule = SPACE_RULES.get(kit.name, {}).get(m)
            halo = round(kit.rules.get(rule, 0.2) / DBU) if rule else round(0.2 / DBU)
            cover = kdb.Region(metal.bbox()) - pins_here.sized(halo)
            out, mode[lef[m]] = cover.decompose_trapezoids_to_region(), "cover"
        obs[lef[m]] = [_poly_points(p) for p in out.each()]
    return Abstract(name or cell.name, bbox, pins, obs, mode)


def _fmt(v: float) -> str:
    return f"{v:.3f}"


def _geom(points, ox, oy) -> str:
    xs, ys = [x - ox for x, _ in points], [y - oy for _, y in points]
    if len(points) == 4 and len(set(xs)) == 2 and len(set(ys)) == 2:
        return f"RECT {_fmt(min(xs))} {_fmt(min(ys))} {_fmt(max(xs))} {_fmt(max(ys))} ;"
    return "POLYGON " + " ".join(f"{_fmt(x)} {_fmt(y)}" for x, y in zip(xs, ys)) + " ;"


def render(a: Abstract, *, comment: str = "") -> str:
    ox, oy = a.bbox[0], a.bbox[1]
    w, h = a.size
    # geometry in the GDS frame; ORIGIN does the shift
    out = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;']
    if comment:
        out.insert(0, f"# {comment}")
    out += [f"MACRO {a.name}", "  CLASS BLOCK ;", f"  ORIGIN {_fmt(-ox)} {_fmt(-oy)} ;",
            f"  FOREIGN {a.name} 0 0 ;", f"  SIZE {_fmt(w)} BY {_fmt(h)} ;",
            "  SYMMETRY X Y ;"]
    for name, p in a.pins.items():
        out += [f"  PIN {name}", f"    DIRECTION {p['direction'].upper()} ;", f"    USE {p['use'].upper()} ;",
                "    PORT", f"      LAYER {p['layer']} ;"]
        out += [f"        {_geom(pts, 0, 0)}" for pts in p["polys"]]
        out += ["    END", f"  END {name}"]
    out.append("  OBS")
    for layer, polys in a.obs.items():
        out.append(f"    LAYER {layer} ;")
        out += [f"      {_geom(pts, 0, 0)}" for pts in polys]
    out += ["  END", f"END {a.name}", "", "END LIBRARY", ""]
    return "\n".join(out)


def write(a: Abstract, path, **kw) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".lef.tmp")
    tmp.write_text(render(a, **kw))
    tmp.replace(path)
    return path


# ---- reading back and checking -------------------------------------------------------------

def parse(text: str) -> dict:
    """The parts of a one-macro LEF the check needs: name, origin, size, pins with their layer
    and rectangles/polygons, and obstruction layers. Written for what render() emits plus the
    LEF syntax it uses, not for every LEF."""
    toks = re.findall(r'"[^"]*"|[^\s;]+|;', re.sub(r"#.*", "", text))
    i, out = 0, {"pins": {}, "obs": {}, "extent": [float("inf"), float("inf"), -float("inf"), -float("inf")]}
    cur, layer, section = None, None, None
    while i < len(toks):
        t = toks[i]
        if t == "MACRO":
            out["name"] = toks[i + 1]
            i += 2
            continue
        if t == "ORIGIN":
            out["origin"] = (float(toks[i + 1]), float(toks[i + 2]))
        elif t == "SIZE":
            out["size"] = (float(toks[i + 1]), float(toks[i + 3]))
        elif t == "PIN":
            cur, section = toks[i + 1], "pin"
            out["pins"][cur] = {"layers": set(), "shapes": []}
            i += 2
            continue
        elif t == "OBS":
            section = "obs"
        elif t == "DIRECTION" and section == "pin":
            out["pins"][cur]["direction"] = toks[i + 1]
        elif t == "LAYER":
            layer = toks[i + 1]
            if section == "pin":
                out["pins"][cur]["layers"].add(layer)
            elif section == "obs":
                out["obs"].setdefault(layer, 0)
        elif t in ("RECT", "POLYGON"):
            j = i + 1
            nums = []
            while toks[j] != ";":
                nums.append(float(toks[j]))
                j += 1
            if t == "RECT":
                x0, y0, x1, y1 = nums
                pts = [(x0, y0), (x1, y0), (x1, y1), (x0, y1)]
            else:
                pts = list(zip(nums[0::2], nums[1::2]))
            e = out["extent"]
            e[:] = [min(e[0], *(x for x, _ in pts)), min(e[1], *(y for _, y in pts)),
                    max(e[2], *(x for x, _ in pts)), max(e[3], *(y for _, y in pts))]
            if section == "pin":
                out["pins"][cur]["shapes"].append((layer, pts))
            elif section == "obs":
                out["obs"][layer] += 1
            i = j
        elif t == "END" and section == "pin" and i + 1 < len(toks) and toks[i + 1] == cur:
            section = None
        i += 1
    return out


def check(kit, lef_path, gds_path, top: str, pin_names) -> list[str]:
    """Problems found holding the LEF against the GDS (empty when they agree): the size and
    origin against the GDS bounding box; every pin present, on the metal of its GDS label, with
    each port shape covering the label point and lying on that metal's pin shapes; no extra pins."""
    lef = parse(Path(lef_path).read_text())
    lib = gdstk.read_gds(str(gds_path))
    cells = {c.name: c for c in lib.cells}
    if top not in cells:
        return [f"GDS has no cell {top}"]
    cell = cells[top]
    (x0, y0), (x1, y1) = cell.bounding_box()
    bad = []
    tol = 0.0015
    if lef.get("name") != top:
        bad.append(f"macro name {lef.get('name')} is not the GDS top {top}")
    w, h = lef.get("size", (0, 0))
    if abs(w - (x1 - x0)) > tol or abs(h - (y1 - y0)) > tol:
        bad.append(f"SIZE {w} x {h} but the GDS is {x1 - x0:.3f} x {y1 - y0:.3f}")
    ox, oy = lef.get("origin", (0, 0))
    if abs(ox + x0) > tol or abs(oy + y0) > tol:
        bad.append(f"ORIGIN {ox} {oy} does not put the GDS lower-left ({x0:.3f}, {y0:.3f}) at 0 0")
    e = lef["extent"]
    if e[0] + ox < -tol or e[1] + oy < -tol or e[2] + ox > w + tol or e[3] + oy > h + tol:
        bad.append(f"LEF geometry {e} reaches outside SIZE {w} x {h} after ORIGIN")
    lef_of = {v: k for k, v in LEF_NAMES[kit.name].items()}
    lab_metal = _label_metal(kit)
    labels = {}
    for lab in cell.get_labels(depth=None):
        m = lab_metal.get((lab.layer, lab.texttype))
        if m:
            labels.setdefault(lab.text, []).append((m, lab.origin))
    extra = sorted(set(lef["pins"]) - set(pin_names))
    if extra:
        bad.append(f"LEF pins not in the Cell: {', '.join(extra)}")
    ports = _Ports(kit, cell)
    for p in pin_names:
        lp = lef["pins"].get(p)
        if lp is None:
            bad.append(f"pin {p} missing from the LEF")
            continue
        if p not in labels:
            bad.append(f"pin {p} has no label in the GDS")
            continue
        holds_label = False
        for layer, pts in lp["shapes"]:
            m = lef_of.get(layer)
            if m is None:
                bad.append(f"pin {p} on unknown layer {layer}")
                continue
            shape = kdb.Region(kdb.Polygon([kdb.Point(round(x / DBU), round(y / DBU)) for x, y in pts]))
            allowed = kdb.Region()
            for lm, (lx, ly) in labels[p]:
                if lm != m:
                    continue
                region, _ = ports.at(m, lx, ly)
                allowed += region
                probe = kdb.Region(kdb.Box(round(lx / DBU) - 1, round(ly / DBU) - 1,
                                           round(lx / DBU) + 1, round(ly / DBU) + 1))
                holds_label |= not shape.interacting(probe).is_empty()
            if not (shape - allowed).is_empty():
                bad.append(f"pin {p}: LEF shape on {layer} is not on the GDS pin shape under its label")
        if not holds_label:
            bad.append(f"pin {p}: no LEF port shape holds its GDS label on the label's metal")
    return bad
