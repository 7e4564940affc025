* A capacitor value that does not parse
.subckt egstm_mirror_sym S SN VDD VSS
Cw0 S VSS 1.2f
Cw1 SN VSS 1.2e-1x5
.ends
