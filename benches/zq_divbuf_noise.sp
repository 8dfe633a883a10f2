* zq_divbuf noise at the edge bias points
.include benches/lib/loads.spice

* Bias points, from the edge deck at the same corner
.param vcm=0.6
.param div_ckp_v=0.9 div_ckn_v=0.9 div_qp_v=0.9 div_qn_v=0.9 div_cross_v=0.9
.param buf1_ip_v=0.9 buf1_in_v=0.9 buf2_in_v=0.6 buf3_in_v=0.6 buf4_in_v=0.6

* Keep the default solver, because KLU breaks the noise analysis.

* supplies
Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}
Vss vss 0 0

* divider as in the edge deck, its sine source at the common mode
Vinp srcp 0 {vcm}
Vinn srcn 0 {vcm}
Rinp srcp ip 100
Rinn srcn in 100
Iibc vddd ibc 100u
Iibb vdd ibb 200u
Cw_ibb ibb vss 4f
XDUT vddd vss ip in ibc i_p i_n q_p q_n zq_cml_div2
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

* hold the clock gates and the slave outputs at the crossing
* Choke-fed sources set these nodes at DC and leave them free at every analysed frequency, so the
* noise of the 100 ohm sources, the gate bias and the slave still reaches the master.
Lckp xdut.ckp hckp 1k
Vckp hckp 0 {div_ckp_v}
Lckn xdut.ckn hckn 1k
Vckn hckn 0 {div_ckn_v}
Lqp q_p hqp 1k
Vqp hqp 0 {div_qp_v}
Lqn q_n hqn 1k
Vqn hqn 0 {div_qn_v}

* hold both master outputs at their crossing, currents read through zero-volt sources
Vhip hip 0 {div_cross_v}
Vsip i_p hip 0
Vhin hin 0 {div_cross_v}
Vsin i_n hin 0
Hdp div_p 0 Vsip 1
Hdn div_n 0 Vsin 1
Rdp div_p 0 1e9 noisy=0
Rdn div_n 0 1e9 noisy=0
Ediv ndiv 0 div_p div_n 1

* one buffer a stage, each with its output held at mid-supply and its input at the sampled value
* Every stage input is held by an ideal source, so the stage before it adds no noise here.
Iib1 vdd ib1 50u
XS1 vdd vss s1p s1n ib1 s1out zq_c2c_buf
Vs1p s1p 0 {buf1_ip_v}
Vs1n s1n 0 {buf1_in_v}
Vh1 h1 0 {vdd/2}
Vsense1 xs1.xo h1 0
H1 sense1 0 Vsense1 1
R1 sense1 0 1e9 noisy=0

Iib2 vdd ib2 50u
XS2 vdd vss s1p s1n ib2 s2out zq_c2c_buf
Vin2 xs2.xo 0 {buf2_in_v}
Vh2 h2 0 {vdd/2}
Vsense2 xs2.x1 h2 0
H2 sense2 0 Vsense2 1
R2 sense2 0 1e9 noisy=0

Iib3 vdd ib3 50u
XS3 vdd vss s1p s1n ib3 s3out zq_c2c_buf
Vin3 xs3.x1 0 {buf3_in_v}
Vh3 h3 0 {vdd/2}
Vsense3 xs3.x2 h3 0
H3 sense3 0 Vsense3 1
R3 sense3 0 1e9 noisy=0

Iib4 vdd ib4 50u
XS4 vdd vss s1p s1n ib4 s4out zq_c2c_buf
Vin4 xs4.x2 0 {buf4_in_v}
Vh4 h4 0 {vdd/2}
Vsense4 s4out h4 0
H4 sense4 0 Vsense4 1
R4 sense4 0 1e9 noisy=0
XL40 s4out vss zq_lane
XL41 s4out vss zq_lane
XL42 s4out vss zq_lane
XL43 s4out vss zq_lane
Cfb4 s4out vss 15f

* readout check, a 10 kohm resistor whose current noise is 4kT/R
Rchk nchk 0 10k
Vschk nchk 0 0
Hchk sensechk 0 Vschk 1
Rhchk sensechk 0 1e9 noisy=0

* noise input, which only names the analysis
Vnoise nin 0 0 ac 1
Rnoise nin 0 1k noisy=0

* the corner's temperature as a voltage
Btemp ntemp 0 v=temper
Rtemp ntemp 0 1meg

.control
* keep every figure in the constant plot, since each analysis opens a new one
let edges = vector(5)
let holds = vector(5)
let div_noise = vector(4)
let buf1_noise = vector(4)
let buf2_noise = vector(4)
let buf3_noise = vector(4)
let buf4_noise = vector(4)
let chk_noise = vector(4)

op
let temp_c = v(ntemp)

* read each edge current in the direction of its edge
* xo and x2 fall on the rising ck0 edge, so their currents are taken out of the node.
let edges[0] = (i(Vsip) - i(Vsin))*1e6
let edges[1] = -i(Vsense1)*1e6
let edges[2] = i(Vsense2)*1e6
let edges[3] = -i(Vsense3)*1e6
let edges[4] = i(Vsense4)*1e6
set temp_c = $&temp_c

