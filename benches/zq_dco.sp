* zq_dco bench

* Run settings
* coarse is the band code, fineon the count of fine units set, vdelta the supply offset.
* A fineon2 of 0 or more switches the fine code to it at tswitch and measures a second window.
.param coarse=16
.param fineon=32
.param fineon2=-1
.param tswitch=8n
.param fsecond={fineon2 < 0 ? fineon : fineon2}
.param dith=0
.param vdelta=0
.param bufbits=0
.param divider=0
.param biasref=1
.param tstep=2p
.param tstart=3n
.param tstop=15n
.param ncycles=50
.param kick=0.1
.param vcm=0.6
.param vsup={vdd+vdelta}
.options method=trap klu noopiter

* Supplies
Vdd vdd 0 {vsup}
Vdig vdig 0 {vsup}
Vref vref 0 {vsup}

* Oscillator and coil
Xdco vdd 0 tp tn ct ib c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17
+ f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 f32 f33 f34 f35 f36 f37 f38 f39 f40 f41
+ f42 f43 f44 f45 f46 f47 f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 f63 fd en
+ zq_dco
Xcoil tp tn ct 0 zq_coil

* Divider load and its wire
* Without the real divider, 30 fF a side stands for its input.
.if (divider == 1)
Xdiv vdig 0 tp tn ibd i_p i_n q_p q_n zq_cml_div2
Iibd vdig ibd 100u
Cl_i_p i_p 0 15f
Cl_i_n i_n 0 15f
Cl_q_p q_p 0 15f
Cl_q_n q_n 0 15f
.else
Cdiv_p tp 0 30f
Cdiv_n tn 0 30f
.endif
Cw_tp tp 0 10f
Cw_tn tn 0 10f

* Bias
.if (biasref == 1)
Xref vref 0 en ib ibc ibb zq_iref
* Diodes standing for the divider and buffer bias inputs
Xcl ibc ibc 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
Xbl ibb ibb 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=4
.else
Iib ib 0 100u
.endif

