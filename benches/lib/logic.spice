* zq_logic
.subckt zq_logic_core vdd vss ref rstn therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 qa0 qa1 qb0 qb1 up dn fine0_a
+ fine1_a fine2_a fine3_a fine4_a fine5_a fine6_a fine7_a fine8_a fine9_a fine10_a fine11_a fine12_a
+ fine13_a fine14_a fine15_a fine16_a fine17_a fine18_a fine19_a fine20_a fine21_a fine22_a fine23_a
+ fine24_a fine25_a fine26_a fine27_a fine28_a fine29_a fine30_a fine31_a fine32_a fine33_a fine34_a
+ fine35_a fine36_a fine37_a fine38_a fine39_a fine40_a fine41_a fine42_a fine43_a fine44_a fine45_a
+ fine46_a fine47_a fine48_a fine49_a fine50_a fine51_a fine52_a fine53_a fine54_a fine55_a fine56_a
+ fine57_a fine58_a fine59_a fine60_a fine61_a fine62_a fine63_a dith_a coarse0_a coarse1_a
+ coarse2_a coarse3_a coarse4_a sel_a en_a div_rstn_a

* Bridge models
.model logic_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model logic_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=30p t_fall=30p
* Keep the d_cosim delay at 1 ps, since its 1 ns default would add a cycle fraction to every output
.model logic_cosim d_cosim simulation="ivlng" sim_args=["./zq_cosim.vvp"] delay=1p

* Input buffers, the logic's load on the TDC
Xin_ref ref_b ref vdd vss sg13g2_buf_1
Xin_rstn rstn_b rstn vdd vss sg13g2_buf_1
Xin_therm0 therm0_b therm0 vdd vss sg13g2_buf_1
Xin_therm1 therm1_b therm1 vdd vss sg13g2_buf_1
Xin_therm2 therm2_b therm2 vdd vss sg13g2_buf_1
Xin_therm3 therm3_b therm3 vdd vss sg13g2_buf_1
Xin_therm4 therm4_b therm4 vdd vss sg13g2_buf_1
Xin_therm5 therm5_b therm5 vdd vss sg13g2_buf_1
Xin_therm6 therm6_b therm6 vdd vss sg13g2_buf_1
Xin_therm7 therm7_b therm7 vdd vss sg13g2_buf_1
Xin_therm8 therm8_b therm8 vdd vss sg13g2_buf_1
Xin_therm9 therm9_b therm9 vdd vss sg13g2_buf_1
Xin_therm10 therm10_b therm10 vdd vss sg13g2_buf_1
Xin_therm11 therm11_b therm11 vdd vss sg13g2_buf_1
Xin_therm12 therm12_b therm12 vdd vss sg13g2_buf_1
Xin_therm13 therm13_b therm13 vdd vss sg13g2_buf_1
Xin_therm14 therm14_b therm14 vdd vss sg13g2_buf_1
Xin_therm15 therm15_b therm15 vdd vss sg13g2_buf_1
Xin_qa0 qa0_b qa0 vdd vss sg13g2_buf_1
Xin_qa1 qa1_b qa1 vdd vss sg13g2_buf_1
Xin_qb0 qb0_b qb0 vdd vss sg13g2_buf_1
Xin_qb1 qb1_b qb1 vdd vss sg13g2_buf_1
Xin_up up_b up vdd vss sg13g2_buf_1
Xin_dn dn_b dn vdd vss sg13g2_buf_1

* Estimated wire load of each buffered input
Cin_ref ref_b vss 2f
Cin_rstn rstn_b vss 2f
Cin_therm0 therm0_b vss 2f
Cin_therm1 therm1_b vss 2f
Cin_therm2 therm2_b vss 2f
Cin_therm3 therm3_b vss 2f
Cin_therm4 therm4_b vss 2f
Cin_therm5 therm5_b vss 2f
Cin_therm6 therm6_b vss 2f
Cin_therm7 therm7_b vss 2f
Cin_therm8 therm8_b vss 2f
Cin_therm9 therm9_b vss 2f
Cin_therm10 therm10_b vss 2f
Cin_therm11 therm11_b vss 2f
Cin_therm12 therm12_b vss 2f
Cin_therm13 therm13_b vss 2f
Cin_therm14 therm14_b vss 2f
Cin_therm15 therm15_b vss 2f
Cin_qa0 qa0_b vss 2f
Cin_qa1 qa1_b vss 2f
Cin_qb0 qb0_b vss 2f
Cin_qb1 qb1_b vss 2f
Cin_up up_b vss 2f
Cin_dn dn_b vss 2f

