* SN 101.01 aF, S 98.99 aF: 2.02 % apart, the larger node on the other side
.subckt egstm_mirror_sym S SN VDD VSS
Cw0 SN VSS 60.01e-18
Cw1 VDD sn 0.021f
Cw2 SN S 20a
Cw3 S VSS 58.99e-18
Cw4 s x 20e-18
.ends
