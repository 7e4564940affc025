#!/usr/bin/env tclsh
# Holds a cell's GDS and LEF to the row template in spec/template.tcl
#
# Every length is held in integer nanometres, so a shape 5 nm off is caught
# exactly and never lost in floating point.

package require Tcl 8.6

namespace eval template {
    variable findings {}

    # GDS layer and datatype of each kit layer we read (sg13g2.lyp)
    variable gdsLayers {
        Metal1      {8 0}
        Metal2      {10 0}
        NWell       {31 0}
        prBoundary  {189 4}
    }

    variable recordNames {
        0 HEADER 1 BGNLIB 2 LIBNAME 3 UNITS 4 ENDLIB 5 BGNSTR 6 STRNAME
        7 ENDSTR 8 BOUNDARY 9 PATH 10 SREF 11 AREF 12 TEXT 13 LAYER
        14 DATATYPE 15 WIDTH 16 XY 17 ENDEL 18 SNAME 19 COLROW 20 TEXTNODE
        21 NODE 22 TEXTTYPE 23 PRESENTATION 24 SPACING 25 STRING 26 STRANS
        27 MAG 28 ANGLE 29 UINTEGER 30 USTRING 31 REFLIBS 32 FONTS
        33 PATHTYPE 34 GENERATIONS 35 ATTRTABLE 36 STYPTABLE 37 STRTYPE
        38 ELFLAGS 39 ELKEY 40 LINKTYPE 41 LINKKEYS 42 NODETYPE 43 PROPATTR
        44 PROPVALUE 45 BOX 46 BOXTYPE 47 PLEX 48 BGNEXTN 49 ENDEXTN
        50 TAPENUM 51 TAPECODE 52 STRCLASS 53 RESERVED 54 FORMAT 55 MASK
        56 ENDMASKS 57 LIBDIRSIZE 58 SRFNAME 59 LIBSECUR
    }
}

proc template::finding {message} {
    variable findings
    lappend findings $message
}

# Lengths
proc template::nm {value} {
    if {![regexp {^([+-]?)([0-9]*)(?:\.([0-9]*))?$} $value -> sign whole fraction]
            || "$whole$fraction" eq ""} {
        error "\"$value\" is not a length in um"
    }
    set extra [string range $fraction 3 end]
    if {[string trim $extra 0] ne ""} {
        error "$value um is not on the 1 nm grid"
    }
    set fraction [string range "${fraction}000" 0 2]
    set result [expr {[scan "0$whole" %lld] * 1000 + [scan $fraction %d]}]
    if {$sign eq "-"} {
        set result [expr {-$result}]
    }
    return $result
}

proc template::um {nm} {
    set sign [expr {$nm < 0 ? "-" : ""}]
    set nm [expr {abs($nm)}]
    return [format "%s%d.%03d" $sign [expr {$nm / 1000}] [expr {$nm % 1000}]]
}

proc template::span {low high} {
    return "[um $low]..[um $high]"
}

# Template
proc template::loadTemplate {path} {
    if {![file readable $path]} {
        error "template $path not found"
    }
    namespace eval ::egstm {}
    uplevel #0 [list source $path]
    if {![info exists ::egstm::template]} {
        error "$path does not set egstm::template"
    }
    set spec $::egstm::template
    set result [dict create]
    foreach key {height site pin_pitch pin_landing track_grid} {
        dict set result $key [nm [dict get $spec $key]]
    }
    dict set result site_name [dict get $spec site_name]
    dict set result pin_layer [dict get $spec pin_layer]
    foreach key {vss_rail vdd_rail nwell track} {
        set item [dict get $spec $key]
        dict set result $key layer [dict get $item layer]
        foreach field {y0 y1 y overhang width} {
            if {[dict exists $item $field]} {
                dict set result $key $field [nm [dict get $item $field]]
            }
        }
    }
    dict set result track net [dict get $spec track net]

    # Metal2 spacing, which a router's Via1 on a pin keeps from the track
    dict set result track_space [nm [dict get $spec edge_keep Metal2 space]]
    return $result
}

# GDS stream
proc template::real8 {bytes} {
    binary scan $bytes cu* octets
    set first [lindex $octets 0]
    set mantissa 0
    foreach octet [lrange $octets 1 end] {
        set mantissa [expr {$mantissa * 256 + $octet}]
    }
    set value [expr {$mantissa / double(2**56) * 16.0**(($first & 0x7f) - 64)}]
    return [expr {$first & 0x80 ? -$value : $value}]
}

