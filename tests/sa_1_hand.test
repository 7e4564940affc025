# egstm_sa_1 benches at tt against second simulations and hand estimates

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] bench_procs.tcl]

namespace eval sa_1_hand {
    namespace import ::benchProcs::*
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable vdd 1.2
    variable scratch [file join $root build tests sa_1_hand]

    # Rough tt capacitances per metre of width at L = 0.13 um, read from the
    # kit's op points of a 0.8 um device: a gate with both overlaps (1.5 fF
    # per um), and a drain with its junction and gate overlap (1 fF per um).
    variable gateFarads 1.5e-9
    variable drainFarads 1.0e-9

    # true when measured lies within a factor of expected, both positive
    proc within_factor {measured expected factor} {
        if {$measured <= 0 || $expected <= 0} {
            error "factor of $measured over $expected has no meaning"
        }
        expr {$measured <= $factor * $expected && $expected <= $factor * $measured}
    }

    # Every device of the schematic by lower-case instance name: its drain,
    # gate and source nets (upper case), model, W and L
    proc devices {} {
        variable root
        set channel [open [file join $root cells egstm_sa_1 egstm_sa_1.spice]]
        set text [read $channel]
        close $channel
        set result {}
        foreach line [split $text \n] {
            if {![regexp -nocase {^X\S+\s} $line]} {
                continue
            }
            if {![regexp -nocase {^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+(sg13_lv_[np]mos)\s.*\mw=(\S+)\s+l=(\S+)} \
                    $line -> name drain gate source model w l]} {
                error "schematic line unreadable: $line"
            }
            dict set result [string tolower $name] [dict create \
                drain [string toupper $drain] gate [string toupper $gate] \
                source [string toupper $source] model $model w [metres $w] l [metres $l]]
        }
        foreach name {xn1a xn1b xn2 xn3 xn4 xn5 xp6} {
            if {![dict exists $result $name]} {
                error "schematic has no $name"
            }
        }
        return $result
    }

    # total width of gates on net, and of drains or sources on it
    proc widths {devices net} {
        set gates 0.0
        set diffusions 0.0
        dict for {name device} $devices {
            if {[dict get $device gate] eq $net} {
                set gates [expr {$gates + [dict get $device w]}]
            }
            foreach side {drain source} {
                if {[dict get $device $side] eq $net} {
                    set diffusions [expr {$diffusions + [dict get $device w]}]
                }
            }
        }
        list $gates $diffusions
    }

    # hand capacitance of a net from its widths
    proc net_farads {devices net} {
        variable gateFarads
        variable drainFarads
        lassign [widths $devices $net] gates diffusions
        expr {$gates * $gateFarads + $diffusions * $drainFarads}
    }

    # Runs deck lines in their own folder under build/tests with the kit's
    # tt models, the kit's cells and the schematic, after extra lines of
    # its own. Returns ngspice's output.
    proc run_deck {name deck extra} {
        variable root
        variable scratch
        # the bench prints "errors = N", so only whole words count
        set fatal {(\merror\M|\mfailed\M|aborted|too small)}
        set schematic ".include [file join $root cells egstm_sa_1 egstm_sa_1.spice]"
        runDeck [file join $scratch $name] $deck [list $schematic {*}$extra] {} $fatal
    }

    proc lines {file} {
        set channel [open $file]
        set text [read $channel]
        close $channel
        split $text \n
    }

    # a deck from tests/cases/second; returns its folder
    proc simulate {case {params {}}} {
        variable root
        variable scratch
        set extra {}
        dict for {name value} $params {
            lappend extra ".param $name=$value"
        }
        run_deck $case [lines [file join $root tests cases second $case.sp]] $extra
        file join $scratch $case
    }

    # The sa_1 bench itself, with the device under test fed through the
    # planted offset of sa_1_plant.sp. Returns ngspice's output.
    proc planted {name against fixed {common 0}} {
        variable root
        set deck {}
        set found 0
        foreach line [lines [file join $root benches sa_1.sp]] {
            if {[regexp -nocase {^xdut\s+q\s+qn\s+clk\s+d\s+dn\s+(.*)$} $line -> rest]} {
                set line "xdut q qn clk d_dut dn_dut $rest"
                incr found
            }
            lappend deck $line
        }
        if {$found != 1} {
            error "benches/sa_1.sp has $found lines \"xdut q qn clk d dn ...\", expected one"
        }
        set plant [lines [file join $root tests cases second sa_1_plant.sp]]
        run_deck $name $deck [list ".param against=$against fixed=$fixed common=$common" {*}$plant]
    }

