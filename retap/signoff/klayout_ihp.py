"""The IHP SG13G2 KLayout DRC and LVS decks, run through the kit's own run_drc.py / run_lvs.py.

Verdicts come from the reports, never from exit codes alone: run_drc.py's .lyrdb is counted item
by item (a report without its sections, or a failed run that lists no violation, is no verdict),
and run_lvs.py (which exits 0 on a mismatch and after a deck crash) is judged by the "Outcome"
line it prints, the comparer's own "Netlists match" sentence and the cross-reference in its
.lvsdb, which must agree; the .lvsdb also names the nets and devices that do not match.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import time
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from retap.errors import RetapError, ToolMissing
from retap.signoff import cdl
from retap.signoff.lyrdb import SignoffError, count_lyrdb  # noqa: F401  (read here by callers too)
from retap.signoff import pin_bridges
from retap.signoff import pins as pin_list

DRC_SCRIPT = "libs.tech/klayout/tech/drc/run_drc.py"
LVS_SCRIPT = "libs.tech/klayout/tech/lvs/run_lvs.py"


def python_exe() -> str:
    """The Python that has the klayout module the kit's run scripts import."""
    exe = os.environ.get("PYTHON_EXE") or shutil.which("python3")
    if not exe or not (Path(exe).is_file() or shutil.which(exe)):
        raise ToolMissing("PYTHON_EXE", "the Python with the klayout module that runs the IHP decks")
    probe = subprocess.run([exe, "-c", "import klayout.db"], capture_output=True, text=True)
    if probe.returncode != 0:
        raise ToolMissing("klayout (python module)", f"{exe} cannot import klayout.db")
    return exe


def _script(kit, rel: str) -> Path:
    p = kit.path(rel)
    if not p.is_file():
        raise ToolMissing(p.name, f"not in the kit at {p}")
    return p


@dataclass
class DrcResult:
    errors: int
    by_rule: dict = field(default_factory=dict)
    seconds: float = 0.0
    report: str = ""


def run_drc(kit, gds, top: str, run_dir, *, full: bool = True, density: bool = False) -> DrcResult:
    """Full rule set by default (sign-off); ``full=False`` skips the extra rules (quick look)."""
    run_dir = Path(run_dir).resolve()
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    cmd = [python_exe(), str(_script(kit, DRC_SCRIPT)), f"--path={Path(gds).resolve()}",
           f"--topcell={top}", f"--run_dir={run_dir}"]
    if not density:
        cmd.append("--no_density")
    if not full:
        cmd.append("--disable_extra_rules")
    t0 = time.monotonic()
    proc = subprocess.run(cmd, capture_output=True, text=True, cwd=run_dir)
    dt = time.monotonic() - t0
    (run_dir / "run_drc.out").write_text(proc.stdout + proc.stderr)
    # the run must end with the report of every deck it was asked for: run_drc.py merges the
    # decks' reports into one (_full) only after the last deck returned, so a deck that died
    # part way (the extra-rules deck has, leaving the main deck's report alone) leaves no
    # merged report and is no verdict
    stem = Path(gds).stem
    decks = ["main"] + (["sg13g2_maximal"] if full else []) + (["density"] if density else [])
    reports = [run_dir / f"{stem}_{top}_{'full' if len(decks) > 1 else 'main'}.lyrdb"]
    missing = [r.name for r in reports if not r.is_file()]
    if missing:
        raise SignoffError(f"DRC of {top}: no report of {', '.join(missing)} in {run_dir} (exit "
                           f"{proc.returncode}); see run_drc.out")
    by_rule = Counter()
    for rep in reports:
        by_rule.update(count_lyrdb(rep, top))
    if proc.returncode != 0 and not by_rule:
        # run_drc.py exits 1 on violations: a failed run that lists none crashed part way
        raise SignoffError(f"DRC of {top}: run_drc.py exited {proc.returncode} and its report lists no "
                           f"violation; see {run_dir}/run_drc.out")
    return DrcResult(sum(by_rule.values()), dict(by_rule), dt, ", ".join(str(r) for r in reports))