proc template::readGds {path} {
    variable recordNames
    if {![file isfile $path]} {
        error "$path not found"
    }
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set size [string length $data]
    if {$size < 4} {
        error "$path is empty or not a GDS stream"
    }

    set structures [dict create]
    set nmPerUnit 0
    set structure ""
    set element {}
    set position 0
    set count 0
    set ended 0
    while {$position < $size} {
        if {$position + 4 > $size} {
            error "truncated record header at byte $position"
        }
        binary scan $data @${position}Sucucu length type dataType
        if {$length < 4 || $length % 2} {
            error "bad record length $length at byte $position"
        }
        if {$position + $length > $size} {
            error "record at byte $position runs past the end of the file"
        }
        if {![dict exists $recordNames $type]} {
            error "unknown record type $type at byte $position"
        }
        set name [dict get $recordNames $type]
        set bodyLength [expr {$length - 4}]
        set itemSize [expr {$dataType <= 6 ? [lindex {0 2 2 4 4 8 1} $dataType] : -1}]
        if {$itemSize < 0 || ($itemSize > 0 && ($bodyLength == 0 || $bodyLength % $itemSize))
                || ($itemSize == 0 && $bodyLength > 0)} {
            error "bad $name record at byte $position"
        }
        set body [string range $data [expr {$position + 4}] [expr {$position + $length - 1}]]
        set here $position
        incr position $length
        incr count

        if {$count == 1 && $name ne "HEADER"} {
            error "$path does not start with a GDS HEADER record"
        }
        if {$element eq "" && $name in {LAYER DATATYPE BOXTYPE PATHTYPE WIDTH BGNEXTN ENDEXTN XY SNAME STRING COLROW STRANS MAG ANGLE ENDEL}} {
            error "$name outside an element at byte $here"
        }
        switch -- $name {
            HEADER - BGNLIB - LIBNAME - REFLIBS - FONTS - ATTRTABLE -
            GENERATIONS - FORMAT - MASK - ENDMASKS - LIBDIRSIZE - SRFNAME -
            LIBSECUR - PROPATTR - PROPVALUE - ELFLAGS - PLEX - PRESENTATION -
            STRCLASS - NODETYPE - TEXTTYPE {
                if {$name eq "TEXTTYPE" && $element ne ""} {
                    binary scan $body S value
                    dict set element datatype $value
                }
            }
            UNITS {
                if {$bodyLength != 16} {
                    error "bad UNITS record at byte $here"
                }
                set metres [real8 [string range $body 8 15]]
                set nmPerUnit [expr {round($metres / 1e-9)}]
                if {$nmPerUnit < 1 || abs($metres / 1e-9 - $nmPerUnit) > 1e-6} {
                    error "database unit of $metres m is not a whole number of nm"
                }
            }
            BGNSTR {
                if {$structure ne ""} {
                    error "BGNSTR inside structure $structure at byte $here"
                }
                set structure "\0"
            }
            STRNAME {
                set structure [string trimright $body "\0"]
                if {[dict exists $structures $structure]} {
                    error "structure $structure defined twice"
                }
                dict set structures $structure {}
            }
            ENDSTR {
                if {$structure eq "" || $element ne ""} {
                    error "misplaced ENDSTR at byte $here"
                }
                set structure ""
            }
            BOUNDARY - PATH - SREF - AREF - TEXT - NODE - BOX {
                if {$structure eq "" || $structure eq "\0" || $element ne ""} {
                    error "misplaced $name at byte $here"
                }
                set element [dict create kind $name reflect 0 absolute 0 angle 0 mag 1.0 \
                    width 0 pathtype 0 begin 0 end 0 datatype 0]
            }
            LAYER - DATATYPE - BOXTYPE - PATHTYPE {
                binary scan $body S value
                set key [dict get {LAYER layer DATATYPE datatype BOXTYPE datatype PATHTYPE pathtype} $name]
                dict set element $key $value
            }
            WIDTH - BGNEXTN - ENDEXTN {
                binary scan $body I value
                set key [dict get {WIDTH width BGNEXTN begin ENDEXTN end} $name]
                dict set element $key $value
            }
            XY {
                if {$bodyLength % 8} {
                    error "bad XY record at byte $here"
                }
                binary scan $body I* coordinates
                dict set element xy $coordinates
            }
            SNAME {
                dict set element sname [string trimright $body "\0"]
            }
            STRING {
                dict set element string [string trimright $body "\0"]
            }
            COLROW {
                binary scan $body SS columns rows
                dict set element columns $columns
                dict set element rows $rows
            }
            STRANS {
                binary scan $body Su flags
                dict set element reflect [expr {($flags & 0x8000) != 0}]
                dict set element absolute [expr {($flags & 0x0006) != 0}]
            }
            MAG {
                dict set element mag [real8 $body]
            }
            ANGLE {
                dict set element angle [real8 $body]
            }
            ENDEL {
                if {$element eq "" || ![dict exists $element xy]} {
                    error "element without XY ends at byte $here"
                }
                dict lappend structures $structure $element
                set element {}
            }
            ENDLIB {
                set ended 1
                break
            }
            default {
                if {$element eq "" && $structure eq ""} {
                    error "unexpected $name record at byte $here"
                }
            }
        }
    }
    if {!$ended} {
        error "$path ends without ENDLIB"
    }
    if {$nmPerUnit == 0} {
        error "$path has no UNITS record"
    }
    return [dict create structures $structures nmPerUnit $nmPerUnit]
}

