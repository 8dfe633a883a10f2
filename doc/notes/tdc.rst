TDC
===

The TDC measures the interval from the reference edge (``ref`` rising) to the retimed feedback edge (``fb``
rising) in two steps. A flash of 16 inverter taps gives the coarse count and hands the residue on as a pair of
edges. A first-order error-feedback (EF) fine stage then quantizes the residue with a 1.5-bit quantizer and
feeds its quantization error back through a time-domain register, so the error is shaped first order. The
technique follows "A Time-Domain 147fs rms 2.5-MHz Bandwidth Two-Step Flash-MASH 1-1-1 Time-to-Digital
Converter With Third-Order Noise-Shaping and Mismatch Correction" (Wu, Lu, Staszewski, IEEE TCAS-I, 2020),
Sections II, III.B, III.C and IV.A, with one EF stage in place of the MASH 1-1-1. The PFD beside it gives the
direction outside the flash range.

===============================  ====================================================================
File                             Contents
===============================  ====================================================================
``analog/zq_tdc.spice``          Parent: ``zq_tdc_pfd``, ``zq_tdc_flash``, ``zq_tdc_fine`` and the channel
                                 code latches
``analog/zq_tdc_flash.spice``    Delay line, sampling latches, residue select and its replica
``analog/zq_tdc_fine.spice``     Two-channel time register, arbiters, implicit DTC, channel outputs
``rtl/zq_tdc_decode.sv``         Count, channel choice, word and saturation flag
``benches/tdc_transfer.sh``      Transfer run: ramp deck, sampling, RTL decode, fit, spectrum, settle
                                 margin and the noise estimate
``benches/zq_tdc_noise.sp``      Noise estimate at the discharge bias points
``benches/fine.py``              Fine bench: thermal jitter of one fine-stage conversion
``meas/zq_margin.cpp``           Time from each conversion's last code change to its capture edge, and
                                 the hold at the latches
===============================  ====================================================================

Flash
-----

The start line is a chain of equal inverters, and tap ``k`` is the rising edge at its node ``t<k>``, two
inverter delays (2 td) after tap ``k-1``. Three dummy taps follow tap 15 (``t16`` to ``t18``), and the first
three taps carry a dummy select gate, so every tap node sees a latch input, a select gate and the next inverter.
The dummy latch input on ``t16`` to ``t18`` is one NMOS gate as wide as a latch input's two. Tap 0 is about
1.8 % wider than the middle taps, because its input ``sb`` also drives the precharge clock's inverter and falls
about twice as slowly as a line node. A dummy select gate of half width on tap 0 evens it out, but it moved the
words near the lock point and the loop no longer held its lock window at ss and ff, so it is not kept (see Tap 0
wide).

The tap widths below are the line's own, from one conversion of ``benches/zq_tdc.sp`` at a 2 ps largest step
(``--param nconv=2 --param tmax=2p``), each the time from tap ``k`` to tap ``k+1`` at mid-supply. The middle
taps are taps 7 to 14, which agree within 0.02 ps.

==========================  ========  ========  ========
Tap width (ps)              tt        ss        ff
==========================  ========  ========  ========
Middle taps                 68.45     96.04     49.49
Tap 0, 1.5 um dummy select  69.69     97.72     50.58
Tap 0, 0.75 um              68.44     96.01     49.71
Taps 1 to 14, least         68.11     95.63     49.17
Taps 1 to 14, largest       69.20     97.15     49.91
Tap 15                      68.68     96.33     49.69
``t16`` to ``t18``          68.36     95.93     49.44
==========================  ========  ========  ========

The widths of taps 2 to 5 are up to 1.1 % off the middle ones, next to ``t3`` to ``t5``, which gate the
first select branches. No dummy reaches them. With the shared latch foot, the code thresholds of the
256-conversion ramp at tt were 70.7 ps apart on average, 3 % more than the line's tap. That ramp has not
been run on the present flash.

Each tap has a regenerative sampling latch. A clocked inverter tracks the tap on the latch's node ``x`` while the
latch clock ``h`` is low, and ``therm<k>`` (the inverse of ``x``) is high when tap ``k`` passed before the stop.
When ``h`` rises at the stop edge, a clocked feedback inverter closes the pair, so a tap that was caught mid-edge
regenerates to a full level. Every latch has its own clocked foot under its feedback pull-down, so its
regeneration does not depend on how many other latches flipped.

The latch clock is ``stop`` or the line's end (``tend``, for a stop that never came). The line's last stage is
a NOR with ``gn``, the inverse of the line's precharge clock ``go``, whose rising edge is slowed by a long,
narrow PMOS, so ``tend`` falls and the latches release 0.7 ns (ff) to 1.3 ns (ss) after ``ref`` falls, or when
``stop`` falls if that is later. The logic reads the code on the falling edge of ``ref`` and both residue
edges have fallen before the release. Once ``h`` falls, each latch resets through its own clocked input PMOS
pair (``XPh`` is 1.2 um). A latch whose tap is still high follows the tap down, so the last latch's reset
ends about 2 td after tap 15 falls.

The residue select is an NMOS domino node, precharged while the line rests. Branch ``k`` is a rising tap
``t<k+3>`` in series with the latch node ``x<k>``, so the node falls at the first tap that had not passed,
three taps on. That leaves each latch 6 td to follow its tap and regenerate before its branch can conduct,
which is the detection-delay compensation. One inverter turns the falling node into ``rs_a``. A replica node
with the same precharge, foot and driver, fed by the stop edge through eight inverters, makes ``rs_b``. Both
residue edges rise and stay high until ``ref`` falls:

* ``rs_a`` is the selected tap edge, three taps after the first tap that had not passed.
* ``rs_b`` is the delayed stop edge.

Their difference is x = t(rs_b) - t(rs_a) = (stop minus the last tap passed) minus td, so x lies in -td to
+td for a residue of 0 to one tap. The cap_cmim on the replica node trims the offset.

