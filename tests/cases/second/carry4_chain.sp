* carry4 second simulation: the bench's chain and loads with the carry in held by ideal sources

vdd vdd 0 {vdd}
vci c0 0 {vdd}
vcin c0n 0 0

* TAIL edge through the kit buffer, as in the bench
vtail tail_in 0 pwl(0 0 1n 0 1.04n {vdd})
xbuf tail tail_in vdd 0 sg13g2_buf_8

xc1 c1 c1n 0 vdd vdd 0 c0 c0n tail vdd 0 egstm_mmaj3_1
xc2 c2 c2n 0 vdd vdd 0 c1 c1n tail vdd 0 egstm_mmaj3_1
xc3 c3 c3n 0 vdd vdd 0 c2 c2n tail vdd 0 egstm_mmaj3_1
xc4 c4 c4n 0 vdd vdd 0 c3 c3n tail vdd 0 egstm_mmaj3_1

xp0 p0 p0n 0 vdd vdd 0 tail vdd 0 egstm_mxor2_1
xp1 p1 p1n 0 vdd vdd 0 tail vdd 0 egstm_mxor2_1
xp2 p2 p2n 0 vdd vdd 0 tail vdd 0 egstm_mxor2_1
xp3 p3 p3n 0 vdd vdd 0 tail vdd 0 egstm_mxor2_1
xs0 s0 s0n p0 p0n c0 c0n tail vdd 0 egstm_mxor2_1
xs1 s1 s1n p1 p1n c1 c1n tail vdd 0 egstm_mxor2_1
xs2 s2 s2n p2 p2n c2 c2n tail vdd 0 egstm_mxor2_1
xs3 s3 s3n p3 p3n c3 c3n tail vdd 0 egstm_mxor2_1

xsense q qn 0 c4 c4n vdd 0 egstm_sa_1

.control
tran 1p 3n
set wr_singlescale
set wr_vecnames
wrdata carry4_chain.txt v(tail) v(c4) v(c4n)
.endc

.end
