# egstm_sa_1 layout

namespace eval egstm {
    variable legs

    # Legs' window, mirror images about x = 2.64. S crosses to the N5 and P2
    # gates and SN to the N3 and P1 gates in the strip above it, on Metal2
    # at two heights, so the window holds no cross-over.
    set legs(egstm_sa_1) {x0 0.195 y0 0.30 x1 5.085 y1 2.60 nodes {S SN}}
}

proc egstm::draw_egstm_sa_1 {} {
    set width [egstm::frame 20]
    egstm::cell_class egstm_sa_1 CORE

    # Axis on the pin grid's half pitch, so D and DN land on it
    set axis 2.64
    set pitch 0.51

    # Diffusion bottoms of the two rows
    set nrow 0.48
    set prow 2.12

    # Strip heights of the S and SN cross-over
    set y_s 2.77
    set y_sn 3.23

    # Legs, left half at axis - d with the right half mirrored:
    # NMOS [S] N3 [X] N2 [F] N1 [VSS on the axis], PMOS [VDD] P3 [S] P1 [VDD]
    set legs [list \
        N1 sg13_lv_nmos {w 0.8 l 0.13} 0.255 \
        N2 sg13_lv_nmos {w 0.8 l 0.13} 0.765 \
        N3 sg13_lv_nmos {w 0.8 l 0.13 topc 0} 1.275 \
        P1 sg13_lv_pmos {w 0.4 l 0.13 topc 0} 1.275 \
        P3 sg13_lv_pmos {w 0.4 l 0.13} 1.785]
    foreach {name kind params offset} $legs {
        if {$kind eq "sg13_lv_nmos"} {
            egstm::place_on_row $kind $params [expr {$axis - $offset}] $nrow
            egstm::place_on_row $kind $params [expr {$axis + $offset}] $nrow h
        } else {
            egstm::place_on_row $kind $params [expr {$axis - $offset}] $prow v
            egstm::place_on_row $kind $params [expr {$axis + $offset}] $prow 180
        }
    }

    # Contact columns of the legs, left and right
    set n_mid [expr {$nrow + 0.25}]
    set p_mid [expr {$prow + 0.22}]
    foreach side {-1 1} {
        set s [expr {$axis + $side * 1.53}]
        set f [expr {$axis + $side * 0.51}]

        # Sense node on Metal2 from the N3 drain to the P1 and P3 drains
        egstm::via1 $s $n_mid
        egstm::via1 $s $p_mid
        egstm::wire metal2 0.2 $s $n_mid $s $p_mid

        # Foot node, joined across the axis on Metal2
        egstm::via1 $f $n_mid

        # P sources up to VDD
        foreach offset {1.02 2.04} {
            set x [expr {$axis + $side * $offset}]
            egstm::rect metal1 [expr {$x - 0.13}] [expr {$p_mid - 0.15}] [expr {$x + 0.13}] 3.78
        }
    }
    egstm::wire metal2 0.3 [expr {$axis - 0.51}] $n_mid [expr {$axis + 0.51}] $n_mid

    # N1 source to VSS
    egstm::rect metal1 [expr {$axis - 0.13}] 0.0 [expr {$axis + 0.13}] [expr {$nrow + 0.3}]

    # CLK: N1 gates joined over the axis, up to the P3 and P4 gates
    set n1_gate [expr {$nrow + 0.8 + 0.22}]
    set p3_gate [expr {$prow - 0.22}]
    egstm::rect metal1 [expr {$axis - 0.385}] [expr {$n1_gate - 0.08}] [expr {$axis + 0.385}] [expr {$n1_gate + 0.08}]
    egstm::wire metal1 0.2 $axis $n1_gate $axis $p3_gate
    egstm::wire metal1 0.2 [expr {$axis - 1.785}] $p3_gate [expr {$axis + 1.785}] $p3_gate

    # Cross-coupled gate columns, N3 with P1 and N5 with P2, in poly
    set gate_bottom [expr {$nrow - 0.18}]
    foreach side {-1 1} top [list $y_sn $y_s] {
        set x [expr {$axis + $side * 1.275}]
        egstm::rect poly [expr {$x - 0.065}] $gate_bottom [expr {$x + 0.065}] [expr {$top + 0.08}]
    }

    # Cross-over strip: S on Metal2 at y_s to the right column's contact,
    # SN on Metal2 at y_sn to the left column's contact
    set s_x [expr {$axis - 1.53}]
    set sn_x [expr {$axis + 1.53}]
    set right_contact [expr {$axis + 0.55}]
    set left_contact [expr {$axis - 0.55}]
    egstm::wire metal2 0.3 $s_x $p_mid $s_x $y_s
    egstm::wire metal2 0.2 $s_x $y_s $right_contact $y_s
    egstm::rect poly $right_contact [expr {$y_s - 0.08}] [expr {$axis + 1.275}] [expr {$y_s + 0.08}]
    egstm::polycont $right_contact $y_s
    egstm::via1 $right_contact $y_s
    egstm::rect poly [expr {$axis - 1.275}] [expr {$y_sn - 0.08}] $left_contact [expr {$y_sn + 0.08}]
    egstm::polycont $left_contact $y_sn
    egstm::via1 $left_contact $y_sn
    egstm::wire metal2 0.3 $sn_x $p_mid $sn_x $y_sn

    # Output side, one gate a column: SN, RESET, QN, Q, SET, S. The SN
    # inverter feeds NOR2 (RESET, QN in, Q out) and the S inverter NOR1
    # (SET, Q in, QN out). The NOR pull-ups break the PMOS row between
    # the QN and Q columns.
    set c1 5.80
    set c2 [expr {$c1 + $pitch}]
    set c3 [expr {$c2 + $pitch}]
    set c4 [expr {$c3 + 2 * $pitch}]
    set c5 [expr {$c4 + $pitch}]
    set c6 [expr {$c5 + $pitch}]
    set nmos {w 0.42 l 0.13 topc 0}
    set pmos {w 0.6 l 0.13 topc 0}
    set p_top [expr {$prow + [dict get $pmos w] + 0.18}]
    foreach x [list $c1 $c2 $c3 $c4 $c5 $c6] {
        egstm::place_on_row sg13_lv_nmos $nmos $x $nrow
        egstm::place_on_row sg13_lv_pmos $pmos $x $prow v
        egstm::rect poly [expr {$x - 0.065}] $gate_bottom [expr {$x + 0.065}] $p_top
    }

    # S reaches the last column on poly above the PMOS row, under SN
    set s_poly 3.19
    egstm::rect poly [expr {$right_contact - 0.15}] $y_s [expr {$right_contact + 0.15}] [expr {$s_poly + 0.08}]
    egstm::rect poly [expr {$right_contact - 0.15}] [expr {$s_poly - 0.08}] [expr {$c6 + 0.065}] [expr {$s_poly + 0.08}]
    egstm::rect poly [expr {$c6 - 0.065}] $prow [expr {$c6 + 0.065}] [expr {$s_poly + 0.08}]

    # SN down to the first column
    egstm::path metal2 0.2 $left_contact $y_sn $c1 $y_sn $c1 1.75
    egstm::via1 $c1 1.75

    # SN runs on past its column to match the capacitance of the longer S
    # route, which the mirror check holds to 2%
    set sn_stub 1.8
    egstm::wire metal2 0.2 $c1 $y_sn [expr {$c1 + $sn_stub}] $y_sn

    # Rails: VSS from the N sources, VDD from the P sources
    foreach x [list [expr {$c1 + 0.255}] [expr {$c3 + 0.255}] [expr {$c4 - 0.255}] [expr {$c5 + 0.255}]] {
        egstm::rect metal1 [expr {$x - 0.13}] 0.0 [expr {$x + 0.13}] [expr {$nrow + 0.3}]
    }
    foreach x [list [expr {$c1 + 0.255}] [expr {$c5 + 0.255}]] {
        egstm::rect metal1 [expr {$x - 0.13}] $prow [expr {$x + 0.13}] 3.78
    }

    # Gate contacts between the rows
    set low 1.25
    set high 1.75
    foreach {x y} [list $c1 $high $c2 $low $c3 $low $c4 $high $c5 $low] {
        egstm::polycont $x $y
    }
    set p_end [expr {$prow + 0.4}]

    # RESET from the SN inverter to the NOR2 input, outside the SN contact
    set x [expr {$c1 - 0.255}]
    set out [expr {$c1 - 0.45}]
    egstm::wire metal1 0.26 $x $n_mid $x $low
    egstm::path metal1 0.2 $out $low $out 2.25 $x 2.25 $x $p_end
    egstm::wire metal1 0.2 $out $low $c2 $low

    # Q from the NOR2 drains to the NOR1 input, the N side on Metal2
    set x [expr {$c2 + 0.255}]
    egstm::via1 $x $n_mid
    egstm::wire metal2 0.2 $x $n_mid $x $high
    egstm::via1 $x $high
    egstm::wire metal1 0.2 $x $high $c4 $high
    egstm::wire metal1 0.2 [expr {$c3 + 0.255}] $high [expr {$c3 + 0.255}] $p_end

    # QN from the NOR1 drains to the NOR2 input on Metal2, because the N
    # drain sits beside the SET gate contact
    set x [expr {$c4 - 0.255}]
    egstm::via1 [expr {$c4 + 0.255}] $n_mid
    egstm::via1 $x [expr {$prow + 0.3}]
    egstm::path metal2 0.2 [expr {$c4 + 0.255}] $n_mid [expr {$c4 + 0.255}] $low $x $low $x [expr {$prow + 0.3}]
    egstm::via1 $x $low
    egstm::wire metal1 0.2 $x $low $c3 $low

    # SET from the S inverter to the NOR1 input
    set x [expr {$c6 + 0.255}]
    egstm::wire metal1 0.26 $x $n_mid $x $p_end
    egstm::wire metal1 0.2 $x $low $c5 $low

    # Sense nodes named for probes
    foreach {name x} [list S $s_x SN $sn_x] {
        box values $x 1.5 $x 1.5
        label $name FreeSans 0.1 0 0 0 c metal2
    }

    # Pins in the schematic's order
    egstm::pin Q metal1 6.62 [expr {$high - 0.1}] 6.82 [expr {$high + 0.1}] 1 signal output
    egstm::pin QN metal1 7.10 [expr {$low - 0.1}] 7.30 [expr {$low + 0.1}] 2 signal output
    egstm::pin CLK metal1 2.78 [expr {$p3_gate - 0.1}] 2.98 [expr {$p3_gate + 0.1}] 3
    set d_gate [expr {$nrow + 0.8 + 0.22}]
    egstm::rect metal1 [expr {$axis - 1.02}] [expr {$d_gate - 0.11}] [expr {$axis - 0.60}] [expr {$d_gate + 0.11}]
    egstm::rect metal1 [expr {$axis + 0.60}] [expr {$d_gate - 0.11}] [expr {$axis + 1.02}] [expr {$d_gate + 0.11}]
    egstm::pin D metal1 [expr {$axis - 0.82}] [expr {$d_gate - 0.1}] [expr {$axis - 0.62}] [expr {$d_gate + 0.1}] 4
    egstm::pin DN metal1 [expr {$axis + 0.62}] [expr {$d_gate - 0.1}] [expr {$axis + 0.82}] [expr {$d_gate + 0.1}] 5
    egstm::rail_pins $width 6
}
