* zq_retime bench

.param fck=2.5e9
.param tedge=30p
.param trst=1.33n
.param tshift=0
.param tsel1=9.15n
.param tsel2=18.9n
.param searches=1
* ck2q=1 runs only to the first fb edges, dvret offsets the retiming block's own supply
.param ck2q=0
.param dvret=0

* ramp the supplies from zero, the retiming block on its own source
* Every run starts from zero with uic, which skips the operating point of the floating
* dynamic nodes. Reset is held through the ramp.
Vdd vdd 0 PWL(0 0 50p {vdd})
Vret vdd_ret 0 PWL(0 0 50p {vdd+dvret})
Vss vss 0 0

* drive the divider clock and the retiming clocks through 100 ohm each
* Separate sources let the slack searches move the retiming clocks by tshift against the
* divider clock. In the loop both are ck0.
Vck ck_src 0 PULSE(0 {vdd} 300p {tedge} {tedge} {0.5/fck-tedge} {1/fck})
Rck ck_src ck 100
Vck0 ck0_src 0 PULSE(0 {vdd} {300p+tshift} {tedge} {tedge} {0.5/fck-tedge} {1/fck})
Rck0 ck0_src ck0 100
Vck180 ck180_src 0 PULSE(0 {vdd} {300p+tshift+0.5/fck} {tedge} {tedge} {0.5/fck-tedge} {1/fck})
Rck180 ck180_src ck180 100

* restart and select from the logic through kit buffers
Vrst rst_src 0 PWL(0 0 {trst} 0 {trst+tedge} {vdd})
XB1 rstn rst_src vdd vss sg13g2_buf_1
Vsel sel_src 0 PWL(0 0 {tsel1} 0 {tsel1+tedge} {vdd} {tsel2} {vdd} {tsel2+tedge} 0)
XB2 sel sel_src vdd vss sg13g2_buf_1

* drive d from the real divider
XDIV vdd vss ck rstn div16 tap4 zq_tspc_div16
XF1 cnt cntb tap4 cntb vdd vdd vss sg13g2_dfrbp_1

XDUT vdd_ret vss ck0 ck180 div16 rstn sel fb zq_retime

* load fb like the TDC stop and PFD inputs
Cfb fb vss 20f
XI1 fbi1 fb vdd vss sg13g2_inv_1
XI2 fbi2 fb vdd vss sg13g2_inv_1

* add estimated wire loads of the bench nets
Cw1 ck vss 2f
Cw2 ck0 vss 2f
Cw3 ck180 vss 2f
Cw4 div16 vss 3f
Cw5 tap4 vss 10f
Cw6 rstn vss 5f
Cw7 sel vss 5f

.options method=trap klu
.csparam vsup={vdd}
.csparam searches={searches}
.csparam ck2q={ck2q}
.csparam dvret={dvret}
.control
* the pushing run stops after the first fb edges and prints their delays alone
if ck2q > 0.5
  echo "running clock to output, supply offset $&dvret"
  tran 4p 7n 0 4p uic
  let vmid = vsup/2
  let vret = (vsup + dvret)/2
  let tper = 1/2.5e9
  meas tran tck0 when v(ck0)=$&vmid rise=1
  meas tran trstn when v(rstn)=$&vmid rise=1
  meas tran tr1 when v(fb)=$&vret rise=1 td=$&trstn
  meas tran tf1 when v(fb)=$&vret fall=1 td=$&tr1
  let retime_ck2q_ps = (tr1 - tck0 - floor((tr1 - tck0)/tper)*tper)*1e12
  let retime_ck2q_fall_ps = (tf1 - tck0 - floor((tf1 - tck0)/tper)*tper)*1e12
  echo "retime_ck2q_ps = $&retime_ck2q_ps"
  echo "retime_ck2q_fall_ps = $&retime_ck2q_fall_ps"
  quit
end

* vectors die with their plot, so each run prints its own figures and the searches keep
* their state in shell variables

