# magic batch driver: draws one top cell from its script and writes its gds
# a tcl error must stop make, so the script runs under catch and exits non-zero
set top $env(LAYOUT_CELL)
if {[catch {source [file join [file dirname [info script]] $top.tcl]} message]} {
    puts stderr "layout error in $top: $message"
    exit 1
}
load $top
select top cell
gds write $top.gds
quit -noprompt
