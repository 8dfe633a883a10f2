DCO, coil and bias reference
============================

Design
------

The oscillator is an NMOS cross-coupled pair (``XM1``, ``XM2``, 48 um by 0.13 um each) with its
sources at vss. A PMOS current source (``XM4``) feeds the centre tap ``ct`` of the coil with 5 mA,
mirrored 50:1 from the diode-connected ``XM3`` at ``ib``, where the reference sinks 100 uA. The tank
therefore sits at the gate-source voltage of the pair, and the differential peak is 0.88 V to
1.19 V across the bands at tt (1.03 V in band 17). You can hold the oscillator off by pulling ``en`` low, which pulls
``ib`` to vdd and cuts the tail.

The tank capacitance has three parts:

- a fixed ``cap_cmim`` between ``tp`` and ``tn`` that places the band set,
- a 5-bit binary bank of ``cap_cmim`` pairs, each pair switched by one differential NMOS switch
  with small pull-downs on its bottom plates,
- 64 thermometer fine units and one dither unit of the same size. Each unit is a pair of
  ``sg13_lv_nmos`` devices with ``rfmode=1`` (0.15 um by 0.195 um) whose gates sit on ``tp`` and
  ``tn`` and whose sources and drains share the control bit.

Each fine and dither bit reaches the shared node of its unit through a 100 kohm ``rhigh`` resistor
at the edge of the bank (``XRF0`` to ``XRF63`` and ``XRFD``). With the node's own capacitance of
about 4 fF (two varactor halves and 1 fF of wire) the filter has a time constant of about 0.4 ns, so
a new code settles within 2 ns, well inside the 6.4 ns reference cycle. The filter keeps the kit
buffer's edge and the logic supply's noise off the tank, and it stops a unit's node from being pulled
below ground when several bits fall together. The coarse bits drive the inverters of their switches,
not the tank, so they need no filter.

An open bank switch leaves its bottom plates resting at ``ct`` through 100 kohm ``rhigh``
resistors. That keeps the junctions of the open switch reverse biased and keeps every terminal pair
under 1.5 V at full swing. Bits 0 to 2 of the bank are 9, 4 and 1 % larger than binary because the
fixed parasitics at a bottom plate keep a larger share of a small capacitor when its switch is open.

The coil (``zq_coil``) is a pi model of plain L, R and C, because the PDK has no inductor model. Two
coupled halves of 0.333 nH with k = 0.5 give 1.0 nH between ``p`` and ``n``. The series resistance
sets Q = 10 at 5 GHz and 27 C and carries an estimated temperature coefficient of 2.5e-3/K, so Q is
8.0 at 125 C and 12.0 at -40 C. The ends and the centre tap carry 20 fF and 10 fF to ``sub``.

The reference (``zq_iref``) is a beta multiplier with 25 uA in each branch, a 4:1 NMOS ratio and a
1 um by 11.65 um ``rppd`` degeneration resistor. The NMOS core runs in weak inversion at tt, so the
stack still fits 1.14 V at ss. Every core device and every output carries a cascode. The cascode
gates are self-biased, because the branch current across ``XRN`` and ``XRP`` places each cascode
gate about 0.15 V (NMOS) and 0.08 V (PMOS) beyond its diode at tt. The outputs copy the core 4:1
into ``ib_dco`` and ``ib_cml`` and 8:1 into ``ib_buf``. ``XRC`` feeds about 10 uA of the
``ib_dco`` mirror from vdd, so that ``ib_dco`` stays flat against supply at tt and falls slightly
at ff. That offsets part of the DCO tail mirror's own rise with supply. A weak PMOS holds a
start-up node high until the core conducts, and ``en`` low forces both core rails off.

Control inputs
--------------

Every control bit is driven by a kit buffer in the loop. Levels are 0 and vdd. A fine or dither bit
takes effect through its bit filter, with a 90 % to 10 % fall of 0.88 ns at the unit (ff, kit buffer).