The flash holds 316 MOS devices and one cap_cmim.

Latch timing
~~~~~~~~~~~~

The flash bench prints the reset margins of every conversion after the first and before the last. A reset
starts when ``h`` falls and ends when the node ``x`` of a latch that was set is back at 90 % of the supply.

==============================  ====================================================================  =========
Figure                          Meaning                                                               Limit
==============================  ====================================================================  =========
``flash_reset_start_ps``        Least time from ``start`` falling to a reset's start                  500 (ff)
``flash_reset_after_rs_ps``     Least time from the later residue edge's fall to a reset's start      above 0
``flash_reset_end_ps``          Least time from a reset's end to the next rising ``start``            1000 (ss)
``flash_resets``                Latch resets measured                                                 above 0
``flash_thr<k>_ps``             Stop crossing at which latch ``k`` flips, less tap ``k``'s crossing
``flash_thr_spread_ps``         Largest less least of the 16 thresholds
==============================  ====================================================================  =========

A margin is not printed when no conversion or no set latch gives it. The thresholds come only with ``--param
thresholds=1``, because they take 144 short runs. Each run starts from the resting state and places one stop
edge, and the stop delay of each latch is bisected eight times, so a threshold is found to within 0.2 ps (0.6
ps for tap 0, whose first bracket is 300 ps wide). A bisection that never left an end of its bracket prints a
message and no spread. The thresholds include the delay from ``stop`` to ``h`` and the latch's aperture, which
is common to every latch, so the spread is the figure to compare. The ``blocks`` bench runs the deck without
them and prints the reset margins at every corner.

The figures below are from ``python3 scripts/zqspice.py benches/zq_tdc_flash.sp --corner CORNER --param
thresholds=1`` at 4b8cf7a.

==============================  ========  ========  ========
Figure                          tt        ss        ff
==============================  ========  ========  ========
``flash_tap_ps``                71.68     98.78     54.86
``flash_range_ps``              1147      1580      878
``residue_mean_ps``             5.2       24.1      16.0
``residue_min_ps``              -25.8     -37.4     -5.3
``residue_max_ps``              36.9      62.3      34.2
``flash_power_mw``              0.343     0.290     0.400
``flash_reset_start_ps``        937       1316      680
``flash_reset_after_rs_ps``     573       800       415
``flash_reset_end_ps``          1457      1221      1626
``flash_thr0_ps``               65.68     101.43    46.01
``flash_thr1_ps``               65.27     99.57     43.97
Thresholds 2 to 15, least       67.90     101.05    48.97
Thresholds 2 to 15, largest     70.56     102.59    53.14
``flash_thr_spread_ps``         5.29      3.02      9.18
==============================  ========  ========  ========

The thresholds rise from tap 1 to about tap 6, by 4.8, 2.5 and 8.4 ps at tt, ss and ff, and stay within 2 ps
from there. The flash with the shared foot showed the same rise from the resting state (spreads of 5.67, 3.12
and 8.91 ps at tt, ss and ff), so it does not come from the foot, and its cause is not traced yet. Tap 0's
threshold sits 0.4 (tt), 1.9 (ss) and 2.0 ps (ff) above tap 1's, against -0.5, 2.0 and 0.5 ps with the shared
foot, so count 1 is narrower than its tap by that much.

The bench's ramp ends at 1.14 ns, where the release still follows ``gn``. For a longer interval the latches
release when ``stop`` falls, half a period after it rose, and the end margin shrinks one for one. With the
ramp started at 500 ps (``--param first=500p``, intervals up to 1.62 ns) ``flash_reset_end_ps`` is 759 at ss,
and it is under 1000 above an interval of about 1.37 ns, the top 13 % of the ss range. This is not mended yet
(see Release following a late stop).


Fine stage
----------

Each channel holds two time-register cells. A cell is a tristate inverter on a cap_cmim: a PMOS precharges
the node, and two NMOS in series discharge it. The upper NMOS (``arm``) opens a window, and the lower one
(``en``) closes it, so no short pulse ever has to pass a gate. The x cell stores the residue, and the error
cell stores the quantization error of the previous conversion with the opposite sign. Both cells are then
released together (AWK) and the NAND detectors give ``ox`` and ``oe``, whose difference v = t(oe) - t(ox)
is x plus the previous error.

=================  ======================================================  ========================
Phase              What happens                                            Cells
=================  ======================================================  ========================
Pre-charge         Idle x cell held high; error cell charged from the      x, error
                   start of the other channel's conversion until that
                   channel's release
Pre-discharge      x cell from ``rs_a`` to ``rs_b`` plus three             x (own conversion)
                   inverters; error cell written by the other channel      error (other conversion)
Hold               Between the x window's end and AWK, and for the         both
                   error cell across the conversion boundary
Residue discharge  AWK one inverter after the x window closes; both        both
                   nodes fall to the detectors' trip point
=================  ======================================================  ========================

Two arbiters compare a light and a loaded pair of inverters after each detector, which puts the thresholds
at plus and minus h, about td. The quantizer is mid-tread with a step of 2 td: q = -1 below -h, 0 between,
+1 above +h.

The implicit DTC writes e = v - 2 td q into the other channel's error cell. The write opens fourteen inverters
after ``oe`` and closes twelve inverters after ``ox`` plus zero, one or two flash taps, chosen by the arbiters
through one select gate. The twelve inverters before ``p0`` give the arbiters' outputs ``m0`` and ``m1`` time
to settle before the first tap reaches the select gate, and the two extra inverters before ``q0`` take the
select gate's own delay on ``hlb`` out of the written window. The DTC taps are built and loaded like flash
taps, so one DTC step equals one flash tap. The write is cut seven inverters after it opens, which stops a cell
that was left low at power-up from draining the other channel's cell in turn.

