load lace_preamp
snap internal
source [file join [file dirname [info script]] shapes.tcl]
source [file join [file dirname [info script]] loads.tcl]

# loads, outn from strip 1 and outp from strip 6
load_pair 11.82

# tracks between the resistors and the input row
set outp_y [expr {$block_top + 0.33}]
set outn_y [expr {$outp_y + 0.9}]
set tail_y [expr {$outn_y + 0.9}]
set ring_low [expr {$tail_y + 0.3}]
set row_y [expr {$ring_low + 0.5}]
set ring_high [expr {$row_y + 7.07}]
set row_low [expr {$row_y + 0.13}]

# input row: dummy, xm1 xm2 xm2 xm1, xm3 xm4 xm4 xm3, dummy, halves of w 6, sources on the left
for {set i 0} {$i < 10} {incr i} {
    place [expr {10.86 + 1.85 * $i}] $row_y
    magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xin$i w 6 l 0.5 nf 1 guard 0 topc 1 botc 0
}
proc input_left {i} {expr {10.86 + 1.85 * $i + 0.145}}
proc input_right {i} {expr {10.86 + 1.85 * $i + 0.935}}
proc input_gate {i} {expr {10.86 + 1.85 * $i + 0.54}}
set row_gate [expr {$row_y + 6.405}]
ring 10.19 $ring_low 29.26 $ring_high

hwire metal2 $outp_y [expr {[input_right 2] - 0.16}] [expr {[input_right 8] + 0.16}]
hwire metal2 $outn_y [expr {[input_right 1] - 0.16}] [expr {[input_right 7] + 0.16}]
hwire metal2 $tail_y 11.85 [expr {[input_left 4] + 0.16}]
hwire metal2 $tail_y [expr {[input_left 5] - 0.16}] 29.15

# sources to the tails, drains crossed to the outputs
foreach i {1 2 3 4 5 6 7 8} drain_y [list $outn_y $outp_y $outp_y $outn_y $outp_y $outn_y $outn_y $outp_y] {
    vwire metal1 [input_left $i] [expr {$tail_y - 0.15}] $row_low
    via1 [input_left $i] $tail_y
    vwire metal1 [input_right $i] [expr {$drain_y - 0.15}] $row_low
    via1 [input_right $i] $drain_y
}

# outputs run down to their terminal strips
vwire metal2 [strip 1] [expr {$low_head - 0.45}] $outn_y
vwire metal2 [strip 6] [expr {$low_head - 0.45}] $outp_y

# input dummies tied to the ring
foreach i {0 9} {
    foreach x [list [input_left $i] [input_right $i]] {
        vwire metal1 $x [expr {$ring_low + 0.085}] $row_low
        mcon $x [expr {$ring_low + 0.085}]
    }
    vwire metal1 [input_gate $i] $row_gate [expr {$ring_high - 0.085}]
    mcon [input_gate $i] [expr {$ring_high - 0.085}]
}

# output clamp beside the input row: dummy, xclamp_p xclamp_n xclamp_n xclamp_p, dummy, halves of w 5
# its ring shares the right side of the input ring, and the output tracks run on underneath it
set clamp_x 29.76
set clamp_pitch 1.45
set clamp_half 5
set clamp_ring_high [expr {$row_y + $clamp_half + 1.07}]
set clamp_gate_low [expr {$row_y + $clamp_half + 0.405}]
for {set i 0} {$i < 6} {incr i} {
    place [expr {$clamp_x + $clamp_pitch * $i}] $row_y
    magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xclamp$i w $clamp_half l 0.5 nf 1 guard 0 topc 1 botc 0
}
proc clamp_left {i} {expr {$::clamp_x + $::clamp_pitch * $i + 0.145}}
proc clamp_right {i} {expr {$::clamp_x + $::clamp_pitch * $i + 0.935}}
proc clamp_gate {i} {expr {$::clamp_x + $::clamp_pitch * $i + 0.54}}
ring 29.09 $ring_low [expr {$clamp_x + $clamp_pitch * 5 + 1.75}] $clamp_ring_high

