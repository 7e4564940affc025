# Tests of checks/template.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set testsDir [file dirname [file normalize [info script]]]
set root [file dirname $testsDir]
set casesDir [file join $testsDir cases template]
set check [file join $root checks template.tcl]
source [file join $casesDir gds_writer.tcl]
source [file join $casesDir cells.tcl]
source [file join $casesDir cases.tcl]

set scratch [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set work [file join $scratch egstm-template-[pid]]
file delete -force $work
file mkdir $work

# Running the check
proc runCheck {arguments {script ""}} {
    if {$script eq ""} {
        set script $::check
    }
    set status [catch {exec [info nameofexecutable] $script {*}$arguments 2>@1} output options]
    set code 0
    if {$status} {
        set errorCode [dict get $options -errorcode]
        if {[lindex $errorCode 0] ne "CHILDSTATUS"} {
            error $output
        }
        set code [lindex $errorCode 2]

        # exec appends this line to the output of a child with a non-zero exit
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $code $output]
}

# PASS or FAIL when the findings are exactly those expected, otherwise what differs
proc verdict {cell result expected} {
    lassign $result code output
    set prefix "template $cell: "
    set lines [split [string trimright $output \n] \n]
    set findings {}
    foreach line [lrange $lines 0 end-1] {
        if {![string match "$prefix*" $line]} {
            return "stray line: $line"
        }
        lappend findings [string range $line [string length $prefix] end]
    }
    if {[llength $findings]} {
        set lastLine "${prefix}FAIL ([llength $findings] findings)"
        set exitCode 1
    } else {
        set lastLine "${prefix}PASS"
        set exitCode 0
    }
    if {[lindex $lines end] ne $lastLine} {
        return "last line \"[lindex $lines end]\", expected \"$lastLine\""
    }
    if {$code != $exitCode} {
        return "exit code $code after \"$lastLine\""
    }

    set problems {}
    foreach finding $findings {
        if {![matchesAny $finding $expected]} {
            lappend problems "unexpected finding: $finding"
        }
    }
    foreach pattern $expected {
        set hit 0
        foreach finding $findings {
            if {[string match $pattern $finding]} {
                set hit 1
            }
        }
        if {!$hit} {
            lappend problems "missing finding: $pattern"
        }
    }
    if {[llength $problems]} {
        return [join $problems \n]
    }
    return [expr {[llength $findings] ? "FAIL" : "PASS"}]
}

proc matchesAny {finding patterns} {
    foreach pattern $patterns {
        if {[string match $pattern $finding]} {
            return 1
        }
    }
    return 0
}

# Building a case
proc editShapes {shapes edits} {
    foreach edit $edits {
        lassign $edit operation name element
        set exists [dict exists $shapes $name]
        switch -- $operation {
            set {
                if {!$exists} {
                    error "no shape $name to set"
                }
                dict set shapes $name $element
            }
            add {
                if {$exists} {
                    error "shape $name already exists"
                }
                dict set shapes $name $element
            }
            first {
                if {$exists} {
                    error "shape $name already exists"
                }
                set shapes [dict merge [dict create $name $element] $shapes]
            }
            drop {
                if {!$exists} {
                    error "no shape $name to drop"
                }
                dict unset shapes $name
            }
            default {
                error "unknown edit $operation"
            }
        }
    }
    return $shapes
}

proc editLef {text pairs} {
    foreach {old new} $pairs {
        if {[string first $old $text] < 0} {
            error "LEF edit \"$old\" does not occur"
        }
        set text [string map [list $old $new] $text]
    }
    return $text
}

proc writeTemplate {folder changes} {
    set reader [interp create]
    $reader eval [list source [file join $::root spec template.tcl]]
    set spec [$reader eval {set ::egstm::template}]
    interp delete $reader
    foreach {key value} $changes {
        if {$key eq "remove"} {
            foreach name $value {
                dict unset spec $name
            }
        } else {
            dict set spec $key $value
        }
    }
    file mkdir [file join $folder checks] [file join $folder spec]
    file copy -force $::check [file join $folder checks template.tcl]
    set channel [open [file join $folder spec template.tcl] w]
    puts $channel "namespace eval egstm \{\n    variable template [list $spec]\n\}"
    close $channel
    return [file join $folder checks template.tcl]
}

proc readFile {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc writeFile {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc runCase {name} {
    set case [dict get $::cases $name]
    foreach key [dict keys $case] {
        if {$key ni {base edits others othersFirst lef lefText template unit flags gdsName findings}} {
            error "case $name has unknown key $key"
        }
    }
    set base [dict get $::cells [dict get $case base]]
    set cell [dict get $base cell]
    set folder [file join $::work $name]
    file mkdir $folder

    # Layout
    set edits [expr {[dict exists $case edits] ? [dict get $case edits] : {}}]
    set shapes [editShapes [dict get $base shapes] $edits]
    set gdsName [expr {[dict exists $case gdsName] ? [dict get $case gdsName] : $cell}]
    set others [expr {[dict exists $case others] ? [dict get $case others] : {}}]
    set structures [list $gdsName [dict values $shapes]]
    if {[dict exists $case othersFirst] && [dict get $case othersFirst]} {
        set structures [concat $others $structures]
    } else {
        set structures [concat $structures $others]
    }
    set unit [expr {[dict exists $case unit] ? [dict get $case unit] : 1}]
    set gds [file join $folder $cell.gds]
    gdsWriter::write $gds $structures $unit

    # LEF
    if {[dict exists $case lefText]} {
        set text [dict get $case lefText]
    } else {
        set text [readFile [file join $::casesDir [dict get $base lef]]]
        if {[dict exists $case lef]} {
            set text [editLef $text [dict get $case lef]]
        }
    }
    set lef [file join $folder $cell.lef]
    writeFile $lef $text

    # Template and flags
    set script ""
    if {[dict exists $case template]} {
        set script [writeTemplate [file join $folder tree] [dict get $case template]]
    }
    set flags [expr {[dict exists $case flags] ? [dict get $case flags] : [dict get $base flags]}]
    set expected [expr {[dict exists $case findings] ? [dict get $case findings] : {}}]
    return [verdict $cell [runCheck [list $cell $gds $lef {*}$flags] $script] $expected]
}

# Table of cases
dict for {name case} $cases {
    set expected [expr {[dict exists $case findings] && [llength [dict get $case findings]] ? "FAIL" : "PASS"}]
    test template-$name "template check, case $name" -body [list runCase $name] -result $expected
}

# Files built once for the tests below
set mcml [dict get $cells mcml]
set mcmlCell [dict get $mcml cell]
set mcmlLef [file join $casesDir [dict get $mcml lef]]
set mcmlGds [file join $work base.gds]
gdsWriter::write $mcmlGds [list $mcmlCell [dict values [dict get $mcml shapes]]]
set channel [open $mcmlGds rb]
set mcmlBytes [read $channel]
close $channel

proc writeGdsBytes {name bytes} {
    set path [file join $::work $name.gds]
    set channel [open $path wb]
    puts -nonewline $channel $bytes
    close $channel
    return $path
}

# Byte offset of the first record of a type
proc recordAt {bytes wanted} {
    set position 0
    while {$position < [string length $bytes]} {
        binary scan $bytes @${position}Sucu length type
        if {$type == $wanted} {
            return $position
        }
        incr position $length
    }
    error "no record of type $wanted"
}

proc checkBytes {bytes expected} {
    set gds [writeGdsBytes garbled $bytes]
    return [verdict $::mcmlCell [runCheck [list $::mcmlCell $gds $::mcmlLef --mcml]] $expected]
}

test template-base-file "the base file written for the byte tests passes" -body {
    checkBytes $mcmlBytes {}
} -result PASS

# Missing and garbled input
test template-usage "the check refuses a wrong number of arguments" -body {
    lassign [runCheck [list $mcmlCell $mcmlGds]] code output
    list $code [string match "usage: *" $output]
} -result {2 1}

test template-gds-missing "a missing GDS fails" -body {
    verdict $mcmlCell [runCheck [list $mcmlCell [file join $work none.gds] $mcmlLef --mcml]] \
        {{layout: */none.gds not found}}
} -result FAIL

test template-lef-missing "a missing LEF fails" -body {
    verdict $mcmlCell [runCheck [list $mcmlCell $mcmlGds [file join $work none.lef] --mcml]] \
        {{LEF: */none.lef not found}}
} -result FAIL

test template-gds-empty "an empty GDS fails" -body {
    checkBytes "" {{layout: * is empty or not a GDS stream}}
} -result FAIL

test template-gds-text "a text file in place of the GDS fails" -body {
    checkBytes "not a stream\n" {{layout: bad record length 28271 at byte 0}}
} -result FAIL

test template-gds-no-header "a GDS without its HEADER record fails" -body {
    checkBytes [string range $mcmlBytes 6 end] {{layout: * does not start with a GDS HEADER record}}
} -result FAIL

test template-gds-truncated "a GDS cut inside a record fails" -body {
    set position [recordAt $mcmlBytes 0x10]
    checkBytes [string range $mcmlBytes 0 [expr {$position + 9}]] \
        [list "layout: record at byte $position runs past the end of the file"]
} -result FAIL

test template-gds-no-endlib "a GDS cut before ENDLIB fails" -body {
    checkBytes [string range $mcmlBytes 0 end-4] {{layout: * ends without ENDLIB}}
} -result FAIL

test template-gds-odd-length "a record of odd length fails" -body {
    checkBytes [binary format S 7][string range $mcmlBytes 2 end] {{layout: bad record length 7 at byte 0}}
} -result FAIL

test template-gds-short-xy "an XY record two bytes short fails" -body {
    set position [recordAt $mcmlBytes 0x10]
    binary scan $mcmlBytes @${position}Su length
    checkBytes [string replace $mcmlBytes $position [expr {$position + 1}] [binary format S [expr {$length - 2}]]] \
        [list "layout: bad XY record at byte $position"]
} -result FAIL

test template-gds-empty-layer "a LAYER record without its number fails" -body {
    set position [recordAt $mcmlBytes 0x0d]
    checkBytes [string replace $mcmlBytes $position [expr {$position + 5}] [binary format Scc 4 0x0d 2]] \
        [list "layout: bad LAYER record at byte $position"]
} -result FAIL

test template-gds-unknown-record "an unknown record type fails" -body {
    set header [string range $mcmlBytes 0 5]
    checkBytes $header[gdsWriter::record 0x60 0][string range $mcmlBytes 6 end] \
        {{layout: unknown record type 96 at byte 6}}
} -result FAIL

test template-gds-no-units "a GDS without UNITS fails" -body {
    set position [recordAt $mcmlBytes 0x03]
    checkBytes [string replace $mcmlBytes $position [expr {$position + 19}]] \
        {{layout: * has no UNITS record}}
} -result FAIL

test template-gds-quarter-nm "a database unit that is not a whole nm fails" -body {
    set position [recordAt $mcmlBytes 0x03]
    set units [gdsWriter::record 0x03 5 [gdsWriter::real8 0.00025][gdsWriter::real8 2.5e-10]]
    checkBytes [string replace $mcmlBytes $position [expr {$position + 19}] $units] \
        {{layout: database unit of 2.5e-10 m is not a whole number of nm}}
} -result FAIL

test template-gds-element-without-xy "an element without XY fails" -body {
    set element [gdsWriter::record 0x08 0][gdsWriter::record 0x0d 2 [binary format S 8]]
    append element [gdsWriter::record 0x0e 2 [binary format S 0]][gdsWriter::record 0x11 0]
    set gds [file join $work no-xy.gds]
    gdsWriter::write $gds [list $mcmlCell [concat [dict values [dict get $mcml shapes]] [list [list raw $element]]]]
    verdict $mcmlCell [runCheck [list $mcmlCell $gds $mcmlLef --mcml]] {{layout: element without XY ends at byte *}}
} -result FAIL

test template-spec-missing "a tree without spec/template.tcl fails" -body {
    set folder [file join $work no-spec]
    file mkdir [file join $folder checks]
    file copy -force $check [file join $folder checks template.tcl]
    verdict $mcmlCell [runCheck [list $mcmlCell $mcmlGds $mcmlLef --mcml] [file join $folder checks template.tcl]] \
        {{template: template */spec/template.tcl not found}}
} -result FAIL

test template-spec-garbled "a template that does not parse fails" -body {
    set script [writeTemplate [file join $work garbled-spec] {}]
    writeFile [file join $work garbled-spec spec template.tcl] "namespace eval egstm \{\n    variable template \{height 3.78\n"
    verdict $mcmlCell [runCheck [list $mcmlCell $mcmlGds $mcmlLef --mcml] $script] {{template: missing close-brace}}
} -result FAIL

# A cell drawn and written by Magic with the kit's tech
test template-magic-cell "a cell drawn by Magic's device generators and its Magic LEF pass" -body {
    set folder [file join $work magic]
    file mkdir $folder
    set rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set script "set out_dir [list $folder]\nsource [list [file join $casesDir magic_cell.tcl]]\n"
    exec magic -dnull -noconsole -rcfile $rcfile << $script >& [file join $folder magic.log]
    verdict egstm_tcase_magic [runCheck [list egstm_tcase_magic [file join $folder egstm_tcase_magic.gds] \
        [file join $folder egstm_tcase_magic.lef] --mcml]] {}
} -result PASS

# The kit's inverter, from which the row template was taken
set kitGds [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell gds sg13g2_stdcell.gds]
set kitLef [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef]

test template-kit-inverter "the kit's sg13g2_inv_1 passes as a row cell" -body {
    verdict sg13g2_inv_1 [runCheck [list sg13g2_inv_1 $kitGds $kitLef]] {}
} -result PASS

test template-kit-inverter-as-mcml "the kit's sg13g2_inv_1 fails as an MCML cell" -body {
    verdict sg13g2_inv_1 [runCheck [list sg13g2_inv_1 $kitGds $kitLef --mcml]] {
        {LEF: CLASS CORE for an MCML cell, expected BLOCK}
        {LEF: no pin TAIL for the pulse track}
        {layout Metal2 track: missing at x 0.000..1.440 y 1.160..1.360 (expected x 0.000..1.440 y 1.160..1.360)}
        {layout: no TAIL label on Metal2 within the track}
    }
} -result FAIL

file delete -force $work
cleanupTests
