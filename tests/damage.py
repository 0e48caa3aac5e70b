"""DELIBERATE TEST BUGS. Every function here damages a copy of a netlist, a layout or a Cell so
that a check must fail (or, for the one change inside a tolerance, must still pass); none is
ever applied to the product. Kept under tests/, applied by the tests to files of their own.

- resize: one transistor's W or L moved by a relative step, rounded to the kit's grid away from
  the original (just past a tolerance) or toward it (inside one);
- swap_ports: two ports swapped in a subcircuit's .subckt line;
- add_port / drop_port: a port more or less on that line;
- halve_filter, double_up_current, open_pump_output: the core bench's faults (every MiM plate
  at half its length; the pump's up source twice as wide; the pump's vctrl pin on a net of its
  own), moved here from retap/benches/core_bench.py (issue 30: no fault knob in the product);
- halve_extracted: one starving device of one stage at half its width in the extracted line;
  halve_starving: the same in the schematic line's netlist;
- double_up_source: the pump Cell with its up sources twice as strong;
- pump_up_doubled, pump_opened: the behavioural loop's pump with twice the up current, or cut
  off from the filter;
- strip_tap_rings: a layout copy without its tap rings (all, or the one around the whole block),
  moved here from the SG13G2 placers' rings=False; Damaged: a drawing whose GDS is so edited
  after it is written, for a sign-off run that must fail.
"""
from __future__ import annotations

import math
import re

# a transistor card: SKY130's X lines (sky130_fd_pr__nfet_01v8 ... W=1 L=0.15) or SG13G2's CDL
# M lines (sg13_lv_nmos ... W=1u L=0.13u)
_MOS = re.compile(r"^[XM]\S+\s.*(?:nfet|pfet|nmos|pmos)\S*\s.*\bW=.*\bL=", re.IGNORECASE)
_VALUE = r"([0-9.eE+-]+?)(u?)(?=\s|$)"


def _subckt_span(lines: list, name: str) -> tuple:
    for i, line in enumerate(lines):
        f = line.split()
        if len(f) >= 2 and f[0].lower() == ".subckt" and f[1] == name:
            j = next(k for k in range(i + 1, len(lines)) if lines[k].split()[:1] and lines[k].split()[0].lower() == ".ends")
            return i, j
    raise ValueError(f"no .subckt {name}")


def resize(text: str, param: str, rel: float, *, grid: float = 0.005, inside: bool = False,
           w_min: float = 0.0, steps: int | None = None) -> tuple:
    """(damaged text, the device's name, old, new): the first transistor line (whose W is at
    least w_min) with its `param` ('W' or 'L', in um, with or without a 'u') changed by `rel`
    (signed), rounded to the grid away from the original value, or toward it with inside=True
    (the largest grid step that stays within |rel|); with `steps`, by that many grid steps in
    the sense of `rel` instead. Raises ValueError when no device fits."""
    lines = text.splitlines()
    for k, line in enumerate(lines):
        if not _MOS.match(line):
            continue
        w = float(re.search(rf"\bW={_VALUE}", line).group(1))
        if w < w_min:
            continue
        m = re.search(rf"\b{param}={_VALUE}", line)
        old, unit = float(m.group(1)), m.group(2)
        moved = old * rel / grid
        n = steps if steps is not None else math.floor(abs(moved) + 1e-9) if inside else math.ceil(abs(moved) - 1e-9)
        if n == 0:
            continue
        new = round(old + math.copysign(n * grid, rel), 6)
        lines[k] = line[:m.start()] + f"{param}={new:g}{unit}" + line[m.end():]
        return "\n".join(lines) + "\n", line.split()[0], old, new
    raise ValueError(f"no transistor to resize by {rel:+.2%} in {param}")


def swap_ports(text: str, name: str, a: int = 0, b: int = 1) -> str:
    lines = text.splitlines()
    i, _ = _subckt_span(lines, name)
    f = lines[i].split()
    ports = f[2:]
    ports[a], ports[b] = ports[b], ports[a]
    lines[i] = " ".join(f[:2] + ports)
    return "\n".join(lines) + "\n"


def add_port(text: str, name: str, port: str = "xpin") -> str:
    lines = text.splitlines()
    i, _ = _subckt_span(lines, name)
    lines[i] = lines[i] + f" {port}"
    return "\n".join(lines) + "\n"


def drop_port(text: str, name: str, index: int = 0) -> str:
    lines = text.splitlines()
    i, _ = _subckt_span(lines, name)
    f = lines[i].split()
    del f[2 + index]
    lines[i] = " ".join(f)
    return "\n".join(lines) + "\n"


# -- the core bench's faults: transforms of the generated core netlist (its subckt lines end
# with ".ends <name>") ----------------------------------------------------------------------
def _named_span(text: str, name: str) -> tuple[int, int]:
    a = text.index(f".subckt {name} ")
    return a, text.index(f".ends {name}", a)