============== ================================================================================
Input          Effect when set
============== ================================================================================
``coarse4:0``  Binary band code, ``coarse0`` is the LSB. A set bit opens its switch and removes
               capacitance, so band 31 is the highest frequency.
``fine0:63``   Thermometer code. Every set unit raises the frequency by one fine unit.
``dith``       One more fine unit, for the dither of the loop filter.
``en``         Runs the oscillator. Low cuts the tail current.
============== ================================================================================

Running the benches
-------------------

You run each bench through the runner, for example::

    python3 scripts/zqspice.py benches/zq_dco.sp --corner tt --param coarse=17 --param fineon=32

The DCO bench places ``zq_dco`` with ``zq_coil``, a ``zq_iref`` for its bias and a load of 30 fF a
side for the divider input (or the real ``zq_cml_div2`` with ``divider=1``), plus 10 fF of wire a
side. It starts the tank with an initial condition, skips ``tstart`` and then counts ``ncycles``
whole periods.

============ ======= ==========================================================================
Parameter    Default Meaning
============ ======= ==========================================================================
``coarse``   16      Band code, 0 to 31
``fineon``   32      Number of fine units set, 0 to 64
``dith``     0       Dither unit, 0 or 1
``vdelta``   0       Offset added to every supply of the bench and to the bit levels (V)
``bufbits``  0       1 drives every control bit from a kit ``sg13g2_buf_1``. Otherwise 1 kohm
                     stands for the buffer's output resistance and the run is faster
``divider``  0       1 loads the tank with the real divider fed 100 uA
``biasref``  1       1 biases the DCO from ``zq_iref``, 0 from a 100 uA bench source
``tstep``    2p      Fixed maximum step
``tstart``   3n      Start of the measurement window
``tstop``    15n     End of the run
``ncycles``  50      Whole periods counted for the frequency
``kick``     0.1     Differential initial condition of the tank (V)
``vcm``      0.6     Common-mode initial condition of ``tp``, ``tn`` and ``ct`` (V)
============ ======= ==========================================================================

============================ ==================================================================
Figure                       Meaning
============================ ==================================================================
``dco_f_ghz``                Frequency over ``ncycles`` periods after ``tstart``
``dco_swing_v``              Peak differential voltage ``tp - tn``
``dco_tstartup_ns``          First time the differential voltage reaches 90 % of that peak
``dco_power_mw``             Mean power from the DCO supply, bias current included
``dco_vstress_v``            Largest voltage across any two terminals of a thin-oxide device in
                             the DCO, and of the divider's clock devices with ``divider=1``
============================ ==================================================================

Trapezoidal integration at a fixed step makes an LC tank run slow by (w h)^2/12, which is 330 ppm at
2 ps and 5 GHz. The bench scales the measured frequency back by that factor. On an earlier sizing of the DCO at tt,
corrected results at 2 ps, 1 ps and 0.5 ps agreed within 0.02 MHz (5.01254, 5.01253 and
5.01252 GHz), while the raw results differed by 1.5 MHz. A run takes 80 to 120 s of CPU on a shared
machine, and about twice that with ``bufbits=1``.

The blocks bench runs its band, pushing and drift runs at 4 ps, which is 50 steps a cycle, and the
correction still holds there. At ss, band 24 gave 4.95387 and 5.01378 GHz at 0 and 64 units against
4.95389 and 5.01382 GHz at 2 ps, and band 25 at -30 mV gave 5.01043 against 5.01046 GHz, so the
fine unit moved by 0.03 % and the small offset cancels in the pushing and drift. A run then takes
about 60 s of CPU. The loop bench's fit keeps 2 ps.

