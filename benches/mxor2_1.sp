* mxor2_1: egstm_mxor2_1 with both inputs at MCML levels from copies, into one like gate

* One combination of A and B a bit, each single-input edge in both
* directions with the other input at 0 and at 1, then double edges
.param tb=3n tr=20p ton=1.9n tdel=0.8n pulsed=1
.param a0=0 a1=1 a2=1 a3=0 a4=0 a5=0 a6=1 a7=1 a8=0 a9=1 a10=0 a11=1 a12=0 a13=1 a14=0 a15=0
.param b0=0 b1=0 b2=1 b3=1 b4=0 b5=1 b6=1 b7=0 b8=0 b9=1 b10=0 b11=0 b12=1 b13=1 b14=1 b15=0

vdd vdd 0 {vdd}
vddut vddut 0 {vdd}

* TAIL pulses once a bit while the inputs hold, or stays on
vpulse pulse 0 pulse(0 {vdd} {tdel} 60p 60p {ton} {tb})
btail tail 0 v={pulsed}*v(pulse) + (1 - {pulsed})*{vdd}

vdata_a data_a 0 pwl(0 {a0*vdd}
+ {tb} {a0*vdd} {tb+tr} {a1*vdd} {2*tb} {a1*vdd} {2*tb+tr} {a2*vdd} {3*tb} {a2*vdd} {3*tb+tr} {a3*vdd}
+ {4*tb} {a3*vdd} {4*tb+tr} {a4*vdd} {5*tb} {a4*vdd} {5*tb+tr} {a5*vdd} {6*tb} {a5*vdd} {6*tb+tr} {a6*vdd}
+ {7*tb} {a6*vdd} {7*tb+tr} {a7*vdd} {8*tb} {a7*vdd} {8*tb+tr} {a8*vdd} {9*tb} {a8*vdd} {9*tb+tr} {a9*vdd}
+ {10*tb} {a9*vdd} {10*tb+tr} {a10*vdd} {11*tb} {a10*vdd} {11*tb+tr} {a11*vdd} {12*tb} {a11*vdd} {12*tb+tr} {a12*vdd}
+ {13*tb} {a12*vdd} {13*tb+tr} {a13*vdd} {14*tb} {a13*vdd} {14*tb+tr} {a14*vdd} {15*tb} {a14*vdd} {15*tb+tr} {a15*vdd})
vdata_b data_b 0 pwl(0 {b0*vdd}
+ {tb} {b0*vdd} {tb+tr} {b1*vdd} {2*tb} {b1*vdd} {2*tb+tr} {b2*vdd} {3*tb} {b2*vdd} {3*tb+tr} {b3*vdd}
+ {4*tb} {b3*vdd} {4*tb+tr} {b4*vdd} {5*tb} {b4*vdd} {5*tb+tr} {b5*vdd} {6*tb} {b5*vdd} {6*tb+tr} {b6*vdd}
+ {7*tb} {b6*vdd} {7*tb+tr} {b7*vdd} {8*tb} {b7*vdd} {8*tb+tr} {b8*vdd} {9*tb} {b8*vdd} {9*tb+tr} {b9*vdd}
+ {10*tb} {b9*vdd} {10*tb+tr} {b10*vdd} {11*tb} {b10*vdd} {11*tb+tr} {b11*vdd} {12*tb} {b11*vdd} {12*tb+tr} {b12*vdd}
+ {13*tb} {b12*vdd} {13*tb+tr} {b13*vdd} {14*tb} {b13*vdd} {14*tb+tr} {b14*vdd} {15*tb} {b14*vdd} {15*tb+tr} {b15*vdd})
edata_an data_an vdd 0 data_a 1
edata_bn data_bn vdd 0 data_b 1

* drivers: copies with B at 0 pass A through at the cell's own swing
xdrva a an data_a data_an 0 vdd vdd vdd 0 egstm_mxor2_1
xdrvb b bn data_b data_bn 0 vdd vdd vdd 0 egstm_mxor2_1

* device under test, loaded by the lower pair of a like gate as a sum
* gate loads P
xdut y yn a an b bn tail vddut 0 egstm_mxor2_1
xload z zn y yn 0 vdd vdd vdd 0 egstm_mxor2_1