* main run, sel rises near a rising fb edge and falls near a falling one
echo "running main, sel switched twice"
tran 4p 26n 0 4p uic
let vmid = vsup/2
let tper = 1/2.5e9
meas tran tck when v(ck)=$&vmid rise=1
meas tran tck0 when v(ck0)=$&vmid rise=1
meas tran trstn when v(rstn)=$&vmid rise=1
meas tran tdr when v(div16)=$&vmid rise=1 td=$&trstn
meas tran tdf when v(div16)=$&vmid fall=1 td=$&tdr
meas tran tr1 when v(fb)=$&vmid rise=1 td=$&trstn
meas tran tf1 when v(fb)=$&vmid fall=1 td=$&tr1
meas tran tr2 when v(fb)=$&vmid rise=2 td=$&trstn
meas tran tf2 when v(fb)=$&vmid fall=2 td=$&tr1
meas tran tr3 when v(fb)=$&vmid rise=3 td=$&trstn
meas tran tf3 when v(fb)=$&vmid fall=3 td=$&tr1
meas tran tr4 when v(fb)=$&vmid rise=4 td=$&trstn
meas tran tf4 when v(fb)=$&vmid fall=4 td=$&tr1
meas tran iret avg i(Vret) from=$&tr1 to=$&tr2
let ick0 = abs(i(Vck0))
let ick180 = abs(i(Vck180))
meas tran q0 integ ick0 from=$&tr1 to=$&tr2
meas tran q180 integ ick180 from=$&tr1 to=$&tr2

* count fb edges after the restart, a truncated pulse would add some
let hi = (v(fb) gt vmid)*(time gt trstn)
let n = length(hi)
let retime_fb_rises = mean((hi[1,n-1] - hi[0,n-2]) gt 0.5)*(n - 1)

* time against the launching edges
let retime_d_arrival_ps = (tdr - tck - floor((tdr - tck)/tper)*tper)*1e12
let retime_d_arrival_fall_ps = (tdf - tck - floor((tdf - tck)/tper)*tper)*1e12
let retime_ck2q_ps = (tr1 - tck0 - floor((tr1 - tck0)/tper)*tper)*1e12
let retime_ck2q_fall_ps = (tf1 - tck0 - floor((tf1 - tck0)/tper)*tper)*1e12

* measure how early the ck180 gate drive settles before its ck180 edge
let tlook = tr3 - 0.3n
meas tran ta2 when v(xdut.a2p)=$&vmid fall=1 td=$&tlook
meas tran tc180 when v(ck180)=$&vmid rise=1 td=$&ta2
let retime_flop2_margin_ps = (tc180 - ta2)*1e12

* take the step between the two flops from both switch directions
let step_up = tr3 - tr2 - 16*tper
let step_down = tr3 - tr4 + 16*tper
let retime_step_ps = 0.5*(step_up + step_down)*1e12
let retime_step_up_ps = step_up*1e12
let retime_step_down_ps = step_down*1e12

* find the shortest fb pulse through both switches
let widths = vector(7)
let widths[0] = tf1 - tr1
let widths[1] = tr2 - tf1
let widths[2] = tf2 - tr2
let widths[3] = tr3 - tf2
let widths[4] = tf3 - tr3
let widths[5] = tr4 - tf3
let widths[6] = tf4 - tr4
let retime_min_pulse_ns = vecmin(widths)*1e9

* take power and clock pin charge over one div16 period
let retime_power_mw = -iret*vsup*1e3
let retime_ck0_pin_ff = q0/(2*16*vsup)*1e15
let retime_ck180_pin_ff = q180/(2*16*vsup)*1e15
let retime_pin_mismatch_pct = 100*(q0 - q180)/q180

echo "retime_ck2q_ps = $&retime_ck2q_ps"
echo "retime_ck2q_fall_ps = $&retime_ck2q_fall_ps"
echo "retime_step_ps = $&retime_step_ps"
echo "retime_step_up_ps = $&retime_step_up_ps"
echo "retime_step_down_ps = $&retime_step_down_ps"
echo "retime_fb_rises = $&retime_fb_rises"
echo "retime_min_pulse_ns = $&retime_min_pulse_ns"
echo "retime_d_arrival_ps = $&retime_d_arrival_ps"
echo "retime_d_arrival_fall_ps = $&retime_d_arrival_fall_ps"
echo "retime_flop2_margin_ps = $&retime_flop2_margin_ps"
echo "retime_power_mw = $&retime_power_mw"
echo "retime_ck0_pin_ff = $&retime_ck0_pin_ff"
echo "retime_ck180_pin_ff = $&retime_ck180_pin_ff"
echo "retime_pin_mismatch_pct = $&retime_pin_mismatch_pct"

