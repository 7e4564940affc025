* egstm_pgen_1: pulse of width W on either edge of A

.subckt egstm_pgen_1 Y A VDD VSS
* input inverter
XP0 AN A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XN0 AN A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* delay chain, three long-channel inverters
XP1 D1 AN VDD VDD sg13_lv_pmos w=0.3u l=0.31u ng=1
XN1 D1 AN VSS VSS sg13_lv_nmos w=0.3u l=0.31u ng=1
XP2 DN D1 VDD VDD sg13_lv_pmos w=0.3u l=0.31u ng=1
XN2 DN D1 VSS VSS sg13_lv_nmos w=0.3u l=0.31u ng=1
XP3 D DN VDD VDD sg13_lv_pmos w=0.3u l=0.31u ng=1
XN3 D DN VSS VSS sg13_lv_nmos w=0.3u l=0.31u ng=1

* Y = !(A & D | AN & DN), high while A and D differ
XN4 Y A S1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN5 S1 D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN6 Y AN S2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XN7 S2 DN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP4 Y A S3 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XP5 Y D S3 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XP6 S3 AN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XP7 S3 DN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
.ends
