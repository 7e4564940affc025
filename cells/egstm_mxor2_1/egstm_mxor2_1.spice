* egstm_mxor2_1: MCML exclusive OR with pulsed tail, Y = A xor B

.subckt egstm_mxor2_1 Y YN A AN B BN TAIL VDD VSS
* tail
XM0 TAILN TAIL VSS VSS sg13_lv_nmos w=0.8u l=0.3u ng=1

* lower pair; in the adder's sum gate A is the low-swing P, so the pair is
* as wide as a gate contact above it allows under the loads
XM1 NA A TAILN VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XM2 NAN AN TAILN VSS sg13_lv_nmos w=0.8u l=0.13u ng=1

* upper pairs
XM3 Y B NA VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XM4 YN BN NA VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XM5 YN B NAN VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XM6 Y BN NAN VSS sg13_lv_nmos w=0.8u l=0.13u ng=1

* loads, over the N-well, so their body is VDD
XR1 VDD Y VDD rhigh w=0.5u l=2.6u
XR2 VDD YN VDD rhigh w=0.5u l=2.6u
.ends