The blocks bench measures each band run's two fine codes over eight periods, from 2 ns and from 1 ns
after the switch at 4.1 ns, and stops at 7.2 ns. The model bench keeps windows of ten periods. Against
those, the 13 band runs of ``signoff sim signoff/zarquad.toml blocks --corner tt`` at 2d27140 moved by
0.09 MHz at most, 0.4 % of the band step, and the oscillator's rows by 0.16 % at most. The frequency
still drifts by 0.1 to 0.3 MHz a nanosecond after the start and after the switch, so windows of six
periods, which end earlier, moved band 31 at tt by 0.22 MHz and band 0 at ss by 0.34 MHz.

Start-up and initial condition
------------------------------

A loop deck can start the DCO in the first cycle with::

    .ic v(tp)=0.65 v(tn)=0.55 v(ct)=0.6

(node names as seen from the deck). The kick must be differential only. With ``ct`` left free, the
operating point with the tank nodes forced apart drives tens of mA of common-mode current through
the coil at t = 0. With the kick above, the tank is at 90 % of its final swing within 0.14 ns. From
a kick of 2 mV the amplitude takes 2.36 ns to reach 90 % at tt (``coarse=17 fineon=32 kick=0.002
tstart=15n tstop=27n``) and 7.0 ns at ss in band 0 (``coarse=0 fineon=0 kick=0.002
tstart=15n tstop=27n``).

Results
-------

Each line below is one run of ``benches/zq_dco.sp`` with the parameters given, from the schematic
with estimated wire loads, biased by ``zq_iref`` and loaded by the 30 fF divider estimate.

Tuning at tt
~~~~~~~~~~~~

==== ==== ========= ========= ========== ========== =======
Band Fine f (GHz)   Swing (V) Power (mW) Stress (V) CPU (s)
==== ==== ========= ========= ========== ========== =======
0    0    4.61523   0.878     6.34       1.215      85
0    64   4.66841   0.906     6.34       1.217      80
16   32   4.97553   1.019     6.33       1.216      80
17   0    4.96717   1.012     6.33       1.215      102
17   32   4.99823   1.029     6.33       1.216      90
17   64   5.02987   1.048     6.33       1.217      80
18   32   5.02148   1.038     6.33       1.216      90
31   0    5.31621   1.145     6.29       1.183      87
31   64   5.39003   1.195     6.28       1.225      100
==== ==== ========= ========= ========== ========== =======

Tuning at ss
~~~~~~~~~~~~

==== ==== ========= ========= ========== ========== =======
Band Fine f (GHz)   Swing (V) Power (mW) Stress (V) CPU (s)
==== ==== ========= ========= ========== ========== =======
0    0    4.40298   0.613     6.40       1.148      114
24   32   4.97736   0.917     6.47       1.159      94
25   0    4.97251   0.914     6.47       1.158      108
25   32   5.00377   0.933     6.48       1.159      107
25   64   5.03535   0.951     6.48       1.160      98
26   32   5.03061   0.946     6.48       1.160      97
31   64   5.20364   1.042     6.47       1.162      108
==== ==== ========= ========= ========== ========== =======

Tuning at ff
~~~~~~~~~~~~

==== ==== ========= ========= ========== ========== =======
Band Fine f (GHz)   Swing (V) Power (mW) Stress (V) CPU (s)
==== ==== ========= ========= ========== ========== =======
0    0    4.79925   1.081     6.87       1.271      95
0    64   4.86280   1.117     6.87       1.276      108
8    0    4.95119   1.127     6.85       1.273      95
8    32   4.98525   1.147     6.84       1.275      111
8    64   5.02014   1.169     6.84       1.278      120
9    32   5.00485   1.154     6.84       1.273      120
31   0    5.47284   1.298     6.77       1.298      102
31   64   5.56262   1.367     6.74       1.367      92
==== ==== ========= ========= ========== ========== =======

Summary
~~~~~~~

