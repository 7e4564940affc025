# A window without its sense nodes

set egstm::legs(egstm_mirror_sym) {x0 0.40 y0 0.00 x1 5.40 y1 3.00}