* Control levels
* Bit levels follow the supply so that pushing includes the drivers.
Vc0 sc0 0 {vsup*(floor(coarse/1)-2*floor(coarse/2))}
Vc1 sc1 0 {vsup*(floor(coarse/2)-2*floor(coarse/4))}
Vc2 sc2 0 {vsup*(floor(coarse/4)-2*floor(coarse/8))}
Vc3 sc3 0 {vsup*(floor(coarse/8)-2*floor(coarse/16))}
Vc4 sc4 0 {vsup*(floor(coarse/16)-2*floor(coarse/32))}
Vf0 sf0 0 PWL(0 {vsup*(fineon>0)} {tswitch} {vsup*(fineon>0)} {tswitch+20p} {vsup*(fsecond>0)})
Vf1 sf1 0 PWL(0 {vsup*(fineon>1)} {tswitch} {vsup*(fineon>1)} {tswitch+20p} {vsup*(fsecond>1)})
Vf2 sf2 0 PWL(0 {vsup*(fineon>2)} {tswitch} {vsup*(fineon>2)} {tswitch+20p} {vsup*(fsecond>2)})
Vf3 sf3 0 PWL(0 {vsup*(fineon>3)} {tswitch} {vsup*(fineon>3)} {tswitch+20p} {vsup*(fsecond>3)})
Vf4 sf4 0 PWL(0 {vsup*(fineon>4)} {tswitch} {vsup*(fineon>4)} {tswitch+20p} {vsup*(fsecond>4)})
Vf5 sf5 0 PWL(0 {vsup*(fineon>5)} {tswitch} {vsup*(fineon>5)} {tswitch+20p} {vsup*(fsecond>5)})
Vf6 sf6 0 PWL(0 {vsup*(fineon>6)} {tswitch} {vsup*(fineon>6)} {tswitch+20p} {vsup*(fsecond>6)})
Vf7 sf7 0 PWL(0 {vsup*(fineon>7)} {tswitch} {vsup*(fineon>7)} {tswitch+20p} {vsup*(fsecond>7)})
Vf8 sf8 0 PWL(0 {vsup*(fineon>8)} {tswitch} {vsup*(fineon>8)} {tswitch+20p} {vsup*(fsecond>8)})
Vf9 sf9 0 PWL(0 {vsup*(fineon>9)} {tswitch} {vsup*(fineon>9)} {tswitch+20p} {vsup*(fsecond>9)})
Vf10 sf10 0 PWL(0 {vsup*(fineon>10)} {tswitch} {vsup*(fineon>10)} {tswitch+20p} {vsup*(fsecond>10)})
Vf11 sf11 0 PWL(0 {vsup*(fineon>11)} {tswitch} {vsup*(fineon>11)} {tswitch+20p} {vsup*(fsecond>11)})
Vf12 sf12 0 PWL(0 {vsup*(fineon>12)} {tswitch} {vsup*(fineon>12)} {tswitch+20p} {vsup*(fsecond>12)})
Vf13 sf13 0 PWL(0 {vsup*(fineon>13)} {tswitch} {vsup*(fineon>13)} {tswitch+20p} {vsup*(fsecond>13)})
Vf14 sf14 0 PWL(0 {vsup*(fineon>14)} {tswitch} {vsup*(fineon>14)} {tswitch+20p} {vsup*(fsecond>14)})
Vf15 sf15 0 PWL(0 {vsup*(fineon>15)} {tswitch} {vsup*(fineon>15)} {tswitch+20p} {vsup*(fsecond>15)})
Vf16 sf16 0 PWL(0 {vsup*(fineon>16)} {tswitch} {vsup*(fineon>16)} {tswitch+20p} {vsup*(fsecond>16)})
Vf17 sf17 0 PWL(0 {vsup*(fineon>17)} {tswitch} {vsup*(fineon>17)} {tswitch+20p} {vsup*(fsecond>17)})
Vf18 sf18 0 PWL(0 {vsup*(fineon>18)} {tswitch} {vsup*(fineon>18)} {tswitch+20p} {vsup*(fsecond>18)})
Vf19 sf19 0 PWL(0 {vsup*(fineon>19)} {tswitch} {vsup*(fineon>19)} {tswitch+20p} {vsup*(fsecond>19)})
Vf20 sf20 0 PWL(0 {vsup*(fineon>20)} {tswitch} {vsup*(fineon>20)} {tswitch+20p} {vsup*(fsecond>20)})
Vf21 sf21 0 PWL(0 {vsup*(fineon>21)} {tswitch} {vsup*(fineon>21)} {tswitch+20p} {vsup*(fsecond>21)})
Vf22 sf22 0 PWL(0 {vsup*(fineon>22)} {tswitch} {vsup*(fineon>22)} {tswitch+20p} {vsup*(fsecond>22)})
Vf23 sf23 0 PWL(0 {vsup*(fineon>23)} {tswitch} {vsup*(fineon>23)} {tswitch+20p} {vsup*(fsecond>23)})
Vf24 sf24 0 PWL(0 {vsup*(fineon>24)} {tswitch} {vsup*(fineon>24)} {tswitch+20p} {vsup*(fsecond>24)})
Vf25 sf25 0 PWL(0 {vsup*(fineon>25)} {tswitch} {vsup*(fineon>25)} {tswitch+20p} {vsup*(fsecond>25)})
Vf26 sf26 0 PWL(0 {vsup*(fineon>26)} {tswitch} {vsup*(fineon>26)} {tswitch+20p} {vsup*(fsecond>26)})
Vf27 sf27 0 PWL(0 {vsup*(fineon>27)} {tswitch} {vsup*(fineon>27)} {tswitch+20p} {vsup*(fsecond>27)})
Vf28 sf28 0 PWL(0 {vsup*(fineon>28)} {tswitch} {vsup*(fineon>28)} {tswitch+20p} {vsup*(fsecond>28)})
Vf29 sf29 0 PWL(0 {vsup*(fineon>29)} {tswitch} {vsup*(fineon>29)} {tswitch+20p} {vsup*(fsecond>29)})
Vf30 sf30 0 PWL(0 {vsup*(fineon>30)} {tswitch} {vsup*(fineon>30)} {tswitch+20p} {vsup*(fsecond>30)})
Vf31 sf31 0 PWL(0 {vsup*(fineon>31)} {tswitch} {vsup*(fineon>31)} {tswitch+20p} {vsup*(fsecond>31)})
Vf32 sf32 0 PWL(0 {vsup*(fineon>32)} {tswitch} {vsup*(fineon>32)} {tswitch+20p} {vsup*(fsecond>32)})
Vf33 sf33 0 PWL(0 {vsup*(fineon>33)} {tswitch} {vsup*(fineon>33)} {tswitch+20p} {vsup*(fsecond>33)})
Vf34 sf34 0 PWL(0 {vsup*(fineon>34)} {tswitch} {vsup*(fineon>34)} {tswitch+20p} {vsup*(fsecond>34)})
Vf35 sf35 0 PWL(0 {vsup*(fineon>35)} {tswitch} {vsup*(fineon>35)} {tswitch+20p} {vsup*(fsecond>35)})
Vf36 sf36 0 PWL(0 {vsup*(fineon>36)} {tswitch} {vsup*(fineon>36)} {tswitch+20p} {vsup*(fsecond>36)})
Vf37 sf37 0 PWL(0 {vsup*(fineon>37)} {tswitch} {vsup*(fineon>37)} {tswitch+20p} {vsup*(fsecond>37)})
Vf38 sf38 0 PWL(0 {vsup*(fineon>38)} {tswitch} {vsup*(fineon>38)} {tswitch+20p} {vsup*(fsecond>38)})
Vf39 sf39 0 PWL(0 {vsup*(fineon>39)} {tswitch} {vsup*(fineon>39)} {tswitch+20p} {vsup*(fsecond>39)})
Vf40 sf40 0 PWL(0 {vsup*(fineon>40)} {tswitch} {vsup*(fineon>40)} {tswitch+20p} {vsup*(fsecond>40)})
Vf41 sf41 0 PWL(0 {vsup*(fineon>41)} {tswitch} {vsup*(fineon>41)} {tswitch+20p} {vsup*(fsecond>41)})
Vf42 sf42 0 PWL(0 {vsup*(fineon>42)} {tswitch} {vsup*(fineon>42)} {tswitch+20p} {vsup*(fsecond>42)})
Vf43 sf43 0 PWL(0 {vsup*(fineon>43)} {tswitch} {vsup*(fineon>43)} {tswitch+20p} {vsup*(fsecond>43)})
Vf44 sf44 0 PWL(0 {vsup*(fineon>44)} {tswitch} {vsup*(fineon>44)} {tswitch+20p} {vsup*(fsecond>44)})
Vf45 sf45 0 PWL(0 {vsup*(fineon>45)} {tswitch} {vsup*(fineon>45)} {tswitch+20p} {vsup*(fsecond>45)})
Vf46 sf46 0 PWL(0 {vsup*(fineon>46)} {tswitch} {vsup*(fineon>46)} {tswitch+20p} {vsup*(fsecond>46)})
Vf47 sf47 0 PWL(0 {vsup*(fineon>47)} {tswitch} {vsup*(fineon>47)} {tswitch+20p} {vsup*(fsecond>47)})
Vf48 sf48 0 PWL(0 {vsup*(fineon>48)} {tswitch} {vsup*(fineon>48)} {tswitch+20p} {vsup*(fsecond>48)})
Vf49 sf49 0 PWL(0 {vsup*(fineon>49)} {tswitch} {vsup*(fineon>49)} {tswitch+20p} {vsup*(fsecond>49)})
Vf50 sf50 0 PWL(0 {vsup*(fineon>50)} {tswitch} {vsup*(fineon>50)} {tswitch+20p} {vsup*(fsecond>50)})
Vf51 sf51 0 PWL(0 {vsup*(fineon>51)} {tswitch} {vsup*(fineon>51)} {tswitch+20p} {vsup*(fsecond>51)})
Vf52 sf52 0 PWL(0 {vsup*(fineon>52)} {tswitch} {vsup*(fineon>52)} {tswitch+20p} {vsup*(fsecond>52)})
Vf53 sf53 0 PWL(0 {vsup*(fineon>53)} {tswitch} {vsup*(fineon>53)} {tswitch+20p} {vsup*(fsecond>53)})
Vf54 sf54 0 PWL(0 {vsup*(fineon>54)} {tswitch} {vsup*(fineon>54)} {tswitch+20p} {vsup*(fsecond>54)})
Vf55 sf55 0 PWL(0 {vsup*(fineon>55)} {tswitch} {vsup*(fineon>55)} {tswitch+20p} {vsup*(fsecond>55)})
Vf56 sf56 0 PWL(0 {vsup*(fineon>56)} {tswitch} {vsup*(fineon>56)} {tswitch+20p} {vsup*(fsecond>56)})
Vf57 sf57 0 PWL(0 {vsup*(fineon>57)} {tswitch} {vsup*(fineon>57)} {tswitch+20p} {vsup*(fsecond>57)})
Vf58 sf58 0 PWL(0 {vsup*(fineon>58)} {tswitch} {vsup*(fineon>58)} {tswitch+20p} {vsup*(fsecond>58)})
Vf59 sf59 0 PWL(0 {vsup*(fineon>59)} {tswitch} {vsup*(fineon>59)} {tswitch+20p} {vsup*(fsecond>59)})
Vf60 sf60 0 PWL(0 {vsup*(fineon>60)} {tswitch} {vsup*(fineon>60)} {tswitch+20p} {vsup*(fsecond>60)})
Vf61 sf61 0 PWL(0 {vsup*(fineon>61)} {tswitch} {vsup*(fineon>61)} {tswitch+20p} {vsup*(fsecond>61)})
Vf62 sf62 0 PWL(0 {vsup*(fineon>62)} {tswitch} {vsup*(fineon>62)} {tswitch+20p} {vsup*(fsecond>62)})
Vf63 sf63 0 PWL(0 {vsup*(fineon>63)} {tswitch} {vsup*(fineon>63)} {tswitch+20p} {vsup*(fsecond>63)})
Vfd sfd 0 {vsup*dith}
Ven sen 0 {vsup}

