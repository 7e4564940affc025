# tests/all.tcl on small test folders of its own

package require tcltest
namespace import ::tcltest::*

namespace eval runner {
    variable runner [file join [file dirname [file normalize [info script]]] all.tcl]

    proc test_file {body} {
        return "package require tcltest\nnamespace import ::tcltest::*\n$body\ncleanupTests\n"
    }

    # Write FILE CONTENT pairs into a new folder, run the runner on it
    proc run {files} {
        variable runner
        set folder [makeDirectory runner_case_[incr ::runner::count]]
        foreach {name content} $files {
            set channel [open [file join $folder $name] w]
            puts -nonewline $channel $content
            close $channel
        }
        set status [catch {exec [info nameofexecutable] $runner $folder 2>@1} output]
        regsub {\n?child process exited abnormally$} $output {} output
        removeDirectory runner_case_$::runner::count
        return [list $status [lindex [split [string trim $output] \n] end] $output]
    }

    variable count 0
    variable pass [test_file {test a-1 {} -body {expr 1} -result 1}]
    variable fail [test_file {test b-1 {} -body {expr 1} -result 2}]
    variable skip [test_file {test c-1 {} -constraints knownBug -body {expr 1} -result 1}]
}

test runner-1 {a failure is counted and fails the run} -body {
    lrange [runner::run [list a.test $runner::pass b.test $runner::fail]] 0 1
} -result {1 {1 passed, 1 failed}}

test runner-2 {a listed miss is named and not counted} -body {
    set result [runner::run [list a.test $runner::pass b.test $runner::fail \
        misses "b.test b-1 the reason\n"]]
    list [lrange $result 0 1] [string match "*listed miss b-1: the reason*" [lindex $result 2]]
} -result {{0 {1 passed, 0 failed}} 1}

test runner-3 {a listed miss that passes fails the run} -body {
    lrange [runner::run [list a.test $runner::pass misses "a.test a-1 the reason\n"]] 0 1
} -result {1 {1 passed, 1 failed}}

test runner-4 {a miss listed for the wrong case does not hide a failure} -body {
    lrange [runner::run [list b.test $runner::fail misses "b.test b-2 the reason\n"]] 0 1
} -result {1 {0 passed, 2 failed}}

test runner-5 {a garbled misses line fails} -body {
    lindex [runner::run [list a.test $runner::pass misses "a.test\n"]] 0
} -result 1

test runner-6 {a skipped test counts as failed} -body {
    lrange [runner::run [list c.test $runner::skip]] 0 1
} -result {1 {0 passed, 1 failed}}

test runner-7 {a file that dies before its summary fails} -body {
    lrange [runner::run [list d.test "error broken\n"]] 0 1
} -result {1 {0 passed, 1 failed}}

test runner-8 {an empty folder fails} -body {
    lrange [runner::run {}] 0 1
} -result {1 {0 passed, 1 failed}}

test runner-9 {a miss listed for a file that is not there fails} -body {
    lrange [runner::run [list a.test $runner::pass misses "gone.test g-1 the reason\n"]] 0 1
} -result {1 {1 passed, 1 failed}}

cleanupTests
