# Drawing primitives shared by the cell scripts. Coordinates in um, pads as half-widths. Magic
# draws a via as its metal landing, not as the cut.

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc cut {layer x y} {
    square $layer $x $y 0.085
}

proc mcon {x y} {
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    cut viali $x $y
}

proc via1 {x y} {
    square metal1 $x $y 0.16
    square metal2 $x $y 0.16
    square via1 $x $y 0.13
}

# The metal3 landing can be narrowed in y where a neighbour is close.
proc via2 {x y {m3_half_x 0.19} {m3_half_y 0.19}} {
    square metal2 $x $y 0.19
    rect metal3 [expr {$x - $m3_half_x}] [expr {$y - $m3_half_y}] [expr {$x + $m3_half_x}] [expr {$y + $m3_half_y}]
    square via2 $x $y 0.14
}

proc via3 {x y {m3_half 0.21} {m4_half 0.21}} {
    square metal3 $x $y $m3_half
    square metal4 $x $y $m4_half
    square via3 $x $y 0.16
}

proc pin {name layer x y index} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make $index
}
