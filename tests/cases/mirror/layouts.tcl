# Test layouts for the mirror check, drawn with the project's procs and the kit's generator.
# Run with magic -dnull -noconsole; root names the project and out_dir the GDS folder.

source [file join $root magic egstm.tcl]
drc off

# Leg
set leg egstm_mirror_leg
load $leg -silent
set egstm::top $leg
egstm::place sg13_lv_nmos {w 0.6 l 0.13} 0.60 0.80
egstm::rect metal1 0.00 0.00 2.00 0.30
egstm::rect poly 1.12 1.20 1.28 1.80
egstm::polycont 1.20 1.80
egstm::via1 1.60 2.00
egstm::rect metal2 1.50 2.00 1.70 2.60
egstm::rect nwell 0.00 2.20 2.00 3.00

# Both legs, mirror images about x = 2.90, the axis of the window in
# cells.tcl, with a Metal2 pair at the top level. The right one of the pair
# sits shift um right of the mirror image of the left one.
proc legs {cell {shift 0}} {
    load $cell -silent
    box values 0.60 0.00 0.60 0.00
    getcell egstm_mirror_leg child 0 0 parent 0.60 0.00
    box values 5.20 0.00 5.20 0.00
    getcell egstm_mirror_leg h child 0 0 parent 5.20 0.00
    egstm::rect metal2 0.80 2.70 1.20 2.90
    egstm::rect metal2 [expr {4.60 + $shift}] 2.70 [expr {5.00 + $shift}] 2.90

    # Labels differ between the legs and must not count
    box values 1.00 2.80 1.00 2.80
    label S FreeSans 0.1 0 0 0 c metal2
    box values 4.80 2.80 4.80 2.80
    label SN FreeSans 0.1 0 0 0 c metal2
}

proc write {cell} {
    global out_dir
    load $cell -silent
    select top cell
    gds write [file join $out_dir $cell.gds]
}

legs egstm_mirror_sym
write egstm_mirror_sym

legs egstm_mirror_shift 0.005
write egstm_mirror_shift

# Planted Metal1 of 0.30 x 0.20 um, on the left leg and at its mirror image
legs egstm_mirror_left
egstm::rect metal1 0.70 2.30 1.00 2.50
write egstm_mirror_left

legs egstm_mirror_right
egstm::rect metal1 4.80 2.30 5.10 2.50
write egstm_mirror_right

# Outside the window: a Metal1 stub left of it, a Metal2 cross-over above
# it, and a Metal3 pair across its side edges whose inside parts mirror
legs egstm_mirror_outside
egstm::rect metal1 0.00 1.00 0.30 1.50
egstm::rect metal2 1.00 3.20 4.00 3.40
egstm::rect metal3 0.10 1.00 0.60 1.20
egstm::rect metal3 5.20 1.00 6.00 1.20
write egstm_mirror_outside

quit -noprompt
