# Device-level netlist of one cell for LVS. Inputs by environment: RETAP_GDS, RETAP_TOP,
# RETAP_OUT (spice file). Run in a scratch folder: extraction writes .ext files there.
source [file join [file dirname [info script]] read_top.tcl]
extract no all
extract do local
extract all
ext2spice lvs
ext2spice -o $::env(RETAP_OUT)
quit -noprompt
