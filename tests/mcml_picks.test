# The pulsed runs of the mxor2_1 and mmaj3_1 benches on synthetic outputs:
# their picks of the worst bit, in both orders

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] bench_procs.tcl]

namespace eval mcml_picks {
    namespace import ::benchProcs::*
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable scratch [file join $root build tests mcml_picks]
    variable tb 3e-9
    variable tailRise 0.8e-9
    variable tailRamp 60e-12
    variable step 10e-12
    variable supplyOhm 24e3

    proc lines {file} {
        set channel [open $file]
        set text [read $channel]
        close $channel
        split $text \n
    }

    # The bench's parameters, TAIL sources and the control block up to the
    # held run, and the output each bit should settle to
    proc pulsedPart {file} {
        set deck [lines $file]
        set keep {}
        set control {}
        set bits [dict create]
        set inside 0
        foreach line $deck {
            if {[regexp {^\.param tb=} $line] || [regexp {^(vpulse|btail) } $line]} {
                lappend keep $line
            }
            if {$line eq ".control"} {
                set inside 1
            }
            if {[string match "\* held run*" $line]} {
                break
            }
            if {$inside} {
                lappend control $line
                if {[regexp {^compose ([abc])bit values (.*)$} $line -> name values]} {
                    dict set bits $name $values
                }
            }
        }
        if {[llength $keep] != 3 || ![llength $control] || [dict size $bits] < 2} {
            error "$file: parameters, TAIL sources or bit lists not found"
        }
        set outputs {}
        foreach a [dict get $bits a] b [dict get $bits b] c [expr {[dict exists $bits c] ? [dict get $bits c] : {}}] {
            lappend outputs [expr {$c eq "" ? $a ^ $b : $a + $b + $c >= 2}]
        }
        list $keep $control $outputs
    }

    # Runs the pulsed part with each bit's output stepping, after its own
    # delay past the end of the TAIL ramp, to its own swing. flip turns one
    # bit's sign.
    proc pulsed {bench swings delays {flip -1}} {
        variable root
        variable scratch
        variable tb
        variable tailRise
        variable tailRamp
        variable step
        variable supplyOhm
        lassign [pulsedPart [file join $root benches $bench.sp]] keep control outputs
        set points [list 0 0]
        set k 0
        foreach bit $outputs swing $swings delay $delays {
            set sign [expr {($k == $flip ? -1 : 1) * (2 * $bit - 1)}]
            set start [expr {$k * $tb}]
            set step0 [expr {$start + $tailRise + $tailRamp + $delay}]
            lappend points $step0 0 [expr {$step0 + $step}] [expr {$sign * $swing}] \
                [expr {$start + 2.85e-9}] [expr {$sign * $swing}] [expr {$start + 2.95e-9}] 0
            incr k
        }
        set deck [list "* $bench pulsed run on synthetic outputs" {*}$keep \
            "vdd vdd 0 {vdd}" "vddut vddut 0 {vdd}" "rsupply vddut 0 $supplyOhm" \
            "vout out 0 pwl($points)" {*}$control ".endc" ".end"]
        set log [runDeck [file join $scratch $bench] $deck]
        list [printed $log swing_mv] [printed $log tail_ua] [printed $log wake_ps]
    }

    # hand: TAIL crosses vdd/2 half-way up its ramp, and the output step
    # crosses 240 mV part of the way up
    proc wake_ps {delay swing} {
        variable tailRamp
        variable step
        expr {($tailRamp / 2 + $delay + $step * 0.24 / $swing) * 1e12}
    }

    proc flat {value} {
        lrepeat 16 $value
    }

    proc rounded {figures} {
        lmap figure $figures {format %.1f $figure}
    }

    foreach bench {mxor2_1 mmaj3_1} {
        test mcml_picks-$bench-1 "$bench: the least swing is picked, in either order" -body {
            set first [flat 0.5]
            lset first 5 0.35
            lset first 12 0.45
            set second [flat 0.5]
            lset second 5 0.45
            lset second 12 0.35
            rounded [list [lindex [pulsed $bench $first [flat 50e-12]] 0] \
                [lindex [pulsed $bench $second [flat 50e-12]] 0]]
        } -result {350.0 350.0}

        test mcml_picks-$bench-2 "$bench: the latest wake is picked, in either order" -body {
            set first [flat 50e-12]
            lset first 3 120e-12
            lset first 9 80e-12
            set second [flat 50e-12]
            lset second 3 80e-12
            lset second 9 120e-12
            set expected [wake_ps 120e-12 0.5]
            list [agrees [lindex [pulsed $bench [flat 0.5] $first] 2] $expected 0.02] \
                [agrees [lindex [pulsed $bench [flat 0.5] $second] 2] $expected 0.02]
        } -result {1 1}

        test mcml_picks-$bench-3 "$bench: tail current is the supply current" -body {
            format %.1f [lindex [pulsed $bench [flat 0.5] [flat 50e-12]] 1]
        } -result 50.0

        test mcml_picks-$bench-4 "$bench: one output of the wrong sign gives a negative swing" -body {
            format %.1f [lindex [pulsed $bench [flat 0.5] [flat 50e-12] 7] 0]
        } -result -500.0
    }

    test mcml_picks-5 {a deck without its bit lists is an error} -body {
        variable scratch
        file mkdir $scratch
        set file [file join $scratch empty.sp]
        set channel [open $file w]
        puts $channel "* no bench here\n.param tb=3n\n.end"
        close $channel
        pulsedPart $file
    } -returnCodes error -match glob -result {*/empty.sp: parameters, TAIL sources or bit lists not found}
}

cleanupTests
