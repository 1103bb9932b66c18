load lace_dummy
snap internal
source [file join [file dirname [info script]] shapes.tcl]

# heights taken from lace_interp (bottom, height 35.2) and lace_preamp stacked on it
set interp_height 35.2

# two resistor strips beside each block's loads, both ends on the ring
foreach {name segment y} [list xr_interp 13.27 1.35 xr_preamp 11.82 [expr {$interp_height + 1.35}]] {
    place 0.96 $y
    magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 $name w 1.41 l $segment nx 2 guard 1
    set high_ring [expr {$y + $segment + 5.29}]
    foreach x {2.23 4.12} {
        vwire metal1 $x $y [expr {$y + 1.6475}]
        mcon $x $y
        vwire metal1 $x [expr {$y + $segment + 3.6425}] $high_ring
        mcon $x $high_ring
    }
    mcon 0.96 [expr {$y + 4.0}]
}

# two transistors beside each input row, every terminal on the ring
foreach {name w y} [list xin_interp 3 23.95 xin_preamp 6 [expr {$interp_height + 21.85}]] {
    set ring_high [expr {$y + $w + 1.07}]
    foreach x {1.735 3.585} i {0 1} {
        place $x $y
        magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt $name$i w $w l 0.5 nf 1 guard 0 topc 1 botc 0
        foreach strip {0.145 0.935} {
            vwire metal1 [expr {$x + $strip}] [expr {$y - 0.415}] [expr {$y + 0.13}]
            mcon [expr {$x + $strip}] [expr {$y - 0.415}]
        }
        vwire metal1 [expr {$x + 0.54}] [expr {$y + $w + 0.405}] [expr {$ring_high - 0.085}]
        mcon [expr {$x + 0.54}] [expr {$ring_high - 0.085}]
    }
    ring 1.065 [expr {$y - 0.5}] 5.335 $ring_high
    mcon 1.15 [expr {$y + 1.5}]
}

# vss spine over the left side of every ring, and its pad
rect metal1 0.81 1.2 1.29 [expr {$interp_height + 29.0}]
rect via1 0.9 21.0 1.2 22.4
rect metal2 0.85 20.8 2.85 22.6
label vss FreeSans 0.1um 0 0 0 c metal2
port make

# cell box, 6.4 um by 80.3 um, in internal units of 5 nm
property FIXED_BBOX {0 0 1280 16060}