* check that every hold on a cell's inner node carries current
* A renamed inner node would leave its hold on a node of its own, idle, and the figures wrong.
let holds[0] = abs(i(Lckp))
let holds[1] = abs(i(Lckn))
let holds[2] = abs(i(Vin2))
let holds[3] = abs(i(Vin3))
let holds[4] = abs(i(Vin4))
let hold_min_ua = vecmin(holds)*1e6
set hold_min = $&hold_min_ua

echo "progress: bias points held"

* take one point a decade from 10 kHz to 10 GHz, in A/rtHz
* The white level is read at 1 GHz, as for the retiming flop. The 10 GHz point is printed to show
* how flat it stays up to the edge rates, and 10 kHz and 1 MHz give the flicker.
noise v(ndiv) Vnoise dec 1 10k 10g
setplot previous
let div_noise[0] = onoise_spectrum[0]
let div_noise[1] = onoise_spectrum[2]
let div_noise[2] = onoise_spectrum[5]
let div_noise[3] = onoise_spectrum[6]
echo "progress: div noise taken"
noise v(sense1) Vnoise dec 1 10k 10g
setplot previous
let buf1_noise[0] = onoise_spectrum[0]
let buf1_noise[1] = onoise_spectrum[2]
let buf1_noise[2] = onoise_spectrum[5]
let buf1_noise[3] = onoise_spectrum[6]
echo "progress: buf1 noise taken"
noise v(sense2) Vnoise dec 1 10k 10g
setplot previous
let buf2_noise[0] = onoise_spectrum[0]
let buf2_noise[1] = onoise_spectrum[2]
let buf2_noise[2] = onoise_spectrum[5]
let buf2_noise[3] = onoise_spectrum[6]
echo "progress: buf2 noise taken"
noise v(sense3) Vnoise dec 1 10k 10g
setplot previous
let buf3_noise[0] = onoise_spectrum[0]
let buf3_noise[1] = onoise_spectrum[2]
let buf3_noise[2] = onoise_spectrum[5]
let buf3_noise[3] = onoise_spectrum[6]
echo "progress: buf3 noise taken"
noise v(sense4) Vnoise dec 1 10k 10g
setplot previous
let buf4_noise[0] = onoise_spectrum[0]
let buf4_noise[1] = onoise_spectrum[2]
let buf4_noise[2] = onoise_spectrum[5]
let buf4_noise[3] = onoise_spectrum[6]
echo "progress: buf4 noise taken"
noise v(sensechk) Vnoise dec 1 10k 10g
setplot previous
let chk_noise[0] = onoise_spectrum[0]
let chk_noise[1] = onoise_spectrum[2]
let chk_noise[2] = onoise_spectrum[5]
let chk_noise[3] = onoise_spectrum[6]
echo "progress: chk noise taken"

* print after every analysis, since the solver's notes can split a line written among them
echo "temp_c = $temp_c"
echo "hold_min_ua = $hold_min"
let value = edges[0]
echo "div_edge_ua = $&value"
let value = edges[1]
echo "buf1_edge_ua = $&value"
let value = edges[2]
echo "buf2_edge_ua = $&value"
let value = edges[3]
echo "buf3_edge_ua = $&value"
let value = edges[4]
echo "buf4_edge_ua = $&value"
let value = div_noise[0]
echo "div_noise_10k = $&value"
let value = div_noise[1]
echo "div_noise_1meg = $&value"
let value = div_noise[2]
echo "div_noise_1g = $&value"
let value = div_noise[3]
echo "div_noise_10g = $&value"
let value = buf1_noise[0]
echo "buf1_noise_10k = $&value"
let value = buf1_noise[1]
echo "buf1_noise_1meg = $&value"
let value = buf1_noise[2]
echo "buf1_noise_1g = $&value"
let value = buf1_noise[3]
echo "buf1_noise_10g = $&value"
let value = buf2_noise[0]
echo "buf2_noise_10k = $&value"
let value = buf2_noise[1]
echo "buf2_noise_1meg = $&value"
let value = buf2_noise[2]
echo "buf2_noise_1g = $&value"
let value = buf2_noise[3]
echo "buf2_noise_10g = $&value"
let value = buf3_noise[0]
echo "buf3_noise_10k = $&value"
let value = buf3_noise[1]
echo "buf3_noise_1meg = $&value"
let value = buf3_noise[2]
echo "buf3_noise_1g = $&value"
let value = buf3_noise[3]
echo "buf3_noise_10g = $&value"
let value = buf4_noise[0]
echo "buf4_noise_10k = $&value"
let value = buf4_noise[1]
echo "buf4_noise_1meg = $&value"
let value = buf4_noise[2]
echo "buf4_noise_1g = $&value"
let value = buf4_noise[3]
echo "buf4_noise_10g = $&value"
let value = chk_noise[0]
echo "chk_noise_10k = $&value"
let value = chk_noise[1]
echo "chk_noise_1meg = $&value"
let value = chk_noise[2]
echo "chk_noise_1g = $&value"
let value = chk_noise[3]
echo "chk_noise_10g = $&value"
quit
.endc
.end
