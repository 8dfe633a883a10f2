* zq_tdc_fine

* Delay-line inverter, the flash's own
.subckt zq_tdc_fine_inv a y vdd vss
XN y a vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u m=1
XP y a vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u m=1
.ends zq_tdc_fine_inv

* Time-register cell: tristate inverter on cap_cmim
.subckt zq_tdc_fine_cell v pre arm en vdd vss
* 1.58 pF and 3.5 mA at tt give 2.2 V/ns, so a 150 ps window leaves v above 0.85 V, clear of the
* detector's trip point. Cap, precharge and stack are 1.5 times the first cell's (26 um, 30 um, 9 um),
* which keeps the slope and lowers the thermal jitter by 1.22 (equation 17 of the reference).
* The precharge is two fingers, because one 45 um finger left the error cell 50 mV short at ss.
XP v pre vdd vdd sg13_lv_pmos w=45u l=0.13u ng=2 ad=8.55p as=15.3p pd=45.76u ps=91.36u m=1
XN1 v arm m vss sg13_lv_nmos w=13.5u l=0.13u ng=1 ad=4.59p as=4.59p pd=27.68u ps=27.68u m=1
XN2 m en vss vss sg13_lv_nmos w=13.5u l=0.13u ng=1 ad=4.59p as=4.59p pd=27.68u ps=27.68u m=1
XC v vss cap_cmim w=31.845u l=31.845u
.ends zq_tdc_fine_cell

.subckt zq_tdc_fine vdd vss rs_a rs_b ref qa0 qa1 qb0 qb1

* channel select: g toggles on every rising ref, and channel a owns the conversion while g is high
XPt1 t1 gq vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XPt2 tx1 ref t1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XNt1 tx1 gq vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XPt3 tx2 ref vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XNt2 tx2 tx1 t2 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XNt3 t2 ref vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XPt4 gq tx2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=1
XNt4 gq ref t3 vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=1
XNt5 t3 tx2 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=1
* g and gbb each carry about 110 fF of wiring and 90 um of gates on the drawn stage. gb is skewed,
* 8 um down and 4 um up, so that g's early edge still comes about 0.15 ns after ref at ff, once the
* capture latches in zq_tdc have closed.
XNgb gb gq vss vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u m=1
XPgb gb gq vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
XNg g gb vss vss sg13_lv_nmos w=16u l=0.13u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u m=1
XPg g gb vdd vdd sg13_lv_pmos w=32u l=0.13u ng=1 ad=10.88p as=10.88p pd=64.68u ps=64.68u m=1
XNgbb gbb g vss vss sg13_lv_nmos w=16u l=0.13u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u m=1
XPgbb gbb g vdd vdd sg13_lv_pmos w=32u l=0.13u ng=1 ad=10.88p as=10.88p pd=64.68u ps=64.68u m=1

* residue edges: the x window runs from rs_a to rs_b plus 3 inverters, and the release follows
* one inverter later, after a short hold
Xrrb1 rs_b rb1 vdd vss zq_tdc_fine_inv
Xrrb2 rb1 rb2 vdd vss zq_tdc_fine_inv
* rb3 drives 35 fF of wiring, the trim and four NAND inputs, so it is three line inverters wide
XNrb3 rb3 rb2 vss vss sg13_lv_nmos w=3.6u l=0.13u ng=1 ad=1.224p as=1.224p pd=7.88u ps=7.88u m=1
XPrb3 rb3 rb2 vdd vdd sg13_lv_pmos w=7.2u l=0.13u ng=1 ad=2.448p as=2.448p pd=15.08u ps=15.08u m=1
* rb4 drives both release NANDs and 45 fF of wiring
XNrb4 rb4 rb3 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=1 ad=1.632p as=1.632p pd=10.28u ps=10.28u m=1
XPrb4 rb4 rb3 vdd vdd sg13_lv_pmos w=9.6u l=0.13u ng=1 ad=3.264p as=3.264p pd=19.88u ps=19.88u m=1
* trim: the gate load on rb3 centres the loop, v = x + e with no offset. It was set on the extracted
* stage with short TDC ramps at ss across one tap: at 11.5 um the mean fine code there was 0.00,
* and with no trim -0.17.
XTrim vss rb3 vss vss sg13_lv_nmos w=11.5u l=0.13u ng=1 ad=3.91p as=3.91p pd=23.68u ps=23.68u m=1