# Geometry
proc template::polygonRects {points} {
    set count [expr {[llength $points] / 2}]
    if {$count >= 2 && [lindex $points 0] == [lindex $points end-1]
            && [lindex $points 1] == [lindex $points end]} {
        set points [lrange $points 0 end-2]
        incr count -1
    }
    if {$count < 4} {
        error "polygon with $count corners"
    }

    # Vertical edges, then every horizontal slab between corners
    set edges {}
    set heights {}
    for {set i 0} {$i < $count} {incr i} {
        set j [expr {($i + 1) % $count}]
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 1}]] x0 y0
        lassign [lrange $points [expr {2 * $j}] [expr {2 * $j + 1}]] x1 y1
        if {$x0 != $x1 && $y0 != $y1} {
            error "polygon edge from ($x0,$y0) to ($x1,$y1) is not Manhattan"
        }
        if {$x0 == $x1 && $y0 != $y1} {
            lappend edges [list $x0 [expr {min($y0, $y1)}] [expr {max($y0, $y1)}]]
        }
        lappend heights $y0
    }
    set heights [lsort -integer -unique $heights]
    set rects {}
    foreach low [lrange $heights 0 end-1] high [lrange $heights 1 end] {
        set crossings {}
        foreach edge $edges {
            lassign $edge x bottom top
            if {$bottom <= $low && $top >= $high} {
                lappend crossings $x
            }
        }
        set crossings [lsort -integer $crossings]
        if {[llength $crossings] % 2} {
            error "polygon is not closed"
        }
        foreach {left right} $crossings {
            if {$left < $right} {
                lappend rects [list $left $low $right $high]
            }
        }
    }
    return $rects
}

proc template::pathRects {element} {
    set width [expr {abs([dict get $element width])}]
    if {$width % 2} {
        error "path of odd width $width"
    }
    set half [expr {$width / 2}]
    switch -- [dict get $element pathtype] {
        0 {set begin 0; set end 0}
        2 {set begin $half; set end $half}
        4 {set begin [dict get $element begin]; set end [dict get $element end]}
        default {error "path type [dict get $element pathtype] is not supported"}
    }
    set points [dict get $element xy]
    set last [expr {[llength $points] / 2 - 2}]
    set rects {}
    for {set i 0} {$i <= $last} {incr i} {
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 3}]] x0 y0 x1 y1
        set before [expr {$i == 0 ? $begin : $half}]
        set after [expr {$i == $last ? $end : $half}]
        if {$y0 == $y1 && $x0 != $x1} {
            set step [expr {$x1 > $x0 ? 1 : -1}]
            set a [expr {$x0 - $step * $before}]
            set b [expr {$x1 + $step * $after}]
            lappend rects [list [expr {min($a, $b)}] [expr {$y0 - $half}] [expr {max($a, $b)}] [expr {$y0 + $half}]]
        } elseif {$x0 == $x1 && $y0 != $y1} {
            set step [expr {$y1 > $y0 ? 1 : -1}]
            set a [expr {$y0 - $step * $before}]
            set b [expr {$y1 + $step * $after}]
            lappend rects [list [expr {$x0 - $half}] [expr {min($a, $b)}] [expr {$x0 + $half}] [expr {max($a, $b)}]]
        } else {
            error "path segment from ($x0,$y0) to ($x1,$y1) is not Manhattan"
        }
    }
    return $rects
}

# Transform {a b c d tx ty} maps (x, y) to (a x + b y + tx, c x + d y + ty)
proc template::placement {reflect angle origin} {
    set turn [expr {round($angle)}]
    if {abs($angle - $turn) > 1e-9 || $turn % 90} {
        error "rotation by $angle degrees"
    }
    lassign [dict get {0 {1 0} 90 {0 1} 180 {-1 0} 270 {0 -1}} [expr {$turn % 360}]] cosine sine
    set flip [expr {$reflect ? -1 : 1}]
    lassign $origin x y
    return [list $cosine [expr {-$sine * $flip}] $sine [expr {$cosine * $flip}] $x $y]
}

proc template::moveRect {transform rect} {
    lassign $transform a b c d tx ty
    lassign $rect x0 y0 x1 y1
    set xa [expr {$a * $x0 + $b * $y0 + $tx}]
    set ya [expr {$c * $x0 + $d * $y0 + $ty}]
    set xb [expr {$a * $x1 + $b * $y1 + $tx}]
    set yb [expr {$c * $x1 + $d * $y1 + $ty}]
    return [list [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]]
}

# Shapes of one structure and everything below it, keyed by "layer/datatype"
proc template::flatten {library name wanted} {
    variable flattened [dict create]
    return [flattenStructure $library $name $wanted]
}

