* egstm_mbuf_1: MCML buffer with pulsed tail, Y = A

.subckt egstm_mbuf_1 Y YN A AN TAIL VDD VSS
* tail
XM0 TAILN TAIL VSS VSS sg13_lv_nmos w=0.45u l=0.3u ng=1

* input pair
XM1 YN A TAILN VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XM2 Y AN TAILN VSS sg13_lv_nmos w=0.8u l=0.13u ng=1

* loads, over the N-well, so their body is VDD
XR1 VDD Y VDD rhigh w=0.5u l=2.6u
XR2 VDD YN VDD rhigh w=0.5u l=2.6u
.ends
