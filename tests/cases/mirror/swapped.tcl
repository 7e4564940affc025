# A window with its x edges swapped

set egstm::legs(egstm_mirror_sym) {x0 5.40 y0 0.00 x1 0.40 y1 3.00 nodes {S SN}}
