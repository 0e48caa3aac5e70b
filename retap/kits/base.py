"""The shape of a kit description: kit-specific values live in kits/<kit>.py only.

Every value carries the kit file it was read from (``sources``), so a reviewer can
audit it against the kit rather than against this project.
"""
from __future__ import annotations

import itertools
import os
from dataclasses import dataclass, field
from pathlib import Path

from retap.errors import InputError

SUPPLY_LEVELS = ("nom", "low", "high")


@dataclass(frozen=True)
class Corner:
    """One simulation condition: process corner x supply level x temperature."""

    process: str
    supply: str  # 'nom' | 'low' | 'high' (nominal -/+ tolerance)
    temp_c: float

    @property
    def name(self) -> str:
        return f"{self.process}_{self.supply}_{self.temp_c:g}C"


@dataclass(frozen=True)
class Kit:
    name: str
    pdk_dir: str  # folder name below $PDK_ROOT
    devices: dict  # role -> kit device (nmos, pmos, res, mim)
    vdd_nominal_v: float
    vdd_tolerance: float
    vdd_max_v: float  # highest supply the core devices stand (reliability)
    temps_c: tuple
    processes: tuple
    mim: dict  # device, density_f_per_um2, min/max side
    res: dict  # device, sheet_ohm_per_sq, widths
    model: dict  # how ngspice loads models and selects corners
    mismatch: dict  # how Monte Carlo mismatch is switched on
    layers: dict  # generic name -> (layer, datatype)
    instance_format: dict = field(default_factory=dict)  # role -> SPICE instance line template
    rules: dict = field(default_factory=dict)  # design-rule-manual name -> value in um
    pex: dict = field(default_factory=dict)  # where the kit keeps its interconnect stack (ITF etc.)
    sources: dict = field(default_factory=dict)  # field -> kit file it was read from

    # -- paths ---------------------------------------------------------------
    def root(self) -> Path:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise InputError("PDK_ROOT", "is not set", "the folder that holds sky130A and ihp-sg13g2, e.g. /opt/pdk")
        root = Path(pdk_root) / self.pdk_dir
        if not root.is_dir():
            raise InputError("PDK_ROOT", f"has no {self.pdk_dir} (looked in {root})", f"a folder holding {self.pdk_dir}")
        return root

    def path(self, rel: str) -> Path:
        return self.root() / rel

    # -- supplies and corners -----------------------------------------------
    def vdd(self, level: str) -> float:
        if level not in SUPPLY_LEVELS:
            raise InputError("supply", f"level {level!r} unknown", ", ".join(SUPPLY_LEVELS))
        k = {"nom": 0.0, "low": -1.0, "high": 1.0}[level]
        return round(self.vdd_nominal_v * (1.0 + k * self.vdd_tolerance), 6)

    def corner(self, process: str, supply: str = "nom", temp_c: float = 27.0) -> Corner:
        if process not in self.processes:
            raise InputError("corners.process", f"{process!r} is not a {self.name} corner", ", ".join(self.processes))
        if supply not in SUPPLY_LEVELS:
            raise InputError("corners.supply", f"{supply!r} unknown", ", ".join(SUPPLY_LEVELS))
        if float(temp_c) not in [float(t) for t in self.temps_c]:
            raise InputError("corners.temp_c", f"{temp_c!r} is not a characterised temperature",
                             ", ".join(f"{t:g}" for t in self.temps_c))
        return Corner(process, supply, float(temp_c))

    def typical(self) -> Corner:
        return Corner("tt", "nom", 27.0)

    def extremes(self) -> tuple[Corner, Corner]:
        """Slow/low supply/hot and fast/high supply/cold: the delay-range extremes."""
        return (Corner("ss", "low", 125.0), Corner("ff", "high", -40.0))

    def corner_set(self, which: str) -> list[Corner]:
        if which == "typical":
            return [self.typical()]
        if which == "short":
            return [self.typical(), *self.extremes()]
        if which == "full":
            return [Corner(p, s, float(t)) for p, s, t in itertools.product(self.processes, SUPPLY_LEVELS, self.temps_c)]
        raise InputError("corners", f"set {which!r} unknown", "typical, short, full, or a list/product of corners")

    # -- model loading ---------------------------------------------------------
    def model_lines(self, corner: Corner, mismatch: bool = False) -> list[str]:
        """SPICE lines that load the kit's models at this corner (and mismatch if asked)."""
        mm = self.model["mismatch_suffix"] if mismatch else ""
        return [f".lib {self.path(lib['file'])} {lib['section'].format(process=corner.process, mm=mm)}"
                for lib in self.model["libs"]]

    def spiceinit(self) -> str:
        """Text of the .spiceinit a deck's folder needs (one thread: corners run side by side)."""
        text = ""
        if self.model.get("spiceinit"):
            text = self.path(self.model["spiceinit"]).read_text()
        return text + "\nset num_threads=1\n"