* stop after the main run where the slack searches are not asked for
if searches < 0.5
  quit
end

let tol = 0.1*retime_ck2q_ps*1e-12
let tolf = 0.1*retime_ck2q_fall_ps*1e-12
set tol = "$&tol"
set tolf = "$&tolf"

* run the reference for the slack searches, unshifted clocks and sel held low
* The reference and the moves take 8 ps steps. Against 4 ps at tt and ss, every move passed or
* failed alike, and where a move came within 20 ps of failing its edges moved by at most 0.3 ps
* against the reference.
alterparam trst = 0.93n
alterparam tsel1 = 1
alterparam tsel2 = 2
echo "running slack reference"
reset
tran 8p 6.3n 0 8p uic
let vmid = vsup/2
meas tran trs when v(rstn)=$&vmid rise=1
meas tran tr0 when v(fb)=$&vmid rise=1 td=$&trs
meas tran tf0 when v(fb)=$&vmid fall=1 td=$&tr0
set rise_ref = "$&tr0"
set fall_ref = "$&tf0"

* search the setup slack, retiming clocks moved earlier
* A shift passes when both fb edges keep their place against the shifted clock within
* 10 % of their own clock to output delay. Five halvings resolve 10 ps of setup and
* 11.25 ps of hold, ample against the 30 ps both need.
set lo = 0
set hi = 320e-12
repeat 5
  let mid = ($lo + $hi)/2
  let shift = -mid
  set mid = "$&mid"
  set shift = "$&shift"
  echo "running setup shift $shift"
  alterparam tshift = $shift
  reset
  tran 8p 6.3n 0 8p uic
  let vmid = vsup/2
  let pass = 0
  let hi_fb = (v(fb) gt vmid)*(time gt 1.2e-9)
  let nfb = length(hi_fb)
  let rises = mean((hi_fb[1,nfb-1] - hi_fb[0,nfb-2]) gt 0.5)*(nfb - 1)
  let falls = mean((hi_fb[1,nfb-1] - hi_fb[0,nfb-2]) lt -0.5)*(nfb - 1)
  if rises > 0.5
    if falls > 0.5
      meas tran trx when v(fb)=$&vmid rise=1 td=1.2e-9
      meas tran tfx when v(fb)=$&vmid fall=1 td=$&trx
      if abs(trx - $rise_ref - $shift) < $tol
        if abs(tfx - $fall_ref - $shift) < $tolf
          let pass = 1
        end
      end
    end
  end
  if pass = 1
    set lo = $mid
  else
    set hi = $mid
  end
end
let retime_setup_slack_ps = $lo*1e12
echo "retime_setup_slack_ps = $&retime_setup_slack_ps"

* search the hold slack, retiming clocks moved later
set lo = 0
set hi = 360e-12
repeat 5
  let mid = ($lo + $hi)/2
  set mid = "$&mid"
  echo "running hold shift $mid"
  alterparam tshift = $mid
  reset
  tran 8p 6.3n 0 8p uic
  let vmid = vsup/2
  let pass = 0
  let hi_fb = (v(fb) gt vmid)*(time gt 1.2e-9)
  let nfb = length(hi_fb)
  let rises = mean((hi_fb[1,nfb-1] - hi_fb[0,nfb-2]) gt 0.5)*(nfb - 1)
  let falls = mean((hi_fb[1,nfb-1] - hi_fb[0,nfb-2]) lt -0.5)*(nfb - 1)
  if rises > 0.5
    if falls > 0.5
      meas tran trx when v(fb)=$&vmid rise=1 td=1.2e-9
      meas tran tfx when v(fb)=$&vmid fall=1 td=$&trx
      if abs(trx - $rise_ref - $mid) < $tol
        if abs(tfx - $fall_ref - $mid) < $tolf
          let pass = 1
        end
      end
    end
  end
  if pass = 1
    set lo = $mid
  else
    set hi = $mid
  end
end
let retime_hold_slack_ps = $lo*1e12
echo "retime_hold_slack_ps = $&retime_hold_slack_ps"
quit
.endc
.end
