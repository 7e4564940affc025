* pgen_1 input inverter and delay chain alone

* A's edges as in the bench
.param rise_at=0.5n fall_at=3.5n edge=50p

vdd vdd 0 {vdd}
va a 0 pwl(0 0 {rise_at} 0 {rise_at + edge} {vdd} {fall_at} {vdd} {fall_at + edge} 0)

* input inverter
xp0 an a vdd vdd sg13_lv_pmos w={xp0_w} l={xp0_l} ng=1
xn0 an a 0 0 sg13_lv_nmos w={xn0_w} l={xn0_l} ng=1

* delay chain
xp1 d1 an vdd vdd sg13_lv_pmos w={xp1_w} l={xp1_l} ng=1
xn1 d1 an 0 0 sg13_lv_nmos w={xn1_w} l={xn1_l} ng=1
xp2 dn d1 vdd vdd sg13_lv_pmos w={xp2_w} l={xp2_l} ng=1
xn2 dn d1 0 0 sg13_lv_nmos w={xn2_w} l={xn2_l} ng=1
xp3 d dn vdd vdd sg13_lv_pmos w={xp3_w} l={xp3_l} ng=1
xn3 d dn 0 0 sg13_lv_nmos w={xn3_w} l={xn3_l} ng=1

* AOI22 gates as load
* Each gate is a MOS capacitor with its channel on its own rail, so its Miller
* charge is missing. DN then rises about 14 ps later than in the cell and the
* falling-edge pulse comes out about 2% wide.
xn5 0 d 0 0 sg13_lv_nmos w={xn5_w} l={xn5_l} ng=1
xp5 vdd d vdd vdd sg13_lv_pmos w={xp5_w} l={xp5_l} ng=1
xn6 0 an 0 0 sg13_lv_nmos w={xn6_w} l={xn6_l} ng=1
xp6 vdd an vdd vdd sg13_lv_pmos w={xp6_w} l={xp6_l} ng=1
xn7 0 dn 0 0 sg13_lv_nmos w={xn7_w} l={xn7_l} ng=1
xp7 vdd dn vdd vdd sg13_lv_pmos w={xp7_w} l={xp7_l} ng=1

.control
tran 0.5p 6.5n 0 0.5p
set wr_singlescale
set wr_vecnames
wrdata pgen_1_chain.txt v(a) v(an) v(dn) v(d)
.endc

.end
