* DCO at half its fine range
.subckt zq_dco_half vdd vdig vref tp tn ct coarse=17

* band code
vc0 sc0 0 {vdd*(floor(coarse/1)-2*floor(coarse/2))}
vc1 sc1 0 {vdd*(floor(coarse/2)-2*floor(coarse/4))}
vc2 sc2 0 {vdd*(floor(coarse/4)-2*floor(coarse/8))}
vc3 sc3 0 {vdd*(floor(coarse/8)-2*floor(coarse/16))}
vc4 sc4 0 {vdd*(floor(coarse/16)-2*floor(coarse/32))}
rc0 sc0 c0 1k
rc1 sc1 c1 1k
rc2 sc2 c2 1k
rc3 sc3 c3 1k
rc4 sc4 c4 1k

* fine code and enable
* The 32 set bits share one 1 kohm driver and the 32 clear ones another, which is safe because every
* unit has its own bit filter behind the pin.
rset vdig high 1k
rclear low 0 1k

* oscillator, coil and bias
xdco vdd 0 tp tn ct ib c0 c1 c2 c3 c4 high high high high high high high high high high high high high high
+ high high high high high high high high high high high high high high high high high high low low low low
+ low low low low low low low low low low low low low low low low low low low low low low low low low low low
+ low low high zq_dco
xcoil tp tn ct 0 zq_coil
xref vref 0 high ib ibc ibb zq_iref
xcl ibc ibc 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
xbl ibb ibb 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=4

* divider load and wire
xdiv vdig 0 tp tn ibd i_p i_n q_p q_n zq_cml_div2
iibd vdig ibd 100u
cl_i_p i_p 0 15f
cl_i_n i_n 0 15f
cl_q_p q_p 0 15f
cl_q_n q_n 0 15f
cw_tp tp 0 10f
cw_tn tn 0 10f
.ends zq_dco_half