    # errors, decision_ps and the two decision times in ps from a bench log
    proc decided {log} {
        set times {}
        foreach name {t_first t_second} {
            if {![regexp -line "^$name\\s+=\\s+(\\S+)" $log -> value] || ![string is double -strict $value]} {
                error "$name missing or unreadable in the deck's output"
            }
            lappend times [expr {1e12 * $value}]
        }
        list [printed $log errors] [printed $log decision_ps] {*}$times
    }

    # Time in ps from each CLK rise through vdd/2 to the first sense node
    # falling through vdd/2, and the larger of the two
    proc decisions {table} {
        variable vdd
        set half [expr {$vdd / 2}]
        set times [dict get $table time]
        set lower {}
        foreach s [dict get $table v(xdut.s)] sn [dict get $table v(xdut.sn)] {
            lappend lower [expr {min($s, $sn)}]
        }
        set result {}
        set start 0
        foreach decision {first second} {
            set edge [crossing $times [dict get $table v(clk)] $half rise $start]
            set start [crossing $times [dict get $table v(clk)] $half fall $edge]
            set sensed [crossing $times $lower $half fall $edge]
            if {$sensed > $start} {
                error "no $decision decision while CLK was high"
            }
            lappend result [expr {($sensed - $edge) * 1e12}]
        }
        lappend result [expr {max([lindex $result 0], [lindex $result 1])}]
    }

    proc second_decision_ps {} {
        variable secondDecision
        if {![info exists secondDecision]} {
            set folder [simulate sa_1_decision]
            set secondDecision [lindex [decisions [waveform [file join $folder sa_1_decision.txt]]] end]
        }
        return $secondDecision
    }

    # CLK at the pin after 1.9 ns: high time and worst 10-90 edge of the
    # full pulse in ps, Q and QN before the trial pulse, and the least Q
    # and greatest QN from 3.5 ns on
    proc pulse_result {table} {
        variable vdd
        set times [dict get $table time]
        set clock [dict get $table v(clk)]
        set up [crossing $times $clock [expr {$vdd / 2}] rise 1.9e-9]
        set down [crossing $times $clock [expr {$vdd / 2}] fall $up]
        set low [expr {0.1 * $vdd}]
        set high [expr {0.9 * $vdd}]
        set rise [expr {[crossing $times $clock $high rise] - [crossing $times $clock $low rise]}]
        set fall [expr {[crossing $times $clock $low fall] - [crossing $times $clock $high fall]}]
        set result [dict create high_ps [expr {($down - $up) * 1e12}] \
            slew_ps [expr {max($rise, $fall) * 1e12}]]
        set leastQ Inf
        set mostQn -Inf
        foreach time $times q [dict get $table v(q)] qn [dict get $table v(qn)] {
            if {$time <= 1.95e-9} {
                dict set result q_before $q
                dict set result qn_before $qn
            }
            if {$time >= 3.5e-9} {
                set leastQ [expr {min($leastQ, $q)}]
                set mostQn [expr {max($mostQn, $qn)}]
            }
        }
        if {$leastQ == Inf} {
            error "no samples after 3.5 ns"
        }
        dict set result q_after $leastQ
        dict set result qn_after $mostQn
    }

    # Q at 1 and QN at 0 within 10% of the rails, or the reverse
    proc rails {q qn value} {
        variable vdd
        if {$value} {
            expr {$q >= 0.9 * $vdd && $qn <= 0.1 * $vdd}
        } else {
            expr {$q <= 0.1 * $vdd && $qn >= 0.9 * $vdd}
        }
    }

    proc pulse_trial {width} {
        set folder [simulate sa_1_pulse [dict create width $width]]
        pulse_result [waveform [file join $folder sa_1_pulse.txt]]
    }

    # Second simulation with CLK high for target ps at the pin. The buffer
    # narrows a short pulse by an amount that changes with its width, so
    # the input width is found by the secant method.
    proc pulse_at {target} {
        set points {}
        set width [expr {($target + 10) * 1e-12}]
        foreach step {1 2 3 4 5 6} {
            set result [pulse_trial $width]
            set high [dict get $result high_ps]
            if {abs($high - $target) <= 0.5} {
                return $result
            }
            lappend points $width $high
            if {$step == 1} {
                set width [expr {$width + ($target - $high) * 1e-12}]
                continue
            }
            lassign [lrange $points end-3 end] width0 high0 width1 high1
            if {$high1 == $high0} {
                error "CLK high time at the pin does not follow the buffer input"
            }
            set width [expr {$width1 + ($target - $high1) * ($width1 - $width0) / ($high1 - $high0)}]
        }
        error "CLK high time at the pin did not reach $target ps: $points"
    }

