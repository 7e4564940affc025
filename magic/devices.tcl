# Devices from the kit's generators, placed as subcells

namespace eval egstm {
    variable devices [dict create]
    variable top ""

    # Draw a device once per parameter set into a cell of its own and note
    # where the generator put its terminals. Gates get one contact on top
    # unless the caller asks for none (topc 0), and no vias, because the
    # cells route their own Metal1 and Metal2.
    proc device {kind params} {
        variable devices
        set caller $params
        set fixed {viasrc 0 viadrn 0 viagate 0 guard 0 doports 1}
        set contacts [dict merge {topc 1 botc 0} [dict filter $params key topc botc]]
        if {$kind eq "rhigh"} {
            set fixed {bar 0 guard 0 vias 0 doports 1}
            set contacts {}
        }
        set params [dict merge [sg13g2::${kind}_defaults] $params $fixed $contacts]
        set name "egstm_${kind}_[string map {. p} [join [list \
            [dict get $params w] [dict get $params l] [dict_or $params nf 1]] _]]"

        # Other generator settings go into the name too, so that two cells
        # that draw one size differently never share a device cell when an
        # array reads both
        foreach key [lsort [dict keys $caller]] {
            if {$key ni {w l nf topc botc}} {
                append name _$key[string map {. p} [dict get $caller $key]]
            }
        }

        if {$contacts ne "" && ![dict get $contacts topc] && ![dict get $contacts botc]} {
            append name _nc
        }

        if {[dict exists $devices $name]} {
            return $name
        }

        variable top
        load $name -silent
        box values 0 0 0 0
        sg13g2::${kind}_draw $params
        set terminals [dict create]
        set names {D S G}
        if {$kind eq "rhigh"} {
            set names {R1 R2}
        } elseif {[string match *_nc $name]} {
            set names {D S}
        }
        foreach terminal $names {
            box values -100 -100 -100 -100
            findlabel $terminal
            lassign [box values] x0 y0 x1 y1
            if {$x0 == -100} {
                error "$name has no terminal $terminal"
            }
            dict set terminals $terminal [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
        }
        select top cell
        dict set devices $name [dict create terminals $terminals bbox [box values] params $params]
        load $top -silent
        return $name
    }

    proc dict_or {d key default} {
        if {[dict exists $d $key]} { return [dict get $d $key] }
        return $default
    }

    # Map a point of a subcell to the parent for Magic's orientations
    proc orient_point {orient x y} {
        switch -- $orient {
            0   { return [list $x $y] }
            90  { return [list $y [expr {-$x}]] }
            180 { return [list [expr {-$x}] [expr {-$y}]] }
            270 { return [list [expr {-$y}] $x] }
            h   { return [list [expr {-$x}] $y] }
            v   { return [list $x [expr {-$y}]] }
            default { error "unknown orientation $orient" }
        }
    }

    # Place a device with its origin at x y. Returns its terminals in cell
    # coordinates as a dict, for example D {x y}.
    proc place {kind params x y {orient 0}} {
        variable devices
        set name [device $kind $params]
        box values $x $y $x $y
        if {$orient eq "0"} {
            getcell $name child 0 0 parent $x $y
        } else {
            set magic_orient [dict get {90 90 180 180 270 270 h h v v} $orient]
            getcell $name $magic_orient child 0 0 parent $x $y
        }
        set placed [dict create]
        dict for {terminal point} [dict get $devices $name terminals] {
            lassign [orient_point $orient {*}$point] dx dy
            dict set placed $terminal [list [expr {$x + $dx}] [expr {$y + $dy}]]
        }
        lassign [dict get $devices $name bbox] x0 y0 x1 y1
        set corners {}
        foreach {cx cy} [list $x0 $y0 $x1 $y1] {
            lassign [orient_point $orient $cx $cy] dx dy
            lappend corners [expr {$x + $dx}] [expr {$y + $dy}]
        }
        lassign $corners ax ay bx by
        dict set placed bbox [list [expr {min($ax,$bx)}] [expr {min($ay,$by)}] \
            [expr {max($ax,$bx)}] [expr {max($ay,$by)}]]
        return $placed
    }

    # Place a MOS device by the bottom edge of its diffusion, so devices
    # with and without a gate contact line up in a row. The generator
    # centres the diffusion 0.095 um below the origin when it draws a top
    # gate contact, and the v and 180 orientations turn that offset over.
    proc place_on_row {kind params x bottom {orient 0}} {
        set shift 0.0
        if {[dict_or $params topc 1]} {
            set shift 0.095
        }
        if {$orient in {v 180}} {
            set shift [expr {-$shift}]
        }
        place $kind $params $x [expr {$bottom + $shift + [dict get $params w] / 2.0}] $orient
    }
}
