# A window of no height

set egstm::legs(egstm_mirror_sym) {x0 0.40 y0 3.00 x1 5.40 y1 3.00 nodes {S SN}}