    # Hand: the foot current splits between the sides while S and SN fall
    # together, so a sense node reaches vdd/2 after C_S (vdd/2) / (I/2),
    # with I the stack current averaged over that fall by Simpson's rule.
    proc hand_ps {} {
        variable root
        variable vdd
        set devices [devices]
        set params {}
        dict for {name device} $devices {
            lappend params ".param ${name}_w=[dict get $device w] ${name}_l=[dict get $device l]"
        }
        set log [run_deck sa_1_hand [lines [file join $root tests cases second sa_1_hand.sp]] $params]
        set top [printed $log stack_top_ua]
        set mid [printed $log stack_mid_ua]
        set low [printed $log stack_low_ua]
        set amps [expr {($top + 4 * $mid + $low) / 6 * 1e-6}]
        set decide [expr {[net_farads $devices S] * $vdd / 2 / ($amps / 2) * 1e12}]

        # CLK must then stay high while SET rises to vdd/2, C_SET (vdd/2)
        # over the pull-up current
        set rise [expr {[net_farads $devices SET] * $vdd / 2 / ([printed $log pullup_ua] * 1e-6) * 1e12}]
        list $decide [expr {$decide + $rise}]
    }

    # without mismatch, as the second simulations are
    proc bench {name} {
        variable root
        signoffSim $root $name
    }

    # Synthetic wrdata table at 10 ps steps, CLK high from 100 to 400 ps and
    # from 600 to 900 ps. S falls first steps after the first rise, and SN
    # second steps after the second.
    proc sample {first second} {
        set table [dict create time {} v(clk) {} v(xdut.s) {} v(xdut.sn) {}]
        for {set step 0} {$step <= 100} {incr step} {
            dict lappend table time [expr {$step * 1e-11}]
            set high [expr {($step >= 10 && $step < 40) || ($step >= 60 && $step < 90)}]
            dict lappend table v(clk) [expr {$high ? 1.2 : 0}]
            set lowS [expr {$step >= 10 + $first && $step < 40}]
            set lowSn [expr {$step >= 60 + $second && $step < 90}]
            dict lappend table v(xdut.s) [expr {$lowS ? 0 : 1.2}]
            dict lappend table v(xdut.sn) [expr {$lowSn ? 0 : 1.2}]
        }
        return $table
    }

    # value at time of a piecewise-linear list of time and value pairs
    proc pwl_at {points time} {
        foreach {time1 value1} $points {
            if {$time <= $time1} {
                if {![info exists time0] || $time1 == $time0} {
                    return $value1
                }
                return [expr {$value0 + ($value1 - $value0) * ($time - $time0) / ($time1 - $time0)}]
            }
            set time0 $time1
            set value0 $value1
        }
        return $value0
    }

    # Synthetic pulse deck table at 10 ps steps to stop: the full CLK pulse
    # from 100 ps with the edges given, a 100 ps trial pulse from 2 ns, and
    # Q rising at 2.2 ns with a dip to 1 V at 3.6 ns while QN bumps to 0.2 V
    proc pulse_sample {rise fall stop} {
        set clock [list 0 0 100e-12 0 [expr {100e-12 + $rise}] 1.2 1100e-12 1.2 \
            [expr {1100e-12 + $fall}] 0 2000e-12 0 2010e-12 1.2 2100e-12 1.2 2110e-12 0]
        set q {0 0 2200e-12 0 2300e-12 1.2 3590e-12 1.2 3600e-12 1.0 3610e-12 1.2}
        set qn {0 1.2 2200e-12 1.2 2300e-12 0 3690e-12 0 3700e-12 0.2 3710e-12 0}
        set table [dict create time {} v(clk) {} v(q) {} v(qn) {}]
        for {set step 0} {$step * 10e-12 <= $stop + 1e-15} {incr step} {
            set time [expr {$step * 10e-12}]
            dict lappend table time $time
            foreach name {v(clk) v(q) v(qn)} points [list $clock $q $qn] {
                dict lappend table $name [pwl_at $points $time]
            }
        }
        return $table
    }

    test sa_1_hand-1 {decision time matches the second simulation} -body {
        agrees [figure [bench sa_1] decision_ps] [second_decision_ps] 0.03
    } -result 1

    test sa_1_hand-2 {bench copy counts no error clean and two against a 200 mV offset} -body {
        list [printed [planted clean 0 0] errors] [printed [planted against 0.2 0] errors]
    } -result {0 2}

    test sa_1_hand-3 {inputs pulled to ground decide nothing and count two errors} -body {
        set log [planted grounded 0 0 1.2]
        list [printed $log errors] [catch {printed $log decision_ps}]
    } -result {2 1}

