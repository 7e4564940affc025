# GDS patches after Magic's `gds write`

namespace eval egstm {

    proc gds_records {data} {
        set records {}
        set offset 0
        set size [string length $data]
        while {$offset + 4 <= $size} {
            binary scan $data @${offset}Su length
            if {$length < 4 || $offset + $length > $size} {
                error "GDS record at byte $offset is garbled"
            }
            lappend records [string range $data $offset [expr {$offset + $length - 1}]]
            incr offset $length
        }
        if {$offset != $size} {
            error "GDS ends inside a record"
        }
        return $records
    }

    proc gds_load {path} {
        set channel [open $path rb]
        set data [read $channel]
        close $channel
        return [gds_records $data]
    }

    proc gds_save {path data} {
        set channel [open $path wb]
        puts -nonewline $channel $data
        close $channel
    }

    proc gds_type {record} {
        binary scan $record @2cu type
        return $type
    }

    # Magic's cifout leaves nSD (7/0) and EXTBlock (111/0) out of an rhigh,
    # and without them the resistor is no device to the kit's decks. The
    # kit's own rhigh draws both over the same area as its pSD, so we copy
    # each pSD boundary of a resistor cell to those two layers.
    proc rhigh_layers {path {cell_pattern egstm_rhigh_*}} {
        set output {}
        set structure ""
        set element {}
        set added 0
        set before 0
        foreach record [gds_load $path] {
            set type [gds_type $record]
            switch -- $type {
                6 {
                    set structure [string trimright [string range $record 4 end] "\0"]
                    set before $added
                }
                7 {
                    if {[string match $cell_pattern $structure] && $added == $before} {
                        error "$path: resistor cell $structure has no pSD to copy"
                    }
                }
                8 {
                    set element [list $record]
                    continue
                }
                17 {
                    if {[llength $element] > 0} {
                        lappend element $record
                        append output [join $element ""]
                        if {[string match $cell_pattern $structure] && [gds_is_layer $element 14 0]} {
                            foreach layer {7 111} {
                                append output [join [gds_relayer $element $layer] ""]
                                incr added
                            }
                        }
                        set element {}
                        continue
                    }
                }
            }
            if {[llength $element] > 0} {
                lappend element $record
            } else {
                append output $record
            }
        }

        gds_save $path $output
        return $added
    }

    proc gds_is_layer {element layer datatype} {
        set found_layer -1
        set found_datatype -1
        foreach record $element {
            switch -- [gds_type $record] {
                13 { binary scan $record @4S found_layer }
                14 { binary scan $record @4S found_datatype }
            }
        }
        return [expr {$found_layer == $layer && $found_datatype == $datatype}]
    }

    proc gds_relayer {element layer} {
        set copy {}
        foreach record $element {
            if {[gds_type $record] == 13} {
                set record [string range $record 0 3][binary format S $layer]
            }
            lappend copy $record
        }
        return $copy
    }

    # GDS eight-byte real: sign, base-16 exponent in excess 64, 56-bit mantissa
    proc gds_real {bytes} {
        binary scan $bytes Wu word
        set top [expr {$word >> 56}]
        set sign [expr {$top & 0x80 ? -1 : 1}]
        set exponent [expr {($top & 0x7f) - 64}]
        set mantissa [expr {$word & 0x00ffffffffffffff}]
        return [expr {$sign * $mantissa / 2.0**56 * 16.0**$exponent}]
    }

    # Database units in one um, from the UNITS record
    proc gds_per_um {records} {
        foreach record $records {
            if {[gds_type $record] == 3} {
                set metres [gds_real [string range $record 12 19]]
                return [expr {round(1e-6 / $metres)}]
            }
        }
        error "GDS has no UNITS record"
    }

    proc gds_boundary {scale layer datatype x0 y0 x1 y1} {
        set points {}
        foreach {x y} [list $x0 $y0 $x1 $y0 $x1 $y1 $x0 $y1 $x0 $y0] {
            lappend points [expr {round($x * $scale)}] [expr {round($y * $scale)}]
        }
        return [join [list \
            [binary format Scc 4 8 0] \
            [binary format SccS 6 13 2 $layer] \
            [binary format SccS 6 14 2 $datatype] \
            [binary format SccI* 44 16 3 $points] \
            [binary format Scc 4 17 0]] ""]
    }

    variable gds_layers {pSD {14 0} nSD {7 0} EXTBlock {111 0}}

    # The kit's row cells draw pSD as one band over the PMOS half, past both
    # side edges, while Magic draws implants only around each device. A kit
    # cell next to ours would leave notches under 0.31 um (pSD.b, EXTB.b),
    # so each cell gets its band of the template in its top structure.
    proc implant_band {path cell width band} {
        variable gds_layers
        set records [gds_load $path]
        set scale [gds_per_um $records]

        set band [spec $band]
        set over [dict get $band overhang]
        set elements ""
        foreach layer [dict get $band layers] {
            lassign [dict get $gds_layers $layer] number datatype
            append elements [gds_boundary $scale $number $datatype [expr {-$over}] [dict get $band y0] \
                [expr {$width + $over}] [dict get $band y1]]
        }

        set output {}
        set structure ""
        set added 0
        foreach record $records {
            switch -- [gds_type $record] {
                6 { set structure [string trimright [string range $record 4 end] "\0"] }
                7 {
                    if {$structure eq $cell} {
                        append output $elements
                        incr added
                    }
                }
            }
            append output $record
        }
        if {$added != 1} {
            error "$path has $added top structures named $cell"
        }
        gds_save $path $output
    }
}
