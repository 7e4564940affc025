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

    # Via1 with the kit's least landings, each v (long side vertical) or h
    proc via1_least {x y metal1 metal2} {
        foreach {layer shape short} [list metal1 $metal1 0.105 metal2 $metal2 0.1] {
            lassign [dict get [list v [list $short 0.145] h [list 0.145 $short]] $shape] dx dy
            rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
        }
        rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }

    # Gate contact on a pad just above an MCML strip, whose diffusion ends
    # at y 1.28 so that the pad stays 0.20 um below the lower load's
    # salicide block. The pad may sit off its gate; the poly then runs over
    # to take in the gate. The Metal1 is only as wide as the contact, so a
    # column 0.34 um away can rise past it.
    proc gate_contact {gate half_length pad} {
        rect poly [expr {min($pad - 0.15, $gate - $half_length)}] 1.35  [expr {max($pad + 0.15, $gate + $half_length)}] 1.65
        rect polycont [expr {$pad - 0.08}] 1.42 [expr {$pad + 0.08}] 1.58
        rect metal1 [expr {$pad - 0.08}] 1.37 [expr {$pad + 0.08}] 1.63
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