* A window opens when arm turns on a cell's upper NMOS and closes when en turns off the lower one, so
* no short pulse has to pass a gate. The release then turns en back on in both cells of the owner.

* channel a
Xxa vxa g armxa enxa vdd vss zq_tdc_fine_cell
Xea vea kea armea enea vdd vss zq_tdc_fine_cell
* x window, rs_a to rb3
* The x and error pre-drivers are alike, so rs_a and q0 see the same load and the x and error arm
* edges slow alike and cancel in v.
XN1sxa sxa g m1sxa vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u m=1
XN2sxa m1sxa rs_a m2sxa vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
XN3sxa m2sxa vdd vss vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u m=1
XP1sxa sxa g vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XP2sxa sxa rs_a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XP3sxa sxa vdd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XN1armxa armxa vdd narmxa vss sg13_lv_nmos w=7.5u l=0.13u ng=1 ad=2.55p as=2.55p pd=15.68u ps=15.68u m=1
XN2armxa narmxa sxa vss vss sg13_lv_nmos w=7.5u l=0.13u ng=1 ad=2.55p as=2.55p pd=15.68u ps=15.68u m=1
* 30 um pull-ups, scaled by 1.5 with the cell from the 20 um that kept their noise off the arm gate
XP1armxa armxa vdd vdd vdd sg13_lv_pmos w=30u l=0.13u ng=1 ad=10.2p as=10.2p pd=60.68u ps=60.68u m=1
XP2armxa armxa sxa vdd vdd sg13_lv_pmos w=30u l=0.13u ng=1 ad=10.2p as=10.2p pd=60.68u ps=60.68u m=1
XN1txa txa rb3 ntxa vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XN2txa ntxa g vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XP1txa txa rb3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
XP2txa txa g vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
* en driver, 7.5 um with the cell
XN1enxa enxa awkba nenxa vss sg13_lv_nmos w=7.5u l=0.13u ng=1 ad=2.55p as=2.55p pd=15.68u ps=15.68u m=1
XN2enxa nenxa txa vss vss sg13_lv_nmos w=7.5u l=0.13u ng=1 ad=2.55p as=2.55p pd=15.68u ps=15.68u m=1
XP1enxa enxa awkba vdd vdd sg13_lv_pmos w=7.5u l=0.13u ng=1 ad=2.55p as=2.55p pd=15.68u ps=15.68u m=1
XP2enxa enxa txa vdd vdd sg13_lv_pmos w=7.5u l=0.13u ng=1 ad=2.55p as=2.55p pd=15.68u ps=15.68u m=1
* Error cell: precharged from the start of the other channel's conversion until that channel's x cell
* falls at its release, then written from q0 to hlb, and armed through its own conversion.
* 9 um and 6 um to drive the larger precharge
XN1kea kea gbb nkea vss sg13_lv_nmos w=9u l=0.13u ng=1 ad=3.06p as=3.06p pd=18.68u ps=18.68u m=1
XN2kea nkea vxb vss vss sg13_lv_nmos w=9u l=0.13u ng=1 ad=3.06p as=3.06p pd=18.68u ps=18.68u m=1
XP1kea kea gbb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u m=1
XP2kea kea vxb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u m=1
* The x and error pre-drivers are alike, so rs_a and q0 see the same load and the x and error arm
* edges slow alike and cancel in v.
XN1sea sea gbb m1sea vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u m=1
XN2sea m1sea q0 m2sea vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
XN3sea m2sea ql7 vss vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u m=1
XP1sea sea gbb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XP2sea sea q0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XP3sea sea ql7 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XN1armea armea gbb narmea vss sg13_lv_nmos w=7.5u l=0.13u ng=1 ad=2.55p as=2.55p pd=15.68u ps=15.68u m=1
XN2armea narmea sea vss vss sg13_lv_nmos w=7.5u l=0.13u ng=1 ad=2.55p as=2.55p pd=15.68u ps=15.68u m=1
* 30 um pull-ups, scaled by 1.5 with the cell from the 20 um that kept their noise off the arm gate
XP1armea armea gbb vdd vdd sg13_lv_pmos w=30u l=0.13u ng=1 ad=10.2p as=10.2p pd=60.68u ps=60.68u m=1
XP2armea armea sea vdd vdd sg13_lv_pmos w=30u l=0.13u ng=1 ad=10.2p as=10.2p pd=60.68u ps=60.68u m=1
XN1tea tea hlb ntea vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XN2tea ntea gbb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XP1tea tea hlb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
XP2tea tea gbb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
* en driver, 7.5 um with the cell
XN1enea enea awkba nenea vss sg13_lv_nmos w=7.5u l=0.13u ng=1 ad=2.55p as=2.55p pd=15.68u ps=15.68u m=1
XN2enea nenea tea vss vss sg13_lv_nmos w=7.5u l=0.13u ng=1 ad=2.55p as=2.55p pd=15.68u ps=15.68u m=1
XP1enea enea awkba vdd vdd sg13_lv_pmos w=7.5u l=0.13u ng=1 ad=2.55p as=2.55p pd=15.68u ps=15.68u m=1
XP2enea enea tea vdd vdd sg13_lv_pmos w=7.5u l=0.13u ng=1 ad=2.55p as=2.55p pd=15.68u ps=15.68u m=1
* release, 6 um stacks because each drives the en gates of both cells
XN1awkba awkba rb4 m1awkba vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u m=1
XN2awkba m1awkba rs_a m2awkba vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u m=1
XN3awkba m2awkba g vss vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u m=1
XP1awkba awkba rb4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XP2awkba awkba rs_a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XP3awkba awkba g vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1

