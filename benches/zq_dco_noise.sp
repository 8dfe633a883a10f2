* zq_dco noise sources at the cycle's bias points

* Run settings
* tpJ, tnJ and ctJ hold the tank at bias point J of a cycle. fosc is the oscillation frequency.
.param coarse=17
.param fosc=5e9
.param flow=10k
.param fhigh=1meg
.param tp0=0.6 tp1=0.6 tp2=0.6 tp3=0.6 tp4=0.6 tp5=0.6 tp6=0.6 tp7=0.6
.param tp8=0.6 tp9=0.6 tp10=0.6 tp11=0.6 tp12=0.6 tp13=0.6 tp14=0.6 tp15=0.6
.param tn0=0.6 tn1=0.6 tn2=0.6 tn3=0.6 tn4=0.6 tn5=0.6 tn6=0.6 tn7=0.6
.param tn8=0.6 tn9=0.6 tn10=0.6 tn11=0.6 tn12=0.6 tn13=0.6 tn14=0.6 tn15=0.6
.param ct0=0.6 ct1=0.6 ct2=0.6 ct3=0.6 ct4=0.6 ct5=0.6 ct6=0.6 ct7=0.6
.param ct8=0.6 ct9=0.6 ct10=0.6 ct11=0.6 ct12=0.6 ct13=0.6 ct14=0.6 ct15=0.6
* The default solver, because KLU breaks the noise analysis
.options noopiter

* Supplies
Vdd vdd 0 {vdd}
Vdig vdig 0 {vdd}
Vref vref 0 {vdd}

* Oscillator at half its fine range
Xosc vdd vdig vref tp tn ct zq_dco_half coarse={coarse}
.include benches/lib/dco_half.spice

* Hold the tank at one bias point
* point selects the bias point. Every current the devices drive into tp and tn flows through the
* sense sources, and ct is held too, so the tail's noise stays out of the tank's difference.
Vpoint point 0 0 ac 1
Bhold_p hold_p 0 v = pwl(v(point), 0, {tp0}, 1, {tp1}, 2, {tp2}, 3, {tp3}, 4, {tp4}, 5, {tp5}, 6, {tp6}, 7,
+ {tp7}, 8, {tp8}, 9, {tp9}, 10, {tp10}, 11, {tp11}, 12, {tp12}, 13, {tp13}, 14, {tp14}, 15, {tp15})
Bhold_n hold_n 0 v = pwl(v(point), 0, {tn0}, 1, {tn1}, 2, {tn2}, 3, {tn3}, 4, {tn4}, 5, {tn5}, 6, {tn6}, 7,
+ {tn7}, 8, {tn8}, 9, {tn9}, 10, {tn10}, 11, {tn11}, 12, {tn12}, 13, {tn13}, 14, {tn14}, 15, {tn15})
Bhold_c hold_c 0 v = pwl(v(point), 0, {ct0}, 1, {ct1}, 2, {ct2}, 3, {ct3}, 4, {ct4}, 5, {ct5}, 6, {ct6}, 7,
+ {ct7}, 8, {ct8}, 9, {ct9}, 10, {ct10}, 11, {ct11}, 12, {ct12}, 13, {ct13}, 14, {ct14}, 15, {ct15})
Vsense_p tp hold_p 0
Vsense_n tn hold_n 0
Vsense_c ct hold_c 0

* Sensed currents as noiseless voltages, 1 V an ampere
Hsense_p sense_p 0 Vsense_p 1
Hsense_n sense_n 0 Vsense_n 1
Rsense_p sense_p 0 1e9 noisy=0
Rsense_n sense_n 0 1e9 noisy=0

.csparam fosc={fosc}
.csparam flow={flow}
.csparam fhigh={fhigh}

.control
let fosc2 = fosc * 1.001
let white = vector(16)
let low = vector(16)
let high = vector(16)
foreach point 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter vpoint dc = $point

  * difference of the tank currents at the oscillation frequency
  noise v(sense_p, sense_n) vpoint lin 2 $&fosc $&fosc2
  setplot previous
  let white[$point] = onoise_spectrum[0]^2 / 4

  * current into tp at two low frequencies, for the flicker of the device on tp
  noise v(sense_p) vpoint lin 2 $&flow $&fhigh
  setplot previous
  let low[$point] = onoise_spectrum[0]^2
  let high[$point] = onoise_spectrum[1]^2
  echo "progress: bias point $point"
end

* Print after every analysis, since the solver's notes can split a line written among them
foreach point 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let value = white[$point]
  echo "noise_white$point = $&value"
  let value = low[$point]
  echo "noise_low$point = $&value"
  let value = high[$point]
  echo "noise_high$point = $&value"
end
quit
.endc
.end
