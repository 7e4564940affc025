# egstm_mbuf_1 bench timing at tt against hand calculations and a second simulation

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] bench_procs.tcl]

namespace eval mbuf_1_timing {
    namespace import ::benchProcs::*
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable vdd 1.2
    variable threshold 0.24

    # W and L of every device in the schematic, by lower-case instance name
    proc devices {} {
        variable root
        set channel [open [file join $root cells egstm_mbuf_1 egstm_mbuf_1.spice]]
        set text [read $channel]
        close $channel
        set sizes {}
        foreach line [split $text \n] {
            if {[regexp -nocase {^(X\S+)\s.*\sw=(\S+)\s+l=(\S+)} $line -> name w l]} {
                dict set sizes [string tolower $name] [list [metres $w] [metres $l]]
            }
        }
        foreach name {xm0 xm1 xm2 xr1 xr2} {
            if {![dict exists $sizes $name]} {
                error "schematic has no $name"
            }
        }
        return $sizes
    }

    # rhigh load at 25 C from the kit's resistors_mod.lib: body of
    # 1360 ohm/sq on w - 0.08 um, 80 ohm um at each end over w, tc1 of
    # -2300 ppm/K from 27 C
    proc load_ohm {} {
        lassign [dict get [devices] xr1] w l
        set body [expr {1360.0 * $l / ($w - 0.08e-6)}]
        set ends [expr {2 * 80e-6 / $w}]
        expr {($body + $ends) * (1 - 2300e-6 * (25 - 27))}
    }

    # Runs a deck from tests/cases/second with the kit's tt models and the
    # schematic's sizes as parameters, in its own folder under build/tests.
    proc simulate {case parameters} {
        variable root
        dict for {name size} [devices] {
            lassign $size w l
            lappend parameters ${name}_w $w ${name}_l $l
        }
        set header {}
        foreach {name value} $parameters {
            lappend header ".param $name=$value"
        }
        set folder [file join $root build tests mbuf_1_timing $case]
        set channel [open [file join $root tests cases second $case.sp]]
        set deck [split [read $channel] \n]
        close $channel
        list $folder [runDeck $folder $deck $header]
    }

    proc bench {} {
        variable root
        signoffSim $root mbuf_1
    }

    # settled differential output, tail current times the load
    proc swing_v {} {
        expr {[figure [bench] tail_ua] * 1e-6 * [load_ohm]}
    }

    # Output node capacitance from the corner of the differential impedance.
    # Both stages sit at their balanced point, where the zero crossings of the
    # delay happen.
    proc node_farad {} {
        variable node_farad
        if {![info exists node_farad]} {
            lassign [simulate mbuf_1_node [list swing [swing_v]]] folder log
            set ohm [printed $log node_ohm]
            set hertz [printed $log corner_hz]
            set node_farad [expr {1 / (2 * acos(-1) * $hertz * $ohm)}]
        }
        return $node_farad
    }

    proc tau_s {} {
        expr {[load_ohm] * [node_farad]}
    }

    # hand: a current step into R C crosses zero after ln 2 of tau
    proc delay_ps {tau} {
        expr {log(2) * $tau * 1e12}
    }

    # Second simulation: the wake interval read from the raw waveform of a
    # deck in which the driver is only its load resistors and tail current.
    proc wake_ps {} {
        variable vdd
        variable threshold
        set current [expr {[figure [bench] tail_ua] * 1e-6}]
        lassign [simulate mbuf_1_wake [list tail_current $current]] folder
        set table [waveform [file join $folder mbuf_1_wake.txt]]
        set times [dict get $table time]
        set tailOn [crossing $times [dict get $table v(tail)] [expr {$vdd / 2}] rise]
        set output [lmap y [dict get $table v(y)] yn [dict get $table v(yn)] {expr {$y - $yn}}]
        set reached [crossing $times $output $threshold rise $tailOn]
        expr {($reached - $tailOn) * 1e12}
    }

    # Bit times for the first bit after a settled run, tail held on. In the
    # fast bound the cell switches its whole tail current when its input
    # crosses zero, so driver and cell each take ln 2 of tau and the output
    # then climbs from zero to the threshold. In the slow bound the cell is
    # linear and the two poles in cascade give v = V0 (1 - 2 (1 + x) exp(-x)).
    proc bit_bounds_s {tau swing} {
        variable threshold
        if {$swing <= $threshold} {
            error "swing $swing V never reaches $threshold V"
        }
        set fast [expr {$tau * (2 * log(2) + log($swing / ($swing - $threshold)))}]
        set target [expr {(1 - $threshold / $swing) / 2}]
        set low 0.0
        set high 50.0
        for {set step 0} {$step < 60} {incr step} {
            set x [expr {($low + $high) / 2}]
            if {(1 + $x) * exp(-$x) > $target} {
                set low $x
            } else {
                set high $x
            }
        }
        list $fast [expr {$x * $tau}]
    }