The channel select ``g`` is the reference divided by two inside the block: channel a owns the conversions while
``g`` is high. AWK is taken from the residue edges, one inverter after the x window closes, rather than from a
fixed delay of ``ref``. A late release moves both edges of a pair alike, and this way a short interval is
released early, which leaves more time for the long ones. Because the quantizer, detectors and DTC are shared,
each conversion writes the next one's error into the cell of the channel that will own it.

The path from the last window to the code is sized for speed, because it sets the settle margin at the top
of the flash range, and for the wiring of the drawn stage. The table gives the drivers of the nets that
carry the most wiring. The detectors keep the ratio of their first size, so their trip point stays, and
the threshold pairs keep the ratio of their light and loaded halves.

===============================  ==============  ==========================================
Net                              Wiring (fF)     Driver, NMOS / PMOS (um)
===============================  ==============  ==========================================
``g``, ``gbb``                   117, 114        16 / 32 inverters, from ``gb`` (8 / 4)
``rb3``                          39              3.6 / 7.2 inverter
``rb4``                          47              4.8 / 9.6 inverter
``ox``, ``oe``                   43, 31          NAND2, 4 / 8 each device
``m0``, ``m1``                   37, 34          4 / 8 inverters
``armx*``, ``arme*``             35 to 36        NAND2, 7.5 / 30
``sx*``, ``se*``                 21 to 29        NAND3, 6, 4 and 6 / 1
``tx*``, ``te*``                 15 to 27        NAND2, 2 / 4
``hlb``                          29              select gate, 1 over 0.6 / 0.45 and 1
===============================  ==============  ==========================================

The gate ``gb`` is skewed so that the early edge of ``g`` comes no sooner than about 0.15 ns after ``ref``
at ff. The channel codes change when ``g`` or ``gbb`` switch, and the capture latches in ``zq_tdc``, clocked
by ``ref``, must have closed by then.

For thermal jitter each cell is 1.5 times its first size: a 31.845 um square cap_cmim of about 1.58 pF, a
45 um precharge PMOS in two fingers and two 13.5 um NMOS. The arm and en drivers are scaled with it. The
rb3 trim is 11.5 um, set on the extracted stage (see the design notes).

Outputs and channel identification
----------------------------------

The owning channel shows its code, and the idle channel shows ``10``, which is never a code, so the logic
needs no shared reset to find the current conversion.

======  ======  =========
q<x>1   q<x>0   Value
======  ======  =========
0       0       -1
0       1       0
1       1       +1
1       0       idle
======  ======  =========

Decode
------

``zq_tdc_decode`` counts the ones of the thermometer, which removes bubbles, and takes the fine code from the
channel that shows a code. If both or neither do, it takes the channel after the one it used last. The word
is 2 count - 1 + 2 q in half taps (td), and ``phase`` is the word minus ``LOCK_CODE``. ``saturated`` is set
when the thermometer is all zeros or all ones. Note that the word is always odd, because the fine quantizer's
step is a whole tap, and the noise shaping resolves it over several samples.

``zq_top`` holds the thermometer from the falling ``ref`` edge. While ``ref`` is low the decode forms the three
candidate words for q = -1, 0 and +1 from it, each with the correction entry of its count, and at the next
rising edge the channel code picks one into the output register. The word therefore appears one rising edge
after the conversion's own, and ``sel`` stays aligned with its sample (Loop logic notes, section
"Pipeline").

The channel codes reach the logic through four kit latches (``sg13g2_dllrq_1``) in ``zq_tdc``. The fine
stage's outputs (``fqa0``, ``fqa1``, ``fqb0``, ``fqb1`` inside ``zq_tdc``) drive the latch inputs, and the
latch outputs are the ports ``qa0``, ``qa1``, ``qb0`` and ``qb1``. Each latch is transparent while ``ref`` is
low and holds while it is high, so the codes stay put through the rising edge whatever the logic's clock
tree delay (about 0.2 ns at ff and 0.4 ns at ss).

========  ==========  ==========================================================
Pin       Net         Notes
========  ==========  ==========================================================
D         ``fq<x>``   fine stage output
GATE_N    ``ref``     unbuffered, so the latch closes as early as possible
RESET_B   ``vdd``     not used
Q         ``q<x>``    port of ``zq_tdc``
========  ==========  ==========================================================

The latches must close before the codes move after the rising edge. The codes move once ``g`` and ``gbb``
switch, and for code 01 both channels show 11 for about 130 ps after they do. ``g`` needs the toggle, ``gb``
and its loaded driver, while the latch closes two of its own small inverters after ``ref``. The hold window
is measured at ff, where ``g`` is fastest (see Settle margin).

``LOCK_CODE`` defaults to 0 in the module. ``zq_top`` sets it to 4 half taps, which puts the lock point near
260 ps at tt, inside the flash range at every corner, and sets ``LSB_PS = 9037`` (35.3 ps in Q8.8).

Settle margin
-------------

The thermometer is captured on the falling ``ref`` edge, 3.2 ns after the conversion starts, and the channel
codes on the next rising edge, where the latches close. Every output must settle at least 300 ps before its
own capture edge at ss over the whole flash range, and the channel codes must hold past the latches' close.

For the thermometer, ``zq_margin`` takes the last mid-supply crossing of any of the 16 outputs from the
conversion's rising edge up to 0.8 ns after the falling one. A change up to 0.8 ns late still belongs to the
conversion, because the flash does not reset before the line has run back to its end. For the channel codes
(``--capture rise``) it reads the fine stage's own outputs at the latch inputs and takes the last crossing up
to the next rising edge. A change after that edge belongs to the next conversion, since ``g`` switches there.
In both cases the margin is the capture edge minus that crossing, so a late code gives a negative margin.
The hold is the time from the latches' close, the rise of the internal clock ``gnbb`` of the first latch
(``--close``), to the first change of any latch input after the rising edge.

