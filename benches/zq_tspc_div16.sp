* zq_tspc_div16 bench

.param fck=2.5e9
.param tedge=30p
.param trst=1.33n
.param sweep=1

* ramp the supplies from zero, the divider on its own source
* Each run starts from zero with uic, which skips the costly operating point of the
* floating dynamic nodes. Reset is held through the ramp.
Vdd vdd 0 PWL(0 0 50p {vdd})
Vdiv vdd_div 0 PWL(0 0 50p {vdd})
Vss vss 0 0

* drive ck0 through 100 ohm from its own source, so the pin charge can be read
Vck ck_src 0 PULSE(0 {vdd} 100p {tedge} {tedge} {0.5/fck-tedge} {1/fck})
Rck ck_src ck 100

* clock the retiming load
Vckr ckr_src 0 PULSE(0 {vdd} 100p {tedge} {tedge} {0.5/fck-tedge} {1/fck})
Rckr ckr_src ck0r 100
Vckb ckb_src 0 PULSE(0 {vdd} {100p+0.5/fck} {tedge} {tedge} {0.5/fck-tedge} {1/fck})
Rckb ckb_src ck180r 100

* restart from the logic through a kit buffer
Vrst rst_src 0 PWL(0 0 {trst} 0 {trst+tedge} {vdd})
XB1 rstn rst_src vdd vss sg13g2_buf_1
XB2 sel_lo vss vdd vss sg13g2_buf_1

XDUT vdd_div vss ck rstn div16 tap4 zq_tspc_div16

* load div16 with the retiming block and its fb load
XR vdd vss ck0r ck180r div16 rstn sel_lo fb zq_retime
Cfb fb vss 20f
XI1 fbi1 fb vdd vss sg13g2_inv_1
XI2 fbi2 fb vdd vss sg13g2_inv_1

* load tap4 with one counter flop of the logic
XF1 cnt cntb tap4 cntb vdd vdd vss sg13g2_dfrbp_1

* add estimated wire loads of the bench nets
Cw1 ck vss 2f
Cw2 div16 vss 3f
Cw3 tap4 vss 10f
Cw4 rstn vss 5f

.options method=trap klu
.csparam vsup={vdd}
.csparam sweep={sweep}
.control
* vectors die with their plot, so each run prints its own figures and the sweep keeps its
* state in shell variables

* run at 2.5 GHz, rstn arrives 75 ps after a ck edge
echo "running 2.5 GHz, early restart"
tran 4p 12.61n 0 4p uic
let vmid = vsup/2
let tper = 1/2.5e9
meas tran tck1 when v(ck)=$&vmid rise=1
meas tran trstn when v(rstn)=$&vmid rise=1
meas tran tdr1 when v(div16)=$&vmid rise=1 td=$&trstn
meas tran tdf1 when v(div16)=$&vmid fall=1 td=$&tdr1
meas tran tdr2 when v(div16)=$&vmid rise=2 td=$&trstn
meas tran tdf2 when v(div16)=$&vmid fall=2 td=$&trstn
meas tran ttr1 when v(tap4)=$&vmid rise=4 td=$&trstn
meas tran ttr2 when v(tap4)=$&vmid rise=5 td=$&trstn
meas tran idiv avg i(Vdiv) from=$&tdr1 to=$&tdr2
let ickabs = abs(i(Vck))
meas tran qck integ ickabs from=$&tdr1 to=$&tdr2

