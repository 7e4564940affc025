# A window whose axis falls between two points of Magic's 5 nm grid

set egstm::legs(egstm_mirror_sym) {x0 0.401 y0 0.00 x1 5.40 y1 3.00 nodes {S SN}}
