* zq_tdc_pfd bench

.param tref=6.4n
.param tedge=30p
.param t0=1n
.param off1=120p
.param off2=0
.param off3=600p
.param off4=-300p
.param off5=4n
.param off6=120p

* ramp the supplies from zero, the PFD on its own source
Vdd vdd 0 PWL(0 0 50p {vdd})
Vpfd vdd_pfd 0 PWL(0 0 50p {vdd})
Vss vss 0 0

* drive the reference through 100 ohm
Vref ref_src 0 PULSE(0 {vdd} {t0} {tedge} {tedge} {tref/2-tedge} {tref})
Rref ref_src ref 100

* place fb edges at set intervals after each reference edge, 2 ns high, through 100 ohm
* Cycle 0 is a warm-up at the lock point. Then the lock point, zero, late beyond the
* flash range, early, later than half a period, and the lock point again.
.param f0={t0}
.param f1={t0+tref+off1}
.param f2={t0+2*tref+off2}
.param f3={t0+3*tref+off3}
.param f4={t0+4*tref+off4}
.param f5={t0+5*tref+off5}
.param f6={t0+6*tref+off6}
Vfb fb_src 0 PWL(0 0 {f0+120p} 0 {f0+120p+tedge} {vdd} {f0+2n} {vdd} {f0+2n+tedge} 0
+ {f1} 0 {f1+tedge} {vdd} {f1+2n} {vdd} {f1+2n+tedge} 0
+ {f2} 0 {f2+tedge} {vdd} {f2+2n} {vdd} {f2+2n+tedge} 0
+ {f3} 0 {f3+tedge} {vdd} {f3+2n} {vdd} {f3+2n+tedge} 0
+ {f4} 0 {f4+tedge} {vdd} {f4+2n} {vdd} {f4+2n+tedge} 0
+ {f5} 0 {f5+tedge} {vdd} {f5+2n} {vdd} {f5+2n+tedge} 0
+ {f6} 0 {f6+tedge} {vdd} {f6+2n} {vdd} {f6+2n+tedge} 0)
Rfb fb_src fb 100

XDUT vdd_pfd vss ref fb up dn zq_tdc_pfd

* load up and dn with a kit buffer each, as the logic samples them
XB1 up_l up vdd vss sg13g2_buf_1
XB2 dn_l dn vdd vss sg13g2_buf_1

* add estimated wire loads of the bench nets
Cw1 ref vss 3f
Cw2 fb vss 3f
Cw3 up vss 5f
Cw4 dn vss 5f

.options method=trap klu
.csparam vsup={vdd}
.csparam tref={tref}
.csparam t0={t0}
.control
echo "running seven reference cycles"
tran 3p 42.9n 0 3p uic
let vmid = vsup/2

* find the edges of each cycle, cycle k starts 1 ns before its reference edge
let k = 1
let widths = vector(14)
let errors = 0
let intervals = vector(7)
let resetb_low = vector(7)
while k <= 6
  let tw = t0 + k*tref - 1n
  meas tran tr when v(ref)=$&vmid rise=1 td=$&tw
  meas tran tf when v(fb)=$&vmid rise=1 td=$&tw
  meas tran tu1 when v(up)=$&vmid rise=1 td=$&tw
  meas tran tu2 when v(up)=$&vmid fall=1 td=$&tu1
  meas tran td1 when v(dn)=$&vmid rise=1 td=$&tw
  meas tran td2 when v(dn)=$&vmid fall=1 td=$&td1
  meas tran tb1 when v(xdut.rb)=$&vmid fall=1 td=$&tw
  meas tran tb2 when v(xdut.rb)=$&vmid rise=1 td=$&tb1
  let resetb_low[k] = tb2 - tb1
  let tfall = tr + tref/2
  meas tran vu find v(up_l) at=$&tfall
  meas tran vd find v(dn_l) at=$&tfall
  let intervals[k] = tf - tr
  let widths[2*k] = tu2 - tu1
  let widths[2*k+1] = td2 - td1

  * compare the sampled state with the expected one, up set only when fb is 4 ns late
  let su = 0
  let sd = 0
  let eu = 0
  if vu > vmid
    let su = 1
  end
  if vd > vmid
    let sd = 1
  end
  if k = 5
    let eu = 1
  end
  let errors = errors + abs(su - eu) + sd
  let gap_ps = (tf - tr)*1e12
  echo "cycle $&k: interval $&gap_ps ps, up $&su dn $&sd at the falling reference edge"
  let k = k + 1
end

* take the reset pulse as the up width less the interval at the lock point
let pfd_reset_ps = (widths[2] - intervals[1])*1e12
let pfd_dn_lock_ps = widths[3]*1e12
let pfd_up_lock_ps = widths[2]*1e12
let pfd_up_zero_ps = widths[4]*1e12
let pfd_dn_zero_ps = widths[5]*1e12
let pfd_up_late_excess_ps = (widths[6] - intervals[3])*1e12
let pfd_dn_early_excess_ps = (widths[9] + intervals[4])*1e12

* take the internal RESET_B low time at the lock point
let pfd_resetb_low_ps = resetb_low[1]*1e12

let pfd_read_errors = errors

echo "pfd_reset_ps = $&pfd_reset_ps"
echo "pfd_up_lock_ps = $&pfd_up_lock_ps"
echo "pfd_dn_lock_ps = $&pfd_dn_lock_ps"
echo "pfd_up_zero_ps = $&pfd_up_zero_ps"
echo "pfd_dn_zero_ps = $&pfd_dn_zero_ps"
echo "pfd_up_late_excess_ps = $&pfd_up_late_excess_ps"
echo "pfd_dn_early_excess_ps = $&pfd_dn_early_excess_ps"
echo "pfd_resetb_low_ps = $&pfd_resetb_low_ps"
echo "pfd_read_errors = $&pfd_read_errors"
quit
.endc
.end
