* zq_dco
.subckt zq_dco vdd vss tp tn ct ib coarse0 coarse1 coarse2 coarse3 coarse4 fine0 fine1 fine2 fine3
+ fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17 fine18
+ fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31 fine32
+ fine33 fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41 fine42 fine43 fine44 fine45 fine46
+ fine47 fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57 fine58 fine59 fine60
+ fine61 fine62 fine63 dith en

* cross-coupled pair
* 48u keeps the pair out of deep strong inversion, so band 0 still starts at ss. A
* wider pair lowers ct and with it the swing the tank can reach at tt.
XM1 tp tn vss vss sg13_lv_nmos w=48u l=0.13u ng=24 ad=9.12p as=9.72p pd=57.12u ps=61.72u m=1
XM2 tn tp vss vss sg13_lv_nmos w=48u l=0.13u ng=24 ad=9.12p as=9.72p pd=57.12u ps=61.72u m=1

* tail mirror into the centre tap
* 50:1 mirror of the 100 uA bias, 5 mA. The units are wide enough to stay saturated with
* 0.3 V across them at ss.
XM3 ib ib vdd vdd sg13_lv_pmos w=20u l=0.3u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u m=1
XM4 ct ib vdd vdd sg13_lv_pmos w=20u l=0.3u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u m=50
XC1 ib vdd cap_cmim w=20u l=20u

* enable
* en low pulls the mirror to vdd and cuts the tail.
XM5 ib en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1

* fixed tank capacitance
* Sets band 0 at 4.63 GHz and band 31 at 5.40 GHz at tt. Band 0 sits well below 4.90 GHz
* because cap_cmim falls 10 % at ff, which lifts every band by about 4 %.
XC2 tp tn cap_cmim w=21.32u l=21.32u

* coarse bank
* A set coarse bit opens its switch and removes capacitance, so a higher band code is a higher
* frequency. Open bottom plates rest at ct through the rhigh resistors, which keeps the off
* switch's junctions reverse biased and every terminal pair under 1.5 V at full swing.
* Plates of bits 0 to 2 are 9, 4 and 1 % above binary to make up for the fixed parasitics
* at their bottom plates, which keep more of a small capacitor when its switch is open.
* bit 0
XMI0n on0 coarse0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XMI0p on0 coarse0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XCa0 tp a0 cap_cmim w=4.05u l=4.05u
XCb0 tn b0 cap_cmim w=4.05u l=4.05u
* The switch scales with its capacitor. Wider switches lift the swing of the low bands, but
* their off capacitance costs tuning range.
XMS0 a0 on0 b0 vss sg13_lv_nmos w=6u l=0.13u ng=4 ad=1.14p as=1.59p pd=7.52u ps=11.12u m=1
XMD0a a0 on0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
XMD0b b0 on0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
* 100 kohm each, so the closed switches draw under 70 uA from ct in all.
XRa0 a0 ct vss rhigh w=0.5u l=34u b=0
XRb0 b0 ct vss rhigh w=0.5u l=34u b=0
* bit 1
XMI1n on1 coarse1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XMI1p on1 coarse1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XCa1 tp a1 cap_cmim w=3.88u l=8.04u
XCb1 tn b1 cap_cmim w=3.88u l=8.04u
XMS1 a1 on1 b1 vss sg13_lv_nmos w=12u l=0.13u ng=6 ad=2.28p as=2.88p pd=14.28u ps=18.88u m=1
XMD1a a1 on1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
XMD1b b1 on1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
XRa1 a1 ct vss rhigh w=0.5u l=34u b=0
XRb1 b1 ct vss rhigh w=0.5u l=34u b=0
* bit 2
XMI2n on2 coarse2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XMI2p on2 coarse2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XCa2 tp a2 cap_cmim w=7.76u l=7.84u
XCb2 tn b2 cap_cmim w=7.76u l=7.84u
XMS2 a2 on2 b2 vss sg13_lv_nmos w=24u l=0.13u ng=12 ad=4.56p as=5.16p pd=28.56u ps=33.16u m=1
XMD2a a2 on2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
XMD2b b2 on2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
XRa2 a2 ct vss rhigh w=0.5u l=34u b=0
XRb2 b2 ct vss rhigh w=0.5u l=34u b=0
* bit 3
XMI3n on3 coarse3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XMI3p on3 coarse3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XCa3 tp a3 cap_cmim w=7.76u l=15.52u
XCb3 tn b3 cap_cmim w=7.76u l=15.52u
XMS3 a3 on3 b3 vss sg13_lv_nmos w=48u l=0.13u ng=24 ad=9.12p as=9.72p pd=57.12u ps=61.72u m=1
XMD3a a3 on3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
XMD3b b3 on3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
XRa3 a3 ct vss rhigh w=0.5u l=34u b=0
XRb3 b3 ct vss rhigh w=0.5u l=34u b=0
* bit 4
XMI4n on4 coarse4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XMI4p on4 coarse4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XCa4 tp a4 cap_cmim w=15.52u l=15.4u
XCb4 tn b4 cap_cmim w=15.52u l=15.4u
XMS4 a4 on4 b4 vss sg13_lv_nmos w=96u l=0.13u ng=48 ad=18.24p as=18.84p pd=114.2u ps=118.8u m=1
XMD4a a4 on4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
XMD4b b4 on4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
XRa4 a4 ct vss rhigh w=0.5u l=34u b=0
XRb4 b4 ct vss rhigh w=0.5u l=34u b=0

