# GDS patch for the kit's rhigh resistor
#
# Magic's cifout leaves nSD (7/0) and EXTBlock (111/0) out of an rhigh, and
# without them the resistor is no device to the kit's decks. The kit's own
# rhigh draws both over the same area as its pSD, so we copy each pSD
# boundary of a resistor cell to those two layers after `gds write`.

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

    proc gds_type {record} {
        binary scan $record @2cu type
        return $type
    }

    proc rhigh_layers {path {cell_pattern egstm_rhigh_*}} {
        set channel [open $path rb]
        set data [read $channel]
        close $channel

        set output {}
        set structure ""
        set element {}
        set added 0
        foreach record [gds_records $data] {
            set type [gds_type $record]
            switch -- $type {
                6 {
                    set structure [string trimright [string range $record 4 end] "\0"]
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

        set channel [open $path wb]
        puts -nonewline $channel $output
        close $channel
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
}
