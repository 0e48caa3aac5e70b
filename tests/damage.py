"""DELIBERATE TEST BUGS. Every function here damages a copy of a netlist so that a check must
fail (or, for the one change inside a tolerance, must still pass); none is ever applied to the
product. Kept under tests/, applied by the tests to files of their own.

- resize: one transistor's W or L moved by a relative step, rounded to the kit's grid away from
  the original (just past a tolerance) or toward it (inside one);
- swap_ports: two ports swapped in a subcircuit's .subckt line;
- add_port / drop_port: a port more or less on that line.
"""
from __future__ import annotations

import math
import re

_MOS = re.compile(r"^X\S+\s.*(?:nfet|pfet)\S*\s.*\bW=.*\bL=")


def _subckt_span(lines: list, name: str) -> tuple:
    for i, line in enumerate(lines):
        f = line.split()
        if len(f) >= 2 and f[0].lower() == ".subckt" and f[1] == name:
            j = next(k for k in range(i + 1, len(lines)) if lines[k].split()[:1] == [".ends"])
            return i, j
    raise ValueError(f"no .subckt {name}")


def resize(text: str, param: str, rel: float, *, grid: float = 0.005, inside: bool = False,
           w_min: float = 0.0) -> tuple:
    """(damaged text, the device's name, old, new): the first transistor line (whose W is at
    least w_min) with its `param` ('W' or 'L') changed by `rel` (signed), rounded to the grid
    away from the original value, or toward it with inside=True (the largest grid step that
    stays within |rel|). Raises ValueError when no device fits."""
    lines = text.splitlines()
    for k, line in enumerate(lines):
        if not _MOS.match(line):
            continue
        w = float(re.search(r"\bW=([0-9.eE+-]+)", line).group(1))
        if w < w_min:
            continue
        old = float(re.search(rf"\b{param}=([0-9.eE+-]+)", line).group(1))
        target = old * (1 + rel)
        steps = (target - old) / grid
        n = math.floor(abs(steps) + 1e-9) if inside else math.ceil(abs(steps) - 1e-9)
        if n == 0:
            continue
        new = round(old + math.copysign(n * grid, rel), 6)
        lines[k] = re.sub(rf"\b{param}=[0-9.eE+-]+", f"{param}={new:g}", line, count=1)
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
