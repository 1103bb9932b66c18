load lace_comparator
snap internal
source [file join [file dirname [info script]] shapes.tcl]

# the shape and its mirror image about the centre line x = 20
proc twin {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {40 - $x2}] $y1 [expr {40 - $x1}] $y2
}

proc twinvia1 {x y} {
    via1 $x $y
    via1 [expr {40 - $x}] $y
}

# x is the gate centre, y the lower edge of the diffusion and end the side of the gate contact
proc device {name type w x y end} {
    if {$type eq "nfet"} {
        set left [expr {$x - 0.365}]
        set below [expr {$end eq "top" ? 0.13 : 0.44}]
    } else {
        set left [expr {$x - 0.545}]
        set below [expr {$end eq "top" ? 0.31 : 0.5}]
    }
    set bottom [expr {$y - $below}]
    box values [format %.3fum $left] [format %.3fum $bottom] [format %.3fum $left] [format %.3fum $bottom]
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name w $w l 0.15 nf 1 guard 0 \
        topc [expr {$end eq "top"}] botc [expr {$end eq "bottom"}]
}

proc twindevice {left right type w x y end} {
    device $left $type $w $x $y $end
    device $right $type $w [expr {40 - $x}] $y $end
}

# input pair with outer dummies
twindevice dummy_l dummy_r nfet 4 16.7 23.0 top
twindevice xin_p xin_n nfet 4 18.0 23.0 top

# latch nfets and the tail in two halves
twindevice xlatch_np xlatch_nn nfet 2 18.0 19.2 bottom
twindevice xtail_l xtail_r nfet 2 19.45 19.2 bottom

# latch and precharge pfets
twindevice xlatch_pp xlatch_pn pfet 4 18.0 12.6 top
twindevice xpre_lp xpre_ln pfet 1 19.3 15.6 top
twindevice xpre_dp xpre_dn pfet 1 16.7 15.6 top

# sr latch and output inverters, pfets under the vdd rail and nfets at the bottom
twindevice xset_p1 xreset_p1 pfet 1 17.35 6.8 bottom
twindevice xset_p2 xreset_p2 pfet 1 18.65 6.8 bottom
twindevice xout_qbp xout_qp pfet 4 16.05 6.8 bottom
twindevice xset_n1 xreset_n1 nfet 1 17.35 3.2 top
twindevice xset_n2 xreset_n2 nfet 1 18.65 3.2 top
twindevice xout_qbn xout_qn nfet 2 16.05 2.2 top

# substrate ring and the tap row under the input pair
# the tap diffusion stays 0.125 um inside the cell limits because its p+ implant grows by that much
foreach {x1 y1 x2 y2} {0.875 0.625 39.125 1.075  0.875 28.975 39.125 29.425  0.875 21.65 39.125 22.1
                       0.875 0.625 1.325 29.425  38.675 0.625 39.125 29.425} {
    rect psubstratepdiff $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
}
foreach {x1 y1 x2 y2} {1.015 0.765 38.985 0.935  1.015 29.115 38.985 29.285  1.015 21.79 38.985 21.96
                       1.015 0.765 1.185 29.285  38.815 0.765 38.985 29.285} {
    rect psubstratepcontact $x1 $y1 $x2 $y2
}
foreach {x1 y1 x2 y2} {0.75 0.5 39.25 1.2  0.75 28.9 39.25 29.55  0.75 0.5 1.4 29.55  38.6 0.5 39.25 29.55
                       3.0 0.5 6.0 1.5} {
    rect metal1 $x1 $y1 $x2 $y2
}
foreach {x1 y1 x2 y2} {1.015 0.765 38.985 0.935  1.015 29.115 38.985 29.285  1.015 0.765 1.185 29.285  38.815 0.765 38.985 29.285} {
    rect viali $x1 $y1 $x2 $y2
}

# tap row metal, broken where the drain and common strips cross it
twin metal1 0.75 21.55 17.5 22.2
twin metal1 18.035 21.55 19.4 22.2
twin viali 1.015 21.79 17.3 21.96
twin viali 18.2 21.79 19.2 21.96

# n-well with its vdd rail between the two pfet rows
rect nwell 2.0 6.1 38.0 17.3
rect nsubstratendiff 2.3 11.5 37.7 11.95
rect locali 2.3 11.5 37.7 11.95
rect nsubstratencontact 2.5 11.64 37.5 11.81
rect metal1 2.3 11.2 37.7 12.2
rect viali 2.5 11.64 37.5 11.81

# input gates
twin metal1 17.885 27.16 18.115 28.42
twinvia1 18.0 28.26
twin metal2 16.5 28.11 18.16 28.41

