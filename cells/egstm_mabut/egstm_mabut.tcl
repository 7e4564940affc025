# egstm_mabut: abutment array of the MCML cells

namespace eval egstm {
    # Kit neighbours. sg13g2_and2_1 has gate poly and Metal1 0.105 um from its
    # left edge, as close as any cell of the kit comes.
    variable mabut_kit {sg13g2_inv_1 sg13g2_buf_1 sg13g2_and2_1}
}

# Walk through every ordered pair of the given variants, repeats included,
# so each pair abuts exactly once (an Euler circuit of the complete graph)
proc egstm::pair_walk {variants} {
    set unused [dict create]
    foreach variant $variants {
        dict set unused $variant $variants
    }
    set stack [list [lindex $variants 0]]
    set walk {}
    while {[llength $stack] > 0} {
        set here [lindex $stack end]
        set next [dict get $unused $here]
        if {[llength $next] > 0} {
            dict set unused $here [lrange $next 1 end]
            lappend stack [lindex $next 0]
        } else {
            lappend walk $here
            set stack [lrange $stack 0 end-1]
        }
    }
    return [lreverse $walk]
}

proc egstm::rows_egstm_mabut {mcml} {
    variable mabut_kit
    if {[llength $mcml] == 0} {
        error "egstm_mabut needs at least one MCML cell"
    }
    set variants {}
    foreach cell $mcml {
        lappend variants [list $cell N] [list $cell FN]
    }

    set walk [pair_walk $variants]
    set rows {}
    foreach row_index {0 1 2} {
        # MCML cells side by side; their pulse tracks join into one net. The
        # middle row walks backwards, so across each shared rail a cell meets
        # other cells than its own flipped copy.
        set row {}
        set order [expr {$row_index % 2 ? [lreverse $walk] : $walk}]
        foreach variant $order {
            lassign $variant cell flip
            lappend row [dict create cell $cell flip $flip nets [list TAIL TAIL_$row_index]]
        }

        # Each MCML cell between kit cells, facing both sides of each
        foreach kit $mabut_kit {
            foreach kit_flip {N FN} {
                foreach variant $variants {
                    lassign $variant cell flip
                    lappend row [dict create cell $kit flip $kit_flip]
                    lappend row [dict create cell $cell flip $flip]
                }
                lappend row [dict create cell $kit flip $kit_flip]
            }
        }
        lappend rows $row
    }
    return $rows
}
