* No capacitor on SN
.subckt egstm_mirror_sym S SN VDD VSS
Cw0 S VSS 1.2f
Cw1 S VDD 0.4f
.ends
