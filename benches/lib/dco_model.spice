* Behavioural DCO and feedback dividers
* Settling runs only: the oscillator, CML divider, TSPC divider and retiming
* flop are replaced by the divided phase of a DCO whose frequency is linear in
* the fine code, fitted to the DCO bench at the run's corner.
.subckt zq_dco_model vdd vss fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12
+ fine13 fine14 fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27
+ fine28 fine29 fine30 fine31 fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41 fine42
+ fine43 fine44 fine45 fine46 fine47 fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57
+ fine58 fine59 fine60 fine61 fine62 fine63 dith fb
+ fnom=5e9 fref=156.25e6 fzero=4.968e9 kfine=1e6 phase0=0 sharp=100

* sum the unit bits seen at the DCO pins
gfine0 vss count fine0 vss 1
gfine1 vss count fine1 vss 1
gfine2 vss count fine2 vss 1
gfine3 vss count fine3 vss 1
gfine4 vss count fine4 vss 1
gfine5 vss count fine5 vss 1
gfine6 vss count fine6 vss 1
gfine7 vss count fine7 vss 1
gfine8 vss count fine8 vss 1
gfine9 vss count fine9 vss 1
gfine10 vss count fine10 vss 1
gfine11 vss count fine11 vss 1
gfine12 vss count fine12 vss 1
gfine13 vss count fine13 vss 1
gfine14 vss count fine14 vss 1
gfine15 vss count fine15 vss 1
gfine16 vss count fine16 vss 1
gfine17 vss count fine17 vss 1
gfine18 vss count fine18 vss 1
gfine19 vss count fine19 vss 1
gfine20 vss count fine20 vss 1
gfine21 vss count fine21 vss 1
gfine22 vss count fine22 vss 1
gfine23 vss count fine23 vss 1
gfine24 vss count fine24 vss 1
gfine25 vss count fine25 vss 1
gfine26 vss count fine26 vss 1
gfine27 vss count fine27 vss 1
gfine28 vss count fine28 vss 1
gfine29 vss count fine29 vss 1
gfine30 vss count fine30 vss 1
gfine31 vss count fine31 vss 1
gfine32 vss count fine32 vss 1
gfine33 vss count fine33 vss 1
gfine34 vss count fine34 vss 1
gfine35 vss count fine35 vss 1
gfine36 vss count fine36 vss 1
gfine37 vss count fine37 vss 1
gfine38 vss count fine38 vss 1
gfine39 vss count fine39 vss 1
gfine40 vss count fine40 vss 1
gfine41 vss count fine41 vss 1
gfine42 vss count fine42 vss 1
gfine43 vss count fine43 vss 1
gfine44 vss count fine44 vss 1
gfine45 vss count fine45 vss 1
gfine46 vss count fine46 vss 1
gfine47 vss count fine47 vss 1
gfine48 vss count fine48 vss 1
gfine49 vss count fine49 vss 1
gfine50 vss count fine50 vss 1
gfine51 vss count fine51 vss 1
gfine52 vss count fine52 vss 1
gfine53 vss count fine53 vss 1
gfine54 vss count fine54 vss 1
gfine55 vss count fine55 vss 1
gfine56 vss count fine56 vss 1
gfine57 vss count fine57 vss 1
gfine58 vss count fine58 vss 1
gfine59 vss count fine59 vss 1
gfine60 vss count fine60 vss 1
gfine61 vss count fine61 vss 1
gfine62 vss count fine62 vss 1
gfine63 vss count fine63 vss 1
gdith vss count dith vss 1
rcount count vss 1

* frequency error integrated as phase lead in ps
bfreq vss lead i='(time > 0)*(fzero + kfine*v(count)/v(vdd,vss) - fnom)/fnom'
clead lead vss 1p
rlead lead vss 1e18

* divided and retimed edge, rising when the phase crosses an integer
bedge raw vss v='v(vdd,vss)*0.5*(1 + tanh(sharp*sin(2*pi*(fref*(time + v(lead)*1e-12) + phase0))))'
xshape1 mid raw vdd vss sg13g2_inv_1
xshape2 fb mid vdd vss sg13g2_inv_2
cw_mid mid vss 2f
.ends zq_dco_model