* Bit drivers
* With bufbits=1 every control bit comes from a kit buffer as in the loop. Otherwise 1 kohm
* stands for a cell's output resistance and the run is about twice as fast.
.if (bufbits == 1)
Xbc0 c0 sc0 vdig 0 sg13g2_buf_1
Xbc1 c1 sc1 vdig 0 sg13g2_buf_1
Xbc2 c2 sc2 vdig 0 sg13g2_buf_1
Xbc3 c3 sc3 vdig 0 sg13g2_buf_1
Xbc4 c4 sc4 vdig 0 sg13g2_buf_1
Xbf0 f0 sf0 vdig 0 sg13g2_buf_1
Xbf1 f1 sf1 vdig 0 sg13g2_buf_1
Xbf2 f2 sf2 vdig 0 sg13g2_buf_1
Xbf3 f3 sf3 vdig 0 sg13g2_buf_1
Xbf4 f4 sf4 vdig 0 sg13g2_buf_1
Xbf5 f5 sf5 vdig 0 sg13g2_buf_1
Xbf6 f6 sf6 vdig 0 sg13g2_buf_1
Xbf7 f7 sf7 vdig 0 sg13g2_buf_1
Xbf8 f8 sf8 vdig 0 sg13g2_buf_1
Xbf9 f9 sf9 vdig 0 sg13g2_buf_1
Xbf10 f10 sf10 vdig 0 sg13g2_buf_1
Xbf11 f11 sf11 vdig 0 sg13g2_buf_1
Xbf12 f12 sf12 vdig 0 sg13g2_buf_1
Xbf13 f13 sf13 vdig 0 sg13g2_buf_1
Xbf14 f14 sf14 vdig 0 sg13g2_buf_1
Xbf15 f15 sf15 vdig 0 sg13g2_buf_1
Xbf16 f16 sf16 vdig 0 sg13g2_buf_1
Xbf17 f17 sf17 vdig 0 sg13g2_buf_1
Xbf18 f18 sf18 vdig 0 sg13g2_buf_1
Xbf19 f19 sf19 vdig 0 sg13g2_buf_1
Xbf20 f20 sf20 vdig 0 sg13g2_buf_1
Xbf21 f21 sf21 vdig 0 sg13g2_buf_1
Xbf22 f22 sf22 vdig 0 sg13g2_buf_1
Xbf23 f23 sf23 vdig 0 sg13g2_buf_1
Xbf24 f24 sf24 vdig 0 sg13g2_buf_1
Xbf25 f25 sf25 vdig 0 sg13g2_buf_1
Xbf26 f26 sf26 vdig 0 sg13g2_buf_1
Xbf27 f27 sf27 vdig 0 sg13g2_buf_1
Xbf28 f28 sf28 vdig 0 sg13g2_buf_1
Xbf29 f29 sf29 vdig 0 sg13g2_buf_1
Xbf30 f30 sf30 vdig 0 sg13g2_buf_1
Xbf31 f31 sf31 vdig 0 sg13g2_buf_1
Xbf32 f32 sf32 vdig 0 sg13g2_buf_1
Xbf33 f33 sf33 vdig 0 sg13g2_buf_1
Xbf34 f34 sf34 vdig 0 sg13g2_buf_1
Xbf35 f35 sf35 vdig 0 sg13g2_buf_1
Xbf36 f36 sf36 vdig 0 sg13g2_buf_1
Xbf37 f37 sf37 vdig 0 sg13g2_buf_1
Xbf38 f38 sf38 vdig 0 sg13g2_buf_1
Xbf39 f39 sf39 vdig 0 sg13g2_buf_1
Xbf40 f40 sf40 vdig 0 sg13g2_buf_1
Xbf41 f41 sf41 vdig 0 sg13g2_buf_1
Xbf42 f42 sf42 vdig 0 sg13g2_buf_1
Xbf43 f43 sf43 vdig 0 sg13g2_buf_1
Xbf44 f44 sf44 vdig 0 sg13g2_buf_1
Xbf45 f45 sf45 vdig 0 sg13g2_buf_1
Xbf46 f46 sf46 vdig 0 sg13g2_buf_1
Xbf47 f47 sf47 vdig 0 sg13g2_buf_1
Xbf48 f48 sf48 vdig 0 sg13g2_buf_1
Xbf49 f49 sf49 vdig 0 sg13g2_buf_1
Xbf50 f50 sf50 vdig 0 sg13g2_buf_1
Xbf51 f51 sf51 vdig 0 sg13g2_buf_1
Xbf52 f52 sf52 vdig 0 sg13g2_buf_1
Xbf53 f53 sf53 vdig 0 sg13g2_buf_1
Xbf54 f54 sf54 vdig 0 sg13g2_buf_1
Xbf55 f55 sf55 vdig 0 sg13g2_buf_1
Xbf56 f56 sf56 vdig 0 sg13g2_buf_1
Xbf57 f57 sf57 vdig 0 sg13g2_buf_1
Xbf58 f58 sf58 vdig 0 sg13g2_buf_1
Xbf59 f59 sf59 vdig 0 sg13g2_buf_1
Xbf60 f60 sf60 vdig 0 sg13g2_buf_1
Xbf61 f61 sf61 vdig 0 sg13g2_buf_1
Xbf62 f62 sf62 vdig 0 sg13g2_buf_1
Xbf63 f63 sf63 vdig 0 sg13g2_buf_1
Xbfd fd sfd vdig 0 sg13g2_buf_1
Xben en sen vdig 0 sg13g2_buf_1
.else
Rbc0 sc0 c0 1k
Rbc1 sc1 c1 1k
Rbc2 sc2 c2 1k
Rbc3 sc3 c3 1k
Rbc4 sc4 c4 1k
Rbf0 sf0 f0 1k
Rbf1 sf1 f1 1k
Rbf2 sf2 f2 1k
Rbf3 sf3 f3 1k
Rbf4 sf4 f4 1k
Rbf5 sf5 f5 1k
Rbf6 sf6 f6 1k
Rbf7 sf7 f7 1k
Rbf8 sf8 f8 1k
Rbf9 sf9 f9 1k
Rbf10 sf10 f10 1k
Rbf11 sf11 f11 1k
Rbf12 sf12 f12 1k
Rbf13 sf13 f13 1k
Rbf14 sf14 f14 1k
Rbf15 sf15 f15 1k
Rbf16 sf16 f16 1k
Rbf17 sf17 f17 1k
Rbf18 sf18 f18 1k
Rbf19 sf19 f19 1k
Rbf20 sf20 f20 1k
Rbf21 sf21 f21 1k
Rbf22 sf22 f22 1k
Rbf23 sf23 f23 1k
Rbf24 sf24 f24 1k
Rbf25 sf25 f25 1k
Rbf26 sf26 f26 1k
Rbf27 sf27 f27 1k
Rbf28 sf28 f28 1k
Rbf29 sf29 f29 1k
Rbf30 sf30 f30 1k
Rbf31 sf31 f31 1k
Rbf32 sf32 f32 1k
Rbf33 sf33 f33 1k
Rbf34 sf34 f34 1k
Rbf35 sf35 f35 1k
Rbf36 sf36 f36 1k
Rbf37 sf37 f37 1k
Rbf38 sf38 f38 1k
Rbf39 sf39 f39 1k
Rbf40 sf40 f40 1k
Rbf41 sf41 f41 1k
Rbf42 sf42 f42 1k
Rbf43 sf43 f43 1k
Rbf44 sf44 f44 1k
Rbf45 sf45 f45 1k
Rbf46 sf46 f46 1k
Rbf47 sf47 f47 1k
Rbf48 sf48 f48 1k
Rbf49 sf49 f49 1k
Rbf50 sf50 f50 1k
Rbf51 sf51 f51 1k
Rbf52 sf52 f52 1k
Rbf53 sf53 f53 1k
Rbf54 sf54 f54 1k
Rbf55 sf55 f55 1k
Rbf56 sf56 f56 1k
Rbf57 sf57 f57 1k
Rbf58 sf58 f58 1k
Rbf59 sf59 f59 1k
Rbf60 sf60 f60 1k
Rbf61 sf61 f61 1k
Rbf62 sf62 f62 1k
Rbf63 sf63 f63 1k
Rbfd sfd fd 1k
Rben sen en 1k
.endif

