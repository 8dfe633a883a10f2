* zq_tspc_div16

* C2MOS flop of the synchronizer and the Johnson counter
.subckt zq_tspc_div16_dff vdd vss d ck ckb q

* sample while ck is low
XM1 n1 d vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u m=1
XM2 m ck n1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u m=1
XM3 m ckb n2 vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52u ps=1.52u m=1
XM4 n2 d vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52u ps=1.52u m=1

* pass on while ck is high
XM5 n3 m vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u m=1
XM6 q ckb n3 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u m=1
XM7 q ck n4 vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52u ps=1.52u m=1
XM8 n4 m vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52u ps=1.52u m=1

* add estimated wire loads
C1 n1 vss 0.1f
C2 m vss 0.5f
C3 n2 vss 0.1f
C4 n3 vss 0.1f
C5 n4 vss 0.1f
C6 q vss 0.5f
.ends zq_tspc_div16_dff

* C2MOS flop with a wide slave that drives the reset line
.subckt zq_tspc_div16_dffs vdd vss d ck ckb q

* sample while ck is low
XM1 n1 d vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u m=1
XM2 m ck n1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u m=1
XM3 m ckb n2 vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52u ps=1.52u m=1
XM4 n2 d vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52u ps=1.52u m=1

* pass on while ck is high
XM5 n3 m vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68u ps=3.68u m=1
XM6 q ckb n3 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68u ps=3.68u m=1
XM7 q ck n4 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68u ps=4.68u m=1
XM8 n4 m vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68u ps=4.68u m=1

* add estimated wire loads
C1 n1 vss 0.1f
C2 m vss 0.5f
C3 n2 vss 0.1f
C4 n3 vss 0.1f
C5 n4 vss 0.1f
C6 q vss 0.5f
.ends zq_tspc_div16_dffs

.subckt zq_tspc_div16 vdd vss ck rstn div16 tap4

* invert ck for the synchronizer
XM1 ckb ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u m=1
XM2 ckb ck vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52u ps=1.52u m=1

* synchronize the restart over two ck cycles
* rstn comes from the reference domain at any phase of ck. The second flop drives rst
* itself, so the release is one NMOS stack after a rising ck edge and lands early in the
* ck high phase at every corner.
XS1 vdd vss rstn ck ckb sync1 zq_tspc_div16_dff
XM3 sync1b sync1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u m=1
XM4 sync1b sync1 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52u ps=1.52u m=1
XS2 vdd vss sync1b ck ckb rst zq_tspc_div16_dffs

* invert rst for the last Johnson flop
XM5 rstn_i rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1
XM6 rstn_i rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u m=1

* toggle on ck, input stage
XM7 n1 qb1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u m=1
XM8 x1 ck n1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u m=1
XM9 x1 qb1 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52u ps=1.52u m=1

* toggle on ck, precharged stage with reset
* Reset pulls y1 low and cuts its precharge, so qb1 is held high without a clock. Released
* while ck is high, y1 precharges on the falling edge and the stage toggles on the next
* rising edge.
XM10 n2 rst vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68u ps=3.68u m=1
XM11 y1 ck n2 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68u ps=3.68u m=1
XM12 y1 x1 n3 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68u ps=3.68u m=1
XM13 n3 ck vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68u ps=3.68u m=1
XM14 y1 rst vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52u ps=1.52u m=1

* toggle on ck, output stage
* qb1 also clocks the PMOS side of the Johnson flops, so its falling edge is the fastest
* path from ck. The ck NMOS sits next to qb1 and the pair is 3u wide for 20 fF of load.
XM15 qb1 y1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02e-12 as=1.02e-12 pd=6.68u ps=6.68u m=1
XM16 qb1 ck n4 vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02e-12 as=1.02e-12 pd=6.68u ps=6.68u m=1
XM17 n4 y1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02e-12 as=1.02e-12 pd=6.68u ps=6.68u m=1

* drive q1, the 1.25 GHz clock of the Johnson counter and the second toggle
XM18 q1 qb1 vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=1 ad=1.224e-12 as=1.224e-12 pd=7.88u ps=7.88u m=1
XM19 q1 qb1 vss vss sg13_lv_nmos w=1.8u l=0.13u ng=1 ad=6.12e-13 as=6.12e-13 pd=4.28u ps=4.28u m=1

