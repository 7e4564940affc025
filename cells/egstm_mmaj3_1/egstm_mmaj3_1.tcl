# egstm_mmaj3_1 layout

proc egstm::draw_egstm_mmaj3_1 {} {
    set width [egstm::frame 12]
    egstm::cell_class egstm_mmaj3_1 BLOCK
    set track_y [dict get [egstm::spec track] y]

    # Two strips, contact columns shared at a 0.51 um pitch:
    #   [VSS] M0 [TAILN] M1 [NA] M3 [YN] M7 [NX] M4 [NA]
    #   [NAN] M6 [Y] M8 [NX] M5 [NAN] M2 [TAILN]
    # One contact a column (diffcov 40) leaves room for a Metal1 lane under
    # the columns, and no device draws its own gate contact.
    set row 0.56
    set pair {w 0.72 l 0.13 topc 0 diffcov 40}
    set tail {w 0.72 l 0.15 topc 0 diffcov 40}
    set vss 0.255
    set tailn [expr {$vss + 0.53}]
    foreach name {na1 yn nx1 na2} index {1 2 3 4} {
        set $name [expr {$tailn + 0.51 * $index}]
    }
    set nan1 [expr {$na2 + 0.51}]
    foreach name {y nx2 nan2 tailn2} index {1 2 3 4} {
        set $name [expr {$nan1 + 0.51 * $index}]
    }
    set tail_gate [expr {$vss + 0.265}]
    egstm::place_on_row sg13_lv_nmos $tail $tail_gate $row
    foreach left [list $tailn $na1 $yn $nx1 $nan1 $y $nx2 $nan2] {
        egstm::place_on_row sg13_lv_nmos $pair [expr {$left + 0.255}] $row
    }

    # Gate contacts, moved off their gates so that the YN and Y columns can
    # rise between them. A pad may move 0.115 um before it comes within
    # 0.18 um of the next gate.
    set gates [dict create TAIL $tail_gate]
    set contact [dict create TAIL [expr {$tail_gate - 0.075}]]
    foreach {name left shift} [list A $tailn -0.115 B1 $na1 -0.11 C $yn 0.085 \
            BN1 $nx1 0.055 BN2 $nan1 -0.11 CN $y 0.085 B2 $nx2 0.055 AN $nan2 0.025] {
        dict set gates $name [expr {$left + 0.255}]
        dict set contact $name [expr {$left + 0.255 + $shift}]
    }
    dict for {name x} $contact {
        egstm::gate_contact [dict get $gates $name] 0.065 $x
    }

    # Loads, stacked with their left heads over the YN column
    set load_x [expr {$yn + 1.73}]
    set lower [egstm::place rhigh {w 0.5 l 2.9} $load_x 2.30 90]
    egstm::place rhigh {w 0.5 l 2.9} $load_x 2.98 90
    lassign [dict get $lower R1] vdd_x

    # Tail source to VSS
    egstm::rect metal1 [expr {$vss - 0.13}] 0.0 [expr {$vss + 0.13}] 0.85

    # Metal1 lane under the columns: NA, then NAN. It keeps 0.22 um from
    # the wide VSS rail (M1.e) and 0.20 um from the columns. It dips to
    # 0.18 um only under the NX via that it passes, for 0.76 um, which is
    # shorter than the 1 um run that M1.e counts.
    foreach {from to dip} [list $na1 $na2 $nx1 $nan1 $nan2 $nx2] {
        foreach x [list $from $to] {
            egstm::rect metal1 [expr {$x - 0.13}] 0.44 [expr {$x + 0.13}] 0.85
        }
        egstm::rect metal1 [expr {$from - 0.13}] 0.44 [expr {$dip - 0.26}] 0.60
        egstm::rect metal1 [expr {$dip + 0.26}] 0.44 [expr {$to + 0.13}] 0.60
        egstm::rect metal1 [expr {$dip - 0.38}] 0.40 [expr {$dip + 0.38}] 0.565
    }

    # NX on the upper Metal2 lane. Each column grows up to 0.18 um under
    # the gate contacts for the area that Metal1 needs (M1.d).
    foreach x [list $nx1 $nx2] {
        egstm::via1_least $x 0.85 h h
        egstm::rect metal1 [expr {$x - 0.13}] 0.85 [expr {$x + 0.13}] 1.19
    }
    egstm::rect metal2 [expr {$nx1 - 0.145}] 0.75 [expr {$nx2 + 0.145}] 0.95

    # TAILN on the lower Metal2 lane, which passes under the NX vias
    foreach x [list $tailn $tailn2] {
        egstm::rect metal1 [expr {$x - 0.13}] 0.40 [expr {$x + 0.13}] 0.85
        egstm::via1_least $x 0.505 h h
    }
    egstm::rect metal2 [expr {$tailn - 0.145}] 0.34 [expr {$tailn2 + 0.145}] 0.54

    # Tail gate down into the pulse track
    set x [dict get $contact TAIL]
    egstm::rect metal1 [expr {$x - 0.105}] 1.215 [expr {$x + 0.105}] 1.66
    egstm::via1_least $x 1.45 v h
    egstm::track $width 9

    # YN rises into the lower load
    egstm::rect metal1 [expr {$yn - 0.08}] 0.94 [expr {$yn + 0.08}] 2.24

    # Y rises beside the CN contact and runs over the loads into the upper one
    set run 2.88
    egstm::rect metal1 [expr {$y - 0.08}] 0.94 [expr {$y + 0.08}] [expr {$run + 0.20}]
    egstm::rect metal1 [expr {$yn - 0.08}] $run [expr {$y + 0.08}] [expr {$run + 0.20}]

    # VDD: right heads of both loads to the rail
    egstm::rect metal1 [expr {$vdd_x - 0.08}] 2.07 [expr {$vdd_x + 0.08}] 3.78

    # B on Metal2 just above the track. The left via sits on the pin grid,
    # so that a router via on the B pin coincides with it. Both landings
    # reach down over their contacts to the 0.09 um2 that Metal1 needs
    # (M1.d).
    set b1 [dict get $contact B1]
    set b2 [dict get $contact B2]
    foreach x [list $b1 $b2] {
        egstm::rect metal1 [expr {$x - 0.105}] 1.37 [expr {$x + 0.105}] 1.815
        egstm::via1_least $x 1.67 v h
    }
    egstm::rect metal2 [expr {$b1 - 0.145}] 1.57 [expr {$b2 + 0.145}] 1.77

    # BN on Metal2 above B, its left via on the pin grid too
    set bn1 [dict get $contact BN1]
    set bn2 [dict get $contact BN2]
    foreach x [list $bn1 $bn2] {
        egstm::rect metal1 [expr {$x - 0.08}] 1.37 [expr {$x + 0.08}] 2.08
    }
    egstm::rect metal1 [expr {$bn1 - 0.08}] 1.935 2.985 2.225
    egstm::via1_least 2.88 2.08 v h
    egstm::via1_least $bn2 2.08 v h
    egstm::rect metal2 2.735 1.98 [expr {$bn2 + 0.145}] 2.18

    # Input pins, each carried up to a square on the pin grid
    set x [dict get $contact A]
    egstm::rect metal1 [expr {$x - 0.08}] 1.37 [expr {$x + 0.08}] 2.85
    egstm::rect metal1 [expr {$x - 0.08}] 2.65 1.06 2.85
    set x [dict get $contact C]
    egstm::rect metal1 [expr {$x - 0.08}] 1.37 [expr {$x + 0.08}] 2.65
    egstm::rect metal1 [expr {$x - 0.08}] 2.45 2.50 2.65
    set x [dict get $contact CN]
    egstm::rect metal1 [expr {$x - 0.08}] 1.37 [expr {$x + 0.08}] 2.65
    egstm::rect metal1 [expr {$x - 0.08}] 2.45 4.42 2.65
    set x [dict get $contact AN]
    egstm::rect metal1 [expr {$x - 0.08}] 1.37 5.38 1.84

    # Output pins
    egstm::rect metal1 1.34 2.07 [expr {$yn + 0.08}] 2.27
    egstm::rect metal1 3.74 $run 3.94 [expr {$run + 0.20}]

    # Pins in the schematic's order
    egstm::pin Y metal1 3.74 2.88 3.94 3.08 1 signal output
    egstm::pin YN metal1 1.34 2.07 1.54 2.27 2 signal output
    egstm::pin A metal1 0.86 2.65 1.06 2.85 3
    egstm::pin AN metal1 5.18 1.64 5.38 1.84 4
    egstm::pin B metal1 1.34 1.57 1.54 1.77 5
    egstm::pin BN metal1 2.78 1.98 2.98 2.18 6
    egstm::pin C metal1 2.30 2.45 2.50 2.65 7
    egstm::pin CN metal1 4.22 2.45 4.42 2.65 8
    egstm::rail_pins $width 10
}
