zq_logic smoke test
.include benches/lib/logic.spice
.options method=trap
.param tref=6.4n
.param tstep=66n

* Supply
Vdd vdd 0 {vdd}

* Drive the reference clock with 30 ps edges through 100 ohm
Vref ref_source 0 pulse(0 {vdd} 1n 30p 30p 3.17n {tref})
Rref ref_source ref 100
Cref ref 0 5f

* Hold reset for two reference cycles
Vrstn rstn_source 0 pwl(0 0 15.8n 0 15.83n {vdd})
Rrstn rstn_source rstn 100
Crstn rstn 0 5f

* Step the flash from three taps to five, 1 ns after the eleventh reference edge
* Note that the step waits until the first conversions after reset have reached the outputs
Vstep step_source 0 pwl(0 0 {tstep} 0 {tstep+30p} {vdd})
Rstep3 step_source therm3 100
Rstep4 step_source therm4 100
Ctherm3 therm3 0 5f
Ctherm4 therm4 0 5f

* Tie the static TDC bits
Xtie_hi tie_hi vdd 0 sg13g2_tiehi
Xtie_lo tie_lo vdd 0 sg13g2_tielo

Xlogic vdd 0 ref rstn tie_hi tie_hi tie_hi therm3 therm4 tie_lo tie_lo tie_lo tie_lo tie_lo tie_lo
+ tie_lo tie_lo tie_lo tie_lo tie_lo tie_hi tie_lo tie_hi tie_lo tie_lo tie_lo fine0 fine1 fine2
+ fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17
+ fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31
+ fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41 fine42 fine43 fine44 fine45
+ fine46 fine47 fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57 fine58 fine59
+ fine60 fine61 fine62 fine63 dith coarse0 coarse1 coarse2 coarse3 coarse4 sel en div_rstn zq_logic

* Load every output with a DCO control input and its wire (estimated wire load)
Cload_fine0 fine0 0 10f
Cload_fine1 fine1 0 10f
Cload_fine2 fine2 0 10f
Cload_fine3 fine3 0 10f
Cload_fine4 fine4 0 10f
Cload_fine5 fine5 0 10f
Cload_fine6 fine6 0 10f
Cload_fine7 fine7 0 10f
Cload_fine8 fine8 0 10f
Cload_fine9 fine9 0 10f
Cload_fine10 fine10 0 10f
Cload_fine11 fine11 0 10f
Cload_fine12 fine12 0 10f
Cload_fine13 fine13 0 10f
Cload_fine14 fine14 0 10f
Cload_fine15 fine15 0 10f
Cload_fine16 fine16 0 10f
Cload_fine17 fine17 0 10f
Cload_fine18 fine18 0 10f
Cload_fine19 fine19 0 10f
Cload_fine20 fine20 0 10f
Cload_fine21 fine21 0 10f
Cload_fine22 fine22 0 10f
Cload_fine23 fine23 0 10f
Cload_fine24 fine24 0 10f
Cload_fine25 fine25 0 10f
Cload_fine26 fine26 0 10f
Cload_fine27 fine27 0 10f
Cload_fine28 fine28 0 10f
Cload_fine29 fine29 0 10f
Cload_fine30 fine30 0 10f
Cload_fine31 fine31 0 10f
Cload_fine32 fine32 0 10f
Cload_fine33 fine33 0 10f
Cload_fine34 fine34 0 10f
Cload_fine35 fine35 0 10f
Cload_fine36 fine36 0 10f
Cload_fine37 fine37 0 10f
Cload_fine38 fine38 0 10f
Cload_fine39 fine39 0 10f
Cload_fine40 fine40 0 10f
Cload_fine41 fine41 0 10f
Cload_fine42 fine42 0 10f
Cload_fine43 fine43 0 10f
Cload_fine44 fine44 0 10f
Cload_fine45 fine45 0 10f
Cload_fine46 fine46 0 10f
Cload_fine47 fine47 0 10f
Cload_fine48 fine48 0 10f
Cload_fine49 fine49 0 10f
Cload_fine50 fine50 0 10f
Cload_fine51 fine51 0 10f
Cload_fine52 fine52 0 10f
Cload_fine53 fine53 0 10f
Cload_fine54 fine54 0 10f
Cload_fine55 fine55 0 10f
Cload_fine56 fine56 0 10f
Cload_fine57 fine57 0 10f
Cload_fine58 fine58 0 10f
Cload_fine59 fine59 0 10f
Cload_fine60 fine60 0 10f
Cload_fine61 fine61 0 10f
Cload_fine62 fine62 0 10f
Cload_fine63 fine63 0 10f
Cload_dith dith 0 10f
Cload_coarse0 coarse0 0 10f
Cload_coarse1 coarse1 0 10f
Cload_coarse2 coarse2 0 10f
Cload_coarse3 coarse3 0 10f
Cload_coarse4 coarse4 0 10f
Cload_sel sel 0 10f
Cload_en en 0 10f
Cload_div_rstn div_rstn 0 10f

.control
tran 5p 95n 0 20p

* Count the fine units that are on
let fine_sum = v(fine0)+v(fine1)+v(fine2)+v(fine3)+v(fine4)+v(fine5)+v(fine6)+v(fine7)+v(fine8)+
+ v(fine9)+v(fine10)+v(fine11)+v(fine12)+v(fine13)+v(fine14)+v(fine15)+v(fine16)+v(fine17)+
+ v(fine18)+v(fine19)+v(fine20)+v(fine21)+v(fine22)+v(fine23)+v(fine24)+v(fine25)+v(fine26)+
+ v(fine27)+v(fine28)+v(fine29)+v(fine30)+v(fine31)+v(fine32)+v(fine33)+v(fine34)+v(fine35)+
+ v(fine36)+v(fine37)+v(fine38)+v(fine39)+v(fine40)+v(fine41)+v(fine42)+v(fine43)+v(fine44)+
+ v(fine45)+v(fine46)+v(fine47)+v(fine48)+v(fine49)+v(fine50)+v(fine51)+v(fine52)+v(fine53)+
+ v(fine54)+v(fine55)+v(fine56)+v(fine57)+v(fine58)+v(fine59)+v(fine60)+v(fine61)+v(fine62)+
+ v(fine63)
let fine_count = fine_sum / v(vdd)

* Time the jump from the conversion's reference edge
meas tran vsupply find v(vdd) at=1n
let vhalf = vsupply / 2
meas tran t_conversion when v(ref)=$&vhalf rise=11
meas tran count_before find fine_count at=66n
let level = count_before + 3
meas tran t_move when fine_count=$&level rise=1 from=66n
meas tran count_after find fine_count at=94n
let latency = (t_move - t_conversion) / 6.4e-9
let logic_latency_cycles = floor(latency)
let logic_fine_delay_ps = (latency - logic_latency_cycles) * 6400
let logic_fine_step = count_after - count_before
let logic_sign_ok = count_after gt count_before
print logic_latency_cycles logic_fine_delay_ps logic_fine_step logic_sign_ok
quit
.endc
.end
