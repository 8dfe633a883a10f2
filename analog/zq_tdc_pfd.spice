* zq_tdc_pfd
.subckt zq_tdc_pfd vdd vss ref fb up dn

* catch the edges, D tied high
XF1 upq upqn ref vdd rb vdd vss sg13g2_dfrbp_1
XF2 dnq dnqn fb vdd rb vdd vss sg13g2_dfrbp_1

* reset when both are high
XG1 both upq dnq vdd vss sg13g2_nand2_1

* delay the reset
* Two inverters stretch RESET_B, so the master latch of the later flop is cleared as well
* as its Q before the reset lets go.
XG2 both_b both vdd vss sg13g2_inv_1
XG3 rb both_b vdd vss sg13g2_inv_1

* gate the outputs with the reset
* The kit flop takes about 300 ps from RESET_B to Q while its clock is high. Gating the
* outputs with the reset ends both pulses two gates after the later edge, so up and dn
* overlap for well under 200 ps while the flops finish their reset behind them.
XG4 up upqn both_b vdd vss sg13g2_nor2_1
XG5 dn dnqn both_b vdd vss sg13g2_nor2_1

* add estimated wire loads
C1 upq vss 0.5f
C2 dnq vss 0.5f
C3 upqn vss 0.5f
C4 dnqn vss 0.5f
C5 both vss 0.5f
C6 both_b vss 1f
C7 rb vss 1.5f
C8 up vss 1f
C9 dn vss 1f
C10 ref vss 1f
C11 fb vss 1f
.ends zq_tdc_pfd
