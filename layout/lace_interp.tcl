load lace_interp
snap internal
source [file join [file dirname [info script]] shapes.tcl]
source [file join [file dirname [info script]] loads.tcl]

# loads, outp from strip 1 and outn from strip 6
load_pair 13.27

# tracks between the resistors and the transistors
set outp_y [expr {$block_top + 0.33}]
set outn_y [expr {$outp_y + 0.9}]
set vss_y [expr {$outn_y + 0.9}]
set tail_y [expr {$vss_y + 0.65}]
set ring_low [expr {$tail_y + 0.3}]
set row_y [expr {$ring_low + 0.5}]
set ring_high [expr {$row_y + 8.07}]
set row_low [expr {$row_y + 0.13}]

# input pair: dummy, xm1 xm2 xm2 xm1, dummy, halves of w 3, sources on the left
for {set i 0} {$i < 6} {incr i} {
    place [expr {14.56 + 1.85 * $i}] $row_y
    magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xin$i w 3 l 0.5 nf 1 guard 0 topc 1 botc 0
}
proc input_left {i} {expr {14.56 + 1.85 * $i + 0.145}}
proc input_right {i} {expr {14.56 + 1.85 * $i + 0.935}}
proc input_gate {i} {expr {14.56 + 1.85 * $i + 0.54}}
set input_gate_y [expr {$row_y + 3.405}]

# tail in three parts of w 7, which stay in the model bin of the bias diode
set tails {6.18 10.38 25.49}
foreach x $tails i {0 1 2} {
    place $x $row_y
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 xtail$i w 7 l 3 nf 1 guard 0 topc 1 botc 0
}
set tail_gate_y [expr {$row_y + 7.405}]
ring 5.51 $ring_low 29.74 $ring_high

hwire metal2 $outp_y [expr {[strip 1] - 0.15}] [expr {[input_right 3] + 0.16}]
hwire metal2 $outn_y [expr {[input_right 1] - 0.16}] [expr {[strip 6] + 0.15}]
hwire metal2 $vss_y 3.85 25.795
hwire metal2 $tail_y 9.455 29.085

# pair sources to the tail, drains to the outputs
foreach i {1 2 3 4} drain_y [list $outn_y $outp_y $outp_y $outn_y] {
    vwire metal1 [input_left $i] [expr {$tail_y - 0.15}] $row_low
    via1 [input_left $i] $tail_y
    vwire metal1 [input_right $i] [expr {$drain_y - 0.15}] $row_low
    via1 [input_right $i] $drain_y
}

# tail drains and sources, the sources also tied to the ring
foreach x $tails {
    vwire metal1 [expr {$x + 3.435}] [expr {$tail_y - 0.15}] $row_low
    via1 [expr {$x + 3.435}] $tail_y
    vwire metal1 [expr {$x + 0.145}] [expr {$vss_y - 0.15}] $row_low
    via1 [expr {$x + 0.145}] $vss_y
    mcon [expr {$x + 0.145}] [expr {$ring_low + 0.085}]
}

# outputs run down to their terminal strips
vwire metal2 [strip 1] [expr {$low_head - 0.45}] $outp_y
vwire metal2 [strip 6] [expr {$low_head - 0.45}] $outn_y

# pair dummies tied to the ring
foreach i {0 5} {
    foreach x [list [input_left $i] [input_right $i]] {
        vwire metal1 $x [expr {$ring_low + 0.085}] $row_low
        mcon $x [expr {$ring_low + 0.085}]
    }
    vwire metal1 [input_gate $i] $input_gate_y [expr {$ring_high - 0.085}]
    mcon [input_gate $i] [expr {$ring_high - 0.085}]
}

# gate tracks above the ring
set inp_y [expr {$ring_high + 0.53}]
set inn_y [expr {$inp_y + 1.0}]
set vbn_y [expr {$inn_y + 0.65}]
foreach {i y} [list 1 $inp_y 2 $inn_y 3 $inn_y 4 $inp_y] {
    vwire metal1 [input_gate $i] $input_gate_y [expr {$y + 0.15}]
    via1 [input_gate $i] $y
}
foreach x $tails {
    vwire metal1 [expr {$x + 1.79}] $tail_gate_y [expr {$vbn_y + 0.15}]
    via1 [expr {$x + 1.79}] $vbn_y
}
hwire metal2 $inp_y [expr {[input_gate 1] - 0.16}] 24.45
hwire metal2 $inn_y [expr {[input_gate 2] - 0.16}] 36.5
hwire metal2 $vbn_y 3.5 [expr {[lindex $tails 2] + 1.95}]

# vss spine ties the rings and carries the tail current to its pad
vwire metal2 4.0 [expr {$low_head - 0.5}] [expr {$row_y + 3.15}]
foreach {x y} [list 11.84 10.0 5.595 [expr {$row_y + 3.0}]] {
    via1 4.0 $y
    hwire metal1 $y 4.0 $x
    mcon $x $y
}

# ports in schematic order
port_pad inp 24.45 $inp_y 1.0
port_pad inn 36.5 $inn_y 1.0
port_pad outp [strip 1] $low_head 1.0
port_pad outn [strip 6] $low_head 1.0
port_pad vbn 3.5 $vbn_y 1.0
port_pad vdd [expr {([strip 11] + [strip 12]) / 2}] $low_head 3.09
port_pad vss 4.0 $low_head 2.0

# cell box of the slice floorplan, 40 um by 35.2 um, in internal units of 5 nm
property FIXED_BBOX {0 0 8000 7040}