proc template::flattenStructure {library name wanted} {
    variable flattened
    if {[dict exists $flattened $name]} {
        set result [dict get $flattened $name]
        if {$result eq "busy"} {
            error "structure $name contains itself"
        }
        return $result
    }
    if {![dict exists $library structures $name]} {
        error "structure $name is referenced but not defined"
    }
    dict set flattened $name busy

    set result [dict create]
    foreach element [dict get $library structures $name] {
        set kind [dict get $element kind]
        if {$kind in {BOUNDARY BOX PATH}} {
            set key [dict get $element layer]/[dict get $element datatype]
            if {$key ni $wanted} {
                continue
            }
            if {$kind eq "PATH"} {
                set rects [pathRects $element]
            } else {
                set rects [polygonRects [dict get $element xy]]
            }
            dict lappend result $key {*}$rects
        } elseif {$kind in {SREF AREF}} {
            if {[dict get $element absolute]} {
                error "absolute magnification or angle in a reference to [dict get $element sname]"
            }
            if {abs([dict get $element mag] - 1.0) > 1e-12} {
                error "magnification [dict get $element mag] in a reference to [dict get $element sname]"
            }
            set child [flattenStructure $library [dict get $element sname] $wanted]
            foreach transform [instanceTransforms $element] {
                dict for {key rects} $child {
                    foreach rect $rects {
                        dict lappend result $key [moveRect $transform $rect]
                    }
                }
            }
        }
    }
    dict set flattened $name $result
    return $result
}

proc template::instanceTransforms {element} {
    set points [dict get $element xy]
    set reflect [dict get $element reflect]
    set angle [dict get $element angle]
    if {[dict get $element kind] eq "SREF"} {
        if {[llength $points] != 2} {
            error "SREF to [dict get $element sname] with [llength $points] coordinates"
        }
        return [list [placement $reflect $angle $points]]
    }
    if {[llength $points] != 6 || ![dict exists $element columns]} {
        error "AREF to [dict get $element sname] without COLROW or three points"
    }
    lassign $points x y cx cy rx ry
    set columns [dict get $element columns]
    set rows [dict get $element rows]
    if {$columns < 1 || $rows < 1} {
        error "AREF to [dict get $element sname] with $columns columns and $rows rows"
    }
    foreach {var total count} [list columnX [expr {$cx - $x}] $columns columnY [expr {$cy - $y}] $columns \
            rowX [expr {$rx - $x}] $rows rowY [expr {$ry - $y}] $rows] {
        if {$total % $count} {
            error "AREF to [dict get $element sname] has a pitch off the database grid"
        }
        set $var [expr {$total / $count}]
    }
    set result {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set origin [list [expr {$x + $column * $columnX + $row * $rowX}] \
                [expr {$y + $column * $columnY + $row * $rowY}]]
            lappend result [placement $reflect $angle $origin]
        }
    }
    return $result
}

# Coverage of a window by a union of rectangles
#
# Returns the slabs of the window in y, each {low high gaps}, where gaps are
# the x intervals of the window that no rectangle covers at that height.
proc template::slabs {rects x0 x1 y0 y1} {
    set heights [list $y0 $y1]
    set inside {}
    foreach rect $rects {
        lassign $rect a b c d
        if {$c > $x0 && $a < $x1 && $d > $y0 && $b < $y1} {
            lappend inside [list [expr {max($a, $x0)}] [expr {max($b, $y0)}] [expr {min($c, $x1)}] [expr {min($d, $y1)}]]
            lappend heights [expr {max($b, $y0)}] [expr {min($d, $y1)}]
        }
    }
    set heights [lsort -integer -unique $heights]
    set result {}
    foreach low [lrange $heights 0 end-1] high [lrange $heights 1 end] {
        set spans {}
        foreach rect $inside {
            lassign $rect a b c d
            if {$b <= $low && $d >= $high} {
                lappend spans [list $a $c]
            }
        }
        set gaps {}
        set reach $x0
        foreach span [lsort -integer -index 0 $spans] {
            lassign $span a c
            if {$a > $reach} {
                lappend gaps [list $reach $a]
            }
            set reach [expr {max($reach, $c)}]
        }
        if {$reach < $x1} {
            lappend gaps [list $reach $x1]
        }
        lappend result [list $low $high $gaps]
    }
    return $result
}

proc template::describeGaps {slabs} {
    set parts {}
    foreach slab $slabs {
        lassign $slab low high gaps
        foreach gap $gaps {
            lassign $gap a b
            set piece "x [span $a $b]"
            set joined 0
            for {set i 0} {$i < [llength $parts]} {incr i} {
                if {[lindex $parts $i 0] eq $piece && [lindex $parts $i 2] == $low} {
                    lset parts $i 2 $high
                    set joined 1
                    break
                }
            }
            if {!$joined} {
                lappend parts [list $piece $low $high]
            }
        }
    }
    set text {}
    foreach part [lrange $parts 0 2] {
        lassign $part piece low high
        lappend text "$piece y [span $low $high]"
    }
    if {[llength $parts] > 3} {
        lappend text "and [expr {[llength $parts] - 3}] more"
    }
    return [join $text ", "]
}

proc template::covered {slabs} {
    foreach slab $slabs {
        if {[llength [lindex $slab 2]]} {
            return 0
        }
    }
    return 1
}

