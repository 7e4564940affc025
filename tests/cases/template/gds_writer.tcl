# Minimal GDS stream writer for the template check's test cells

namespace eval gdsWriter {
    # Drawing and text layers of the kit (sg13g2.lyp)
    variable layers {
        Activ      {1 0}
        Metal1     {8 0}
        Metal2     {10 0}
        NWell      {31 0}
        prBoundary {189 4}
        Metal1.text {8 25}
        Metal2.text {10 25}
    }
}

proc gdsWriter::real8 {value} {
    if {$value == 0} {
        return [binary format x8]
    }
    set sign 0
    if {$value < 0} {
        set sign 0x80
        set value [expr {-$value}]
    }
    set exponent 64
    while {$value >= 1.0} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value < 0.0625} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    set mantissa [expr {entier(round($value * 2.0**56))}]
    set bytes {}
    for {set i 0} {$i < 7} {incr i} {
        set bytes [linsert $bytes 0 [expr {$mantissa & 0xff}]]
        set mantissa [expr {$mantissa >> 8}]
    }
    return [binary format cc* [expr {$sign | $exponent}] $bytes]
}

proc gdsWriter::record {type dataType {payload ""}} {
    set length [expr {4 + [string length $payload]}]
    if {$length % 2} {
        append payload "\0"
        incr length
    }
    return [binary format Scc $length $type $dataType]$payload
}

# um to database units
proc gdsWriter::units {value unit} {
    set nm [expr {round($value * 1000.0)}]
    if {$nm % $unit} {
        error "$value um is off the $unit nm database grid"
    }
    return [expr {$nm / $unit}]
}

proc gdsWriter::points {values unit} {
    set result {}
    foreach value $values {
        lappend result [units $value $unit]
    }
    return [record 0x10 3 [binary format I* $result]]
}

proc gdsWriter::layer {name} {
    variable layers
    lassign [dict get $layers $name] number type
    return [list [record 0x0d 2 [binary format S $number]] $type]
}

# R90 turns counterclockwise by 90 degrees, MX reflects about x first
proc gdsWriter::transform {orientation magnification} {
    if {$orientation eq ""} {
        set orientation R0
    }
    if {![regexp {^(MX)?(?:R([0-9.]+))?$} $orientation -> reflect angle]} {
        error "unknown orientation $orientation"
    }
    set result [record 0x1a 1 [binary format S [expr {$reflect ne "" ? 0x8000 : 0}]]]
    if {$magnification ne ""} {
        append result [record 0x1b 5 [real8 $magnification]]
    }
    if {$angle ne "" && $angle != 0} {
        append result [record 0x1c 5 [real8 $angle]]
    }
    return $result
}

proc gdsWriter::boundary {name coordinates unit} {
    lassign [layer $name] layerRecord type
    return [record 0x08 0]$layerRecord[record 0x0e 2 [binary format S $type]][points $coordinates $unit][record 0x11 0]
}

# One element of a structure:
#   rect LAYER x0 y0 x1 y1
#   polygon LAYER x y x y ...
#   path LAYER width type {x y ...} ?begin end?
#   text LAYER string x y
#   sref CELL x y ?orientation? ?magnification?
#   aref CELL columns rows x y columnStepX columnStepY rowStepX rowStepY ?orientation?
#   raw BYTES
proc gdsWriter::element {item unit} {
    set arguments [lrange $item 1 end]
    switch -- [lindex $item 0] {
        rect {
            lassign $arguments name x0 y0 x1 y1
            return [boundary $name [list $x0 $y0 $x1 $y0 $x1 $y1 $x0 $y1 $x0 $y0] $unit]
        }
        polygon {
            set coordinates [lrange $arguments 1 end]
            lappend coordinates {*}[lrange $coordinates 0 1]
            return [boundary [lindex $arguments 0] $coordinates $unit]
        }
        path {
            lassign $arguments name width type coordinates begin end
            lassign [layer $name] layerRecord dataType
            set result [record 0x09 0]$layerRecord[record 0x0e 2 [binary format S $dataType]]
            append result [record 0x21 2 [binary format S $type]]
            append result [record 0x0f 3 [binary format I [units $width $unit]]]
            if {$type == 4} {
                append result [record 0x30 3 [binary format I [units $begin $unit]]]
                append result [record 0x31 3 [binary format I [units $end $unit]]]
            }
            return $result[points $coordinates $unit][record 0x11 0]
        }
        text {
            lassign $arguments name string x y
            lassign [layer $name.text] layerRecord type
            return [record 0x0c 0]$layerRecord[record 0x16 2 [binary format S $type]][points [list $x $y] $unit][record 0x19 6 $string][record 0x11 0]
        }
        sref {
            lassign $arguments cell x y orientation magnification
            return [record 0x0a 0][record 0x12 6 $cell][transform $orientation $magnification][points [list $x $y] $unit][record 0x11 0]
        }
        aref {
            lassign $arguments cell columns rows x y columnX columnY rowX rowY orientation
            set corners [list $x $y \
                [expr {$x + $columns * $columnX}] [expr {$y + $columns * $columnY}] \
                [expr {$x + $rows * $rowX}] [expr {$y + $rows * $rowY}]]
            return [record 0x0b 0][record 0x12 6 $cell][transform $orientation ""][record 0x13 2 [binary format SS $columns $rows]][points $corners $unit][record 0x11 0]
        }
        raw {
            return [lindex $arguments 0]
        }
        default {
            error "unknown element [lindex $item 0]"
        }
    }
}

# structures: list of {name elements}; unit is the database unit in nm
proc gdsWriter::write {path structures {unit 1}} {
    set stamp [binary format x24]
    set data [record 0x00 2 [binary format S 600]]
    append data [record 0x01 2 $stamp]
    append data [record 0x02 6 egstm_tests]
    append data [record 0x03 5 [real8 [expr {$unit / 1000.0}]][real8 [expr {$unit * 1e-9}]]]
    foreach {name elements} $structures {
        append data [record 0x05 2 $stamp] [record 0x06 6 $name]
        foreach item $elements {
            append data [element $item $unit]
        }
        append data [record 0x07 0]
    }
    append data [record 0x04 0]
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
}
