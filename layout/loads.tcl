# matched loads of the preamplifier and the interpolating pair
# fourteen res_high_po_1p41 strips, the outer two dummies, strip k centred at x 13.11 + 1.89 k
# one load runs from strip 1 through 4 5 8 9 to vdd on 12, the other from strip 6 through 7 3 2 10 to vdd on 11
# the heights of the block are left in globals for the rest of the cell
proc strip {k} {expr {13.11 + 1.89 * $k}}

proc load_pair {segment} {
    global block_y low_head high_head low_ring high_ring block_top
    set block_y 1.35
    place 11.84 $block_y
    magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 xr w 1.41 l $segment nx 14 guard 1

    set low_head [expr {$block_y + 1.6475}]
    set high_head [expr {$block_y + $segment + 3.6425}]
    set low_ring $block_y
    set high_ring [expr {$block_y + $segment + 5.29}]
    set block_top [expr {$block_y + $segment + 5.75}]

    # top end: bridges, and u-turns above the ring
    foreach {a b} {2 3 6 7 10 11} {
        rect metal1 [strip $a] [expr {$high_head - 0.5}] [strip $b] [expr {$high_head + 0.5}]
    }
    set level [expr {$block_top - 0.15}]
    foreach {a b} {1 4 5 8 9 12} {
        vwire metal1 [strip $a] $high_head $block_top
        vwire metal1 [strip $b] $high_head $block_top
        hwire metal1 $level [expr {[strip $a] - 0.15}] [expr {[strip $b] + 0.15}]
    }

    # bottom end: bridges, and two nested u-turns below the ring
    foreach {a b} {4 5 8 9} {
        rect metal1 [strip $a] [expr {$low_head - 0.5}] [strip $b] [expr {$low_head + 0.5}]
    }
    foreach {a b level} [list 3 7 [expr {$block_y - 0.2}] 2 10 [expr {$block_y - 0.65}]] {
        vwire metal1 [strip $a] [expr {$level - 0.15}] $low_head
        vwire metal1 [strip $b] [expr {$level - 0.15}] $low_head
        hwire metal1 $level [expr {[strip $a] - 0.15}] [expr {[strip $b] + 0.15}]
    }

    # dummy strips tied to the ring at both ends
    foreach k {0 13} {
        vwire metal1 [strip $k] $low_ring $low_head
        mcon [strip $k] $low_ring
        vwire metal1 [strip $k] $high_head $high_ring
        mcon [strip $k] $high_ring
    }

    # terminals
    foreach k {1 6 11 12} {
        via1 [strip $k] [expr {$low_head - 0.3}]
        via1 [strip $k] [expr {$low_head + 0.3}]
    }
}
