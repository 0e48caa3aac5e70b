"""The shape of a kit description: kit-specific values live in kits/<kit>.py only.

Every value carries the kit file it was read from (``sources``), so it can be audited
against the kit rather than against this project.
"""
from __future__ import annotations

import hashlib
import itertools
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from retap.errors import InputError, RetapError

SUPPLY_LEVELS = ("nom", "low", "high")
# The level of the netlist each extraction engine gives: a field solver or the layout extractor
# reads the drawn wiring ("extracted"); the klayout.db wire-RC estimate lumps each net's wiring
# into one R and one C from the kit's ITF ("estimate").
PEX_LEVELS = {"magic": "extracted", "kpex": "extracted", "wire_rc": "estimate"}


# -- kit model libraries: sections, and R/C corners composed with FET corners -------------------
class KitModelError(RetapError):
    """A kit library is not shaped as its description says (a section missing, FET and R/C
    lines that cannot be told apart): the kit changed and its description must follow."""


_SECTIONS: dict = {}


def lib_sections(path: str | Path) -> dict[str, list[str]]:
    """The sections of a SPICE library file: name -> its statement lines in order, between
    `.lib NAME` and `.endl` (either case; comment and blank lines dropped). Read once per
    version of the file."""
    p = Path(path)
    st = p.stat()
    key = (str(p), st.st_mtime_ns, st.st_size)
    if key not in _SECTIONS:
        found: dict = {}
        name = None
        for raw in p.read_text(errors="replace").splitlines():
            f = raw.split()
            if not f or f[0].startswith("*"):
                continue
            head = f[0].lower()
            if head == ".lib" and len(f) == 2:
                name = f[1]
                found[name] = []
            elif head == ".endl":
                name = None
            elif name is not None:
                found[name].append(raw.strip())
        _SECTIONS[key] = found
    return _SECTIONS[key]


def compose_section(sections: dict, fet: str, rc: str, ref: str) -> list[str]:
    """Section `fet` of a kit library with the R/C corner of section `rc`. `ref` is the section
    with rc's FET corner and fet's R/C corner (SKY130: tt for ss with hh), so a line where `fet`
    differs from `ref` carries the FET corner and a line where `rc` differs from `ref` carries the
    R/C corner; every other line is common. KitModelError if the three differ in length or
    both differ from `ref` on one line (the split would not be clean)."""
    missing = [s for s in (fet, rc, ref) if s not in sections]
    if missing:
        raise KitModelError(f"no section {', '.join(missing)} in the kit library")
    a, b, r = sections[fet], sections[rc], sections[ref]
    if not len(a) == len(b) == len(r):
        raise KitModelError(f"sections {fet}, {rc}, {ref} differ in length ({len(a)}, {len(b)}, {len(r)} lines)")
    out = []
    for x, y, z in zip(a, b, r):
        if x != z and y != z:
            raise KitModelError(f"sections {fet} and {rc} both differ from {ref} on {z!r}")
        out.append(x if x != z else y)
    return out


_INCLUDE = re.compile(r"^\.include\s+['\"]?([^'\"\s]+)['\"]?\s*$", re.I)


def absolute_includes(lines: list[str], folder: Path) -> list[str]:
    """`.include REL` lines with REL resolved against the library's folder, as ngspice does for
    a library it reads; any other file-naming statement stops (it would need the same)."""
    out = []
    for ln in lines:
        m = _INCLUDE.match(ln)
        if m:
            rel = m.group(1)
            ln = f".include {rel if os.path.isabs(rel) else folder / rel}"
        elif re.match(r"^\.(inc|lib|osdi)", ln, re.I):
            raise KitModelError(f"cannot place {ln!r} in a generated library")
        out.append(ln)
    return out


_GENERATED: dict = {}


