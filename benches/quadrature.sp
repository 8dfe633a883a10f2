* quadrature
.include benches/lib/loads.spice

.param band=17
.param tmeas=1.6n
.param ncycles=4
.param tstop={tmeas+(ncycles+1.25)*400p}

* supplies: oscillator, clock path, feedback path and ties
Vosc vdd_osc 0 {vdd}
Vclk vdd_clk 0 {vdd}
Vfb vdd_fb 0 {vdd}
Vss vss 0 0

* bias
Xiref vdd_osc vss en ib_dco ib_cml ib_buf zq_iref
Cw_ibdco ib_dco vss 5f
Cw_ibcml ib_cml vss 5f
Cw_ibbuf ib_buf vss 10f

* band code through kit buffers, fine code 32 and dither 0 from tie cells
Vband0 sband0 0 {vdd*(floor(band/1)-2*floor(band/2))}
Vband1 sband1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vband2 sband2 0 {vdd*(floor(band/4)-2*floor(band/8))}
Vband3 sband3 0 {vdd*(floor(band/8)-2*floor(band/16))}
Vband4 sband4 0 {vdd*(floor(band/16)-2*floor(band/32))}
Xbc0 coarse0 sband0 vdd_fb vss sg13g2_buf_1
Xbc1 coarse1 sband1 vdd_fb vss sg13g2_buf_1
Xbc2 coarse2 sband2 vdd_fb vss sg13g2_buf_1
Xbc3 coarse3 sband3 vdd_fb vss sg13g2_buf_1
Xbc4 coarse4 sband4 vdd_fb vss sg13g2_buf_1
Xtfh0 fine_hi0 vdd_fb vss sg13g2_tiehi
Xtfh1 fine_hi1 vdd_fb vss sg13g2_tiehi
Xtfh2 fine_hi2 vdd_fb vss sg13g2_tiehi
Xtfh3 fine_hi3 vdd_fb vss sg13g2_tiehi
Xtfl0 fine_lo0 vdd_fb vss sg13g2_tielo
Xtfl1 fine_lo1 vdd_fb vss sg13g2_tielo
Xtfl2 fine_lo2 vdd_fb vss sg13g2_tielo
Xtfl3 fine_lo3 vdd_fb vss sg13g2_tielo
Xtdith dith vdd_fb vss sg13g2_tielo
Xten en vdd_fb vss sg13g2_tiehi

* oscillator
Xcoil tp tn ct vss zq_coil
Xdco vdd_osc vss tp tn ct ib_dco coarse0 coarse1 coarse2 coarse3 coarse4 fine_hi0 fine_hi0 fine_hi0
+ fine_hi0 fine_hi0 fine_hi0 fine_hi0 fine_hi0 fine_hi1 fine_hi1 fine_hi1 fine_hi1 fine_hi1 fine_hi1
+ fine_hi1 fine_hi1 fine_hi2 fine_hi2 fine_hi2 fine_hi2 fine_hi2 fine_hi2 fine_hi2 fine_hi2 fine_hi3
+ fine_hi3 fine_hi3 fine_hi3 fine_hi3 fine_hi3 fine_hi3 fine_hi3 fine_lo0 fine_lo0 fine_lo0 fine_lo0
+ fine_lo0 fine_lo0 fine_lo0 fine_lo0 fine_lo1 fine_lo1 fine_lo1 fine_lo1 fine_lo1 fine_lo1 fine_lo1
+ fine_lo1 fine_lo2 fine_lo2 fine_lo2 fine_lo2 fine_lo2 fine_lo2 fine_lo2 fine_lo2 fine_lo3 fine_lo3
+ fine_lo3 fine_lo3 fine_lo3 fine_lo3 fine_lo3 fine_lo3 dith en zq_dco
Cw_tp tp vss 10f
Cw_tn tn vss 10f

* quadrature divider
Xdiv vdd_clk vss tp tn ib_cml i_p i_n q_p q_n zq_cml_div2
Cw_ip i_p vss 8f
Cw_in i_n vss 8f
Cw_qp q_p vss 8f
Cw_qn q_n vss 8f

* phase buffers
Xbuf0 vdd_clk vss i_p i_n ib_buf ck0 zq_c2c_buf
Xbuf90 vdd_clk vss q_p q_n ib_buf ck90 zq_c2c_buf
Xbuf180 vdd_clk vss i_n i_p ib_buf ck180 zq_c2c_buf
Xbuf270 vdd_clk vss q_n q_p ib_buf ck270 zq_c2c_buf

* four lanes a phase
XL0a ck0 vss zq_lane
XL0b ck0 vss zq_lane
XL0c ck0 vss zq_lane
XL0d ck0 vss zq_lane
XL90a ck90 vss zq_lane
XL90b ck90 vss zq_lane
XL90c ck90 vss zq_lane
XL90d ck90 vss zq_lane
XL180a ck180 vss zq_lane
XL180b ck180 vss zq_lane
XL180c ck180 vss zq_lane
XL180d ck180 vss zq_lane
XL270a ck270 vss zq_lane
XL270b ck270 vss zq_lane
XL270c ck270 vss zq_lane
XL270d ck270 vss zq_lane

