zarquad reference cycles on transistors
.include analog/zq_tdc.spice
.include analog/zq_pll.spice
.include benches/lib/logic.spice
.include benches/lib/loads.spice

.param tprobe=2n tlead=5.6n tstop=82n tstep=6p
.csparam tstop={tstop}
.csparam tstep={tstep}

* supply
vsupply vdd 0 {vdd}

* reference aligned to a divided edge
* The first divided edge after tprobe starts a ramp, and the reference runs from it at exactly
* 156.25 MHz with its first rising edge tlead later, so the run starts in lock with a chosen error.
varm arm 0 PWL(0 0 {tprobe} 0 {tprobe + 30p} {vdd})
xcatch caught caught_n fb arm rstn_div vdd 0 sg13g2_dfrbp_1
bramp 0 ramp i='1m*(v(caught) > v(vdd)/2)'
cramp ramp 0 1p
rramp ramp 0 1e15
bref refsrc 0 v='v(vdd)*0.5*(1 + tanh(100*sin(2*pi*(v(ramp)*1e-9 - tlead)/6.4n)))*(v(ramp)*1e-9 > tlead - 1.6n)'
rref refsrc refin 50
xrefbuf ref refin vdd 0 sg13g2_buf_2
cw_ref ref 0 10f

* logic reset, released with the catch, before the first reference edge
xrstbuf rstn caught vdd 0 sg13g2_buf_1

* enable and divider restart from the bench until the sequencer drives them
ven ensrc 0 {vdd}
xenbuf en ensrc vdd 0 sg13g2_buf_1
vdivrst divrstsrc 0 PWL(0 0 300p 0 330p {vdd})
xdivrstbuf rstn_div divrstsrc vdd 0 sg13g2_buf_1

* clock IP and logic
xpll vdd 0 ref en rstn_div sel coarse0 coarse1 coarse2 coarse3 coarse4 fine0 fine1 fine2 fine3 fine4 fine5
+ fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19 fine20 fine21
+ fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31 fine32 fine33 fine34 fine35 fine36
+ fine37 fine38 fine39 fine40 fine41 fine42 fine43 fine44 fine45 fine46 fine47 fine48 fine49 fine50 fine51
+ fine52 fine53 fine54 fine55 fine56 fine57 fine58 fine59 fine60 fine61 fine62 fine63 dith ck0 ck90 ck180
+ ck270 tap4 fb therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12
+ therm13 therm14 therm15 qa0 qa1 qb0 qb1 up dn zq_pll
xlogic vdd 0 ref rstn therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11
+ therm12 therm13 therm14 therm15 qa0 qa1 qb0 qb1 up dn fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8
+ fine9 fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23
+ fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31 fine32 fine33 fine34 fine35 fine36 fine37 fine38
+ fine39 fine40 fine41 fine42 fine43 fine44 fine45 fine46 fine47 fine48 fine49 fine50 fine51 fine52 fine53
+ fine54 fine55 fine56 fine57 fine58 fine59 fine60 fine61 fine62 fine63 dith coarse0 coarse1 coarse2 coarse3
+ coarse4 sel en_logic div_rstn zq_logic

* four lanes on every phase
xlane0_0 ck0 0 zq_lane
xlane0_1 ck0 0 zq_lane
xlane0_2 ck0 0 zq_lane
xlane0_3 ck0 0 zq_lane
xlane90_0 ck90 0 zq_lane
xlane90_1 ck90 0 zq_lane
xlane90_2 ck90 0 zq_lane
xlane90_3 ck90 0 zq_lane
xlane180_0 ck180 0 zq_lane
xlane180_1 ck180 0 zq_lane
xlane180_2 ck180 0 zq_lane
xlane180_3 ck180 0 zq_lane
xlane270_0 ck270 0 zq_lane
xlane270_1 ck270 0 zq_lane
xlane270_2 ck270 0 zq_lane
xlane270_3 ck270 0 zq_lane

* oscillator kick
.ic v(xpll.tp)=0.65 v(xpll.tn)=0.55 v(xpll.ct)=0.6 v(xpll.i_n)=0.8

.options method=trap
* Keep the standard truncation tolerance, which XSPICE would cut to 1 for the bridges, since the
* block benches ran with it and the logic's events need no tighter analog steps.
.options xtrtol=7
* The shunts help the operating point of the dynamic nodes and leak under 10 nA.
.options rshunt=1e8
* KLU gave the Sparse solver's edges at tt and ss in reruns of this deck, and about three quarters of its
* CPU time: 1749 against 2399 s at tt and 1665 against 2222 s at ss, from the loop bench in the CI run
* of commit 9a61721 (KLU) and in a signoff sim run of commit d4aca0d (Sparse).
.options klu
.control
* Fixed step from the bench, which sets the fine preset for the trapezoidal tank at that step
tran $&tstep $&tstop 0 $&tstep
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(ref) v(fb) v(ck0) v(ck90) v(ck180) v(ck270) v(xpll.tp) v(xpll.tn) v(caught) i(vsupply)
quit
.endc
.end
