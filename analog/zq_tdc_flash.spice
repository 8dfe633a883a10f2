* zq_tdc_flash

* Delay-line inverter
.subckt zq_tdc_flash_inv a y vdd vss
* a tap stays near 70 ps at tt whatever the width, so the line is sized for power, not speed
XN y a vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u m=1
XP y a vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u m=1
.ends zq_tdc_flash_inv

* Regenerative sampling latch
.subckt zq_tdc_flash_latch d h hb x q vdd vss
* Clocked input inverter, tracking while h is low. Taps only rise, so the NMOS pair decides, and
* at 0.8 um x follows its tap about 2 td late. The PMOS pair is the latch's own reset path once h
* falls. XPh is 1.2 um so the reset ends within about 0.5 ns at ss, while XPd stays at 0.45 um
* because it loads the tap.
XPd m1 d vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u m=1
XPh x h m1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u m=1
XNh x hb m2 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u m=1
XNd m2 d vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u m=1
* output inverter, the thermometer bit, kept small because it loads x
XNq q x vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u m=1
XPq q x vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=4.88u ps=4.88u m=1
* Feedback inverter, which closes the pair once h rises, so a tap caught mid-edge regenerates.
* The PMOS pair is 1.5 um so the pull-up, which restores a tap that had not passed, is as strong as
* the pull-down.
XPfq f q vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XPfh x hb f vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XNfq x q fb vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u m=1
* Own foot, twice the feedback device, so neither the reset nor the regeneration depends on how
* many other latches flipped
XNff fb h vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=4.88u ps=4.88u m=1
* estimated wire loads (the stack nodes m1 m2 f fb are shared diffusion)
Cwx x vss 0.5f
Cwq q vss 4f
.ends zq_tdc_flash_latch

.subckt zq_tdc_flash vdd vss start stop therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 rs_a rs_b

* Residue edges, both rising and held high until start falls. rs_a is tap k+3 for the first tap k
* not passed, and rs_b is the stop edge through the replica select. t(rs_b) - t(rs_a) is stop minus
* the last tap passed, minus td, so it lies in -td .. +td.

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
Xd38 u17 t18 vdd vss zq_tdc_flash_inv
Xd39 t18 u18 vdd vss zq_tdc_flash_inv
* The last stage is a NOR with gn, so tend also falls once gn rises. Its u18 input matches an
* inverter's gates.
XNe1 tend u18 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u m=1
XNe2 tend gn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XPe2 en gn vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u m=1
XPe1 tend u18 en vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u m=1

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
Cwt18 t18 vss 1f
Cwu18 u18 vss 1f
Cwtend tend vss 3f

* Latch clock h = stop + tend. The code holds from the stop edge (or from the line's end when no stop
* came) until tend falls with gn, or until stop falls if that is later. Without gn the line's end
* falls about 2.4 ns after start at ss, too late to release the latches.
* hb carries 37 um of latch gates, so the pull-down on stop is 8 um to close the latches within
* about one inverter of the stop edge. The stop PMOS and h's driver grew with h's load, 45 um of
* gates. XPh1 stays at 4 um, because at 8 um tap 0's threshold rose 1.1 ps against tap 1's at tt.
XNh1 hb stop vss vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u m=1
XNh2 hb tend vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
XPh1 hm tend vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
XPh2 hb stop hm vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u m=1
XNh3 h hb vss vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u m=1
XPh3 h hb vdd vdd sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u m=1

* Release delay. gn rises only through the long, narrow PMOS, so the latches release 0.7 ns (ff) to
* 1.3 ns (ss) after ref falls. The logic reads the code on that edge, and the residue edges have
* fallen by then. gn falls within an inverter of go.
* The delay gates the line's end rather than the NOR on stop, so hb has the same pull-up through
* the whole conversion and tap 0 decides like the others.
XPr1 gn go vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
XNr1 gn go vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
Cwgn gn vss 1f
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

* dummy loads, so every tap sees a latch input and a select gate
XDs0 vss t0 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XDs1 vss t1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XDs2 vss t2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
* one NMOS gate as wide as a latch input's two
XDl16 vss t16 vss vss sg13_lv_nmos w=1.25u l=0.13u ng=1 ad=0.425p as=0.425p pd=3.18u ps=3.18u m=1
XDl17 vss t17 vss vss sg13_lv_nmos w=1.25u l=0.13u ng=1 ad=0.425p as=0.425p pd=3.18u ps=3.18u m=1
XDl18 vss t18 vss vss sg13_lv_nmos w=1.25u l=0.13u ng=1 ad=0.425p as=0.425p pd=3.18u ps=3.18u m=1

