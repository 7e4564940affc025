* pgen_1: egstm_pgen_1 pulse into two kit OR inputs

vdd vdd 0 {vdd}
va a 0 pwl(0 0 0.5n 0 0.55n {vdd} 3.5n {vdd} 3.55n 0)
xdut y a vdd 0 egstm_pgen_1
xor0 or0 y 0 vdd 0 sg13g2_or2_1
xor1 or1 y 0 vdd 0 sg13g2_or2_1

.control
tran 1p 6.5n
let half = v(vdd)[0]/2
meas tran peak_rise max v(y) from=0.5n to=3.5n
meas tran peak_fall max v(y) from=3.5n to=6.5n
meas tran t_width_rise trig v(y) val=$&half rise=1 td=0.5n targ v(y) val=$&half fall=1 td=0.5n
meas tran t_width_fall trig v(y) val=$&half rise=1 td=3.5n targ v(y) val=$&half fall=1 td=3.5n
meas tran y_before find v(y) at=0.5n
meas tran y_between find v(y) at=3.5n
meas tran y_after find v(y) at=6.5n

let peak = (peak_rise lt peak_fall)*peak_rise + (peak_rise ge peak_fall)*peak_fall
let high_pct = 100*peak/v(vdd)[0]
let width_rise_ps = 1e12*t_width_rise
let width_fall_ps = 1e12*t_width_fall
let width_ps = (width_rise_ps lt width_fall_ps)*width_rise_ps + (width_rise_ps ge width_fall_ps)*width_fall_ps

* figures only when the output rests low outside the pulses
let rest = abs(vector(y_before)) + abs(y_between) + abs(y_after)
if rest lt 0.1*v(vdd)[0]
  echo "high_pct = $&high_pct"
  echo "width_rise_ps = $&width_rise_ps"
  echo "width_fall_ps = $&width_fall_ps"
  echo "width_ps = $&width_ps"
else
  echo "error: output not low outside the pulses"
end
.endc

.end
