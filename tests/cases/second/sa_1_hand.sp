* sa_1 hand figures: foot stack current as both sense nodes fall, SET pull-up current

vdd vdd 0 {vdd}
vin in 0 {vdd - 0.06}

* foot, input pair and cascodes, sense nodes held at vdd, 3/4 vdd and vdd/2
vtop s_top 0 {vdd}
xtop_n1a foot_top vdd 0 0 sg13_lv_nmos w={xn1a_w} l={xn1a_l} ng=1
xtop_n1b foot_top vdd 0 0 sg13_lv_nmos w={xn1b_w} l={xn1b_l} ng=1
xtop_n2 x_top in foot_top 0 sg13_lv_nmos w={xn2_w} l={xn2_l} ng=1
xtop_n4 xn_top in foot_top 0 sg13_lv_nmos w={xn4_w} l={xn4_l} ng=1
xtop_n3 s_top s_top x_top 0 sg13_lv_nmos w={xn3_w} l={xn3_l} ng=1
xtop_n5 s_top s_top xn_top 0 sg13_lv_nmos w={xn5_w} l={xn5_l} ng=1

vmid s_mid 0 {0.75*vdd}
xmid_n1a foot_mid vdd 0 0 sg13_lv_nmos w={xn1a_w} l={xn1a_l} ng=1
xmid_n1b foot_mid vdd 0 0 sg13_lv_nmos w={xn1b_w} l={xn1b_l} ng=1
xmid_n2 x_mid in foot_mid 0 sg13_lv_nmos w={xn2_w} l={xn2_l} ng=1
xmid_n4 xn_mid in foot_mid 0 sg13_lv_nmos w={xn4_w} l={xn4_l} ng=1
xmid_n3 s_mid s_mid x_mid 0 sg13_lv_nmos w={xn3_w} l={xn3_l} ng=1
xmid_n5 s_mid s_mid xn_mid 0 sg13_lv_nmos w={xn5_w} l={xn5_l} ng=1

vlow s_low 0 {0.5*vdd}
xlow_n1a foot_low vdd 0 0 sg13_lv_nmos w={xn1a_w} l={xn1a_l} ng=1
xlow_n1b foot_low vdd 0 0 sg13_lv_nmos w={xn1b_w} l={xn1b_l} ng=1
xlow_n2 x_low in foot_low 0 sg13_lv_nmos w={xn2_w} l={xn2_l} ng=1
xlow_n4 xn_low in foot_low 0 sg13_lv_nmos w={xn4_w} l={xn4_l} ng=1
xlow_n3 s_low s_low x_low 0 sg13_lv_nmos w={xn3_w} l={xn3_l} ng=1
xlow_n5 s_low s_low xn_low 0 sg13_lv_nmos w={xn5_w} l={xn5_l} ng=1

* SET pull-up with its drain at vdd/2
vset set 0 {0.5*vdd}
xp6 set 0 vdd vdd sg13_lv_pmos w={xp6_w} l={xp6_l} ng=1

.control
op
let stack_top_ua = -1e6*i(vtop)
let stack_mid_ua = -1e6*i(vmid)
let stack_low_ua = -1e6*i(vlow)
let pullup_ua = 1e6*i(vset)
echo "stack_top_ua = $&stack_top_ua"
echo "stack_mid_ua = $&stack_mid_ua"
echo "stack_low_ua = $&stack_low_ua"
echo "pullup_ua = $&pullup_ua"
.endc

.end
