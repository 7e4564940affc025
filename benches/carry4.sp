* carry4: four egstm_mmaj3_1 in a carry chain with A = 0000 and B = 1111, TAIL from a kit buffer that drives twelve tails

.param tr=20p

vdd vdd 0 {vdd}

* carry in at full rail from kit inverters, 1 for the first pulse and 0
* for the second
vci ci_in 0 pwl(0 {vdd} 3.5n {vdd} {3.5n+tr} 0)
eci ci_in_n vdd 0 ci_in 1
xinvci c0 ci_in_n vdd 0 sg13g2_inv_1
xinvcin c0n ci_in vdd 0 sg13g2_inv_1

* two evaluations, each with the inputs settled before TAIL rises
vtail tail_in 0 pulse(0 {vdd} 1n 40p 40p 2n 4n)
xbuf tail tail_in vdd 0 sg13g2_buf_8

* carry chain, every bit propagates
xc1 c1 c1n 0 vdd vdd 0 c0 c0n tail vdd 0 egstm_mmaj3_1
xc2 c2 c2n 0 vdd vdd 0 c1 c1n tail vdd 0 egstm_mmaj3_1
xc3 c3 c3n 0 vdd vdd 0 c2 c2n tail vdd 0 egstm_mmaj3_1
xc4 c4 c4n 0 vdd vdd 0 c3 c3n tail vdd 0 egstm_mmaj3_1

* propagate gates, P = 1 at MCML levels
xp0 p0 p0n 0 vdd vdd 0 tail vdd 0 egstm_mxor2_1
xp1 p1 p1n 0 vdd vdd 0 tail vdd 0 egstm_mxor2_1
xp2 p2 p2n 0 vdd vdd 0 tail vdd 0 egstm_mxor2_1
xp3 p3 p3n 0 vdd vdd 0 tail vdd 0 egstm_mxor2_1

* sum gates, S = P xor C, each on the carry into its bit
xs0 s0 s0n p0 p0n c0 c0n tail vdd 0 egstm_mxor2_1
xs1 s1 s1n p1 p1n c1 c1n tail vdd 0 egstm_mxor2_1
xs2 s2 s2n p2 p2n c2 c2n tail vdd 0 egstm_mxor2_1
xs3 s3 s3n p3 p3n c3 c3n tail vdd 0 egstm_mxor2_1

* carry out into a sense amplifier held in precharge
xsense q qn 0 c4 c4n vdd 0 egstm_sa_1

bout out 0 v=v(c4)-v(c4n)
bsum sum 0 v=v(s3)-v(s3n)

.control
tran 2p 8n
let half = v(vdd)[0]/2
meas tran carry4_one trig v(tail) val=$&half rise=1 targ v(out) val=0.24 rise=1
meas tran carry4_zero trig v(tail) val=$&half rise=2 targ v(out) val=-0.24 fall=1 td=4n
meas tran out_one find v(out) at=2.9n
meas tran out_zero find v(out) at=6.9n
meas tran sum3_one trig v(tail) val=$&half rise=1 targ v(sum) val=-0.24 fall=1
meas tran sum3_zero trig v(tail) val=$&half rise=2 targ v(sum) val=0.24 rise=1 td=4n
let carry4_ps = 1e12*((carry4_one gt carry4_zero)*carry4_one + (carry4_one le carry4_zero)*carry4_zero)
let swing_one = out_one
let swing_zero = -out_zero
let swing_mv = 1000*((swing_one lt swing_zero)*swing_one + (swing_one ge swing_zero)*swing_zero)
echo "carry4_ps = $&carry4_ps"
echo "swing_mv = $&swing_mv"
let sum3_ps = 1e12*((sum3_one gt sum3_zero)*sum3_one + (sum3_one le sum3_zero)*sum3_zero)
echo "sum3_ps = $&sum3_ps"
.endc

.end
