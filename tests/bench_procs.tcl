# Procs shared by the benches' second checks: figures, tolerances and waveforms

namespace eval benchProcs {
    namespace export figure agrees metres waveform crossing printed signoffSim runDeck
}

# figures printed by signoff sim as "name=number"
proc benchProcs::figure {text name} {
    set number {[-+]?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?}
    if {![regexp "(^|\[ ,:\])${name}=($number)(,|\\s|$)" $text -> - value]} {
        error "figure $name missing or unreadable"
    }
    return $value
}

# true when measured lies within tolerance (a fraction) of expected
proc benchProcs::agrees {measured expected tolerance} {
    expr {abs($measured - $expected) <= $tolerance * abs($expected)}
}

proc benchProcs::metres {value} {
    if {![regexp {^([0-9.eE+-]+)([unm]?)$} $value -> number unit]} {
        error "size $value unreadable"
    }
    expr {$number * [dict get {u 1e-6 n 1e-9 m 1e-3 {} 1.0} $unit]}
}

# columns of an ngspice wrdata file with one scale and vector names
proc benchProcs::waveform {file} {
    set channel [open $file]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set names [lindex $lines 0]
    if {[llength $lines] < 3 || [lindex $names 0] ne "time"} {
        error "$file is not a wrdata table"
    }
    set table [dict create]
    foreach name $names {
        dict set table $name {}
    }
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != [llength $names]} {
            error "$file: short row \"$line\""
        }
        foreach name $names value $line {
            if {![string is double -strict $value]} {
                error "$file: value $value unreadable"
            }
            dict lappend table $name $value
        }
    }
    return $table
}

# first time after start where values cross level in the sense given
proc benchProcs::crossing {times values level sense {start 0}} {
    set sign [dict get {rise 1 fall -1} $sense]
    set lastTime {}
    foreach time $times value $values {
        if {$lastTime ne "" && $time >= $start
                && $sign * ($lastValue - $level) < 0 && $sign * ($value - $level) >= 0} {
            return [expr {$lastTime + ($level - $lastValue) * ($time - $lastTime) / ($value - $lastValue)}]
        }
        set lastTime $time
        set lastValue $value
    }
    error "no $sense crossing of $level after $start"
}

# a value echoed by a deck as "name = number" on a line of its own
proc benchProcs::printed {log name} {
    set number {[-+]?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?}
    if {![regexp -line "^${name} = ($number)\\s*$" $log -> value]} {
        error "deck printed no readable $name"
    }
    return $value
}

# What signoff sim prints for a bench on the schematic, without mismatch,
# run once a bench and corner. A missed limit exits non-zero, yet its
# figures still count here.
proc benchProcs::signoffSim {root name {corner tt}} {
    variable runs
    if {![info exists runs($name,$corner)]} {
        set here [pwd]
        cd $root
        try {
            catch {exec signoff sim signoff/egstm.toml $name --schematic --corner $corner --samples 0 2>@1} runs($name,$corner)
        } finally {
            cd $here
        }
    }
    return $runs($name,$corner)
}

# Runs deck lines in a fresh folder with the kit's tt models and cells,
# one thread, with header after the title line and files (name text ...)
# beside the deck. Returns ngspice's output. An output line that matches
# fatal (by default an error or a failed measure) fails the run.
proc benchProcs::runDeck {folder lines {header {}} {files {}} {fatal {(error|failed)}}} {
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
    set models [file join $kit libs.tech ngspice]
    file delete -force $folder
    file mkdir $folder
    foreach {name text} $files {
        set channel [open [file join $folder $name] w]
        puts $channel $text
        close $channel
    }

    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    foreach osdi {psp103 psp103_nqs r3_cmc mosvar} {
        puts $channel "osdi '[file join $models osdi $osdi.osdi]'"
    }
    close $channel

    set common [list \
        ".lib [file join $models models cornerMOSlv.lib] mos_tt" \
        ".lib [file join $models models cornerRES.lib] res_typ" \
        ".include [file join $kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]" \
        ".temp 25" ".option seed=1" ".param vdd=1.2"]
    set channel [open [file join $folder run.sp] w]
    puts $channel [join [concat [lrange $lines 0 0] $common $header [lrange $lines 1 end]] \n]
    close $channel

    set here [pwd]
    cd $folder
    try {
        set status [catch {exec env OMP_NUM_THREADS=1 ngspice -b run.sp 2>@1} log]
    } finally {
        cd $here
    }
    if {$status || [regexp -nocase -line "^.*$fatal.*\$" $log line]} {
        error "deck in $folder failed: [expr {$status ? $log : $line}]"
    }
    return $log
}
