* zq_tdc transfer under a ramp from two frequency-offset clocks
.include analog/zq_tdc.spice
.param tref=6.4n
.param tedge=30p
* benches/tdc_transfer.sh sets the count and the step from the corner's flash range. The step stays
* 9.5 ps here, because the blocks bench reads the power of the first conversions at this step.
.param nconv=256
.param step=9.5p
.param first=20p
* Largest time step 32 ps. A larger one saves almost nothing and moves words. At 64 ps, 55 of the 128
* words of the tt ramp moved, the in-band error rose from 2.28 to 3.04 ps, and the run took 3 % less
* CPU. On 40 conversions at tt, 48 ps moved 20 words and the gain by 4.5 % for 3 % less CPU.
.param tmax=32p

* supplies: the TDC has its own so its power can be read
Vdd vdd 0 {vdd}
Vtdc vtdc 0 {vdd}
Vss vss 0 0

* reference, and a stop clock longer by one step a period, so the interval ramps across the flash
Vref refsrc 0 PULSE(0 {vdd} 1n {tedge} {tedge} {tref/2-tedge} {tref})
Vfb fbsrc 0 PULSE({vdd} 0 {1n+first} {tedge} {tedge} {(tref+step)/2-tedge} {tref+step})
XBref ref refsrc vdd vss sg13g2_buf_4
XIfb fb fbsrc vdd vss sg13g2_inv_4
Cwref ref vss 10f
Cwfb fb vss 10f

XDUT vtdc vss ref fb therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9
+ therm10 therm11 therm12 therm13 therm14 therm15 qa0 qa1 qb0 qb1 up dn zq_tdc

* logic inputs, one small gate each
XL0 vss therm0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XL1 vss therm1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XL2 vss therm2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XL3 vss therm3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XL4 vss therm4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XL5 vss therm5 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XL6 vss therm6 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XL7 vss therm7 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XL8 vss therm8 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XL9 vss therm9 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XL10 vss therm10 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XL11 vss therm11 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XL12 vss therm12 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XL13 vss therm13 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XL14 vss therm14 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XL15 vss therm15 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XLa0 vss qa0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XLa1 vss qa1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XLb0 vss qb0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XLb1 vss qb1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XLup vss up vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XLdn vss dn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1

* The default solver, because KLU changed four words late in the ss ramp, next to negative settle
* margins, although it gave the same edges over the first 16 conversions
.options method=trap

* Keep only what the post-processing reads. A long ramp with every node kept runs to gigabytes.
.save v(ref) v(fb) v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7)
+ v(therm8) v(therm9) v(therm10) v(therm11) v(therm12) v(therm13) v(therm14) v(therm15)
+ v(qa0) v(qa1) v(qb0) v(qb1) v(xdut.fqa0) v(xdut.fqa1) v(xdut.fqb0) v(xdut.fqb1) v(xdut.xlqa0.gnbb) i(Vtdc)
.csparam nconv={nconv}
.csparam tmax={tmax}
.csparam tref={tref}
.csparam vsup={vdd}
.control
let tstop = 1n + nconv*tref
tran 2p $&tstop 0 $&tmax uic

* power over whole reference periods, and the conversion count for the CPU figure
let tfrom = 1n + 2*tref
meas tran itdc avg i(Vtdc) from=$&tfrom to=$&tstop
let tdc_power_mw = -itdc*vsup*1e3
print tdc_power_mw
let conversions = nconv
print conversions

set wr_singlescale
set wr_vecnames
wrdata tdc.txt v(ref) v(fb) v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7) v(therm8) v(therm9) v(therm10) v(therm11) v(therm12) v(therm13) v(therm14) v(therm15) v(qa0) v(qa1) v(qb0) v(qb1) v(xdut.fqa0) v(xdut.fqa1) v(xdut.fqb0) v(xdut.fqb1) v(xdut.xlqa0.gnbb)
quit
.endc
.end