Each figure near 5.0 GHz comes from the band nearest 5.0 GHz at that corner (17 at tt, 25 at ss and 8
at ff). The fine unit is the change from 0 to 64 units divided by 64. The band step is the larger
of the measured steps at 32 units next to that band (one step at ff). Pushing is the change from ``vdelta=-0.03`` to
``vdelta=0.03`` at 32 units, divided by 60 mV.

============================= ========== ========== ========== ==================================
Figure                        tt         ss         ff         Runs
============================= ========== ========== ========== ==================================
Band 0, 0 units (GHz)         4.615      4.403      4.799      ``coarse=0 fineon=0``
Band 31, 64 units (GHz)       5.390      5.204      5.563      ``coarse=31 fineon=64``
Fine unit (MHz)               0.980      0.982      1.077      ``fineon=0`` and ``64``
Band step (MHz)               23.3       26.8       19.6       ``fineon=32``, adjacent bands
Overlap of bands (% of step)  170        134        252        fine range less one step
Pushing (MHz/V)               -18.7      -16.8      -16.2      ``vdelta=-0.03`` and ``0.03``
Largest stress (V)            1.245      1.189      1.367      over the runs above
Power at 5.0 GHz (mW)         6.33       6.48       6.84       ``fineon=32``
============================= ========== ========== ========== ==================================

The pushing row comes from the present reference. Every other row was measured with the previous
one, as noted under Reference and coil.

The largest stress at ff is the differential swing of band 31 with all units set, which the pair
sees from gate to drain. The stress at tt is at ``vdelta=0.03``.

At tt, band 17 with 32 units gives 4.99823 GHz, and band 17 with 34 units gives 5.00019 GHz
(``coarse=17 fineon=34``). That is the preset for 5.000 GHz. Two more runs at tt with band 17 and
32 units check the bench itself:

- ``bufbits=1`` gives 4.99823 GHz, the same as the 1 kohm stand-in, and takes 193 s of CPU.
- ``divider=1`` gives 5.00912 GHz, so the real divider loads the tank about 11 MHz less than the
  30 fF estimate. With the divider the preset is about 23 units. The stress over the divider's clock
  devices stays at 1.216 V.

With the 100 uA bench source instead of ``zq_iref`` (``biasref=0``), the pushing at tt is -18.0 MHz/V.

With bit filters
~~~~~~~~~~~~~~~~

The figures below come from the oscillator part of the blocks bench with the bit filters in place,
run on its own at each corner (``Blocks.oscillator``, real divider as load). The specification's
limits are in the last column.

============================= ========== ========== ========== ============
Figure                        tt         ss         ff         Limit
============================= ========== ========== ========== ============
Band 0, 0 units (GHz)         4.626      4.413      4.827      at most 4.90
Band 31, 64 units (GHz)       5.406      5.208      5.606      at least 5.10
Overlap of bands (% of step)  153        118        202        at least 10
Band step (MHz)               23.1       23.8       22.7
Fine unit (MHz)               0.941      0.944      1.049
Pushing, magnitude (MHz/V)    15.3       15.0       13.0       at most 44
Largest stress (V)            1.219      1.296      1.273      at most 1.5
Power at 5.0 GHz (mW)         6.23       7.23       5.80
CPU of the whole part (s)     1809       1809       1849
============================= ========== ========== ========== ============

The fine unit is 3 to 5 % smaller than the same bench gave without the filters (0.988, 0.978 and
1.086 MHz). The cause was not run down. A likely one is that a unit's node, no longer held by its
buffer, now follows part of the tank's common-mode swing.

Reference and coil
------------------

