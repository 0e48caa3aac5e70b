"""The levels a figure can name and which of them can meet a row of the table: shared by the
checker (retap.spec.check) and the gate (retap.spec.gate), below both."""
from __future__ import annotations

# The levels a figure can name (the first word of its source).
LEVELS = {
    "extracted": "transistor level on the extracted netlist of the signed-off layout (the kit's extractor)",
    "calibrated": "behavioural model, every parameter measured on the extracted netlist, held against a "
                  "transistor-level run",
    "layout": "the signed-off layout (area; the full DRC deck with antenna rules; LVS with pin lists)",
    "schematic": "transistor level on the schematic netlist",
    "behavioural": "behavioural model calibrated on schematic-level runs",
    "estimate": "a netlist from the wire-RC estimate, not the kit's extractor",
    "design": "the design equations' own figure",
    "run": "a condition of the run (frequency, supplies) the figures beside it were taken at",
    "test": "a made-up figure in the gate's own tests",
}
SIGNOFF_LEVELS = ("extracted", "calibrated")
LAYOUT_ROWS = ("core_area", "drc_errors", "lvs_match")


def level_of(source: str) -> str:
    """The base level of a source string ('extracted, no lock' -> 'extracted')."""
    return str(source).replace("(", ",").split(",")[0].strip().split(" ")[0]


def signs_off(quantity: str, source: str) -> bool:
    """Whether a figure of this source can meet this row (exact level, no qualifier)."""
    src = str(source).strip()
    return src == "layout" if quantity in LAYOUT_ROWS else src in SIGNOFF_LEVELS