# dummies tied to vss
twin metal1 16.585 27.16 16.815 29.3
twin metal1 16.365 21.9 16.595 23.0
twin metal1 16.805 21.9 17.035 23.0

# drain nodes run straight from the input pair to the latch nfets
twin metal1 17.665 21.2 17.895 23.0

# common source strap and tail
rect metal1 18.105 22.4 21.895 22.7
twin metal1 18.105 22.4 18.335 23.0
twin metal1 19.555 21.2 19.785 22.7
twin metal1 19.115 21.2 19.345 21.9

# tail sources reach the tap row through metal2
rect metal2 15.84 21.73 24.16 22.03
twinvia1 16.0 21.88
twinvia1 19.23 21.88

# strobe to the tail and precharge gates and down to its pad
rect metal1 19.305 18.81 20.695 19.04
rect metal1 19.885 13.04 20.115 19.04
twin metal1 16.54 16.835 16.86 18.16
twin metal1 19.14 16.835 19.46 19.04
via1 20.0 13.2

# latch gate lines
twin metal1 17.885 16.835 18.115 19.04

# latch nfet sources and drains
twin metal1 17.465 20.05 17.665 20.35
twin metal1 18.335 20.05 18.535 20.35
twin metal1 17.235 15.95 17.465 20.35
twin metal1 18.535 12.44 18.765 20.35

# latch and precharge pfets
twin metal1 17.665 11.9 17.895 12.6
twin metal1 18.335 14.45 18.535 14.75
twin metal1 18.765 15.95 18.965 16.25
twin metal1 19.405 11.9 19.635 15.6
twin metal1 17.035 15.95 17.235 16.25
twin metal1 16.365 11.9 16.595 15.6

# latch nodes cross over, the strobe track between them
rect metal2 18.49 18.4 22.16 18.7
foreach x {18.65 22.0} {via1 $x 18.55}
# fills the notch between this via and the latch_nn gate contact
rect metal1 21.855 18.55 22.145 19.04
rect metal2 16.54 17.85 23.46 18.15
foreach x {16.7 19.3 20.0 20.7 23.3} {via1 $x 18.0}
rect metal2 17.84 17.3 21.51 17.6
foreach x {18.0 21.35} {via1 $x 17.45}

# latch nodes down to the sr latch
twinvia1 18.65 12.6
twin metal2 17.19 12.45 18.81 12.75
twin metal2 17.2 6.0 17.5 12.6
twinvia1 17.35 6.0

# sr latch gate lines
foreach x {18.65 17.35 16.05} {
    twin metal1 [expr {$x - 0.115}] 4.36 [expr {$x + 0.115}] 6.565
}

# nand pfets and output pfet
twin metal1 18.755 7.8 18.985 11.5
twin metal1 17.685 6.8 18.315 7.8
twin metal1 17.885 4.59 18.115 6.8
twin metal1 17.015 7.8 17.245 11.5
twin metal1 16.155 10.8 16.385 11.5
twin metal1 15.515 8.65 15.715 8.95

# nand nfets and output nfet
twin metal1 17.015 0.9 17.245 3.2
twin metal1 17.685 3.2 18.315 4.2
twin metal1 18.985 3.55 19.185 3.85
twin metal1 19.185 3.55 19.415 5.51
twin metal1 16.155 0.9 16.385 2.2
twin metal1 15.515 3.05 15.715 3.35

# outputs
twin metal1 15.285 1.44 15.515 8.95
twinvia1 15.4 1.6

# sr latch cross-coupling
rect metal2 15.89 5.2 21.51 5.5
foreach x {16.05 18.0 19.3 21.35} {via1 $x 5.35}
rect metal2 18.49 4.6 24.11 4.9
foreach x {18.65 20.7 22.0 23.95} {via1 $x 4.75}

# supply pads
rect via1 3.1 0.6 5.9 1.4
rect via1 3.1 11.3 5.9 12.1

# ports in schematic order
port_box inp metal2 15.5 28.11 16.5 29.11
port_box inn metal2 23.5 28.11 24.5 29.11
port_box strobe metal2 19.5 12.7 20.5 13.7
port_box q metal2 24.1 1.1 25.1 2.1
port_box qb metal2 14.9 1.1 15.9 2.1
port_box vdd metal2 3.0 11.2 6.0 12.2
port_box vss metal2 3.0 0.5 6.0 1.5

# cell box of the slice floorplan, 40 um by 30.05 um, in internal units of 5 nm
property FIXED_BBOX {0 0 8000 6010}
