* sa_1_clk: least CLK-high time of egstm_sa_1 on a 240 mV input, five on one clock

* first a full evaluation of D low, then D high and a CLK pulse of the trial width
.param split=0.24 edge=25p full=1n width=552p rise1=0.1n flip=1.4n rise2=2n

vdd vdd 0 {vdd}
vin clk_in 0 pwl(0 0 {rise1} 0 {rise1+edge} {vdd} {rise1+full} {vdd} {rise1+full+edge} 0
+ {rise2} 0 {rise2+edge} {vdd} {rise2+width} {vdd} {rise2+width+edge} 0)
vd d 0 pwl(0 {vdd-split} {flip} {vdd-split} {flip+50p} {vdd})
vdn dn 0 pwl(0 {vdd} {flip} {vdd} {flip+50p} {vdd-split})

* kit buffer driving the device under test and four more
xbuf clk clk_in vdd 0 sg13g2_buf_4
xdut q qn clk d dn vdd 0 egstm_sa_1
xsa1 q1 qn1 clk d dn vdd 0 egstm_sa_1
xsa2 q2 qn2 clk d dn vdd 0 egstm_sa_1
xsa3 q3 qn3 clk d dn vdd 0 egstm_sa_1
xsa4 q4 qn4 clk d dn vdd 0 egstm_sa_1

* 4 fF on every output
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

* latches start holding 1, so the first evaluation moves them
.ic v(q)={vdd} v(qn)=0 v(q1)={vdd} v(qn1)=0 v(q2)={vdd} v(qn2)=0
+ v(q3)={vdd} v(qn3)=0 v(q4)={vdd} v(qn4)=0

.control
* Bisection on the pulse width at the buffer input: the first two trials
* check that 552 ps passes and 40 ps fails, then nine halvings of the
* 512 ps between them leave 1 ps. A trial passes when Q held 0 before
* the pulse and holds 1 from 0.9 ns after the latest possible fall.
let fail_width = 40p
let pass_width = 552p
let pin_width = 0
let slew = 0
let bounds_ok = 1
let trial = 0
repeat 11
  if trial eq 0
    let width_vec = pass_width
  else
    if trial eq 1
      let width_vec = fail_width
    else
      let width_vec = (pass_width + fail_width)/2
    end
  end
  set trial_width = "$&width_vec"
  alterparam width = $trial_width
  reset
  tran 1p 3.8n 0 2p

  let half = v(vdd)[0]/2
  let top = 0.9*v(vdd)[0]
  let bottom = 0.1*v(vdd)[0]
  let before = (time ge 1.5n) and (time le 1.95n)
  let after = time ge 3.5n
  let held_before = (vecmax(v(q)*before) lt bottom) and (vecmin(v(qn) + v(vdd)*(1 - before)) gt top)
  let held_after = (vecmin(v(q) + v(vdd)*(1 - after)) gt top) and (vecmax(v(qn)*after) lt bottom)
  let passed = held_before and held_after

  * CLK high time at the pin, where it crossed vdd/2
  let pulse = vecmax(v(clk)*(time ge 1.95n))
  let crossed = pulse gt half
  if crossed
    meas tran t_high trig v(clk) val=$&half rise=1 td=1.95n targ v(clk) val=$&half fall=1 td=1.95n
  else
    let t_high = 0
  end
  echo "trial $trial_width s: passed $&passed, CLK high at the pin $&t_high s"

  if trial eq 0
    let bounds_ok = passed
    * slew: the slower 10-90 edge of the full pulse
    meas tran t_rise trig v(clk) val=$&bottom rise=1 targ v(clk) val=$&top rise=1
    meas tran t_fall trig v(clk) val=$&top fall=1 targ v(clk) val=$&bottom fall=1
    let slew = (t_rise gt t_fall)*t_rise + (t_rise le t_fall)*t_fall
    let pin_width = t_high
  else
    if trial eq 1
      let bounds_ok = bounds_ok and (passed eq 0)
    else
      if passed
        let pass_width = width_vec
        let pin_width = t_high
      else
        let fail_width = width_vec
      end
    end
  end
  let trial = trial + 1
end

if bounds_ok and (pin_width gt 0)
  let clk_high_ps = 1e12*pin_width
  let clk_slew_ps = 1e12*slew
  echo "clk_high_ps = $&clk_high_ps"
  echo "clk_slew_ps = $&clk_slew_ps"
else
  echo "error: 552 ps did not pass, 40 ps did not fail, or CLK never crossed vdd/2"
end
.endc

.end
