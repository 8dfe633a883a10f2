Feedback divider, retiming and PFD
==================================

The feedback path turns ck0 (2.5 GHz) into the stop edge of the TDC. ``zq_tspc_div16``
divides ck0 by 16 to ``div16`` (156.25 MHz) and also gives ``tap4`` (625 MHz) to the band
counter. ``zq_retime`` re-samples ``div16`` on ck0 and again half a ck period later on
ck180, and puts one of the two edges on ``fb``, so the divider delay and its jitter drop
out of the loop. ``zq_tdc_pfd`` compares ``ref`` and ``fb`` with two kit flip-flops and
tells the logic the direction when the interval is outside the flash range.

Divider
-------

A TSPC toggle stage on ck makes q1 (1.25 GHz). A second TSPC toggle on q1 gives ``tap4``,
and a four-flop C2MOS Johnson counter clocked by q1 and qb1 divides q1 by 8 to
``div16`` with a 50 % duty cycle. The rising ``div16`` edge is four gates after the ck
edge: qb1, q1, the last Johnson slave and the ``div16`` driver. Only the first toggle
stage and the synchronizer load the ck pin.

The restart is synchronous. Two C2MOS flops on ck sample ``rstn``, and the second one
drives the reset line itself, so the release comes one NMOS stack after a rising ck edge,
early in the ck high phase at every corner. While reset is asserted, the first toggle
stage holds its precharged node low, so q1 stays low, the Johnson slaves stay shut, and
one device per Johnson output sets the state that keeps ``div16`` low. After the release,
``div16`` rises on the third rising ck0 edge, where the first edge is the one that takes
``rstn`` high. Note that ``rstn`` can land on either side of an edge. At ss an ``rstn``
that rose 98 ps before a ck0 edge was taken by the next edge, one cycle later.

===========  ========  ==================================================
Port         Dir       Use
===========  ========  ==================================================
``ck``       in        ck0 from its lane buffer
``rstn``     in        restart from the logic through a kit buffer, any phase
``div16``    out       156.25 MHz to ``d`` of ``zq_retime``
``tap4``     out       625 MHz to the band counter (one kit flop clock)
===========  ========  ==================================================

Retiming
--------

Each flop is a master of transmission gates followed by static gate drivers and an output
stage on ``fb``. The ck0 master is open while ck0 is low and passes ``d`` to the drivers
of a tristate stage that drives ``fb`` while ck0 is high. The ck180 master is open while
ck0 is high and re-samples the held state of the ck0 master (never ``d`` itself), and its
stage drives ``fb`` while ck180 is high. The two stages have their PMOS and NMOS gates
driven apart, so a disabled stage has both devices off and the clock reaches ``fb``
through one stage. A weak keeper holds ``fb`` in the half cycle that no stage drives it.
Both masters, drivers and stages mirror each other with the clocks swapped, so the second
edge lags the first by half a ck period and ck0 and ck180 carry the same load.

``sel`` is retimed by four flops on alternating clocks (``sa`` on ck0, ``sb`` on ck180,
``sc`` on ck0, ``sd`` on ck180). The ck180 stage is enabled by ``sc`` in a ck0 high phase
and the ck0 stage is disabled by ``sb`` and ``sd`` in a ck0 low phase, each while the
stage it gates is shut. On a rise of ``sel`` the ck180 stage takes over before the ck0
stage lets go, and on a fall the order is reversed, so ``fb`` is always driven by a stage
that holds the same level and no edge is ever cut short. The new edge position applies
about two ck cycles after ``sel`` changes. While ``rstn`` is low both pull-ups are off and
a small clamp holds ``fb`` low.

===========  ========  ==================================================
Port         Dir       Use
===========  ========  ==================================================
``ck0``      in        ck0, rising edge launches the first edge
``ck180``    in        ck180, rising edge launches the second edge
``d``        in        ``div16``
``rstn``     in        clears ``fb`` to low
``sel``      in        0 selects the ck0 edge, 1 the ck180 edge, any phase
``fb``       out       stop edge to ``zq_tdc`` (about 20 fF and two inverter inputs)
===========  ========  ==================================================

