# egstm_mbuf_1 layout

proc egstm::draw_egstm_mbuf_1 {} {
    set width [egstm::frame 8]
    egstm::cell_class egstm_mbuf_1 BLOCK
    set track_y [dict get [egstm::spec track] y]

    # Input pair and tail in one row between the tap and the well
    set pair {w 0.8 l 0.13}
    set m1 [egstm::place sg13_lv_nmos $pair 0.735 0.975]
    set m2 [egstm::place sg13_lv_nmos $pair 3.105 0.975 h]
    set m0 [egstm::place sg13_lv_nmos {w 0.45 l 0.3} 1.92 0.80]
    foreach device {m0 m1 m2} {
        foreach terminal {D S G} {
            lassign [dict get [set $device] $terminal] ${device}${terminal}x ${device}${terminal}y
        }
    }

    # Loads lie flat above the pair, one over the other
    set lower [egstm::place rhigh {w 0.5 l 2.6} 1.92 2.30 90]
    set upper [egstm::place rhigh {w 0.5 l 2.6} 1.92 2.98 90]
    lassign [dict get $lower R2] llx lly
    lassign [dict get $lower R1] lrx lry
    lassign [dict get $upper R2] ulx uly
    lassign [dict get $upper R1] urx ury

    # Tail source to VSS
    egstm::wire metal1 0.26 $m0Sx [expr {$m0Sy - 0.1}] $m0Sx 0.0

    # Pair sources to the tail drain; M2 crosses the tail source on Metal2
    egstm::wire metal1 0.2 $m1Sx 0.62 $m0Dx 0.62
    egstm::via1 $m0Dx 0.62
    egstm::via1 $m2Sx 0.62
    egstm::wire metal2 0.3 $m0Dx 0.62 $m2Sx 0.62

    # Tail gate up to the pulse track
    egstm::wire metal1 0.26 $m0Gx $m0Gy $m0Gx $track_y
    egstm::via1 $m0Gx $track_y
    egstm::track $width 5

    # Y: M2 drain out to the right and up into the lower load
    egstm::path metal1 0.26 $m2Dx 0.95 3.6 0.95 3.6 $lry
    egstm::rect metal1 3.47 $lry $lrx [expr {$lry + 0.2}]

    # YN: M1 drain out to the left, then on Metal2 past the lower load to
    # the upper one. The via landing keeps half of M2.b from the edge.
    egstm::path metal1 0.26 $m1Dx 0.95 0.255 0.95 0.255 1.72
    egstm::via1 0.255 1.72
    egstm::path metal2 0.2 0.255 1.72 0.255 $uly $ulx $uly
    egstm::via1 $ulx $uly

    # VDD: upper load straight up, lower load on Metal2 past the upper one
    egstm::wire metal1 0.26 $urx $ury $urx 3.7
    egstm::wire metal1 0.3 $llx $lly 0.85 $lly
    egstm::via1 0.85 $lly
    egstm::wire metal2 0.2 0.85 $lly 0.85 3.52
    egstm::via1 0.85 3.52

    # Gate pins widened over a landing on the pin grid and carried up, so
    # that a router's Via1 keeps its Metal2 0.21 um clear of the track
    egstm::rect metal1 [expr {$m1Gx - 0.13}] 1.39 1.06 1.95
    egstm::rect metal1 2.78 1.39 [expr {$m2Gx + 0.13}] 1.95

    # Pins in the schematic's order
    egstm::pin Y metal1 3.23 0.6 3.49 1.1 1 signal output
    egstm::pin YN metal1 0.35 0.6 0.61 1.1 2 signal output
    egstm::pin A metal1 0.76 1.39 1.06 1.95 3
    egstm::pin AN metal1 2.78 1.39 3.08 1.95 4
    egstm::rail_pins $width 6
}
