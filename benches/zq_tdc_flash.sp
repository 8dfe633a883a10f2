* zq_tdc_flash bench
.param tref=6.4n
.param tedge=30p
.param nconv=16
.param step=80p
.param first=20p
.param tstart=1n
* thresholds=1 adds the code thresholds, 144 short runs from the resting state
.param thresholds=0
* offset of the flash's own supply, the drivers staying at vdd
.param dvflash=0

Vdd vdd 0 {vdd}
Vflash vfl 0 {vdd+dvflash}
Vss vss 0 0

* reference and stop through kit drivers, the stop period longer by one step so the interval ramps
Vref refsrc 0 PULSE(0 {vdd} {tstart} {tedge} {tedge} {tref/2-tedge} {tref})
Vstop stopsrc 0 PULSE({vdd} 0 {tstart+first} {tedge} {tedge} {(tref+step)/2-tedge} {tref+step})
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
.csparam tstart={tstart}
.csparam tedge={tedge}
.csparam step={step}
.csparam thresholds={thresholds}
.csparam tref={tref}
.csparam vsup={vdd}
.csparam dvflash={dvflash}
.control
let tstop = tstart + nconv*tref
tran 2p $&tstop 0 32p uic
let half = (vsup + dvflash)/2
let pin = vsup/2

* tap from the line's own nodes in the second conversion
let t2 = tstart + tref
meas tran tap0 when v(xdut.t0)=$&half rise=1 td=$&t2
meas tran tap15 when v(xdut.t15)=$&half rise=1 td=$&t2
let flash_tap_ps = (tap15 - tap0)/15*1e12
let flash_range_ps = 16*flash_tap_ps
print flash_tap_ps
print flash_range_ps

* start pin to tap 0 and stop pin to the latch clock, in the same conversion
meas tran tstartpin when v(start)=$&pin rise=1 td=$&t2
meas tran tstoppin when v(stop)=$&pin rise=1 td=$&t2
meas tran tclock when v(xdut.h)=$&half rise=1 td=$&tstoppin
let flash_start_path_ps = (tap0 - tstartpin)*1e12
let flash_stop_path_ps = (tclock - tstoppin)*1e12
print flash_start_path_ps
print flash_stop_path_ps

* residue t(rs_b) - t(rs_a) over the ramp, skipping the first two conversions and both saturated ends
let xmin = 1
let xmax = -1
let xsum = 0
let count = 0
let k = 2
while k < nconv
  let tk = tstart + k*tref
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
if count > 0
  let residue_mean_ps = xsum/count
  let residue_min_ps = xmin
  let residue_max_ps = xmax
  print residue_mean_ps
  print residue_min_ps
  print residue_max_ps
end

* power over whole reference periods
if nconv > 2
  let tfrom = tstart + 2*tref
  meas tran iflash avg i(Vflash) from=$&tfrom to=$&tstop
  let flash_power_mw = -iflash*(vsup + dvflash)*1e3
  print flash_power_mw
end

* Reset margins from the second conversion to the last but one. A reset starts when h falls and
* ends when the latch node of a set latch is back at 90 % of the supply. A crossing that is not
* found leaves the end at the run's end, so the margin comes out negative.
let high = 0.9*(vsup + dvflash)
let start_margin = 1
let rs_margin = 1
let end_margin = 1
let resets = 0
let conversions = 0
let k = 1
while k < nconv - 1
  let tk = tstart + k*tref
  let tnext = tk + tref
  let tsample = tk + tref/2
  let tfall = tstop
  let treset = tstop
  meas tran tfall when v(start)=$&pin fall=1 td=$&tk
  meas tran treset when v(xdut.h)=$&half fall=1 td=$&tfall
  meas tran tnext when v(start)=$&pin rise=1 td=$&tfall

  * a residue edge is used once it has risen, and released when it falls again
  let tafall = tk
  let tbfall = tk
  meas tran arisen find v(rs_a) at=$&tfall
  meas tran brisen find v(rs_b) at=$&tfall
  if arisen > half
    let tafall = tstop
    meas tran tafall when v(rs_a)=$&half fall=1 td=$&tfall
  end
  if brisen > half
    let tbfall = tstop
    meas tran tbfall when v(rs_b)=$&half fall=1 td=$&tfall
  end
  let conversions = conversions + 1
  let margin = treset - tfall
  if margin < start_margin
    let start_margin = margin
  end
  let used = tafall
  if tbfall > tafall
    let used = tbfall
  end
  let margin = treset - used
  if margin < rs_margin
    let rs_margin = margin
  end

  * latches set at the sampling edge
  foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran xset find v(xdut.x$j) at=$&tsample
    if xset < half
      let tclear = tstop
      meas tran tclear when v(xdut.x$j)=$&high rise=1 td=$&treset
      let margin = tnext - tclear
      if margin < end_margin
        let end_margin = margin
      end
      let resets = resets + 1
    end
  end
  let k = k + 1
