* sa_1 decisions on the schematic, written out for the crossings in Tcl

* CLK 35 ps 10-90 (43.75 ps ramps), high 1 ns from 0.5 ns and from 2.5 ns
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0.5n 43.75p 43.75p 956.25p 2n 2)

* 120 mV, D high then low, moved at 2 ns while CLK is low
vd d 0 pulse({vdd} {vdd - 0.12} 2n 50p 50p 10n)
vdn dn 0 pulse({vdd - 0.12} {vdd} 2n 50p 50p 10n)

xdut q qn clk d dn vdd 0 egstm_sa_1
cq q 0 4f
cqn qn 0 4f
.ic v(q)=0 v(qn)={vdd}

.control
tran 0.5p 4n 0 1p
set wr_singlescale
set wr_vecnames
wrdata sa_1_decision.txt v(clk) v(xdut.s) v(xdut.sn) v(q) v(qn)
.endc

.end
