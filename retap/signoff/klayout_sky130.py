"""Second opinion on SKY130 DRC: the kit's own KLayout deck (sky130A_mr.drc).

Without feol=1 and beol=1 the deck checks almost nothing, so both are always passed; the
report path must be absolute (a relative one resolves against the GDS folder).
"""
from __future__ import annotations

import shutil
import subprocess
import time
from pathlib import Path

from retap.errors import ToolMissing
from retap.signoff.lyrdb import SignoffError, count_lyrdb
from retap.signoff.magic import ToolFailed


def drc(kit, gds, top: str, rundir=None) -> dict:
    exe = shutil.which("klayout")
    if not exe:
        raise ToolMissing("klayout", "needed for the second-opinion SKY130 DRC")
    gds = Path(gds).resolve()
    rundir = Path(rundir or gds.parent / "drc_klayout").resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    report = rundir / f"{top}.lyrdb"
    if report.exists():
        report.unlink()
    deck = kit.path("libs.tech/klayout/drc/sky130A_mr.drc")
    log = rundir / "klayout.log"
    t0 = time.monotonic()
    with open(log, "w") as fh:
        proc = subprocess.run([exe, "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"report={report}",
                               "-rd", f"topcell={top}", "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1",
                               "-rd", "thr=1"], cwd=rundir, stdout=fh, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, check=False)
    # a deck that crashed counts, report or not; so does a report whose deck checked nothing
    if proc.returncode != 0 or not report.exists():
        raise ToolFailed("klayout", report.name, log)
    try:  # read whole as XML: a report cut short or garbled is no verdict (retap.signoff.lyrdb)
        by_rule = count_lyrdb(report, top)
    except SignoffError as e:
        raise ToolFailed("klayout", f"{report.name} read whole ({e})", log) from None
    return {"errors": sum(by_rule.values()), "by_rule": by_rule, "seconds": round(time.monotonic() - t0, 2),
            "report": str(report)}
