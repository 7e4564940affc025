# A window about the same axis that takes in the shapes outside the usual one

set egstm::legs(egstm_mirror_outside) {x0 0.00 y0 0.00 x1 5.80 y1 3.60 nodes {S SN}}