``benches/tdc_transfer.sh`` pairs each conversion's thermometer with the codes of the first rising edge after
its falling edge, so the deck's last conversion, which has no such edge, is dropped. It prints the figures
below.

================================  =====================================================================
Figure                            Content
================================  =====================================================================
``tdc_settle_margin_ps``          least margin of either part over the unsaturated conversions
``tdc_settle_worst_interval_ps``  interval of the conversion where that margin falls
``tdc_settle_margin_therm_ps``    least thermometer margin against the falling edge
``tdc_settle_margin_codes_ps``    least channel code margin against the next rising edge
``tdc_latch_hold_ps``             least hold at the latches, every conversion after the first four
``tdc_longest_equal_run``         longest run of equal words in the ramp
================================  =====================================================================

The runs below are ``signoff sim signoff/zarquad.toml tdc --corner CORNER -j 1``, 256 conversions each on
the drawn fine stage, extracted, at 295b3a8 (ss, ff) and 9686d49 (tt), which differ only in comments.

================================  ========  ========  ========
Figure                            tt        ss        ff
================================  ========  ========  ========
``tdc_settle_margin_ps``          1738.3    1488.5    2265.0
``tdc_settle_worst_interval_ps``  1225.9    1608.8    893.5
``tdc_settle_margin_therm_ps``    1738.3    1488.5    2265.0
``tdc_settle_margin_codes_ps``    3099.7    1711.9    4051.1
``tdc_latch_hold_ps``             188.3     271.8     136.5
``tdc_longest_equal_run``         15        16        8
================================  ========  ========  ========

At ss the last channel code settles 4.69 ns after its conversion's edge, which is 1.49 ns after the falling
edge that sampled it before the latches were added. The thermometer now sets the margin at both corners.
A latch passes its code on up to 315 ps after the later of its input's change and the falling edge at ss (125
to 165 ps at ff), which the logic must add to the channel code's setup (Loop logic notes, section "TDC input
timing").

Noise estimate
--------------

``tdc_noise_ps`` is an estimate of the thermal jitter of one conversion, made from ``.noise`` at the
discharge bias points, not a noise simulation of the conversion. ``benches/zq_tdc_noise.sp`` runs one flash
conversion and one cell release for the half tap td and the cell slope, and then ``.noise`` (default solver)
on each discharging device with its node held at the bias point: a time-register cell at 0.75 of the supply,
and a line inverter's NMOS and PMOS at half the supply. A current-controlled source reads each device's
current noise, and the deck first checks that reading on a 10 kohm resistor against 4kT/R within 2 %.

From the white current noise S at 1 GHz and the bias current I:

* A cell integrates its noise until it trips near mid-supply and carries the kT/C of its precharge, so its
  variance is S T / (2 I^2) + kT C / I^2, with I = C times the slope and T = vdd / 2 over the slope.
* A line stage integrates its device's noise over td, S td / (2 I^2), averaged over the NMOS and PMOS edge.

One conversion counts both cells of a channel and the stages that set x: the line up to the selected tap, the
select and its driver, the stop path and replica, and the three inverters to the x window's end (27 stages at
the lock point, 53 for a stop at tap 15, printed as ``tdc_noise_top_ps``). The release edge is common to both
cells and drops out. The DTC's write chain, the detectors and the arbiters are left out. Note that noise
written into the error cell reaches the output unshaped, like the cells' own, so the estimate is low by the
write chain's part.

Fine bench
----------

The ``fine`` bench (``benches/fine.py``) measures the thermal jitter of one fine-stage conversion on the
netlist that signoff passes it, which is the schematic until the stage is drawn and the extracted stage after.
It is the bench of the row ``fine_jitter`` (at most 0.2 ps at tt, ss and ff) in ``signoff/zq_tdc_fine.toml``,
and you run it one corner at a time as ``signoff sim signoff/zq_tdc_fine.toml fine --corner ss --schematic``.
It finds every net it needs by name in both the schematic and the flat extraction (``vxa`` or ``xxa_v``).
A copy of the schematic flattened as the extraction names its nets (``xxa_m`` for ``xxa/m``, devices
renumbered) gave the same figures at tt to the printed digit (``python3 benches/fine.py --corner tt`` with
``SIGNOFF_NETLIST`` set to that copy, which is not kept).

The bench first runs six conversions of the whole stage, with the residue edges through kit drivers as in
``benches/zq_tdc_fine.sp`` and x = 0, and takes the last conversion and the channel that owns it. For each of
that channel's two cells it finds the discharge between the moment the node last left its precharged level
and the detector's rising edge: the spans where the node falls faster than a tenth of its fastest rate. For
the x cell these are its window and its release, and for the error cell its write in the conversion before
and its release. Each span is cut into parts of at most 20 ps.

At the middle of each part the bench runs ``.noise`` (default solver) on a copy of the stage with its inner
nets brought out as ports. Sources hold the four cell nodes, the channel selects, the inputs of the arm and en
drivers and the stage's inputs at the transient's voltages. The cell's own arm and en gates are held through
1 H, so their bias is the transient's even while a driver lags its input, and their drivers' noise still
reaches them. A zero-volt source and a current-controlled source read the cell's short-circuit current noise
at 1 GHz, once with the drivers live and once with 1 nF on both gates, which removes the drivers' noise and
keeps the bias point. The difference is the drivers' part.

The charge variance is the sum of S dt / 2 over the parts, up to the moment the node crosses the detector's
trip point, which a DC sweep of the held cell gives. With the precharge kT/C, the jitter of a cell is::

    sigma^2 = (sum of S dt / 2 + kT C) / (C s)^2

where s is the transient's slope at the trip and C is the bias current over the slope at the same moments
(about 1.75 pF at ss, detector and device loads included). ``jitter_ps`` is the root sum of squares of both
cells. The deck first checks its readout on a 10 kohm resistor against 4kT/R within 2 %, and the bench fails
on a missing or garbled figure.

