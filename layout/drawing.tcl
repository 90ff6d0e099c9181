proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

# Via1 with the wider metal enclosure across x on metal1 and along y on metal2
proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2contact [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name center $layer
    port make
}

# Tap strip across the whole width of a row cell, so neighbours' strips merge
proc tap_strip {diff contact width y1 y2} {
    rect $diff 0 $y1 $width $y2
    set yc [expr {($y1 + $y2) / 2.0}]
    rect locali 0 [expr {$yc - 0.085}] $width [expr {$yc + 0.085}]
    for {set x 0.3} {$x < $width - 0.2} {set x [expr {$x + 0.56}]} {
        rect $contact [expr {$x - 0.085}] [expr {$yc - 0.085}] [expr {$x + 0.085}] [expr {$yc + 0.085}]
        rect viali [expr {$x - 0.085}] [expr {$yc - 0.085}] [expr {$x + 0.085}] [expr {$yc + 0.085}]
    }
}
