* zq_iref bench

.param realloads=1
.param ten=20n
.param tstop=1u
* xmu 0.49 damps the trapezoidal ringing that otherwise alternates the ammeter currents by 5 %
* from one step to the next.
.options method=trap klu noopiter xmu=0.49

* Supplies
* The loads hang from vdd through Vld, so a DC sweep of Vdd moves both together.
Vdd vdd 0 {vdd}
Vld vld vdd 0

* Enable through a kit buffer
* The dc value holds en high for the supply sweep. The transient starts from the PWL.
Ven sen 0 dc {vdd} pwl(0 0 {ten} 0 {ten+30p} {vdd})
Xben en sen vld 0 sg13g2_buf_1

Xref vdd 0 en dco_m cml_m buf_m zq_iref

* Ammeters into the loads
Vadco dco_m dco 0
Vacml cml_m cml 0
Vabuf buf_m buf 0

* Loads
* The DCO's bias diode, the divider's bias input and the shared input of four buffers.
XLd dco dco vld vld sg13_lv_pmos w=20u l=0.3u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u m=1
.if (realloads == 1)
XLc vld 0 0 0 cml cn1 cn2 cn3 cn4 zq_cml_div2
XLb1 vld 0 0 0 buf bo1 zq_c2c_buf
XLb2 vld 0 0 0 buf bo2 zq_c2c_buf
XLb3 vld 0 0 0 buf bo3 zq_c2c_buf
XLb4 vld 0 0 0 buf bo4 zq_c2c_buf
.else
XLc cml cml 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u m=1
XLb buf buf 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=4
.endif

.csparam ten={ten}
.csparam tstop={tstop}
.csparam vsup={vdd}

.control
tran 0.1n $&tstop 0 1n
echo "progress: transient done"

* Measure currents at the end of the run
let tend = tstop * 0.9
meas tran iref_dco_ua_a avg i(vadco) from=$&tend to=$&tstop
meas tran iref_cml_ua_a avg i(vacml) from=$&tend to=$&tstop
meas tran iref_buf_ua_a avg i(vabuf) from=$&tend to=$&tstop
let idco = -iref_dco_ua_a * 1e6
let icml = iref_cml_ua_a * 1e6
let ibuf = iref_buf_ua_a * 1e6
echo "iref_dco_ua = $&idco"
echo "iref_cml_ua = $&icml"
echo "iref_buf_ua = $&ibuf"

* Measure start-up as the last exit from 2 % of the final sink current
let err = abs(i(vadco) / iref_dco_ua_a - 1)
meas tran tsettle when err=0.02 cross=last
let tsu = (tsettle - ten) * 1e9
echo "iref_startup_ns = $&tsu"

* Measure power of the reference alone
meas tran isup avg i(vdd) from=$&tend to=$&tstop
meas tran iload avg i(vld) from=$&tend to=$&tstop
let pmw = (iload - isup) * vsup * 1e3
echo "iref_power_mw = $&pmw"

* Sweep supply by 30 mV each way
let vlo = vsup - 0.03
let vhi = vsup + 0.03
dc vdd $&vlo $&vhi 0.03
echo "progress: supply sweep done"
let sdco = -i(vadco)
let scml = i(vacml)
let sbuf = i(vabuf)
let pdco = (sdco[2] - sdco[0]) / sdco[1] / 0.06 * 100
let pcml = (scml[2] - scml[0]) / scml[1] / 0.06 * 100
let pbuf = (sbuf[2] - sbuf[0]) / sbuf[1] / 0.06 * 100
echo "iref_dco_push_pct_per_v = $&pdco"
echo "iref_cml_push_pct_per_v = $&pcml"
echo "iref_buf_push_pct_per_v = $&pbuf"
quit
.endc
.end
