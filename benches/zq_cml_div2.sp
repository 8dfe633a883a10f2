* zq_cml_div2 bench
.include benches/lib/loads.spice

.param fin=5g
.param vcm=0.6
.param vpk=0.5

* supplies, the divider on its own source for its power
Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}
Vss vss 0 0

* tank-like differential sine through 100 ohm a side
Vinp srcp 0 SIN({vcm} {vpk} {fin}) AC 1
Vinn srcn 0 SIN({vcm} {-vpk} {fin}) AC 1 180
Rinp srcp ip 100
Rinn srcn in 100

* bias from the bench
Iibc vddd ibc 100u
Iibb vdd ibb 200u

XDUT vddd vss ip in ibc i_p i_n q_p q_n zq_cml_div2

* four buffers at their own loads
Cw_ibb ibb vss 4f
XB0 vdd vss i_p i_n ibb ck0 zq_c2c_buf
XB90 vdd vss q_p q_n ibb ck90 zq_c2c_buf
XB180 vdd vss i_n i_p ibb ck180 zq_c2c_buf
XB270 vdd vss q_n q_p ibb ck270 zq_c2c_buf
XL00 ck0 vss zq_lane
XL01 ck0 vss zq_lane
XL02 ck0 vss zq_lane
XL03 ck0 vss zq_lane
XL10 ck90 vss zq_lane
XL11 ck90 vss zq_lane
XL12 ck90 vss zq_lane
XL13 ck90 vss zq_lane
XL20 ck180 vss zq_lane
XL21 ck180 vss zq_lane
XL22 ck180 vss zq_lane
XL23 ck180 vss zq_lane
XL30 ck270 vss zq_lane
XL31 ck270 vss zq_lane
XL32 ck270 vss zq_lane
XL33 ck270 vss zq_lane
Cfb0 ck0 vss 15f
Cfb90 ck90 vss 15f
Cfb180 ck180 vss 15f
Cfb270 ck270 vss 15f

* break the symmetry of the latches at start
.ic v(i_n)=0.8

.options method=trap
.csparam vsup={vdd}
.control
let pi = 3.14159265

* input capacitance a side at the bias point, differential drive
ac lin 1 5g 5g
let cin_ff = imag(-i(Vinp)/v(ip))/(2*pi*5e9)*1e15
let cin_ff = mean(cin_ff)
echo "cin_ff = $&cin_ff"

* divide at each input frequency, checked by the output period and swing
* The ends and 5 GHz run first. A frequency between the lowest and the highest that divided
* so far cannot move fin_min or fin_max, so it is skipped. 5.1 GHz, the top of the lock window,
* runs only where 5.7 GHz fails, as at ss devices with bcs passives.
set fmin = 0
set fmax = 0
foreach f 4.0e9 5.0e9 6.2e9 5.7e9 5.1e9 4.5e9
  let inside = 0
  if $fmin > 0
    if $f > $fmin
      if $f < $fmax
        let inside = 1
      end
    end
  end
  if inside = 0
    alterparam fin=$f
    reset
    tran 1p 6n
    let vi = v(i_p) - v(i_n)
    let vq = v(q_p) - v(q_n)
    meas tran ta when vi=0 rise=1 td=3n
    meas tran tb when vi=0 rise=5 td=3n
    meas tran vimax max vi from=3n to=6n
    meas tran ckmax max v(ck0) from=3n to=6n
    meas tran ckmin min v(ck0) from=3n to=6n
    let fout = 4/(tb - ta)
    let ratio = 2*fout/$f
    let ok = (abs(ratio - 1) lt 0.01) and (vimax gt 0.15) and (ckmax gt 0.9*vsup) and (ckmin lt 0.1*vsup)
    echo "div at $f GHz: ratio $&ratio swing $&vimax ok $&ok"
    if ok
      if $fmin = 0
        set fmin = $f
      end
      if $f < $fmin
        set fmin = $f
      end
      if $f > $fmax
        set fmax = $f
      end
    end

* phase error and power at 5 GHz
    if $f = 5.0e9
      let qsum = 0
      let k = 0
      while k < 6
        let tk = 3n + k*400p
        meas tran ti when vi=0 rise=1 td=$&tk
        meas tran tq when vq=0 rise=1 td=$&ti
        let ang = (tq - ti)*fout*360
        let qsum = qsum + ang/6
        let k = k + 1
      end
      let qerr = abs(qsum - 90)
      if abs(qsum - 270) < qerr
        let qerr = abs(qsum - 270)
      end
      meas tran idiv avg i(Vddd) from=3n to=6n
      let pdiv = -idiv*vsup*1e3
      meas tran ibuf avg i(Vdd) from=3n to=6n
      let pbuf = -ibuf*vsup*1e3
      echo "iq_err_deg = $&qerr"
      echo "div_power_mw = $&pdiv"
      echo "buf4_power_mw = $&pbuf"
      echo "iq_swing_v = $&vimax"
      meas tran vgate_max_v max v(xdut.ckp) from=3n to=6n
    end
  end
end
let fmin_ghz = $fmin/1e9
let fmax_ghz = $fmax/1e9
echo "fin_min_ghz = $&fmin_ghz"
echo "fin_max_ghz = $&fmax_ghz"
quit
.endc
.end