* measure from the second div16 period on, then restart count, power and pin charge
let nr = floor((tdr1 - tck1)/tper)
let ns = floor((trstn - tck1)/tper)
let div16_ck2q_ps = (tdr2 - tck1 - floor((tdr2 - tck1)/tper)*tper)*1e12
let div16_ck2q_fall_ps = (tdf2 - tck1 - floor((tdf2 - tck1)/tper)*tper)*1e12
let div16_first_edge_ps = (tdr1 - tck1 - nr*tper)*1e12
let div16_restart_cycles = nr - ns
let div16_first_period_err_pct = 100*((tdr2 - tdr1)/(16*tper) - 1)
let div16_duty_pct = 100*(tdf1 - tdr1)/(tdr2 - tdr1)
let tap4_period_err_pct = 100*((ttr2 - ttr1)/(4*tper) - 1)
let div16_power_mw = -idiv*vsup*1e3
let div16_ck_pin_ff = qck/(2*16*vsup)*1e15
echo "div16_ck2q_ps = $&div16_ck2q_ps"
echo "div16_ck2q_fall_ps = $&div16_ck2q_fall_ps"
echo "div16_first_edge_ps = $&div16_first_edge_ps"
echo "div16_restart_cycles = $&div16_restart_cycles"
echo "div16_first_period_err_pct = $&div16_first_period_err_pct"
echo "div16_duty_pct = $&div16_duty_pct"
echo "tap4_period_err_pct = $&tap4_period_err_pct"
echo "div16_power_mw = $&div16_power_mw"
echo "div16_ck_pin_ff = $&div16_ck_pin_ff"

* stop after the first run where the late restart and the frequency sweep are not asked for
if sweep < 0.5
  quit
end

* run again, rstn arrives about 130 ps before a ck edge at tt
echo "running 2.5 GHz, late restart"
alterparam trst = 1.505n
reset
tran 4p 3.31n 0 4p uic
let vmid = vsup/2
let tper = 1/2.5e9
meas tran tck1b when v(ck)=$&vmid rise=1
meas tran trstnb when v(rstn)=$&vmid rise=1
meas tran tdr1b when v(div16)=$&vmid rise=1 td=$&trstnb
let nsb = floor((trstnb - tck1b)/tper)
let div16_restart_cycles_late = floor((tdr1b - tck1b)/tper) - nsb
let div16_restart_setup_ps = (tck1b + (nsb + 1)*tper - trstnb)*1e12
echo "div16_restart_cycles_late = $&div16_restart_cycles_late"
echo "div16_restart_setup_ps = $&div16_restart_setup_ps"

* sweep the frequency, one div16 period each, fmax is the last of an unbroken run of passes
* Past the first failure only the 2.2 and 2.9 GHz flags still need a run.
alterparam trst = 1.33n
set fmax = 0
set alive = 1
set works22 = 0
set works29 = 0
foreach fhz 2.2e9 2.9e9 3.6e9 4.5e9
  let needed = 1
  if $alive = 0
    if $fhz > 2.9e9
      let needed = 0
    end
  end
  if needed = 1
    echo "running $fhz Hz"
    alterparam fck = $fhz
    reset
    let tstop = 1.33n + 22/$fhz
    let tstep = 0.016/$fhz
    tran $&tstep $&tstop 0 $&tstep uic
    let f = $fhz
    let fg = f/1e9
    let vmid = vsup/2
    meas tran trs when v(rstn)=$&vmid rise=1

    * count rising div16 edges after the restart before any meas, which would fail on none
    let hi = (v(div16) gt vmid)*(time gt trs)
    let n = length(hi)
    let nrise = mean((hi[1,n-1] - hi[0,n-2]) gt 0.5)*(n - 1)
    let works = 0
    if nrise > 1.5
      meas tran ta when v(div16)=$&vmid rise=1 td=$&trs
      meas tran tb when v(div16)=$&vmid fall=1 td=$&ta
      meas tran tc when v(div16)=$&vmid rise=2 td=$&trs
      if abs((tc - ta)*f/16 - 1) < 0.01
        if abs((tb - ta)*f/8 - 1) < 0.05
          let works = 1
        end
      end
    end
    echo "divides at $fhz Hz: $&works"
    if works = 0
      set alive = 0
    end
    if $alive = 1
      set fmax = "$&fg"
    end
    if $fhz = 2.2e9
      set works22 = "$&works"
    end
    if $fhz = 2.9e9
      set works29 = "$&works"
    end
  end
end
echo "div16_works_2p2ghz = $works22"
echo "div16_works_2p9ghz = $works29"
if $works22 = 1
  if $works29 = 1
    echo "div16_works = 1"
  else
    echo "div16_works = 0"
  end
else
  echo "div16_works = 0"
end
echo "div16_fmax_ghz = $fmax"
quit
.endc
.end
