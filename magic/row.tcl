# Row frame of every cell: boundary, rails, well and taps

namespace eval egstm {

    proc spec {args} {
        variable template
        return [dict get $template {*}$args]
    }

    # Cell outline as the abutment box, which Magic writes as prBoundary
    proc boundary {width} {
        box values 0 0 $width [spec height]
        units internal
        property FIXED_BBOX [box values]
        units microns
    }

    # Taps under each rail, one contact a site as the kit's cells place them
    proc taps {width} {
        set site [spec site]
        set vss [spec ptap]
        set vdd [spec ntap]
        rect psd 0 [dict get $vss y0] $width [dict get $vss y1]
        rect nsd 0 [dict get $vdd y0] $width [dict get $vdd y1]
        set ym_vss [expr {([dict get $vss y0] + [dict get $vss y1]) / 2.0}]
        set ym_vdd [expr {([dict get $vdd y0] + [dict get $vdd y1]) / 2.0}]
        for {set x [expr {$site / 2.0}]} {$x < $width} {set x [expr {$x + $site}]} {
            rect psc [expr {$x - 0.08}] [expr {$ym_vss - 0.08}] [expr {$x + 0.08}] [expr {$ym_vss + 0.08}]
            rect nsc [expr {$x - 0.08}] [expr {$ym_vdd - 0.08}] [expr {$x + 0.08}] [expr {$ym_vdd + 0.08}]
        }
    }

    proc rails {width} {
        foreach {name rail} [list VSS [spec vss_rail] VDD [spec vdd_rail]] {
            rect metal1 0 [dict get $rail y0] $width [dict get $rail y1]
        }
    }

    proc rail_pins {width first_index} {
        set index $first_index
        foreach {name rail use} [list VDD [spec vdd_rail] power VSS [spec vss_rail] ground] {
            pin $name metal1 0 [dict get $rail y0] $width [dict get $rail y1] $index $use inout
            incr index
        }
    }

    proc nwell {width} {
        set well [spec nwell]
        set over [dict get $well overhang]
        rect nwell [expr {-$over}] [dict get $well y0] [expr {$width + $over}] [dict get $well y1]
    }

    # Frame of a cell of the given number of sites
    proc frame {sites} {
        variable width [expr {$sites * [spec site]}]
        boundary $width
        nwell $width
        taps $width
        rails $width
        return $width
    }

    # Metal2 pulse track across the whole cell, with its TAIL pin
    proc track {width index} {
        set track [spec track]
        set y [dict get $track y]
        set half [expr {[dict get $track width] / 2.0}]
        rect metal2 0 [expr {$y - $half}] $width [expr {$y + $half}]
        pin [dict get $track net] metal2 0 [expr {$y - $half}] $width [expr {$y + $half}] $index signal input
    }
}