* Start kick
* The kick is differential only. Holding ct with the tank nodes keeps the operating point from
* driving a common-mode current of tens of mA through the coil at t = 0.
.ic v(tp)={vcm+kick/2} v(tn)={vcm-kick/2} v(ct)={vcm}

.csparam tstep={tstep}
.csparam tstart={tstart}
.csparam tstop={tstop}
.csparam ncycles={ncycles}
.csparam vsup={vsup}
.csparam divider={divider}
.csparam fineon2={fineon2}
.csparam tswitch={tswitch}

.control
tran $&tstep $&tstop 0 $&tstep
echo "progress: transient done at $&tstop s"
let vd = v(tp) - v(tn)

* Measure frequency over whole periods
let nlast = ncycles + 1
meas tran tfirst when vd=0 rise=1 td=$&tstart
meas tran tlast when vd=0 rise=$&nlast td=$&tstart
let fraw = ncycles / (tlast - tfirst)
* Trapezoidal integration at a fixed step runs an LC tank slow by (w*h)^2/12, 330 ppm at
* 2 ps and 5 GHz. Scale that back out, so a 2 ps step agrees with 0.5 ps within 0.02 MHz.
let fghz = fraw * (1 + (2 * pi * fraw * tstep)^2 / 12) / 1e9
echo "dco_f_ghz = $&fghz"

