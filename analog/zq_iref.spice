* zq_iref
.subckt zq_iref vdd vss en ib_dco ib_cml ib_buf

* core
* Beta multiplier at 25 uA a branch with a 4:1 NMOS ratio, in weak inversion at tt so that the
* stack fits 1.14 V at ss. Every core device is cascoded, because the supply otherwise reaches
* the drains of XM2 and XM3 and moves the current by 2 % for 60 mV.
XM1 d1 n1 vss vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u m=1
XMC1 n1 vcn d1 vss sg13_lv_nmos w=16u l=0.5u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u m=1
XM2 d2 n1 ns vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u m=4
* XMC2 takes the whole supply step on its drain, so it is longer than the other cascodes.
XMC2 vcp vcn d2 vss sg13_lv_nmos w=16u l=1u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u m=1
XR1 ns vss vss rppd w=1u l=11.65u b=0
XM3 d3 p1 vdd vdd sg13_lv_pmos w=16u l=1u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u m=1
XMC3 vcn vcp d3 vdd sg13_lv_pmos w=32u l=0.5u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u m=1
XM4 d4 p1 vdd vdd sg13_lv_pmos w=16u l=1u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u m=1
XMC4 p1 vcp d4 vdd sg13_lv_pmos w=32u l=0.5u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u m=1

* cascode bias
* The branch current across these sets each cascode gate below its diode, about 0.15 V on the
* NMOS side and 0.08 V on the PMOS side at tt. More drop on either side leaves XMC2 in triode
* at ss (1.14 V, 125 C).
XRN vcn n1 vss rppd w=0.5u l=12u b=0
XRP p1 vcp vss rppd w=0.5u l=6u b=0

* bias decoupling
XC1 p1 vdd cap_cmim w=10u l=10u
XC2 n1 vss cap_cmim w=10u l=10u

* start-up
* st sits high while the core is dead and MS1 pulls p1 low. Once n1 rises, MS2 takes st low.
* MS2 is four units, because n1 sits at only 0.33 V with ff devices, wcs resistors and -40 C. One unit
* left st at 0.21 V there, and MS1 then fed p1 a supply-dependent current (ib_dco moved 55 %/V).
XMS1 p1 st vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XMS2 st n1 vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=4
XMS3 st enb vdd vdd sg13_lv_pmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1

* enable
* en low holds p1 at vdd, n1 and st at vss, so the core and every output stop. The cascode
* gates follow through XRN and XRP.
XME1 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
XME2 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XME3 p1 en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XME4 n1 enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XME5 st enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1

* outputs
* 4x the core into ib_dco and ib_cml, 8x into ib_buf, each cascoded like its mirror side.
* XMO1 is 10 % wider than 4x because XRC feeds part of its current from vdd.
XMO1 o1 n1 vss vss sg13_lv_nmos w=8.8u l=1u ng=2 ad=1.672p as=2.992p pd=9.56u ps=18.96u m=4
XMOC1 ib_dco vcn o1 vss sg13_lv_nmos w=16u l=0.5u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u m=4

* supply compensation of ib_dco
* XRC feeds about 10 uA of XMO1's current from vdd, 10 uA/V more as the supply rises. That
* flattens ib_dco against supply and offsets part of the DCO tail mirror's own rise.
XRC vdd o1 vss rhigh w=0.5u l=25u b=0
* XMOC2 needs ib_cml below about 0.8 V at ss (1.14 V, 125 C). The divider's bias input
* sits near 0.73 V there.
XMO2 o2 p1 vdd vdd sg13_lv_pmos w=16u l=1u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u m=4
XMOC2 ib_cml vcp o2 vdd sg13_lv_pmos w=32u l=0.5u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u m=4
XMO3 o3 p1 vdd vdd sg13_lv_pmos w=16u l=1u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u m=8
XMOC3 ib_buf vcp o3 vdd sg13_lv_pmos w=32u l=0.5u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u m=8

* estimated wire loads
Cw_n1 n1 vss 3f
Cw_p1 p1 vss 3f
Cw_vcn vcn vss 3f
Cw_vcp vcp vss 3f
Cw_d1 d1 vss 1f
Cw_d2 d2 vss 1f
Cw_d3 d3 vss 1f
Cw_d4 d4 vss 1f
Cw_ns ns vss 1f
Cw_st st vss 1f
Cw_en en vss 1f
Cw_enb enb vss 1f
Cw_o1 o1 vss 2f
Cw_o2 o2 vss 2f
Cw_o3 o3 vss 3f
Cw_ib_dco ib_dco vss 5f
Cw_ib_cml ib_cml vss 5f
Cw_ib_buf ib_buf vss 10f

.ends zq_iref