PFD
---

Two ``sg13g2_dfrbp_1`` flops with D tied high are clocked by ``ref`` and ``fb``. A NAND
of both Q outputs, stretched by two inverters, resets them. The kit flop needs about
300 ps from RESET_B to Q while its clock is high, so ``up`` and ``dn`` are taken from Q_N
through a NOR with the inverted NAND output, which rises one gate before RESET_B falls.
Their pulses end two gates after the later edge, so each pulse is the interval plus a
short reset pulse, while the flops finish their reset behind them. ``up`` and ``dn`` feed nothing but the logic.

Sample ``up`` and ``dn`` on the falling ``ref`` edge, 3.2 ns after the conversion's
reference edge. Normal conversions end within a few hundred picoseconds, so both read 0.

==========  ==========  ===========================================================
``up``      ``dn``      Meaning at the falling ``ref`` edge
==========  ==========  ===========================================================
0           0           ``fb`` arrived within the first half of the period. A
                        saturated flash then means ``fb`` is late by less than
                        Tref/2.
1           0           no ``fb`` edge yet, ``fb`` is more than Tref/2 late, which
                        is the same as early on the next reference edge, or the
                        DCO is far too slow
0           1           a second ``fb`` edge within the first half, the DCO is
                        more than twice too fast
==========  ==========  ===========================================================

Results
-------

Each figure comes from the bench named in its row, run by
``python3 scripts/zqspice.py benches/BENCH.sp --corner CORNER`` on the schematic with
estimated wire loads (ss is 1.14 V and 125 C, ff 1.26 V and -40 C). The benches load
``div16`` with ``zq_retime``, ``tap4`` with one kit flop, ``fb`` with 20 fF and two kit
inverters, and ``up`` and ``dn`` with a kit buffer each. Clocks come through 100 ohm from
30 ps edges at 2.5 GHz, and ``rstn`` and ``sel`` through kit buffers.

================  ==============================  ========  ========  ========  ======================
Bench             Figure                          tt        ss        ff        Target
================  ==============================  ========  ========  ========  ======================
zq_tspc_div16.sp  ``div16_ck2q_ps``               136       188       103       < 250 at ss
zq_tspc_div16.sp  ``div16_ck2q_fall_ps``          160       236       118
zq_tspc_div16.sp  ``div16_first_edge_ps``         138       201       103
zq_tspc_div16.sp  ``div16_restart_cycles``        3         3         3         same at every corner
zq_tspc_div16.sp  ``div16_restart_cycles_late``   3         4         3
zq_tspc_div16.sp  ``div16_restart_setup_ps``      125       98        143
zq_tspc_div16.sp  ``div16_works_2p2ghz``          1         1         1         1
zq_tspc_div16.sp  ``div16_works_2p9ghz``          1         1         1         1
zq_tspc_div16.sp  ``div16_fmax_ghz``              4.5       2.9       4.5       > 2.9
zq_tspc_div16.sp  ``div16_duty_pct``              50.4      50.7      50.2
zq_tspc_div16.sp  ``div16_first_period_err_pct``  -0.02     -0.19     -0.01
zq_tspc_div16.sp  ``tap4_period_err_pct``         0.27      0.30      0.20
zq_tspc_div16.sp  ``div16_power_mw``              0.225     0.198     0.253     about 1.5
zq_tspc_div16.sp  ``div16_ck_pin_ff``             21.9      20.6      23.0      modest
zq_tspc_div16.sp  ``cpu_s``                       112       114       97
zq_retime.sp      ``retime_ck2q_ps``              53.3      72.0      39.2      < 80 at ss
zq_retime.sp      ``retime_ck2q_fall_ps``         95        132       73
zq_retime.sp      ``retime_step_ps``              200.8     202.1     200.3     200 +- 5
zq_retime.sp      ``retime_step_up_ps``           200.8     202.1     200.3     200 +- 5
zq_retime.sp      ``retime_step_down_ps``         200.7     202.1     200.2     200 +- 5
zq_retime.sp      ``retime_setup_slack_ps``       150       50        215       >= 30
zq_retime.sp      ``retime_hold_slack_ps``        191       248       146       >= 30
zq_retime.sp      ``retime_d_arrival_ps``         135       192       102
zq_retime.sp      ``retime_d_arrival_fall_ps``    160       236       118
zq_retime.sp      ``retime_flop2_margin_ps``      94        55        123
zq_retime.sp      ``retime_fb_rises``             4         4         4         4
zq_retime.sp      ``retime_min_pulse_ns``         2.96      2.94      2.97
zq_retime.sp      ``retime_power_mw``             0.036     0.033     0.040     about 0.5
zq_retime.sp      ``retime_ck0_pin_ff``           34.3      32.8      36.0
zq_retime.sp      ``retime_ck180_pin_ff``         34.8      33.3      36.6
zq_retime.sp      ``retime_pin_mismatch_pct``     -1.6      -1.6      -1.6      within 10
zq_retime.sp      ``cpu_s``                       258       244       272
zq_tdc_pfd.sp     ``pfd_reset_ps``                96        131       74        < 200
zq_tdc_pfd.sp     ``pfd_up_lock_ps``              216       251       194
zq_tdc_pfd.sp     ``pfd_dn_lock_ps``              72        99        58
zq_tdc_pfd.sp     ``pfd_up_late_excess_ps``       99        140       75
zq_tdc_pfd.sp     ``pfd_dn_early_excess_ps``      93        130       70
zq_tdc_pfd.sp     ``pfd_resetb_low_ps``           361       510       261
zq_tdc_pfd.sp     ``pfd_read_errors``             0         0         0         0
zq_tdc_pfd.sp     ``cpu_s``                       25        26        31
================  ==============================  ========  ========  ========  ======================

