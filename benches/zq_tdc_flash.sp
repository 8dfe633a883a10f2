* zq_tdc_flash bench
.param tref=6.4n
.param tedge=30p
.param nconv=16
.param step=80p
.param first=20p

Vdd vdd 0 {vdd}
Vflash vfl 0 {vdd}
Vss vss 0 0

* reference and stop through kit drivers, the stop period longer by one step so the interval ramps
Vref refsrc 0 PULSE(0 {vdd} 1n {tedge} {tedge} {tref/2-tedge} {tref})
Vstop stopsrc 0 PULSE({vdd} 0 {1n+first} {tedge} {tedge} {(tref+step)/2-tedge} {tref+step})
XBref start refsrc vdd vss sg13g2_buf_4
XIstop stop stopsrc vdd vss sg13g2_inv_4
Cwstart start vss 5f
Cwstop stop vss 5f

XDUT vfl vss start stop therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 rs_a rs_b zq_tdc_flash

* fine stage inputs and logic inputs
XLa vss rs_a vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
XLb vss rs_b vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
Cwrsa rs_a vss 8f
Cwrsb rs_b vss 8f
XL0 vss therm0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XL1 vss therm1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XL2 vss therm2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XL3 vss therm3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XL4 vss therm4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XL5 vss therm5 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XL6 vss therm6 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XL7 vss therm7 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XL8 vss therm8 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XL9 vss therm9 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XL10 vss therm10 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XL11 vss therm11 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XL12 vss therm12 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XL13 vss therm13 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XL14 vss therm14 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XL15 vss therm15 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1

.options method=trap
.csparam nconv={nconv}
.csparam tref={tref}
.csparam vsup={vdd}
.control
let tstop = 1n + nconv*tref
tran 2p $&tstop 0 32p uic
let half = vsup/2

* tap from the line's own nodes in the second conversion
let t2 = 1n + tref
meas tran tap0 when v(xdut.t0)=$&half rise=1 td=$&t2
meas tran tap15 when v(xdut.t15)=$&half rise=1 td=$&t2
let flash_tap_ps = (tap15 - tap0)/15*1e12
let flash_range_ps = 16*flash_tap_ps
print flash_tap_ps
print flash_range_ps

* residue t(rs_b) - t(rs_a) over the ramp, skipping the first two conversions and both saturated ends
let xmin = 1
let xmax = -1
let xsum = 0
let count = 0
let k = 2
while k < nconv
  let tk = 1n + k*tref
  meas tran ta when v(rs_a)=$&half rise=1 td=$&tk
  meas tran tb when v(rs_b)=$&half rise=1 td=$&tk
  let x = (tb - ta)*1e12
  let ts = tk + tref/2
  meas tran first find v(therm0) at=$&ts
  meas tran last find v(therm15) at=$&ts
  let inside = 0
  if first > half
    if last < half
      let inside = 1
    end
  end
  if ta < tk
    let inside = 0
  end
  if tb < tk
    let inside = 0
  end
  if (ta - tk) > tref/2
    let inside = 0
  end
  if inside > 0
    let xsum = xsum + x
    let count = count + 1
    if x < xmin
      let xmin = x
    end
    if x > xmax
      let xmax = x
    end
  end
  let k = k + 1
end
let residue_mean_ps = xsum/count
let residue_min_ps = xmin
let residue_max_ps = xmax
print residue_mean_ps
print residue_min_ps
print residue_max_ps

* power over whole reference periods
let tfrom = 1n + 2*tref
meas tran iflash avg i(Vflash) from=$&tfrom to=$&tstop
let flash_power_mw = -iflash*vsup*1e3
print flash_power_mw
quit
.endc
.end