@dataclass(frozen=True)
class Corner:
    """One simulation condition: process corner x supply level x temperature."""

    process: str
    supply: str  # 'nom' | 'low' | 'high' (nominal -/+ tolerance)
    temp_c: float
    # the kit's model library this corner loads (Kit.model['libraries']); '' = the kit's default
    library: str = ""

    @property
    def name(self) -> str:
        base = f"{self.process}_{self.supply}_{self.temp_c:g}C"
        return f"{base}_{self.library}" if self.library else base

    def with_library(self, library: str) -> "Corner":
        """The same condition with another of the kit's model libraries ('' = the default)."""
        return Corner(self.process, self.supply, self.temp_c, library)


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
    # block name (as the sign-off flows name it) or "default" -> {"engine", "level"[, "why"]}:
    # the extraction engine of each block, stated up front (never swapped because a run took long)
    pex_engines: dict = field(default_factory=dict)
    # R/C corners paired with process corners: 'pairs' (process -> R model corner, C model corner,
    # extraction corner), 'res'/'cap' (where each R/C corner's value is read), 'extraction'
    rc_corners: dict = field(default_factory=dict)
    # what the kit-free line tile (retap.layout.tile) needs: its layer roles (diff, poly, cont,
    # local, ...) named by this kit's layers, and its rules under generic names with the values
    # of this kit's rule manual (the manual's name beside each in the kit file)
    tile: dict = field(default_factory=dict)
    # the routing stack from the bottom, conductors and the cuts between them alternating, by this
    # kit's layer names; each conductor's pin shapes are `<name>_pin` (retap.signoff.pin_bridges)
    wiring: tuple = ()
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

    # -- extraction ------------------------------------------------------------
    def pex_rule(self, block: str) -> dict:
        """The extraction engine of `block` and the level of the netlist it gives:
        {"engine", "level"[, "why"]}, from pex_engines (the block's own entry, else "default")."""
        if "default" not in self.pex_engines:
            raise InputError("pex_engines", f"kit {self.name} names no default extraction engine",
                             ", ".join(PEX_LEVELS))
        rule = dict(self.pex_engines.get(block, self.pex_engines["default"]))
        if rule.get("engine") not in PEX_LEVELS or rule.get("level") != PEX_LEVELS[rule["engine"]]:
            raise InputError(f"pex_engines.{block}", f"{rule} of kit {self.name} is not an engine with its level",
                             ", ".join(f"{e} ({lv})" for e, lv in PEX_LEVELS.items()))
        return rule

    # -- supplies and corners -----------------------------------------------
    def vdd(self, level: str) -> float:
        if level not in SUPPLY_LEVELS:
            raise InputError("supply", f"level {level!r} unknown", ", ".join(SUPPLY_LEVELS))
        k = {"nom": 0.0, "low": -1.0, "high": 1.0}[level]
        return round(self.vdd_nominal_v * (1.0 + k * self.vdd_tolerance), 6)

    def corner(self, process: str, supply: str = "nom", temp_c: float = 27.0, library: str = "") -> Corner:
        if process not in self.processes:
            raise InputError("corners.process", f"{process!r} is not a {self.name} corner", ", ".join(self.processes))
        if supply not in SUPPLY_LEVELS:
            raise InputError("corners.supply", f"{supply!r} unknown", ", ".join(SUPPLY_LEVELS))
        if float(temp_c) not in [float(t) for t in self.temps_c]:
            raise InputError("corners.temp_c", f"{temp_c!r} is not a characterised temperature",
                             ", ".join(f"{t:g}" for t in self.temps_c))
        if library:
            self.libs(library)  # raises for a library the kit does not have
        return Corner(process, supply, float(temp_c), library if library != self.libraries()[0] else "")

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
    def pairing(self, process: str) -> dict:
        """The R model corner, C model corner and extraction corner paired with a process corner
        (``rc_corners['pairs']``): slow with high R and C, fast with low, the rest nominal."""
        pairs = self.rc_corners.get("pairs", {})
        if process not in pairs:
            raise InputError("corners.process", f"{process!r} has no R/C pairing in the {self.name} kit",
                             ", ".join(pairs))
        return pairs[process]

    def model_lines(self, corner: Corner, mismatch: bool = False) -> list[str]:
        """SPICE lines that load the kit's models at this corner (and mismatch if asked), with the
        R/C corner paired with its process corner (``pairing``). A library entry with
        ``rc_section`` ties R/C to the FET corner in each section (SKY130's combined library);
        where the kit has no section with both, a generated library supplies one (paired_library)."""
        keys = self._model_keys(corner.process, mismatch)
        out = []
        for lib in self.libs(corner.library):
            path, section = self.path(lib["file"]), lib["section"].format(**keys)
            if "rc_section" in lib:
                path, section = self._paired_lib_section(lib, keys)
            out.append(f".lib {path} {section}")
        return out

    def libraries(self) -> tuple:
        """The names of the kit's model libraries, the default first (Kit.model['libraries'];
        a kit with one library has only 'default')."""
        libs = self.model.get("libraries")
        if not libs:
            return ("default",)
        default = self.model["default_library"]
        return (default, *[k for k in libs if k != default])

    def libs(self, library: str = "") -> list:
        """The `.lib` entries of one of the kit's model libraries ('' = the default)."""
        libs = self.model.get("libraries")
        if not library or (not libs and library == "default"):
            return self.model["libs"]
        if not libs or library not in libs:
            raise InputError("corners.library", f"{library!r} is not a {self.name} model library",
                             ", ".join(self.libraries()))
        return libs[library]

    def _model_keys(self, process: str, mismatch: bool) -> dict:
        mm = self.model["mismatch_suffix"] if mismatch else ""
        return {**self.pairing(process), "process": process, "mm": mm}

    @staticmethod
    def paired_section_name(keys: dict) -> str:
        """Section name in the generated library: ss_res_high_cap_high, ..._mm with mismatch."""
        return f"{keys['process']}_res_{keys['res']}_cap_{keys['cap']}{keys['mm']}"

    def _compose(self, lib: dict, keys: dict) -> tuple[list[str], list[str]]:
        """(composed lines, the kit's own lines of the FET section) for one pairing."""
        sections = lib_sections(self.path(lib["file"]))
        fet = lib["section"].format(**keys)
        lines = compose_section(sections, fet, lib["rc_section"].format(**keys), lib["rc_reference"].format(**keys))
        return lines, sections[fet]

    def _paired_lib_section(self, lib: dict, keys: dict) -> tuple[Path, str]:
        lines, own = self._compose(lib, keys)
        if lines == own:  # the kit's own section already carries this R/C corner: load it as it is
            return self.path(lib["file"]), lib["section"].format(**keys)
        return self.paired_library(lib), self.paired_section_name(keys)

    def paired_library(self, lib: dict | None = None) -> Path:
        """The generated library that holds every pairing of ``rc_corners['pairs']``, with and
        without mismatch: each section is the kit's FET section with the R/C lines of the kit's
        R/C section, every `.include` naming the kit's own file by absolute path (nothing of the
        kit is copied). Under util.BUILD/models, named by its content's hash, written once under
        a temporary name and renamed (parallel workers write the same text)."""
        from retap.util import BUILD, write_atomic
        lib = lib or next(x for x in self.model["libs"] if "rc_section" in x)
        src = self.path(lib["file"])
        st = src.stat()
        key = (self.name, str(src), st.st_mtime_ns, str(BUILD), repr(self.rc_corners.get("pairs")), repr(lib))
        if key not in _GENERATED:
            text = [f"* {self.name}: R/C corners paired with process corners (retap.kits, Kit.paired_library).",
                    f"* Generated from {src}: each section is the kit's FET section with the R/C lines",
                    "* of the kit's R/C section; nothing of the kit is copied. Do not edit.", ""]
            for process in self.rc_corners["pairs"]:
                for mm in ("", self.model["mismatch_suffix"]):
                    keys = {**self.pairing(process), "process": process, "mm": mm}
                    name = self.paired_section_name(keys)
                    lines, _ = self._compose(lib, keys)
                    text += [f"* FET section {lib['section'].format(**keys)}, R/C section "
                             f"{lib['rc_section'].format(**keys)} (against {lib['rc_reference'].format(**keys)})",
                             f".lib {name}", *absolute_includes(lines, src.parent), f".endl {name}", ""]
            body = "\n".join(text)
            digest = hashlib.sha256(body.encode()).hexdigest()[:12]
            _GENERATED[key] = (BUILD / "models" / f"{self.pdk_dir}_rc_corners_{digest}.lib.spice", body + "\n")
        path, body = _GENERATED[key]
        if not path.is_file():  # written once; again only if the build folder was cleaned
            write_atomic(path, body)
        return path

    def spiceinit(self) -> str:
        """Text of the .spiceinit a deck's folder needs (one thread: corners run side by side)."""
        text = ""
        if self.model.get("spiceinit"):
            text = self.path(self.model["spiceinit"]).read_text()
        return text + "\nset num_threads=1\n"
