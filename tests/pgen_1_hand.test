# egstm_pgen_1 bench at tt against a second simulation and a hand calculation

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] bench_procs.tcl]

namespace eval pgen_1_hand {
    namespace import ::benchProcs::*
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable vdd 1.2
    variable scratch [file join $root build tests pgen_1_hand]

    # W and L of every device in the schematic, by lower-case instance name
    proc devices {} {
        variable root
        set channel [open [file join $root cells egstm_pgen_1 egstm_pgen_1.spice]]
        set text [read $channel]
        close $channel
        set sizes {}
        foreach line [split $text \n] {
            if {[regexp -nocase {^(X\S+)\s.*\sw=(\S+)\s+l=(\S+)} $line -> name w l]} {
                dict set sizes [string tolower $name] [list [metres $w] [metres $l]]
            }
        }
        foreach index {0 1 2 3 4 5 6 7} {
            foreach name [list xp$index xn$index] {
                if {![dict exists $sizes $name]} {
                    error "schematic has no $name"
                }
            }
        }
        return $sizes
    }

    # Runs a deck from tests/cases/second with the kit's tt models and the
    # schematic's sizes as parameters, in its own folder under build/tests.
    proc simulate {case {files {}}} {
        variable root
        variable scratch
        set header {}
        dict for {name size} [devices] {
            lassign $size w l
            lappend header ".param ${name}_w=$w ${name}_l=$l"
        }
        set channel [open [file join $root tests cases second $case.sp]]
        set deck [split [read $channel] \n]
        close $channel
        set folder [file join $scratch $case]
        runDeck $folder $deck $header $files
        return $folder
    }

    proc value_at {times values when} {
        foreach time $times value $values {
            if {$time >= $when} {
                return $value
            }
        }
        error "no value at $when"
    }

    # times at which A crosses vdd/2, rising then falling
    proc input_edges {table} {
        variable vdd
        set times [dict get $table time]
        set rise [crossing $times [dict get $table v(a)] [expr {$vdd / 2}] rise]
        set fall [crossing $times [dict get $table v(a)] [expr {$vdd / 2}] fall $rise]
        list $rise $fall
    }

    # A node's transition after start as five PWL points: the 20, 50 and
    # 80% crossings, with straight ends out to the rails.
    proc transition {times values start} {
        variable vdd
        set before [value_at $times $values $start]
        set sense [expr {$before < $vdd / 2 ? "rise" : "fall"}]
        set levels [expr {$sense eq "rise" ? {0.2 0.5 0.8} : {0.8 0.5 0.2}}]
        set points {}
        foreach level $levels {
            lappend points [crossing $times $values [expr {$level * $vdd}] $sense $start]
        }
        lassign $points first middle last
        set from [expr {$sense eq "rise" ? 0 : $vdd}]
        set to [expr {$vdd - $from}]
        set result [list [expr {$first - ($middle - $first) * 2 / 3.0}] $from]
        foreach time $points level $levels {
            lappend result $time [expr {$level * $vdd}]
        }
        lappend result [expr {$last + ($last - $middle) * 2 / 3.0}] $to
    }

    # the chain deck's AN, DN and D as sources for the AOI22 deck
    proc chain_sources {} {
        set table [waveform [file join [simulate pgen_1_chain] pgen_1_chain.txt]]
        set times [dict get $table time]
        set lines {}
        foreach node {an dn d} {
            set values [dict get $table v($node)]
            set points [list 0 [lindex $values 0]]
            foreach start [input_edges $table] {
                lappend points {*}[transition $times $values $start]
            }
            lappend lines "v$node $node 0 pwl($points)"
        }
        join $lines \n
    }

    # Width at vdd/2 and the rising time constant of Y, from its 20 to 80%
    # time, for the pulse after each edge of A
    proc pulses {table} {
        variable vdd
        set times [dict get $table time]
        set output [dict get $table v(y)]
        set edges [input_edges $table]
        set result {}
        foreach edge {rise fall} start $edges end [list [lindex $edges 1] Inf] {
            set up [crossing $times $output [expr {$vdd / 2}] rise $start]
            set down [crossing $times $output [expr {$vdd / 2}] fall $up]
            if {$down > $end} {
                error "no pulse of Y between the edges of A"
            }
            set low [crossing $times $output [expr {0.2 * $vdd}] rise $start]
            set high [crossing $times $output [expr {0.8 * $vdd}] rise $start]
            dict set result $edge width_ps [expr {($down - $up) * 1e12}]
            dict set result $edge tau_ps [expr {($high - $low) / log(4) * 1e12}]
        }
        return $result
    }

    # Second simulation: the chain alone gives the edges of AN, DN and D,
    # and the AOI22 alone, fed those edges, gives the pulses.
    proc second {} {
        variable second
        if {![info exists second]} {
            set folder [simulate pgen_1_aoi [list edges.sp [chain_sources]]]
            set second [pulses [waveform [file join $folder pgen_1_aoi.txt]]]
        }
        return $second
    }

    # the slower of the two pulses' rising time constants
    proc output_tau_ps {pulses} {
        expr {max([dict get $pulses rise tau_ps], [dict get $pulses fall tau_ps])}
    }

    # The bench's rise and fall widths pair with the second simulation's
    # rise and fall better than with them swapped. Equal widths on either
    # side cannot show an order, so they fail.
    proc lined_up {benchRise benchFall secondRise secondFall} {
        expr {($benchRise - $benchFall) * ($secondRise - $secondFall) > 0}
    }

