* Resistance extraction splits SN into SN and SN__1, which count as one node:
* S 1.10 fF, SN 0.30 + 0.50 + 0.25 = 1.05 fF
.subckt egstm_mirror_sym S SN VDD VSS
Rw0 SN SN__1 12.5
Cw0 S SN__1 0.3f
Cw1 S VSS 0.8f
Cw2 SN VSS 0.5f
Cw3 sn__1 VDD 0.25f
Cw4 SN SN__1 2f
.ends
