#!/usr/bin/env tclsh
# Mirror check of a cell's legs and the capacitance of its two sense nodes

package require Tcl 8.6

namespace eval mirror {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Sections of a .mag file that hold no paint
    variable unpainted {checkpaint labels properties end error_p error_s error_ps}

    # SPICE scale factors, longest first so that meg is not read as m
    variable scales {meg 1e6 mil 25.4e-6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
}

source [file join $mirror::root magic gds.tcl]

proc mirror::usage {} {
    return "usage: tclsh checks/mirror.tcl CELL ?--gds FILE? ?--netlist FILE? ?--source FILE?"
}

proc mirror::readText {path what} {
    if {![file isfile $path]} {
        error "$what $path not found"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Integer arithmetic
proc mirror::gcd {a b} {
    while {$b != 0} {
        lassign [list $b [expr {$a % $b}]] a b
    }
    return [expr {abs($a)}]
}

proc mirror::lcm {a b} {
    return [expr {$a / [gcd $a $b] * $b}]
}

# A length in um, as written, to integer nm
proc mirror::nm {value what} {
    if {![regexp {^\s*([+-]?)([0-9]*)(?:\.([0-9]*))?\s*$} $value -> sign whole fraction]
            || "$whole$fraction" eq ""} {
        error "$what \"$value\" is not a length in um"
    }
    if {[string trimright [string range $fraction 3 end] 0] ne ""} {
        error "$what $value um is not on the 1 nm grid"
    }
    set fraction [string range "${fraction}000" 0 2]
    set result [expr {[scan "0$whole" %lld] * 1000 + [scan $fraction %d]}]
    return [expr {$sign eq "-" ? -$result : $result}]
}

# An area in (nm / scale)^2, printed in um2
proc mirror::um2 {area scale} {
    if {$scale == 1} {
        set text [format "%d.%06d" [expr {$area / 1000000}] [expr {$area % 1000000}]]
    } else {
        set text [format "%.9f" [expr {double($area) / (1e6 * $scale * $scale)}]]
    }
    return [string trimright [string trimright $text 0] .]
}

# A length in nm / scale, printed in um
proc mirror::um {value scale} {
    if {$scale != 1} {
        return [format "%.6f" [expr {double($value) / (1000.0 * $scale)}]]
    }
    set sign [expr {$value < 0 ? "-" : ""}]
    set value [expr {abs($value)}]
    return [format "%s%d.%03d" $sign [expr {$value / 1000}] [expr {$value % 1000}]]
}

# Window
proc mirror::window {cell source} {
    if {![file isfile $source]} {
        error "cell file $source not found"
    }
    set reader [interp create]
    set status [catch {
        $reader eval {namespace eval egstm {}}
        $reader eval [list source $source]
        if {![$reader eval [list info exists egstm::legs($cell)]]} {
            error "$source sets no egstm::legs($cell)"
        }
        $reader eval [list set egstm::legs($cell)]
    } legs]
    interp delete $reader
    if {$status} {
        error "window: $legs"
    }

    if {[catch {dict size $legs}] || [llength $legs] % 2} {
        error "window: egstm::legs($cell) is not a dict"
    }
    set window [dict create]
    foreach key {x0 y0 x1 y1 nodes} {
        if {![dict exists $legs $key]} {
            error "window: egstm::legs($cell) has no $key"
        }
    }
    foreach key {x0 y0 x1 y1} {
        dict set window $key [nm [dict get $legs $key] "window: $key"]
    }
    dict with window {
        if {$x0 >= $x1} {
            error "window: x0 [dict get $legs x0] is not left of x1 [dict get $legs x1]"
        }
        if {$y0 >= $y1} {
            error "window: y0 [dict get $legs y0] is not below y1 [dict get $legs y1]"
        }
    }
    set nodes [dict get $legs nodes]
    if {[llength $nodes] != 2 || [string equal -nocase {*}$nodes]} {
        error "window: nodes must name two different nets, not \"$nodes\""
    }
    dict set window nodes $nodes
    return $window
}

# Capacitance
proc mirror::farads {word} {
    variable scales
    if {![regexp {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?)([A-Za-z]*)$} $word -> number suffix]} {
        error "\"$word\" is not a value"
    }
    set suffix [string tolower $suffix]
    set factor 1.0
    foreach {name scale} $scales {
        if {[string first $name $suffix] == 0} {
            set factor $scale
            set suffix [string range $suffix [string length $name] end]
            break
        }
    }
    if {$suffix ni {"" f}} {
        error "\"$word\" has an unknown unit"
    }
    set value [expr {$number * $factor}]
    if {$value < 0} {
        error "\"$word\" is negative"
    }
    return $value
}

# Lines of the cell's own subcircuit when the netlist has one, otherwise
# the lines outside every subcircuit
proc mirror::netlistLines {text cell} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trimright $line "\r"]
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set own {}
    set outside {}
    set found 0
    set inside ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [string tolower [lindex $words 1]]
            if {$inside eq [string tolower $cell]} {
                set found 1
            }
            continue
        }
        if {$first eq ".ends"} {
            set inside ""
            continue
        }
        if {$inside eq ""} {
            lappend outside $line
        } elseif {$inside eq [string tolower $cell]} {
            lappend own $line
        }
    }
    return [expr {$found ? $own : $outside}]
}

