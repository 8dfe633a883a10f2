* zq_tdc_fine bench
.param tref=6.4n
.param tedge=30p
.param nconv=16
.param step=8p
.param first=-60p
.param tres=0.7n
.param cell=1.58p

Vdd vdd 0 {vdd}
Vfine vfn 0 {vdd}
Vss vss 0 0

* reference, and residue edges as the flash sends them: rs_a at a fixed delay, rs_b ramping past it,
* both held until after ref falls
Vref refsrc 0 PULSE(0 {vdd} 1n {tedge} {tedge} {tref/2-tedge} {tref})
Vrsa rsasrc 0 PULSE({vdd} 0 {1n+tres} {tedge} {tedge} {tref/2-tres+0.3n} {tref})
Vrsb rsbsrc 0 PULSE({vdd} 0 {1n+tres+first} {tedge} {tedge} {tref/2-tres+0.3n} {tref+step})
XBref ref refsrc vdd vss sg13g2_buf_4
* residue drivers sized as the flash's output inverters, because a kit inv_2 on the drawn stage's
* rs_a wiring rose in 210 ps against the flash's 113 ps at ss and cut the x window short
XNrsa rs_a rsasrc vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=1
XPrsa rs_a rsasrc vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u m=1
XNrsb rs_b rsbsrc vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=1
XPrsb rs_b rsbsrc vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u m=1
Cwref ref vss 5f
Cwrsa rs_a vss 8f
Cwrsb rs_b vss 8f

XDUT vfn vss rs_a rs_b ref qa0 qa1 qb0 qb1 zq_tdc_fine

* the corner's temperature as a voltage, for the jitter estimate
Btemp ntemp 0 V=temper
Rtemp ntemp 0 1meg

* logic inputs
XLa0 vss qa0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XLa1 vss qa1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XLb0 vss qb0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XLb1 vss qb1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1

.options method=trap
.csparam nconv={nconv}
.csparam tref={tref}
.csparam vsup={vdd}
.csparam cell={cell}
.control
let tstop = 1n + nconv*tref
tran 2p $&tstop 0 32p uic
let half = vsup/2

* latest release edge and latest code after ref, over the conversions after start-up
let latest = 0
let k = 2
while k < nconv
  let tk = 1n + k*tref
  meas tran tox when v(xdut.ox)=$&half rise=1 td=$&tk
  meas tran toe when v(xdut.oe)=$&half rise=1 td=$&tk
  if tox > latest + tk
    let latest = tox - tk
  end
  if toe > latest + tk
    let latest = toe - tk
  end
  let k = k + 1
end
let fine_release_ns = latest*1e9
print fine_release_ns

* Channel select delay from ref to g, both edges. The capture latches in zq_tdc close on ref, so the
* least delay at ff is the codes' hold time.
let gfast = 1
let gslow = 0
let k = 2
while k < nconv
  let tk = 1n + k*tref
  meas tran tr when v(ref)=$&half rise=1 td=$&tk
  meas tran tg when v(xdut.g)=$&half cross=1 td=$&tr
  if tg - tr < gfast
    let gfast = tg - tr
  end
  if tg - tr > gslow
    let gslow = tg - tr
  end
  let k = k + 1
end
let fine_g_delay_min_ns = gfast*1e9
let fine_g_delay_max_ns = gslow*1e9
print fine_g_delay_min_ns
print fine_g_delay_max_ns

* Cell slope at 0.9 V in a release, and the thermal jitter of equation 17 of the reference for two
* cells, with gamma 2/3 and alpha 0.45 as there and I = C dV/dt from this run.
let t3 = 1n + 3*tref
meas tran tv1 when v(xdut.vxb)=0.95 fall=1 td=$&t3
meas tran tv2 when v(xdut.vxb)=0.85 fall=1 td=$&t3
let fine_slope_v_per_ns = 0.1/(tv2 - tv1)*1e-9
let inoise = cell*0.1/(tv2 - tv1)
let fine_cell_ua = inoise*1e6
meas tran tcelsius find v(ntemp) at=1n
let fine_jitter_ps = sqrt(2)*sqrt(1.380649e-23*(273.15 + tcelsius)*cell*(1 + 2/3 + 0.45)/0.45)/inoise*1e12
print fine_slope_v_per_ns
print fine_cell_ua
print fine_jitter_ps

* power over whole reference periods
let tfrom = 1n + 2*tref
meas tran ifine avg i(Vfine) from=$&tfrom to=$&tstop
let fine_power_mw = -ifine*vsup*1e3
print fine_power_mw

set wr_singlescale
set wr_vecnames
wrdata fine.txt v(ref) v(rs_a) v(rs_b) v(qa0) v(qa1) v(qb0) v(qb1) v(xdut.g) v(xdut.ox) v(xdut.oe) v(xdut.vxa) v(xdut.vea) v(xdut.vxb) v(xdut.veb) v(xdut.awkba) v(xdut.awkbb)
quit
.endc
.end
