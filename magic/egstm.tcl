# egstm layout procs, sourced by Magic with the kit's magicrc

namespace eval egstm {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

source [file join $egstm::root spec template.tcl]
source [file join $egstm::root magic paint.tcl]
source [file join $egstm::root magic row.tcl]
source [file join $egstm::root magic devices.tcl]
source [file join $egstm::root magic gds.tcl]
source [file join $egstm::root magic build.tcl]
source [file join $egstm::root magic array.tcl]

# Batch entry: magic -dnull -noconsole -rcfile <kit magicrc> magic/egstm.tcl, with EGSTM_CELL set
if {[info exists ::env(EGSTM_CELL)]} {
    if {[catch {egstm::build $::env(EGSTM_CELL)} message]} {
        puts stderr "egstm build $::env(EGSTM_CELL): $message"
        exit 1
    }
    quit -noprompt
}

# Batch entry for an array: EGSTM_ARRAY names it, EGSTM_MCML lists the MCML cells
if {[info exists ::env(EGSTM_ARRAY)]} {
    set name $::env(EGSTM_ARRAY)
    set source [file join cells $name $name.tcl]
    if {[catch {
        source [file join $egstm::root $source]
        egstm::array_build $name [egstm::rows_$name $::env(EGSTM_MCML)] $source
    } message]} {
        puts stderr "egstm array $name: $message"
        exit 1
    }
    quit -noprompt
}