# clamp tracks: drains on vdd below the row, gates on the load taps above it
set clamp_vdd_y [expr {$outn_y + 0.65}]
set tap_p_y [expr {$row_y + 6.35}]
set tap_n_y [expr {$tap_p_y + 0.7}]
hwire metal2 $outp_y [expr {[input_right 8] + 0.16}] [expr {[clamp_left 3] + 0.16}]
hwire metal2 $outn_y [expr {[input_right 7] + 0.16}] [expr {[clamp_left 4] + 0.16}]
hwire metal2 $clamp_vdd_y [expr {[clamp_right 1] - 0.16}] 37.65
hwire metal2 $tap_p_y 29.35 [expr {[clamp_gate 4] + 0.16}]
hwire metal2 $tap_n_y [expr {[clamp_gate 2] - 0.16}] 38.45

# sources to the outputs, drains to vdd, gates to the tap two segments above the other output
foreach i {1 2 3 4} source_y [list $outn_y $outp_y $outp_y $outn_y] gate_y [list $tap_p_y $tap_n_y $tap_n_y $tap_p_y] {
    vwire metal1 [clamp_left $i] [expr {$source_y - 0.15}] $row_low
    via1 [clamp_left $i] $source_y
    vwire metal1 [clamp_right $i] [expr {$clamp_vdd_y - 0.15}] $row_low
    via1 [clamp_right $i] $clamp_vdd_y
    vwire metal1 [clamp_gate $i] $clamp_gate_low [expr {$gate_y + 0.15}]
    via1 [clamp_gate $i] $gate_y
}

# clamp dummies tied to the ring
foreach i {0 5} {
    foreach x [list [clamp_left $i] [clamp_right $i]] {
        vwire metal1 $x [expr {$ring_low + 0.085}] $row_low
        mcon $x [expr {$ring_low + 0.085}]
    }
    vwire metal1 [clamp_gate $i] $clamp_gate_low [expr {$clamp_ring_high - 0.085}]
    mcon [clamp_gate $i] [expr {$clamp_ring_high - 0.085}]
}

# vdd comes up from the load terminals past the right end of the output tracks
vwire metal2 37.5 $low_head [expr {$clamp_vdd_y + 0.15}]
hwire metal2 $low_head 36.2 37.65

# load_p4 is the lower u-turn of strips 3 and 7. it rises on strip 7, steps right above the
# loads and crosses the output tracks on metal 1. the vias go after the wires they join,
# because a wire painted over a via replaces the cut
set tap_p_turn [expr {$block_top - 0.42}]
set tap_p_rise [expr {$tail_y - 0.05}]
vwire metal2 [strip 7] [expr {$block_y - 0.2}] [expr {$tap_p_turn + 0.15}]
hwire metal2 $tap_p_turn [expr {[strip 7] - 0.15}] 29.65
vwire metal1 29.5 $tap_p_turn $tap_p_rise
vwire metal2 29.5 $tap_p_rise [expr {$tap_p_y + 0.15}]
foreach {x y} [list [strip 7] [expr {$block_y - 0.2}] 29.5 $tap_p_turn 29.5 $tap_p_rise] {
    via1 $x $y
}

# load_n4 is the lower bridge of strips 4 and 5. it crosses the loads on metal 1 and rises at the right edge
set tap_n_cross 9.0
set tap_n_x [expr {([strip 4] + [strip 5]) / 2}]
# centred on low_head (2.9975 um) the via came out of the gds without its cut, so it sits at 3.0 um
set bridge_y 3.0
vwire metal2 $tap_n_x $bridge_y $tap_n_cross
hwire metal1 $tap_n_cross $tap_n_x 38.3
vwire metal2 38.3 $tap_n_cross [expr {$tap_n_y + 0.15}]
foreach {x y} [list $tap_n_x $bridge_y $tap_n_x $tap_n_cross 38.3 $tap_n_cross] {
    via1 $x $y
}

# input gates: inp and inn on the lower track, refp and refn on the upper one
set lower_y [expr {$ring_high + 0.43}]
set upper_y [expr {$lower_y + 1.05}]
foreach {i y} [list 1 $lower_y 2 $upper_y 3 $upper_y 4 $lower_y 5 $lower_y 6 $upper_y 7 $upper_y 8 $lower_y] {
    vwire metal1 [input_gate $i] $row_gate [expr {$y + 0.15}]
    via1 [input_gate $i] $y
}
hwire metal2 $lower_y 12.5 [expr {[input_gate 4] + 0.16}]
hwire metal2 $lower_y [expr {[input_gate 5] - 0.16}] 26.95
hwire metal2 $upper_y [expr {[input_gate 2] - 0.16}] [expr {[input_gate 3] + 0.16}]
hwire metal2 $upper_y [expr {[input_gate 6] - 0.16}] [expr {[input_gate 7] + 0.16}]