* fine bank, 64 thermometer units and the dither unit
* Inversion-mode varactors. A unit whose bit is high is depleted and adds the least capacitance,
* so every bit set raises the frequency by one fine unit. The two halves of a unit share the bit
* node, where their currents at the oscillation frequency cancel, so the driver's resistance
* costs no tank Q. 0.15u x 0.195u gives 1 MHz a unit at 5.0 GHz. The RF model adds about 0.5u
* of charge width, so the drawn area is far below what the unit step suggests.
XMV0p bit0 tp bit0 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV0n bit0 tn bit0 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV1p bit1 tp bit1 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV1n bit1 tn bit1 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV2p bit2 tp bit2 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV2n bit2 tn bit2 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV3p bit3 tp bit3 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV3n bit3 tn bit3 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV4p bit4 tp bit4 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV4n bit4 tn bit4 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV5p bit5 tp bit5 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV5n bit5 tn bit5 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV6p bit6 tp bit6 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV6n bit6 tn bit6 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV7p bit7 tp bit7 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV7n bit7 tn bit7 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV8p bit8 tp bit8 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV8n bit8 tn bit8 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV9p bit9 tp bit9 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV9n bit9 tn bit9 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV10p bit10 tp bit10 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV10n bit10 tn bit10 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV11p bit11 tp bit11 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV11n bit11 tn bit11 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV12p bit12 tp bit12 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV12n bit12 tn bit12 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV13p bit13 tp bit13 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV13n bit13 tn bit13 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV14p bit14 tp bit14 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV14n bit14 tn bit14 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV15p bit15 tp bit15 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV15n bit15 tn bit15 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV16p bit16 tp bit16 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV16n bit16 tn bit16 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV17p bit17 tp bit17 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV17n bit17 tn bit17 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV18p bit18 tp bit18 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV18n bit18 tn bit18 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV19p bit19 tp bit19 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV19n bit19 tn bit19 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV20p bit20 tp bit20 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV20n bit20 tn bit20 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV21p bit21 tp bit21 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV21n bit21 tn bit21 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV22p bit22 tp bit22 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV22n bit22 tn bit22 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV23p bit23 tp bit23 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV23n bit23 tn bit23 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV24p bit24 tp bit24 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV24n bit24 tn bit24 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV25p bit25 tp bit25 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV25n bit25 tn bit25 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV26p bit26 tp bit26 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV26n bit26 tn bit26 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV27p bit27 tp bit27 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV27n bit27 tn bit27 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV28p bit28 tp bit28 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV28n bit28 tn bit28 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV29p bit29 tp bit29 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV29n bit29 tn bit29 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV30p bit30 tp bit30 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV30n bit30 tn bit30 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV31p bit31 tp bit31 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV31n bit31 tn bit31 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV32p bit32 tp bit32 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV32n bit32 tn bit32 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV33p bit33 tp bit33 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV33n bit33 tn bit33 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV34p bit34 tp bit34 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV34n bit34 tn bit34 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV35p bit35 tp bit35 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV35n bit35 tn bit35 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV36p bit36 tp bit36 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV36n bit36 tn bit36 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV37p bit37 tp bit37 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV37n bit37 tn bit37 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV38p bit38 tp bit38 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV38n bit38 tn bit38 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV39p bit39 tp bit39 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV39n bit39 tn bit39 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV40p bit40 tp bit40 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV40n bit40 tn bit40 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV41p bit41 tp bit41 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV41n bit41 tn bit41 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV42p bit42 tp bit42 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV42n bit42 tn bit42 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV43p bit43 tp bit43 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV43n bit43 tn bit43 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV44p bit44 tp bit44 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV44n bit44 tn bit44 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV45p bit45 tp bit45 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV45n bit45 tn bit45 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV46p bit46 tp bit46 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV46n bit46 tn bit46 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV47p bit47 tp bit47 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV47n bit47 tn bit47 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV48p bit48 tp bit48 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV48n bit48 tn bit48 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV49p bit49 tp bit49 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV49n bit49 tn bit49 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV50p bit50 tp bit50 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV50n bit50 tn bit50 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV51p bit51 tp bit51 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV51n bit51 tn bit51 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV52p bit52 tp bit52 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV52n bit52 tn bit52 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV53p bit53 tp bit53 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV53n bit53 tn bit53 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV54p bit54 tp bit54 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV54n bit54 tn bit54 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV55p bit55 tp bit55 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV55n bit55 tn bit55 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV56p bit56 tp bit56 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV56n bit56 tn bit56 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV57p bit57 tp bit57 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV57n bit57 tn bit57 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV58p bit58 tp bit58 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV58n bit58 tn bit58 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV59p bit59 tp bit59 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV59n bit59 tn bit59 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV60p bit60 tp bit60 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV60n bit60 tn bit60 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV61p bit61 tp bit61 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV61n bit61 tn bit61 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV62p bit62 tp bit62 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV62n bit62 tn bit62 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV63p bit63 tp bit63 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV63n bit63 tn bit63 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMVDp bitd tp bitd vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMVDn bitd tn bitd vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1