* Measure the second fine code after a settling time
if fineon2 >= 0
  let tsecond = tswitch + 1n
  meas tran tfirst2 when vd=0 rise=1 td=$&tsecond
  meas tran tlast2 when vd=0 rise=$&nlast td=$&tsecond
  let fraw2 = ncycles / (tlast2 - tfirst2)
  let fghz2 = fraw2 * (1 + (2 * pi * fraw2 * tstep)^2 / 12) / 1e9
  echo "dco_f2_ghz = $&fghz2"
end

* Measure swing and amplitude start-up
meas tran dco_swing_v max vd from=$&tstart to=$&tstop
let vup = 0.9 * dco_swing_v
meas tran tup when vd=$&vup rise=1
let tup_ns = tup * 1e9
echo "dco_tstartup_ns = $&tup_ns"

* Measure supply power
meas tran iavg avg i(vdd) from=$&tstart to=$&tstop
let pmw = -iavg * vsup * 1e3
echo "dco_power_mw = $&pmw"

* Gather terminal-pair voltages
* Each line folds one more pair into the running maximum, max(a, b) = (a + b + |a - b|) / 2.
let stress = abs(v(tp) - v(tn))
let pair = abs(v(tp))
let stress = 0.5 * (stress + pair + abs(stress - pair))
let pair = abs(v(tn))
let stress = 0.5 * (stress + pair + abs(stress - pair))
let pair = abs(v(vdd) - v(ct))
let stress = 0.5 * (stress + pair + abs(stress - pair))
let pair = abs(v(vdd) - v(ib))
let stress = 0.5 * (stress + pair + abs(stress - pair))
let pair = abs(v(ct) - v(ib))
let stress = 0.5 * (stress + pair + abs(stress - pair))
let pair = abs(v(tp) - v(xdco.bit0))
let stress = 0.5 * (stress + pair + abs(stress - pair))
let pair = abs(v(tn) - v(xdco.bit0))
let stress = 0.5 * (stress + pair + abs(stress - pair))
let pair = abs(v(tp) - v(xdco.bit63))
let stress = 0.5 * (stress + pair + abs(stress - pair))
let pair = abs(v(tn) - v(xdco.bit63))
let stress = 0.5 * (stress + pair + abs(stress - pair))
let pair = abs(v(tp) - v(xdco.bitd))
let stress = 0.5 * (stress + pair + abs(stress - pair))
let pair = abs(v(tn) - v(xdco.bitd))
let stress = 0.5 * (stress + pair + abs(stress - pair))
let pair = abs(v(xdco.a0) - v(xdco.b0))
let stress = 0.5 * (stress + pair + abs(stress - pair))
let pair = abs(v(xdco.on0) - v(xdco.a0))
let stress = 0.5 * (stress + pair + abs(stress - pair))
let pair = abs(v(xdco.on0) - v(xdco.b0))
let stress = 0.5 * (stress + pair + abs(stress - pair))
let pair = abs(v(xdco.a0))
let stress = 0.5 * (stress + pair + abs(stress - pair))
let pair = abs(v(xdco.b0))
let stress = 0.5 * (stress + pair + abs(stress - pair))
let pair = abs(v(xdco.a1) - v(xdco.b1))
let stress = 0.5 * (stress + pair + abs(stress - pair))
let pair = abs(v(xdco.on1) - v(xdco.a1))
let stress = 0.5 * (stress + pair + abs(stress - pair))
let pair = abs(v(xdco.on1) - v(xdco.b1))
let stress = 0.5 * (stress + pair + abs(stress - pair))
let pair = abs(v(xdco.a1))
let stress = 0.5 * (stress + pair + abs(stress - pair))
let pair = abs(v(xdco.b1))
let stress = 0.5 * (stress + pair + abs(stress - pair))
let pair = abs(v(xdco.a2) - v(xdco.b2))
let stress = 0.5 * (stress + pair + abs(stress - pair))
let pair = abs(v(xdco.on2) - v(xdco.a2))
let stress = 0.5 * (stress + pair + abs(stress - pair))
let pair = abs(v(xdco.on2) - v(xdco.b2))
let stress = 0.5 * (stress + pair + abs(stress - pair))
let pair = abs(v(xdco.a2))
let stress = 0.5 * (stress + pair + abs(stress - pair))
let pair = abs(v(xdco.b2))
let stress = 0.5 * (stress + pair + abs(stress - pair))
let pair = abs(v(xdco.a3) - v(xdco.b3))
let stress = 0.5 * (stress + pair + abs(stress - pair))
let pair = abs(v(xdco.on3) - v(xdco.a3))
let stress = 0.5 * (stress + pair + abs(stress - pair))
let pair = abs(v(xdco.on3) - v(xdco.b3))
let stress = 0.5 * (stress + pair + abs(stress - pair))
let pair = abs(v(xdco.a3))
let stress = 0.5 * (stress + pair + abs(stress - pair))
let pair = abs(v(xdco.b3))
let stress = 0.5 * (stress + pair + abs(stress - pair))
let pair = abs(v(xdco.a4) - v(xdco.b4))
let stress = 0.5 * (stress + pair + abs(stress - pair))
let pair = abs(v(xdco.on4) - v(xdco.a4))
let stress = 0.5 * (stress + pair + abs(stress - pair))
let pair = abs(v(xdco.on4) - v(xdco.b4))
let stress = 0.5 * (stress + pair + abs(stress - pair))
let pair = abs(v(xdco.a4))
let stress = 0.5 * (stress + pair + abs(stress - pair))
let pair = abs(v(xdco.b4))
let stress = 0.5 * (stress + pair + abs(stress - pair))