A driver in mid-switch has both halves conducting, and ``.noise`` reads it as a steady source 10 to 100 times
its settled level. That noise moves the window's edge rather than the discharge current. Where either gate of
the cell is below 0.8 of the supply or slews faster than 3 V/ns, the sample therefore counts the cell's own
devices alone, and the time spent so is printed as ``x_edge_ps`` and ``error_edge_ps``.

Left out are flicker noise (the white level at 1 GHz is taken), the jitter of the window and release edges
(the residue edges, the pre-drivers, the release NAND and the drivers while they switch), the detectors, the
arbiters, the DTC chain's timing, and noise that reaches both cells alike and drops out of t(oe) - t(ox).

==========================================  ===========================================================
Figure                                      Meaning
==========================================  ===========================================================
``jitter_ps``                               Thermal jitter of one conversion, the row's figure
``jitter_cells_ps``                         Part from the cells' own devices
``jitter_drivers_ps``                       Part from the arm and en drivers
``jitter_precharge_ps``                     Part from the precharge kT/C
``x_jitter_ps``, ``error_jitter_ps``        Each cell alone
``x_trip_v``, ``x_slope_v_per_ns``          Detector trip from the DC sweep, and the slope there
``x_cap_pf``, ``x_discharge_ps``            Node capacitance, and discharge time up to the trip
``x_edge_ps``, ``x_samples``                Time counted without the drivers, and bias points
``noise_readout``                           Readout check, the resistor's noise over 4kT/R
``tran_cpu_s``, ``cpu_s``, ``wall_s``       CPU of the transient, CPU of the bench, wall time
==========================================  ===========================================================

The error cell prints the same figures with ``error_`` in place of ``x_``.

The figures below are from the schematic with estimated wire loads, one corner at a time. Three designs
were run:

* First cells with 5 um pull-ups on every arm driver: ``python3 benches/fine.py --corner CORNER`` with
  ``SIGNOFF_NETLIST`` set to the schematic of 717d11d.
* First cells with 20 um arm pull-ups: ``signoff sim signoff/zq_tdc_fine.toml fine --corner CORNER
  --schematic`` at 8503c35.
* Cells and drivers scaled by 1.5: the same command with ``-j 1`` at 15f7fda.

=======================  ==============  ========  ========  ========
Figure                   Design          tt        ss        ff
=======================  ==============  ========  ========  ========
``jitter_ps``            5 um pull-ups   0.133     0.245     0.074
``jitter_ps``            20 um pull-ups  0.110     0.202     0.066
``jitter_ps``            scaled by 1.5   0.085     0.168     0.050
``jitter_cells_ps``      20 um pull-ups  0.075     0.137     0.045
``jitter_cells_ps``      scaled by 1.5   0.059     0.108     0.035
``jitter_drivers_ps``    5 um pull-ups   0.100     0.186     0.052
``jitter_drivers_ps``    20 um pull-ups  0.068     0.125     0.041
``jitter_drivers_ps``    scaled by 1.5   0.051     0.112     0.028
``jitter_precharge_ps``  20 um pull-ups  0.043     0.079     0.027
``jitter_precharge_ps``  scaled by 1.5   0.034     0.062     0.021
``x_cap_pf``             scaled by 1.5   1.60      1.75      1.45
``cpu_s``                20 um pull-ups  158       193       117
``cpu_s``                scaled by 1.5   135       206       115
=======================  ==============  ========  ========  ========

With 5 um pull-ups the arm drivers gave most of the driver part (see the design notes). At one bias point at
ss the cell's current noise stays within 10 % above and 3 % below its 1 GHz value from 0.1 to 3.2 GHz, so
the spot value stands for the white level over the discharge. Scaling the cells' capacitance and current
together keeps the slope, and equation 17 of the reference, which goes as the square root of C over I, then
divides every part by 1.22. At ss the cells and their kT/C came down by 1.27 and the drivers by 1.12, and
the schematic reads 16 % below the row's limit. The bench counts no edge jitter, and the error cell's
write is counted in full, because noise written into the error cell reaches the next conversion's output
unshaped.

Results
-------

Every figure below is from the schematic with estimated wire loads. You can repeat each one with the run
named in the last column, as ``python3 scripts/zqspice.py BENCH --corner CORNER``.

=========================  ========  ========  ========  ==========================================
Figure                     tt        ss        ff        Run
=========================  ========  ========  ========  ==========================================
Flash tap (ps)             72.0      98.7      54.2      ``benches/zq_tdc_flash.sp``
Flash range (ps)           1153      1579      867       ``benches/zq_tdc_flash.sp``
Residue x, min (ps)        -21       -39       -13       ``benches/zq_tdc_flash.sp``
Residue x, max (ps)        44        57        27        ``benches/zq_tdc_flash.sp``
Flash power (mW)           0.31      0.26      0.36      ``benches/zq_tdc_flash.sp``
Fine cell slope (V/ns)     2.22      1.34      3.33      ``benches/zq_tdc_fine.sp``
Fine thermal jitter (ps)   0.071     0.136     0.042     ``benches/zq_tdc_fine.sp``
Fine power (mW)            1.22      1.15      1.29      ``benches/zq_tdc_fine.sp``
=========================  ========  ========  ========  ==========================================

The flash bench steps its 16 conversions by 80 ps, so each tap is sampled once or twice and the residue span
is a sample, not the full sawtooth. Finer ramps of the flash alone (37 ps at ss, 29 ps at tt) gave -15 to
78 ps at ss and -21 to 55 ps at tt before the replica cap was cut from 3 by 3 to 2 by 2 um.