# Sum of every capacitor on each node, ground and coupling alike. A net
# split by resistance extraction keeps its name with __N pieces, and the
# pieces count with it.
proc mirror::capacitance {path cell nodes} {
    set text [readText $path netlist]
    set totals [dict create]
    foreach node $nodes {
        dict set totals $node 0.0
        dict set counts $node 0
    }

    foreach line [netlistLines $text $cell] {
        regsub {\s(\$|;).*$} $line {} line
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase c* [lindex $words 0]]} {
            continue
        }
        if {[llength $words] != 4} {
            error "netlist $path: unreadable capacitor line \"[string trim $line]\""
        }
        lassign $words name first second value
        if {[catch {farads $value} farads]} {
            error "netlist $path: unreadable capacitor line \"[string trim $line]\": $farads"
        }
        foreach node $nodes {
            set target [string tolower $node]
            set ends 0
            foreach end [list $first $second] {
                set end [string tolower $end]
                if {$end eq $target || [string first ${target}__ $end] == 0} {
                    incr ends
                }
            }
            if {$ends == 1} {
                dict set totals $node [expr {[dict get $totals $node] + $farads}]
                dict incr counts $node
            }
        }
    }

    foreach node $nodes {
        if {[dict get $counts $node] == 0} {
            error "netlist $path: no capacitor on sense node $node"
        }
    }
    return $totals
}

proc mirror::mismatch {totals} {
    lassign [dict values $totals] first second
    set mean [expr {($first + $second) / 2.0}]
    if {$mean <= 0} {
        error "the sense nodes hold no capacitance"
    }
    return [expr {100.0 * abs($first - $second) / $mean}]
}

# GDS framing, so that a file Magic cannot read fails before Magic runs
proc mirror::checkGds {path cell} {
    if {![file isfile $path]} {
        error "layout $path not found"
    }
    if {[catch {egstm::gds_load $path} records]} {
        error "layout $path: $records"
    }
    if {![llength $records] || [egstm::gds_type [lindex $records 0]] != 0} {
        error "layout $path does not start with a GDS HEADER record"
    }
    if {[egstm::gds_type [lindex $records end]] != 4} {
        error "layout $path ends without ENDLIB"
    }
    set names {}
    foreach record $records {
        if {[egstm::gds_type $record] == 6} {
            lappend names [string trimright [string range $record 4 end] "\0"]
        }
    }
    if {$cell ni $names} {
        error "layout $path has no structure $cell"
    }
}

