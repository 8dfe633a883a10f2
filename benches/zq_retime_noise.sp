* zq_retime_noise bench

* supplies
Vdd vdd 0 {vdd}
Vret vdd_ret 0 {vdd}
Vss vss 0 0

* clocks as at the fb crossing, through 100 ohm each
* ck180 has fallen by then and the pull-up is fully on. ck0 stays at mid-supply, which keeps the
* ck0 master open so that its held node has an operating point. That node only sets the gate of
* the data device, which is fully on either way.
Vck0 ck0_src 0 {vdd/2}
Rck0 ck0_src ck0 100
Vck180 ck180_src 0 0 ac 1
Rck180 ck180_src ck180 100

* d high and sel low, so the ck0 output drives fb high
Vd d_src 0 {vdd}
XB1 d d_src vdd vss sg13g2_buf_1
Vrst rst_src 0 {vdd}
XB2 rstn rst_src vdd vss sg13g2_buf_1
Vsel sel_src 0 0
XB3 sel sel_src vdd vss sg13g2_buf_1

XDUT vdd_ret vss ck0 ck180 d rstn sel fb zq_retime

* hold fb at mid-supply through a noiseless 1 ohm sense resistor
* The pull-up's noise current then shows as voltage across Rsense. The source also takes the
* pull-up's current at the crossing.
Rsense fb fbs 1 noisy=0
Vfb fbs 0 {vdd/2}

* A tiny shunt on every node gives the dynamic nodes of the select flops an operating point.
.options rshunt=1e8
.csparam vsup={vdd}
.control
op
let retime_edge_ua = i(Vfb)*1e6
echo "retime_edge_ua = $&retime_edge_ua"

* white current noise at 1 GHz, in the flat part of the spectrum
noise v(fb) Vck180 dec 10 100meg 10g
setplot noise1
let sv = onoise_spectrum[10]
let fsv = frequency[10]
echo "progress: noise taken at $&fsv Hz"
let retime_noise_pa_per_rthz = sv*1e12
echo "retime_noise_pa_per_rthz = $&retime_noise_pa_per_rthz"
quit
.endc
.end