The fine thermal jitter is the estimate of equation 17 of the reference for the two cells of a conversion,
with gamma 2/3 and alpha 0.45 as there, the cell capacitance as drawn and the discharge current taken from
the simulated slope at 0.9 V. The bench prints it as ``fine_jitter_ps``. The deck's ``cell`` parameter
still holds the first cell's 1.05 pF, so the fine rows above were run with ``--param cell=1.575p`` at
15f7fda, which changes that estimate alone. With the first cells the rows read 2.12, 1.28 and 3.19 V/ns,
0.091, 0.173 and 0.053 ps and 0.90, 0.84 and 0.96 mW, and ``fine_release_ns`` went from 1.407, 1.844 and
1.215 ns to 1.469, 1.873 and 1.238 ns.

The transfer figures come from the ``tdc`` bench (``python3 benches/tdc.py --corner CORNER``), which runs
``benches/tdc_transfer.sh``. The script runs ``benches/zq_tdc.sp`` once, with the interval ramping from 20 ps
across the corner's whole flash range and past its last tap in 256 conversions, over 1,280 ps at tt (5 ps a
conversion), 1,760 ps at ss (6.875 ps) and 960 ps at ff (3.75 ps). It samples the thermometer at each falling
``ref`` edge and the latched channel codes at the next rising edge, decodes them with ``rtl/zq_tdc_decode.sv`` and fits the words against the true intervals. The
first four conversions and the saturated ones are dropped, which leaves about 212 words at tt. The spectrum of
the word error then resolves 0.74 MHz, and the 2 MHz band holds two bins. The script prints the resolution as
``tdc_resolution_mhz`` and the bins as ``tdc_inband_bins``. It also writes ``taps.txt`` into the run folder,
the tap widths by code density (the conversions at each thermometer count times the mean step). At 5 ps a
step these read 65 to 80 ps at tt, too coarse to show the end taps.

Runs of the transfer, each one continuous ramp:

* 256 conversions: ``python3 benches/tdc.py`` at bcecca5 (tt) and e2c8f41 (ss, ff), with tap 0's dummy select
  at 0.75 um, which is not kept. The two commits differ only in the deck's default step, which the script sets.
* 256 conversions, tt, 1.5 um: ``benches/tdc_transfer.sh`` at f94cc04, on the flash before that change.
* 256 conversions, tt 22.5: ``benches/tdc_transfer.sh --param first=22.5p`` at e2c8f41.
* 128 conversions: the clean-clone CI run of 8ac875c, on the flash before that change.

==============================  ========  ========  ========  ========  =========  ========  ========  ========
Figure                          tt        ss        ff        tt 22.5   tt 1.5 um  tt 128    ss 128    ff 128
==============================  ========  ========  ========  ========  =========  ========  ========  ========
``tdc_lsb_ps``                  35.85     52.41     26.84     35.61     35.97      35.60     51.04     26.82
``tdc_offset_ps``               142.1     181.9     107.6     145.4     144.1      149.5     199.5     110.1
``tdc_range_ps``                1147      1677      859       1140      1151       1139      1633      858
``tdc_inl_ps``                  42.9      65.8      20.6      32.8      26.6       41.0      62.5      15.0
``tdc_inband_ps``               4.76      16.54     3.37      1.77      3.52       2.28      8.24      5.14
``tdc_resolution_mhz``          0.737     0.737     0.737     0.741     0.737      1.447     1.474     1.460
``tdc_inband_bins``             2         2         2         2         2          1         1         1
``tdc_settle_margin_ps``        566       -525      1299      647       688        790       -175      1259
``tdc_settle_worst_interval``   1072      1613      753       1071      1212       1108      1434      827
``tdc_power_mw``                1.184     1.102     1.287     1.181     1.186      1.198     1.107     1.295
``tdc_lock_code``               -1        -1        0         -1        -1         -1        -2        0
``tdc_pairs``                   212       212       212       211       212        108       106       107
==============================  ========  ========  ========  ========  =========  ========  ========  ========

The in-band error is above the specification's 1.0 ps in every run. In the 256-conversion runs at tt the
words of thermometer count 1 read 31 ps (1.5 um) and 43 ps (0.75 um) high on average and those of count 15
read 34 ps low, while counts 2 to 14 stay within 14 ps. The line's own tap widths (see Flash) explain none
of this, since they differ by 1.2 ps at most. The same circuit with the ramp started 2.5 ps later
(``--param first=22.5p``, column tt 22.5) gave 1.77 ps in place of 4.76 ps, with counts 1 and 15 again 29 ps
high and 35 ps low and counts 2 to 14 within 9 ps. A ramp started 1.25 ps later (``--param first=21.25p``,
also at e2c8f41) gave 3.07 ps, with the LSB at 36.12 ps and word 0 at 138.3 ps. The in-band figure of one
256-conversion ramp thus moves by a factor of 2.7 with the ramp's phase against the code thresholds, more
than the dummy change moved it, and the 1,024-conversion ramp samples the transfer four times as densely.

At ss the codes of intervals from 1.03 ns settle less than 300 ps before they are sampled, and from 1.19 ns
after it, down to -525 ps at 1.61 ns. The 256-conversion ramp runs past the last tap at ss (to 1.78 ns),
where the 128-conversion ramp stopped at 1.62 ns. The words of counts 13 to 15 read 31 to 48 ps low on
average, and those of counts 9 to 12 read 23 to 32 ps high. At tt every conversion keeps 566 ps.

The reference removes the flash's own nonlinearity with a histogram correction (Section IV.D), which the
decode does not do yet.

The noise figures are estimates (see Noise estimate), from the clean-clone CI run of c5da472: 0.30, 0.51 and
0.18 ps at tt, ss and ff at the lock point (``tdc_noise_ps``), and 0.41, 0.70 and 0.25 ps for a stop at tap 15
(``tdc_noise_top_ps``). The flash line sets most of them (0.29 of 0.30 ps at tt), and the two cells add
0.08 ps at tt and 0.16 ps at ss.

