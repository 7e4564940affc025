# Tests of checks/mirror.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set testsDir [file dirname [file normalize [info script]]]
set root [file dirname $testsDir]
set casesDir [file join $testsDir cases mirror]
set check [file join $root checks mirror.tcl]
set work [file join $root build tests mirror]

# The check takes these over its options, so a caller's own must not leak in
unset -nocomplain env(SIGNOFF_NETLIST) env(SIGNOFF_DIR)

# Test layouts, drawn once
file delete -force $work
file mkdir $work
set rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
exec magic -dnull -noconsole -rcfile $rcfile << [join [list \
    [list set root $root] \
    [list set out_dir $work] \
    [list source [file join $casesDir layouts.tcl]]] \n] >& [file join $work layouts.log]

proc readFile {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Running the check: exit code, stdout and stderr
proc runMirror {cell args} {
    set errors [file join $::work stderr.txt]
    set status [catch {exec [info nameofexecutable] $::check $cell {*}$args 2> $errors} output options]
    set code 0
    if {$status} {
        set errorCode [dict get $options -errorcode]
        if {[lindex $errorCode 0] ne "CHILDSTATUS"} {
            error $output
        }
        set code [lindex $errorCode 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [dict create code $code out $output err [string trim [readFile $errors]]]
}

# A layout case with the usual window and equal sense nodes
proc runLayout {cell args} {
    set options [dict create \
        --gds [file join $::work $cell.gds] \
        --source [file join $::casesDir cells.tcl] \
        --netlist [file join $::casesDir even.spice]]
    foreach {option value} $args {
        dict set options $option $value
    }
    return [runMirror $cell {*}$options]
}

# A netlist case on the symmetric layout
proc runNetlist {name} {
    return [runLayout egstm_mirror_sym --netlist [file join $::casesDir $name.spice]]
}

# Figures of a run that passed, as a dict
proc figures {result} {
    if {[dict get $result code] != 0} {
        error "exit [dict get $result code]: [dict get $result err]"
    }
    set found [dict create]
    foreach line [split [dict get $result out] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set found $name $value
        }
    }
    return $found
}

proc figure {result name} {
    return [dict get [figures $result] $name]
}

proc near {value expected} {
    return [expr {abs($value - $expected) <= 1e-9 * max(1.0, abs($expected))}]
}

# A failure: non-zero exit, no figure on stdout, and a message on stderr
proc failure {result pattern} {
    set problems {}
    if {[dict get $result code] == 0} {
        lappend problems "exit 0"
    }
    if {[string first " = " [dict get $result out]] >= 0} {
        lappend problems "a figure was printed: [dict get $result out]"
    }
    if {![string match $pattern [dict get $result err]]} {
        lappend problems "stderr: [dict get $result err]"
    }
    return [expr {[llength $problems] ? [join $problems \n] : "failed"}]
}

# Mirror area
test mirror-symmetric "legs placed plain and flipped with a kit device report 0 um2" -body {
    dict get [runLayout egstm_mirror_sym] out
} -result [join {
    {node S: 1.7e-15 F}
    {node SN: 1.7e-15 F}
    {mirror_sym_asymmetry_um2 = 0}
    {mirror_sym_cap_mismatch_pct = 0}
} \n]

test mirror-symmetric-device "the symmetric window holds the generated transistor and its diffusion" -setup {
    set folder [file join $work device]
    file mkdir $folder
    set env(SIGNOFF_DIR) $folder
} -body {
    set code [dict get [runLayout egstm_mirror_sym] code]
    set text [readFile [file join $folder egstm_mirror_sym__mirror_plain.mag]]
    list $code [regexp -line {^<< nmos >>$} $text] [regexp -line {^<< ndiff >>$} $text] \
        [regexp -line {^<< polycont >>$} $text] [regexp -line {^<< via1 >>$} $text]
} -cleanup {
    unset -nocomplain env(SIGNOFF_DIR)
} -result {0 1 1 1 1}

# Each Metal2 of 0.40 x 0.20 keeps 0.40 - 0.005 of its width on the other's
# image, so 2 x 0.005 x 0.20 is left over
test mirror-shift "a shape moved by one 5 nm step reports exactly its hand area" -body {
    set result [runLayout egstm_mirror_shift]
    set area [figure $result mirror_shift_asymmetry_um2]
    list $area [expr {$area > 0}] [near $area [expr {2 * 0.005 * 0.20}]] \
        [regexp -line {^metal2: 0.002 um2 unmatched within x 1.195..5.005 y 2.700..2.900$} [dict get $result out]]
} -result {0.002 1 1 1}

test mirror-planted-left "a shape on the left leg alone counts once, width times height" -body {
    set result [runLayout egstm_mirror_left]
    set area [figure $result mirror_left_asymmetry_um2]
    list $area [near $area [expr {0.30 * 0.20}]] \
        [regexp -line {^metal1: 0.06 um2 unmatched within x 0.700..1.000 y 2.300..2.500$} [dict get $result out]]
} -result {0.06 1 1}

test mirror-planted-right "the same shape on the right leg gives the same area" -body {
    set left [figure [runLayout egstm_mirror_left] mirror_left_asymmetry_um2]
    set right [figure [runLayout egstm_mirror_right] mirror_right_asymmetry_um2]
    list $right [expr {$left == $right}]
} -result {0.06 1}

test mirror-outside "shapes outside the window are ignored" -body {
    figure [runLayout egstm_mirror_outside] mirror_outside_asymmetry_um2
} -result 0

# The wide window takes in the Metal1 stub (0.30 x 0.50), the part of the
# cross-over that misses its image (0.80 x 0.20) and the Metal3 that runs
# past the image of its partner (0.10 x 0.20)
test mirror-outside-wide "the same shapes count once a window takes them in" -body {
    set area [figure [runLayout egstm_mirror_outside --source [file join $casesDir wide.tcl]] \
        mirror_outside_asymmetry_um2]
    list $area [near $area [expr {0.30 * 0.50 + 0.80 * 0.20 + 0.10 * 0.20}]]
} -result {0.33 1}

# Sense node capacitance
test mirror-cap-over "sense nodes 2.02 % apart report 2.02" -body {
    figure [runNetlist over] mirror_sym_cap_mismatch_pct
} -result 2.02

test mirror-cap-over-swapped "the larger node on the other side gives the same figure" -body {
    set first [figure [runNetlist over] mirror_sym_cap_mismatch_pct]
    set second [figure [runNetlist over_swapped] mirror_sym_cap_mismatch_pct]
    list $second [expr {$first == $second}]
} -result {2.02 1}

test mirror-cap-under "sense nodes 1.98 % apart report 1.98" -body {
    figure [runNetlist under] mirror_sym_cap_mismatch_pct
} -result 1.98

# S: 1.2 + 0.3 + 0.4 + 0.15 fF, SN: 0.3 + 1.1 + 0.45 fF, with the S-SN
# coupling on both and the other subcircuit left out
test mirror-cap-hand "coupling caps count on both nodes, as summed by hand" -body {
    set result [runNetlist hand]
    set s [expr {1.2 + 0.3 + 0.4 + 0.15}]
    set sn [expr {0.3 + 1.1 + 0.45}]
    list [near [figure $result mirror_sym_cap_mismatch_pct] [expr {100 * ($s - $sn) / (($s + $sn) / 2)}]] \
        [regexp -line {^node S: 2.05e-15 F$} [dict get $result out]] \
        [regexp -line {^node SN: 1.85e-15 F$} [dict get $result out]]
} -result {1 1 1}

# S: 0.3 + 0.8 fF, SN with its piece SN__1: 0.3 + 0.5 + 0.25 fF
test mirror-cap-pieces "the pieces of a net split by resistance extraction count with it" -body {
    near [figure [runNetlist pieces] mirror_sym_cap_mismatch_pct] [expr {100 * 0.05 / 1.075}]
} -result 1

test mirror-signoff-env "SIGNOFF_NETLIST wins over the option and SIGNOFF_DIR holds the scratch files" -setup {
    set folder [file join $work signoff]
    file mkdir $folder
    set env(SIGNOFF_NETLIST) [file join $casesDir over.spice]
    set env(SIGNOFF_DIR) $folder
} -body {
    set result [runNetlist under]
    list [figure $result mirror_sym_cap_mismatch_pct] \
        [file exists [file join $folder egstm_mirror_sym__mirror_flip.mag]]
} -cleanup {
    unset -nocomplain env(SIGNOFF_NETLIST) env(SIGNOFF_DIR)
} -result {2.02 1}

# Missing and garbled input
test mirror-gds-missing "a missing GDS fails" -body {
    failure [runLayout egstm_mirror_sym --gds [file join $work none.gds]] {*layout */none.gds not found}
} -result failed

test mirror-gds-text "a text file in place of the GDS fails" -body {
    set path [file join $work text.gds]
    set channel [open $path w]
    puts $channel "not a stream"
    close $channel
    failure [runLayout egstm_mirror_sym --gds $path] {*layout */text.gds: GDS record at byte 0 is garbled}
} -result failed

test mirror-gds-truncated "a GDS cut short fails" -body {
    set channel [open [file join $work egstm_mirror_sym.gds] rb]
    set data [read $channel]
    close $channel
    set path [file join $work truncated.gds]
    set channel [open $path wb]
    puts -nonewline $channel [string range $data 0 [expr {[string length $data] / 2 - 1}]]
    close $channel
    failure [runLayout egstm_mirror_sym --gds $path] {*layout */truncated.gds:*}
} -result failed

test mirror-gds-other-cell "a GDS without the cell fails" -body {
    failure [runLayout egstm_mirror_sym --gds [file join $work egstm_mirror_left.gds]] \
        {*layout * has no structure egstm_mirror_sym}
} -result failed

test mirror-netlist-missing "a missing netlist fails" -body {
    failure [runLayout egstm_mirror_sym --netlist [file join $work none.spice]] {*netlist */none.spice not found}
} -result failed

test mirror-netlist-garbled "a capacitor value that does not parse fails" -body {
    failure [runNetlist garbled] {*unreadable capacitor line "Cw1 SN VSS 1.2e-1x5"*}
} -result failed

test mirror-netlist-lonely "a sense node with no capacitor fails" -body {
    failure [runNetlist lonely] {*no capacitor on sense node SN}
} -result failed

test mirror-window-missing "a cell file with no window fails" -body {
    failure [runLayout egstm_mirror_sym --source [file join $casesDir no_entry.tcl]] \
        {*sets no egstm::legs(egstm_mirror_sym)}
} -result failed

test mirror-window-swapped "a window with x0 right of x1 fails" -body {
    failure [runLayout egstm_mirror_sym --source [file join $casesDir swapped.tcl]] \
        {*x0 5.40 is not left of x1 0.40}
} -result failed

test mirror-window-flat "a window with y0 equal to y1 fails" -body {
    failure [runLayout egstm_mirror_sym --source [file join $casesDir flat.tcl]] \
        {*y0 3.00 is not below y1 3.00}
} -result failed

test mirror-window-no-nodes "a window without its nodes fails" -body {
    failure [runLayout egstm_mirror_sym --source [file join $casesDir no_nodes.tcl]] {*has no nodes}
} -result failed

test mirror-cell-file-missing "a missing cell file fails" -body {
    failure [runLayout egstm_mirror_sym --source [file join $work none.tcl]] {*cell file */none.tcl not found}
} -result failed

test mirror-axis-off-grid "an axis that Magic cannot place a flipped copy on fails" -body {
    failure [runLayout egstm_mirror_sym --source [file join $casesDir off_grid.tcl]] \
        {*axis is off Magic's internal grid*}
} -result failed

test mirror-usage "the check refuses an unknown option" -body {
    failure [runMirror egstm_mirror_sym --layout x.gds] {*usage: *}
} -result failed

cleanupTests
