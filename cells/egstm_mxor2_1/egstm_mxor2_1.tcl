# egstm_mxor2_1 layout

proc egstm::draw_egstm_mxor2_1 {} {
    set width [egstm::frame 11]
    egstm::cell_class egstm_mxor2_1 BLOCK

    # Strips, one contact a column:
    #   [TAILN] M1 [NA] M4 [YN] M5 [NAN], a break, then
    #   [VSS] M0 [TAILN] M2 [NAN] M6 [Y] M3 [NA]
    # YN sits under the left heads of the loads and Y rises at the right.
    set row 0.48
    set pair {w 0.8 l 0.13 topc 0 diffcov 40}
    set tail {w 0.8 l 0.3 topc 0 diffcov 40}
    set tailn_a 0.735
    set na_a [expr {$tailn_a + 0.51}]
    set yn [expr {$na_a + 0.51}]
    set nan_a [expr {$yn + 0.51}]
    set vss [expr {$nan_a + 0.51}]
    set tailn_b [expr {$vss + 0.68}]
    set nan_b [expr {$tailn_b + 0.51}]
    set y [expr {$nan_b + 0.51}]
    set na_b [expr {$y + 0.51}]
    foreach left [list $tailn_a $na_a $yn $tailn_b $nan_b $y] {
        egstm::place_on_row sg13_lv_nmos $pair [expr {$left + 0.255}] $row
    }
    set tail_gate [expr {$vss + 0.34}]
    egstm::place_on_row sg13_lv_nmos $tail $tail_gate $row

    # Gate contacts. Pads move off their gates, by no more than 0.115 um
    # towards a neighbouring gate, so that a column can rise 0.34 um from
    # each pad.
    foreach {name gate half pad} [list \
            A [expr {$tailn_a + 0.255}] 0.065 0.96 \
            BN1 [expr {$na_a + 0.255}] 0.065 1.47 \
            B1 [expr {$yn + 0.255}] 0.065 2.30 \
            TAIL $tail_gate 0.15 2.915 \
            AN [expr {$tailn_b + 0.255}] 0.065 3.595 \
            BN2 [expr {$nan_b + 0.255}] 0.065 4.105 \
            B2 [expr {$y + 0.255}] 0.065 4.82] {
        egstm::gate_contact $gate $half $pad
        set contact($name) $pad
    }

    # Tail source to VSS
    egstm::rect metal1 [expr {$vss - 0.13}] 0.0 [expr {$vss + 0.13}] 1.01

    # Columns that only meet a via grow down to the 0.09 um2 that Metal1
    # needs (M1.d)
    foreach x [list $na_a $nan_a $nan_b $na_b] {
        egstm::rect metal1 [expr {$x - 0.13}] 0.60 [expr {$x + 0.13}] 1.01
    }

    # NAN on the Metal2 lane over the columns
    set lane 0.85
    egstm::via1_least $nan_a $lane v h
    egstm::via1_least $nan_b $lane v h
    egstm::wire metal2 0.2 $nan_a $lane $nan_b $lane

    # NA on the bottom lane, its ends outside the NAN lane
    set bottom_lane 0.215
    foreach x [list $na_a $na_b] {
        egstm::via1_least $x $lane v h
        egstm::rect metal2 [expr {$x - 0.1}] [expr {$bottom_lane - 0.1}] [expr {$x + 0.1}] [expr {$lane + 0.1}]
    }
    egstm::wire metal2 0.2 $na_a $bottom_lane $na_b $bottom_lane

    # Tail gate down to the pulse track. The via sits above the VSS column
    # top by the Metal1 spacing, so its Metal2 stands 0.04 um over the track.
    set tail_via 2.85
    egstm::via1_least $tail_via 1.30 h h
    egstm::track $width 7

    # Risers. Each column steps sideways on its contact to clear the pads.
    set tailn_a_rise 0.55
    set yn_rise 1.81
    set tailn_b_rise 3.255
    set y_rise 4.48
    egstm::rect metal1 [expr {$tailn_a_rise - 0.08}] 0.75 [expr {$tailn_a + 0.13}] 1.01
    egstm::rect metal1 [expr {$tailn_b_rise - 0.08}] 0.75 [expr {$tailn_b + 0.13}] 1.01

    # Metal2 lanes above the track: B, BN, then TAILN
    set b_lane 1.71
    set bn_lane 2.12
    set tailn_lane 2.53

    # TAILN
    foreach x [list $tailn_a_rise $tailn_b_rise] via [list $tailn_a_rise 3.23] {
        egstm::rect metal1 [expr {$x - 0.08}] 0.75 [expr {$x + 0.08}] $tailn_lane
        egstm::via1_least $via $tailn_lane v h
    }
    egstm::wire metal2 0.2 $tailn_a_rise $tailn_lane 3.23 $tailn_lane

    # B: the left pad sits right of its gate so that YN has a pin beside it
    set b_left 2.40
    set b_right 4.845
    egstm::rect metal1 [expr {$contact(B1) - 0.08}] 1.37 [expr {$b_left + 0.105}] 1.63
    egstm::via1_least $b_left $b_lane v h
    egstm::via1_least $b_right $b_lane v h
    egstm::wire metal2 0.2 $b_left $b_lane $b_right $b_lane

    # BN, with a third via that holds the pin
    set bn_left 1.445
    set bn_right $contact(BN2)
    egstm::rect metal1 [expr {$contact(BN1) - 0.08}] 1.37 [expr {$contact(BN1) + 0.08}] $bn_lane
    egstm::rect metal1 [expr {$bn_right - 0.08}] 1.37 [expr {$bn_right + 0.08}] $bn_lane
    egstm::via1_least $bn_left $bn_lane v h
    egstm::via1_least $bn_right $bn_lane v h
    egstm::rect metal1 2.70 1.90 2.985 2.265
    egstm::via1_least 2.88 $bn_lane v h
    egstm::wire metal2 0.2 $bn_left $bn_lane $bn_right $bn_lane

    # Loads stacked with their heads lined up: YN and Y on the left, VDD on
    # the right
    set load_x [expr {$yn_rise + 1.58}]
    set lower [egstm::place rhigh {w 0.5 l 2.6} $load_x 2.30 90]
    egstm::place rhigh {w 0.5 l 2.6} $load_x 2.98 90
    lassign [dict get $lower R1] vdd_x

    # YN straight up into the lower load
    egstm::rect metal1 [expr {$yn_rise - 0.08}] 0.75 [expr {$yn_rise + 0.08}] 2.20

    # Y up the right side and back over the loads into the upper one
    set y_run 2.98
    egstm::rect metal1 [expr {$y_rise - 0.08}] 0.75 [expr {$y_rise + 0.08}] [expr {$y_run + 0.10}]
    egstm::rect metal1 [expr {$yn_rise - 0.08}] [expr {$y_run - 0.10}] [expr {$y_rise + 0.08}] [expr {$y_run + 0.10}]

    # VDD: right heads of both loads to the rail
    egstm::rect metal1 [expr {$vdd_x - 0.08}] 2.07 [expr {$vdd_x + 0.08}] 3.70

    # AN up between the TAILN and BN vias to a landing under the Y run
    set an $contact(AN)
    egstm::rect metal1 [expr {$an - 0.08}] 1.37 [expr {$an + 0.08}] 2.65
    egstm::rect metal1 [expr {$an - 0.08}] 2.45 3.94 2.65

    # Pin shapes
    egstm::rect metal1 0.86 1.61 1.06 1.91
    egstm::rect metal1 [expr {$yn_rise - 0.08}] 1.61 2.02 1.81

    # Pins in the schematic's order
    egstm::pin Y metal1 2.78 2.88 2.98 3.08 1 signal output
    egstm::pin YN metal1 1.82 1.61 2.02 1.81 2 signal output
    egstm::pin A metal1 0.86 1.61 1.06 1.81 3
    egstm::pin AN metal1 3.74 2.45 3.94 2.65 4
    egstm::pin B metal1 2.30 1.61 2.50 1.81 5
    egstm::pin BN metal1 2.78 2.02 2.98 2.22 6
    egstm::rail_pins $width 8
}
