* zq_tdc_flash

* Delay-line inverter
.subckt zq_tdc_flash_inv a y vdd vss
* a tap stays near 70 ps at tt whatever the width, so the line is sized for power, not speed
XN y a vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u m=1
XP y a vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u m=1
.ends zq_tdc_flash_inv

* Clocked-inverter sampling latch
.subckt zq_tdc_flash_latch d h hb x q vdd vss
* the NMOS pair decides, since taps only rise while the latch tracks
XPd m1 d vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u m=1
XPh x h m1 vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u m=1
XNh x hb m2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u m=1
XNd m2 d vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u m=1
* the output inverter drives the thermometer wire and a select gate, and its gain sharpens a code
* sampled mid-edge before the select reads it
XNq q x vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u m=1
XPq q x vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u m=1
* estimated wire loads (the stack nodes m1 m2 are shared diffusion)
Cwx x vss 0.5f
Cwq q vss 4f
.ends zq_tdc_flash_latch

.subckt zq_tdc_flash vdd vss start stop therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 rs_a rs_b

* Residue edges, both rising and held high until start falls. rs_a is the select's tap edge, two taps
* after the first tap not passed, and rs_b is the stop edge through the replica select. t(rs_b) - t(rs_a)
* is stop minus the last tap passed, minus td, so it lies in -td .. +td.

* start line, tap k at node t<k>
Xd1 start sb vdd vss zq_tdc_flash_inv
Xd2 sb t0 vdd vss zq_tdc_flash_inv
Xd3 t0 u0 vdd vss zq_tdc_flash_inv
Xd4 u0 t1 vdd vss zq_tdc_flash_inv
Xd5 t1 u1 vdd vss zq_tdc_flash_inv
Xd6 u1 t2 vdd vss zq_tdc_flash_inv
Xd7 t2 u2 vdd vss zq_tdc_flash_inv
Xd8 u2 t3 vdd vss zq_tdc_flash_inv
Xd9 t3 u3 vdd vss zq_tdc_flash_inv
Xd10 u3 t4 vdd vss zq_tdc_flash_inv
Xd11 t4 u4 vdd vss zq_tdc_flash_inv
Xd12 u4 t5 vdd vss zq_tdc_flash_inv
Xd13 t5 u5 vdd vss zq_tdc_flash_inv
Xd14 u5 t6 vdd vss zq_tdc_flash_inv
Xd15 t6 u6 vdd vss zq_tdc_flash_inv
Xd16 u6 t7 vdd vss zq_tdc_flash_inv
Xd17 t7 u7 vdd vss zq_tdc_flash_inv
Xd18 u7 t8 vdd vss zq_tdc_flash_inv
Xd19 t8 u8 vdd vss zq_tdc_flash_inv
Xd20 u8 t9 vdd vss zq_tdc_flash_inv
Xd21 t9 u9 vdd vss zq_tdc_flash_inv
Xd22 u9 t10 vdd vss zq_tdc_flash_inv
Xd23 t10 u10 vdd vss zq_tdc_flash_inv
Xd24 u10 t11 vdd vss zq_tdc_flash_inv
Xd25 t11 u11 vdd vss zq_tdc_flash_inv
Xd26 u11 t12 vdd vss zq_tdc_flash_inv
Xd27 t12 u12 vdd vss zq_tdc_flash_inv
Xd28 u12 t13 vdd vss zq_tdc_flash_inv
Xd29 t13 u13 vdd vss zq_tdc_flash_inv
Xd30 u13 t14 vdd vss zq_tdc_flash_inv
Xd31 t14 u14 vdd vss zq_tdc_flash_inv
Xd32 u14 t15 vdd vss zq_tdc_flash_inv
Xd33 t15 u15 vdd vss zq_tdc_flash_inv
Xd34 u15 t16 vdd vss zq_tdc_flash_inv
Xd35 t16 u16 vdd vss zq_tdc_flash_inv
Xd36 u16 t17 vdd vss zq_tdc_flash_inv
Xd37 t17 u17 vdd vss zq_tdc_flash_inv
Xd38 u17 tend vdd vss zq_tdc_flash_inv

* estimated wire loads
Cwstart start vss 2f
Cwsb sb vss 1f
Cwt0 t0 vss 1f
Cwu0 u0 vss 1f
Cwt1 t1 vss 1f
Cwu1 u1 vss 1f
Cwt2 t2 vss 1f
Cwu2 u2 vss 1f
Cwt3 t3 vss 1f
Cwu3 u3 vss 1f
Cwt4 t4 vss 1f
Cwu4 u4 vss 1f
Cwt5 t5 vss 1f
Cwu5 u5 vss 1f
Cwt6 t6 vss 1f
Cwu6 u6 vss 1f
Cwt7 t7 vss 1f
Cwu7 u7 vss 1f
Cwt8 t8 vss 1f
Cwu8 u8 vss 1f
Cwt9 t9 vss 1f
Cwu9 u9 vss 1f
Cwt10 t10 vss 1f
Cwu10 u10 vss 1f
Cwt11 t11 vss 1f
Cwu11 u11 vss 1f
Cwt12 t12 vss 1f
Cwu12 u12 vss 1f
Cwt13 t13 vss 1f
Cwu13 u13 vss 1f
Cwt14 t14 vss 1f
Cwu14 u14 vss 1f
Cwt15 t15 vss 1f
Cwu15 u15 vss 1f
Cwt16 t16 vss 1f
Cwu16 u16 vss 1f
Cwt17 t17 vss 1f
Cwu17 u17 vss 1f
Cwtend tend vss 3f