    # Hand: Y is static CMOS with no DC path, so while high it settles
    # towards VDD as 1 - exp(-t/tau). The peak is compared in points of VDD.
    proc high_expected {width tau} {
        expr {100 * (1 - exp(-$width / $tau))}
    }

    proc high_agrees {measured width tau} {
        expr {abs($measured - [high_expected $width $tau]) <= 1.0}
    }

    proc bench {} {
        variable root
        signoffSim $root pgen_1
    }

    # synthetic wrdata table at 100 ps steps, A high from 100 to 400 ps
    proc sample {output} {
        if {[llength $output] != 11} {
            error "sample needs 11 values of Y"
        }
        set table [dict create time {} v(a) {} v(y) $output]
        for {set step 0} {$step <= 10} {incr step} {
            dict lappend table time [expr {$step * 1e-10}]
            dict lappend table v(a) [expr {$step >= 1 && $step < 5 ? 1.2 : 0}]
        }
        return $table
    }

    test pgen_1_hand-1 {rising-edge width matches the second simulation} -body {
        agrees [figure [bench] width_rise_ps] [dict get [second] rise width_ps] 0.1
    } -result 1

    test pgen_1_hand-2 {falling-edge width matches the second simulation} -body {
        agrees [figure [bench] width_fall_ps] [dict get [second] fall width_ps] 0.1
    } -result 1

    test pgen_1_hand-3 {width is the lesser second-simulation width} -body {
        set least [expr {min([dict get [second] rise width_ps], [dict get [second] fall width_ps])}]
        agrees [figure [bench] width_ps] $least 0.1
    } -result 1

    test pgen_1_hand-4 {rise and fall widths belong to their own edges} -body {
        lined_up [figure [bench] width_rise_ps] [figure [bench] width_fall_ps] \
            [dict get [second] rise width_ps] [dict get [second] fall width_ps]
    } -result 1

    test pgen_1_hand-5 {peak is VDD for a pulse many time constants wide} -body {
        high_agrees [figure [bench] high_pct] [figure [bench] width_ps] [output_tau_ps [second]]
    } -result 1

    test pgen_1_hand-6 {a pulse cut to one time constant fails the peak comparison} -body {
        set tau [output_tau_ps [second]]
        list [high_agrees [figure [bench] high_pct] $tau $tau] \
            [format %.1f [high_expected $tau $tau]] [high_agrees 63.2 $tau $tau]
    } -result {0 63.2 1}

    test pgen_1_hand-7 {half and double width or peak are rejected} -body {
        list [agrees 280.0 560.0 0.1] [agrees 1120.0 560.0 0.1] \
            [high_agrees 50.0 560.0 30.0] [high_agrees 200.0 560.0 30.0] \
            [high_agrees 99.2 560.0 30.0] [high_agrees 101.1 560.0 30.0]
    } -result {0 0 0 0 1 0}

    test pgen_1_hand-8 {swapped edges are caught in either order} -body {
        list [lined_up 587 559 585 570] [lined_up 559 587 585 570] \
            [lined_up 559 587 570 585] [lined_up 587 559 570 585] \
            [lined_up 587 587 585 570] [lined_up 587 559 570 570]
    } -result {1 0 1 0 0 0}

    test pgen_1_hand-9 {pulses and the slower time constant, both orders} -body {
        set wideSlow [sample {0 0.3 0.9 1.2 1.2 0 0.6 1.2 0 0 0}]
        set narrowFast [sample {0 0.6 1.2 0 0 0 0.3 0.9 1.2 1.2 0}]
        set wide [pulses $wideSlow]
        set narrow [pulses $narrowFast]
        list [format %.0f [dict get $wide rise width_ps]] [format %.0f [dict get $wide fall width_ps]] \
            [format %.0f [dict get $narrow rise width_ps]] [format %.0f [dict get $narrow fall width_ps]] \
            [format %.2f [output_tau_ps $wide]] [format %.2f [output_tau_ps $narrow]] \
            [expr {[output_tau_ps $wide] == [dict get $wide rise tau_ps]}]
    } -result {300 150 150 300 100.99 100.99 1}

    test pgen_1_hand-10 {a missing or garbled figure is an error} -body {
        list [catch {figure "pgen_1 tt: width_fall_ps=558.9" width_rise_ps}] \
            [catch {figure "pgen_1 tt: width_rise_ps=, width_ps=558.9" width_rise_ps}] \
            [catch {figure "pgen_1 tt: high_pct=nan" high_pct}] \
            [figure "pgen_1 tt: high_pct=99.986, width_ps=558.9" high_pct]
    } -result {1 1 1 99.986}

    test pgen_1_hand-11 {a waveform with no pulse or garbled is an error} -body {
        variable scratch
        file mkdir $scratch
        set file [file join $scratch garbled.txt]
        set channel [open $file w]
        puts $channel "time v(a) v(y)\n0 0 0\n1e-10 1.2"
        close $channel
        list [catch {pulses [sample {0 0 0 0 0 0 0.6 1.2 0 0 0}]}] \
            [catch {pulses [sample {0 0.6 1.2 0 0 0 0 0 0 0 0}]}] \
            [catch {waveform $file}]
    } -result {1 1 1}
}

cleanupTests
