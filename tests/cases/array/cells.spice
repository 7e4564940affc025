* cells for the array tests

.subckt good_a Y YN A AN
+ TAIL VDD VSS
R1 Y VDD 1k
.ends

.SUBCKT good_b Y A VDD VSS
R1 Y A 1k
.ENDS
