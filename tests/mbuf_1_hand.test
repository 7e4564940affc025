# egstm_mbuf_1 bench at tt against a hand calculation

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] bench_procs.tcl]

namespace eval mbuf_1_hand {
    namespace import ::benchProcs::*
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # W and L of the first device in the schematic whose line matches pattern
    proc size {pattern} {
        variable root
        set channel [open [file join $root cells egstm_mbuf_1 egstm_mbuf_1.spice]]
        set text [read $channel]
        close $channel
        foreach line [split $text \n] {
            if {[regexp $pattern $line] && [regexp {w=(\S+)\s+l=(\S+)} $line -> w l]} {
                return [list [metres $w] [metres $l]]
            }
        }
        error "no device matches $pattern"
    }

    # rhigh load at 25 C from the kit's resistors_mod.lib: body of
    # 1360 ohm/sq on w - 0.08 um (weff = w - 0.04 um, then xw = -0.04 um),
    # 80 ohm um at each end over w, tc1 of -2300 ppm/K from 27 C
    proc load_ohm {} {
        lassign [size {^X\S+(\s+\S+){3}\s+rhigh\s}] w l
        set body [expr {1360.0 * $l / ($w - 0.08e-6)}]
        set ends [expr {2 * 80e-6 / $w}]
        expr {($body + $ends) * (1 - 2300e-6 * (25 - 27))}
    }

    # On half of the cell alone with an ideal load: tail and the input
    # device with their gates at vdd, so the cell netlist and bench are not used.
    proc half_cell_ua {} {
        variable root
        lassign [size {^X\S+\s+\S+\s+TAIL\s}] tail_w tail_l
        lassign [size {^X\S+\s+\S+\s+A\s}] pair_w pair_l
        set deck [list "* mbuf_1 half cell" "vdd vdd 0 1.2" "rload vdd drain [load_ohm]" \
            "xpair drain vdd tail 0 sg13_lv_nmos w=$pair_w l=$pair_l ng=1" \
            "xtail tail vdd 0 0 sg13_lv_nmos w=$tail_w l=$tail_l ng=1" \
            .control op "print -i(vdd)" .endc .end]
        set log [runDeck [file join $root build tests mbuf_1_hand] $deck]
        if {![regexp {\-i\(vdd\) = ([-+0-9.eE]+)} $log -> amps]} {
            error "half cell gave no current:\n$log"
        }
        expr {$amps * 1e6}
    }

    proc bench {} {
        variable root
        signoffSim $root mbuf_1
    }

    test mbuf_1_hand-1 {tail current matches the half cell alone} -body {
        agrees [figure [bench] tail_ua] [half_cell_ua] 0.1
    } -result 1

    test mbuf_1_hand-2 {swing is tail current times the load} -body {
        set swing [figure [bench] swing_mv]
        set tail [figure [bench] tail_ua]
        agrees $swing [expr {$tail * 1e-6 * [load_ohm] * 1e3}] 0.1
    } -result 1

    test mbuf_1_hand-3 {a doubled swing is rejected} -body {
        set tail [figure [bench] tail_ua]
        set expected [expr {$tail * 1e-6 * [load_ohm] * 1e3}]
        list [agrees [expr {2 * $expected}] $expected 0.1] [agrees [expr {$expected / 2}] $expected 0.1]
    } -result {0 0}

    test mbuf_1_hand-4 {a missing or garbled figure is an error} -body {
        list [catch {figure "mbuf_1 tt: tail_ua=80.2" swing_mv}] \
            [catch {figure "mbuf_1 tt: swing_mv=, tail_ua=80.2" swing_mv}] \
            [catch {figure "mbuf_1 tt: swing_mv=nan" swing_mv}] \
            [figure "mbuf_1 tt: swing_mv=704.5, tail_ua=80.2" swing_mv]
    } -result {1 1 1 704.5}
}

cleanupTests