Read the figures as follows.

* Clock to output runs from the 50 % crossing of the clock pin to that of the output.
  ``div16_ck2q_ps`` is taken on the second ``div16`` period, ``div16_first_edge_ps`` on
  the first edge after the restart.
* The first ``div16`` edge after a restart comes up to 13 ps (ss) later than the steady
  edges, which shortens the first period (``div16_first_period_err_pct``).
  ``tap4_period_err_pct`` is one settled ``tap4`` period, 3 to 5 ps long. The cause of
  that was not run down, and the band counter does not see it.
* ``div16_restart_cycles`` counts ck0 rising edges from ``rstn`` to the first ``div16``
  rise, with ``rstn`` 305 ps (tt) to 280 ps (ss) ahead of the edge that takes it. The
  second run puts ``rstn`` ``div16_restart_setup_ps`` ahead of an edge, and at ss that
  was too close, so the edge after it took ``rstn``.
* The retiming slacks come from moving ck0 and ck180 of ``zq_retime`` against the ck0 of
  the real divider. A move passes while both ``fb`` edges keep their place within 10 %
  of their own clock to output, and the slack is the largest passing move, found in five
  halvings at 8 ps steps to 10 ps (setup) and 11.25 ps (hold). The table's slacks came from
  six halvings at 4 ps steps. In the clean-clone CI run of 963f33d the first five of its six
  moves give the same slacks, except 210 ps of setup at ff.
* Each move runs to 6.3 ns. At ss the ``fb`` fall of a hold move beyond 247.5 ps comes after
  that, so the hold slack at ss is a lower bound.
* Once a frequency of the ``zq_tspc_div16.sp`` sweep has failed, the sweep skips those above
  2.9 GHz, because they can no longer change ``div16_fmax_ghz`` or the two flags.
* ``retime_step_ps`` is the mean of the step after a rise and after a fall of ``sel``,
  each switched close to an ``fb`` edge. ``retime_fb_rises`` counts the rising ``fb`` edges
  in the run and ``retime_min_pulse_ns`` is the shortest pulse, so a cut or extra edge shows
  in either.