# Magic: flatten the cell, place the flat copy flipped about the axis,
# flatten that too, and save both as .mag files
proc mirror::magicScript {} {
    return {
        proc mirror_run {} {
            global cell gds shift_nm plain flip placed
            drc off
            gds read $gds
            if {[cellname list exists $cell] eq "0"} {
                error "Magic read no cell $cell from $gds"
            }
            foreach name [list $plain $flip $placed] {
                if {[cellname list exists $name] ne "0"} {
                    error "the layout already has a cell $name"
                }
            }
            load $cell -silent
            select top cell
            flatten -nolabels $plain

            units microns
            box values 0 0 1 1
            units internal
            set per_um [lindex [box values] 2]
            if {($shift_nm * $per_um) % 1000} {
                error "the axis is off Magic's internal grid of [expr {1000.0 / $per_um}] nm"
            }
            load $placed -silent
            getcell $plain h child 0 0 parent [expr {$shift_nm * $per_um / 1000}] 0
            flatten -nolabels $flip

            foreach name [list $plain $flip] {
                load $name -silent
                save $name
            }

            # nm in one lambda, the unit of a .mag file without magscale
            units lambda
            box values 0 0 1000 1000
            units microns
            return [lindex [box values] 2]
        }

        set channel [open status w]
        if {[catch {mirror_run} result]} {
            puts $channel [list error $result]
        } else {
            puts $channel [list ok $result]
        }
        close $channel
        quit -noprompt
    }
}

proc mirror::runMagic {cell gds window scratch} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    if {![file isfile $rcfile]} {
        error "the kit's magicrc $rcfile not found"
    }

    file mkdir $scratch
    set plain ${cell}__mirror_plain
    set flip ${cell}__mirror_flip
    foreach name [list $plain.mag $flip.mag status] {
        file delete -force [file join $scratch $name]
    }

    set script [file join $scratch mirror_magic.tcl]
    set channel [open $script w]
    puts $channel [list set cell $cell]
    puts $channel [list set gds [file normalize $gds]]
    # The copy flipped about x = 0 lands on the mirror image when it is
    # moved by twice the axis, x0 + x1
    puts $channel [list set shift_nm [expr {[dict get $window x0] + [dict get $window x1]}]]
    puts $channel [list set plain $plain]
    puts $channel [list set flip $flip]
    puts $channel [list set placed ${cell}__mirror_placed]
    puts $channel [magicScript]
    close $channel

    set log [file join $scratch mirror_magic.log]
    set here [pwd]
    cd $scratch
    set failed [catch {exec magic -dnull -noconsole -rcfile $rcfile $script < /dev/null > $log 2>@1} message]
    cd $here
    if {$failed} {
        error "Magic failed ($message), see $log"
    }
    set statusFile [file join $scratch status]
    if {![file isfile $statusFile]} {
        error "Magic stopped before the end of its script, see $log"
    }
    lassign [string trim [readText $statusFile "Magic status"]] verdict result
    if {$verdict ne "ok"} {
        error "Magic: $result"
    }
    if {![string is integer -strict $result] || $result <= 0} {
        error "Magic gave \"$result\" nm for one lambda"
    }
    return [list [file join $scratch $plain.mag] [file join $scratch $flip.mag] $result]
}

proc mirror::integers {words} {
    foreach word $words {
        if {![string is entier -strict $word]} {
            return 0
        }
    }
    return 1
}

# Paint of a flat .mag file: layer -> rectangles, with the file's unit as a
# fraction numerator / denominator of a lambda
proc mirror::readMag {path} {
    variable unpainted
    set text [readText $path "Magic cell"]
    set numerator 1
    set denominator 1
    set layer ""
    set layers [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [lindex $words 0] {
            magscale {
                lassign $words -> numerator denominator
            }
            << {
                set layer [lindex $words 1]
                if {$layer in $unpainted} {
                    set layer ""
                }
            }
            rect {
                if {$layer ne ""} {
                    if {[llength $words] != 5 || ![integers [lrange $words 1 end]]} {
                        error "$path line $number: unreadable rect"
                    }
                    dict lappend layers $layer [lrange $words 1 end]
                }
            }
            tri {
                if {$layer ne ""} {
                    error "$path line $number: a non-Manhattan $layer shape, which the check cannot compare"
                }
            }
            use {
                error "$path still has a subcell after flattening"
            }
        }
    }
    foreach value [list $numerator $denominator] {
        if {![string is integer -strict $value] || $value <= 0} {
            error "$path: bad magscale $numerator $denominator"
        }
    }
    return [dict create numerator $numerator denominator $denominator layers $layers]
}

