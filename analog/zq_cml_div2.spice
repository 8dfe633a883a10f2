* zq_cml_div2
.subckt zq_cml_div2 vdd vss ip in ib i_p i_n q_p q_n

* bias
* ib ends in the tail replica alone, about 0.73 V at ss (1.14 V, 125 C), so the reference's
* cascoded ib_cml output stays in saturation. The clock gates rest about 0.27 V higher, on XRs
* fed from vdd by a copy of the replica current.
* tail replica, carrying ib and the 10 % copy, 1:10 to each tail by current
XMtr ib ib vss vss sg13_lv_nmos w=2.2u l=0.26u ng=1 ad=0.748p as=0.748p pd=5.08u ps=5.08u m=1
* about 11 uA; long, so the copy barely follows the drain
XMcn pc ib vss vss sg13_lv_nmos w=2u l=6u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
* wide and long, so XMcp2 stays near saturation with 0.15 V across it at ss
XMcp1 pc pc vdd vdd sg13_lv_pmos w=40u l=2u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u m=1
XMcp2 vcg pc vdd vdd sg13_lv_pmos w=40u l=2u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u m=1
* about 25 kohm, the 0.27 V step at the copy's current
XRs vcg ib vss rppd w=0.5u l=48u b=0
XCbc vcg vss cap_cmim w=8u l=8u
XCbt ib vss cap_cmim w=6u l=6u
* estimated wire load
Cw_ib ib vss 2f
Cw_vcg vcg vss 3f
Cw_pc pc vss 2f

* input coupling
* 5u x 5u against about 30 fF of clock gates passes a little over half the tank swing, which
* keeps the gates under 1.5 V to any terminal and loads each tank node with about 22 fF.
XCcp ip ckp cap_cmim w=5u l=5u
XCcn in ckn cap_cmim w=5u l=5u
* 5 kohm settles the gate bias within 1 ns after the start-up kick and costs little tank Q.
XRbp vcg ckp vss rppd w=0.5u l=9u b=0
XRbn vcg ckn vss rppd w=0.5u l=9u b=0
* estimated wire load
Cw_ip ip vss 3f
Cw_in in vss 3f
Cw_ckp ckp vss 3f
Cw_ckn ckn vss 3f

* master latch, output I
* tail about 0.8 mA, clock pair near 40 uA/um at the crossing
XMtm tm ib vss vss sg13_lv_nmos w=20u l=0.26u ng=8 ad=3.8p as=4.55p pd=23.04u ps=28.64u m=1
XMcms sm ckp tm vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u m=1
XMcmh hm ckn tm vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u m=1
* 16u pairs keep Vgs near 0.7 V for headroom and let the hold pair regenerate at 640 ohm
XMsm1 i_p q_p sm vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u m=1
XMsm2 i_n q_n sm vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u m=1
XMhm1 i_p i_n hm vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u m=1
XMhm2 i_n i_p hm vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u m=1
* 640 ohm loads, about 0.45 V differential peak at 5 GHz
XRmp vdd i_p vss rppd w=1u l=2.2u b=0
XRmn vdd i_n vss rppd w=1u l=2.2u b=0
* estimated wire load
Cw_tm tm vss 2f
Cw_sm sm vss 1f
Cw_hm hm vss 1f
Cw_i_p i_p vss 6f
Cw_i_n i_n vss 6f

* slave latch, output Q
XMts ts ib vss vss sg13_lv_nmos w=20u l=0.26u ng=8 ad=3.8p as=4.55p pd=23.04u ps=28.64u m=1
XMcss ss ckn ts vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u m=1
XMcsh hs ckp ts vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u m=1
XMss1 q_n i_p ss vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u m=1
XMss2 q_p i_n ss vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u m=1
XMhs1 q_n q_p hs vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u m=1
XMhs2 q_p q_n hs vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u m=1
XRsp vdd q_p vss rppd w=1u l=2.2u b=0
XRsn vdd q_n vss rppd w=1u l=2.2u b=0
* estimated wire load
Cw_ts ts vss 2f
Cw_ss ss vss 1f
Cw_hs hs vss 1f
Cw_q_p q_p vss 6f
Cw_q_n q_n vss 6f

.ends zq_cml_div2
