"""xschem symbol of a block from its Cell's pin list, and a test-bench schematic that places it.

The symbol's pins are the Cell's pins in the Cell's order, numbered pins grouped into one bus
pin (sub0..sub127 -> sub[0:127], named in pin-list order because xschem expands a bus in the
order its name gives, and the expansion must land on the .subckt's order). Inputs and analog
pins on the left, outputs on the right, supply on top, ground below. Netlisting uses
`@pinlist`, so a subcircuit of the same name (transistor netlist or the Verilog-A wrapper)
drops in behind it.
"""
from __future__ import annotations

from pathlib import Path

from retap.study.handover import pins as pinmod

PITCH = 20
STUB = 20
HEADER = "v {xschem version=3.4.7 file_version=1.2}\n"
XSCHEM_DIR = {"input": "in", "output": "out", "inout": "inout"}


def _side(g: pinmod.PinGroup) -> str:
    if g.use == "power":
        return "top"
    if g.use == "ground":
        return "bottom"
    return "right" if g.direction == "output" else "left"


def layout(pin_names) -> tuple[list, tuple]:
    """Pin groups with their connection point, and the body box (x0, y0, x1, y1)."""
    gs = pinmod.groups(pin_names)
    sides = {s: [g for g in gs if _side(g) == s] for s in ("left", "right", "top", "bottom")}
    rows = max(len(sides["left"]), len(sides["right"]), 1)
    cols = max(len(sides["top"]), len(sides["bottom"]), 1)
    w = max(160, (cols + 1) * PITCH * 2)
    h = (rows + 1) * PITCH
    x0, y0, x1, y1 = -w // 2, -h // 2, w // 2, h // 2
    placed = []
    for i, g in enumerate(sides["left"]):
        placed.append((g, "left", x0 - STUB, y0 + (i + 1) * PITCH))
    for i, g in enumerate(sides["right"]):
        placed.append((g, "right", x1 + STUB, y0 + (i + 1) * PITCH))
    for i, g in enumerate(sides["top"]):
        placed.append((g, "top", x0 + (i + 1) * 2 * PITCH, y0 - STUB))
    for i, g in enumerate(sides["bottom"]):
        placed.append((g, "bottom", x0 + (i + 1) * 2 * PITCH, y1 + STUB))
    # xschem's @pinlist follows the order of the pin boxes: keep the Cell's order
    order = {g.name: i for i, g in enumerate(gs)}
    placed.sort(key=lambda p: order[p[0].name])
    return placed, (x0, y0, x1, y1)


def symbol_text(name: str, pin_names, *, description: str = "") -> str:
    placed, (x0, y0, x1, y1) = layout(pin_names)
    out = [HEADER.rstrip("\n"), "G {}",
           "K {type=primitive\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}",
           "V {}", "S {}", "E {}",
           f"P 4 5 {x0} {y0} {x1} {y0} {x1} {y1} {x0} {y1} {x0} {y0} {{}}"]
    for g, side, x, y in placed:
        if side == "left":
            out.append(f"L 4 {x} {y} {x0} {y} {{}}")
            out.append(f"T {{{g.name}}} {x0 + 4} {y - 4} 0 0 0.2 0.2 {{}}")
        elif side == "right":
            out.append(f"L 4 {x1} {y} {x} {y} {{}}")
            out.append(f"T {{{g.name}}} {x1 - 4} {y - 4} 0 1 0.2 0.2 {{}}")
        elif side == "top":
            out.append(f"L 4 {x} {y} {x} {y0} {{}}")
            out.append(f"T {{{g.name}}} {x + 2} {y0 + 4} 0 0 0.2 0.2 {{}}")
        else:
            out.append(f"L 4 {x} {y1} {x} {y} {{}}")
            out.append(f"T {{{g.name}}} {x + 2} {y1 - 14} 0 0 0.2 0.2 {{}}")
        out.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={g.name} dir={XSCHEM_DIR[g.direction]}}}")
    out.append(f"T {{@symname}} {x0 + 10} {y1 + 4} 0 0 0.3 0.3 {{}}")
    out.append(f"T {{@name}} {x0 + 10} {y0 - 18} 0 0 0.3 0.3 {{}}")
    if description:
        out.append(f"T {{{description}}} {x0 + 10} {y1 + 22} 0 0 0.2 0.2 {{}}")
    return "\n".join(out) + "\n"


def testbench_sch(sym_path, pin_names, *, commands: str, inst: str = "x1", net_prefix: str = "") -> str:
    """A schematic with the symbol placed once, a net label on every pin (nets named as the
    pins, buses as buses) and a code block with the bench's sources and analysis."""
    placed, _ = layout(pin_names)
    out = [HEADER.rstrip("\n"), "G {}", "K {}", "V {}", "S {}", "E {}"]
    sym = str(Path(sym_path).resolve())
    out.append(f"C {{{sym}}} 0 0 0 0 {{name={inst}}}")
    for k, (g, side, x, y) in enumerate(placed):
        rot = {"left": 0, "right": 2, "top": 1, "bottom": 3}[side]
        out.append(f"C {{lab_pin.sym}} {x} {y} {rot} {int(side == 'right')} {{name=l{k} sig_type=std_logic "
                   f"lab={net_prefix}{g.name}}}")
    cmd = commands.replace("\\", "\\\\").replace('"', '\\"').replace("{", "\\{").replace("}", "\\}")
    out.append(f"C {{code.sym}} 0 -400 0 0 {{name=bench only_toplevel=false value=\"{cmd}\"}}")
    return "\n".join(out) + "\n"


def write(path, text: str) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
