* zq_c2c_buf
.subckt zq_c2c_buf vdd vss ip in ib out

* bias mirror, 50 uA in, 600 uA tail
XMb ib ib vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XMt tail ib vss vss sg13_lv_nmos w=12u l=0.5u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u m=1

* input pair with mirror load
* The output is taken on the ip side, so xo is inverted and out follows ip after three
* inverters. Long mirror devices match better and hold the current against supply.
XM1 xo ip tail vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u m=1
XM2 xd in tail vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u m=1
XM3 xd xd vdd vdd sg13_lv_pmos w=12u l=0.26u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u m=1
XM4 xo xd vdd vdd sg13_lv_pmos w=12u l=0.26u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u m=1

* inverter chain, fanout about 3.5
XMn1 x1 xo vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XMp1 x1 xo vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u m=1
XMn2 x2 x1 vss vss sg13_lv_nmos w=7u l=0.13u ng=2 ad=1.33p as=2.38p pd=7.76u ps=15.36u m=1
XMp2 x2 x1 vdd vdd sg13_lv_pmos w=13u l=0.13u ng=4 ad=2.47p as=3.445p pd=14.52u ps=21.62u m=1
* sized for under 40 ps 20-80 % into four lanes and a feedback load, about 250 fF
XMn3 out x2 vss vss sg13_lv_nmos w=22u l=0.13u ng=8 ad=4.18p as=5.005p pd=25.04u ps=31.14u m=1
XMp3 out x2 vdd vdd sg13_lv_pmos w=40u l=0.13u ng=16 ad=7.6p as=8.35p pd=46.08u ps=51.68u m=1

* estimated wire load
Cw_ib ib vss 2f
Cw_tail tail vss 1f
Cw_xd xd vss 1f
Cw_xo xo vss 1f
Cw_x1 x1 vss 1f
Cw_x2 x2 vss 1f
Cw_out out vss 4f

.ends zq_c2c_buf