def halve_filter(text: str) -> str:
    """Every MiM plate of the filter at half its length: half the capacitance."""
    a, b = _named_span(text, "rt_filter")
    body = re.sub(r"\b([lL])=([0-9.eE+-]+)(u?)", lambda m: f"{m.group(1)}={float(m.group(2)) / 2:g}{m.group(3)}",
                  text[a:b])
    if body == text[a:b]:
        raise ValueError("no MiM length found in rt_filter")
    return text[:a] + body + text[b:]


def _edit_lines(text: str, subckt: str, first_token: str, edit) -> str:
    """Apply edit(fields) -> fields to the one line of `subckt` whose first token is given."""
    a, b = _named_span(text, subckt)
    lines = text[a:b].splitlines()
    hits = [i for i, ln in enumerate(lines) if ln.split()[:1] == [first_token]]
    if len(hits) != 1:
        raise ValueError(f"expected one {first_token} line in {subckt}, found {len(hits)}")
    lines[hits[0]] = " ".join(edit(lines[hits[0]].split()))
    return text[:a] + "\n".join(lines) + "\n" + text[b:]


def _scaled_w(fields: list, k: float) -> list:
    out = [re.sub(r"^([wW])=([0-9.eE+-]+)(u?)$", lambda m: f"{m.group(1)}={float(m.group(2)) * k:g}{m.group(3)}", f)
           for f in fields]
    if out == fields:
        raise ValueError(f"no W= in {' '.join(fields)!r}")
    return out


def double_up_current(text: str) -> str:
    """The pump's up source (MPS in each unit) twice as wide: the up current doubles."""
    return _edit_lines(text, "pump_unit", "XMPS", lambda f: _scaled_w(f, 2.0))


def open_pump_output(text: str) -> str:
    """The pump's vctrl pin on a net of its own: the pump no longer reaches the filter."""
    def cut(f):
        if f[1] != "vctrl":
            raise ValueError(f"pump's first pin is {f[1]}, not vctrl")
        return [f[0], "vctrl_open", *f[2:]]
    return _edit_lines(text, "rt_core", "XCP", cut)


# -- the line's planted fault on its extracted netlist (moved from retap/benches/line_postlayout.py)
def _net_base(net: str) -> str:
    return net.split(".")[0]


def halve_extracted(text: str, stage: int, device: str = "MNS2") -> str:
    """The brief's planted fault on the extracted line: stage `stage`'s starving device `device`
    (MNS1/MPS1: the first inverter's, MNS2/MPS2: the second's) at half its width. Found by its
    connections: the stage's switch of that type whose gate (inverter 2) or drain (inverter 1)
    is the stage's inner node S<k>_mid, then the other transistor of that type on the switch's
    stack node (the starver shares its diffusion)."""
    kind = {"N": "nfet", "P": "pfet"}[device[1]]
    inv = device[-1]
    mid = f"S{stage}_mid"
    cards = []
    for i, ln in enumerate(text.splitlines()):
        f = ln.split()
        if f and f[0][0] in "Xx" and len(f) >= 6 and kind in f[5]:
            cards.append((i, f))
    if inv == "2":
        sw = [c for c in cards if _net_base(c[1][2]) == mid]
    else:
        sw = [c for c in cards if _net_base(c[1][2]) != mid and mid in (_net_base(c[1][1]), _net_base(c[1][3]))]
    if len(sw) != 1:
        raise ValueError(f"{len(sw)} {kind} switches on {mid} (inverter {inv})")
    d, s = _net_base(sw[0][1][1]), _net_base(sw[0][1][3])
    stack = [n for n in (d, s) if n.startswith("a_")]
    if len(stack) != 1:
        raise ValueError(f"no unnamed stack node on {mid}'s switch: {d}, {s}")
    st = [c for c in cards if c[0] != sw[0][0] and stack[0] in (_net_base(c[1][1]), _net_base(c[1][3]))]
    if len(st) != 1:
        raise ValueError(f"{len(st)} starvers on stack node {stack[0]}")
    lines = text.splitlines()
    i, f = st[0]
    lines[i] = " ".join(re.sub(r"^(w=)([0-9.eE+-]+)$", lambda m: f"{m.group(1)}{float(m.group(2)) / 2:g}", x)
                        for x in f)
    if lines[i] == " ".join(f):
        raise ValueError(f"no w= on {f[0]}")
    return "\n".join(lines) + "\n"