@dataclass
class LvsResult:
    match: bool
    outcome: str
    seconds: float = 0.0
    extracted: str = ""
    report: str = ""  # the .lvsdb
    # what the cross-reference does not match exactly: (circuit, layout name, schematic name,
    # status); a name is None where one side has no counterpart. Devices add (class, layout
    # parameters, schematic parameters); a size fault shows as a pair matched with a warning,
    # or as devices of that size left without a counterpart.
    nets: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    # the pin lists (run_lvs with pins): None when not held, else whether they agree and what not
    pins_ok: bool | None = None
    pin_problems: list = field(default_factory=list)

    def net_named(self, name: str) -> list:
        """The unmatched nets whose layout or schematic name is `name` (or holds it: a short
        joins names, 'a,y'); case aside, as the schematic reader upper-cases."""
        want = name.lower()
        return [n for n in self.nets if any(want in (x or "").lower().split(",") for x in n[1:3])]

    def unnamed_resizes(self, layout_cell, schematic_cell) -> list[str]:
        """What the report does not say about the devices whose sizes differ between the Cell
        the layout was drawn from and the schematic's Cell: each must be named at the schematic's
        size (paired at another size, or left without a counterpart: a size past the deck's
        tolerance leaves it unpaired), the layout's devices left over at the layout's sizes, and
        no other device of their classes named at another size. An empty list: all said."""
        was, now = report_sizes(layout_cell), report_sizes(schematic_cell)
        resized = {k for k in was if was[k] != now.get(k)}
        if not resized:
            return ["the two Cells have the same sizes: no resize to look for"]
        kinds = {d[4] for d in self.devices if d[2] and d[2].upper() in resized}
        sized = [d for d in self.devices if d[4] in kinds and (d[1] is None or d[2] is None or d[5] != d[6])]
        named = {d[2].upper(): d[6] for d in sized if d[2]}
        out = [f"{k}: not named" for k in sorted(resized - set(named))]
        out += [f"{k}: named at another size, but not resized" for k in sorted(set(named) - resized)]
        out += [f"{k}: named at {named[k]}, the schematic's is {now[k]}" for k in sorted(resized & set(named))
                if _size(named[k]) != _size(now[k])]
        left, want = sorted(_size(d[5]) for d in sized if d[1]), sorted(_size(was[k]) for k in resized)
        if left != want:
            out.append(f"layout devices left at sizes {left}; the layout Cell's resized ones are {want}")
        return out


def _size(params: dict) -> tuple:
    """A device's (L, W) or (l, w), rounded: MOS parameters are upper case, the others' lower."""
    keys = ("L", "W") if "W" in params else ("l", "w")
    return tuple(round(params.get(k, -1.0), 6) for k in keys)


def report_sizes(cell, path: str = "") -> dict:
    """Each device of `cell` and its instances by the name the .lvsdb gives its schematic side
    (the card without its element letter, under its instance path: MN1 in S0 is 'S0.N1'), with
    the sizes the deck compares: {'W': total width, 'L'} for a MOS, {'w', 'l'} for the others (um)."""
    out = {}
    for d in cell.devices:
        key = f"{path}{cdl._name(d)[1:]}".upper()  # the CDL card, its letter dropped
        out[key] = {"W": d.w * d.nf, "L": d.l} if d.role in ("nmos", "pmos") else {"w": d.w, "l": d.l}
    for i in cell.instances:
        out.update(report_sizes(i.cell, f"{path}{i.name}."))
    return out


_OUTCOME = re.compile(r"\|\s*Outcome\s*\|\s*(.*?)\s*\|")
_GOOD = ("Match", "MatchWithWarning")  # a warning is an ambiguity the comparer resolved
_STRICT_PORTS = "Comparison in strict port mode"  # run_lvs.py's log: compare && flag_missing_ports


def _params(dev) -> dict:
    if dev is None:
        return {}
    return {p.name: dev.parameter(p.name) for p in dev.device_class().parameter_definitions() if p.is_primary}


def read_lvsdb(path, top: str) -> dict:
    """The comparison in a KLayout .lvsdb: {'match', 'nets', 'devices'} (see LvsResult). A
    missing or unreadable file, one without its cross-reference, or one in which the top cell
    was not compared raises SignoffError."""
    path = Path(path)
    if not path.is_file():
        raise SignoffError(f"LVS report {path} is missing")
    lvs = kdb.LayoutVsSchematic()
    try:
        lvs.read(str(path))
    except RuntimeError as e:
        raise SignoffError(f"LVS report {path} is not readable: {e}") from None
    xref = lvs.xref()
    if xref is None or xref.circuit_count() == 0:
        raise SignoffError(f"LVS report {path} holds no comparison (no cross-reference section)")
    status = {}
    nets, devices = [], []

    def name(x):
        return x.expanded_name() if x is not None else None

    for cp in xref.each_circuit_pair():
        a, b = cp.first(), cp.second()
        circuit = (a or b).name
        status[circuit.lower()] = str(cp.status())
        for np_ in xref.each_net_pair(cp):
            if str(np_.status()) != "Match":
                nets.append((circuit, name(np_.first()), name(np_.second()), str(np_.status())))
        for dp in xref.each_device_pair(cp):
            if str(dp.status()) != "Match":
                da, db = dp.first(), dp.second()
                devices.append((circuit, name(da), name(db), str(dp.status()), (da or db).device_class().name,
                                _params(da), _params(db)))
    if top.lower() not in status:
        raise SignoffError(f"LVS report {path} does not compare the top cell {top!r} "
                           f"(circuits: {', '.join(sorted(status))})")
    match = all(st in _GOOD for st in status.values())
    return {"match": match, "nets": nets, "devices": devices}