* Inputs to the event domain, listed from inputs[23] down to inputs[0]
Aadc [ dn_b up_b qb1_b qb0_b qa1_b qa0_b therm15_b therm14_b therm13_b therm12_b therm11_b therm10_b
+ therm9_b therm8_b therm7_b therm6_b therm5_b therm4_b therm3_b therm2_b therm1_b therm0_b rstn_b
+ ref_b ] [ dn_d up_d qb1_d qb0_d qa1_d qa0_d therm15_d therm14_d therm13_d therm12_d therm11_d
+ therm10_d therm9_d therm8_d therm7_d therm6_d therm5_d therm4_d therm3_d therm2_d therm1_d
+ therm0_d rstn_d ref_d ] logic_adc

* Logic, inputs[23:0] then outputs[72:0], most significant bit first
Acosim [ dn_d up_d qb1_d qb0_d qa1_d qa0_d therm15_d therm14_d therm13_d therm12_d therm11_d
+ therm10_d therm9_d therm8_d therm7_d therm6_d therm5_d therm4_d therm3_d therm2_d therm1_d
+ therm0_d rstn_d ref_d ] [ div_rstn_q en_q sel_q coarse4_q coarse3_q coarse2_q coarse1_q coarse0_q
+ dith_q fine63_q fine62_q fine61_q fine60_q fine59_q fine58_q fine57_q fine56_q fine55_q fine54_q
+ fine53_q fine52_q fine51_q fine50_q fine49_q fine48_q fine47_q fine46_q fine45_q fine44_q fine43_q
+ fine42_q fine41_q fine40_q fine39_q fine38_q fine37_q fine36_q fine35_q fine34_q fine33_q fine32_q
+ fine31_q fine30_q fine29_q fine28_q fine27_q fine26_q fine25_q fine24_q fine23_q fine22_q fine21_q
+ fine20_q fine19_q fine18_q fine17_q fine16_q fine15_q fine14_q fine13_q fine12_q fine11_q fine10_q
+ fine9_q fine8_q fine7_q fine6_q fine5_q fine4_q fine3_q fine2_q fine1_q fine0_q ] logic_cosim

* Outputs back to the analog domain
Adac [ div_rstn_q en_q sel_q coarse4_q coarse3_q coarse2_q coarse1_q coarse0_q dith_q fine63_q
+ fine62_q fine61_q fine60_q fine59_q fine58_q fine57_q fine56_q fine55_q fine54_q fine53_q fine52_q
+ fine51_q fine50_q fine49_q fine48_q fine47_q fine46_q fine45_q fine44_q fine43_q fine42_q fine41_q
+ fine40_q fine39_q fine38_q fine37_q fine36_q fine35_q fine34_q fine33_q fine32_q fine31_q fine30_q
+ fine29_q fine28_q fine27_q fine26_q fine25_q fine24_q fine23_q fine22_q fine21_q fine20_q fine19_q
+ fine18_q fine17_q fine16_q fine15_q fine14_q fine13_q fine12_q fine11_q fine10_q fine9_q fine8_q
+ fine7_q fine6_q fine5_q fine4_q fine3_q fine2_q fine1_q fine0_q ] [ div_rstn_a en_a sel_a
+ coarse4_a coarse3_a coarse2_a coarse1_a coarse0_a dith_a fine63_a fine62_a fine61_a fine60_a
+ fine59_a fine58_a fine57_a fine56_a fine55_a fine54_a fine53_a fine52_a fine51_a fine50_a fine49_a
+ fine48_a fine47_a fine46_a fine45_a fine44_a fine43_a fine42_a fine41_a fine40_a fine39_a fine38_a
+ fine37_a fine36_a fine35_a fine34_a fine33_a fine32_a fine31_a fine30_a fine29_a fine28_a fine27_a
+ fine26_a fine25_a fine24_a fine23_a fine22_a fine21_a fine20_a fine19_a fine18_a fine17_a fine16_a
+ fine15_a fine14_a fine13_a fine12_a fine11_a fine10_a fine9_a fine8_a fine7_a fine6_a fine5_a
+ fine4_a fine3_a fine2_a fine1_a fine0_a ] logic_dac
.ends zq_logic_core

