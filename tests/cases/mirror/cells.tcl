# Windows of the test cells drawn by layouts.tcl

namespace eval egstm {}

foreach cell {sym shift left right outside} {
    set egstm::legs(egstm_mirror_$cell) {x0 0.40 y0 0.00 x1 5.40 y1 3.00 nodes {S SN}}
}
unset cell

# A draw proc, as every cell file holds one
proc egstm::draw_egstm_mirror_sym {} {}
