"""The core's pins as the hand-over views see them: direction, use and a one-line meaning per
pin name, and numbered pins grouped into buses (sub0..sub127 -> sub[0:127], in pin-list order).

Every view (LEF, symbol, datasheet) takes the pin list from the Cell itself; this module only
adds what a pin list cannot say. A pin it does not know stays an analog inout, never dropped.
"""
from __future__ import annotations

import re
from dataclasses import dataclass

# why each pin is what it is: retap/cells/core.py and retap/cells/startup.py
KNOWN = {
    "ref": ("input", "signal", "reference clock (160 MHz); line input and detector clock"),
    "inp": ("input", "signal", "line input"),
    "vctrl": ("inout", "analog", "line control voltage, filter top plate (observe only; high = short delay)"),
    "iref": ("input", "analog", "pump reference current input"),
    "pe": ("input", "signal", "pump pulse enable (pump runs a pulse each cycle)"),
    "rstb": ("input", "signal", "reset, active low: vctrl to vdd (minimum delay), sequencer cleared"),
    "locked": ("output", "signal", "high after the first detector reversal following the forced ramp"),
    "lost": ("output", "signal", "high after 32 equal decisions once locked (lock lost)"),
    "out": ("output", "signal", "line output (last tap)"),
    "sub": ("output", "signal", "sub-taps; sub[4k] is tap k, sub[4k+1..4k+3] interpolated"),
    "vdd": ("inout", "power", "supply"),
    "vss": ("inout", "ground", "ground and substrate"),
}


@dataclass(frozen=True)
class PinGroup:
    base: str
    indices: tuple  # () for a scalar pin; else the bus indices in pin-list order
    direction: str  # input | output | inout
    use: str  # signal | analog | power | ground
    meaning: str

    @property
    def name(self) -> str:
        if not self.indices:
            return self.base
        # pin-list order (first:last): xschem expands a bus in the order its name gives
        return f"{self.base}[{self.indices[0]}:{self.indices[-1]}]"

    @property
    def members(self) -> list[str]:
        return [f"{self.base}{i}" for i in self.indices] if self.indices else [self.base]


def role(pin: str) -> tuple[str, str, str]:
    base = re.sub(r"\d+$", "", pin) or pin
    return KNOWN.get(pin) or KNOWN.get(base) or ("inout", "analog", "")


def groups(pins) -> list[PinGroup]:
    """Pins in their order; a base name with numbered members only (and >= 2 of them) becomes
    one bus if the indices are contiguous and in order, so a gap never hides a missing pin."""
    pins = list(pins)
    num = {}
    for p in pins:
        m = re.fullmatch(r"([A-Za-z_]\w*?)(\d+)", p)
        if m:
            num.setdefault(m.group(1), []).append(int(m.group(2)))
    out, done = [], set()
    for p in pins:
        m = re.fullmatch(r"([A-Za-z_]\w*?)(\d+)", p)
        base = m.group(1) if m else None
        idx = num.get(base, [])
        bus = (m and len(idx) >= 2 and base not in pins
               and idx in (list(range(min(idx), max(idx) + 1)), list(range(max(idx), min(idx) - 1, -1))))
        if bus:
            if base in done:
                continue
            done.add(base)
            out.append(PinGroup(base, tuple(idx), *role(p)))
        else:
            out.append(PinGroup(p, (), *role(p)))
    return out
