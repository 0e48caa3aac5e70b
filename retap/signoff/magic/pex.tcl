# Parasitic R and C of one cell, in its own Magic run: `ext2spice lvs` (used for LVS) resets
# the thresholds and drops R/C, so this must not share a Magic run with lvs_extract.tcl.
# Inputs by environment: RETAP_GDS, RETAP_TOP, RETAP_OUT, RETAP_EXTRACT_STYLE (the R/C corner:
# ngspice(), ngspice(hrhc), ngspice(lrlc), ...). Run in a scratch folder.
# The netlist written here miscounts C (extresist, Magic issue 550): retap.signoff.magic.pex
# rewrites every parasitic capacitor from the .ext this run leaves beside it.
source [file join [file dirname [info script]] read_top.tcl]
if {[info exists ::env(RETAP_EXTRACT_STYLE)] && $::env(RETAP_EXTRACT_STYLE) ne ""} {
    extract style $::env(RETAP_EXTRACT_STYLE)
}
extract do resistance
extract do capacitance
extract do coupling
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice extresist on
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice -o $::env(RETAP_OUT)
quit -noprompt
