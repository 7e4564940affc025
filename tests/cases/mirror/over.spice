* S 101.01 aF, SN 98.99 aF: 2.02 % apart
.subckt egstm_mirror_sym S SN VDD VSS
Cw0 S VSS 60.01e-18
Cw1 VDD s 0.021f
Cw2 S SN 20a
Cw3 SN VSS 58.99e-18
Cw4 sn x 20e-18
.ends
