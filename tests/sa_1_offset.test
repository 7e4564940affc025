# egstm_sa_1 offset over mismatch at the slow corner

package require tcltest
namespace import ::tcltest::*

# Sign-off draws the 30 mismatch samples of row sa_1_offset at tt alone, so
# we run the same bench and samples at ss through signoff sim.
namespace eval sa_1_offset {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    proc run {corner} {
        variable root
        set here [pwd]
        cd $root
        try {
            set status [catch {exec signoff sim signoff/egstm.toml sa_1 --corner $corner --samples 30 2>@1} log]
        } finally {
            cd $here
        }
        if {$status} {
            error "signoff sim failed: $log"
        }
        return $log
    }

    # "row sa_1_offset, met: ... ; 30 values from A to B"
    proc verdict {log} {
        if {![regexp -line {^row sa_1_offset, (\w+): .*; (\d+) values from (\S+) to (\S+)$} $log -> word count low high]} {
            error "no sa_1_offset row in the output"
        }
        return [list $word $count $low $high]
    }

    test sa_1_offset-1 {the verdict line is read, and a missed row reads as missed} -body {
        list [verdict "row sa_1_offset, met: 0 (at most 0) at ss sample 1; 30 values from 0 to 0"] \
            [verdict "row sa_1_offset, missed: 1 (at most 0) at ss sample 7; 30 values from 0 to 1"]
    } -result {{met 30 0 0} {missed 30 0 1}}

    test sa_1_offset-2 {output with no row line fails} -body {
        verdict "sa_1 ss: errors=0"
    } -returnCodes error -result {no sa_1_offset row in the output}

    test sa_1_offset-3 {no wrong decision on 120 mV over 30 samples at ss} -body {
        verdict [run ss]
    } -result {met 30 0 0}

    cleanupTests
}
namespace delete sa_1_offset
