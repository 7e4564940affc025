* sa_1: egstm_sa_1 deciding a 120 mV input of either sign

* CLK edge of 35 ps 10-90 (a 43.75 ps ramp), 1 ns high and 1 ns low
.param split=0.12 edge=43.75p rise1=0.5n rise2=2.5n high=1n flip=2n

vdd vdd 0 {vdd}
vclk clk 0 pwl(0 0 {rise1} 0 {rise1+edge} {vdd} {rise1+high} {vdd} {rise1+high+edge} 0
+ {rise2} 0 {rise2+edge} {vdd} {rise2+high} {vdd} {rise2+high+edge} 0)

* D high for the first decision, low for the second, moved while CLK is low
vd d 0 pwl(0 {vdd} {flip} {vdd} {flip+50p} {vdd-split})
vdn dn 0 pwl(0 {vdd-split} {flip} {vdd-split} {flip+50p} {vdd})

xdut q qn clk d dn vdd 0 egstm_sa_1

* 4 fF on each output
cq q 0 4f
cqn qn 0 4f

* the latch has no reset, so it starts holding 0
.ic v(q)=0 v(qn)={vdd}

.control
tran 0.5p 4n 0 1p
let half = v(vdd)[0]/2
let top = 0.9*v(vdd)[0]
let bottom = 0.1*v(vdd)[0]

* lower sense node over the first 0.8 ns of each CLK-high phase
let sense = (v(xdut.s) lt v(xdut.sn))*v(xdut.s) + (v(xdut.s) ge v(xdut.sn))*v(xdut.sn)
let first = (time ge 0.5n) and (time le 1.3n)
let second = (time ge 2.5n) and (time le 3.3n)
let low_first = vecmin(sense + 2*v(vdd)[0]*(1 - first))
let low_second = vecmin(sense + 2*v(vdd)[0]*(1 - second))

* Q and QN 0.8 ns after each CLK rise and 0.4 ns after each fall
meas tran q_set find v(q) at=1.3n
meas tran qn_set find v(qn) at=1.3n
meas tran q_set_held find v(q) at=1.9n
meas tran qn_set_held find v(qn) at=1.9n
meas tran q_reset find v(q) at=3.3n
meas tran qn_reset find v(qn) at=3.3n
meas tran q_reset_held find v(q) at=3.9n
meas tran qn_reset_held find v(qn) at=3.9n

* A decision counts as right only where a sense node fell through vdd/2.
* Without that, an amplifier that never decides would pass the second
* decision, because the latch still holds the 0 it started with.
let set_right = (low_first lt half) and (q_set gt top) and (qn_set lt bottom) and (q_set_held gt top) and (qn_set_held lt bottom)
let reset_right = (low_second lt half) and (q_reset lt bottom) and (qn_reset gt top) and (q_reset_held lt bottom) and (qn_reset_held gt top)
let errors = 2 - set_right - reset_right
echo "errors = $&errors"

if (low_first lt half) and (low_second lt half)
  meas tran t_first trig v(clk) val=$&half rise=1 targ sense val=$&half fall=1 td=0.5n
  meas tran t_second trig v(clk) val=$&half rise=2 targ sense val=$&half fall=1 td=2.5n
  let decision_ps = 1e12*((t_first gt t_second)*t_first + (t_first le t_second)*t_second)
  echo "decision_ps = $&decision_ps"
else
  echo "no decision: neither sense node fell through vdd/2"
end
.endc

.end