# -- the schematic line's planted fault ------------------------------------------------------
def halve_starving(text: str, stage: int, device: str, factor: float = 0.5) -> str:
    """The brief's planted fault on the schematic line (moved from retap/cells/starved.py's
    scale_starving): line stage XS<stage> gets a copy of the stage cell with one starving
    device's width times `factor` (one half by default)."""
    m = re.search(r"^\.subckt starved_stage .*?^\.ends starved_stage\n", text, re.S | re.M)
    if m is None:
        raise ValueError("no starved_stage subcircuit in the netlist")
    body, n = re.subn(rf"(^X{device} .*?\b[Ww]=)([0-9.]+)", lambda mm: f"{mm.group(1)}{float(mm.group(2)) * factor:g}",
                      m.group(0).replace("starved_stage", "starved_stage_fault"), flags=re.M)
    if n != 1:
        raise ValueError(f"starving device {device} not found once in starved_stage")
    text = text.replace(m.group(0), m.group(0) + body)
    text, n = re.subn(rf"^(XS{stage} .*) starved_stage$", r"\1 starved_stage_fault", text, flags=re.M)
    if n != 1:
        raise ValueError(f"line stage XS{stage} not found")
    return text


# -- the pump's up current doubled, as a Cell (moved from retap/cells/pump.py's up_scale) ----
def double_up_source(pump):
    """The pump Cell with every unit's up source (MPS) twice as strong (its finger count
    doubled): the up current doubles. A copy; the pump itself is untouched."""
    from dataclasses import replace

    def unit(c):
        devs = tuple(replace(d, nf=d.nf * 2) if d.name == "MPS" else d for d in c.devices)
        if devs == c.devices:
            raise ValueError(f"no MPS in {c.name}")
        return replace(c, name=c.name + "_upx", devices=devs)

    units = {i.cell.name: unit(i.cell) for i in pump.instances if i.cell.name.startswith("pump_unit")}
    if not units:
        raise ValueError(f"no pump unit in {pump.name}")
    inst = tuple(replace(i, cell=units.get(i.cell.name, i.cell)) for i in pump.instances)
    return replace(pump, name=pump.name + "_upx", instances=inst)


# -- the behavioural loop's pump faults (moved from retap.loop.behavioural.LoopParams' knobs) --
def _pump_of(p):
    """The loop's pump as a current function (v, grow, acquisition) -> A into the filter."""
    if p.pump_curve is not None:
        return p.pump_curve
    return lambda v, grow, acq: (-1.0 if grow else 1.0) * (p.icp_acq_a if acq else p.icp_a)


def pump_up_doubled(p):
    """A copy of the loop's parameters whose pump sources twice the up current (vctrl rising)."""
    from dataclasses import replace
    base = _pump_of(p)
    return replace(p, pump_curve=lambda v, grow, acq: base(v, grow, acq) * (1.0 if grow else 2.0))


def pump_opened(p):
    """A copy whose pump no longer reaches the filter: no current, no switch-node charge."""
    from dataclasses import replace
    return replace(p, pump_curve=lambda v, grow, acq: 0.0, c_switch_f=0.0)


# -- layouts without their tap rings (moved from the SG13G2 placers' rings=False) -------------
def strip_tap_rings(kit, gds, out, top: str, *, which: str = "all"):
    """Deliberate test bug: a copy of layout `gds` (flattened) written to `out` without the Activ
    of its closed tap rings: every ring ('all': the devices' bodies then float and no device is
    guarded), or only the ring around the whole block ('outer'). A ring is a contacted tap polygon with a hole,
    by the kit's generic layer names (activ, gatpoly, cont, polyres). Raises ValueError when
    there is no such ring to remove: the damage is never a quiet no-op."""
    import klayout.db as kdb

    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise ValueError(f"no top cell {top} in {gds}")
    cell.flatten(-1, True)

    def region(name):
        i = ly.find_layer(*kit.layers[name])
        return (kdb.Region(cell.shapes(i)).merged(), i) if i is not None else (kdb.Region(), None)

    activ, ai = region("activ")
    gat, _ = region("gatpoly")
    cont, _ = region("cont")
    res, _ = region("polyres")
    rings = [p for p in activ.not_interacting(gat).each()
             if p.holes() and not (kdb.Region(p) & cont).is_empty()]
    if which == "outer":
        devices = (activ & gat) + res
        rings = [p for p in rings if (devices - kdb.Region(kdb.Polygon(list(p.each_point_hull())))).is_empty()]
    elif which != "all":
        raise ValueError(f"which={which!r}: 'all' or 'outer'")
    if not rings:
        raise ValueError(f"no {which} tap ring in {top}")
    cell.shapes(ai).clear()
    cell.shapes(ai).insert(activ - kdb.Region(rings))
    ly.write(str(out))
    return out


class Damaged:
    """A drawing whose written GDS is damaged by `edit(path)` after the product wrote it (for a
    sign-off run that must fail); bbox() is the drawing's own."""

    def __init__(self, drawn, edit):
        self.drawn, self.edit = drawn, edit

    def write(self, path):
        from pathlib import Path
        p = self.drawn.write(path) or Path(path)
        self.edit(Path(p))
        return p

    def bbox(self, *a, **kw):
        return self.drawn.bbox(*a, **kw)
