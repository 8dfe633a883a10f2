* zq_retime

* C2MOS flop of the select chain
.subckt zq_retime_dff vdd vss d cka ckb q

* sample while cka is low
XM1 n1 d vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52u ps=1.52u m=1
XM2 m cka n1 vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52u ps=1.52u m=1
XM3 m ckb n2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u m=1
XM4 n2 d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u m=1

* pass on while cka is high
XM5 n3 m vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52u ps=1.52u m=1
XM6 q ckb n3 vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52u ps=1.52u m=1
XM7 q cka n4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u m=1
XM8 n4 m vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u m=1

* add estimated wire loads
C1 n1 vss 0.1f
C2 m vss 0.3f
C3 n2 vss 0.1f
C4 n3 vss 0.1f
C5 n4 vss 0.1f
C6 q vss 0.5f
.ends zq_retime_dff

.subckt zq_retime vdd vss ck0 ck180 d rstn sel fb

* invert rstn
XM1 rst rstn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u m=1
XM2 rst rstn vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52u ps=1.52u m=1

* sample d while ck0 is low
* d arrives as late as 250 ps after ck0 at ss, so only a gate and one driver stage stand
* between d and the output. The small second gate keeps d for the ck180 flop.
XM3 d ck180 h1 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68u ps=4.68u m=1
XM4 d ck0 h1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68u ps=4.68u m=1
XM5 d ck180 m1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u m=1
XM6 d ck0 m1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u m=1

* enable the ck0 output, dis1 = sb and sd, en1r = not dis1 and not reset
XM7 en1 sb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u m=1
XM8 en1 sd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u m=1
XM9 en1 sb n1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u m=1
XM10 n1 sd vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u m=1
XM11 dis1 en1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u m=1
XM12 dis1 en1 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52u ps=1.52u m=1
XM13 n2 rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1
XM14 en1r dis1 n2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1
XM15 en1r dis1 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52u ps=1.52u m=1
XM16 en1r rst vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52u ps=1.52u m=1

* drive the ck0 output gates, a1p = nand(h1, en1r) and a1n = nor(h1, dis1)
* They also hold a1p and a1n against the pull of fb through the output gates, and the
* ck180 output has the same drivers so both edges see the same.
XM17 a1p h1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02e-12 as=1.02e-12 pd=6.68u ps=6.68u m=1
XM18 a1p en1r vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02e-12 as=1.02e-12 pd=6.68u ps=6.68u m=1
XM19 a1p h1 n3 vss sg13_lv_nmos w=4.5u l=0.13u ng=1 ad=1.53e-12 as=1.53e-12 pd=9.68u ps=9.68u m=1
XM20 n3 en1r vss vss sg13_lv_nmos w=4.5u l=0.13u ng=1 ad=1.53e-12 as=1.53e-12 pd=9.68u ps=9.68u m=1
XM21 n4 dis1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68u ps=3.68u m=1
XM22 a1n h1 n4 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68u ps=3.68u m=1
XM23 a1n h1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u m=1
XM24 a1n dis1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u m=1

* buffer the held d, so the ck180 master cannot share charge with m1
XM25 m1b m1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u m=1
XM26 m1b m1 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52u ps=1.52u m=1
XM27 m1d m1b vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68u ps=3.68u m=1
XM28 m1d m1b vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=2.72e-13 as=2.72e-13 pd=2.28u ps=2.28u m=1

* re-sample while ck180 is low
* It re-samples the held state of the ck0 master half a period later. Every gate of both
* masters has equal N and P devices and the large gates mirror each other, so ck0 and
* ck180 carry the same load.
XM29 m1d ck0 h2 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68u ps=4.68u m=1
XM30 m1d ck180 h2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68u ps=4.68u m=1

* enable the ck180 output, dis2 = not sc, en2r = sc and not reset
XM31 dis2 sc vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u m=1
XM32 dis2 sc vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52u ps=1.52u m=1
XM33 n5 rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1
XM34 en2r dis2 n5 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1
XM35 en2r dis2 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52u ps=1.52u m=1
XM36 en2r rst vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52u ps=1.52u m=1

