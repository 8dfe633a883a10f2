* zq_tdc thermal noise at the discharge bias points
.param tref=6.4n
.param tedge=30p
.param stop=1.2n
.param cell=1.575p
* Stages that set x: start to tap k+3, select and driver, eight stop inverters, replica and driver, and
* three inverters to the x window's end. The lock point sits at the second tap, and 53 is a stop at tap 15.
.param lockstages=27
.param topstages=53

Vdd vdd 0 {vdd}
Vss vss 0 0

* One conversion of the flash for its tap, through kit drivers
Vstart startsrc 0 PULSE(0 {vdd} 1n {tedge} {tedge} {tref/2-tedge} {tref})
Vstop stopsrc 0 PULSE({vdd} 0 {1n+stop} {tedge} {tedge} {tref/2-tedge} {tref})
XBstart start startsrc vdd vss sg13g2_buf_4
XIstop stopn stopsrc vdd vss sg13g2_inv_4
XFlash vdd vss start stopn th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15
+ rs_a rs_b zq_tdc_flash
XLa vss rs_a vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
XLb vss rs_b vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1

* The fine stage's time-register cell, device for device. The drawn stage is simulated flat, so its
* cell is not a subcircuit there and the deck keeps this copy (tests/scripts/test_noise_cell.py).
.subckt zq_tdc_noise_cell v pre arm en vdd vss
XP v pre vdd vdd sg13_lv_pmos w=45u l=0.13u ng=2 ad=8.55p as=15.3p pd=45.76u ps=91.36u m=1
XN1 v arm m vss sg13_lv_nmos w=13.5u l=0.13u ng=1 ad=4.59p as=4.59p pd=27.68u ps=27.68u m=1
XN2 m en vss vss sg13_lv_nmos w=13.5u l=0.13u ng=1 ad=4.59p as=4.59p pd=27.68u ps=27.68u m=1
XC v vss cap_cmim w=31.845u l=31.845u
.ends zq_tdc_noise_cell

* One release of a time-register cell, for its slope
Vpre presrc 0 PULSE(0 {vdd} 1n {tedge} {tedge} 10n 20n)
Ven ensrc 0 PULSE(0 {vdd} 2n {tedge} {tedge} 10n 20n)
XBpre pre presrc vdd vss sg13g2_buf_4
XBen en ensrc vdd vss sg13g2_buf_4
XCell vslope pre vdd en vdd vss zq_tdc_noise_cell

* Noise fixtures: each discharging device with its node held at the bias point, and its current
* read as a voltage through a current-controlled source, which adds no noise
XHold vcell vdd vdd vdd vdd vss zq_tdc_noise_cell
Vmc vcell vcellsrc 0
Vcell vcellsrc 0 DC {0.75*vdd} AC 1
Hc ncell 0 Vmc 1
XInvn vdd yn vdd vss zq_tdc_flash_inv
Vmn yn ynsrc 0
Vyn ynsrc 0 DC {vdd/2} AC 1
Hn nn 0 Vmn 1
XInvp vss yp vdd vss zq_tdc_flash_inv
Vmp yp ypsrc 0
Vyp ypsrc 0 DC {vdd/2} AC 1
Hp np 0 Vmp 1

* readout check: a 10 kohm resistor's current noise is 4kT/R
Rchk nchk 0 10k
Vmk nchk nchksrc 0
Vchk nchksrc 0 DC 0 AC 1
Hk nk 0 Vmk 1

* the corner's temperature as a voltage
Btemp ntemp 0 V=temper
Rtemp ntemp 0 1meg

.options method=trap
.csparam vsup={vdd}
.csparam cell={cell}
.csparam lockstages={lockstages}
.csparam topstages={topstages}
.control
tran 1p 4n 0 8p uic
let half = vsup/2

* half tap from the line's own nodes, and the cell's slope at 0.9 V
meas tran tap0 when v(xflash.t0)=$&half rise=1
meas tran tap15 when v(xflash.t15)=$&half rise=1
let td = (tap15 - tap0)/30
meas tran tv1 when v(vslope)=0.95 fall=1 td=2n
meas tran tv2 when v(vslope)=0.85 fall=1 td=2n
let slope = 0.1/(tv2 - tv1)
meas tran tcelsius find v(ntemp) at=1n
let kt = 1.380649e-23*(273.15 + tcelsius)
let tdc_half_tap_ps = td*1e12
let tdc_cell_slope_v_per_ns = slope*1e-9
print tdc_half_tap_ps
print tdc_cell_slope_v_per_ns
set td = $&td
set slope = $&slope
set kt = $&kt

* bias currents
op
let icell = abs(i(vmc))
let tdc_cell_bias_ua = icell*1e6
print tdc_cell_bias_ua
set icell = $&icell
let ilinen = abs(i(vmn))
set ilinen = $&ilinen
let ilinep = abs(i(vmp))
set ilinep = $&ilinep

* white current noise of each discharging device at 1 GHz, above its flicker corner
noise v(ncell) Vcell lin 1 1e9 1e9
let spectrum = onoise_spectrum^2
set scell = $&spectrum
noise v(nn) Vyn lin 1 1e9 1e9
let spectrum = onoise_spectrum^2
set sn = $&spectrum
noise v(np) Vyp lin 1 1e9 1e9
let spectrum = onoise_spectrum^2
set sp = $&spectrum

noise v(nk) Vchk lin 1 1e9 1e9
let spectrum = onoise_spectrum^2
set schk = $&spectrum

* Check the readout first. A wrong scale leaves the figures unprinted, so the bench fails.
let tdc_noise_readout = $schk/(4*$kt/10k)
print tdc_noise_readout
if abs(tdc_noise_readout - 1) > 0.02
  echo "zq_tdc_noise: readout check off, figures withheld"
  quit
end

* A cell integrates its current noise until it trips near mid-supply and carries the kT/C of its
* precharge. Each line stage integrates its device's noise over td at its bias current. The x and
* error cells both count, and the release edge is common to them, so it drops out.
let cellamps = cell*$slope
let tcell = vsup/2/$slope
let varcell = $scell*tcell/(2*cellamps^2) + $kt*cell/cellamps^2
let varstage = ($sn/$ilinen^2 + $sp/$ilinep^2)/2*$td/2
let tdc_noise_cells_ps = sqrt(2*varcell)*1e12
let tdc_noise_flash_ps = sqrt(lockstages*varstage)*1e12
let tdc_noise_ps = sqrt(2*varcell + lockstages*varstage)*1e12
let tdc_noise_top_ps = sqrt(2*varcell + topstages*varstage)*1e12
print tdc_noise_cells_ps
print tdc_noise_flash_ps
print tdc_noise_ps
print tdc_noise_top_ps
quit
.endc
.end