Long ramp
---------

``make tdc-ramp CORNER=tt`` runs the same script with ``--conversions 1024`` at ``nice -n 10`` into
``build/tdc-ramp/CORNER``, over the same span at a quarter of the step (1.25 ps at tt). Its spectrum resolves
about 0.18 MHz, so the 2 MHz band holds about ten bins, and the code density gives each tap to about
1.25 ps. The run takes two to three hours of one core. It writes ``runs/tdc-ramp-CORNER.txt``, which holds the
commit, the corner, the count, the start and end, the status, and every printed figure with the tap widths.
A failed run writes its status, the deck's figures and the end of the ngspice log instead. Commit the record
after each run.

CPU time
--------

The ramp deck keeps the default solver and a largest time step of 32 ps. The run's time is set by the
edges, not by the largest step: a 40-conversion ramp at tt (30 ps a step, with the 1.5 um dummy select on
tap 0) took 307.6, 298.0 and 304.8 s of CPU at 32, 48 and 64 ps, and the larger steps moved 20 and 21 of its
40 words (see TDC ramp settings in the design notes). The deck keeps only the
vectors that the script reads, which gives the same waveforms to the last digit and keeps a 1,024-conversion
run within memory.

==========================  ========  ========  ========  =====================================
Figure                      tt        ss        ff        Run
==========================  ========  ========  ========  =====================================
CPU s a conversion          8.01      8.06      8.30      ``python3 benches/tdc.py``, 256 conversions
Ramp deck CPU s             2052      2062      2125      same runs
Wall time of the bench (s)  2077      2077      2132      same runs
==========================  ========  ========  ========  =====================================

A corner of the ``tdc`` bench therefore takes about 2,000 s of one core, above the 1,500 s aimed for in the
CPU plan. The clean-clone CI run of 8ac875c took 7.77 to 8.37 s a conversion for its 128-conversion ramps.

KLU stays off. It is about a sixth faster, and over 16 conversions at ss (``nconv=16 step=12.5p``) it gave the
same intervals, settle margins and power to the last printed digit, in 111 s of CPU against 134 s. Over the
whole 128-conversion ramp at ss, though, it changed the words of conversions 107 to 109 and 116, next to
conversions whose settle margin is negative, and moved the late intervals by up to 1 ps. The in-band error
went from 8.24 to 9.75 ps, the offset from 199.5 to 197.4 ps and the worst settle margin from -175 to
-142 ps. The decisions late in the ss ramp are that close to metastable, so round-off alone moves them, and
the ss transfer figures carry that uncertainty.

The TDC holds 293 MOS devices and 1 cap_cmim in the flash, 281 MOS and 4 cap_cmim in the fine stage, and 84
MOS in the PFD. Every Newton iteration evaluates every device, so the time scales with the device count.

Limits
------

* At ss the codes of intervals above about 1.0 ns settle less than 300 ps before the falling ``ref`` edge, and
  above 1.19 ns after it (-525 ps at 1.61 ns in the 256-conversion ramp). From the stop edge to a settled code takes about 1.8 ns at ss:
  about 0.47 ns to the residue edges (the selected tap is up to 6 td after the stop), 0.32 ns to the release,
  0.55 ns for the cells to fall to the detectors' trip, which is near 0.45 V at ss, and 0.4 ns through the
  detectors, arbiters and output gates. The flash range at ss is 1.6 ns, so the whole range needs the stop
  to code path under 1.3 ns.
* A stop in the last 5 ps before the point where a latch decides still brings ``rs_a`` 8 to 64 ps late at
  ss (a 1 ps ramp of the flash alone), because the latch's node follows its tap about 2 td late and
  regenerates from there, so a stop within 1 ps of a tap is not yet resolved before the residue select. At tt the residue edge
  moves by 7 ps at most within a tap in a 29 ps ramp of the flash alone.
* The tap is about 70 ps at tt, not 40: two loaded inverters on SG13G2 do not go faster.
* The stop input carries about 16 um of gates (hold clock and stop path), about twice the first cut's.

Design notes
------------

Each note gives the failure met while the blocks were designed, its cause and its fix.

Select racing its latch
  The first residue select was an NMOS domino on the latch's internal node with an enable from the stop edge.
  A latch closing on a rising tap left that node between levels, and the select's timing followed the stop.
  A PMOS domino on the latch outputs, two taps on, came next, but its select and drivers took 0.7 ns at ss.
  With regenerative latches the select is an NMOS domino on the latch node again, without an enable, three
  taps on.

Residue edge sliding before each tap
  With the select two taps on and a latch whose pull-up feedback was unclocked and weak, ``rs_a`` came later
  and later over the last 20 ps of stop before each tap, up to 80 ps at ss in a 1 ps ramp. The latch node
  follows its tap about 2 td late and was still regenerating when its branch fired. The feedback inverter is
  now clocked on both sides (its pull-down through a shared foot) and the branch waits for tap k+3, which
  leaves the slide to the last 5 ps (see the limits above).

Reference loaded by the select clock
  The precharge and feet of both domino nodes read ``start`` directly, 26 um of gates, which moved the
  reference edge by 40 ps at ss. They now read an inverter on the line's first node.

Hold clock from the stop path
  To save two devices the hold was taken from the stop path's first inverter. That node, loaded by the hold
  gates, delayed the hold by 200 ps, so every code read two taps high. The hold is again a NOR of ``stop``
  and the line's end.

Last tap's residue late
  Tap 15's residue came 50 to 90 ps late, because ``sel`` also carries the inner nodes of every passed
  branch and the 1 um device on the latch node limited the branch current. It is now 2 um.

Residue offset off centre
  Moving the select to tap k+3 and dropping the replica's keeper left x about 70 ps low, and the faster
  branches then moved it about 40 ps the other way. The stop path has eight inverters and the replica node's
  cap_cmim was trimmed from 3 by 3 to 2 by 2 um.