# Rectangles of one layer, scaled by factor and clipped to the window
proc mirror::clip {rects factor window} {
    set result {}
    dict with window {
        foreach rect $rects {
            lassign $rect a b c d
            set a [expr {max($a * $factor, $x0)}]
            set b [expr {max($b * $factor, $y0)}]
            set c [expr {min($c * $factor, $x1)}]
            set d [expr {min($d * $factor, $y1)}]
            if {$a < $c && $b < $d} {
                lappend result [list $a $b $c $d]
            }
        }
    }
    return $result
}

# Union of intervals {low high}, sorted and merged
proc mirror::merge {intervals} {
    set result {}
    foreach interval [lsort -integer -index 0 $intervals] {
        lassign $interval low high
        if {[llength $result] && $low <= [lindex $result end 1]} {
            if {$high > [lindex $result end 1]} {
                lset result end 1 $high
            }
        } else {
            lappend result [list $low $high]
        }
    }
    return $result
}

# Parts of merged intervals a that lie outside merged intervals b
proc mirror::subtract {a b} {
    set result {}
    foreach interval $a {
        lassign $interval low high
        foreach cut $b {
            lassign $cut cutLow cutHigh
            if {$cutHigh <= $low || $cutLow >= $high} {
                continue
            }
            if {$cutLow > $low} {
                lappend result [list $low $cutLow]
            }
            set low [expr {max($low, $cutHigh)}]
            if {$low >= $high} {
                break
            }
        }
        if {$low < $high} {
            lappend result [list $low $high]
        }
    }
    return $result
}

# Area of the shapes that the mirror shapes do not cover, by slabs between
# the distinct x edges, with the bounding box of that area
proc mirror::unmatched {shapes mirrored} {
    set edges {}
    set events {}
    foreach {kind rects} [list shape $shapes mirror $mirrored] {
        foreach rect $rects {
            lappend edges [lindex $rect 0] [lindex $rect 2]
            lappend events [list $kind {*}$rect]
        }
    }
    set edges [lsort -integer -unique $edges]
    set events [lsort -integer -index 1 $events]

    set area 0
    set box {}
    set active {}
    set next 0
    foreach left [lrange $edges 0 end-1] right [lrange $edges 1 end] {
        while {$next < [llength $events] && [lindex $events $next 1] <= $left} {
            lappend active [lindex $events $next]
            incr next
        }
        set kept {}
        set inShape {}
        set inMirror {}
        foreach event $active {
            lassign $event kind a b c d
            if {$c <= $left} {
                continue
            }
            lappend kept $event
            if {$kind eq "shape"} {
                lappend inShape [list $b $d]
            } else {
                lappend inMirror [list $b $d]
            }
        }
        set active $kept

        set pieces [subtract [merge $inShape] [merge $inMirror]]
        if {![llength $pieces]} {
            continue
        }
        set height 0
        foreach piece $pieces {
            incr height [expr {[lindex $piece 1] - [lindex $piece 0]}]
        }
        incr area [expr {($right - $left) * $height}]
        set low [lindex $pieces 0 0]
        set high [lindex $pieces end 1]
        if {![llength $box]} {
            set box [list $left $low $right $high]
        } else {
            lassign $box bx0 by0 bx1 by1
            set box [list [expr {min($bx0, $left)}] [expr {min($by0, $low)}] \
                [expr {max($bx1, $right)}] [expr {max($by1, $high)}]]
        }
    }
    return [list $area $box]
}

