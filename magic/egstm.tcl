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
