* zarquad bench loads

* one lane: 250 um of clock wire (20 ohm, 40 fF as two pi sections) to two sampler clock gates
.subckt zq_lane clk vss
Cwire0 clk vss 10f
Rwire0 clk mid 10
Cwire1 mid vss 20f
Rwire1 mid far 10
Cwire2 far vss 10f
XM1 vss far vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
XM2 vss far vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
.ends zq_lane