def lvs_verdict(text: str, lvsdb, top: str) -> tuple[bool, str, dict]:
    """(match, outcome, the .lvsdb's comparison) from run_lvs.py's log text and its report.
    The Outcome line, the comparer's sentence and the report must all be there and agree;
    a log or report that is cut short or garbled raises SignoffError."""
    m = _OUTCOME.search(text)
    if not m:
        raise SignoffError(f"LVS of {top}: no Outcome line in run_lvs.py's log")
    outcome = m.group(1)
    said_pass, said_fail = "PASS" in outcome, "FAIL" in outcome
    if said_pass == said_fail:
        raise SignoffError(f"LVS of {top}: the Outcome line gives no verdict: {outcome!r}")
    sentence = "Congratulations! Netlists match" in text
    if said_pass != sentence:
        raise SignoffError(f"LVS of {top}: the Outcome ({outcome!r}) and the comparer's log disagree")
    db = read_lvsdb(lvsdb, top)
    if db["match"] and not said_pass and _STRICT_PORTS in text:
        # in strict port mode the deck's verdict is the comparison's AND flag_missing_ports's: a
        # matched cross-reference under a FAIL is a top-level port the layout does not label
        return False, f"{outcome} (the deck's top-level port check failed: a schematic port has no layout pin)", db
    if db["match"] != said_pass:
        raise SignoffError(f"LVS of {top}: the Outcome ({outcome!r}) and the report {lvsdb} disagree")
    return said_pass, outcome, db


def label_pins(kit, gds, top: str) -> set:
    """The names of the top cell's labels on a metal's text layer that sit on that metal's
    drawn shapes (as the deck makes pins of them), lower case. A missing top cell raises."""
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise SignoffError(f"{gds} has no top cell {top!r}")
    return {text.lower() for text, _, _, on in pin_bridges.port_labels(kit, ly, cell, ("label",)) if on}


def run_lvs(kit, gds, netlist, top: str, run_dir, *, pins: tuple | None = None,
            layout_netlist=None) -> LvsResult:
    """The kit's deck on the layout `gds` (or, with ``layout_netlist``, on a netlist the deck
    extracted from it before: the comparison alone) against the schematic `netlist`.

    With `pins` (the block's ordered pin list) the pin lists are held as well (retap.signoff.pins):
    the deck pairs top-level pins by name and lets a pin that reaches no device pass, so two
    ports swapped in the schematic's .subckt line, or a pin more or less, fail only here. Then
    ``match`` is the deck's verdict and the pin lists' together, ``pin_problems`` says what is
    wrong with the lists and ``outcome`` names them."""
    run_dir = Path(run_dir).resolve()
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    if layout_netlist is not None:
        source = [f"--layout_netlist={Path(layout_netlist).resolve()}"]
    else:
        source = [f"--layout={Path(gds).resolve()}"]
    cmd = [python_exe(), str(_script(kit, LVS_SCRIPT)), *source,
           f"--netlist={Path(netlist).resolve()}", f"--topcell={top}", f"--run_dir={run_dir}",
           "--run_mode=deep"]
    t0 = time.monotonic()
    proc = subprocess.run(cmd, capture_output=True, text=True, cwd=run_dir)
    dt = time.monotonic() - t0
    text = proc.stdout + proc.stderr
    (run_dir / "run_lvs.out").write_text(text)
    # run_lvs.py names its report after the layout file (a dummy layout's for a netlist)
    stem = "__layout_netlist_dummy__" if layout_netlist is not None else Path(gds).name.split(".")[0]
    lvsdb = run_dir / f"{stem}.lvsdb"
    try:
        match, outcome, db = lvs_verdict(text, lvsdb, top)
    except SignoffError as e:
        raise SignoffError(f"{e} (exit {proc.returncode}); see {run_dir}/run_lvs.out") from None
    ext = sorted(run_dir.glob("*_extracted.cir"))
    extracted = Path(layout_netlist) if layout_netlist is not None else (ext[0] if ext else None)
    res = LvsResult(match, outcome, dt, str(extracted or ""), str(lvsdb), db["nets"], db["devices"])
    if pins is not None:
        if extracted is None or not extracted.is_file():
            raise SignoffError(f"LVS of {top}: the deck wrote no extracted netlist to hold the pin list against; "
                               f"see {run_dir}/run_lvs.out")
        # the deck drops a net that reaches no device, pin and all, from both netlists: such a
        # pin is read from the layout's own labels (on drawn metal of their layer)
        lay_ports = pin_list.subckt_ports(extracted.read_text(), top)
        lay_ports += sorted(label_pins(kit, gds, top) - {p.lower() for p in lay_ports})
        res.pin_problems = pin_list.problems(pin_list.subckt_ports(Path(netlist).read_text(), top),
                                             lay_ports, tuple(pins))
        res.pins_ok = not res.pin_problems
        if res.pin_problems:
            res.match = False
            res.outcome = f"{outcome}; pin lists: " + "; ".join(res.pin_problems)
    return res
