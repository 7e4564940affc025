# carry4 bench at tt against a second simulation of the same chain

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] bench_procs.tcl]

namespace eval carry4_hand {
    namespace import ::benchProcs::*
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable scratch [file join $root build tests carry4_hand]
    variable vdd 1.2
    variable threshold 0.24

    proc lines {file} {
        set channel [open $file]
        set text [read $channel]
        close $channel
        split $text \n
    }

    proc bench {} {
        variable root
        signoffSim $root carry4
    }

    # Second simulation: the schematics and the kit's cells included, the
    # fourth carry read from the raw waveform. Returns the time from TAIL
    # at vdd/2 to 240 mV in ps and the differential at the end in mV.
    proc second {} {
        variable root
        variable scratch
        variable vdd
        variable threshold
        variable second
        if {[info exists second]} {
            return $second
        }
        set includes {}
        foreach cell {egstm_mmaj3_1 egstm_mxor2_1 egstm_sa_1} {
            lappend includes ".include [file join $root cells $cell $cell.spice]"
        }
        set folder [file join $scratch chain]
        runDeck $folder [lines [file join $root tests cases second carry4_chain.sp]] $includes
        set table [waveform [file join $folder carry4_chain.txt]]
        set times [dict get $table time]
        set tailOn [crossing $times [dict get $table v(tail)] [expr {$vdd / 2}] rise]
        set carry [lmap c [dict get $table v(c4)] cn [dict get $table v(c4n)] {expr {$c - $cn}}]
        set reached [crossing $times $carry $threshold rise $tailOn]
        set second [list [expr {($reached - $tailOn) * 1e12}] [expr {[lindex $carry end] * 1000}]]
    }

    # The bench's own lines that pick the worse of its two evaluations, run
    # on the given figures in a control block of their own
    proc pick {one zero swingOne swingZero} {
        variable root
        variable scratch
        set picks {}
        foreach line [lines [file join $root benches carry4.sp]] {
            if {[regexp {^let (carry4_ps|swing_one|swing_zero|swing_mv) = } $line]} {
                lappend picks $line
            }
        }
        if {[llength $picks] != 4} {
            error "benches/carry4.sp has [llength $picks] of its four pick lines"
        }
        set deck [list "* carry4 pick" "vdd vdd 0 1" "r vdd 0 1" ".control" "op" \
            "let carry4_one = $one" "let carry4_zero = $zero" \
            "let out_one = $swingOne" "let out_zero = $swingZero" \
            {*}$picks {echo "carry4_ps = $&carry4_ps"} {echo "swing_mv = $&swing_mv"} ".endc" ".end"]
        set log [runDeck [file join $scratch pick] $deck]
        list [printed $log carry4_ps] [printed $log swing_mv]
    }

    test carry4_hand-1 {carry4_ps matches the second simulation} -body {
        agrees [figure [bench] carry4_ps] [lindex [second] 0] 0.03
    } -result 1

    test carry4_hand-2 {settled swing matches the second simulation} -body {
        agrees [figure [bench] swing_mv] [lindex [second] 1] 0.03
    } -result 1

    test carry4_hand-3 {half and double the second simulation are rejected} -body {
        set time [lindex [second] 0]
        list [agrees [expr {$time / 2}] $time 0.03] [agrees [expr {$time * 2}] $time 0.03]
    } -result {0 0}

    test carry4_hand-4 {the later time and the smaller swing are picked, in either order} -body {
        lmap figure [concat [pick 1.5e-10 1.2e-10 0.7 -0.6] [pick 1.2e-10 1.5e-10 0.6 -0.7]] {
            format %.1f $figure
        }
    } -result {150.0 600.0 150.0 600.0}

    test carry4_hand-5 {a wrong-signed settled carry counts as its swing} -body {
        format %.1f [lindex [pick 1.5e-10 1.2e-10 0.7 0.6] 1]
    } -result -600.0

    test carry4_hand-6 {a missing or garbled figure is an error} -body {
        list [catch {figure "carry4 tt: swing_mv=728.5" carry4_ps}] \
            [catch {figure "carry4 tt: carry4_ps=, swing_mv=728.5" carry4_ps}] \
            [catch {printed "carry4_ps = nan" carry4_ps}] \
            [figure "carry4 tt: carry4_ps=141.4, swing_mv=728.5" carry4_ps]
    } -result {1 1 1 141.4}

    test carry4_hand-7 {a carry that never reaches the threshold is an error} -body {
        list [catch {crossing {0 1 2} {0 0.1 0.2} 0.24 rise 0.5}] \
            [catch {crossing {0 1 2} {0.3 0.2 0.1} 0.24 rise}]
    } -result {1 1}
}

cleanupTests
