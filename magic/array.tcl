# Cells placed in rows on the site grid, with the layout and the schematic
# written from one instance list

source [file join $egstm::root checks template.tcl]

namespace eval egstm {

    proc kit_stdcell {args} {
        return [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell {*}$args]
    }

    proc is_kit_cell {cell} {
        return [string match sg13g2_* $cell]
    }

    # Width of a cell in nm, from its LEF macro as the template check reads it
    proc lef_width {path cell} {
        variable lef_widths
        if {![info exists lef_widths($path,$cell)]} {
            set macro [template::readLef $path $cell]
            if {![dict exists $macro width]} {
                error "$path has no SIZE for $cell"
            }
            if {[dict get $macro height] != [template::nm [spec height]]} {
                error "$cell is [template::um [dict get $macro height]] um high, not one row"
            }
            set lef_widths($path,$cell) [dict get $macro width]
        }
        return $lef_widths($path,$cell)
    }

    # Port order of a subcircuit in a SPICE or CDL file
    proc subckt_ports {path cell} {
        set channel [open $path]
        set text [read $channel]
        close $channel
        regsub -all {\n\+} $text " " text
        foreach line [split $text "\n"] {
            set words [regexp -all -inline {\S+} $line]
            if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
                return [lrange $words 2 end]
            }
        }
        error "$path has no subcircuit $cell"
    }

    proc cell_views {cell} {
        variable root
        if {[is_kit_cell $cell]} {
            return [list \
                gds [kit_stdcell gds sg13g2_stdcell.gds] \
                lef [kit_stdcell lef sg13g2_stdcell.lef] \
                spice [kit_stdcell cdl sg13g2_stdcell.cdl]]
        }
        return [list \
            gds [file join $root build gds $cell.gds] \
            lef [file join $root build lef $cell.lef] \
            spice [file join $root cells $cell $cell.spice]]
    }

    # Each row is a list of instances, each a dict with the keys cell, flip
    # (N, or FN for mirrored about its vertical axis) and nets (pin to net;
    # unlisted pins get an instance net, rails keep their names). Odd rows
    # are flipped about the horizontal axis, so neighbouring rows share a
    # rail. Returns the placed instances with name, x, y, orient and width.
    proc array_plan {rows} {
        set height [spec height]
        set site [spec site]
        set placed {}
        set row_index 0
        foreach row $rows {
            set x 0.0
            set y [expr {$row_index * $height}]
            set column 0
            foreach instance $row {
                set cell [dict get $instance cell]
                set flip [expr {[dict exists $instance flip] ? [dict get $instance flip] : "N"}]
                if {$flip ni {N FN}} {
                    error "instance of $cell has flip $flip, not N or FN"
                }
                set width_nm [lef_width [dict get [cell_views $cell] lef] $cell]
                if {$width_nm % [template::nm $site] != 0} {
                    error "$cell is [template::um $width_nm] um wide, off the $site um site grid"
                }
                set width [expr {$width_nm / 1000.0}]
                set orient [dict get {N,0 0 FN,0 h N,1 v FN,1 180} $flip,[expr {$row_index % 2}]]
                dict set instance name "X${row_index}_$column"
                dict set instance x $x
                dict set instance y $y
                dict set instance width $width
                dict set instance orient $orient
                if {![dict exists $instance nets]} {
                    dict set instance nets {}
                }
                lappend placed $instance
                set x [expr {$x + $width}]
                incr column
            }
            incr row_index
        }
        return $placed
    }

    # Child point that lands on the instance's lower left corner
    proc array_anchor {orient width} {
        set height [spec height]
        switch -- $orient {
            0   { return {0 0} }
            h   { return [list $width 0] }
            v   { return [list 0 $height] }
            180 { return [list $width $height] }
        }
    }

    proc array_layout {name placed rows} {
        variable root
        gds readonly true
        set read {}
        foreach instance $placed {
            set gds [dict get [cell_views [dict get $instance cell]] gds]
            if {$gds ni $read} {
                if {![file exists $gds]} {
                    error "no layout $gds"
                }
                gds read $gds
                lappend read $gds
            }
        }

        load $name -silent
        foreach instance $placed {
            set orient [dict get $instance orient]
            lassign [array_anchor $orient [dict get $instance width]] cx cy
            box values [dict get $instance x] [dict get $instance y] \
                [dict get $instance x] [dict get $instance y]
            if {$orient eq "0"} {
                getcell [dict get $instance cell] child $cx $cy parent \
                    [dict get $instance x] [dict get $instance y]
            } else {
                getcell [dict get $instance cell] $orient child $cx $cy parent \
                    [dict get $instance x] [dict get $instance y]
            }
            identify [dict get $instance name]
        }

        # Rail labels, one a rail, in the top cell
        set width 0.0
        foreach instance $placed {
            set width [expr {max($width, [dict get $instance x] + [dict get $instance width])}]
        }
        set height [spec height]
        set half [expr {([dict get [spec vss_rail] y1] - [dict get [spec vss_rail] y0]) / 2.0}]
        set index 1
        for {set rail 0} {$rail <= $rows} {incr rail} {
            set net [expr {$rail % 2 ? "VDD" : "VSS"}]
            set y [expr {$rail * $height}]
            box values 0 [expr {$y - $half}] $width [expr {$y + $half}]
            label $net FreeSans 0.1 0 0 0 c metal1
            if {$rail < 2} {
                port $net make $index
                port $net use [expr {$net eq "VDD" ? "power" : "ground"}]
                port $net class inout
                incr index
            }
        }

        select top cell
        file mkdir [file join $root build gds]
        gds write [file join $root build gds $name.gds]
    }

    proc array_schematic {name placed source} {
        set lines [list "* $name: generated by magic/array.tcl from the instance list in $source" ""]
        lappend lines ".subckt $name VDD VSS"
        foreach instance $placed {
            set cell [dict get $instance cell]
            set nets {}
            foreach port [subckt_ports [dict get [cell_views $cell] spice] $cell] {
                if {[dict exists $instance nets $port]} {
                    lappend nets [dict get $instance nets $port]
                } elseif {$port in {VDD VSS}} {
                    lappend nets $port
                } else {
                    lappend nets "[dict get $instance name]_$port"
                }
            }
            lappend lines "[dict get $instance name] [join $nets] $cell"
        }
        lappend lines ".ends" ""
        return [join $lines "\n"]
    }

    proc array_build {name rows source} {
        variable root
        set placed [array_plan $rows]
        array_layout $name $placed [llength $rows]
        file mkdir [file join $root build spice]
        set channel [open [file join $root build spice $name.spice] w]
        puts -nonewline $channel [array_schematic $name $placed $source]
        close $channel
        return $placed
    }
}