* bit filters
* Every fine and dither bit reaches its units through 100 kohm of rhigh at the edge of the bank. With
* the node's own 4 fF (two varactor halves and 1 fF of wire) that gives 0.4 ns, measured as a 0.88 ns
* fall from 90 to 10 % at ff, so a code settles within 2 ns of a 6.4 ns reference cycle. Tied straight
* to a buffer, the node took the buffer's edge and the tank's coupling at once, and seven bits falling
* together pulled it to -0.18 V at ff. The 400 MHz corner also keeps the logic supply's noise off the
* tank. The coarse bits need none, since they drive the inverters of their switches and not the tank.
XRF0 fine0 bit0 vss rhigh w=0.5u l=34u b=0
XRF1 fine1 bit1 vss rhigh w=0.5u l=34u b=0
XRF2 fine2 bit2 vss rhigh w=0.5u l=34u b=0
XRF3 fine3 bit3 vss rhigh w=0.5u l=34u b=0
XRF4 fine4 bit4 vss rhigh w=0.5u l=34u b=0
XRF5 fine5 bit5 vss rhigh w=0.5u l=34u b=0
XRF6 fine6 bit6 vss rhigh w=0.5u l=34u b=0
XRF7 fine7 bit7 vss rhigh w=0.5u l=34u b=0
XRF8 fine8 bit8 vss rhigh w=0.5u l=34u b=0
XRF9 fine9 bit9 vss rhigh w=0.5u l=34u b=0
XRF10 fine10 bit10 vss rhigh w=0.5u l=34u b=0
XRF11 fine11 bit11 vss rhigh w=0.5u l=34u b=0
XRF12 fine12 bit12 vss rhigh w=0.5u l=34u b=0
XRF13 fine13 bit13 vss rhigh w=0.5u l=34u b=0
XRF14 fine14 bit14 vss rhigh w=0.5u l=34u b=0
XRF15 fine15 bit15 vss rhigh w=0.5u l=34u b=0
XRF16 fine16 bit16 vss rhigh w=0.5u l=34u b=0
XRF17 fine17 bit17 vss rhigh w=0.5u l=34u b=0
XRF18 fine18 bit18 vss rhigh w=0.5u l=34u b=0
XRF19 fine19 bit19 vss rhigh w=0.5u l=34u b=0
XRF20 fine20 bit20 vss rhigh w=0.5u l=34u b=0
XRF21 fine21 bit21 vss rhigh w=0.5u l=34u b=0
XRF22 fine22 bit22 vss rhigh w=0.5u l=34u b=0
XRF23 fine23 bit23 vss rhigh w=0.5u l=34u b=0
XRF24 fine24 bit24 vss rhigh w=0.5u l=34u b=0
XRF25 fine25 bit25 vss rhigh w=0.5u l=34u b=0
XRF26 fine26 bit26 vss rhigh w=0.5u l=34u b=0
XRF27 fine27 bit27 vss rhigh w=0.5u l=34u b=0
XRF28 fine28 bit28 vss rhigh w=0.5u l=34u b=0
XRF29 fine29 bit29 vss rhigh w=0.5u l=34u b=0
XRF30 fine30 bit30 vss rhigh w=0.5u l=34u b=0
XRF31 fine31 bit31 vss rhigh w=0.5u l=34u b=0
XRF32 fine32 bit32 vss rhigh w=0.5u l=34u b=0
XRF33 fine33 bit33 vss rhigh w=0.5u l=34u b=0
XRF34 fine34 bit34 vss rhigh w=0.5u l=34u b=0
XRF35 fine35 bit35 vss rhigh w=0.5u l=34u b=0
XRF36 fine36 bit36 vss rhigh w=0.5u l=34u b=0
XRF37 fine37 bit37 vss rhigh w=0.5u l=34u b=0
XRF38 fine38 bit38 vss rhigh w=0.5u l=34u b=0
XRF39 fine39 bit39 vss rhigh w=0.5u l=34u b=0
XRF40 fine40 bit40 vss rhigh w=0.5u l=34u b=0
XRF41 fine41 bit41 vss rhigh w=0.5u l=34u b=0
XRF42 fine42 bit42 vss rhigh w=0.5u l=34u b=0
XRF43 fine43 bit43 vss rhigh w=0.5u l=34u b=0
XRF44 fine44 bit44 vss rhigh w=0.5u l=34u b=0
XRF45 fine45 bit45 vss rhigh w=0.5u l=34u b=0
XRF46 fine46 bit46 vss rhigh w=0.5u l=34u b=0
XRF47 fine47 bit47 vss rhigh w=0.5u l=34u b=0
XRF48 fine48 bit48 vss rhigh w=0.5u l=34u b=0
XRF49 fine49 bit49 vss rhigh w=0.5u l=34u b=0
XRF50 fine50 bit50 vss rhigh w=0.5u l=34u b=0
XRF51 fine51 bit51 vss rhigh w=0.5u l=34u b=0
XRF52 fine52 bit52 vss rhigh w=0.5u l=34u b=0
XRF53 fine53 bit53 vss rhigh w=0.5u l=34u b=0
XRF54 fine54 bit54 vss rhigh w=0.5u l=34u b=0
XRF55 fine55 bit55 vss rhigh w=0.5u l=34u b=0
XRF56 fine56 bit56 vss rhigh w=0.5u l=34u b=0
XRF57 fine57 bit57 vss rhigh w=0.5u l=34u b=0
XRF58 fine58 bit58 vss rhigh w=0.5u l=34u b=0
XRF59 fine59 bit59 vss rhigh w=0.5u l=34u b=0
XRF60 fine60 bit60 vss rhigh w=0.5u l=34u b=0
XRF61 fine61 bit61 vss rhigh w=0.5u l=34u b=0
XRF62 fine62 bit62 vss rhigh w=0.5u l=34u b=0
XRF63 fine63 bit63 vss rhigh w=0.5u l=34u b=0
XRFD dith bitd vss rhigh w=0.5u l=34u b=0

