"""netgen LVS against the kit's sky130A_setup.tcl, verdict read from report.out.

netgen's exit status says nothing about the comparison, so only the report text counts; a
report without its final verdict (empty, cut short, or a sentence netgen does not write)
raises: it is no verdict, never a match nor a quiet mismatch.
"""
from __future__ import annotations

import re
import shutil
import subprocess
import time
from pathlib import Path

from retap.errors import RetapError, ToolMissing
from retap.signoff.magic import ToolFailed


def compare(kit, layout_spice, schematic_spice, top: str, rundir) -> dict:
    exe = shutil.which("netgen")
    if not exe:
        raise ToolMissing("netgen", "needed for SKY130 LVS")
    rundir = Path(rundir).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    report = rundir / "report.out"
    if report.exists():
        report.unlink()
    setup = kit.path("libs.tech/netgen/sky130A_setup.tcl")
    log = rundir / "netgen.log"
    t0 = time.monotonic()
    with open(log, "w") as fh:
        subprocess.run([exe, "-batch", "lvs", f"{Path(layout_spice).resolve()} {top}",
                        f"{Path(schematic_spice).resolve()} {top}", str(setup), str(report)],
                       cwd=rundir, stdout=fh, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, check=False)
    if not report.exists():
        raise ToolFailed("netgen", "report.out", log)
    try:
        out = parse_report(report.read_text())
    except RetapError as e:
        raise RetapError(f"netgen LVS of {top}: {e}; see {report}") from None
    out["seconds"] = round(time.monotonic() - t0, 2)
    out["report"] = str(report)
    return out


# what netgen's lvs command writes after "Final result:" (its netgen.tcl and `verify only`)
VERDICTS = re.compile(r"Circuits match uniquely\.|Circuits match uniquely with port errors\.|"
                      r"Circuits match with \d+ symmetr(?:y|ies)\.|Netlists match with \d+ symmetr(?:y|ies)|"
                      r"Netlists match uniquely(?: with port and| with) property errors\.|"
                      r"Netlists do not match\.|Subcell\(s\) failed matching\.|"
                      r"Top level cell failed pin matching\.")


def parse_report(text: str) -> dict:
    """Verdict of the top-level comparison (the last one in the report). A report without
    the "Final result:" line, or without one of netgen's verdicts after it, raises RetapError."""
    final = text.rfind("Final result:")
    if final < 0:
        raise RetapError("the report has no 'Final result:' line (empty or cut short)")
    tail = text[final:]
    if not VERDICTS.search(" ".join(tail.split())):
        raise RetapError(f"no verdict after 'Final result:' ({tail[:80].strip()!r})")
    match = "Circuits match uniquely" in tail and "Netlists do not match" not in text[text.rfind("Subcircuit summary"):]
    prop_err = len(re.findall(r"\(delta=", text))
    if "Property errors were found" in tail and prop_err == 0:
        prop_err = 1
    pins_ok = None
    if "Cell pin lists are equivalent" in text:
        pins_ok = True
    if re.search(r"Cell pin lists for .* altered|pin lists .* do not match|Top level cell failed pin matching", text):
        pins_ok = False
    return {"match": bool(match), "clean": bool(match) and prop_err == 0 and bool(pins_ok),
            "property_errors": prop_err, "pins_ok": bool(pins_ok)}
