# Painting, wires, vias and labels (um)

namespace eval egstm {

    proc rect {layer x0 y0 x1 y1} {
        box values $x0 $y0 $x1 $y1
        paint $layer
    }

    proc erase_rect {layer x0 y0 x1 y1} {
        box values $x0 $y0 $x1 $y1
        erase $layer
    }

    # Horizontal or vertical wire of the given width between two points
    proc wire {layer width x0 y0 x1 y1} {
        set half [expr {$width / 2.0}]
        if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
        if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
        rect $layer [expr {$x0 - $half}] [expr {$y0 - $half}] \
            [expr {$x1 + $half}] [expr {$y1 + $half}]
    }

    # Wire through a list of points, x y x y ...
    proc path {layer width args} {
        foreach {x0 y0} [lrange $args 0 end-2] {x1 y1} [lrange $args 2 end] {
            if {$x1 eq ""} break
            wire $layer $width $x0 $y0 $x1 $y1
        }
    }

    # Via1 with its Metal1 and Metal2 landings. Magic cuts one 0.19 um via
    # from a 0.2 um via1 area.
    proc via1 {x y} {
        rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }

    # Poly contact with its Metal1 landing
    proc polycont {x y} {
        rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        rect polycont [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    }

    # Port label on a layer over a box; the port is numbered in pin order
    proc pin {name layer x0 y0 x1 y1 index {use signal} {direction input}} {
        box values $x0 $y0 $x1 $y1
        label $name FreeSans 0.1 0 0 0 c $layer
        port $name make $index
        port $name use $use
        port $name class $direction
    }
}
