# Full-deck DRC of one cell. Inputs by environment: RETAP_GDS, RETAP_TOP, RETAP_OUT.
# Magic exits 0 whatever it finds: the verdict is the RETAP_OUT file this writes.
source [file join [file dirname [info script]] read_top.tcl]
drc style drc(full)
drc check
drc catchup
set n [drc list count total]
set f [open $::env(RETAP_OUT) w]
puts $f "total $n"
foreach {why boxes} [drc listall why] {
    puts $f "rule [llength $boxes] $why"
}
close $f
quit -noprompt
