# egstm_pgen_1 layout

proc egstm::draw_egstm_pgen_1 {} {
    set width [egstm::frame 15]
    egstm::cell_class egstm_pgen_1 CORE

    set short_n {w 0.3 l 0.13}
    set input_n {w 0.15 l 0.13}
    set chain_l 0.31
    set long [list w 0.3 l $chain_l]
    set short_p {w 0.6 l 0.13}

    # Chain contacts sit this far either side of the gate centre
    set drain_offset [expr {$chain_l / 2 + 0.1875}]
    set source_offset [expr {$chain_l / 2 + 0.1925}]
    set pitch [expr {$drain_offset + $source_offset}]

    # N3 and P3 end on the rail straps. A drain column runs 0.06 um outside
    # its contact, because the gate landing spans the whole channel length and
    # would come within 0.13 um of a column on the contact.
    set x3n [expr {2.325 - $source_offset}]
    set x3p [expr {1.305 - $source_offset}]
    set x1 5.84
    set x2 [expr {$x1 + $pitch}]
    set xvss [expr {$x1 + $source_offset}]
    set xd1 [expr {$x1 - $drain_offset - 0.06}]
    set xdn [expr {$x2 + $source_offset + 0.06}]
    set xdp [expr {$x3p - $drain_offset - 0.06}]
    set xdn3 [expr {$x3n - $drain_offset - 0.06}]
    set gate_half [expr {$chain_l / 2 - 0.02}]

    # Contact rows
    set yn 0.63
    set yp 2.77

    # NMOS strips [D] N3 [VSS] N5 [S1] N4 [Y] N6 [S2] N7 [VSS] N0 [AN] and
    # [D1] N1 [VSS] N2 [DN]. The origin offsets put the shared contacts of
    # unlike devices on the same spot.
    foreach {params x dy} [list \
        $long $x3n 0.095  $short_n 2.58 0.095  $short_n 3.09 0.095 \
        $short_n 3.60 0.095  $short_n 4.11 0.095  $input_n 4.65 0.135 \
        $long $x1 0.095  $long $x2 0.095] {
        egstm::place sg13_lv_nmos $params $x [expr {$yn + $dy}]
    }

    # PMOS strips [D] P3 [VDD], [VDD] P7 [S3] P5 [Y] P4 [S3] P6 [VDD],
    # [VDD] P0 [AN] and [D1] P1 [VDD] P2 [DN], mirrored to face the channel.
    # We set this section one gate left of the NMOS one, which lines up the
    # D, A and AN gates. The w 0.6 devices share no contact with a narrower
    # neighbour, because their tall contact metal would come within 0.11 um
    # of its gate landing.
    foreach {params x dy} [list \
        $long $x3p 0.095  $short_p 2.07 0.095  $short_p 2.58 0.095 \
        $short_p 3.09 0.095  $short_p 3.60 0.095  $short_p 4.62 0.095 \
        $long $x1 0.095  $long $x2 0.095] {
        egstm::place sg13_lv_pmos $params $x [expr {$yp - $dy}] v
    }

    # Straps to the rails
    foreach x [list 2.325 4.365 $xvss] {
        egstm::rect metal1 [expr {$x - 0.13}] 0.0 [expr {$x + 0.13}] 0.71
    }
    foreach x [list 1.305 1.815 3.855 4.365 $xvss] {
        egstm::rect metal1 [expr {$x - 0.13}] 2.69 [expr {$x + 0.13}] 3.78
    }

    # Gate columns
    foreach x {2.58 3.60} {
        egstm::rect poly [expr {$x - 0.08}] 1.10 [expr {$x + 0.08}] 2.20
    }
    egstm::rect poly 3.01 1.10 3.17 1.70
    egstm::rect poly 4.55 1.10 4.70 2.30
    foreach x [list $x1 $x2] {
        egstm::rect poly [expr {$x - 0.08}] 1.05 [expr {$x + 0.08}] 2.40
    }

    # Metal1 area for lone landings and contacts
    # Chain gate landings stay clear of their own drain column, so they grow
    # away from it. The N2 and P2 landings join the D1 bar instead.
    set reach [expr {$pitch - $gate_half - 0.18}]
    egstm::rect metal1 [expr {$x3n - $gate_half}] 0.905 2.27 1.16
    egstm::rect metal1 [expr {$x1 - $gate_half}] 0.905 [expr {$x1 + $reach}] 1.095
    egstm::rect metal1 [expr {$x3p - $gate_half}] 2.305 [expr {$x3p + 0.43}] 2.495
    egstm::rect metal1 [expr {$x1 - $gate_half}] 2.305 [expr {$x1 + $reach}] 2.495
    egstm::rect metal1 [expr {$x2 - 0.08}] 0.905 [expr {$x2 + 0.08}] 2.49
    egstm::rect metal1 3.40 2.10 3.80 2.33
    foreach x {2.835 3.855} {
        egstm::rect metal1 [expr {$x - 0.155}] 0.40 [expr {$x + 0.155}] 0.71
    }

    # S3 over the PMOS row
    foreach x {2.325 3.345} {
        egstm::rect metal1 [expr {$x - 0.13}] 2.69 [expr {$x + 0.13}] 3.34
    }
    egstm::rect metal1 2.195 3.18 3.475 3.34

    # D from the left end into N5 and P5
    egstm::rect metal1 [expr {$xdp - 0.08}] 1.37 [expr {$xdp + 0.08}] 2.85
    egstm::rect metal1 [expr {$xdn3 - 0.08}] 0.55 [expr {$xdn3 + 0.08}] 1.53
    egstm::rect metal1 [expr {$xdp - 0.08}] 1.37 2.61 1.53
    egstm::rect metal1 2.45 0.92 2.61 2.33

    # AN into N6, with a poly branch under D1 to N1 and P1
    egstm::rect metal1 4.96 0.55 5.12 2.85
    egstm::rect metal1 3.52 1.37 5.12 1.53
    egstm::rect metal1 3.52 0.92 3.68 1.53
    egstm::polycont 5.035 1.47
    egstm::rect poly 5.03 1.40 $x1 1.56

    # A from the N4 and P4 column to N0 and P0
    egstm::polycont 3.09 1.84
    egstm::rect poly 2.94 1.69 3.24 2.40
    egstm::rect metal1 3.01 0.92 3.17 2.33
    egstm::rect metal1 2.96 1.71 4.70 1.91
    egstm::rect metal1 4.54 1.71 4.70 2.33
    egstm::rect metal1 4.44 0.92 4.78 1.19

    # D1 to the N2 and P2 column
    egstm::rect metal1 [expr {$xd1 - 0.08}] 0.55 [expr {$xd1 + 0.08}] 2.85
    egstm::rect metal1 [expr {$xd1 - 0.08}] 1.71 $x2 1.91
    egstm::polycont $x2 1.84

    # DN through a poly plate for N3, P7 and P3, and on Metal2 over the
    # PMOS row to N7 and the N2 and P2 drains
    egstm::rect poly 0.95 1.05 2.15 2.37
    egstm::rect metal1 [expr {$xdn - 0.08}] 0.55 [expr {$xdn + 0.08}] 3.12
    egstm::rect metal1 [expr {$xdn - 0.22}] 2.69 [expr {$xdn + 0.08}] 3.27
    egstm::via1 [expr {$xdn - 0.07}] 3.12
    egstm::rect metal2 1.97 3.02 $xdn 3.22
    egstm::via1 2.07 2.21
    egstm::rect metal2 1.97 2.21 2.17 3.22
    egstm::via1 4.11 1.04
    egstm::rect metal2 4.01 1.04 4.21 3.22

    # Y on Metal2, because gate landings box in both contacts
    egstm::via1 3.345 0.56
    egstm::via1 2.835 2.66
    egstm::rect metal2 2.735 0.46 3.445 0.66
    egstm::rect metal2 2.735 0.46 2.935 2.66

    # Pins in the schematic's order
    egstm::pin Y metal1 2.78 2.56 2.98 2.76 1 signal output
    egstm::pin A metal1 3.26 1.71 3.46 1.91 2
    egstm::rail_pins $width 3
}