* feedback path on ck0 and ck180
Xtrstn rstn vdd_fb vss sg13g2_tiehi
Xtsel sel vdd_fb vss sg13g2_tielo
Xdiv16 vdd_fb vss ck0 rstn div16 tap4 zq_tspc_div16
Xretime vdd_fb vss ck0 ck180 div16 rstn sel fb zq_retime
Cw_div16 div16 vss 5f
Cw_tap4 tap4 vss 10f
Cw_fb fb vss 10f

* dummy feedback loads, running so that each pin loads as the ck0 pin does
Xdummy_div90 vdd_fb vss ck90 vdd_fb dummy_div90 dummy_tap90 zq_tspc_div16
Xdummy_div180 vdd_fb vss ck180 vdd_fb dummy_div180 dummy_tap180 zq_tspc_div16
Xdummy_div270 vdd_fb vss ck270 vdd_fb dummy_div270 dummy_tap270 zq_tspc_div16
Xdummy_retime vdd_fb vss ck90 ck270 vss vss vss dummy_fb zq_retime

* start the tank and tip the divider into one state
.ic v(tp)=0.8 v(tn)=0.4 v(i_n)=0.8

* A tiny shunt on every node keeps the dynamic nodes of the feedback cells solvable at the
* operating point, which otherwise takes minutes of source stepping. KLU gave the default solver's
* phases within 0.01 deg (mismatch sample 10 at tt; no mismatch at tt, ss and ff) with 28 % less CPU.
.options method=trap rshunt=1e8 klu
.csparam vsup={vdd}
.csparam tmeas={tmeas}
.csparam ncycles={ncycles}
.csparam tstop={tstop}
.control
* Largest step 4 ps, 50 points a DCO period. Against 2 ps it moved qerr_deg by 0.04 deg at most (mismatch
* samples 2, 6 and 10 at tt; no mismatch at tt, ss and ff) and takes 35 % less CPU.
tran 2p $&tstop 0 4p
echo "progress: transient done"

* rising crossings at mid-supply on a sampler clock pin of each phase
let vmid = vsup/2
let s0 = v(xl0a.far)
let s90 = v(xl90a.far)
let s180 = v(xl180a.far)
let s270 = v(xl270a.far)
meas tran tfirst when s0=$&vmid rise=1 td=$&tmeas
let nlast = ncycles + 1
meas tran tlast when s0=$&vmid rise=$&nlast td=$&tmeas
let tper = (tlast - tfirst)/ncycles
let fdco_ghz = 2e-9/tper
echo "fdco_ghz = $&fdco_ghz"

* average each phase's lag behind ck0 over the window
let d90 = 0
let d180 = 0
let d270 = 0
let k = 0
while k < ncycles
  let tk = tmeas + k*tper
  meas tran t0 when s0=$&vmid rise=1 td=$&tk
  meas tran t90 when s90=$&vmid rise=1 td=$&t0
  meas tran t180 when s180=$&vmid rise=1 td=$&t0
  meas tran t270 when s270=$&vmid rise=1 td=$&t0
  let d90 = d90 + (t90 - t0)/ncycles
  let d180 = d180 + (t180 - t0)/ncycles
  let d270 = d270 + (t270 - t0)/ncycles
  let k = k + 1
end
let a90 = 360*d90/tper
let a180 = 360*d180/tper
let a270 = 360*d270/tper
echo "phase_ck90_deg = $&a90"
echo "phase_ck180_deg = $&a180"
echo "phase_ck270_deg = $&a270"

* largest deviation from 90 deg between adjacent phases
let e1 = abs(a90 - 90)
let e2 = abs(a180 - a90 - 90)
let e3 = abs(a270 - a180 - 90)
let e4 = abs(360 - a270 - 90)
let qerr_deg = e1
if e2 > qerr_deg
  let qerr_deg = e2
end
if e3 > qerr_deg
  let qerr_deg = e3
end
if e4 > qerr_deg
  let qerr_deg = e4
end
echo "qerr_deg = $&qerr_deg"

* duty cycle of ck0
meas tran tup when s0=$&vmid rise=2 td=$&tmeas
meas tran tdown when s0=$&vmid fall=1 td=$&tup
let duty_ck0_pct = 100*(tdown - tup)/tper
echo "duty_ck0_pct = $&duty_ck0_pct"

* power of oscillator, bias, divider and buffers
let tend = tmeas + ncycles*tper
meas tran iosc avg i(Vosc) from=$&tmeas to=$&tend
meas tran iclk avg i(Vclk) from=$&tmeas to=$&tend
let quad_power_mw = -(iosc + iclk)*vsup*1e3
echo "quad_power_mw = $&quad_power_mw"

* CPU and wall time of this simulator process, read from /proc
* The figures are built with chr(61) because the control language drops the spaces around an equals sign.
shell python3 -c "import os;p=os.getppid();f=lambda q:open('/proc/%d/stat'%q).read().rsplit(')',1);g=lambda q:f(q)[0].split('(',1)[1];q=p if g(p)=='ngspice' else int(f(p)[1].split()[1]);t=f(q)[1].split();hz=os.sysconf('SC_CLK_TCK');up=float(open('/proc/uptime').read().split()[0]);print('');print('cpu_s',chr(61),'%.2f'%((int(t[11])+int(t[12]))/hz));print('wall_s',chr(61),'%.2f'%(up-int(t[19])/hz))"
quit
.endc
.end
