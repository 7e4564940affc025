* Hand-summed sense nodes: S 2.05 fF, SN 1.85 fF, so 100 * 0.20 / 1.95 = 10.2564 %
* The S-SN coupling counts on both nodes, and the caps of subcircuit other do not count.
.subckt other S SN
C1 S SN 1p
.ends
.subckt egstm_mirror_sym Q QN S SN VDD VSS
X0 s Q VSS VSS sg13_lv_nmos w=0.6u l=0.13u
Cw0 s VSS 1.2f
Cw1 s sn 0.3f
Cw2 S x 4e-16
Cw3 VDD S 0.15fF
Cw4 sn VSS 1.1f $ **FLOATING
Cw5 SN VDD
+ 0.45f
Cw6 Q QN 1f
.ends egstm_mirror_sym
