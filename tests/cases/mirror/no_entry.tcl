# A cell file that draws but states no window

proc egstm::draw_egstm_mirror_sym {} {}