* channel b
Xxb vxb gbb armxb enxb vdd vss zq_tdc_fine_cell
Xeb veb keb armeb eneb vdd vss zq_tdc_fine_cell
* x window, rs_a to rb3
* The x and error pre-drivers are alike, so rs_a and q0 see the same load and the x and error arm
* edges slow alike and cancel in v.
XN1sxb sxb gbb m1sxb vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u m=1
XN2sxb m1sxb rs_a m2sxb vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
XN3sxb m2sxb vdd vss vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u m=1
XP1sxb sxb gbb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XP2sxb sxb rs_a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XP3sxb sxb vdd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XN1armxb armxb vdd narmxb vss sg13_lv_nmos w=7.5u l=0.13u ng=1 ad=2.55p as=2.55p pd=15.68u ps=15.68u m=1
XN2armxb narmxb sxb vss vss sg13_lv_nmos w=7.5u l=0.13u ng=1 ad=2.55p as=2.55p pd=15.68u ps=15.68u m=1
* 30 um pull-ups, scaled by 1.5 with the cell from the 20 um that kept their noise off the arm gate
XP1armxb armxb vdd vdd vdd sg13_lv_pmos w=30u l=0.13u ng=1 ad=10.2p as=10.2p pd=60.68u ps=60.68u m=1
XP2armxb armxb sxb vdd vdd sg13_lv_pmos w=30u l=0.13u ng=1 ad=10.2p as=10.2p pd=60.68u ps=60.68u m=1
XN1txb txb rb3 ntxb vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XN2txb ntxb gbb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XP1txb txb rb3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
XP2txb txb gbb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
* en driver, 7.5 um with the cell
XN1enxb enxb awkbb nenxb vss sg13_lv_nmos w=7.5u l=0.13u ng=1 ad=2.55p as=2.55p pd=15.68u ps=15.68u m=1
XN2enxb nenxb txb vss vss sg13_lv_nmos w=7.5u l=0.13u ng=1 ad=2.55p as=2.55p pd=15.68u ps=15.68u m=1
XP1enxb enxb awkbb vdd vdd sg13_lv_pmos w=7.5u l=0.13u ng=1 ad=2.55p as=2.55p pd=15.68u ps=15.68u m=1
XP2enxb enxb txb vdd vdd sg13_lv_pmos w=7.5u l=0.13u ng=1 ad=2.55p as=2.55p pd=15.68u ps=15.68u m=1
* error cell precharge, write and arm, sized as in channel a
XN1keb keb g nkeb vss sg13_lv_nmos w=9u l=0.13u ng=1 ad=3.06p as=3.06p pd=18.68u ps=18.68u m=1
XN2keb nkeb vxa vss vss sg13_lv_nmos w=9u l=0.13u ng=1 ad=3.06p as=3.06p pd=18.68u ps=18.68u m=1
XP1keb keb g vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u m=1
XP2keb keb vxa vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u m=1
* The x and error pre-drivers are alike, so rs_a and q0 see the same load and the x and error arm
* edges slow alike and cancel in v.
XN1seb seb g m1seb vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u m=1
XN2seb m1seb q0 m2seb vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
XN3seb m2seb ql7 vss vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u m=1
XP1seb seb g vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XP2seb seb q0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XP3seb seb ql7 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XN1armeb armeb g narmeb vss sg13_lv_nmos w=7.5u l=0.13u ng=1 ad=2.55p as=2.55p pd=15.68u ps=15.68u m=1
XN2armeb narmeb seb vss vss sg13_lv_nmos w=7.5u l=0.13u ng=1 ad=2.55p as=2.55p pd=15.68u ps=15.68u m=1
* 30 um pull-ups, scaled by 1.5 with the cell from the 20 um that kept their noise off the arm gate
XP1armeb armeb g vdd vdd sg13_lv_pmos w=30u l=0.13u ng=1 ad=10.2p as=10.2p pd=60.68u ps=60.68u m=1
XP2armeb armeb seb vdd vdd sg13_lv_pmos w=30u l=0.13u ng=1 ad=10.2p as=10.2p pd=60.68u ps=60.68u m=1
XN1teb teb hlb nteb vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XN2teb nteb g vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XP1teb teb hlb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
XP2teb teb g vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
* en driver, 7.5 um with the cell
XN1eneb eneb awkbb neneb vss sg13_lv_nmos w=7.5u l=0.13u ng=1 ad=2.55p as=2.55p pd=15.68u ps=15.68u m=1
XN2eneb neneb teb vss vss sg13_lv_nmos w=7.5u l=0.13u ng=1 ad=2.55p as=2.55p pd=15.68u ps=15.68u m=1
XP1eneb eneb awkbb vdd vdd sg13_lv_pmos w=7.5u l=0.13u ng=1 ad=2.55p as=2.55p pd=15.68u ps=15.68u m=1
XP2eneb eneb teb vdd vdd sg13_lv_pmos w=7.5u l=0.13u ng=1 ad=2.55p as=2.55p pd=15.68u ps=15.68u m=1
* release, as in channel a
XN1awkbb awkbb rb4 m1awkbb vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u m=1
XN2awkbb m1awkbb rs_a m2awkbb vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u m=1
XN3awkbb m2awkbb gbb vss vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u m=1
XP1awkbb awkbb rb4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XP2awkbb awkbb rs_a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XP3awkbb awkbb gbb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1