    proc bench_rates {} {
        variable root
        set channel [open [file join $root benches mbuf_1.sp]]
        set text [read $channel]
        close $channel
        if {![regexp -line {^set rates = \(([^)]*)\)} $text -> rates] || ![llength $rates]} {
            error "no rate list in the mbuf_1 bench"
        }
        foreach rate $rates {
            if {![string is double -strict $rate]} {
                error "rate $rate unreadable"
            }
        }
        lsort -real $rates
    }

    # Listed rates the bench may report when its true limit lies between
    # the two rates given (either order): the rate itself must not exceed
    # the higher, and the next listed rate must exceed the lower.
    proc listed_between {rates first second} {
        set high [expr {max($first, $second)}]
        set low [expr {min($first, $second)}]
        set allowed {}
        foreach rate $rates next [lrange [concat $rates Inf] 1 end] {
            if {$rate <= $high && $next > $low} {
                lappend allowed $rate
            }
        }
        return $allowed
    }

    test mbuf_1_timing-1 {delay is ln 2 of the output time constant} -body {
        agrees [figure [bench] delay_ps] [delay_ps [tau_s]] 0.15
    } -result 1

    test mbuf_1_timing-2 {wake matches the second simulation} -body {
        agrees [figure [bench] wake_ps] [wake_ps] 0.1
    } -result 1

    test mbuf_1_timing-3 {rate lies between the hand bounds} -body {
        lassign [bit_bounds_s [tau_s] [swing_v]] fast slow
        set allowed [listed_between [bench_rates] [expr {1e-9 / $fast}] [expr {1e-9 / $slow}]]
        expr {[figure [bench] max_rate_ghz] in $allowed}
    } -result 1

    test mbuf_1_timing-4 {half and double delay or wake are rejected} -body {
        list [agrees 10.0 20.0 0.15] [agrees 40.0 20.0 0.15] \
            [agrees 22.0 44.0 0.1] [agrees 88.0 44.0 0.1]
    } -result {0 0 0 0}

    test mbuf_1_timing-5 {hand bounds give 12 or 15 GHz at a 31.5 ps tau} -body {
        set rates {0.5 1 1.5 2 3 4 5 6 8 10 12 15 20}
        lassign [bit_bounds_s 31.5e-12 0.7185] fast slow
        list [format %.1f [expr {$fast * 1e12}]] [format %.1f [expr {$slow * 1e12}]] \
            [listed_between $rates [expr {1e-9 / $fast}] [expr {1e-9 / $slow}]] \
            [listed_between $rates [expr {1e-9 / $slow}] [expr {1e-9 / $fast}]]
    } -result {56.5 72.2 {12 15} {12 15}}

    test mbuf_1_timing-6 {bounds at half and double reject 15 GHz} -body {
        set rates {0.5 1 1.5 2 3 4 5 6 8 10 12 15 20}
        list [listed_between $rates 8.85 7.0] [listed_between $rates 35.4 28.0] \
            [expr {15 in [listed_between $rates 17.7 14.0]}]
    } -result {{6 8} 20 1}

    test mbuf_1_timing-7 {a swing at or under the threshold is an error} -body {
        list [catch {bit_bounds_s 31.5e-12 0.24}] [catch {bit_bounds_s 31.5e-12 0.1}]
    } -result {1 1}

    test mbuf_1_timing-8 {a missing or garbled figure is an error} -body {
        list [catch {figure "mbuf_1 tt: delay_ps=21.6" wake_ps}] \
            [catch {figure "mbuf_1 tt: wake_ps=, delay_ps=21.6" wake_ps}] \
            [catch {figure "mbuf_1 tt: max_rate_ghz=nan" max_rate_ghz}] \
            [figure "mbuf_1 tt: wake_ps=43.9, max_rate_ghz=15" max_rate_ghz]
    } -result {1 1 1 15}

    test mbuf_1_timing-9 {a waveform without the crossing or garbled is an error} -body {
        variable root
        set folder [file join $root build tests mbuf_1_timing]
        file mkdir $folder
        set file [file join $folder garbled.txt]
        set channel [open $file w]
        puts $channel "time v(y)\n0 1.2\n1e-12 x"
        close $channel
        list [catch {crossing {0 1 2} {0 0.1 0.2} 0.24 rise}] \
            [catch {crossing {0 1 2} {0 0.3 0.6} 0.24 fall}] \
            [crossing {0 1 2} {0 0.3 0.6} 0.24 rise] \
            [catch {waveform $file}]
    } -result {1 1 0.8 1}
}

cleanupTests
