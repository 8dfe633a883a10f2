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
``analog/zq_tdc.spice``          Parent: ``zq_tdc_pfd``, ``zq_tdc_flash`` and ``zq_tdc_fine``
``analog/zq_tdc_flash.spice``    Delay line, sampling latches, residue select and its replica
``analog/zq_tdc_fine.spice``     Two-channel time register, arbiters, implicit DTC, channel outputs
``rtl/zq_tdc_decode.sv``         Count, channel choice, word and saturation flag
``benches/tdc_transfer.sh``      Transfer run: ramp deck, sampling, RTL decode, fit and spectrum
===============================  ====================================================================

Flash
-----

The start line is a chain of equal inverters, and tap ``k`` is the rising edge at its node ``t<k>``, two
inverter delays (2 td) after tap ``k-1``. A clocked-inverter latch tracks each tap until the latch clock
``h`` rises at the stop edge, and ``therm<k>`` is high when tap ``k`` passed before the stop. The latch clock
is ``stop`` or the end of the line, so the code holds from the stop edge until the falling edge has run
through the whole line, 0.6 ns or more after ``ref`` falls. The latches then track the low line again, and
they are ready before the next rising ``ref``.

The residue select is a precharged node with one PMOS branch a tap. Branch ``k`` conducts when
``therm<k>`` is low and the odd node two taps later falls, so the node rises at the first tap that had not
passed, two taps on. A passed tap's code settles in about 2 td, well before its branch tap falls 5 td after
it, so no branch waits for an enable from the stop edge (that is the detection-delay compensation). A
replica of the same node, driven by the stop edge through the stop path, makes ``rs_b``.

The two residue edges are defined as follows, both rising and held high until ``ref`` falls:

* ``rs_a`` is the selected tap edge, two taps after the first tap that had not passed.
* ``rs_b`` is the delayed stop edge.

Their difference is x = t(rs_b) - t(rs_a) = (stop minus the last tap passed) minus td, so x lies in -td to
+td for a residue of 0 to one tap. The cap_cmim on the replica node sets the offset.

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

The implicit DTC writes e = v - 2 td q into the other channel's error cell. The write opens ten inverters
after ``oe`` and closes ten inverters after ``ox`` plus zero, one or two flash taps, chosen by the arbiters
through one select gate. The DTC taps are built and loaded like flash taps, so one DTC step equals one flash
tap. The write is cut seven inverters after it opens, which stops a cell that was left low at power-up from
draining the other channel's cell in turn.

The channel select ``g`` is the reference divided by two inside the block: channel a owns the conversions while
``g`` is high. AWK is taken from the residue edges, one inverter after the x window closes, rather than from a
fixed delay of ``ref``. A late release moves both edges of a pair alike, and this way a short interval is
released early, which leaves more time for the long ones. Because the quantizer, detectors and DTC are shared,
each conversion writes the next one's error into the cell of the channel that will own it.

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
is 2 count - 1 + 2 q in half taps (td), and ``phase`` is the word minus ``LOCK_CODE``, registered on the
rising edge of ``clk`` with one cycle of latency. ``saturated`` is set when the thermometer is all zeros or
all ones. Note that the word is always odd, because the fine quantizer's step is a whole tap, and the noise
shaping resolves it over several samples.

``LOCK_CODE`` defaults to 0, the nearest word to the 120 ps lock point at tt in the transfer run below.
The ``zq_top`` parameter (``LOCK_CODE = 6``) and ``LSB_PS = 20`` ps assume a 40 ps tap and should be set from
that run: one LSB is about 36 ps at tt.

Results
-------

Every figure below is from the schematic with estimated wire loads. You can repeat each one with the run
named in the last column, as ``python3 scripts/zqspice.py BENCH --corner CORNER``.

=========================  ========  ========  ========  ==========================================
Figure                     tt        ss        ff        Run
=========================  ========  ========  ========  ==========================================
Flash tap (ps)             70.6      96.9      54.5      ``benches/zq_tdc_flash.sp``
Flash range (ps)           1129      1551      872       ``benches/zq_tdc_flash.sp``
Residue x, min (ps)        -114      -29       -139      ``benches/zq_tdc_flash.sp``, see below
Residue x, max (ps)        35        60        14        ``benches/zq_tdc_flash.sp``
Flash power (mW)           0.24      0.20      0.28      ``benches/zq_tdc_flash.sp``
Fine cell slope (V/ns)     2.11      1.27      3.18      ``benches/zq_tdc_fine.sp``
Fine thermal jitter (ps)   0.091     0.175     0.053     ``benches/zq_tdc_fine.sp``
Fine power (mW)            0.84      0.77      0.89      ``benches/zq_tdc_fine.sp``
=========================  ========  ========  ========  ==========================================

