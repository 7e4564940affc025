* mbuf_1: egstm_mbuf_1 at MCML levels from a copy, into one like gate

* data pattern: held high before t0, then one bit per tb
.param tb=4n t0=3n tr=20p
.param b0=0 b1=1 b2=0 b3=0 b4=0 b5=1 b6=1 b7=1 b8=0 b9=1 b10=0 b11=1 b12=1 b13=0 b14=0 b15=1

vdd vdd 0 {vdd}
vddut vddut 0 {vdd}
vtail tail 0 pwl(0 0 1n 0 1.06n {vdd})
vdata data 0 pwl(0 {vdd} {t0} {vdd}
+ {t0+tr} {b0*vdd} {t0+tb} {b0*vdd} {t0+tb+tr} {b1*vdd} {t0+2*tb} {b1*vdd}
+ {t0+2*tb+tr} {b2*vdd} {t0+3*tb} {b2*vdd} {t0+3*tb+tr} {b3*vdd} {t0+4*tb} {b3*vdd}
+ {t0+4*tb+tr} {b4*vdd} {t0+5*tb} {b4*vdd} {t0+5*tb+tr} {b5*vdd} {t0+6*tb} {b5*vdd}
+ {t0+6*tb+tr} {b6*vdd} {t0+7*tb} {b6*vdd} {t0+7*tb+tr} {b7*vdd} {t0+8*tb} {b7*vdd}
+ {t0+8*tb+tr} {b8*vdd} {t0+9*tb} {b8*vdd} {t0+9*tb+tr} {b9*vdd} {t0+10*tb} {b9*vdd}
+ {t0+10*tb+tr} {b10*vdd} {t0+11*tb} {b10*vdd} {t0+11*tb+tr} {b11*vdd} {t0+12*tb} {b11*vdd}
+ {t0+12*tb+tr} {b12*vdd} {t0+13*tb} {b12*vdd} {t0+13*tb+tr} {b13*vdd} {t0+14*tb} {b13*vdd}
+ {t0+14*tb+tr} {b14*vdd} {t0+15*tb} {b14*vdd} {t0+15*tb+tr} {b15*vdd})
edatan datan vdd 0 data 1

* driver, device under test, load
xdrv a an data datan vdd vdd 0 egstm_mbuf_1
xdut y yn a an tail vddut 0 egstm_mbuf_1
xload z zn y yn vdd vdd 0 egstm_mbuf_1

bin in 0 v=v(a)-v(an)
bout out 0 v=v(y)-v(yn)

.control
* one slow run: wake, settled swing, tail current, delay
tran 2p 11n
let half = v(vdd)[0]/2
meas tran t_wake_s trig v(tail) val=$&half rise=1 targ v(out) val=0.24 rise=1
meas tran out_high find v(out) at=2.9n
meas tran out_low find v(out) at=6.9n
meas tran supply_high find i(vddut) at=2.9n
meas tran supply_low find i(vddut) at=6.9n
meas tran t_fall_s trig v(in) val=0 fall=1 targ v(out) val=0 fall=1 td=3n
meas tran t_rise_s trig v(in) val=0 rise=1 targ v(out) val=0 rise=1 td=3n
meas tran lat_fall_s trig v(data) val=$&half fall=1 targ v(out) val=0 fall=1 td=3n
meas tran lat_rise_s trig v(data) val=$&half rise=1 targ v(out) val=0 rise=1 td=3n

let swing_high = out_high
let swing_low = -out_low
let swing_mv = 1000*((swing_high lt swing_low)*swing_high + (swing_high ge swing_low)*swing_low)
let tail_ua = -1e6*(supply_high + supply_low)/2
let delay_ps = 1e12*((t_fall_s gt t_rise_s)*t_fall_s + (t_fall_s le t_rise_s)*t_rise_s)
let wake_ps = 1e12*t_wake_s
let latency = (lat_fall_s + lat_rise_s)/2
echo "swing_mv = $&swing_mv"
echo "tail_ua = $&tail_ua"
echo "delay_ps = $&delay_ps"
echo "wake_ps = $&wake_ps"

* rate sweep: each bit must reach 240 mV of its own sign after its output
* crossing (the slow run's latency) and before the next data edge. Ending
* there keeps the gate-drain kick of the next edge, which briefly pushes the
* old bit further, out of the figure.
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
    let tstop = 3e-9 + 17*tbit_vec
    let tstep = tbit_vec/100
    tran $&tstep $&tstop
    let worst = 1
    let k = 0
    repeat 16
      let start = 3e-9 + k*$tbit
      let stop = start + $tbit
      let bit = vecmax(v(data)*((time ge start + $tbit/2) and (time le stop))) gt v(vdd)[0]/2
      let slot = (time ge start + $lat) and (time le stop)
      let reached = bit*vecmax(v(out)*slot) - (1 - bit)*vecmin(v(out)*slot)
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
