# egstm_mxor2_1 layout

# Via1 with the least landings, for spots where a 0.3 um square would crowd
# its neighbours. Each landing takes the endcap on one axis only: v puts
# the long side vertical, h horizontal.
proc egstm::thin_via1 {x y {metal1 v} {metal2 h}} {
    set long 0.145
    foreach {layer shape short} [list metal1 $metal1 0.105 metal2 $metal2 0.1] {
        if {$shape eq "v"} {
            egstm::rect $layer [expr {$x - $short}] [expr {$y - $long}] [expr {$x + $short}] [expr {$y + $long}]
        } else {
            egstm::rect $layer [expr {$x - $long}] [expr {$y - $short}] [expr {$x + $long}] [expr {$y + $short}]
        }
    }
    egstm::rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Gate contact on a pad just above the strip. The pad widens to cover the
# whole gate where it sits off to one side.
proc egstm::gate_contact {gate pad} {
    egstm::rect poly [expr {min($pad - 0.15, $gate - 0.065)}] 1.53 [expr {max($pad + 0.15, $gate + 0.065)}] 1.83
    egstm::rect metal1 [expr {$pad - 0.08}] 1.55 [expr {$pad + 0.08}] 1.81
    egstm::rect polycont [expr {$pad - 0.08}] 1.60 [expr {$pad + 0.08}] 1.76
}

# Gate contact beside the diffusion, low enough to keep 0.2 um from the
# lower load's salicide block, reached by poly over the end column
proc egstm::low_contact {gate pad} {
    egstm::rect poly [expr {$pad - 0.15}] 1.35 [expr {$pad + 0.15}] 1.65
    egstm::rect poly [expr {min($pad, $gate - 0.065)}] 1.51 [expr {max($pad, $gate + 0.065)}] 1.65
    egstm::rect metal1 [expr {$pad - 0.08}] 1.37 [expr {$pad + 0.08}] 1.63
    egstm::rect polycont [expr {$pad - 0.08}] 1.42 [expr {$pad + 0.08}] 1.58
}

proc egstm::draw_egstm_mxor2_1 {} {
    set width [egstm::frame 13]
    egstm::cell_class egstm_mxor2_1 BLOCK
    set track_y [dict get [egstm::spec track] y]

    # Strips: [NA] M3 [Y] M6 [NAN] M2 [TAILN] M0 [VSS], a gap for two low
    # gate contacts, then [NAN] M5 [YN] M4 [NA] M1 [TAILN]
    set row 0.48
    set pitch 0.51
    set half [expr {$pitch / 2.0}]
    set pair {w 0.96 l 0.13 topc 0}
    set c1 0.255
    set c2 [expr {$c1 + $pitch}]
    set c3 [expr {$c2 + $pitch}]
    set c4 [expr {$c3 + $pitch}]
    set c5 [expr {$c4 + 0.88}]

    # The loads sit just clear of the AN contact, and the second strip puts
    # its YN column under the right end of the lower load
    set load_x 3.13
    set c6 [expr {$load_x + 1.58 - $pitch}]
    set c7 [expr {$c6 + $pitch}]
    set c8 [expr {$c7 + $pitch}]
    set c9 [expr {$c8 + $pitch}]
    foreach column [list $c1 $c2 $c3 $c6 $c7 $c8] {
        egstm::place_on_row sg13_lv_nmos $pair [expr {$column + $half}] $row
    }
    set tail_gate [expr {$c4 + 0.44}]
    egstm::place_on_row sg13_lv_nmos {w 0.96 l 0.5 topc 0} $tail_gate $row
    set column_bottom 0.55
    set column_top 1.37

    # NAN on the Metal2 lane over the columns, c3 to c6
    set lane 0.675
    egstm::thin_via1 $c3 $lane v h
    egstm::thin_via1 $c6 $lane v h
    egstm::wire metal2 0.2 $c3 $lane $c6 $lane

    # NA on the bottom lane, c1 to c8, under the NAN lane
    set bottom_lane 0.215
    foreach column [list $c1 $c8] {
        egstm::thin_via1 $column $lane v v
        egstm::rect metal2 [expr {$column - 0.1}] [expr {$bottom_lane - 0.1}] [expr {$column + 0.1}] [expr {$lane + 0.145}]
    }
    egstm::wire metal2 0.2 $c1 $bottom_lane $c8 $bottom_lane

    # VSS column down to the rail
    egstm::rect metal1 [expr {$c5 - 0.13}] 0.0 [expr {$c5 + 0.13}] $column_bottom

    # Low contacts in the gap: TAIL from M0 and B from M5
    set tail_pad [expr {$c5 + 0.39}]
    set b_pad [expr {$c6 - 0.39}]
    egstm::low_contact $tail_gate $tail_pad
    egstm::low_contact [expr {$c6 + $half}] $b_pad

    # TAIL down to the pulse track
    set tail_via [expr {$tail_pad + 0.035}]
    egstm::rect metal1 [expr {$tail_via - 0.105}] [expr {$track_y - 0.145}] [expr {$tail_via + 0.105}] [expr {$track_y + 0.145}]
    egstm::rect metal1 [expr {$tail_pad - 0.08}] $track_y [expr {$tail_pad + 0.08}] 1.63
    egstm::rect via1 [expr {$tail_via - 0.1}] [expr {$track_y - 0.1}] [expr {$tail_via + 0.1}] [expr {$track_y + 0.1}]
    egstm::track $width 7

    # Top gate contacts, all outside the lower load's salicide block by 0.2 um
    set b_left 0.32
    set bn_left 1.00
    set an 1.48
    set bn_right 5.05
    set a 5.53
    egstm::gate_contact [expr {$c1 + $half}] $b_left
    egstm::gate_contact [expr {$c2 + $half}] $bn_left
    egstm::gate_contact [expr {$c3 + $half}] $an
    egstm::gate_contact [expr {$c7 + $half}] $bn_right
    egstm::gate_contact [expr {$c8 + $half}] $a

    # Rising columns. Y widens its column to the left; the TAILN columns step
    # out into M0's gate and past the right end.
    set y_x 0.66
    set yn_x $c7
    set tailn_left 2.10
    set tailn_right 5.895
    set tailn_y 1.72
    egstm::rect metal1 [expr {$y_x - 0.08}] $column_bottom [expr {$c2 + 0.13}] $column_top
    egstm::rect metal1 [expr {$c4 + 0.13}] 0.90 [expr {$tailn_left + 0.08}] $column_top
    egstm::rect metal1 [expr {$tailn_left - 0.08}] 0.90 [expr {$tailn_left + 0.08}] $tailn_y
    egstm::rect metal1 [expr {$c9 + 0.13}] $column_bottom [expr {$tailn_right + 0.08}] $column_top
    egstm::rect metal1 [expr {$tailn_right - 0.08}] $column_top [expr {$tailn_right + 0.08}] $tailn_y

    # TAILN joined on Metal2 just above the track
    egstm::thin_via1 $tailn_left $tailn_y v h
    egstm::thin_via1 $tailn_right $tailn_y v h
    egstm::wire metal2 0.2 $tailn_left $tailn_y $tailn_right $tailn_y

    # Loads stacked as in egstm_mbuf_1: the lower one from VDD to YN, the
    # upper one from Y to VDD
    set lower [egstm::place rhigh {w 0.5 l 2.6} $load_x 2.30 90]
    set upper [egstm::place rhigh {w 0.5 l 2.6} $load_x 2.98 90]
    lassign [dict get $lower R2] vdd_x vdd_y
    lassign [dict get $lower R1] yn_head_x yn_head_y
    lassign [dict get $upper R2] y_head_x y_head_y
    lassign [dict get $upper R1] vdd_up_x vdd_up_y

    # VDD: the lower load steps right past the Y end before it rises
    set vdd_rise [expr {$vdd_x + 0.40}]
    egstm::rect metal1 [expr {$vdd_x - 0.08}] [expr {$vdd_y - 0.08}] [expr {$vdd_rise + 0.08}] [expr {$vdd_y + 0.08}]
    egstm::rect metal1 [expr {$vdd_rise - 0.08}] [expr {$vdd_y - 0.08}] [expr {$vdd_rise + 0.08}] 3.70
    egstm::rect metal1 [expr {$vdd_up_x - 0.08}] $vdd_up_y [expr {$vdd_up_x + 0.08}] 3.70

    # B: lane on Metal2 from the left contact to the low one in the gap
    # Its via keeps 0.12 um from the edge. Magic merges Via1 cuts 0.22 um
    # apart when it reads GDS, so a mirrored neighbour at the 0.11 um
    # minimum would join the two B nets.
    set b_lane 2.14
    set b_left_x 0.225
    egstm::rect metal1 [expr {$b_left_x - 0.08}] 1.55 [expr {$b_left_x + 0.08}] $b_lane
    egstm::rect metal1 [expr {$b_left_x - 0.105}] [expr {$b_lane - 0.145}] [expr {$b_left_x + 0.105}] [expr {$b_lane + 0.145}]
    egstm::rect metal2 [expr {$b_left_x - 0.1}] [expr {$b_lane - 0.145}] [expr {$b_left_x + 0.1}] [expr {$b_lane + 0.145}]
    egstm::rect via1 [expr {$b_left_x - 0.1}] [expr {$b_lane - 0.1}] [expr {$b_left_x + 0.1}] [expr {$b_lane + 0.1}]
    egstm::rect metal1 [expr {$b_pad - 0.08}] 1.37 [expr {$b_pad + 0.08}] $b_lane
    egstm::thin_via1 $b_pad $b_lane v h
    egstm::wire metal2 0.2 $b_left_x $b_lane $b_pad $b_lane

    # BN: lane above the B lane
    set bn_lane 2.55
    set bn_left_x 1.025
    set bn_right_x 5.075
    egstm::rect metal1 [expr {$bn_left - 0.08}] 1.55 [expr {$bn_left + 0.08}] $bn_lane
    egstm::thin_via1 $bn_left_x $bn_lane v h
    egstm::rect metal1 [expr {$bn_right - 0.08}] 1.55 [expr {$bn_right_x + 0.08}] 1.81
    egstm::rect metal1 [expr {$bn_right_x - 0.08}] 1.55 [expr {$bn_right_x + 0.08}] $bn_lane
    egstm::thin_via1 $bn_right_x $bn_lane v h
    egstm::wire metal2 0.2 $bn_left_x $bn_lane $bn_right_x $bn_lane

    # YN straight up into the lower load
    egstm::rect metal1 [expr {$yn_x - 0.08}] $column_top [expr {$yn_x + 0.08}] $yn_head_y

    # Y up its riser and over into the upper load, above the BN via
    set y_run 2.98
    egstm::rect metal1 [expr {$y_x - 0.08}] $column_top [expr {$y_x + 0.08}] [expr {$y_run + 0.08}]
    egstm::rect metal1 [expr {$y_x - 0.08}] [expr {$y_run - 0.08}] $y_head_x [expr {$y_run + 0.08}]

    # Pin shapes
    egstm::rect metal1 0.38 2.50 [expr {$y_x + 0.08}] 2.70
    egstm::rect metal1 4.22 2.03 [expr {$yn_x + 0.08}] 2.23
    egstm::rect metal1 [expr {$a - 0.08}] 1.55 [expr {$a + 0.08}] 2.25
    egstm::rect metal1 [expr {$a - 0.08}] 2.05 5.86 2.25
    egstm::rect metal1 1.26 1.55 [expr {$an + 0.08}] 1.89
    egstm::rect metal1 [expr {$b_pad - 0.08}] 2.04 3.94 2.24
    egstm::thin_via1 2.88 $bn_lane v h
    egstm::rect metal1 2.73 2.40 3.03 2.70

    # Pins in the schematic's order
    egstm::pin Y metal1 0.38 2.50 0.58 2.70 1 signal output
    egstm::pin YN metal1 4.22 2.03 4.42 2.23 2 signal output
    egstm::pin A metal1 5.66 2.05 5.86 2.25 3
    egstm::pin AN metal1 1.34 1.58 1.54 1.78 4
    egstm::pin B metal1 3.74 2.04 3.94 2.24 5
    egstm::pin BN metal1 2.78 2.45 2.98 2.65 6
    egstm::rail_pins $width 8
}