* estimated wire loads
Cw_tp tp vss 5f
Cw_tn tn vss 5f
Cw_ct ct vss 5f
Cw_ib ib vss 2f
Cw_en en vss 2f
Cw_coarse0 coarse0 vss 2f
Cw_on0 on0 vss 2f
Cw_a0 a0 vss 2f
Cw_b0 b0 vss 2f
Cw_coarse1 coarse1 vss 2f
Cw_on1 on1 vss 2f
Cw_a1 a1 vss 2f
Cw_b1 b1 vss 2f
Cw_coarse2 coarse2 vss 2f
Cw_on2 on2 vss 2f
Cw_a2 a2 vss 2f
Cw_b2 b2 vss 2f
Cw_coarse3 coarse3 vss 2f
Cw_on3 on3 vss 2f
Cw_a3 a3 vss 2f
Cw_b3 b3 vss 2f
Cw_coarse4 coarse4 vss 2f
Cw_on4 on4 vss 2f
Cw_a4 a4 vss 2f
Cw_b4 b4 vss 2f
Cw_bit0 bit0 vss 1f
Cw_bit1 bit1 vss 1f
Cw_bit2 bit2 vss 1f
Cw_bit3 bit3 vss 1f
Cw_bit4 bit4 vss 1f
Cw_bit5 bit5 vss 1f
Cw_bit6 bit6 vss 1f
Cw_bit7 bit7 vss 1f
Cw_bit8 bit8 vss 1f
Cw_bit9 bit9 vss 1f
Cw_bit10 bit10 vss 1f
Cw_bit11 bit11 vss 1f
Cw_bit12 bit12 vss 1f
Cw_bit13 bit13 vss 1f
Cw_bit14 bit14 vss 1f
Cw_bit15 bit15 vss 1f
Cw_bit16 bit16 vss 1f
Cw_bit17 bit17 vss 1f
Cw_bit18 bit18 vss 1f
Cw_bit19 bit19 vss 1f
Cw_bit20 bit20 vss 1f
Cw_bit21 bit21 vss 1f
Cw_bit22 bit22 vss 1f
Cw_bit23 bit23 vss 1f
Cw_bit24 bit24 vss 1f
Cw_bit25 bit25 vss 1f
Cw_bit26 bit26 vss 1f
Cw_bit27 bit27 vss 1f
Cw_bit28 bit28 vss 1f
Cw_bit29 bit29 vss 1f
Cw_bit30 bit30 vss 1f
Cw_bit31 bit31 vss 1f
Cw_bit32 bit32 vss 1f
Cw_bit33 bit33 vss 1f
Cw_bit34 bit34 vss 1f
Cw_bit35 bit35 vss 1f
Cw_bit36 bit36 vss 1f
Cw_bit37 bit37 vss 1f
Cw_bit38 bit38 vss 1f
Cw_bit39 bit39 vss 1f
Cw_bit40 bit40 vss 1f
Cw_bit41 bit41 vss 1f
Cw_bit42 bit42 vss 1f
Cw_bit43 bit43 vss 1f
Cw_bit44 bit44 vss 1f
Cw_bit45 bit45 vss 1f
Cw_bit46 bit46 vss 1f
Cw_bit47 bit47 vss 1f
Cw_bit48 bit48 vss 1f
Cw_bit49 bit49 vss 1f
Cw_bit50 bit50 vss 1f
Cw_bit51 bit51 vss 1f
Cw_bit52 bit52 vss 1f
Cw_bit53 bit53 vss 1f
Cw_bit54 bit54 vss 1f
Cw_bit55 bit55 vss 1f
Cw_bit56 bit56 vss 1f
Cw_bit57 bit57 vss 1f
Cw_bit58 bit58 vss 1f
Cw_bit59 bit59 vss 1f
Cw_bit60 bit60 vss 1f
Cw_bit61 bit61 vss 1f
Cw_bit62 bit62 vss 1f
Cw_bit63 bit63 vss 1f
Cw_bitd bitd vss 1f

.ends zq_dco
