* egstm_mmaj3_1: MCML majority with pulsed tail, Y = MAJ(A, B, C)

.subckt egstm_mmaj3_1 Y YN A AN B BN C CN TAIL VDD VSS
* tail
XM0 TAILN TAIL VSS VSS sg13_lv_nmos w=0.72u l=0.15u ng=1

* A pair
XM1 NA A TAILN VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
XM2 NAN AN TAILN VSS sg13_lv_nmos w=0.72u l=0.13u ng=1

* B pairs: A and B equal decide, A and B unequal hand over to C
XM3 YN B NA VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
XM4 NX BN NA VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
XM5 NX B NAN VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
XM6 Y BN NAN VSS sg13_lv_nmos w=0.72u l=0.13u ng=1

* C pair on top, for the low-swing carry
XM7 YN C NX VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
XM8 Y CN NX VSS sg13_lv_nmos w=0.72u l=0.13u ng=1

* loads, over the N-well, so their body is VDD
XR1 VDD Y VDD rhigh w=0.5u l=2.9u
XR2 VDD YN VDD rhigh w=0.5u l=2.9u
.ends