``benches/zq_iref.sp`` releases ``en`` through a kit buffer at 20 ns and loads the outputs with the
DCO's bias diode, the real ``zq_cml_div2`` and four real ``zq_c2c_buf`` (``realloads=1``). The loads
hang from vdd through a zero-volt source, so they always see the reference's own supply. The bench
prints the currents into the loads averaged over the last 100 ns of 1 us, the time after which the
DCO sink current stays within 2 % of its final value, and the power of the reference alone. It then
sweeps the supply by 30 mV each way in a DC run and prints the change of each current per volt as a
percentage of its nominal value (``iref_dco_push_pct_per_v``, ``iref_cml_push_pct_per_v`` and
``iref_buf_push_pct_per_v``). Each row below is one run of the bench with its defaults at that
corner at 4c3cad2, and a run takes about 3 s of CPU. The start-up pull-down ``XMS2`` went from one
unit to four there (see Crossings). That moved the start-up times from 207, 237 and 191 ns, and no
other figure by more than one unit of its last printed digit.

====== ============= ============= ============= ============= ==========
Corner ib_dco (uA)   ib_cml (uA)   ib_buf (uA)   Start-up (ns) Power (mW)
====== ============= ============= ============= ============= ==========
tt     101.2         100.0         199.8         204           0.44
ss     128.7         123.9         243.8         182           0.50
ff     86.4          89.1          178.1         190           0.42
====== ============= ============= ============= ============= ==========

====== ============= ============= =============
Corner ib_dco (%/V)  ib_cml (%/V)  ib_buf (%/V)
====== ============= ============= =============
tt     0.5           8.2           8.4
ss     11.5          18.4          46.7
ff     -5.5          6.4           6.4
====== ============= ============= =============

The DCO's own figures in the tables above were measured with the previous reference, which sank
102.9, 114.1 and 103.9 uA at tt, ss and ff. The present one sinks 13 % more at ss and 17 % less at
ff, so the band positions, swing and power at ss and ff need to be measured again. The pushing
runs below already use the present reference.

The divider's bias input sits at its tail replica, 0.73 V at ss, so the ``ib_cml`` cascode keeps
its saturation at every corner. The buffers' shared input sits near 0.84 V at ss, which leaves the
``ib_buf`` cascode close to triode, so that current follows the supply there. Neither of them
biases the DCO.

``benches/zq_coil.sp`` drives ``p`` against ``n`` with an AC current and prints L and Q at 5 GHz.

====== ======== =====
Corner L (nH)   Q
====== ======== =====
tt     1.009    9.99
ss     1.009    8.02
ff     1.009    12.00
====== ======== =====

Supply pushing
--------------

Each figure is the change from ``vdelta=-0.03`` to ``vdelta=0.03`` divided by 60 mV, in the band
nearest 5.0 GHz with 32 fine units (``coarse=17`` at tt, ``coarse=25`` at ss, ``coarse=8`` at ff).
These runs, like the pushing row of the blocks bench, move every code bit (coarse, fine, dither and
enable) with the supply, as the kit buffers on the IP's own vdd move them.

====== ==== ============= ============== ============== ============ ========== ========
Corner Band Bias          f -30 mV (GHz) f +30 mV (GHz) Push (MHz/V) Stress (V) CPU (s)
====== ==== ============= ============== ============== ============ ========== ========
tt     17   ``zq_iref``   5.00007        4.99895        -18.7        1.245      123, 124
ss     25   ``zq_iref``   4.99935        4.99834        -16.8        1.190      90, 94
ff     8    ``zq_iref``   5.00364        5.00267        -16.2        1.302      105, 92
ff     8    100 uA source 4.99001        4.98851        -25.0        1.304      89, 111
====== ==== ============= ============== ============== ============ ========== ========

The last row is ``biasref=0``. The stress column is the larger of the two runs, always at
``vdelta=0.03``. At ss the DCO now draws 7.0 mW at
``vdelta=-0.03`` and 7.5 mW at ``vdelta=0.03``, because ``ib_dco`` is 13 % higher there than
before. At tt it draws 6.04 and 6.42 mW.

Phase noise and drift
---------------------

The model bench (``Model.oscillator`` in ``benches/model.py``) estimates the phase noise and the
temperature drift of the band nearest 5.0 GHz with 32 fine units. Both are
estimates from the kit's device noise and simulated sensitivities. ngspice has no periodic noise
analysis, and its devices are silent in a transient, so the bench combines two runs.

