* zq_pll
.subckt zq_pll vdd vss ref en rstn_div sel coarse0 coarse1 coarse2 coarse3 coarse4 fine0 fine1 fine2 fine3
+ fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19
+ fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31 fine32 fine33 fine34
+ fine35 fine36 fine37 fine38 fine39 fine40 fine41 fine42 fine43 fine44 fine45 fine46 fine47 fine48 fine49
+ fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57 fine58 fine59 fine60 fine61 fine62 fine63 dith ck0
+ ck90 ck180 ck270 tap4 fb therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10
+ therm11 therm12 therm13 therm14 therm15 qa0 qa1 qb0 qb1 up dn

* bias
xiref vdd vss en ib_dco ib_cml ib_buf zq_iref

* oscillator
xcoil tp tn ct vss zq_coil
xdco vdd vss tp tn ct ib_dco coarse0 coarse1 coarse2 coarse3 coarse4 fine0 fine1 fine2 fine3 fine4 fine5 fine6
+ fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22
+ fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31 fine32 fine33 fine34 fine35 fine36 fine37
+ fine38 fine39 fine40 fine41 fine42 fine43 fine44 fine45 fine46 fine47 fine48 fine49 fine50 fine51 fine52
+ fine53 fine54 fine55 fine56 fine57 fine58 fine59 fine60 fine61 fine62 fine63 dith en zq_dco

* quadrature divider and phase buffers
xdiv vdd vss tp tn ib_cml i_p i_n q_p q_n zq_cml_div2
xbuf0 vdd vss i_p i_n ib_buf ck0 zq_c2c_buf
xbuf90 vdd vss q_p q_n ib_buf ck90 zq_c2c_buf
xbuf180 vdd vss i_n i_p ib_buf ck180 zq_c2c_buf
xbuf270 vdd vss q_n q_p ib_buf ck270 zq_c2c_buf

* feedback divider and retiming
xdiv16 vdd vss ck0 rstn_div div16 tap4 zq_tspc_div16
xretime vdd vss ck0 ck180 div16 rstn_div sel fb zq_retime

* dummy feedback loads
* Every phase sees one divider clock pin and one retiming clock pin. The dummy
* dividers run, because a divider held in reset loads its pin 5 fF less.
xdummy_div90 vdd vss ck90 vdd dummy_div90 dummy_tap90 zq_tspc_div16
xdummy_div180 vdd vss ck180 vdd dummy_div180 dummy_tap180 zq_tspc_div16
xdummy_div270 vdd vss ck270 vdd dummy_div270 dummy_tap270 zq_tspc_div16
xdummy_retime vdd vss ck90 ck270 vss vss vss dummy_fb zq_retime

* time-to-digital converter
xtdc vdd vss ref fb therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11
+ therm12 therm13 therm14 therm15 qa0 qa1 qb0 qb1 up dn zq_tdc

* estimated wire loads
cw_tp tp vss 10f
cw_tn tn vss 10f
cw_ip i_p vss 8f
cw_in i_n vss 8f
cw_qp q_p vss 8f
cw_qn q_n vss 8f
cw_div16 div16 vss 5f
cw_fb fb vss 10f
cw_ibcml ib_cml vss 5f
cw_ibbuf ib_buf vss 10f
cw_ibdco ib_dco vss 5f
.ends zq_pll