# Holds a full-width strip to exactly y0..y1 and x0..x1.  The strip must be
# covered, the covered band around it must end at y0 and y1, and nothing on
# the layer may reach past x0 or x1 within it.
proc template::holdStrip {what rects x0 x1 y0 y1} {
    set inner [slabs $rects $x0 $x1 $y0 $y1]
    if {![covered $inner]} {
        finding "$what: missing at [describeGaps $inner] (expected x [span $x0 $x1] y [span $y0 $y1])"
        return
    }

    # Band of full coverage around the strip
    set low $y0
    set high $y1
    set top $y1
    set bottom $y0
    foreach rect $rects {
        lassign $rect a b c d
        set top [expr {max($top, $d)}]
        set bottom [expr {min($bottom, $b)}]
    }
    if {$top > $y1} {
        foreach slab [slabs $rects $x0 $x1 $y1 $top] {
            lassign $slab a b gaps
            if {[llength $gaps]} {
                break
            }
            set high $b
        }
    }
    if {$bottom < $y0} {
        foreach slab [lreverse [slabs $rects $x0 $x1 $bottom $y0]] {
            lassign $slab a b gaps
            if {[llength $gaps]} {
                break
            }
            set low $a
        }
    }
    if {$low != $y0 || $high != $y1} {
        finding "$what: full-width band is y [span $low $high], expected y [span $y0 $y1]"
    }

    # Nothing past either end within the strip
    set left $x0
    set right $x1
    foreach rect $rects {
        lassign $rect a b c d
        if {$d > $y0 && $b < $y1} {
            set left [expr {min($left, $a)}]
            set right [expr {max($right, $c)}]
        }
    }
    if {$left < $x0 || $right > $x1} {
        finding "$what: runs over x [span $left $right], expected x [span $x0 $x1]"
    }
}

# A square of side landing centred on x = k * pitch, anywhere in y from
# bottom to top (by default the whole height)
proc template::landingSites {rects width height pitch landing {bottom 0} {top ""}} {
    if {$top eq ""} {
        set top $height
    }
    set half [expr {$landing / 2}]
    set sites {}
    for {set centre 0} {$centre + $half <= $width} {incr centre $pitch} {
        if {$centre - $half < 0} {
            continue
        }
        set run 0
        foreach slab [slabs $rects [expr {$centre - $half}] [expr {$centre + $half}] $bottom $top] {
            lassign $slab low high gaps
            if {[llength $gaps]} {
                set run 0
                continue
            }
            incr run [expr {$high - $low}]
            if {$run >= $landing} {
                lappend sites $centre
                break
            }
        }
    }
    return $sites
}