* release detectors: the idle channel's cells sit high, so one NAND serves both channels
* trip point near 0.7 V: a written cell stays above 0.85 V, and a higher trip shortens the release
* (near 0.45 V at ss). Four times the first size at the same ratio drives the wiring on ox and oe
* without moving the trip.
XN1ox ox vxa nox vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
XN2ox nox vxb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
XP1ox ox vxa vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u m=1
XP2ox ox vxb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u m=1
XN1oe oe vea noe vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
XN2oe noe veb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
XP1oe oe vea vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u m=1
XP2oe oe veb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u m=1

* Quantizer thresholds: each release edge takes a light and a loaded pair of inverters, and the
* arbiters compare a light edge with a loaded one. The threshold h, near one td, is the difference.
* The thresholds, arbiters and their inverters are twice their schematic size, because on the drawn
* stage m0 settled 200 ps after the DTC's p0 tap at ss and the select took p0 before the decision.
XNoxl1 oxl1 ox vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u m=1
XPoxl1 oxl1 ox vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u m=1
XNoxl2 oxl2 oxl1 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u m=1
XPoxl2 oxl2 oxl1 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u m=1
XNoxh1 oxh1 ox vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u m=1
XPoxh1 oxh1 ox vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u m=1
XNoxh2 oxh2 oxh1 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u m=1
XPoxh2 oxh2 oxh1 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u m=1
XLhox vss oxh1 vss vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u m=1
XNoel1 oel1 oe vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u m=1
XPoel1 oel1 oe vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u m=1
XNoel2 oel2 oel1 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u m=1
XPoel2 oel2 oel1 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u m=1
XNoeh1 oeh1 oe vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u m=1
XPoeh1 oeh1 oe vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u m=1
XNoeh2 oeh2 oeh1 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u m=1
XPoeh2 oeh2 oeh1 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u m=1
XLhoe vss oeh1 vss vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u m=1