* drive the ck180 output gates, a2p = nand(h2, en2r) and a2n = nor(h2, dis2)
XM37 a2p h2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02e-12 as=1.02e-12 pd=6.68u ps=6.68u m=1
XM38 a2p en2r vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02e-12 as=1.02e-12 pd=6.68u ps=6.68u m=1
XM39 a2p h2 n6 vss sg13_lv_nmos w=4.5u l=0.13u ng=1 ad=1.53e-12 as=1.53e-12 pd=9.68u ps=9.68u m=1
XM40 n6 en2r vss vss sg13_lv_nmos w=4.5u l=0.13u ng=1 ad=1.53e-12 as=1.53e-12 pd=9.68u ps=9.68u m=1
XM41 n7 dis2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68u ps=3.68u m=1
XM42 a2n h2 n7 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68u ps=3.68u m=1
XM43 a2n h2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u m=1
XM44 a2n dis2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u m=1

* drive fb, from the ck0 flop while ck0 is high and the ck180 flop while ck180 is high
* Each stage is a tristate with its PMOS and NMOS gates driven apart, so a disabled stage
* has both off and the clock reaches fb through one stage. The 12u PMOS pairs set the
* rising fb edge into about 30 fF. The data devices sit next to fb.
XM45 fb a1p n10 vdd sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08e-12 as=4.08e-12 pd=24.68u ps=24.68u m=1
XM46 n10 ck180 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08e-12 as=4.08e-12 pd=24.68u ps=24.68u m=1
XM47 fb a1n n11 vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02e-12 as=1.02e-12 pd=6.68u ps=6.68u m=1
XM48 n11 ck0 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02e-12 as=1.02e-12 pd=6.68u ps=6.68u m=1
XM49 fb a2p n12 vdd sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08e-12 as=4.08e-12 pd=24.68u ps=24.68u m=1
XM50 n12 ck0 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08e-12 as=4.08e-12 pd=24.68u ps=24.68u m=1
XM51 fb a2n n13 vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02e-12 as=1.02e-12 pd=6.68u ps=6.68u m=1
XM52 n13 ck180 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02e-12 as=1.02e-12 pd=6.68u ps=6.68u m=1

* hold fb, each stage drives it for only half a cycle
XM53 fbb fb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u m=1
XM54 fbb fb vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52u ps=1.52u m=1
XM55 fb fbb vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u m=1
XM56 fb fbb vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28u ps=1.28u m=1

* clamp fb low in reset, both pull-ups are off then
XM57 fb rst vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52u ps=1.52u m=1

* retime sel on alternating ck0 and ck180 flops
* The ck180 output is enabled by sc in a ck0 high phase and the ck0 output is disabled
* by sb and sd in a ck0 low phase, each while the stage it gates is shut. A rise of sel
* enables the ck180 output before the ck0 output lets go, a fall enables the ck0 output
* before the ck180 output lets go, and both hold fb at the same level while they overlap.
XA vdd vss sel ck0 ck180 sa zq_retime_dff
XB vdd vss sa ck180 ck0 sb zq_retime_dff
XC vdd vss sb ck0 ck180 sc zq_retime_dff
XD vdd vss sc ck180 ck0 sd zq_retime_dff

* add estimated wire loads
C1 rst vss 0.5f
C2 h1 vss 0.5f
C3 m1 vss 0.3f
C4 en1 vss 0.5f
C5 dis1 vss 0.5f
C6 en1r vss 0.5f
C7 a1p vss 1f
C8 a1n vss 0.5f
C9 m1b vss 0.3f
C10 m1d vss 0.5f
C11 h2 vss 0.5f
C12 dis2 vss 0.5f
C13 en2r vss 0.5f
C14 a2p vss 1f
C15 a2n vss 0.5f
C16 sa vss 0.3f
C17 sb vss 0.5f
C18 sc vss 0.5f
C19 sd vss 0.3f
C20 fbb vss 0.3f
C21 fb vss 2f
C22 ck0 vss 1.5f
C23 ck180 vss 1.5f
C24 d vss 1f
C25 sel vss 0.5f
C26 n1 vss 0.1f
C27 n2 vss 0.1f
C28 n3 vss 0.1f
C29 n4 vss 0.1f
C30 n5 vss 0.1f
C31 n6 vss 0.1f
C32 n7 vss 0.1f
C33 n10 vss 0.3f
C34 n11 vss 0.3f
C35 n12 vss 0.3f
C36 n13 vss 0.3f
C37 rstn vss 1f
.ends zq_retime