Tap 0 wide
  Tap 0 came out 1.2 ps (1.8 %) wider than the middle taps at tt and 1.7 ps at ss. Its input ``sb`` also
  drives the precharge clock's inverter, 6 um of gates, so ``t0`` rose in 36.9 ps against 32.1 ps. A dummy
  select gate of 0.75 um brought the tap within 0.03 ps of the middle ones at tt and ss and within 0.22 ps at
  ff, but in the clean-clone CI run of da6ddf0 the loop's settling runs then held the 16-sample average only
  within 18.5 ps at ss and 16.9 ps at ff against the 15 ps window, and the step run read 21.4 % at tt. Tap 0 is
  the lock point's own, so its width moves the idle words there. The 1.5 um gate stays until the lock window
  has more margin.

Latch reset waiting on the shared foot
  The feedback pull-downs of all 16 latches went to one foot, which floated while the latches tracked and
  was charged only through the input stacks of the latches that had been set. At ss a lone set latch 0 was
  not back at 90 % of the supply before the conversion after next, and with two latches set the reset
  ended 36 ps before the next reference edge (the flash bench of 093f377 on the flash of 2daf876). Every
  latch now has its own foot.

Release waiting on the line's end
  With own feet alone, the hold was still released when the line's end fell, 2.36 ns after ``start`` fell
  at ss, and the last reset ended 0.17 ns before the next reference edge. The release is now timed by
  ``gn`` and ``XPh`` is 1.2 um, which leaves 1.22 ns at ss. The figures before the fix in this note and
  the next two come from the flash bench on intermediate circuits that were not committed.

Select precharge slowed by the reset
  After the earlier release, every latch that resets joins the select's foot node to ``sel`` through its
  branch while that branch's tap is still high. With the 1 um precharge ``rs_a`` then fell up to 1.30 ns
  after ``start`` at ss, after the latches had released. Both domino nodes now have a 4 um precharge, and
  ``rs_a`` falls 0.53 ns after ``start`` at ss.

Residue offset after the latch change
  The wider ``XPh`` and the larger drivers of ``h`` moved the residue mean from 19.4 to 29.5 ps at ss and
  from 7.8 to 16.6 ps at ff. The replica node's cap_cmim was cut from 2 by 2 to 1.5 by 1.5 um, which
  gives 5.2, 24.1 and 16.0 ps at tt, ss and ff.

Tap 0's threshold moved by the release gate
  The first release delay gated the NOR on ``stop`` through a second input ``gd``, which rose about
  100 ps after ``start``. A stop in that time met a stronger pull-up on ``hb`` than a later one, and tap 0's
  threshold rose 2.7 ps against tap 1's at tt (at 093f377, from the resting state, taps 0 to 3 with
  ``gd`` tied high as the control). The delay now gates the line's last stage, so ``hb`` has one pull-up
  all through the conversion. With that pull-up's ``tend`` PMOS at 8 um, tap 0 still sat 1.5 ps above
  tap 1, against 0.4 ps at 4 um, so it stays at 4 um.

Release following a late stop
  The hold is ``stop`` or ``tend``, so for an interval past about 1.37 ns at ss ``stop`` falls after ``gn``
  has risen and the last reset ends less than 1 ns before the next reference edge (759 ps at 1.62 ns).
  Holding ``stop`` only while ``go`` is high would remove that, and a first try put an NMOS on ``go`` in
  series with the stop pull-down of ``hb`` (8 and 12 um, then 16 and 24 um). Both moved the residue at ss
  to a least of -134 and -117 ps, because the slower ``hb`` let more taps pass, so neither was kept. These
  runs were made on uncommitted changes to 4b8cf7a.

Error cells locked low
  After power-up one error cell could sit below the detector's trip point. ``oe`` then stayed high, the next
  write window opened at once and drained the other channel's cell, and the state repeated. The write is now
  cut seven inverters after it opens, so a stuck ``oe`` writes nothing and the loop recovers in two
  conversions.

Windows swallowed by gates
  Windows under about 80 ps, made as pulses through two gates into the switch, came out short or not at all.
  Each cell now opens with its upper NMOS and closes with its lower one, so a window of any length reaches
  the capacitor.

Arbiter skewed by fan-out
  One arbiter node drove the select gate and the output gates, and its slow fall let the other input win,
  which moved a threshold by 80 ps. Every arbiter node now drives one small inverter.

Thresholds too wide
  The two inverters that set the thresholds also drove the DTC chain and the precharge gates, which made them
  90 ps instead of one td. The thresholds are now the difference of a light and a loaded inverter pair,
  33 ps at tt.

Error cell precharged at the reference edge
  The error cell's precharge read ``ref`` and the channel select, and for the 200 ps before ``g`` toggled
  it precharged the cell that had just been written. The precharge now runs from the other channel's start
  until that channel's x cell falls at its release, which both starts it early and ends it safely.

Written cell read as low
  With 2.9 V/ns a long write left a cell near 0.8 V, which the detector NAND read as low, so ``oe`` never
  reset. The slope was cut to about 2 V/ns and the detectors trip near 0.7 V.

DTC steps unequal
  The last DTC tap had no following inverter, so the steps were 68 and 56 ps. A dummy inverter now loads it.

Fine-stage jitter at ss
  With 350 fF cells the estimate was 0.34 ps at ss. The cells and their switches were scaled by three, with
  the slope kept, which brings ss to 0.175 ps.

Late codes at ss
  The first cut's codes settled up to 0.3 ns after the sampling edge at ss, about 2 ns after the stop. The
  select and its drivers took 0.7 ns of that, the release path 0.35 ns, the cells 0.45 ns and the detectors,
  arbiters and output gates 0.55 ns. The NMOS select, larger release, detector and output gates bring the worst case to -175 ps,
  which is still short of the 300 ps asked for (see the limits above).
