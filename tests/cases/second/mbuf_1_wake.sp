* mbuf_1 waking from a tail edge, driver reduced to its loads and current

* same tail edge as the bench
.param tail_start=1n tail_ramp=60p

vdd vdd 0 {vdd}
vtail tail 0 pwl(0 0 {tail_start} 0 {tail_start + tail_ramp} {vdd})

* driver at rest with A high: both loads, its tail current on AN
xr5 vdd a vdd rhigh w={xr1_w} l={xr1_l}
xr6 vdd an vdd rhigh w={xr2_w} l={xr2_l}
idrive an 0 {tail_current}

* cell under test
xm0 tailn tail 0 0 sg13_lv_nmos w={xm0_w} l={xm0_l} ng=1
xm1 yn a tailn 0 sg13_lv_nmos w={xm1_w} l={xm1_l} ng=1
xm2 y an tailn 0 sg13_lv_nmos w={xm2_w} l={xm2_l} ng=1
xr1 vdd y vdd rhigh w={xr1_w} l={xr1_l}
xr2 vdd yn vdd rhigh w={xr2_w} l={xr2_l}

* like gate as load
xl0 ltailn vdd 0 0 sg13_lv_nmos w={xm0_w} l={xm0_l} ng=1
xl1 zn y ltailn 0 sg13_lv_nmos w={xm1_w} l={xm1_l} ng=1
xl2 z yn ltailn 0 sg13_lv_nmos w={xm2_w} l={xm2_l} ng=1
xl3 vdd z vdd rhigh w={xr1_w} l={xr1_l}
xl4 vdd zn vdd rhigh w={xr2_w} l={xr2_l}

.control
tran 0.5p 1.3n 0 0.5p
set wr_singlescale
set wr_vecnames
wrdata mbuf_1_wake.txt v(tail) v(y) v(yn)
.endc

.end