# LEF
proc template::lefTokens {path} {
    if {![file isfile $path]} {
        error "$path not found"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set tokens {}
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        while {[string length $line]} {
            if {[regexp {^\s+(.*)$} $line -> line]} {
                continue
            }
            if {[string index $line 0] eq "#"} {
                break
            }
            if {[regexp {^"([^"]*)"(.*)$} $line -> word line]} {
                lappend tokens [list $word $lineNumber]
            } elseif {[regexp {^"} $line]} {
                error "line $lineNumber: unterminated string"
            } elseif {[regexp {^([^\s;]+|;)(.*)$} $line -> word line]} {
                lappend tokens [list $word $lineNumber]
            }
        }
    }
    return $tokens
}

# Reads the statement that starts at token index, returns {words next}
proc template::statement {tokens index} {
    set words {}
    set count [llength $tokens]
    set line [lindex $tokens $index 1]
    while {$index < $count} {
        set word [lindex $tokens $index 0]
        incr index
        if {$word eq ";"} {
            return [list $words $index]
        }
        lappend words $word
    }
    error "line $line: statement \"[join [lrange $words 0 2]]\" has no closing semicolon"
}

# Skips to the token after END name
proc template::skipBlock {tokens index name} {
    set count [llength $tokens]
    while {$index < $count - 1} {
        if {[lindex $tokens $index 0] eq "END" && [lindex $tokens [expr {$index + 1}] 0] eq $name} {
            return [expr {$index + 2}]
        }
        incr index
    }
    error "no END $name"
}

proc template::readLef {path cell} {
    set tokens [lefTokens $path]
    set count [llength $tokens]
    set index 0
    set found -1
    while {$index < $count} {
        set word [lindex $tokens $index 0]
        set next [lindex $tokens [expr {$index + 1}] 0]
        switch -- $word {
            MACRO {
                if {$next eq $cell} {
                    set found [expr {$index + 2}]
                    break
                }
                set index [skipBlock $tokens [expr {$index + 2}] $next]
            }
            UNITS - PROPERTYDEFINITIONS - SPACING {
                set index [skipBlock $tokens [expr {$index + 1}] $word]
            }
            SITE - LAYER - VIA - VIARULE - NONDEFAULTRULE {
                set index [skipBlock $tokens [expr {$index + 2}] $next]
            }
            END {
                if {$next ne "LIBRARY"} {
                    error "line [lindex $tokens $index 1]: unexpected END $next"
                }
                break
            }
            default {
                set index [lindex [statement $tokens $index] 1]
            }
        }
    }
    if {$found < 0} {
        error "$path has no MACRO $cell"
    }
    return [readMacro $tokens $found $cell]
}

proc template::readMacro {tokens index cell} {
    set macro [dict create pins {} class {} site {}]
    set count [llength $tokens]
    while {$index < $count} {
        set word [lindex $tokens $index 0]
        set line [lindex $tokens $index 1]
        set next [lindex $tokens [expr {$index + 1}] 0]
        switch -- $word {
            END {
                if {$next ne $cell} {
                    error "line $line: END $next inside MACRO $cell"
                }
                return $macro
            }
            PIN {
                lassign [readPin $tokens [expr {$index + 2}] $next] pin index
                if {[dict exists $macro pins $next]} {
                    error "line $line: PIN $next appears twice"
                }
                dict set macro pins $next $pin
            }
            OBS {
                set index [lindex [readPort $tokens [expr {$index + 1}]] 1]
            }
            DENSITY {
                while {$index < $count && [lindex $tokens $index 0] ne "END"} {
                    incr index
                }
                incr index
            }
            default {
                lassign [statement $tokens $index] words index
                set keyword [lindex $words 0]
                if {$keyword in {CLASS SITE SIZE ORIGIN} && [dict exists $macro seen $keyword]} {
                    error "line $line: second $keyword statement"
                }
                dict set macro seen $keyword 1
                switch -- $keyword {
                    CLASS {
                        dict set macro class [lrange $words 1 end]
                    }
                    SITE {
                        dict set macro site [lindex $words 1]
                    }
                    SIZE {
                        if {[llength $words] != 4 || [lindex $words 2] ne "BY"} {
                            error "line $line: unparsed SIZE statement \"[join $words]\""
                        }
                        dict set macro width [lefNm [lindex $words 1] $line]
                        dict set macro height [lefNm [lindex $words 3] $line]
                    }
                    ORIGIN {
                        if {[llength $words] != 3} {
                            error "line $line: unparsed ORIGIN statement"
                        }
                        dict set macro origin [list [lefNm [lindex $words 1] $line] [lefNm [lindex $words 2] $line]]
                    }
                }
            }
        }
    }
    error "MACRO $cell has no END $cell"
}

proc template::lefNm {value line} {
    if {[catch {nm $value} result]} {
        error "line $line: $result"
    }
    return $result
}

proc template::readPin {tokens index name} {
    set use SIGNAL
    set shapes [dict create]
    set count [llength $tokens]
    while {$index < $count} {
        set word [lindex $tokens $index 0]
        set line [lindex $tokens $index 1]
        switch -- $word {
            END {
                set closing [lindex $tokens [expr {$index + 1}] 0]
                if {$closing ne $name} {
                    error "line $line: END $closing inside PIN $name"
                }
                return [list [dict create use $use shapes $shapes] [expr {$index + 2}]]
            }
            PORT {
                lassign [readPort $tokens [expr {$index + 1}]] portShapes index
                dict for {layer rects} $portShapes {
                    dict lappend shapes $layer {*}$rects
                }
            }
            default {
                lassign [statement $tokens $index] words index
                if {[lindex $words 0] eq "USE"} {
                    if {[llength $words] != 2} {
                        error "line $line: unparsed USE statement in PIN $name"
                    }
                    set use [lindex $words 1]
                }
            }
        }
    }
    error "PIN $name has no END $name"
}

# Geometry of a PORT or OBS up to its END, as rectangles by layer
proc template::readPort {tokens index} {
    set shapes [dict create]
    set layer ""
    set count [llength $tokens]
    while {$index < $count} {
        set word [lindex $tokens $index 0]
        set line [lindex $tokens $index 1]
        if {$word eq "END"} {
            return [list $shapes [expr {$index + 1}]]
        }
        lassign [statement $tokens $index] words index
        set keyword [lindex $words 0]
        set values [lrange $words 1 end]
        if {[lindex $values 0] eq "MASK"} {
            set values [lrange $values 2 end]
        }
        switch -- $keyword {
            LAYER {
                set layer [lindex $words 1]
            }
            RECT {
                if {[llength $values] != 4} {
                    error "line $line: unparsed RECT \"[join $words]\""
                }
                set corners {}
                foreach value $values {
                    lappend corners [lefNm $value $line]
                }
                lassign $corners x0 y0 x1 y1
                dict lappend shapes $layer [list [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] \
                    [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]]
            }
            POLYGON {
                set points {}
                foreach value $values {
                    lappend points [lefNm $value $line]
                }
                if {[llength $points] % 2} {
                    error "line $line: unparsed POLYGON"
                }
                if {[catch {polygonRects $points} rects]} {
                    error "line $line: $rects"
                }
                dict lappend shapes $layer {*}$rects
            }
            PATH {
                error "line $line: PATH geometry is not read"
            }
        }
    }
    error "PORT or OBS without END"
}

# Checks
proc template::checkLef {macro spec mcml} {
    set height [dict get $spec height]
    set site [dict get $spec site]
    if {![dict exists $macro width]} {
        finding "LEF: no SIZE statement"
        return
    }
    set width [dict get $macro width]
    if {[dict get $macro height] != $height} {
        finding "LEF: height [um [dict get $macro height]] um, template [um $height] um"
    }
    if {$width <= 0 || $width % $site} {
        finding "LEF: width [um $width] um is not a whole number of [um $site] um sites"
    }
    if {[dict exists $macro origin] && [dict get $macro origin] ne {0 0}} {
        finding "LEF: ORIGIN [um [lindex [dict get $macro origin] 0]] [um [lindex [dict get $macro origin] 1]], expected 0 0"
    }

    # Class and site
    set class [lindex [dict get $macro class] 0]
    if {$mcml} {
        if {$class ne "BLOCK"} {
            finding "LEF: CLASS [dict get $macro class] for an MCML cell, expected BLOCK"
        }
    } else {
        if {$class ne "CORE"} {
            finding "LEF: CLASS [dict get $macro class] for a row cell, expected CORE"
        }
        set siteName [dict get $macro site]
        if {$siteName eq ""} {
            finding "LEF: no SITE for a row cell, expected [dict get $spec site_name]"
        } elseif {$siteName ne [dict get $spec site_name]} {
            finding "LEF: SITE $siteName for a row cell, expected [dict get $spec site_name]"
        }
    }

    # Rails
    set pins [dict get $macro pins]
    foreach {name key use} {VSS vss_rail GROUND VDD vdd_rail POWER} {
        if {![dict exists $pins $name]} {
            finding "LEF: no pin $name"
            continue
        }
        if {[dict get $pins $name use] ne $use} {
            finding "LEF: pin $name has USE [dict get $pins $name use], expected $use"
        }
        set layer [dict get $spec $key layer]
        set rects [layerRects [dict get $pins $name shapes] $layer]
        holdStrip "LEF pin $name $layer rail" $rects 0 $width [dict get $spec $key y0] [dict get $spec $key y1]
    }

    # Pulse track pin
    set net [dict get $spec track net]
    if {$mcml} {
        if {![dict exists $pins $net]} {
            finding "LEF: no pin $net for the pulse track"
        } else {
            if {[dict get $pins $net use] in {POWER GROUND}} {
                finding "LEF: pin $net has USE [dict get $pins $net use], expected a signal"
            }
            lassign [trackSpan $spec] low high
            set layer [dict get $spec track layer]
            holdStrip "LEF pin $net $layer track" [layerRects [dict get $pins $net shapes] $layer] 0 $width $low $high
        }
    }

    # Signal pins on the landing grid
    set layer [dict get $spec pin_layer]
    dict for {name pin} $pins {
        if {[dict get $pin use] in {POWER GROUND} || ($mcml && $name eq $net)} {
            continue
        }
        set rects [layerRects [dict get $pin shapes] $layer]
        if {![llength $rects]} {
            finding "LEF: pin $name has no $layer shape"
            continue
        }
        set pitch [dict get $spec pin_pitch]
        set landing [dict get $spec pin_landing]
        set sites [landingSites $rects $width $height $pitch $landing]
        if {![llength $sites]} {
            finding "LEF: pin $name holds no [um $landing] um square centred on x = k * [um $pitch] um"
        } elseif {$mcml} {
            # The square stands for the Metal2 of a router's Via1, which
            # must keep its spacing from the pulse track
            lassign [trackSpan $spec] low high
            set space [dict get $spec track_space]
            set below [landingSites $rects $width $height $pitch $landing 0 [expr {$low - $space}]]
            set above [landingSites $rects $width $height $pitch $landing [expr {$high + $space}] $height]
            if {![llength $below] && ![llength $above]} {
                finding "LEF: pin $name has no such square [um $space] um clear of the $net track"
            }
        }
    }
}

proc template::layerRects {shapes layer} {
    if {[dict exists $shapes $layer]} {
        return [dict get $shapes $layer]
    }
    return {}
}

proc template::trackSpan {spec} {
    set y [dict get $spec track y]
    set half [expr {[dict get $spec track width] / 2}]
    return [list [expr {$y - $half}] [expr {$y + $half}]]
}

proc template::gdsKey {name} {
    variable gdsLayers
    if {![dict exists $gdsLayers $name]} {
        error "no GDS layer known for $name"
    }
    return [join [dict get $gdsLayers $name] /]
}

proc template::checkLayout {library cell spec mcml lefWidth} {
    if {![dict exists $library structures $cell]} {
        finding "layout: no structure $cell in the GDS"
        return
    }
    set height [dict get $spec height]
    set scale [dict get $library nmPerUnit]
    set boundaryKey [gdsKey prBoundary]
    set trackLayer [dict get $spec track layer]
    set wanted [list [gdsKey [dict get $spec vss_rail layer]] [gdsKey [dict get $spec vdd_rail layer]] \
        [gdsKey [dict get $spec nwell layer]] [gdsKey $trackLayer]]

    # Flatten in nm
    set shapes [dict create]
    dict for {key rects} [flatten $library $cell $wanted] {
        foreach rect $rects {
            set scaled {}
            foreach value $rect {
                lappend scaled [expr {$value * $scale}]
            }
            dict lappend shapes $key $scaled
        }
    }

    # Boundary of the top cell only, so that a subcell's own is never taken for it
    set boundaries {}
    foreach element [dict get $library structures $cell] {
        if {[dict get $element kind] in {BOUNDARY BOX}
                && "[dict get $element layer]/[dict get $element datatype]" eq $boundaryKey} {
            foreach rect [polygonRects [dict get $element xy]] {
                set scaled {}
                foreach value $rect {
                    lappend scaled [expr {$value * $scale}]
                }
                lappend boundaries $scaled
            }
        }
    }
    set width $lefWidth
    if {[llength $boundaries] > 1} {
        finding "layout: [llength $boundaries] prBoundary shapes in $cell, expected one"
    } elseif {[llength $boundaries] == 1} {
        lassign [lindex $boundaries 0] x0 y0 x1 y1
        if {$width eq ""} {
            set width [expr {$x1 - $x0}]
        }
        if {$x0 != 0 || $y0 != 0 || $x1 != $width || $y1 != $height} {
            finding "layout: prBoundary is x [span $x0 $x1] y [span $y0 $y1], LEF size is x [span 0 $width] y [span 0 $height]"
        }
    }
    if {$width eq ""} {
        finding "layout: no LEF size and no prBoundary, so the cell width is unknown"
        return
    }

    # Rails and well
    foreach key {vss_rail vdd_rail} {
        set layer [dict get $spec $key layer]
        holdStrip "layout $layer [string toupper [lindex [split $key _] 0]] rail" \
            [layerRects $shapes [gdsKey $layer]] 0 $width [dict get $spec $key y0] [dict get $spec $key y1]
    }
    set overhang [dict get $spec nwell overhang]
    holdStrip "layout [dict get $spec nwell layer]" [layerRects $shapes [gdsKey [dict get $spec nwell layer]]] \
        [expr {-$overhang}] [expr {$width + $overhang}] [dict get $spec nwell y0] [dict get $spec nwell y1]

    if {!$mcml} {
        return
    }

    # Pulse track
    set y [dict get $spec track y]
    set grid [dict get $spec track_grid]
    if {$y % $grid || ($height - $y) % $grid} {
        finding "template: track y [um $y] um or its flipped image [um [expr {$height - $y}]] um is off the [um $grid] um track grid"
    }
    lassign [trackSpan $spec] low high
    set net [dict get $spec track net]
    holdStrip "layout $trackLayer track" [layerRects $shapes [gdsKey $trackLayer]] 0 $width $low $high

    set layerNumber [lindex [split [gdsKey $trackLayer] /] 0]
    set labelled 0
    foreach element [dict get $library structures $cell] {
        if {[dict get $element kind] ne "TEXT" || [dict get $element layer] != $layerNumber} {
            continue
        }
        lassign [dict get $element xy] x y
        set x [expr {$x * $scale}]
        set y [expr {$y * $scale}]
        if {$x < 0 || $x > $width || $y < $low || $y > $high} {
            continue
        }
        set text [expr {[dict exists $element string] ? [dict get $element string] : ""}]
        if {$text eq $net} {
            set labelled 1
        } else {
            finding "layout: $trackLayer label \"$text\" on the track at ([um $x], [um $y])"
        }
    }
    if {!$labelled} {
        finding "layout: no $net label on $trackLayer within the track"
    }
}

proc template::main {arguments} {
    variable findings
    set mcml 0
    set positional {}
    foreach argument $arguments {
        if {$argument eq "--mcml"} {
            set mcml 1
        } else {
            lappend positional $argument
        }
    }
    if {[llength $positional] != 3} {
        puts stderr "usage: tclsh checks/template.tcl CELL LAYOUT LEF \[--mcml\]"
        return 2
    }
    lassign $positional cell layout lef

    set here [file dirname [file normalize [info script]]]
    if {[catch {
        set spec [loadTemplate [file join $here .. spec template.tcl]]
    } message]} {
        finding "template: $message"
        set spec ""
    }

    if {$spec ne ""} {
        set lefWidth ""
        if {[catch {readLef $lef $cell} macro]} {
            finding "LEF: $macro"
        } else {
            if {[catch {checkLef $macro $spec $mcml} message]} {
                finding "LEF: $message"
            }
            if {[dict exists $macro width]} {
                set lefWidth [dict get $macro width]
            }
        }
        if {[catch {readGds $layout} library]} {
            finding "layout: $library"
        } elseif {[catch {checkLayout $library $cell $spec $mcml $lefWidth} message]} {
            finding "layout: $message"
        }
    }

    foreach message $findings {
        puts "template $cell: $message"
    }
    if {[llength $findings]} {
        puts "template $cell: FAIL ([llength $findings] findings)"
        return 1
    }
    puts "template $cell: PASS"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [template::main $argv]
}