1. ``benches/zq_dco_isf.sp`` runs the oscillator of ``benches/lib/dco_half.spice`` (the DCO with the
   lower 32 units set, its coil, ``zq_iref`` and the real divider as load) with trapezoidal
   integration at 200 steps a period. From 2 ns on, it kicks 20 triangles of 20 fC (4 ps wide) from
   ``tn`` into ``tp``, 5 periods and a twentieth apart, so the kicks walk once around the cycle. The
   script fits one period to the rising zero crossings of ``tp - tn`` on either side of each kick,
   skips the first two crossings after it while the amplitude recovers, and reads the phase step.
   Divided by the charge, that is the impulse sensitivity in rad/C at the kick's phase. Its rms
   value times the tank's charge swing (about 1 pC) comes out near the 0.71 of an ideal LC tank.
2. The tank voltages over the last free period before the first kick give 16 bias points.
   ``benches/zq_dco_noise.sp`` holds ``tp``, ``tn`` and ``ct`` at each point and runs ``.noise``
   with the default solver. It takes the PSD of half the difference of the currents into ``tp``
   and ``tn`` at the oscillation frequency (the white sources), and the current into ``tp`` alone at
   10 kHz and 1 MHz, whose difference gives the 1/f coefficient of the pair device on ``tp``.
3. ``scripts/zqnoise.py`` folds the white sources through the sensitivity for the 1/f^2 level, and
   the flicker of the device on ``tp`` through the sensitivity's mean, weighted by that flicker, for
   the 1/f^3 corner. The device on ``tn`` is taken as the mirror of the one on ``tp``, half a period
   later. With g the sensitivity (rad/C), S the white PSD and K the 1/f coefficient at each bias
   point, and means taken over the 16 points::

       L(1 MHz) = mean(g^2 S) / (2 (2 pi 1 MHz)^2)
       corner   = 2 mean(g sqrt(K) / 2)^2 / mean(g^2 S)

The drift run is one more ``benches/zq_dco.sp`` run of the same band and code with the die 20 K
warmer than the corner (20 K cooler at ss), compared with the mean of the two pushing runs, which
sits at the nominal supply.

The estimate leaves out the tail's noise (``ct`` is held), any AM-to-PM conversion that outlasts
the 5 periods between kicks, and frequency noise from the bit nodes.

========================== ========== ========== ========== ===================================
Figure                     tt         ss         ff         Meaning
========================== ========== ========== ========== ===================================
Band                       16         25         7          nearest 5.0 GHz, 32 units
``dco_pn_1mhz_dbc_hz``     -119.9     -118.3     -121.0     1/f^2 level at 1 MHz (dBc/Hz)
``dco_flicker_corner_khz`` 75         34         127        1/f^3 corner (kHz)
``dco_isf_rms_rad_per_pc`` 0.690      0.698      0.682      rms impulse sensitivity (rad/pC)
``dco_drift_mhz_per_k``    -0.280     -0.332     -0.226     frequency drift (MHz/K)
Added CPU (s)              441        351        363        kicks, sources and drift runs
========================== ========== ========== ========== ===================================

The kick run takes 240 to 320 s of CPU, the ``.noise`` run 26 to 38 s and the drift run 83 to
98 s. With the kicks 8 periods apart instead of 5 (tt, 382 s of CPU for both noise runs), the level
moved by 0.04 dB and the corner from 75 to 92 kHz, so the corner is good to about 20 %.

Design failures
---------------

