* zq_coil
* The PDK has no inductor model, so plain L, R and C stand for the coil here.
.subckt zq_coil p n ct sub

* winding halves
* 0.333 nH a half with k = 0.5 gives 1.0 nH between p and n. 1.555 ohm a half sets Q = 10 at
* 5 GHz and 27 C with the substrate capacitance in place. tc1 of 2.5e-3 is an estimate for a thick
* top-metal winding partly limited by skin depth, which gives Q = 8 at 125 C and 12 at -40 C.
L1 p wp 0.333n
R1 wp ct 1.555 tc1=2.5e-3
L2 ct wn 0.333n
R2 wn n 1.555 tc1=2.5e-3
K1 L1 L2 0.5

* capacitance to substrate
C1 p sub 20f
C2 ct sub 10f
C3 n sub 20f

.ends zq_coil