bina ina 0 v=v(a)-v(an)
binb inb 0 v=v(b)-v(bn)
bout out 0 v=v(y)-v(yn)

.control
compose abit values 0 1 1 0 0 0 1 1 0 1 0 1 0 1 0 0
compose bbit values 0 0 1 1 0 1 1 0 0 1 0 0 1 1 1 0
let ybit = abit + bbit - 2*abit*bbit
set tbit = 3e-9

* pulsed run: the tail wakes once a bit with the inputs settled. Each
* wake is timed from 0.7 ns into its bit, 0.1 ns before TAIL rises, when
* the last bit's output has long recovered.
tran 2p 48n
let half_vec = v(vdd)[0]/2
set half = "$&half_vec"
let wake = 0
let swing = 10
let supply = 0
let k = 0
repeat 16
  let sign = 2*ybit[k] - 1
  let start = k*$tbit
  let settled = start + 2.7e-9
  let from = start + 0.7e-9
  if sign gt 0
    meas tran wake_k trig v(tail) val=$half rise=1 td=$&from targ v(out) val=0.24 rise=1 td=$&from
  else
    meas tran wake_k trig v(tail) val=$half rise=1 td=$&from targ v(out) val=-0.24 fall=1 td=$&from
  end
  meas tran out_k find v(out) at=$&settled
  meas tran supply_k find i(vddut) at=$&settled
  if wake_k gt wake
    let wake = wake_k
  end
  if sign*out_k lt swing
    let swing = sign*out_k
  end
  let supply = supply - supply_k/16
  let k = k + 1
end
let swing_mv = 1000*swing
let tail_ua = 1e6*supply
let wake_ps = 1e12*wake
echo "swing_mv = $&swing_mv"
echo "tail_ua = $&tail_ua"
echo "wake_ps = $&wake_ps"

* held run: delay of each single-input edge, input differential to output
* differential, and the latency from the driver's data edge
alterparam pulsed = 0
reset
tran 2p 48n
let delay = 0
let latency = 0
let k = 1
repeat 15
  let start = k*$tbit
  let sign = 2*ybit[k] - 1
  let edge_a = abit[k] - abit[k-1]
  let edge_b = bbit[k] - bbit[k-1]
  if abs(edge_a) + abs(edge_b) eq 1
    if edge_a ne 0
      meas tran t_in when v(ina)=0 cross=1 td=$&start
      meas tran t_data when v(data_a)=$half cross=1 td=$&start
    else
      meas tran t_in when v(inb)=0 cross=1 td=$&start
      meas tran t_data when v(data_b)=$half cross=1 td=$&start
    end
    meas tran t_out when v(out)=0 cross=1 td=$&start
    if t_out - t_in gt delay
      let delay = t_out - t_in
    end
    if t_out - t_data gt latency
      let latency = t_out - t_data
    end
  end
  let k = k + 1
end
let delay_ps = 1e12*delay
echo "delay_ps = $&delay_ps"

* rate sweep: each bit must reach 240 mV of its own sign after the held
* run's worst latency and before the next data edge
set rates = ( 0.5 1 1.5 2 3 4 5 6 8 10 12 15 20 )
set lat = "$&latency"
set max_rate = 0
set failed = 0
foreach rate $rates
  if $failed = 0
    let tbit_vec = 1e-9/$rate
    set tbit = "$&tbit_vec"
    alterparam tb = $tbit
    reset
    let tstop = 17*tbit_vec
    let tstep = tbit_vec/100
    tran $&tstep $&tstop
    let worst = 1
    let k = 1
    repeat 15
      let start = k*$tbit
      let stop = start + $tbit
      let slot = (time ge start + $lat) and (time le stop)
      let reached = ybit[k]*vecmax(v(out)*slot) - (1 - ybit[k])*vecmin(v(out)*slot)
      if reached lt worst
        let worst = reached
      end
      let k = k + 1
    end
    echo "rate $rate GHz, weakest bit $&worst V"
    if worst ge 0.24
      set max_rate = $rate
    else
      set failed = 1
    end
  end
end
echo "max_rate_ghz = $max_rate"
.endc

.end
