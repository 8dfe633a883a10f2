* zq_dco impulse sensitivity bench

* Run settings
* Kicks of charge qkick go from tn to tp every spacing periods plus one nkicks-th of a period, so
* their phases walk once around the cycle. period is an estimate; the script measures the real one.
.param coarse=17
.param qkick=20f
.param width=4p
.param nkicks=20
.param spacing=5
.param period=200p
.param tfirst=2n
.param tstep=1p
.param tstop={tfirst + nkicks*(spacing + 1/nkicks)*period + period}
.options method=trap klu noopiter

* Supplies
Vdd vdd 0 {vdd}
Vdig vdig 0 {vdd}
Vref vref 0 {vdd}

* Oscillator at half its fine range
Xosc vdd vdig vref tp tn ct zq_dco_half coarse={coarse}
.include benches/lib/dco_half.spice

* Charge kicks, triangles of base width
* A pulse width of zero reads as the default of half a period, so the top lasts 1 fs instead.
Ikick tn tp PULSE(0 {2*qkick/width} {tfirst} {width/2} {width/2} 1f {(spacing + 1/nkicks)*period})

* Start kick, differential only
.ic v(tp)=0.65 v(tn)=0.55 v(ct)=0.6

.csparam tstep={tstep}
.csparam tstop={tstop}

.control
tran $&tstep $&tstop 0 $&tstep
echo "progress: transient done at $&tstop s"
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(tp) v(tn) v(ct)
quit
.endc
.end
