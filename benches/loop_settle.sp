zarquad settling run, behavioural DCO and dividers
.include analog/zq_tdc.spice
.include benches/lib/logic.spice
.include benches/lib/dco_model.spice

.param fzero=4.968e9 kfine=1e6 phase0=0 tref0=3.2n trelease=9.6n tstop=1.7u
.param jump=50p tjump=1
.csparam tstop={tstop}

* supply
vsupply vdd 0 {vdd}

* reference through a kit buffer
* The reference takes a phase step of jump at tjump, which must fall in the low half of a cycle
* so that the two pulse trains agree there. The default tjump lies beyond any run.
vearly early 0 PULSE(0 {vdd} {tref0} 30p 30p 3.17n 6.4n)
vlate late 0 PULSE(0 {vdd} {tref0 + jump} 30p 30p 3.17n 6.4n)
bref refsrc 0 v = time < tjump ? v(early) : v(late)
rref refsrc refin 50
xrefbuf ref refin vdd 0 sg13g2_buf_2
cw_ref ref 0 10f

* logic reset, released between reference edges
vrst rstsrc 0 PWL(0 0 {trelease} 0 {trelease + 30p} {vdd})
xrstbuf rstn rstsrc vdd 0 sg13g2_buf_1

* logic, TDC and behavioural oscillator
* The behavioural oscillator models no input stage, so it reads the bridge levels directly.
xlogic vdd 0 ref rstn therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11
+ therm12 therm13 therm14 therm15 qa0 qa1 qb0 qb1 up dn fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8
+ fine9 fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23
+ fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31 fine32 fine33 fine34 fine35 fine36 fine37 fine38
+ fine39 fine40 fine41 fine42 fine43 fine44 fine45 fine46 fine47 fine48 fine49 fine50 fine51 fine52 fine53
+ fine54 fine55 fine56 fine57 fine58 fine59 fine60 fine61 fine62 fine63 dith coarse0 coarse1 coarse2 coarse3
+ coarse4 sel en_logic div_rstn zq_logic_core
xtdc vdd 0 ref fb therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11
+ therm12 therm13 therm14 therm15 qa0 qa1 qb0 qb1 up dn zq_tdc
xdco vdd 0 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14
+ fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29
+ fine30 fine31 fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41 fine42 fine43 fine44
+ fine45 fine46 fine47 fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57 fine58 fine59
+ fine60 fine61 fine62 fine63 dith fb
+ zq_dco_model fzero={fzero} kfine={kfine} phase0={phase0}
cw_fb fb 0 10f

.options method=trap
* Keep the standard truncation tolerance, which XSPICE would cut to 1 for the bridges, since the
* block benches ran with it and the logic's events need no tighter analog steps.
.options xtrtol=7
* Start from zero node voltages, because the operating point of the latches costs more
* CPU than the first reference cycle, which resets them anyway.
.control
tran 100p $&tstop 0 200p uic
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(ref) v(fb)
quit
.endc
.end
