* sa_1 one CLK pulse of a set width after a full evaluation of the opposite data

* buffer input: the two pulses in series, 1 ns from 0.1 ns, then width from 2 ns
vdd vdd 0 {vdd}
vfull clk_in clk_trial pulse(0 {vdd} 0.1n 25p 25p 1n 10n)
vtrial clk_trial 0 pulse(0 {vdd} 2n 25p 25p {width - 25p} 10n)

* 240 mV, D low then high at 1.4 ns
vd d 0 pulse({vdd - 0.24} {vdd} 1.4n 50p 50p 10n)
vdn dn 0 pulse({vdd} {vdd - 0.24} 1.4n 50p 50p 10n)

xbuf clk clk_in vdd 0 sg13g2_buf_4
xdut q qn clk d dn vdd 0 egstm_sa_1
xload1 q1 qn1 clk d dn vdd 0 egstm_sa_1
xload2 q2 qn2 clk d dn vdd 0 egstm_sa_1
xload3 q3 qn3 clk d dn vdd 0 egstm_sa_1
xload4 q4 qn4 clk d dn vdd 0 egstm_sa_1
cq q 0 4f
cqn qn 0 4f
cq1 q1 0 4f
cqn1 qn1 0 4f
cq2 q2 0 4f
cqn2 qn2 0 4f
cq3 q3 0 4f
cqn3 qn3 0 4f
cq4 q4 0 4f
cqn4 qn4 0 4f
.ic v(q)={vdd} v(qn)=0 v(q1)={vdd} v(qn1)=0 v(q2)={vdd} v(qn2)=0
+ v(q3)={vdd} v(qn3)=0 v(q4)={vdd} v(qn4)=0

.control
tran 1p 3.8n 0 2p
set wr_singlescale
set wr_vecnames
wrdata sa_1_pulse.txt v(clk) v(q) v(qn)
.endc

.end