* Latch clock: hold from stop until the line's end falls, at least 0.6 ns after start falls. The code
* then holds through the logic's sampling window, and every latch tracks its tap again before start rises.
XNh1 hb stop vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XNh2 hb tend vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XPh1 hm tend vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=1
XPh2 hb stop hm vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=1
XNh3 h hb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XPh3 h hb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=1
Cwhb hb vss 6f
Cwh h vss 6f

* sampling latches, x<k> high while tap k has not passed
XL0 t0 h hb x0 therm0 vdd vss zq_tdc_flash_latch
XL1 t1 h hb x1 therm1 vdd vss zq_tdc_flash_latch
XL2 t2 h hb x2 therm2 vdd vss zq_tdc_flash_latch
XL3 t3 h hb x3 therm3 vdd vss zq_tdc_flash_latch
XL4 t4 h hb x4 therm4 vdd vss zq_tdc_flash_latch
XL5 t5 h hb x5 therm5 vdd vss zq_tdc_flash_latch
XL6 t6 h hb x6 therm6 vdd vss zq_tdc_flash_latch
XL7 t7 h hb x7 therm7 vdd vss zq_tdc_flash_latch
XL8 t8 h hb x8 therm8 vdd vss zq_tdc_flash_latch
XL9 t9 h hb x9 therm9 vdd vss zq_tdc_flash_latch
XL10 t10 h hb x10 therm10 vdd vss zq_tdc_flash_latch
XL11 t11 h hb x11 therm11 vdd vss zq_tdc_flash_latch
XL12 t12 h hb x12 therm12 vdd vss zq_tdc_flash_latch
XL13 t13 h hb x13 therm13 vdd vss zq_tdc_flash_latch
XL14 t14 h hb x14 therm14 vdd vss zq_tdc_flash_latch
XL15 t15 h hb x15 therm15 vdd vss zq_tdc_flash_latch

* dummy gates where a tap has no latch or no select branch, so every tap sees the same load
XDb0 vdd u0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XDb1 vdd u1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XDn16 vss t16 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u m=1
XDp16 vdd t16 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u m=1
XDn17 vss t17 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u m=1
XDp17 vdd t17 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u m=1

* stop path to the replica select
Xe1 stop e1 vdd vss zq_tdc_flash_inv
Xe2 e1 e2 vdd vss zq_tdc_flash_inv
Xe3 e2 e3 vdd vss zq_tdc_flash_inv
Xe4 e3 e4 vdd vss zq_tdc_flash_inv
Xe5 e4 e5 vdd vss zq_tdc_flash_inv
Cwstop stop vss 2f
Cwe1 e1 vss 1f
Cwe2 e2 vss 1f
Cwe3 e3 vss 1f
Cwe4 e4 vss 1f
Cwe5 e5 vss 1f

* Residue select: a node held low rises at the first tap, two taps on, whose latch has not seen it
* pass. A passed tap's code settles in under 5 td, before its branch tap falls, so no branch needs an
* enable from the stop edge. The foot only blocks the branches while the line resets.
XNpre sel sb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XPf foot sb vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u m=1
XPt0 sel u2 b0 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XPx0 b0 therm0 foot vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XPt1 sel u3 b1 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XPx1 b1 therm1 foot vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XPt2 sel u4 b2 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XPx2 b2 therm2 foot vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XPt3 sel u5 b3 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XPx3 b3 therm3 foot vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XPt4 sel u6 b4 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XPx4 b4 therm4 foot vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XPt5 sel u7 b5 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XPx5 b5 therm5 foot vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XPt6 sel u8 b6 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XPx6 b6 therm6 foot vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XPt7 sel u9 b7 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XPx7 b7 therm7 foot vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XPt8 sel u10 b8 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XPx8 b8 therm8 foot vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XPt9 sel u11 b9 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XPx9 b9 therm9 foot vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XPt10 sel u12 b10 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XPx10 b10 therm10 foot vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XPt11 sel u13 b11 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XPx11 b11 therm11 foot vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XPt12 sel u14 b12 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XPx12 b12 therm12 foot vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XPt13 sel u15 b13 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XPx13 b13 therm13 foot vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XPt14 sel u16 b14 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XPx14 b14 therm14 foot vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XPt15 sel u17 b15 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XPx15 b15 therm15 foot vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
* weak keeper, long channel
XNk sel selb vss vss sg13_lv_nmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
* NMOS-heavy, so it trips early on the slow rise of sel
XNi selb sel vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XPi selb sel vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u m=1
XNo rs_a selb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XPo rs_a selb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=1
Cwsel sel vss 4f
Cwselb selb vss 1f
Cwfoot foot vss 3f
Cwrsa rs_a vss 4f

* Replica select for the stop edge with the same precharge, stack, foot and load, so the offset tracks
XNpr rsel sb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XPrf rfoot sb vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u m=1
XPrt rsel e5 rb vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XPrx rb vss rfoot vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XNrk rsel rselb vss vss sg13_lv_nmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XNri rselb rsel vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XPri rselb rsel vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u m=1
XNro rs_b rselb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XPro rs_b rselb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=1
* cap_cmim in place of the fifteen idle branch drains on sel
XCr rsel vss cap_cmim w=3u l=3u
Cwrsel rsel vss 4f
Cwrselb rselb vss 1f
Cwrfoot rfoot vss 3f
Cwrsb rs_b vss 4f

.ends zq_tdc_flash
