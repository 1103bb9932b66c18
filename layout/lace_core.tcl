set here [file dirname [info script]]
source [file join $here lace_slice.tcl]
source [file join $here lace_dummy.tcl]

load lace_core
snap internal

# dummy column, four slices, the end preamplifier's column and a dummy column, left to right
set dummy_width 6.4
set slices 4
set end_x [expr {$dummy_width + $slices * $slice_width}]
set core_width [expr {$end_x + $slice_width + $dummy_width}]
place_cell lace_dummy 0 $interp_y
for {set i 0} {$i < $slices} {incr i} {
    place_cell lace_slice [expr {$dummy_width + $i * $slice_width}] 0
}
place_cell lace_preamp $end_x $preamp_y
place_cell lace_dummy [expr {$end_x + $slice_width}] $interp_y

# the upper buses continue through the end column, and vss at 36 um reaches both dummy columns
buses $upper_buses $end_x [expr {$end_x + $slice_width}]
hwire metal3 36.0 0 $dummy_width 1.0
hwire metal3 36.0 $end_x $core_width 1.0
vwire metal4 [expr {$end_x + 7.0}] 35.5 71.5 1.0
via3 [expr {$end_x + 7.0}] 36.0
via3 [expr {$end_x + 7.0}] 71.0
foreach x [list 1.85 [expr {$end_x + $slice_width + 1.85}]] {
    drop $x [expr {$interp_y + 21.7}] 36.0 1.0
}

# end preamplifier, whose outn is the last slice's next and whose outp leaves as end_p
preamp_wiring $end_x
set end_p_x [expr {$end_x + 24.45}]
via2 $end_p_x [expr {$preamp_y + 3.0}]
via3 $end_p_x [expr {$preamp_y + 3.0}]

# ports
set first $dummy_width
port_box vss metal3 [expr {$first + 9.0}] 3.5 [expr {$first + 10.0}] 4.5
port_box vdd metal3 [expr {$first + 9.0}] 11.2 [expr {$first + 10.0}] 12.2
port_box strobe metal3 [expr {$first + 9.0}] 12.9 [expr {$first + 10.0}] 13.5
port_box hold_n metal3 [expr {$first + 9.0}] 91.1 [expr {$first + 10.0}] 91.7
port_box hold_p metal3 [expr {$first + 9.0}] 92.3 [expr {$first + 10.0}] 92.9
port_box vbn metal3 [expr {$first + 9.0}] 109.0 [expr {$first + 10.0}] 109.6
port_box own metal3 $first 66.2 [expr {$first + 1.0}] 66.8
port_box end_p metal4 [expr {$end_p_x - 0.5}] [expr {$preamp_y + 2.5}] [expr {$end_p_x + 0.5}] [expr {$preamp_y + 3.5}]
for {set i 1} {$i <= $slices + 1} {incr i} {
    set x [expr {$dummy_width + ($i - 1) * $slice_width}]
    port_box refp$i metal4 [expr {$x + 15.725}] [expr {$slice_height - 1.0}] [expr {$x + 16.325}] $slice_height
    port_box refn$i metal4 [expr {$x + 23.125}] [expr {$slice_height - 1.0}] [expr {$x + 23.725}] $slice_height
    if {$i <= $slices} {
        port_box q$i metal4 [expr {$x + 24.3}] 0 [expr {$x + 24.9}] 1.0
        port_box qb$i metal4 [expr {$x + 15.1}] 0 [expr {$x + 15.7}] 1.0
    }
}

property FIXED_BBOX [list 0 0 [expr {round($core_width * 200)}] [expr {round($slice_height * 200)}]]
