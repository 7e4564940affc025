# Runs every tests/*.test file in its own tclsh and sums the results
#
# A skipped test, a file that stops before tcltest's summary, a file that
# exits non-zero and a file with no tests all count as failures. A case in
# tests/misses is reported by name and not counted.

set testsDir [file dirname [file normalize [info script]]]
if {[llength $argv] == 1} {
    set testsDir [file normalize [lindex $argv 0]]
}
cd [file dirname $testsDir]

# Listed misses: cases that fail today and stay in, each with its reason.
# Lines are "FILE TEST reason"; a listed case that passes is a failure,
# so the list cannot go stale.
set misses [dict create]
set missFile [file join $testsDir misses]
if {[file exists $missFile]} {
    set channel [open $missFile]
    foreach line [split [read $channel] \n] {
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S+)\s+(\S.*)$} $line -> missTest missCase reason]} {
            puts "all.tcl: unreadable line in tests/misses: $line"
            exit 1
        }
        dict set misses $missTest $missCase $reason
    }
    close $channel
}

set passed 0
set failed 0
set missed 0
set files [lsort [glob -nocomplain -directory $testsDir *.test]]
if {![llength $files]} {
    puts "all.tcl: no *.test files in $testsDir"
    incr failed
}

foreach file $files {
    set name [file tail $file]
    set status [catch {exec [info nameofexecutable] $file 2>@1} output options]
    set exitCode 0
    if {$status} {
        set errorCode [dict get $options -errorcode]
        set exitCode [expr {[lindex $errorCode 0] eq "CHILDSTATUS" ? [lindex $errorCode 2] : "none"}]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    puts $output

    regsub -all {[][{}()*+?.\\^$|]} $name {\\&} quoted
    set summaries [regexp -all -inline -line \
        "^$quoted:\\s+Total\\s+(\\d+)\\s+Passed\\s+(\\d+)\\s+Skipped\\s+(\\d+)\\s+Failed\\s+(\\d+)\\s*$" \
        $output]
    if {[llength $summaries] != 5} {
        puts "all.tcl: $name gave [expr {[llength $summaries] / 5}] tcltest summaries, expected one"
        incr failed
        continue
    }
    lassign $summaries -> total filePassed skipped fileFailed

    set failedCases {}
    foreach {-> case} [regexp -all -inline -line {^==== (\S+) FAILED$} $output] {
        lappend failedCases $case
    }
    if {[dict exists $misses $name]} {
        dict for {case reason} [dict get $misses $name] {
            if {$case in $failedCases} {
                puts "all.tcl: listed miss $case: $reason"
                incr missed
                incr fileFailed -1
            } else {
                puts "all.tcl: listed miss $case did not fail; remove it from tests/misses"
                incr failed
            }
        }
    }
    incr passed $filePassed
    incr failed [expr {$fileFailed + $skipped}]
    if {$total == 0} {
        puts "all.tcl: $name ran no tests"
        incr failed
    }
    if {$exitCode ne "0"} {
        puts "all.tcl: $name exited with status $exitCode"
        incr failed
    }
}

foreach missTest [dict keys $misses] {
    if {[file join $testsDir $missTest] ni $files} {
        puts "all.tcl: tests/misses names $missTest, which is not a test file here"
        incr failed
    }
}

if {$missed} {
    puts "$missed listed misses, not counted as failed (tests/misses)"
}
puts "$passed passed, $failed failed"
exit [expr {$failed ? 1 : 0}]
