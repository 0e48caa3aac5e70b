# Read RETAP_GDS and open its cell RETAP_TOP (sourced by the other scripts). For a name the GDS
# does not hold, Magic would make an empty cell and check or extract nothing in it: stop here,
# before RETAP_OUT is written, with a line retap.signoff.magic reads back from the log.
gds read $::env(RETAP_GDS)
if {[lsearch -exact [cellname list allcells] $::env(RETAP_TOP)] < 0} {
    puts "retap: no cell $::env(RETAP_TOP) in $::env(RETAP_GDS)"
    quit -noprompt
}
load $::env(RETAP_TOP)
select top cell
