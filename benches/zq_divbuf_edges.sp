* zq_divbuf edge bias points
.include benches/lib/loads.spice

.param fin=5g
.param vcm=0.6
.param vpk=0.5
.param tfirst=3.5n

* supplies, the divider on its own source for its power
Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}
Vss vss 0 0

* tank-like differential sine through 100 ohm a side
Vinp srcp 0 SIN({vcm} {vpk} {fin})
Vinn srcn 0 SIN({vcm} {-vpk} {fin})
Rinp srcp ip 100
Rinn srcn in 100

* bias from the bench
Iibc vddd ibc 100u
Iibb vdd ibb 200u
Cw_ibb ibb vss 4f

XDUT vddd vss ip in ibc i_p i_n q_p q_n zq_cml_div2

* four buffers at their own loads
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
.csparam tfirst={tfirst}
.control
tran 1p 4.4n
let vin = v(ip) - v(in)
let vi = v(i_p) - v(i_n)
let half = vsup/2

* find the ck0 rising edge through every stage
meas tran t_div when vi=0 rise=1 td=$&tfirst
let t_from = t_div - 100p
meas tran t_clk when vin=0 cross=1 td=$&t_from
meas tran t_xo when v(xb0.xo)=$&half fall=1 td=$&t_from
meas tran t_x1 when v(xb0.x1)=$&half rise=1 td=$&t_xo
meas tran t_x2 when v(xb0.x2)=$&half fall=1 td=$&t_x1
meas tran t_out when v(ck0)=$&half rise=1 td=$&t_x2
echo "progress: edges found"

* sample the divider at its I crossing
meas tran div_ckp_v find v(xdut.ckp) at=$&t_div
meas tran div_ckn_v find v(xdut.ckn) at=$&t_div
meas tran div_qp_v find v(q_p) at=$&t_div
meas tran div_qn_v find v(q_n) at=$&t_div
meas tran div_ip_v find v(i_p) at=$&t_div
meas tran div_in_v find v(i_n) at=$&t_div
let div_cross_v = (div_ip_v + div_in_v)/2

* sample each buffer stage input at its output crossing
meas tran buf1_ip_v find v(i_p) at=$&t_xo
meas tran buf1_in_v find v(i_n) at=$&t_xo
meas tran buf2_in_v find v(xb0.xo) at=$&t_x1
meas tran buf3_in_v find v(xb0.x1) at=$&t_x2
meas tran buf4_in_v find v(xb0.x2) at=$&t_out

* measure slopes at the crossings, to check the edge currents
let dvi = deriv(vi)
let dxo = deriv(v(xb0.xo))
let dx1 = deriv(v(xb0.x1))
let dx2 = deriv(v(xb0.x2))
let dout = deriv(v(ck0))
meas tran div_slope find dvi at=$&t_div
meas tran buf1_slope find dxo at=$&t_xo
meas tran buf2_slope find dx1 at=$&t_x1
meas tran buf3_slope find dx2 at=$&t_x2
meas tran buf4_slope find dout at=$&t_out

* take windows from each stage input crossing to its output crossing
* Noise counts while the edge current charges the output. Before the input crosses, the output
* rests at a rail or the latch holds it, and that clears earlier noise. The windows then tile the
* delay from the clock crossing to ck0 and no noise is counted twice.
let div_window_ps = (t_div - t_clk)*1e12
let buf1_window_ps = (t_xo - t_div)*1e12
let buf2_window_ps = (t_x1 - t_xo)*1e12
let buf3_window_ps = (t_x2 - t_x1)*1e12
let buf4_window_ps = (t_out - t_x2)*1e12
let div_slope_v_per_ps = div_slope*1e-12
let buf1_slope_v_per_ps = buf1_slope*1e-12
let buf2_slope_v_per_ps = buf2_slope*1e-12
let buf3_slope_v_per_ps = buf3_slope*1e-12
let buf4_slope_v_per_ps = buf4_slope*1e-12

echo "div_window_ps = $&div_window_ps"
echo "buf1_window_ps = $&buf1_window_ps"
echo "buf2_window_ps = $&buf2_window_ps"
echo "buf3_window_ps = $&buf3_window_ps"
echo "buf4_window_ps = $&buf4_window_ps"
echo "div_slope_v_per_ps = $&div_slope_v_per_ps"
echo "buf1_slope_v_per_ps = $&buf1_slope_v_per_ps"
echo "buf2_slope_v_per_ps = $&buf2_slope_v_per_ps"
echo "buf3_slope_v_per_ps = $&buf3_slope_v_per_ps"
echo "buf4_slope_v_per_ps = $&buf4_slope_v_per_ps"
echo "div_ckp_v = $&div_ckp_v"
echo "div_ckn_v = $&div_ckn_v"
echo "div_qp_v = $&div_qp_v"
echo "div_qn_v = $&div_qn_v"
echo "div_cross_v = $&div_cross_v"
echo "buf1_ip_v = $&buf1_ip_v"
echo "buf1_in_v = $&buf1_in_v"
echo "buf2_in_v = $&buf2_in_v"
echo "buf3_in_v = $&buf3_in_v"
echo "buf4_in_v = $&buf4_in_v"
quit
.endc
.end