* Pin capacitances come from the charge through the 100 ohm clock resistor and include
  2 fF of bench wire. Power is the block's own supply only. The clock pins add
  C V^2 f, about 0.08 mW for the divider and 0.25 mW for both retiming pins at tt, in the
  lane buffers.
* ``pfd_reset_ps`` is the ``up`` width less the interval at 120 ps, and the two excess
  figures repeat it at +600 ps and -300 ps. ``pfd_resetb_low_ps`` is the internal reset,
  which hides no edge in normal operation because both edges come before it.

The large clock pins of ``zq_retime`` are the price of the one-stage output, whose clock
devices are 12u PMOS. Both pins stay within 2 % of each other.

Step run
--------

The loop bench's step run is the settling deck (``benches/loop_settle.sp``) built with the logic in
tracking from reset (``START_GEAR = 2``), the fine preset on the fitted line's 5.0 GHz code and the first
divided edge at the estimated lock interval, so it needs no acquisition. It runs 24 cycles in tracking, takes
a 50 ps reference step at reference edge 40 (counted from 0) and runs 24 cycles past it, 65 cycles in all. The
deck switches from one pulse train to the other (``jump`` and ``tjump``) 1.5 ns before that edge, while both
are low. The step run goes beside the settling run, which now ends at cycle 228, ten cycles after the latest
lock (ff, gear shift at cycle 74), and with the whole-deck run under ``nice`` so that the settling run keeps
a core to itself. Before this split the step came at edge 232 of a 257-cycle settling run, whose length set
the longest chain of the sign-off.

The bench measures the response on the waveform, not on the TDC words. ``zq_interval`` gives the
interval from each reference edge to the next ``fb`` edge, and the response is that interval less
its mean over the 16 cycles before the step. The model (``build/bin/zq_model step``) runs the same
preset loop with the fitted oscillator line, the corner's TDC LSB and the same step, and its
interval error is taken the same way. The bench hands the model a parameter file with its own
fine unit, flash tap and corner temperature, and design values for the figures it does not measure
(``MODEL_NOMINAL`` in ``benches/loop.py``). Those only move constant offsets of the interval.

=================== ===========================================================================
Figure              Meaning
=================== ===========================================================================
``step_peak_ps``    Largest change of the interval after the step (about -50 ps)
``step_last_ps``    Mean change over the last 4 of the 24 cycles
``step_error_pct``  Largest difference of the two responses, each a moving average over 4
                    cycles, over the 24 cycles after the step, as a share of the 50 ps step
=================== ===========================================================================

If ``zq_model`` is missing or fails, the bench says so on stderr and prints every other figure, so
only the row that needs ``step_error_pct`` fails.

The first row is the clean-clone CI run of eab5f8d. The next two are ``step_run`` of ``benches/loop.py`` at
0142947, run alone through ``scripts/zqspice.py`` with the fitted lines and bands of the clean-clone CI run of
963f33d and its flash taps as printed, to six digits. The same netlists and fits went in, but the rounded tap
moved the first divided edge by about 0.3 fs (``phase0`` 0.432330305 against 0.432330347 at ss), and that
alone moved the figure at the same placement from 13.7 to 17.7 % at ss and from 9.7 to 9.3 % at ff. The last
row is the step inside the settling runs of the CI run of 963f33d, at edge 232.

============================================== ======== ======== ========
``step_error_pct``                             tt       ss       ff
============================================== ======== ======== ========
step at edge 40, CI run of eab5f8d             18.0     13.7     9.7
step at edge 40, run alone (tap to six digits)          17.7     9.3
step at edge 72, run alone (tap to six digits) 16.5     7.2      22.6
settling run of 963f33d, step at edge 232      16.2     11.6     8.0
============================================== ======== ======== ========

The bench keeps the step at edge 40, the first placement run. The second placement was run to see how far the
figure depends on it, and against the first in the same setup it moved the figure by 10 points down at ss and
13 points up at ff. The 16 cycles before the step
carry the locked wander of the TDC (5 to 12 ps peak to peak in the settling runs), so the baseline and the
24 cycles after the step wander too, and the figure is set as much by the step's place in the wander as by
the loop. The fix belongs with the wander itself, whose cause is traced in the TDC's codes at the lock point.
Until then ``review_step_wander`` on the pending list holds this finding.