end
* no margin is printed without a conversion or a set latch to take it from
if conversions > 0
  let flash_reset_start_ps = start_margin*1e12
  let flash_reset_after_rs_ps = rs_margin*1e12
  print flash_reset_start_ps
  print flash_reset_after_rs_ps
end
if resets > 0
  let flash_reset_end_ps = end_margin*1e12
  print flash_reset_end_ps
end
let flash_resets = resets
print flash_resets

* Code thresholds: the stop crossing at which latch k flips, less tap k's crossing, in ps. The
* first bracket spans 300 ps, and each later one is 80 ps wide about the last threshold moved by
* one tap. Eight halvings leave 1.2 ps and 0.3 ps.
if thresholds > 0
  set vfull = "$&vsup"
  set tbegin = 0.2e-9
  set edge = "$&tedge"
  let width = (tref + step)/2 - tedge
  let period = tref + step
  let refwidth = tref/2 - tedge
  set stopwidth = "$&width"
  set stopperiod = "$&period"
  set refwidth = "$&refwidth"
  set refperiod = "$&tref"
  alter @vref[pulse] = [ 0 $vfull $tbegin $edge $edge $refwidth $refperiod ]
  set suffix = "_ps"
  set lo = 0.05e-9
  set hi = 0.35e-9
  set failed = 0
  set least = 1e9
  set most = -1e9
  foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    set lo0 = "$lo"
    set hi0 = "$hi"

    * Bisect the stop delay between no flip and flip, each run from the resting state. Every
    * value goes through a shell variable, because each run starts a plot of its own and the
    * sources take only literal numbers.
    repeat 8
      let delay = ($lo + $hi)/2
      let trial = $tbegin + delay + 0.5e-9
      set delayvalue = "$&delay"
      set trialstop = "$&trial"
      let stopdelay = $tbegin + delay
      set stopvalue = "$&stopdelay"
      alter @vstop[pulse] = [ $vfull 0 $stopvalue $edge $edge $stopwidth $stopperiod ]
      tran 2p $trialstop 0 32p
      let tread = $trialstop - 10e-12
      meas tran flip find v(therm$j) at=$&tread
      if flip > $vfull/2
        set hi = "$delayvalue"
      else
        set lo = "$delayvalue"
      end
      destroy all
    end

    * a bisection that never left an end did not bracket the threshold
    let edge = ($lo0 = $lo) + ($hi0 = $hi)
    if edge > 0
      set failed = 1
      echo "flash threshold $j not bracketed between $lo0 and $hi0"
    end

    * threshold against the tap from one run at the bracket's middle, and the next bracket
    let delay = ($lo + $hi)/2
    let trial = $tbegin + delay + 0.5e-9
    set delayvalue = "$&delay"
    set trialstop = "$&trial"
    let stopdelay = $tbegin + delay
    set stopvalue = "$&stopdelay"
    let following = $j + 1
    set nj = "$&following"
    alter @vstop[pulse] = [ $vfull 0 $stopvalue $edge $edge $stopwidth $stopperiod ]
    tran 2p $trialstop 0 32p
    let half = $vfull/2
    meas tran tstopx when v(stop)=$&half rise=1
    meas tran tapx when v(xdut.t$j)=$&half rise=1
    meas tran tapnext when v(xdut.t$nj)=$&half rise=1
    let threshold = (tstopx - tapx)*1e12
    echo "flash_thr$j$suffix = $&threshold"
    if threshold < $least
      set least = "$&threshold"
    end
    if threshold > $most
      set most = "$&threshold"
    end
    let lower = $delayvalue + tapnext - tapx - 40e-12
    let upper = lower + 80e-12
    set lo = "$&lower"
    set hi = "$&upper"
    destroy all
  end
  if $failed = 0
    let spread = $most - $least
    echo "flash_thr_spread_ps = $&spread"
  end
end
quit
.endc
.end
