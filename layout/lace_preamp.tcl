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