Fine bits pulled below ground at ff
   The whole transistor deck (``benches/loop_cycles.sp``) stopped at 52.47 ns at ff with a time
   step too small at ``fine28``, as the fine code fell from 34 to 28 units together with the
   dither bit. The probed bit node had undershot to -0.18 V. Each unit's node was tied straight to
   its kit buffer, so it took the buffer's edge and the tank's coupling at once. Every fine and
   dither bit now has its bit filter. The same switch in ``benches/zq_dco.sp`` at ff (band 8,
   ``bufbits=1 divider=1``, 34 to 28 units at 7.5 ns) keeps the node above -35 mV, and the loop
   bench at ff ran all ten cycles of the whole deck and printed ``locked = 1``.

Kicks of half a period
   The first impulse sensitivity run gave a phase step of 4.7 ps for its first kick and about
   0.3 ps for the others. A 1 ohm deck of the same ``PULSE`` source showed why: a pulse width of
   zero reads as the default, so each kick carried about 5 pC for half a period instead of 20 fC.
   The top of the triangle now lasts 1 fs.

Amplitude recovery read as a phase step
   With one period measured before the first kick, the phase after each kick kept moving by 10 to
   50 fs a period for several periods, as the amplitude recovered and pulled the frequency with it.
   The bench now fits one period to the crossings on both sides of a kick and skips the first two
   after it. With kicks 3 periods apart at tt, skipping none or one crossing moved the rms
   sensitivity from 0.664 to 0.653 rad/pC and its mean from -0.026 to +0.005 rad/pC, so the
   flicker corner, which rests on a weighted mean of the sensitivity, is the less certain figure.

Run cost of the fine bank
   With ``rfmode=1`` the kit uses its non-quasi-static model with five collocation nodes a device,
   and the 130 varactors took 85 % of the matrix load time. A first run of 25 ns at a 0.5 ps step was
   stopped after 600 s of CPU. The bench now uses KLU, a 2 ps step with the trapezoidal correction
   above and a 15 ns run, and a run takes 80 to 120 s of CPU (``zq_dco.sp`` tt ``coarse=17
   fineon=32``, 89.8 s on a shared machine). ``bufbits=1`` adds 284 kit devices and costs
   193 s.

Initial kick through the coil
   ``.ic v(tp)=0.8 v(tn)=0.4`` made the operating point drive 130 mA through the 3.1 ohm coil, and
   the tank nodes reached 2.6 V and 3.1 V in the first cycle. The kick is now 0.1 V differential,
   with ``ct`` held at the same common mode, which puts the tank at its final swing at once.

Swing limited by a small pair
   With a 16 um pair the tank reached only 0.65 V differential at 3.7 mA (tt, band 16). An AC run of
   the tank showed 3.25 mS of loss against a small-signal pair conductance of only 4.4 mS, because
   the pair sat in strong inversion with gm/Id near 5. The pair went to 32 um and then 48 um, and the
   tail to 5 mA, which gives 0.88 V to 1.19 V across the bands at tt.

Band 0 at ss did not sustain
   With a 24 um pair and a tail of 10 um units, band 0 at ss settled at only 0.37 V. The tail sat at
   the edge of saturation (0.31 V across it against 0.30 V) and the pair had little gm at 125 C.
   Tail units of 20 um and a 32 um pair gave 0.58 V. Once the coil resistance followed temperature
   (Q of 8 at 125 C), band 0 at ss fell to 0.26 V again. The pair went to 48 um, and the bench now
   biases from ``zq_iref``, which gives 11 % more current at ss than at tt. Band 0 at ss
   then starts from a 2 mV kick and reaches 0.62 V (7.0 ns to 90 %).

Fine unit three times too large
   Varactors of 0.5 um by 0.25 um gave 3.1 MHz a unit at 5.2 GHz. The RF model adds about 0.48 um of
   charge width, so the step scales with (W + 0.48 um) rather than W. Units of 0.15 um by 0.18 um
   gave 0.88 MHz at 5.0 GHz once the pair had grown, and 0.15 um by 0.195 um gives 0.98 MHz.