* invert q1 for the last Johnson master, which keeps its load off qb1
XM20 q1b q1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u m=1
XM21 q1b q1 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52u ps=1.52u m=1

* toggle on q1 for tap4
XM22 n5 qb2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u m=1
XM23 x2 q1 n5 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u m=1
XM24 x2 qb2 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52u ps=1.52u m=1
XM25 n6 rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1
XM26 y2 q1 n6 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1
XM27 y2 x2 n7 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u m=1
XM28 n7 q1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u m=1
XM29 y2 rst vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52u ps=1.52u m=1
XM30 qb2 y2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u m=1
XM31 qb2 q1 n8 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=2.72e-13 as=2.72e-13 pd=2.28u ps=2.28u m=1
XM32 n8 y2 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=2.72e-13 as=2.72e-13 pd=2.28u ps=2.28u m=1

* buffer tap4
XM33 tap4 qb2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68u ps=3.68u m=1
XM34 tap4 qb2 vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18u ps=2.18u m=1

* divide q1 by 8 in a Johnson counter
* The slaves are shut while q1 is held low in reset, so a single device per output sets
* the reset state (s1 to s3 low, s4 high) without a fight.
XJ1 vdd vss div16 q1 qb1 s1 zq_tspc_div16_dff
XJ2 vdd vss s1 q1 qb1 s2 zq_tspc_div16_dff
XJ3 vdd vss s2 q1 qb1 s3 zq_tspc_div16_dff
XM35 s1 rst vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52u ps=1.52u m=1
XM36 s2 rst vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52u ps=1.52u m=1
XM37 s3 rst vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52u ps=1.52u m=1

* sample s3 in the last Johnson flop
* It has one q1 low phase to swing the wide slave gates at ss.
XM38 n9 s3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68u ps=4.68u m=1
XM39 m4 q1 n9 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68u ps=4.68u m=1
XM40 m4 q1b n10 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68u ps=3.68u m=1
XM41 n10 s3 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68u ps=3.68u m=1

* pass on to s4
* s4 sets both div16 edges, so this slave is the widest in the counter.
XM42 n11 m4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68u ps=4.68u m=1
XM43 s4 qb1 n11 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68u ps=4.68u m=1
XM44 s4 q1 n12 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=8.5e-13 as=8.5e-13 pd=5.68u ps=5.68u m=1
XM45 n12 m4 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=8.5e-13 as=8.5e-13 pd=5.68u ps=5.68u m=1
XM46 s4 rstn_i vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88u ps=1.88u m=1

* drive div16, which is also the inverted feedback of the counter
XM47 div16 s4 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68u ps=8.68u m=1
XM48 div16 s4 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=8.5e-13 as=8.5e-13 pd=5.68u ps=5.68u m=1

* add estimated wire loads
C1 ck vss 1f
C2 ckb vss 0.5f
C3 sync1 vss 0.5f
C4 rstn_i vss 1f
C5 q1b vss 0.3f
C6 sync1b vss 0.3f
C7 rst vss 2f
C8 x1 vss 0.5f
C9 y1 vss 0.5f
C10 qb1 vss 2f
C11 q1 vss 2f
C12 x2 vss 0.3f
C13 y2 vss 0.3f
C14 qb2 vss 0.5f
C15 s1 vss 0.3f
C16 s2 vss 0.3f
C17 s3 vss 0.3f
C18 m4 vss 0.3f
C19 s4 vss 0.5f
C20 div16 vss 1f
C21 tap4 vss 1f
C22 n1 vss 0.1f
C23 n2 vss 0.1f
C24 n3 vss 0.1f
C25 n4 vss 0.2f
C26 n5 vss 0.1f
C27 n6 vss 0.1f
C28 n7 vss 0.1f
C29 n8 vss 0.1f
C30 n9 vss 0.1f
C31 n10 vss 0.1f
C32 n11 vss 0.1f
C33 n12 vss 0.1f
C34 rstn vss 1f
.ends zq_tspc_div16