* arbiters: q0 = (v > -h), q1 = (v > h); a0 and a1 fall for a set bit, both sit high at reset
XN1a0 a0 oxl2 na0 vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u m=1
XN2a0 na0 b0 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u m=1
XP1a0 a0 oxl2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u m=1
XP2a0 a0 b0 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u m=1
XN1b0 b0 oeh2 nb0 vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u m=1
XN2b0 nb0 a0 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u m=1
XP1b0 b0 oeh2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u m=1
XP2b0 b0 a0 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u m=1
XN1a1 a1 oxh2 na1 vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u m=1
XN2a1 na1 b1 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u m=1
XP1a1 a1 oxh2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u m=1
XP2a1 a1 b1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u m=1
XN1b1 b1 oel2 nb1 vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u m=1
XN2b1 nb1 a1 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u m=1
XP1b1 b1 oel2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u m=1
XP2b1 b1 a1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u m=1
* One inverter on every arbiter node, so fan-out does not skew a decision. The second stage is 4 um
* because it drives the output gates, the DTC select and about 32 fF of wiring.
XNn0 n0 a0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XPn0 n0 a0 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
XNm0 m0 n0 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
XPm0 m0 n0 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u m=1
XNn1 n1 a1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XPn1 n1 a1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
XNm1 m1 n1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
XPm1 m1 n1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u m=1
XNd0 d0 b0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XPd0 d0 b0 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1
XNd1 d1 b1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
XPd1 d1 b1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1

