* egstm_sa_1: sense-amplifier flip-flop, Q takes D on CLK rising

.subckt egstm_sa_1 Q QN CLK D DN VDD VSS
* foot, one finger either side of the axis
XN1A FOOT CLK VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XN1B FOOT CLK VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1

* input pair
XN2 X D FOOT VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XN4 XN DN FOOT VSS sg13_lv_nmos w=0.8u l=0.13u ng=1

* cross-coupled pair in cascode over the inputs
XN3 S SN X VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XN5 SN S XN VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XP1 S SN VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
XP2 SN S VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1

* precharge
XP3 S CLK VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
XP4 SN CLK VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1

* output inverters, high on the side that fell
XN6 SET S VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP6 SET S VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XN7 RESET SN VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP7 RESET SN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1

* NOR set-reset latch, QN = !(SET | Q), Q = !(RESET | QN)
XN8 QN SET VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XN9 QN Q VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP8 QN1 SET VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XP9 QN Q QN1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XN10 Q RESET VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XN11 Q QN VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP10 Q1 RESET VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XP11 Q QN Q1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
.ends
