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
XMV0p fine0 tp fine0 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV0n fine0 tn fine0 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV1p fine1 tp fine1 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV1n fine1 tn fine1 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV2p fine2 tp fine2 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV2n fine2 tn fine2 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV3p fine3 tp fine3 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV3n fine3 tn fine3 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV4p fine4 tp fine4 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV4n fine4 tn fine4 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV5p fine5 tp fine5 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV5n fine5 tn fine5 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV6p fine6 tp fine6 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV6n fine6 tn fine6 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV7p fine7 tp fine7 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV7n fine7 tn fine7 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV8p fine8 tp fine8 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV8n fine8 tn fine8 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV9p fine9 tp fine9 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV9n fine9 tn fine9 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV10p fine10 tp fine10 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV10n fine10 tn fine10 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV11p fine11 tp fine11 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV11n fine11 tn fine11 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV12p fine12 tp fine12 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV12n fine12 tn fine12 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV13p fine13 tp fine13 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV13n fine13 tn fine13 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV14p fine14 tp fine14 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV14n fine14 tn fine14 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV15p fine15 tp fine15 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV15n fine15 tn fine15 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV16p fine16 tp fine16 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV16n fine16 tn fine16 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV17p fine17 tp fine17 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV17n fine17 tn fine17 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV18p fine18 tp fine18 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV18n fine18 tn fine18 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV19p fine19 tp fine19 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV19n fine19 tn fine19 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV20p fine20 tp fine20 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV20n fine20 tn fine20 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV21p fine21 tp fine21 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV21n fine21 tn fine21 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV22p fine22 tp fine22 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV22n fine22 tn fine22 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV23p fine23 tp fine23 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV23n fine23 tn fine23 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV24p fine24 tp fine24 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV24n fine24 tn fine24 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV25p fine25 tp fine25 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV25n fine25 tn fine25 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV26p fine26 tp fine26 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV26n fine26 tn fine26 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV27p fine27 tp fine27 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV27n fine27 tn fine27 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV28p fine28 tp fine28 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV28n fine28 tn fine28 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV29p fine29 tp fine29 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV29n fine29 tn fine29 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV30p fine30 tp fine30 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV30n fine30 tn fine30 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV31p fine31 tp fine31 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV31n fine31 tn fine31 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV32p fine32 tp fine32 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV32n fine32 tn fine32 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV33p fine33 tp fine33 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV33n fine33 tn fine33 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV34p fine34 tp fine34 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV34n fine34 tn fine34 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV35p fine35 tp fine35 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV35n fine35 tn fine35 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV36p fine36 tp fine36 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV36n fine36 tn fine36 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV37p fine37 tp fine37 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV37n fine37 tn fine37 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV38p fine38 tp fine38 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV38n fine38 tn fine38 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV39p fine39 tp fine39 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV39n fine39 tn fine39 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV40p fine40 tp fine40 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV40n fine40 tn fine40 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV41p fine41 tp fine41 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV41n fine41 tn fine41 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV42p fine42 tp fine42 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV42n fine42 tn fine42 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV43p fine43 tp fine43 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV43n fine43 tn fine43 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV44p fine44 tp fine44 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV44n fine44 tn fine44 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV45p fine45 tp fine45 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV45n fine45 tn fine45 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV46p fine46 tp fine46 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV46n fine46 tn fine46 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV47p fine47 tp fine47 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV47n fine47 tn fine47 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV48p fine48 tp fine48 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV48n fine48 tn fine48 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV49p fine49 tp fine49 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV49n fine49 tn fine49 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV50p fine50 tp fine50 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV50n fine50 tn fine50 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV51p fine51 tp fine51 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV51n fine51 tn fine51 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV52p fine52 tp fine52 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV52n fine52 tn fine52 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV53p fine53 tp fine53 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV53n fine53 tn fine53 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV54p fine54 tp fine54 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV54n fine54 tn fine54 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV55p fine55 tp fine55 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV55n fine55 tn fine55 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV56p fine56 tp fine56 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV56n fine56 tn fine56 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV57p fine57 tp fine57 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV57n fine57 tn fine57 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV58p fine58 tp fine58 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV58n fine58 tn fine58 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV59p fine59 tp fine59 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV59n fine59 tn fine59 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV60p fine60 tp fine60 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV60n fine60 tn fine60 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV61p fine61 tp fine61 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV61n fine61 tn fine61 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV62p fine62 tp fine62 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV62n fine62 tn fine62 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV63p fine63 tp fine63 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMV63n fine63 tn fine63 vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMVDp dith tp dith vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1
XMVDn dith tn dith vss sg13_lv_nmos w=0.15u l=0.195u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 rfmode=1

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
Cw_fine0 fine0 vss 1f
Cw_fine1 fine1 vss 1f
Cw_fine2 fine2 vss 1f
Cw_fine3 fine3 vss 1f
Cw_fine4 fine4 vss 1f
Cw_fine5 fine5 vss 1f
Cw_fine6 fine6 vss 1f
Cw_fine7 fine7 vss 1f
Cw_fine8 fine8 vss 1f
Cw_fine9 fine9 vss 1f
Cw_fine10 fine10 vss 1f
Cw_fine11 fine11 vss 1f
Cw_fine12 fine12 vss 1f
Cw_fine13 fine13 vss 1f
Cw_fine14 fine14 vss 1f
Cw_fine15 fine15 vss 1f
Cw_fine16 fine16 vss 1f
Cw_fine17 fine17 vss 1f
Cw_fine18 fine18 vss 1f
Cw_fine19 fine19 vss 1f
Cw_fine20 fine20 vss 1f
Cw_fine21 fine21 vss 1f
Cw_fine22 fine22 vss 1f
Cw_fine23 fine23 vss 1f
Cw_fine24 fine24 vss 1f
Cw_fine25 fine25 vss 1f
Cw_fine26 fine26 vss 1f
Cw_fine27 fine27 vss 1f
Cw_fine28 fine28 vss 1f
Cw_fine29 fine29 vss 1f
Cw_fine30 fine30 vss 1f
Cw_fine31 fine31 vss 1f
Cw_fine32 fine32 vss 1f
Cw_fine33 fine33 vss 1f
Cw_fine34 fine34 vss 1f
Cw_fine35 fine35 vss 1f
Cw_fine36 fine36 vss 1f
Cw_fine37 fine37 vss 1f
Cw_fine38 fine38 vss 1f
Cw_fine39 fine39 vss 1f
Cw_fine40 fine40 vss 1f
Cw_fine41 fine41 vss 1f
Cw_fine42 fine42 vss 1f
Cw_fine43 fine43 vss 1f
Cw_fine44 fine44 vss 1f
Cw_fine45 fine45 vss 1f
Cw_fine46 fine46 vss 1f
Cw_fine47 fine47 vss 1f
Cw_fine48 fine48 vss 1f
Cw_fine49 fine49 vss 1f
Cw_fine50 fine50 vss 1f
Cw_fine51 fine51 vss 1f
Cw_fine52 fine52 vss 1f
Cw_fine53 fine53 vss 1f
Cw_fine54 fine54 vss 1f
Cw_fine55 fine55 vss 1f
Cw_fine56 fine56 vss 1f
Cw_fine57 fine57 vss 1f
Cw_fine58 fine58 vss 1f
Cw_fine59 fine59 vss 1f
Cw_fine60 fine60 vss 1f
Cw_fine61 fine61 vss 1f
Cw_fine62 fine62 vss 1f
Cw_fine63 fine63 vss 1f
Cw_dith dith vss 1f

.ends zq_dco