# tail row: dummy, xm5 xm6 xm6 xm5, dummy, halves of w 8.75, sources on the left
set tail2_y [expr {$upper_y + 1.0}]
set tail1_y [expr {$tail2_y + 0.65}]
set vss_y [expr {$tail1_y + 0.65}]
set tail_ring_low [expr {$vss_y + 0.35}]
set tail_row_y [expr {$tail_ring_low + 0.5}]
set tail_ring_high [expr {$tail_row_y + 9.82}]
for {set i 0} {$i < 6} {incr i} {
    place [expr {7.185 + 4.3 * $i}] $tail_row_y
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 xtail$i w 8.75 l 3 nf 1 guard 0 topc 1 botc 0
}
proc tail_left {i} {expr {7.185 + 4.3 * $i + 0.145}}
proc tail_right {i} {expr {7.185 + 4.3 * $i + 3.435}}
proc tail_gate {i} {expr {7.185 + 4.3 * $i + 1.79}}
set tail_low [expr {$tail_row_y + 0.13}]
set tail_gate_y [expr {$tail_row_y + 9.155}]
ring 6.515 $tail_ring_low 32.935 $tail_ring_high

# tracks under the tail row
hwire metal2 $tail2_y [expr {[tail_right 2] - 0.16}] 29.15
hwire metal2 $tail1_y 11.85 [expr {[tail_right 4] + 0.16}]
hwire metal2 $vss_y 4.85 [expr {[tail_left 4] + 0.16}]

# tail sources to vss and the ring, drains to the tail tracks
foreach i {1 2 3 4} drain_y [list $tail1_y $tail2_y $tail2_y $tail1_y] {
    vwire metal1 [tail_left $i] [expr {$vss_y - 0.15}] $tail_low
    via1 [tail_left $i] $vss_y
    mcon [tail_left $i] [expr {$tail_ring_low + 0.085}]
    vwire metal1 [tail_right $i] [expr {$drain_y - 0.15}] $tail_low
    via1 [tail_right $i] $drain_y
}

# tail nodes pass the input row at its ends
vwire metal2 12.0 [expr {$tail_y - 0.15}] [expr {$tail1_y + 0.15}]
vwire metal2 29.0 [expr {$tail_y - 0.15}] [expr {$tail2_y + 0.15}]

# tail dummies tied to the ring
foreach i {0 5} {
    foreach x [list [tail_left $i] [tail_right $i]] {
        vwire metal1 $x [expr {$tail_ring_low + 0.085}] $tail_low
        mcon $x [expr {$tail_ring_low + 0.085}]
    }
    vwire metal1 [tail_gate $i] $tail_gate_y [expr {$tail_ring_high - 0.085}]
    mcon [tail_gate $i] [expr {$tail_ring_high - 0.085}]
}

# vbn joins the tail gates and leaves upwards
rect metal1 [expr {[tail_gate 1] - 1.48}] [expr {$tail_gate_y - 0.115}] [expr {[tail_gate 4] + 1.48}] [expr {$tail_gate_y + 0.115}]
set vbn_y [expr {$tail_ring_high + 0.68}]
vwire metal1 19.725 $tail_gate_y [expr {$vbn_y + 0.16}]
via1 19.725 $vbn_y

# vss spine ties the rings and carries the tail current to its pad
vwire metal2 5.0 [expr {$low_head - 0.5}] [expr {$vss_y + 0.15}]
foreach {x y} [list 11.84 10.0 10.275 [expr {$row_y + 3.0}]] {
    via1 5.0 $y
    hwire metal1 $y 5.0 $x
    mcon $x $y
}

# ports in schematic order
port_pad inp 13.0 $lower_y 1.0
port_pad inn 26.45 $lower_y 1.0
port_pad refp [expr {([input_gate 2] + [input_gate 3]) / 2}] $upper_y 1.0
port_pad refn [expr {([input_gate 6] + [input_gate 7]) / 2}] $upper_y 1.0
port_pad outp [strip 6] $low_head 1.0
port_pad outn [strip 1] $low_head 1.0
port_pad vbn 19.725 $vbn_y 1.0
port_pad vdd [expr {([strip 11] + [strip 12]) / 2}] $low_head 3.09
port_pad vss 5.0 $low_head 2.0

# cell box of the slice floorplan, 40 um by 45.1 um, in internal units of 5 nm
property FIXED_BBOX {0 0 8000 9020}