* stop path to the replica select, eight inverters and the replica node's cap, trimmed so the residue
* is centred in the flash bench
Xe1 stop e1 vdd vss zq_tdc_flash_inv
Xe2 e1 e2 vdd vss zq_tdc_flash_inv
Xe3 e2 e3 vdd vss zq_tdc_flash_inv
Xe4 e3 e4 vdd vss zq_tdc_flash_inv
Xe5 e4 e5 vdd vss zq_tdc_flash_inv
Xe6 e5 e6 vdd vss zq_tdc_flash_inv
Xe7 e6 e7 vdd vss zq_tdc_flash_inv
Xe8 e7 e8 vdd vss zq_tdc_flash_inv
Cwstop stop vss 2f
Cwe1 e1 vss 1f
Cwe2 e2 vss 1f
Cwe3 e3 vss 1f
Cwe4 e4 vss 1f
Cwe5 e5 vss 1f
Cwe6 e6 vss 1f
Cwe7 e7 vss 1f
Cwe8 e8 vss 1f

* Precharge and foot clock from the line's first node, so the reference sees no extra load. It has
* six inverters of slack before the first branch tap rises.
XNg go sb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XPg go sb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
Cwgo go vss 6f

* Residue select: an NMOS domino node, precharged while go is low, falls at the first tap, three
* taps on, whose latch still holds x high. Rising tap k+3 sits at the top of each branch, which
* leaves latch k 6 td to track its tap and regenerate before its branch can conduct. The foot
* blocks every branch while the line resets after go falls.
* The x device is 2 um because sel also carries the inner nodes of every passed branch. At 1 um the
* last tap's residue came about 50 ps late at tt.
* The precharge is 4 um because every branch whose tap is still high joins foot to sel once its
* latch resets. At 1 um rs_a fell 1.3 ns after start at ss, after the latches had released.
XPpre sel go vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
XNf foot go vss vss sg13_lv_nmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u m=1
XNt0 sel t3 b0 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XNx0 b0 x0 foot vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XNt1 sel t4 b1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XNx1 b1 x1 foot vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XNt2 sel t5 b2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XNx2 b2 x2 foot vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XNt3 sel t6 b3 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XNx3 b3 x3 foot vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XNt4 sel t7 b4 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XNx4 b4 x4 foot vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XNt5 sel t8 b5 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XNx5 b5 x5 foot vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XNt6 sel t9 b6 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XNx6 b6 x6 foot vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XNt7 sel t10 b7 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XNx7 b7 x7 foot vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XNt8 sel t11 b8 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XNx8 b8 x8 foot vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XNt9 sel t12 b9 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XNx9 b9 x9 foot vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XNt10 sel t13 b10 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XNx10 b10 x10 foot vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XNt11 sel t14 b11 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XNx11 b11 x11 foot vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XNt12 sel t15 b12 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XNx12 b12 x12 foot vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XNt13 sel t16 b13 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XNx13 b13 x13 foot vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XNt14 sel t17 b14 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XNx14 b14 x14 foot vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XNt15 sel t18 b15 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XNx15 b15 x15 foot vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
* weak keeper, long channel
XPk sel rs_a vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1
* one inverter drives both fine-stage channels, about 30 fF of gates and wire
XNo rs_a sel vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=1
XPo rs_a sel vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u m=1
Cwsel sel vss 4f
Cwfoot foot vss 3f
Cwrsa rs_a vss 4f

* Replica select for the stop edge with the same precharge, foot and driver, so the offset tracks
XPrp rsel go vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
XNrf rfoot go vss vss sg13_lv_nmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u m=1
XNrt rsel e8 rfoot vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XNro rs_b rsel vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=1
XPro rs_b rsel vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u m=1
* cap_cmim in place of the idle branch drains on sel, sized to trim the residue offset
XCr rsel vss cap_cmim w=1.5u l=1.5u
Cwrsel rsel vss 4f
Cwrfoot rfoot vss 3f
Cwrsb rs_b vss 4f

.ends zq_tdc_flash
