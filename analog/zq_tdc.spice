* zq_tdc
.subckt zq_tdc vdd vss ref fb therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9
+ therm10 therm11 therm12 therm13 therm14 therm15 qa0 qa1 qb0 qb1 up dn

Xpfd vdd vss ref fb up dn zq_tdc_pfd
Xflash vdd vss ref fb therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11
+ therm12 therm13 therm14 therm15 rs_a rs_b zq_tdc_flash
Xfine vdd vss rs_a rs_b ref fqa0 fqa1 fqb0 fqb1 zq_tdc_fine

* Channel code latches, transparent while ref is low, so the codes hold through the logic's capture on the
* rising edge whatever its clock-tree delay. GATE_N takes ref unbuffered, so a latch closes two of its own
* small inverters after the edge. The inputs move only once g and gbb switch, behind the toggle, gb and the
* loaded g driver, which came 136.5 ps after the close at ff on the extracted stage.
* The smallest latch, since each drives one input buffer of the logic.
Xlqa0 qa0 fqa0 ref vdd vdd vss sg13g2_dllrq_1
Xlqa1 qa1 fqa1 ref vdd vdd vss sg13g2_dllrq_1
Xlqb0 qb0 fqb0 ref vdd vdd vss sg13g2_dllrq_1
Xlqb1 qb1 fqb1 ref vdd vdd vss sg13g2_dllrq_1

* estimated wire loads: residue edges run about 60 um from the flash to the fine stage
Cwrsa rs_a vss 8f
Cwrsb rs_b vss 8f

.ends zq_tdc