* Logic with kit buffers on every output
.subckt zq_logic vdd vss ref rstn therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8
+ therm9 therm10 therm11 therm12 therm13 therm14 therm15 qa0 qa1 qb0 qb1 up dn fine0 fine1 fine2
+ fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17
+ fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31
+ fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41 fine42 fine43 fine44 fine45
+ fine46 fine47 fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57 fine58 fine59
+ fine60 fine61 fine62 fine63 dith coarse0 coarse1 coarse2 coarse3 coarse4 sel en div_rstn
Xcore vdd vss ref rstn therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10
+ therm11 therm12 therm13 therm14 therm15 qa0 qa1 qb0 qb1 up dn fine0_a fine1_a fine2_a fine3_a
+ fine4_a fine5_a fine6_a fine7_a fine8_a fine9_a fine10_a fine11_a fine12_a fine13_a fine14_a
+ fine15_a fine16_a fine17_a fine18_a fine19_a fine20_a fine21_a fine22_a fine23_a fine24_a fine25_a
+ fine26_a fine27_a fine28_a fine29_a fine30_a fine31_a fine32_a fine33_a fine34_a fine35_a fine36_a
+ fine37_a fine38_a fine39_a fine40_a fine41_a fine42_a fine43_a fine44_a fine45_a fine46_a fine47_a
+ fine48_a fine49_a fine50_a fine51_a fine52_a fine53_a fine54_a fine55_a fine56_a fine57_a fine58_a
+ fine59_a fine60_a fine61_a fine62_a fine63_a dith_a coarse0_a coarse1_a coarse2_a coarse3_a
+ coarse4_a sel_a en_a div_rstn_a
+ zq_logic_core