# Unmatched area of every layer, {layer area box} for each with some, and
# the grid scale. Lengths stay integers in nm / scale, so the area is exact
# and a one-step shift never rounds to zero.
proc mirror::asymmetry {plainMag flipMag nmPerLambda window} {
    set plain [readMag $plainMag]
    set flip [readMag $flipMag]

    # Finest grid that both files and the window sit on
    set scale 1
    foreach mag [list $plain $flip] {
        set top [expr {$nmPerLambda * [dict get $mag numerator]}]
        set bottom [dict get $mag denominator]
        set scale [lcm $scale [expr {$bottom / [gcd $top $bottom]}]]
    }
    foreach key {x0 y0 x1 y1} {
        dict set window $key [expr {[dict get $window $key] * $scale}]
    }
    foreach name {plain flip} {
        set mag [set $name]
        set factor($name) [expr {$nmPerLambda * [dict get $mag numerator] * $scale / [dict get $mag denominator]}]
    }

    set layers [lsort -unique [concat [dict keys [dict get $plain layers]] [dict keys [dict get $flip layers]]]]
    set results {}
    foreach layer $layers {
        set shapes {}
        set mirrored {}
        if {[dict exists $plain layers $layer]} {
            set shapes [clip [dict get $plain layers $layer] $factor(plain) $window]
        }
        if {[dict exists $flip layers $layer]} {
            set mirrored [clip [dict get $flip layers $layer] $factor(flip) $window]
        }
        lassign [unmatched $shapes $mirrored] area box
        if {$area > 0} {
            lappend results [list $layer $area $box]
        }
    }
    return [list $scale $results]
}

proc mirror::main {arguments} {
    variable root
    global env

    set cell [lindex $arguments 0]
    if {$cell eq "" || [string index $cell 0] eq "-"} {
        error [usage]
    }
    set gds [file join $root build gds $cell.gds]
    set netlist [file join $root build extracted $cell.spice]
    set source [file join $root cells $cell $cell.tcl]
    foreach {option value} [lrange $arguments 1 end] {
        if {$value eq ""} {
            error [usage]
        }
        switch -- $option {
            --gds { set gds $value }
            --netlist { set netlist $value }
            --source { set source $value }
            default { error [usage] }
        }
    }
    if {[info exists env(SIGNOFF_NETLIST)] && $env(SIGNOFF_NETLIST) ne ""} {
        set netlist $env(SIGNOFF_NETLIST)
    }
    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set scratch $env(SIGNOFF_DIR)
    } else {
        set scratch [file join $root build mirror $cell]
    }

    set window [window $cell $source]
    set nodes [dict get $window nodes]
    set totals [capacitance $netlist $cell $nodes]
    set mismatch [mismatch $totals]

    checkGds $gds $cell
    lassign [runMagic $cell $gds $window $scratch] plainMag flipMag nmPerLambda
    lassign [asymmetry $plainMag $flipMag $nmPerLambda $window] scale layers

    # Report
    set name [regsub {^egstm_} $cell {}]
    set total 0
    set lines {}
    foreach item $layers {
        lassign $item layer area box
        incr total $area
        lassign $box bx0 by0 bx1 by1
        lappend lines [format "%s: %s um2 unmatched within x %s..%s y %s..%s" $layer [um2 $area $scale] \
            [um $bx0 $scale] [um $bx1 $scale] [um $by0 $scale] [um $by1 $scale]]
    }
    foreach node $nodes {
        lappend lines [format "node %s: %.6g F" $node [dict get $totals $node]]
    }
    lappend lines "${name}_asymmetry_um2 = [um2 $total $scale]"
    lappend lines "${name}_cap_mismatch_pct = [format %.10g $mismatch]"
    return [join $lines \n]
}

if {[catch {mirror::main $argv} report]} {
    puts stderr "mirror [lindex $argv 0]: $report"
    exit 1
}
puts $report