Design failures
---------------

Each note names the run that showed the failure. The runs of the earlier netlists are not
kept.

Ripple divider too slow
   A ripple of four TSPC toggle stages put ``div16`` 282 ps after ck0 at tt
   (``zq_tspc_div16.sp`` at tt), past the 250 ps allowed at ss. The counter became one
   toggle stage on ck and a Johnson counter on q1, which needs four gates from ck.

Restart one cycle late at ss
   The synchronizer and a separate reset inverter released reset 270 ps after the ck edge
   at ss, after the falling edge, so the first stage missed its precharge and
   ``div16_restart_cycles`` was 4 (``zq_tspc_div16.sp`` at ss). The second synchronizer
   flop now drives the reset line through its own NMOS stack, which releases 74 ps after
   the edge at ss.

Johnson master too weak at ss
   After the last Johnson slave was widened, its minimum master could not swing the slave
   gates within one q1 low phase, ``s4`` moved a q1 period late and the second ``div16``
   edge fell outside the run (``zq_tspc_div16.sp`` at ss). The master is now 1.5u/2u.

No division at 2.9 GHz at ss
   The rising edge of qb1 needs two gates, so q1 stayed high for 590 ps and low for 100 ps,
   too short for the ``tap4`` stage and the Johnson masters, and ``div16_works_2p9ghz``
   was 0 (``zq_tspc_div16.sp`` at ss). The evaluate pair and the qb1 pull-up were widened
   and the last Johnson master moved to a local q1b, which took load off qb1.

Runt pulses on ``fb``
   In the first retiming flop both slaves shared a node behind a three-device stack. That
   node could not finish its rising transition within half a ck period, so
   ``retime_fb_rises`` was 6 instead of 4 and ``retime_min_pulse_ns`` 0.062
   (``zq_retime.sp`` at tt). The output was rebuilt as two tristate stages with separate
   gate drives.

Clock to output above 80 ps at ss
   A slave followed by a NAND or inverter into ``fb`` gave 81 ps at tt and 117 ps at ss,
   even with wide devices, because the 30 fF of ``fb`` sits behind two stages (a short
   deck of ``zq_retime`` alone with ``d`` from a kit buffer, not kept). A single tristate
   stage with 12u PMOS pairs reaches ``fb`` in one stage.

Output gate driven from a latch
   Holding the output PMOS gate on a transmission gate latch let the rising ``fb`` pull
   the gate up through the device capacitance, and clock to output grew to 91 ps at tt
   (the same short deck). The gates are now driven by static NAND and NOR gates after the
   master. The two stages must have the same drivers, because an inverter on one and a
   NAND on the other had moved ``retime_step_ps`` to 208.8 (``zq_retime.sp`` at tt).

Second edge one cycle late
   With an inner slave, a master and a NAND in series, the ck180 gate drive settled only
   at the ck180 edge and ``retime_step_ps`` was 594 (``zq_retime.sp`` at tt). The ck180
   master now re-samples the held ck0 master directly, and its gate drive settles 94 ps
   before its edge at tt.

Setup lost at ss
   With ``d`` inverted and gated before the master, four gates and a transmission gate
   stood between ``d`` and ``fb``, and ``retime_step_ps`` came out at -197 because the ck0
   flop took ``d`` one cycle late (``zq_retime.sp`` at ss). The master gate now takes ``d``
   directly, which leaves one driver and the output stage behind it. Charge sharing with
   the master moves the falling ``div16`` edge from 224 ps to 236 ps at ss.

Reset pulse of the kit flops
   With ``up`` and ``dn`` taken from Q, ``pfd_reset_ps`` was 414 at tt (``zq_tdc_pfd.sp``
   at tt), because the kit flop clears Q slowly while its clock is high. Gating the
   outputs with the reset brought it to 96 ps at tt and 131 ps at ss.