* DTC: the error window opens 14 inverters after oe and closes 12 inverters after ox, plus one
* or two flash taps for q = 0 or +1. Twelve inverters give m0 and m1 time to settle before p0 on
* the drawn stage, and the two more before q0 take the select gate's delay on hlb out of the error
* window, which otherwise wrote a cell close to the detector's trip.
* From the node before p0 on, every node carries a flash tap's load, so a DTC step equals a flash tap.
Xdpx1 ox px1 vdd vss zq_tdc_fine_inv
Xdpx2 px1 px2 vdd vss zq_tdc_fine_inv
Xdpx3 px2 px3 vdd vss zq_tdc_fine_inv
Xdpx4 px3 px4 vdd vss zq_tdc_fine_inv
Xdpx5 px4 px5 vdd vss zq_tdc_fine_inv
Xdpx6 px5 px6 vdd vss zq_tdc_fine_inv
Xdpx7 px6 px7 vdd vss zq_tdc_fine_inv
Xdpx8 px7 px8 vdd vss zq_tdc_fine_inv
Xdpx9 px8 px9 vdd vss zq_tdc_fine_inv
Xdpx10 px9 px10 vdd vss zq_tdc_fine_inv
Xdpx11 px10 px11 vdd vss zq_tdc_fine_inv
Xdp0 px11 p0 vdd vss zq_tdc_fine_inv
Xdp0b p0 p0b vdd vss zq_tdc_fine_inv
Xdp1 p0b p1 vdd vss zq_tdc_fine_inv
Xdp1b p1 p1b vdd vss zq_tdc_fine_inv
Xdp2 p1b p2 vdd vss zq_tdc_fine_inv
Xdqx1 oe qx1 vdd vss zq_tdc_fine_inv
Xdqx2 qx1 qx2 vdd vss zq_tdc_fine_inv
Xdqx3 qx2 qx3 vdd vss zq_tdc_fine_inv
Xdqx4 qx3 qx4 vdd vss zq_tdc_fine_inv
Xdqx5 qx4 qx5 vdd vss zq_tdc_fine_inv
Xdqx6 qx5 qx6 vdd vss zq_tdc_fine_inv
Xdqx7 qx6 qx7 vdd vss zq_tdc_fine_inv
Xdqx8 qx7 qx8 vdd vss zq_tdc_fine_inv
Xdqx9 qx8 qx9 vdd vss zq_tdc_fine_inv
Xdqx10 qx9 qx10 vdd vss zq_tdc_fine_inv
Xdqx11 qx10 qx11 vdd vss zq_tdc_fine_inv
Xdqx12 qx11 qx12 vdd vss zq_tdc_fine_inv
Xdqx13 qx12 qx13 vdd vss zq_tdc_fine_inv
Xdq0 qx13 q0 vdd vss zq_tdc_fine_inv
Xdp2b p2 p2b vdd vss zq_tdc_fine_inv
XLpx11 vdd px11 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XLp0b vdd p0b vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XLp1b vdd p1b vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XLp2b vdd p2b vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
XLqx13 vdd qx13 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
* the select gate's inputs match a flash latch input (0.45 um PMOS, 0.6 um NMOS). The tap device sits
* under the decision device, so an unselected branch does not hang its node on hlb: with the taps on
* top, a +1 decision discharged s0 and s1 through hlb and took 40 ps longer at ff.
XNs1 s0 p0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u m=1
XNs2 hlb m0 s0 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XNs3 s1 p1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u m=1
XNs4 hlb m1 s1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XNs5 s2 p2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u m=1
XNs6 hlb vdd s2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XPs1 h1 p0 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u m=1
XPs2 h1 m0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XPs3 h2 p1 h1 vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u m=1
XPs4 h2 m1 h1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
XPs5 hlb p2 h2 vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u m=1
* the small stack above is too weak to reset hlb in time, so ox low holds it high until the release
XPsr hlb ox vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
* the window start q0 sees the same gate
XLnq0 vss q0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u m=1
XLpq0 vdd q0 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u m=1

* Cut the error window 7 inverters after its start. A cell left low at power-up holds oe high, and
* without the cut the next window would open at once and drain the other channel's cell too.
XNql1 ql1 q0 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u m=1
XPql1 ql1 q0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u m=1
XNql2 ql2 ql1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u m=1
XPql2 ql2 ql1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u m=1
XNql3 ql3 ql2 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u m=1
XPql3 ql3 ql2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u m=1
XNql4 ql4 ql3 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u m=1
XPql4 ql4 ql3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u m=1
XNql5 ql5 ql4 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u m=1
XPql5 ql5 ql4 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u m=1
XNql6 ql6 ql5 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u m=1
XPql6 ql6 ql5 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u m=1
XNql7 ql7 ql6 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u m=1
XPql7 ql7 ql6 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u m=1

* Channel outputs. The owner shows its code, and the idle channel shows 10, which is never a code.
* The gates are 1.2 um down and 2.4 um up to drive the logic's wire.
XN1qa0 qa0 m0 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u m=1
XN2qa0 qa0 gbb vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u m=1
XP1qa0 nqa0 m0 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u m=1
XP2qa0 qa0 gbb nqa0 vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u m=1
XN1qb0 qb0 m0 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u m=1
XN2qb0 qb0 g vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u m=1
XP1qb0 nqb0 m0 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u m=1
XP2qb0 qb0 g nqb0 vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u m=1
XN1qa1 qa1 m1 nqa1 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u m=1
XN2qa1 nqa1 g vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u m=1
XP1qa1 qa1 m1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u m=1
XP2qa1 qa1 g vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u m=1
XN1qb1 qb1 m1 nqb1 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u m=1
XN2qb1 nqb1 gbb vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u m=1
XP1qb1 qb1 m1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u m=1
XP2qb1 qb1 gbb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u m=1

.ends zq_tdc_fine
