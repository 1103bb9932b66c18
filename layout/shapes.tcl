# painting helpers shared by the cell scripts, in microns

proc rect {layer x1 y1 x2 y2} {
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    set bottom [expr {min($y1, $y2)}]
    set top [expr {max($y1, $y2)}]
    box values [format %.3fum $left] [format %.3fum $bottom] [format %.3fum $right] [format %.3fum $top]
    paint $layer
}

proc place {x y} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
}

# wires given by their centre line, 0.3 um wide unless a width is given
proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}
proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc mcon {x y} {
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc via1 {x y} {
    foreach layer {metal1 metal2} {
        rect $layer [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    }
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# p-tap ring, 0.17 um wide, outer edge given
proc ring {x1 y1 x2 y2} {
    set a [expr {$x1 + 0.17}]
    set b [expr {$y1 + 0.17}]
    set c [expr {$x2 - 0.17}]
    set d [expr {$y2 - 0.17}]
    foreach {u1 v1 u2 v2} [list $x1 $y1 $x2 $b  $x1 $d $x2 $y2  $x1 $y1 $a $y2  $c $y1 $x2 $y2] {
        rect psubstratepdiff $u1 $v1 $u2 $v2
        rect locali $u1 $v1 $u2 $v2
    }
    rect psubstratepcontact [expr {$x1 + 0.4}] $y1 [expr {$x2 - 0.4}] $b
    rect psubstratepcontact [expr {$x1 + 0.4}] $d [expr {$x2 - 0.4}] $y2
    rect psubstratepcontact $x1 [expr {$y1 + 0.4}] $a [expr {$y2 - 0.4}]
    rect psubstratepcontact $c [expr {$y1 + 0.4}] $x2 [expr {$y2 - 0.4}]
}

# a labelled port on a rectangle of the given layer
proc port_box {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.1um 0 0 0 c $layer
    port make
}

# a met2 port pad, one micron tall, centred on x y
proc port_pad {name x y width} {
    port_box $name metal2 [expr {$x - $width / 2.0}] [expr {$y - 0.5}] [expr {$x + $width / 2.0}] [expr {$y + 0.5}]
}

# via2 and via3 on one micron landings, centred on x y
proc via2 {x y} {
    foreach layer {metal2 metal3} {
        rect $layer [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    }
    rect via2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}
proc via3 {x y} {
    foreach layer {metal3 metal4} {
        rect $layer [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    }
    rect via3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# a met2 pad taken up to met4 and run vertically on met4 to a met3 bus at y_bus
# the vias go last, because met4 painted over a via3 would replace the cut
proc drop {x y y_bus {width 0.6}} {
    vwire metal4 $x $y $y_bus $width
    via2 $x $y
    via3 $x $y
    via3 $x $y_bus
}