Band step of 34 MHz at the MSB
   With strictly binary plates, bands 15 to 16 stepped 34 MHz at tt against a mean of 25 MHz. The
   fixed parasitics at the bottom plates kept 21 % of bit 0 when open against 13 % of bit 4. Bits 0
   to 2 were made larger than binary, the whole bank 4 % smaller, and the steps at tt are now 22.7
   and 23.3 MHz around band 17.

Band set against the corners
   ``cap_cmim`` moves 10 % at ss and ff, which moves every band by 3.5 to 4 %. A set centred on
   5.0 GHz at tt would leave band 0 above 4.90 GHz at ff. Band 0 was placed at 4.62 GHz and band 31
   at 5.39 GHz at tt, which leaves band 0 at 4.80 GHz at ff and band 31 at 5.20 GHz at ss,
   100 MHz outside 4.90 to 5.10 GHz at both ends.

Singular matrix notes from the operating point
   The NQS varactors and the noise nodes of some kit devices made the first Newton pass of the
   operating point report a singular matrix before gmin stepping solved it. The runner counts that
   message as a failure. The benches set ``noopiter`` so that the operating point goes straight to
   gmin stepping, with the same results.

Ringing of ammeter currents in the reference bench
   Plain trapezoidal integration left the load currents alternating by 5 % from one step to the
   next after the enable edge, which made the 2 % settling time meaningless. ``xmu=0.49`` damps
   that ringing. The PMOS outputs of the reference were also 8 % low at the loads' drain voltages,
   so they are 8 % and 6 % wider than the diode.

Pushing through the bias chain
   With the first reference as bias, the pushing near 5.0 GHz was -73.8 MHz/V at tt and
   -100.7 MHz/V at ff, which missed the specification's 44 MHz/V. With the 100 uA bench source
   it is -18.0 MHz/V at tt and -25.0 MHz/V at ff (``biasref=0``). A DC run of that reference with
   the bench's loads, whose supply moves with its own, showed ``ib_dco`` rising 73 %/V. About
   2 % in 60 mV came from the core, because the drains of its mirror devices followed the supply,
   and 2.6 % from channel-length modulation of the 1 um sink output. Every core device and every
   output now has a self-biased cascode. That reference alone gives 10.4 %/V at tt and DCO pushing
   of -25.7 MHz/V at tt, -18.5 MHz/V at ss and -30.0 MHz/V at ff (``vdelta=-0.03`` and ``0.03``
   at the bands of the pushing table).

Cascode in triode at ss
   The first cascoded core (4 um NMOS in moderate inversion, ``XMC2`` four times as wide as
   ``XMC1``, 15 um ``XRN`` and 8 um ``XRP``) gave 8.3 %/V at tt but 53 %/V at ss in a DC run
   with the bench's loads. At ss the core runs at 122 uA and ``XMC2`` kept only 30 mV across it.
   The NMOS core went to 8 um, so it runs in weak inversion with a smaller source drop, ``XMC2``
   became as wide as ``XMC1`` and 1 um long, and ``XRN`` and ``XRP`` went to 12 um and 6 um. That
   gives 10.4 %/V at tt, 18.5 %/V at ss and 8.3 %/V at ff.

Start-up node held up by a weak core
   A 16 um by 2 um NMOS core put ``n1`` so low at ff that ``XMS2`` could no longer hold the start-up
   node down against ``XMS3``. The node rose to 0.34 V, ``XMS1`` fed the core and ``ib_dco`` moved
   123 %/V. The core stayed at 8 um by 1 um, where the node rests below 70 mV at every corner.

Residual slope at ff
   The cascoded reference left -30.0 MHz/V at ff, on the edge of the 30 MHz/V budget, and most of
   it is the DCO tail mirror's own rise with supply. ``XRC`` now feeds part of the ``ib_dco`` mirror
   from vdd, which takes 7 to 14 %/V off the slope of ``ib_dco`` across the corners and gives
   -18.7, -16.8 and -16.2 MHz/V at tt, ss and ff.
