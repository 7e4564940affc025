* S 100.99 aF, SN 99.01 aF: 1.98 % apart
.subckt egstm_mirror_sym S SN VDD VSS
Cw0 S VSS 59.99e-18
Cw1 VDD s 0.021f
Cw2 S SN 20a
Cw3 SN VSS 59.01e-18
Cw4 sn x 20e-18
.ends