    # With no input at all, a bias of under 1 mV towards the value already
    # held decides both times, so only the first decision goes wrong.
    test sa_1_hand-4 {an offset cancelling the input is never two right decisions} -body {
        expr {[printed [planted cancelled 0.12 0] errors] >= 1}
    } -result 1

    test sa_1_hand-5 {a fixed offset fails one decision and slows it, either sign} -body {
        set result {}
        foreach name {lowered raised} fixed {0.2 -0.2} {
            lassign [decided [planted $name 0 $fixed]] errors decision first second
            lappend result $errors [expr {$first > $second}] \
                [agrees $decision [expr {max($first, $second)}] 0.001]
        }
        return $result
    } -result {1 1 1 1 0 1}

    test sa_1_hand-6 {CLK high 15% longer than the figure stores the new value} -body {
        set result [pulse_at [expr {1.15 * [figure [bench sa_1_clk] clk_high_ps]}]]
        list [rails [dict get $result q_before] [dict get $result qn_before] 0] \
            [rails [dict get $result q_after] [dict get $result qn_after] 1]
    } -result {1 1}

    test sa_1_hand-7 {CLK high 15% shorter than the figure keeps the old value} -body {
        set result [pulse_at [expr {0.85 * [figure [bench sa_1_clk] clk_high_ps]}]]
        list [rails [dict get $result q_before] [dict get $result qn_before] 0] \
            [rails [dict get $result q_after] [dict get $result qn_after] 0]
    } -result {1 1}

    test sa_1_hand-8 {CLK slew at the pin matches the second simulation} -body {
        agrees [figure [bench sa_1_clk] clk_slew_ps] [dict get [pulse_trial 200e-12] slew_ps] 0.03
    } -result 1

    test sa_1_hand-9 {decision time within a factor 2 of the hand estimate} -body {
        within_factor [figure [bench sa_1] decision_ps] [lindex [hand_ps] 0] 2
    } -result 1

    test sa_1_hand-10 {least CLK high time within a factor 2 of the hand estimate} -body {
        within_factor [figure [bench sa_1_clk] clk_high_ps] [lindex [hand_ps] 1] 2
    } -result 1

    test sa_1_hand-11 {tolerances just past their limits} -body {
        list [agrees 103.1 100.0 0.03] [agrees 96.9 100.0 0.03] [agrees 102.9 100.0 0.03] \
            [within_factor 201.0 100.0 2] [within_factor 49.0 100.0 2] \
            [within_factor 199.0 100.0 2] [within_factor 51.0 100.0 2] \
            [rails 1.07 0.13 1] [rails 1.09 0.11 1] [rails 1.09 0.11 0] [rails 0.11 1.09 0]
    } -result {0 0 1 0 0 1 1 0 1 0 1}

    test sa_1_hand-12 {pulse figures take the slower edge either way, least Q and greatest QN} -body {
        set result {}
        foreach rise {50e-12 30e-12} fall {30e-12 50e-12} {
            set figures [pulse_result [pulse_sample $rise $fall 4e-9]]
            foreach name {slew_ps high_ps q_after qn_after q_before} {
                lappend result [format %.1f [dict get $figures $name]]
            }
        }
        return $result
    } -result {40.0 100.0 1.0 0.2 0.0 40.0 100.0 1.0 0.2 0.0}

    test sa_1_hand-13 {the larger decision is taken in either order} -body {
        lmap value [concat [decisions [sample 5 2]] [decisions [sample 2 5]]] {format %.0f $value}
    } -result {50 20 50 20 50 50}

    test sa_1_hand-14 {a missing or garbled figure or waveform is an error} -body {
        variable scratch
        file mkdir $scratch
        set file [file join $scratch garbled.txt]
        set channel [open $file w]
        puts $channel "time v(clk) v(xdut.s) v(xdut.sn)\n0 0 1.2 1.2\n1e-11 1.2 1.2"
        close $channel
        list [catch {figure "sa_1 tt: errors=0" decision_ps}] \
            [catch {figure "sa_1 tt: decision_ps=nan" decision_ps}] \
            [catch {printed "errors = \ndecision_ps = 61.2" errors}] \
            [catch {printed "errors = 1.5.2" errors}] \
            [catch {within_factor 0 100.0 2}] \
            [catch {waveform $file}] \
            [catch {decisions [sample 35 2]}] \
            [catch {decisions [sample 2 35]}] \
            [catch {pulse_result [pulse_sample 50e-12 30e-12 3.4e-9]}] \
            [catch {pulse_result [pulse_sample 50e-12 30e-12 1.9e-9]}] \
            [printed "errors = 0\ndecision_ps = 61.2" decision_ps]
    } -result {1 1 1 1 1 1 1 1 1 1 61.2}
}

cleanupTests
