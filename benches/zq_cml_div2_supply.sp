* zq_cml_div2 supply bench
.include benches/lib/loads.spice

.param fin=5g
.param vcm=0.6
.param vpk=0.5
.param dv=0

* one supply for the reference, the divider and the buffers
Vdd vdd 0 {vdd+dv}
Vss vss 0 0

* tank-like differential sine through 100 ohm a side
Vinp srcp 0 SIN({vcm} {vpk} {fin})
Vinn srcn 0 SIN({vcm} {-vpk} {fin})
Rinp srcp ip 100
Rinn srcn in 100

* reference, enabled through a kit buffer, its DCO output into the DCO's bias diode
Xben en vdd vdd vss sg13g2_buf_1
Xref vdd vss en ibd ibc_m ibr_m zq_iref
Vacml ibc_m ibc 0
Vabuf ibr_m ibr 0
XLd ibd ibd vdd vdd sg13_lv_pmos w=20u l=0.3u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u m=1
Cw_ibc ibc vss 5f

* buffers on the reference's own output, as in the loop, so ck0 carries both bias pushings
Cw_ibr ibr vss 10f

XDUT vdd vss ip in ibc i_p i_n q_p q_n zq_cml_div2

* four buffers at their own loads
XB0 vdd vss i_p i_n ibr ck0 zq_c2c_buf
XB90 vdd vss q_p q_n ibr ck90 zq_c2c_buf
XB180 vdd vss i_n i_p ibr ck180 zq_c2c_buf
XB270 vdd vss q_n q_p ibr ck270 zq_c2c_buf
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
.csparam vnom={vdd}
.control
* run at 30 mV below, at and above the corner's supply
foreach d -0.03 0 0.03
  alterparam dv=$d
  reset
  tran 1p 6n
  let vin = v(ip) - v(in)
  let vi = v(i_p) - v(i_n)
  let vmid = (vnom + $d)/2

* delays from the input crossing before each rising I edge, over six output cycles
  let dsum = 0
  let csum = 0
  let k = 0
  while k < 6
    let tk = 3n + k*400p
    meas tran tout when vi=0 rise=1 td=$&tk
    let tw = tout - 100p
    meas tran tin when vin=0 cross=1 td=$&tw
    meas tran tck when v(ck0)=$&vmid rise=1 td=$&tout
    let dsum = dsum + (tout - tin)/6
    let csum = csum + (tck - tin)/6
    let k = k + 1
  end

* duty of ck0 over two cycles, swing and bias input
  meas tran tr1 when v(ck0)=$&vmid rise=1 td=3n
  meas tran tf1 when v(ck0)=$&vmid fall=1 td=$&tr1
  meas tran tr2 when v(ck0)=$&vmid rise=5 td=3n
  meas tran tf2 when v(ck0)=$&vmid fall=1 td=$&tr2
  let duty = 100*((tf1 - tr1) + (tf2 - tr2))/2/((tr2 - tr1)/4)
  meas tran vimax max vi from=3n to=6n
  meas tran vib avg v(ibc) from=3n to=6n
  meas tran icml avg i(Vacml) from=3n to=6n
  meas tran ibuf avg i(Vabuf) from=3n to=6n
  echo "progress: supply step $d done"

* keep the figures as strings, because every run starts a new plot
  if $d < 0
    set dlo = $&dsum
    set clo = $&csum
    set slo = $&vimax
    set cmllo = $&icml
    set buflo = $&ibuf
  end
  if $d = 0
    set dnom = $&dsum
    set cnom = $&csum
    set snom = $&vimax
    set dutynom = $&duty
    set vbias = $&vib
    set cmlnom = $&icml
    set bufnom = $&ibuf
  end
  if $d > 0
    set dhi = $&dsum
    set chi = $&csum
    set shi = $&vimax
    set cmlhi = $&icml
    set bufhi = $&ibuf
  end
end

let div_ps = $dnom*1e12
let divbuf_ps = $cnom*1e12
let div_push = ($dhi - $dlo)/60e-3*1e12
let divbuf_push = ($chi - $clo)/60e-3*1e12
let swing_push = ($shi - $slo)/$snom/0.06*100
let cml_push = ($cmlhi - $cmllo)/$cmlnom/0.06*100
let buf_push = ($bufhi - $buflo)/$bufnom/0.06*100
let cml_ua = $cmlnom*1e6
let buf_ua = $bufnom*1e6
echo "div_delay_ps = $&div_ps"
echo "div_delay_push_fs_per_mv = $&div_push"
echo "divbuf_delay_ps = $&divbuf_ps"
echo "divbuf_delay_push_fs_per_mv = $&divbuf_push"
echo "div_duty_ck0_pct = $dutynom"
echo "div_swing_v = $snom"
echo "div_swing_push_pct_per_v = $&swing_push"
echo "div_bias_input_v = $vbias"
echo "iref_cml_ua = $&cml_ua"
echo "iref_cml_push_pct_per_v = $&cml_push"
echo "iref_buf_ua = $&buf_ua"
echo "iref_buf_push_pct_per_v = $&buf_push"
quit
.endc
.end
