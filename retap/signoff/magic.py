"""Magic on SKY130: full-deck DRC, device extraction for LVS, and R/C parasitic extraction.

The tool scripts live beside this file in magic/*.tcl and read their inputs from the
environment. Magic exits 0 whatever it finds, so every verdict is read from the files the
scripts write.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import time
from pathlib import Path

from retap.errors import RetapError, ToolMissing

SCRIPTS = Path(__file__).with_name("magic")


class ToolFailed(RetapError):
    def __init__(self, tool: str, what: str, log: Path):
        super().__init__(f"{tool} did not produce {what}; see {log}")


def _magic(kit, script: str, gds: Path, top: str, out: Path, rundir: Path) -> float:
    exe = shutil.which("magic")
    if not exe:
        raise ToolMissing("magic", "needed for SKY130 DRC, LVS extraction and PEX")
    rc = kit.path("libs.tech/magic/sky130A.magicrc")
    rundir, out = Path(rundir).resolve(), Path(out).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    if out.exists():
        out.unlink()
    env = dict(os.environ, RETAP_GDS=str(Path(gds).resolve()), RETAP_TOP=top, RETAP_OUT=str(out.resolve()))
    log = rundir / (Path(script).stem + ".log")
    t0 = time.monotonic()
    with open(log, "w") as fh:
        subprocess.run([exe, "-dnull", "-noconsole", "-rcfile", str(rc), str(SCRIPTS / script)],
                       cwd=rundir, env=env, stdout=fh, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                       check=False)
    if not out.exists():
        raise ToolFailed("magic", out.name, log)
    return time.monotonic() - t0


def drc(kit, gds, top: str, rundir=None) -> dict:
    """Magic drc(full) on `top`: {'errors': n, 'by_rule': {why: count}, 'seconds': t}."""
    gds = Path(gds)
    rundir = Path(rundir or gds.parent / "drc")
    out = rundir / "drc.txt"
    t = _magic(kit, "drc.tcl", gds, top, out, rundir)
    total, by_rule = None, {}
    for line in out.read_text().splitlines():
        if line.startswith("total "):
            total = int(line.split()[1])
        elif line.startswith("rule "):
            _, n, why = line.split(" ", 2)
            by_rule[why] = by_rule.get(why, 0) + int(n)
    if total is None:
        raise ToolFailed("magic", "a DRC count", out)
    return {"errors": total, "by_rule": by_rule, "seconds": round(t, 2), "report": str(out)}


def extract_lvs(kit, gds, top: str, rundir) -> tuple[Path, float]:
    """The layout's device netlist (ext2spice lvs) for netgen."""
    rundir = Path(rundir)
    out = rundir / f"{top}_layout.spice"
    t = _magic(kit, "lvs_extract.tcl", Path(gds), top, out, rundir)
    return out, t


_FLOATING = re.compile(r"\s*\*\*FLOATING\s*$")


def pex(kit, gds, top: str, rundir=None) -> dict:
    """R/C extraction: {'path', 'r_count', 'c_count', 'c_per_net', 'seconds'}; c_per_net sums,
    in farad, every capacitor touching a net (a coupling capacitor counts on both its nets).

    Magic 8.3 before 8.3.679 counts sidewall capacitance twice, so these C are pessimistic.
    """
    gds = Path(gds)
    rundir = Path(rundir or gds.parent / "pex")
    raw = rundir / f"{top}_pex_raw.spice"
    t = _magic(kit, "pex.tcl", gds, top, raw, rundir)
    # ngspice rejects the trailing "**FLOATING" remarks Magic writes on unconnected nodes
    lines = [_FLOATING.sub("", ln) for ln in raw.read_text().splitlines()]
    path = rundir / f"{top}_pex.spice"
    path.write_text("\n".join(lines) + "\n")
    r_count = c_count = 0
    c_per_net: dict = {}
    for ln in lines:
        f = ln.split()
        if not f or ln.startswith("*"):
            continue
        head = f[0][0].upper()
        if head == "R" and len(f) >= 4:
            r_count += 1
        elif head == "C" and len(f) >= 4:
            c_count += 1
            farad = spice_value(f[3])
            for node in f[1:3]:
                base = node.split(".")[0]
                c_per_net[base] = c_per_net.get(base, 0.0) + farad
    return {"path": str(path), "r_count": r_count, "c_count": c_count, "c_per_net": c_per_net,
            "seconds": round(t, 2), "note": "Magic 8.3.629 double-counts sidewall C (fixed in 8.3.679)"}


_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_value(text: str) -> float:
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkgt])?.*", text.strip().lower())
    if not m:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * _SUFFIX.get(m.group(2) or "", 1.0)
