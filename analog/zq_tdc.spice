* zq_tdc
.subckt zq_tdc vdd vss ref fb therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9
+ therm10 therm11 therm12 therm13 therm14 therm15 qa0 qa1 qb0 qb1 up dn

Xpfd vdd vss ref fb up dn zq_tdc_pfd
Xflash vdd vss ref fb therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11
+ therm12 therm13 therm14 therm15 rs_a rs_b zq_tdc_flash
Xfine vdd vss rs_a rs_b ref fqa0 fqa1 fqb0 fqb1 zq_tdc_fine

* Channel code latches, transparent while ref is low
* GATE_N is ref itself, without a buffer, so the latch closes two of its own small inverters after the
* edge. The codes move only after g and gbb switch, which takes the toggle, gb and the loaded g driver,
* so the inputs hold past the close at ff whatever the logic's clock-tree delay.
Xlqa0 qa0 fqa0 ref vdd vdd vss sg13g2_dllrq_1
Xlqa1 qa1 fqa1 ref vdd vdd vss sg13g2_dllrq_1
Xlqb0 qb0 fqb0 ref vdd vdd vss sg13g2_dllrq_1
Xlqb1 qb1 fqb1 ref vdd vdd vss sg13g2_dllrq_1

* estimated wire loads: residue edges run about 60 um from the flash to the fine stage
Cwrsa rs_a vss 8f
Cwrsb rs_b vss 8f

.ends zq_tdc
