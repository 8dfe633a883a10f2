* zq_c2c_buf bench
.include benches/lib/loads.spice

.param tper=400p
.param tedge=30p
.param swing=0.45
.param vstep=20m
.param tstep=6.2n

* supply, stepped by 40 mV halfway through
Vdd vdd 0 PWL(0 {vdd-vstep} {tstep} {vdd-vstep} {tstep+50p} {vdd+vstep})
Vss vss 0 0

* divider-like source, common mode tied to the supply, 640 ohm like the divider loads
Vsp vdd srcp PULSE(0 {swing} 0 {tedge} {tedge} {tper/2-tedge} {tper})
Vsn vdd srcn PULSE({swing} 0 0 {tedge} {tedge} {tper/2-tedge} {tper})
Rsp srcp ip 640
Rsn srcn in 640
Cw_ip ip vss 6f
Cw_in in vss 6f

* bias from the bench
Iib vdd ib 50u

XDUT vdd vss ip in ib out zq_c2c_buf

* four lanes and the feedback-path load
XL0 out vss zq_lane
XL1 out vss zq_lane
XL2 out vss zq_lane
XL3 out vss zq_lane
Cfb out vss 15f

.options method=trap
.csparam vsup={vdd}
.csparam vstep={vstep}
.csparam tper={tper}
.control
tran 1p 12.4n
let vdiff = v(ip) - v(in)
let vmid = (vsup - vstep)/2
let vmid_hi = (vsup + vstep)/2

* average delay over four cycles before and after the step
let dlo = 0
let dhi = 0
let k = 0
while k < 4
  let tlo = 3.2n + k*tper
  let thi = 9.2n + k*tper
  meas tran tin_lo when vdiff=0 rise=1 td=$&tlo
  meas tran tout_lo when v(out)=$&vmid rise=1 td=$&tin_lo
  meas tran tin_hi when vdiff=0 rise=1 td=$&thi
  meas tran tout_hi when v(out)=$&vmid_hi rise=1 td=$&tin_hi
  let dlo = dlo + (tout_lo - tin_lo)/4
  let dhi = dhi + (tout_hi - tin_hi)/4
  let k = k + 1
end

* rise, fall and duty cycle before the step
meas tran tr20 when v(out)=$&vmid*0.4 rise=2 td=3.2n
meas tran tr80 when v(out)=$&vmid*1.6 rise=1 td=$&tr20
meas tran tf80 when v(out)=$&vmid*1.6 fall=2 td=3.2n
meas tran tf20 when v(out)=$&vmid*0.4 fall=1 td=$&tf80
meas tran tfin when vdiff=0 fall=2 td=3.2n
meas tran tfout when v(out)=$&vmid fall=1 td=$&tfin
meas tran tup1 when v(out)=$&vmid rise=2 td=3.2n
meas tran tdn1 when v(out)=$&vmid fall=2 td=3.2n
meas tran tup2 when v(out)=$&vmid rise=3 td=3.2n
meas tran iavg avg i(Vdd) from=3.2n to=6n

let delay_ps = (dlo + dhi)*0.5e12
let tfall_delay_ps = (tfout - tfin)*1e12
let rise_ps = (tr80 - tr20)*1e12
let fall_ps = (tf20 - tf80)*1e12
let tperiod = tup2 - tup1
let duty = tdn1 - tup1
if duty < 0
  let duty = duty + tperiod
end
let duty_pct = 100*duty/tperiod
let push_fs_per_mv = (dhi - dlo)*1e15/(2*vstep*1e3)
let power_mw = -iavg*(vsup - vstep)*1e3
echo "delay_ps = $&delay_ps"
echo "fall_delay_ps = $&tfall_delay_ps"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "duty_pct = $&duty_pct"
echo "push_fs_per_mv = $&push_fs_per_mv"
echo "power_mw = $&power_mw"
quit
.endc
.end