* Output buffers drive the ports so no bridge drives a block directly
Xout_fine0 fine0 fine0_a vdd vss sg13g2_buf_1
Xout_fine1 fine1 fine1_a vdd vss sg13g2_buf_1
Xout_fine2 fine2 fine2_a vdd vss sg13g2_buf_1
Xout_fine3 fine3 fine3_a vdd vss sg13g2_buf_1
Xout_fine4 fine4 fine4_a vdd vss sg13g2_buf_1
Xout_fine5 fine5 fine5_a vdd vss sg13g2_buf_1
Xout_fine6 fine6 fine6_a vdd vss sg13g2_buf_1
Xout_fine7 fine7 fine7_a vdd vss sg13g2_buf_1
Xout_fine8 fine8 fine8_a vdd vss sg13g2_buf_1
Xout_fine9 fine9 fine9_a vdd vss sg13g2_buf_1
Xout_fine10 fine10 fine10_a vdd vss sg13g2_buf_1
Xout_fine11 fine11 fine11_a vdd vss sg13g2_buf_1
Xout_fine12 fine12 fine12_a vdd vss sg13g2_buf_1
Xout_fine13 fine13 fine13_a vdd vss sg13g2_buf_1
Xout_fine14 fine14 fine14_a vdd vss sg13g2_buf_1
Xout_fine15 fine15 fine15_a vdd vss sg13g2_buf_1
Xout_fine16 fine16 fine16_a vdd vss sg13g2_buf_1
Xout_fine17 fine17 fine17_a vdd vss sg13g2_buf_1
Xout_fine18 fine18 fine18_a vdd vss sg13g2_buf_1
Xout_fine19 fine19 fine19_a vdd vss sg13g2_buf_1
Xout_fine20 fine20 fine20_a vdd vss sg13g2_buf_1
Xout_fine21 fine21 fine21_a vdd vss sg13g2_buf_1
Xout_fine22 fine22 fine22_a vdd vss sg13g2_buf_1
Xout_fine23 fine23 fine23_a vdd vss sg13g2_buf_1
Xout_fine24 fine24 fine24_a vdd vss sg13g2_buf_1
Xout_fine25 fine25 fine25_a vdd vss sg13g2_buf_1
Xout_fine26 fine26 fine26_a vdd vss sg13g2_buf_1
Xout_fine27 fine27 fine27_a vdd vss sg13g2_buf_1
Xout_fine28 fine28 fine28_a vdd vss sg13g2_buf_1
Xout_fine29 fine29 fine29_a vdd vss sg13g2_buf_1
Xout_fine30 fine30 fine30_a vdd vss sg13g2_buf_1
Xout_fine31 fine31 fine31_a vdd vss sg13g2_buf_1
Xout_fine32 fine32 fine32_a vdd vss sg13g2_buf_1
Xout_fine33 fine33 fine33_a vdd vss sg13g2_buf_1
Xout_fine34 fine34 fine34_a vdd vss sg13g2_buf_1
Xout_fine35 fine35 fine35_a vdd vss sg13g2_buf_1
Xout_fine36 fine36 fine36_a vdd vss sg13g2_buf_1
Xout_fine37 fine37 fine37_a vdd vss sg13g2_buf_1
Xout_fine38 fine38 fine38_a vdd vss sg13g2_buf_1
Xout_fine39 fine39 fine39_a vdd vss sg13g2_buf_1
Xout_fine40 fine40 fine40_a vdd vss sg13g2_buf_1
Xout_fine41 fine41 fine41_a vdd vss sg13g2_buf_1
Xout_fine42 fine42 fine42_a vdd vss sg13g2_buf_1
Xout_fine43 fine43 fine43_a vdd vss sg13g2_buf_1
Xout_fine44 fine44 fine44_a vdd vss sg13g2_buf_1
Xout_fine45 fine45 fine45_a vdd vss sg13g2_buf_1
Xout_fine46 fine46 fine46_a vdd vss sg13g2_buf_1
Xout_fine47 fine47 fine47_a vdd vss sg13g2_buf_1
Xout_fine48 fine48 fine48_a vdd vss sg13g2_buf_1
Xout_fine49 fine49 fine49_a vdd vss sg13g2_buf_1
Xout_fine50 fine50 fine50_a vdd vss sg13g2_buf_1
Xout_fine51 fine51 fine51_a vdd vss sg13g2_buf_1
Xout_fine52 fine52 fine52_a vdd vss sg13g2_buf_1
Xout_fine53 fine53 fine53_a vdd vss sg13g2_buf_1
Xout_fine54 fine54 fine54_a vdd vss sg13g2_buf_1
Xout_fine55 fine55 fine55_a vdd vss sg13g2_buf_1
Xout_fine56 fine56 fine56_a vdd vss sg13g2_buf_1
Xout_fine57 fine57 fine57_a vdd vss sg13g2_buf_1
Xout_fine58 fine58 fine58_a vdd vss sg13g2_buf_1
Xout_fine59 fine59 fine59_a vdd vss sg13g2_buf_1
Xout_fine60 fine60 fine60_a vdd vss sg13g2_buf_1
Xout_fine61 fine61 fine61_a vdd vss sg13g2_buf_1
Xout_fine62 fine62 fine62_a vdd vss sg13g2_buf_1
Xout_fine63 fine63 fine63_a vdd vss sg13g2_buf_1
Xout_dith dith dith_a vdd vss sg13g2_buf_1
Xout_coarse0 coarse0 coarse0_a vdd vss sg13g2_buf_1
Xout_coarse1 coarse1 coarse1_a vdd vss sg13g2_buf_1
Xout_coarse2 coarse2 coarse2_a vdd vss sg13g2_buf_1
Xout_coarse3 coarse3 coarse3_a vdd vss sg13g2_buf_1
Xout_coarse4 coarse4 coarse4_a vdd vss sg13g2_buf_1
Xout_sel sel sel_a vdd vss sg13g2_buf_1
Xout_en en en_a vdd vss sg13g2_buf_1
Xout_div_rstn div_rstn div_rstn_a vdd vss sg13g2_buf_1
.ends zq_logic
