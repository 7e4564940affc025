* pgen_1 AOI22 alone, driven by the chain's measured edges

.param rise_at=0.5n fall_at=3.5n edge=50p

vdd vdd 0 {vdd}
va a 0 pwl(0 0 {rise_at} 0 {rise_at + edge} {vdd} {fall_at} {vdd} {fall_at + edge} 0)

* AN, DN and D as piecewise-linear copies of the chain deck's waveforms
.include edges.sp

* AOI22, Y = !(A & D | AN & DN)
xn4 y a s1 0 sg13_lv_nmos w={xn4_w} l={xn4_l} ng=1
xn5 s1 d 0 0 sg13_lv_nmos w={xn5_w} l={xn5_l} ng=1
xn6 y an s2 0 sg13_lv_nmos w={xn6_w} l={xn6_l} ng=1
xn7 s2 dn 0 0 sg13_lv_nmos w={xn7_w} l={xn7_l} ng=1
xp4 y a s3 vdd sg13_lv_pmos w={xp4_w} l={xp4_l} ng=1
xp5 y d s3 vdd sg13_lv_pmos w={xp5_w} l={xp5_l} ng=1
xp6 s3 an vdd vdd sg13_lv_pmos w={xp6_w} l={xp6_l} ng=1
xp7 s3 dn vdd vdd sg13_lv_pmos w={xp7_w} l={xp7_l} ng=1

* rated load, two kit OR inputs
xor0 or0 y 0 vdd 0 sg13g2_or2_1
xor1 or1 y 0 vdd 0 sg13g2_or2_1

.control
tran 0.5p 6.5n 0 0.5p
set wr_singlescale
set wr_vecnames
wrdata pgen_1_aoi.txt v(a) v(y)
.endc

.end
