* mbuf_1 output node: differential impedance with both stages balanced

vdd vdd 0 {vdd}
va a 0 {vdd - swing/2}
van an 0 {vdd - swing/2}

* cell under test, tail held on
xm0 tailn vdd 0 0 sg13_lv_nmos w={xm0_w} l={xm0_l} ng=1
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

* differential test current
iy y 0 dc 0 ac 1
iyn yn 0 dc 0 ac -1

.control
ac dec 400 1meg 1t
let impedance = mag(v(y) - v(yn))
let low = impedance[0]
let corner = low/sqrt(2)
meas ac corner_hz when impedance=$&corner fall=1
let node_ohm = low/2
echo "node_ohm = $&node_ohm"
echo "corner_hz = $&corner_hz"
.endc

.end
