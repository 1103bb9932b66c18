set here [file dirname [info script]]
source [file join $here lace_comparator.tcl]
source [file join $here lace_interp.tcl]
source [file join $here lace_preamp.tcl]

# one 40 um column: comparator at the bottom, the pair above it, the preamplifier at the ladder side
set slice_width 40.0
set slice_height 110.35
set interp_y 30.05
set preamp_y 65.25
set link_y 66.5

# met3 buses across the column, so that neighbouring columns join by abutment
set lower_buses {vss 4.0 1.0  vdd 11.7 1.0  strobe 13.2 0.6  vss 36.0 1.0  vdd 38.0 1.0}
set upper_buses {vss 71.0 1.0  vdd 72.5 1.0  inn 91.4 0.6  inp 92.6 0.6  vbn 109.3 0.6}

proc buses {list x1 x2} {
    foreach {net y width} $list { hwire metal3 $y $x1 $x2 $width }
}

proc place_cell {cell x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [expr {round($x * 200)}] [expr {round($y * 200)}]
}

# the preamplifier's own wiring, also used for the end preamplifier of the array
proc preamp_wiring {x0} {
    global preamp_y link_y slice_height
    set pads_y [expr {$preamp_y + 3.0}]

    # bias pad on its bus, supplies and inputs dropped onto theirs
    via2 [expr {$x0 + 19.725}] [expr {$preamp_y + 44.05}]
    drop [expr {$x0 + 5.0}] $pads_y 71.0 1.0
    drop [expr {$x0 + 34.845}] $pads_y 72.5 1.0
    drop [expr {$x0 + 13.0}] [expr {$preamp_y + 29.35}] 92.6
    drop [expr {$x0 + 26.45}] [expr {$preamp_y + 29.35}] 91.4

    # ladder taps from the top edge
    foreach x {16.025 23.425} {
        set x [expr {$x0 + $x}]
        via2 $x [expr {$preamp_y + 30.4}]
        via3 $x [expr {$preamp_y + 30.4}]
        vwire metal4 $x [expr {$preamp_y + 30.4}] $slice_height 0.6
    }

    # own, the outn output, runs to the left edge
    drop [expr {$x0 + 15.0}] $pads_y $link_y
    hwire metal3 $link_y $x0 [expr {$x0 + 15.5}] 0.6
}

load lace_slice
snap internal

place_cell lace_comparator 0 0
place_cell lace_interp 0 $interp_y
place_cell lace_preamp 0 $preamp_y
buses $lower_buses 0 $slice_width
buses $upper_buses 0 $slice_width

# supply straps on met4 join the three vss and the three vdd buses
vwire metal4 7.0 3.5 71.5 1.0
foreach y {4.0 36.0 71.0} { via3 7.0 $y }
vwire metal4 33.0 11.2 73.0 1.0
foreach y {11.7 38.0 72.5} { via3 33.0 $y }

# comparator
drop 4.5 1.0 4.0 1.0
via2 4.5 11.7
via2 20.0 13.2
foreach x {24.6 15.4} {
    via2 $x 1.6
    via3 $x 1.6
    vwire metal4 $x 0 1.6 0.6
}

# pair outputs down to the comparator inputs, with a short met3 jog onto each pad
foreach {from to} {15.0 16.0 24.45 24.0} {
    drop $from [expr {$interp_y + 3.0}] 28.61
    hwire metal3 28.61 [expr {min($from, $to) - 0.5}] [expr {max($from, $to) + 0.5}] 1.0
    via2 $to 28.61
}
drop 4.0 [expr {$interp_y + 3.0}] 36.0 1.0
drop 34.845 [expr {$interp_y + 3.0}] 38.0 1.0
drop 3.5 [expr {$interp_y + 34.2}] 109.3

# next, the following preamplifier's outn, comes in from the right edge to the pair's inn
drop 36.5 [expr {$interp_y + 33.55}] $link_y
hwire metal3 $link_y 36.0 $slice_width 0.6

# preamplifier outp to the pair's inp
preamp_wiring 0
drop 24.45 [expr {$preamp_y + 3.0}] [expr {$interp_y + 32.55}]
via2 24.45 [expr {$interp_y + 32.55}]

# ports
port_box vss metal3 9.0 3.5 10.0 4.5
port_box vdd metal3 9.0 11.2 10.0 12.2
port_box strobe metal3 9.0 12.9 10.0 13.5
port_box inn metal3 9.0 91.1 10.0 91.7
port_box inp metal3 9.0 92.3 10.0 92.9
port_box vbn metal3 9.0 109.0 10.0 109.6
port_box own metal3 0 66.2 1.0 66.8
port_box next metal3 39.0 66.2 40.0 66.8
port_box refp metal4 15.725 [expr {$slice_height - 1.0}] 16.325 $slice_height
port_box refn metal4 23.125 [expr {$slice_height - 1.0}] 23.725 $slice_height
port_box q metal4 24.3 0 24.9 1.0
port_box qb metal4 15.1 0 15.7 1.0

property FIXED_BBOX [list 0 0 [expr {round($slice_width * 200)}] [expr {round($slice_height * 200)}]]