* Fold in the divider's clock devices when it is the load
if divider = 1
  let pair = abs(v(xdiv.ckp) - v(xdiv.sm))
  let stress = 0.5 * (stress + pair + abs(stress - pair))
  let pair = abs(v(xdiv.ckp) - v(xdiv.tm))
  let stress = 0.5 * (stress + pair + abs(stress - pair))
  let pair = abs(v(xdiv.sm) - v(xdiv.tm))
  let stress = 0.5 * (stress + pair + abs(stress - pair))
  let pair = abs(v(xdiv.ckp))
  let stress = 0.5 * (stress + pair + abs(stress - pair))
  let pair = abs(v(xdiv.sm))
  let stress = 0.5 * (stress + pair + abs(stress - pair))
  let pair = abs(v(xdiv.tm))
  let stress = 0.5 * (stress + pair + abs(stress - pair))
  let pair = abs(v(xdiv.ckn) - v(xdiv.hm))
  let stress = 0.5 * (stress + pair + abs(stress - pair))
  let pair = abs(v(xdiv.ckn) - v(xdiv.tm))
  let stress = 0.5 * (stress + pair + abs(stress - pair))
  let pair = abs(v(xdiv.hm) - v(xdiv.tm))
  let stress = 0.5 * (stress + pair + abs(stress - pair))
  let pair = abs(v(xdiv.ckn))
  let stress = 0.5 * (stress + pair + abs(stress - pair))
  let pair = abs(v(xdiv.hm))
  let stress = 0.5 * (stress + pair + abs(stress - pair))
  let pair = abs(v(xdiv.ckn) - v(xdiv.ss))
  let stress = 0.5 * (stress + pair + abs(stress - pair))
  let pair = abs(v(xdiv.ckn) - v(xdiv.ts))
  let stress = 0.5 * (stress + pair + abs(stress - pair))
  let pair = abs(v(xdiv.ss) - v(xdiv.ts))
  let stress = 0.5 * (stress + pair + abs(stress - pair))
  let pair = abs(v(xdiv.ss))
  let stress = 0.5 * (stress + pair + abs(stress - pair))
  let pair = abs(v(xdiv.ts))
  let stress = 0.5 * (stress + pair + abs(stress - pair))
  let pair = abs(v(xdiv.ckp) - v(xdiv.hs))
  let stress = 0.5 * (stress + pair + abs(stress - pair))
  let pair = abs(v(xdiv.ckp) - v(xdiv.ts))
  let stress = 0.5 * (stress + pair + abs(stress - pair))
  let pair = abs(v(xdiv.hs) - v(xdiv.ts))
  let stress = 0.5 * (stress + pair + abs(stress - pair))
  let pair = abs(v(xdiv.hs))
  let stress = 0.5 * (stress + pair + abs(stress - pair))
end
meas tran dco_vstress_v max stress from=$&tstart to=$&tstop

quit
.endc
.end
