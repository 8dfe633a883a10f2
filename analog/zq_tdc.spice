* zq_tdc
.subckt zq_tdc vdd vss ref fb therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9
+ therm10 therm11 therm12 therm13 therm14 therm15 qa0 qa1 qb0 qb1 up dn

Xpfd vdd vss ref fb up dn zq_tdc_pfd
Xflash vdd vss ref fb therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11
+ therm12 therm13 therm14 therm15 rs_a rs_b zq_tdc_flash
Xfine vdd vss rs_a rs_b ref qa0 qa1 qb0 qb1 zq_tdc_fine

* estimated wire loads: residue edges run about 60 um from the flash to the fine stage
Cwrsa rs_a vss 8f
Cwrsb rs_b vss 8f

.ends zq_tdc
