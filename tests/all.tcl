# Runs every tests/*.test file in its own tclsh and sums the results
#
# A skipped test, a file that stops before tcltest's summary, a file that
# exits non-zero and a file with no tests all count as failures.

set testsDir [file dirname [file normalize [info script]]]
cd [file dirname $testsDir]

set passed 0
set failed 0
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

puts "$passed passed, $failed failed"
exit [expr {$failed ? 1 : 0}]
