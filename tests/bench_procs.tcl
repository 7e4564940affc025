# Procs shared by the benches' second checks: figures, tolerances and waveforms

namespace eval benchProcs {
    namespace export figure agrees metres waveform crossing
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
