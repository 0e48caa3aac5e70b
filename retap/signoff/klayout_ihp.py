"""The IHP SG13G2 KLayout DRC and LVS decks, run through the kit's own run_drc.py / run_lvs.py.

Verdicts come from the reports, never from exit codes: run_drc.py's .lyrdb is counted item by
item, and run_lvs.py (which exits 0 on a mismatch and after a deck crash) is judged by the
"Outcome" line it prints and the extractor's own "Netlists match" sentence.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import time
import xml.etree.ElementTree as ET
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from retap.errors import RetapError, ToolMissing

DRC_SCRIPT = "libs.tech/klayout/tech/drc/run_drc.py"
LVS_SCRIPT = "libs.tech/klayout/tech/lvs/run_lvs.py"


class SignoffError(RetapError):
    """A deck ran but its report could not be read: no verdict is a failure, not a pass."""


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


def count_lyrdb(path) -> dict:
    """Violations per rule name in a KLayout report database."""
    root = ET.parse(path).getroot()
    items = root.find("items")
    if items is None:
        return {}
    return dict(Counter(i.findtext("category", "").strip("'\"") for i in items.findall("item")))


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
    reports = sorted(run_dir.glob("*.lyrdb"))
    if not reports:
        raise SignoffError(f"DRC of {top}: no .lyrdb in {run_dir} (exit {proc.returncode}); see run_drc.out")
    by_rule = Counter()
    for rep in reports:
        by_rule.update(count_lyrdb(rep))
    return DrcResult(sum(by_rule.values()), dict(by_rule), dt, ", ".join(str(r) for r in reports))


@dataclass
class LvsResult:
    match: bool
    outcome: str
    seconds: float = 0.0
    extracted: str = ""


_OUTCOME = re.compile(r"\|\s*Outcome\s*\|\s*(.*?)\s*\|")


def run_lvs(kit, gds, netlist, top: str, run_dir) -> LvsResult:
    run_dir = Path(run_dir).resolve()
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    cmd = [python_exe(), str(_script(kit, LVS_SCRIPT)), f"--layout={Path(gds).resolve()}",
           f"--netlist={Path(netlist).resolve()}", f"--topcell={top}", f"--run_dir={run_dir}",
           "--run_mode=deep"]
    t0 = time.monotonic()
    proc = subprocess.run(cmd, capture_output=True, text=True, cwd=run_dir)
    dt = time.monotonic() - t0
    text = proc.stdout + proc.stderr
    (run_dir / "run_lvs.out").write_text(text)
    m = _OUTCOME.search(text)
    if not m:
        raise SignoffError(f"LVS of {top}: no Outcome line (exit {proc.returncode}); see {run_dir}/run_lvs.out")
    outcome = m.group(1)
    # both the runner's summary and the comparer's own sentence must say so
    match = "PASS" in outcome and "Congratulations! Netlists match" in text
    ext = sorted(run_dir.glob("*_extracted.cir"))
    return LvsResult(match, outcome, dt, str(ext[0]) if ext else "")