The minimum at tt and ff comes from one conversion each whose stop landed within a few ps of tap 15, see the
limits below. Without it the residue spans -36 to 35 ps at tt. The offset of the span moves by about 25 ps
either way at ss and ff, which the fine stage absorbs.

The thermal jitter is the estimate of equation 17 of the reference for the two cells of a conversion, with
gamma 2/3 and alpha 0.45 as there, the cell capacitance as drawn (1.05 pF) and the discharge current taken
from the simulated slope at 0.9 V. The bench prints it as ``fine_jitter_ps``. It is an estimate from device
noise, not a noise simulation.

The transfer figures come from ``benches/tdc_transfer.sh --corner tt``, which runs ``benches/zq_tdc.sp``
(128 conversions, the interval ramping by 9.5 ps a conversion from 20 ps), samples the outputs at each falling
``ref`` edge, decodes them with ``rtl/zq_tdc_decode.sv`` and fits the words against the true intervals. The script
steps the ramp by 12.5 ps at ss and 7.5 ps at ff, so each ramp covers that corner's range.

=========================  ========  ========  ========  ================================================
Figure                     tt        ss        ff        Note
=========================  ========  ========  ========  ================================================
``tdc_lsb_ps``             35.6      52.9      27.0      Gain of the fit, one word step (td)
``tdc_offset_ps``          133       164       109       Interval at word 0
``tdc_range_ps``           1139      1694      865       32 word steps
``tdc_inl_ps``             17.3      52.4      13.0      Largest residual of the fit to 8-word averages
``tdc_inband_ps``          2.05      22.3      3.45      Word error up to 2 MHz (1.5 MHz resolution)
``tdc_power_mw``           1.11      1.03      1.18      Whole TDC, PFD included
``tdc_lock_code``          0         -1        0         Word at 120 ps
``cpu_s``                  871       950       1071      128 conversions
=========================  ========  ========  ========  ================================================

At ss the word error, averaged over 8 conversions, stays within 18 ps up to an interval of about 0.85 ns and then
jumps to between 37 and 48 ps and to -46 ps, because the fine code settles inside the sampling window there
(see the limits below). That is what sets the ss INL and in-band figures.

The in-band error at tt is above the specification's 1.0 ps. Averaged over each tap, the word error stays within
about 10 ps along the line and reaches -21 ps at the last tap, so the flash's integral nonlinearity sets it, not
the fine stage. A record of 128 conversions resolves 1.47 MHz, so the 2 MHz band holds one bin. The reference
removes the same kind of error with a histogram correction of the flash (Section IV.D), which the decode does
not do yet.

CPU time
--------

The pilot is ``python3 scripts/zqspice.py benches/zq_tdc.sp --corner ss --param nconv=20 --param step=60p``:
20 conversions of the whole TDC (PFD, flash and fine stage).

==========================  ========  ========  =============================================
Figure                      tt        ss        Run
==========================  ========  ========  =============================================
CPU s a conversion          6.80      7.09      tt: the transfer run, ss: the pilot
TDC power (mW)              1.11      1.02      same runs
==========================  ========  ========  =============================================

The TDC holds 242 MOS devices and 1 cap_cmim in the flash, 281 MOS and 4 cap_cmim in the fine stage, and 84 MOS
in the PFD. Every Newton iteration evaluates every device, so the time scales with the device count. At 7.1 s a
conversion a settling run of 250 conversions takes about 30 minutes of one core, so it does not fit well under
30 minutes. The same pilot with a maximum step of 64 ps instead of 32 ps takes 5.9 s a conversion.

Limits of this first cut
------------------------

* At ss the fine code of intervals above about 1.0 ns (the upper third of the range) settles between 3.07 and
  3.49 ns after ``ref``, inside the logic's sampling window (8 conversions from 0.97 to 1.39 ns at ss). At tt
  only the last tap's conversion does so (3.32 ns, one of 128 in the transfer run). Near the 120 ps lock
  point every code settles by 2 ns.
* A stop within a few ps of a tap leaves that tap's latch between levels, since the latch does not
  regenerate, and the residue edge then comes up to 150 ps late.
* The tap is about 70 ps at tt, not 40: two loaded inverters on SG13G2 do not go faster.

Design notes
------------

Each note gives the failure met while the blocks were designed, its cause and its fix.

Select racing its latch
  The first residue select was an NMOS domino on the latch's internal node with an enable from the stop edge.
  A latch closing on a rising tap left that node between levels, and the select's timing followed the stop.
  The select now reads the latch output through its inverter, in a PMOS domino on the odd taps, two taps on,
  and the only foot is the start line's own reset.

Residue offset off centre
  Faster select branches moved x by 40 ps. The replica node's cap_cmim was trimmed to 3 by 3 um so x spans
  -36 to 35 ps at tt. The p-domino is slow, about 7 ps per fF, which is why the cap needs care.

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
