Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and were given only the
requirements and the plan. They worked concrete cases through it by reading and small calculations, with no
circuit simulation, and reported only faults that they could show. Every fault below was fixed in the plan
before the blocks were designed. The last column names the test or run that covers the case. Where that test
belongs to a part that is not built yet, the row says so, and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Gain normalization ran before acquisition. After band search the DCO is up to 22 MHz off with a random
       divider phase, the interval leaves the 480 ps flash within about 37 cycles, and the fitted gain comes
       out of the 0.5 to 2 window, which stops the loop with the sticky error.
     - blocks lock
     - Band search, then acquisition with the design-nominal TDC gain, then normalization with the codes frozen
       and the dither running, edges alternated in ABBA blocks of 16 and the step fitted with a drift term.
     - Logic-bench cold starts with band residuals of 0, 10 and 22 MHz either way and the start phase swept,
       which run the band search, acquisition and both normalizations (``cold-CORNER-qN-sM``), and
       ``cal-tdc-gain-high``. On transistors, the ``loop`` bench's normalization run toggles ``sel`` in the
       module's ABBA blocks and feeds the RTL of ``zq_tdc_norm``.
   * - R2
     - Both retiming flops sampled the TSPC output, whose arrival straddles the ck180 edge, so the second edge
       led at ff, lagged at ss and was metastable near tt. A ``sel`` from the reference domain truncated the
       stop edge.
     - blocks lock
     - The ck180 flop re-samples the ck0 flop half a period later, and ``sel`` is retimed inside
       ``zq_retime``.
     - ``benches/zq_retime.sp`` in the ``blocks`` run at every corner: second edge minus first within
       200 ps plus or minus 5 ps, with setup and hold slack printed. ``make crossings`` runs the same deck at
       the four crossings of the corner ranges (``runs/crossings.txt``).
   * - R3
     - Each first-order shaped TDC sample carries up to two tap delays of error, so raw samples never stayed
       inside a 15 ps window for 128 cycles and lock was never declared.
     - blocks lock
     - The lock window applies to a 16-sample average. Loss of lock stays on raw samples at 100 ps.
     - The ``loop`` settling run judges lock on the 16-sample average of the TDC phase error. Logic-bench
       cases ``lock-window-30ps-*`` and ``lock-window-54ps-*`` feed the lock detector the shaped word.
   * - R4
     - A one-sided binary search left up to one band step (37 MHz) of residual, beyond the fine range of
       24 MHz, so the loop slipped and the restarted search returned the same band.
     - blocks lock
     - The nearer neighbouring band is chosen from the phase drift after a divider restart, the fine range is
       64 MHz, a clamped fine code moves the band, and failure of both neighbours sets the error bit.
     - The ``dco_overlap`` row of the ``blocks`` run measures the fine range against the band step at every
       corner. Logic-bench cold starts with the band table shifted in quarter steps
       (``cold-*``), the target at 0.9 of a step (``cold-tt-step0.9``) and a fine range below the step
       (``cal-bands-unreachable``), which must set the error bit.
   * - R5
     - With no divider restart the start phase is random, and acquisition from a 20 MHz residual took up to
       19 us, so lock came after the 20 us limit.
     - fails a row
     - A synchronous restart of the TSPC divider and the retiming flops, released just after a reference edge.
     - ``benches/zq_tspc_div16.sp`` measures the fixed number of ck0 cycles from restart to the first output
       edge. ``lock_us`` in ``model``, and the logic-bench cold starts with the start phase swept.
   * - R6
     - With the first tracking gains and a tail at ground, the DCO's pushing alone gave 13.7 to 15.1 ps pp of
       supply-induced jitter, and kit retiming flops added 4.9 ps pp.
     - fails a row
     - A top-fed tail for pushing of at most 30 MHz/V, DCO gain normalization, tracking gains of 7/128 and
       2^-14, and custom retiming flops.
     - The ``dco_pushing`` row of the ``blocks`` run at every corner. The model's supply-jitter sweep over
       four paths with the loop gain 10 % low (``sj_ps_pp``, and ``sj_44mhz_per_v_ps_pp`` with 44 MHz/V
       forced, in ``model``). At 44 MHz/V the sum is 15.9 to 19.6 ps pp, past the row, and the feedback path
       with the TDC takes more than its 1.0 ps pp (``review_supply_feedback_budget``).
   * - R7
     - With the centre tap at the supply, each tank node peaked at 1.69 to 1.93 V at ff, across varactor
       oxide, an off bank switch and the pair's drain junction.
     - fails a row
     - A PMOS current source feeds the centre tap, so the tank sits near the pair's gate-source voltage.
     - The ``dco_stress`` row of the ``blocks`` run: fine bits all 0 and all 1 at both coarse ends, every
       terminal pair of the DCO and the divider's input devices, at every corner.
   * - R8
     - A TDC of kit flip-flops costs 13 s a conversion, so the ramp and settling runs needed about 18 CPU-hours
       a sign-off, far past CI's time.
     - blocks CI
     - Compact custom sampling latches, a pilot before any run is sized, the settling run beside the
       ten-cycle run, and long sweeps as recorded make targets.
     - The pilot's CPU rates in the design notes. Every bench prints its CPU seconds.
   * - R9
     - ck0 also drove the TSPC divider and the retiming flop, up to 20 fF more than the other phases, which
       costs up to 1.5 degrees of quadrature error that a lanes-only deck never sees.
     - costs margin
     - ck180 drives the second retiming flop, and ck90 and ck270 carry copies of the feedback cells held in
       reset, so every phase sees one divider clock pin and one retiming clock pin.
     - The ``quadrature`` deck with the feedback-path loads, at every corner and over 30 mismatch samples.
   * - R10
     - The first-order shaped quantization error of a 52 ps step passes the loop at up to 0.73 ps rms, which
       the jitter budget left out.
     - costs margin
     - A budget line of 0.60 ps, for a total of 0.78 ps.
     - ``rj_ps`` by source in ``model``.
   * - R11
     - Loading the proportional-gain difference into the integrator at the gear shift swung the phase to
       about 1.5 times its value.
     - costs margin
     - The shift waits until the averaged error has stayed within 15 ps for 32 cycles, and the tuning word
       does not jump.
     - The loop filter's RTL test checks that the integrator takes the gain difference times the 16-sample
       mean error at the shift and that the word moves by no more than in an acquisition cycle, and the
       ``loop`` settling run shifts under that rule. Logic-bench cases ``gear-shift-s1`` to ``gear-shift-s3``,
       of which ``gear-shift-s2`` is a listed miss (10.1 ps averaged error after the shift, 8.4 ps before).

Second review
-------------

A second reading of the plan and the specification found five more cases, again by reading and small
calculations. Their rules are written below, and each part was built to them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix or rule
     - Test or run
   * - S1
     - The band search starts with windows of about 11 cycles. At tt the middle band near 5.07 GHz gives
       44.6 periods of ``tap4`` in 11 cycles, which reads 44 or 45 against a target of 44, so a third of the
       starts take the wrong half. The search then ends 70 MHz from 5.0 GHz, beyond the fine range, and both
       neighbours fail with the sticky error although a good band exists.
     - blocks lock
     - Every step of the search counts 180 cycles. The search grows by about 3.5 us and lock stays within
       20 us.
     - Logic-bench cold starts with the counter phase and the band table swept (``cold-*``).
   * - S2
     - A chip that locks half a band from the fine centre and then warms up drifts the fine code to its clamp.
       The clamp rule then moves the band, but recentring removes more than a band step, and the 6 MHz
       left over in the tracking gear needs a phase error of about 130 ps, which decays over about 900
       cycles and declares loss of lock.
     - blocks lock
     - The fine range must hold one band over the whole temperature and supply drift, and the band may change
       only in acquisition, never in tracking.
     - A fixed-band sweep of the DCO at tt (band 17, 32 fine units, the divider as load) gave 5.0239 GHz at
       -40 C and 4.9808 GHz at 125 C (``benches/zq_dco.sp`` with ``--temp -40`` and ``--temp 125``). That
       drift of 43 MHz is more than the 32 MHz on either side of the fine centre, so the case still holds for
       this DCO and stays open. The band now changes in either gear by the rule of L5, and the logic-bench cases ``drift-*``
       follow that drift with no loss of lock.
   * - S3
     - The fine stage is never drawn, yet the TDC's in-band row could pass on the schematic, so parasitics
       of the time-register capacitors and mismatch between the channels' wiring are never seen.
     - fails a row
     - The fine stage gets its own configuration of kind analog, with DRC, LVS and a layout fault, and its
       extracted netlist is used in ``tdc``, ``model`` and ``loop``.
     - ``signoff run signoff/zq_tdc_fine.toml``: DRC, LVS and extraction of ``layout/zq_tdc_fine.tcl``, the row
       ``fine_jitter`` from the ``fine`` bench on the extracted stage, and the fault ``fine_cap_via`` caught by
       LVS (clean-clone CI run of da6ddf0). The two channels' capacitor nodes carry 56.0 and 56.1 fF (x cells)
       and 46.5 and 46.8 fF (error cells) of wiring. Open: ``signoff/zarquad.toml`` still simulates the
       pre-layout revision, because the loop at ss did not hold lock on the extracted stage (signoff sim of
       ``loop`` at ss at 3c980ff, ``zq_tdc_fine_in_loop`` in ``signoff/pending``).
   * - S4
     - The TDC gain is normalized once at start-up. A chip that starts hot at low supply and cools at high
       supply speeds its taps by 20 % or more, so the loop bandwidth rises past 2.0 MHz while every corner of
       the sign-off, which normalizes and measures at one condition, still passes.
     - fails a row
     - In tracking, the ck180 edge is sampled now and then, kept out of the filter, and used to update the TDC
       gain slowly.
     - Logic-bench cases ``tap-drift-+20%``, ``tap-drift--20%`` (a listed miss: the gain lags and ends
       5.7 % high) and ``tap-hold-*`` (``tap-hold-ss`` a listed miss: the gain ends 3.3 % low with the tap
       held).
   * - S5
     - DCO gain normalization steps the fine code by 8 units in blocks of 16 cycles, which moves the interval
       by 164 ps a block. From a 120 ps lock point the interval reaches -44 ps, below the flash range, and the
       measured gain is off by more than the 5 % that the loop budget allows.
     - fails a row
     - Blocks of 8 cycles for the DCO gain, with the pattern repeated to keep the averaging, so the excursion
       is 82 ps and no sample saturates.
     - Logic-bench cases ``dco-norm-tt``, ``dco-norm-ss`` and ``dco-norm-ff``, with no saturated sample.

Review of the first loop
------------------------

The first loop locked on transistors at tt and ss. Its netlists, benches, notes and logs were read against the
plan, and a reviewer who had no part in the revision then read the revised plan. Each case below was fixed in the
plan, and the last column names the test or run that now covers it, or says what is still open. Case D1 was found
while the model was built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - Offsets of the phase buffer's input pair and a 200 ps chain gave 1.5 to 12.4 degrees of quadrature error
       under mismatch.
     - fails a row
     - AC coupling into resistive-feedback self-biased inverters and a chain of at most 100 ps at ss.
     - The ``quadrature`` row (30 samples at tt) and ``quadrature_corners``. Open: two self-biased designs were
       simulated, and the better one (mean plus 3 sigma of 7.45 degrees) missed ``quadrature_corners`` at ss,
       so the first-cut buffer stays and the row stands in ``signoff/pending``.
   * - L2
     - At ss the fine codes of long intervals settled after the logic samples them, latches near a tap did not
       regenerate, and the end tap read 21 ps off.
     - fails a row
     - Regenerative flash latches, dummy taps, codes settled 300 ps before sampling, one continuous ramp.
     - ``tdc_settle_margin_ps`` and ``tdc_inband_ps`` in ``tdc`` at every corner, from one 256-conversion ramp
       over the whole flash range: 4.76, 16.54 and 3.37 ps in band and a settle margin of 566, -525 and
       1299 ps at tt, ss and ff on the pre-layout fine stage, with tap 0's dummy select at half width (clean-clone
       CI run of da6ddf0). That dummy is not kept, because the loop then missed its lock window at ss and ff. On the drawn stage at ss a 128-conversion ramp gave 28.3 ps and -667 ps (signoff sim
       of ``tdc`` at a901a03). Open: both rows stand in ``signoff/pending``, the margin at ss is met only up to
       about a 1.0 ns interval, and the full margin needs the fine codes sampled on the next rising reference
       edge (``review_tdc_late_codes``).
   * - L3
     - At ff the whole transistor deck stopped as seven fine bits fell together and a bit node undershot to
       -0.18 V.
     - blocks lock
     - 100 kohm of kit resistor on every fine and dither bit at the bank's edge.
     - The ``lock`` row: the ``loop`` bench printed ``locked = 1`` at tt, ss and ff at 6e21ea4, and again
       with the later tracking gains once the gear shift handed over the mean error and the reference step
       moved to cycle 232 (9be9880 at tt and ff, 7e28070 at ss).
   * - L4
     - CI took 69 to 73 minutes before the model, logic bench, flow, extracted stage and faults were added.
     - blocks CI
     - A CPU table from measured rates, short benches for faults, long sweeps as make targets.
     - ``blocks`` and ``loop`` print their CPU seconds; the clean-clone CI run is timed at each landing.
       ``blocks`` now starts the TDC ramp first and the other runs by priority, and runs the DCO at 4 ps, so a
       corner takes about 25 minutes of wall time on its own, but about 41 minutes in the clean-clone CI run
       of bf84936, which took 90 minutes 41 seconds in all. With the quadrature deck at a 4 ps step the
       clean-clone CI run of 07fadc8 took 84 minutes 30 seconds. The model's circuit fault now runs through
       ``model`` alone (N3).
   * - L5
     - A band drifts 43 MHz over temperature, more than the fine range holds either way.
     - blocks lock
     - A clamped fine code moves the band in either gear, the integrator moves by the kept band step and the
       acquisition gear holds for 64 cycles.
     - Logic-bench cases ``drift-tt``, ``drift-ss`` and ``drift-ff`` (-40 to 125 C and back, band changes, no
       loss of lock, worst excursion printed).
   * - L6
     - Five band-search windows of 180 cycles and the band-step measurement lengthen lock toward the limit.
     - costs margin
     - Band steps from drift measurements, no band stepped in calibration, 15.8 us budget.
     - ``lock_us`` in ``model`` at every corner, and the logic-bench cold starts. The RTL bench's nominal cold
       start takes 15.56 us since the gear shift hands over the mean error.
   * - L7
     - A CMOS chain moves about 170 fs/mV with its supply, beyond a 50 fs/mV budget.
     - costs margin
     - A budget of 200 fs/mV.
     - ``divbuf_delay_push_fs_per_mv`` from ``benches/zq_cml_div2_supply.sp`` in ``model``, fed to
       ``sj_ps_pp``.
   * - L8
     - No bench computes the logic's power, so the power row cannot be judged.
     - fails a row
     - ``blocks`` synthesises the logic and takes its power from OpenSTA.
     - The ``power`` row: ``blocks`` replays a locked model run on its own synthesis of the logic in Icarus
       and reads the power from OpenSTA, 33.3 mW of logic and 52.6 mW in all at tt (``signoff sim`` of
       ``blocks`` at 1839362). The logic's share is past the plan's 5 mW (``review_logic_size``).
   * - L9
     - The reference's CML output follows the supply by 133 %/V at ss, its cascode in triode.
     - costs margin
     - Headroom for that output.
     - ``iref_cml_push_pct_per_v`` in ``blocks`` (``benches/zq_iref.sp``). The divider's bias input is now its
       tail replica, 0.73 V at ss, and the clock gates rest on a copy of the replica current through a resistor,
       so the output moves 8.2, 18.4 and 6.4 %/V at tt, ss and ff. ``benches/zq_cml_div2_supply.sp`` gives the
       divider's delay pushing with the real reference.
   * - L10
     - The locked TDC word idles at plus and minus one LSB, so the tuning word swung 3 units at fref/2.
     - costs margin
     - A first-order low-pass ahead of the proportional path, lambda 1/2 in tracking, chosen in the model.
     - ``tone_fref2_dbc`` and ``dj_fref2_ps_pp`` in ``model``, and ``settle_word_swing_units`` and
       ``settle_tone_units`` in ``loop``.
   * - M1
     - Stepping the band to both neighbours in calibration needs more fine range than the bank has.
     - blocks lock
     - No band is stepped in calibration, the steps come from frozen-code drifts.
     - Logic-bench cases ``offset+12``, ``offset-12`` and both with the unit 15 % low.
   * - M2
     - The buffer and divider budgets added up to more than the quadrature row.
     - fails a row
     - The buffer at most 0.25 ps rms a phase, the divider at most 0.5 degrees nominal.
     - The ``quadrature`` rows. Open with L1.
   * - M3
     - A band move or a large residual in acquisition drives the interval below the flash.
     - blocks lock
     - The integrator starts from the residual that the drift measured.
     - Logic-bench cases ``residual-*``. The tt and ff cases at 0.4 of a step saturate the TDC 7 to 12 times
       while the interval comes down from above the flash after the restart; they are listed misses.
   * - M4
     - A ramp split into runs adds unshaped error at every seam.
     - costs margin
     - One continuous ramp a corner.
     - ``tdc_inband_ps`` in ``tdc`` from one continuous run of 256 conversions over the whole flash range
       (clean-clone CI run of da6ddf0), and ``make tdc-ramp`` for 1,024 conversions.
   * - D1
     - Dropping the ck180 probe sample from the filter left the next sample's share of the fine stage's carried
       error unshaped, which raised the model's quantization jitter to 2.0 ps at ss and its peaking to 0.8 dB.
     - fails a row
     - The probe sample reaches the filter less the 200 ps step at the present gain, probes come every 32 to 39
       cycles, and the tracking gain is 25/512.
     - ``rj_ps`` and ``peaking_db`` in ``model``, and logic-bench cases ``tap-hold-*`` and ``tap-drift-*``.

Review of the logic, the model and the corners
----------------------------------------------

The landed logic, model and corners were read against the plan, with a clean-clone CI run and its loop traces,
and a reviewer who had no part in the revision then read the revised plan. The cases below are the ones that the
split of the benches and the model's TDC mend, and N2 and P4 (the loop at its calibrated gains, the
normalization's own gain), which the loop bench took up with the drawn fine stage. N1 (the quadrature error's
sources) is still open and stands in ``signoff/pending`` under ``zarquad:spec:quadrature``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - N2
     - The loop decks built the logic with the design-nominal TDC LSB and fine unit, so the transistor loops ran
       at 0.72 of the designed loop gain at ss and 1.30 at ff, a loop the chip never runs.
     - blocks lock
     - ``loop`` builds the logic with the registers that ``zq_tdc_norm`` and ``zq_dco_norm`` load, computed by
       their own RTL in an Icarus bench from a TDC run inside the bench (the drawn stage, extracted) and the
       fitted fine unit. The settling, step and whole-deck runs and the model of the step use them.
     - ``gain_tdc_reg``, ``gain_dco_reg`` and ``gain_loop_ratio`` beside ``locked`` in ``loop`` at every corner,
       and ``tests/bench/test_gains.py``. In the clean-clone CI run of 79087de the registers put the loop gain at 1.00
       of the design at every corner, where the nominal ones gave 0.99, 0.62 and 1.54 of it (drawn stage), and no
       settling run held its lock window (``zarquad:spec:lock``).
   * - P4
     - A TDC gain taken from the flash tap is not the gain the normalization sets (3.4 % apart at ss).
     - blocks lock
     - The normalization's arithmetic runs on the words of the bench's own TDC run, held at the lock point that a
       short ramp finds, since the drawn stage holds one word over a span of intervals.
     - ``gain_tdc_lsb_ps`` beside ``gain_flash_tap_lsb_ps`` and ``gain_flash_error_pct`` in ``loop`` at every
       corner. In the clean-clone CI run of 79087de the normalization set 33.80, 53.33 and 24.74 ps at tt, ss and
       ff, 5.7 % below, 8.0 % above and 9.8 % below the flash tap's half.
   * - N3
     - The model rows sat behind the longest bench, so the model's circuit fault, which reruns its row at every
       corner, could not be afforded.
     - blocks a fault
     - Three benches of one job each: ``blocks`` for the block rows and the analog power, ``tdc`` for the ramp,
       and ``model`` for the decks that the model reads and then the model.
     - The fault ``model_dco_tail_length`` (the DCO's centre-tap source at the minimum length) through ``model``
       on ``supply_jitter``, caught in the clean-clone CI run of 963f33d. Every bench prints ``cpu_s`` and
       ``wall_s``.
   * - N4
     - The random-jitter row rested on a typed estimate of the divider and buffer jitter.
     - costs margin
     - ``.noise`` of the CML divider and of each buffer stage at the ck0 edge's bias points, over the edge
       current and window of a transient at the same loads (``benches/zq_divbuf_edges.sp`` and
       ``benches/zq_divbuf_noise.sp``).
     - ``divbuf_jitter_fs`` and ``model_estimated_figures = 0`` in ``model`` at every corner. A missing
       parameter stops the bench (``tests/bench/test_model_params.py``).
   * - N5
     - The model's TDC was ideal, while the transistor TDC in the closed loop idles with wander of several ps.
     - fails a row
     - The model's TDC is the measured transfer of one continuous transistor run at the same corner: the flash
       steps that it brackets, and an error-feedback fine stage whose DTC step is the measured tap and whose
       residue offsets are fitted to the run's codes.
     - ``locked_wander_ps_pp`` and ``locked_tone_dbc`` in ``loop`` and ``model``, side by side in the README, and
       ``tdc_fit_code_match_pct`` in ``model``. The fit reproduces about two thirds of the run's words
       (``review_tdc_model_fit``). The mend at the TDC's own cause is open with N2.
   * - P1
     - A transfer measured only around the lock point missed the ck180 point, the band search's drift and loss of
       lock.
     - blocks lock
     - Each edge, ck0 and ck180 in ABBA blocks of 16, ramps from two LSB below the flash's bottom to eight LSB
       above the lock point, and the run's fitted line holds beyond.
     - ``tdc_outside_pct_*`` for every sequencer state and measurement, and ``tdc_lock_window_inside``, in
       ``model``. The search, power-up and restart states lie outside by design, since the interval there
       sweeps the whole period.
   * - P2
     - The split left ``model`` and ``loop`` needing figures that only ``blocks`` made.
     - fails a row
     - ``model`` runs every deck that the model reads, the buffer's and the CML divider's delay pushing among
       them, and ``loop`` keeps design values only for figures that its step does not see.
     - The parameter file names the deck of every figure. The retiming's and the TDC's delay pushing reach
       the model from ``benches/zq_retime.sp`` and ``benches/zq_tdc_flash.sp`` at two supplies, and the
       reference's pushing through the divider's supply deck.
   * - P3
     - The CPU table counted about half of ``loop``, and the whole run overran.
     - blocks CI
     - The settling run is as long as a hold after the latest gear shift seen at ff needs, and the 50 ps step is
       its own run from tracking beside it, both under the settling run's priority. The TDC runs of ``model`` and
       ``loop`` are split into decks side by side, and the ``tdc`` ramp runs niced. Every bench prints its CPU and wall time, and its
       ``minutes`` follow the measured wall time. ``blocks`` and ``model`` are cheaper at the same figures, and
       the quadrature deck runs on KLU. The TDC stays at a 32 ps step, since 64 ps changed 55 of the ramp's 128
       words, and the settling deck on the default solver, since KLU changed a word at cycle 40. The sign-off
       dispatches the benches in the order of their first rows in the locked limits, so ``loop`` starts after
       ``blocks``, ``tdc``, ``model`` and the quadrature runs, not first as the plan asked.
     - The clean-clone CI runs of eab5f8d and 8ac875c: 81 minutes 20 seconds and 69 minutes 30 seconds on 8
       cores, with the loop runs 27.5 and 23.9 minutes into the sign-off. With the drawn stage and the gain runs,
       the run of 2bf9e9d: 86 minutes 21 seconds, with the loop runs 22.6 minutes in.

Review of the drawn fine stage
------------------------------

The drawn fine stage, its TDC ramps and the settling traces of the transistor loop were read at landed head
3226f64, with one schematic run of the whole TDC at ss. The cases below were fixed in the plan and built.
T4 (the locked wander of the transistor loop) and T5 (the bow of about half an LSB that sets the in-band row)
are open and stand in ``signoff/pending`` under ``zarquad:spec:tdc_inband`` and ``review_lock_window_margin``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - The logic sampled the fine codes on the falling reference edge, half a period before they stop being
       valid, so at ss the codes of long intervals were read before they settled (-394 ps on the schematic,
       -667 ps on the drawn stage).
     - blocks lock
     - The thermometer stays on the falling edge. Kit latches in ``zq_tdc`` pass the channel codes while ``ref``
       is low and hold them while it is high, and the decode captures them on the next rising edge, where they
       pick one of three words formed from the thermometer, so the latency stays three cycles.
     - ``tdc_settle_margin_ps`` (each output against its own capture edge) and ``tdc_latch_hold_ps`` in ``tdc``
       at every corner. In the clean-clone CI run of 79087de the least margin was 1,826 and 1,456 ps at tt and
       ss on the drawn stage, and the latches held 221, 314 and 158 ps at tt, ss and ff. At ff the thermometer
       read -799 ps there, because the flash's reset, which now starts 0.68 ns after the falling edge, fell inside
       the tool's late window of 0.8 ns. With the 0.5 ns window of 9781dea the same waveforms give 2,200 ps. The
       RTL tests ``latency_three_cycles_code`` and ``capture_edges``.
   * - T2
     - Every flash latch regenerated and reset through one shared foot, so its reset time and its decision
       depended on the count, and at ss ``therm0`` ended its reset after the next reference edge.
     - fails a row
     - Each latch has its own clocked foot. The release is timed from the line's last stage, 0.7 to 1.3 ns
       after ``ref`` falls, and the residue select's precharge is stronger.
     - ``flash_reset_start_ps``, ``flash_reset_after_rs_ps``, ``flash_reset_end_ps`` and the code thresholds
       ``flash_thr*_ps`` from ``benches/zq_tdc_flash.sp`` in ``blocks`` at every corner. In the clean-clone
       CI run of 79087de every reset started 937, 1,316 and 680 ps after ``ref`` fell and ended 1,457, 1,221 and
       1,626 ps before the next edge at tt, ss and ff, over that deck's ramp. A stop later than about 1.37 ns at
       ss holds the latches and leaves less than 1 ns (``review_flash_release_late_stop``), and the thresholds
       spread 5.3, 3.0 and 9.2 ps (``review_flash_thresholds``).
   * - T3
     - The drawn stage's select, residue and window drivers were sized on the unwired schematic, its release
       came 160 ps late at ss, and its words rose in flat runs of five to ten conversions.
     - blocks lock
     - Drivers sized for the extracted wiring, the trim checked on the extracted stage, and the quantizer's
       decision settled ahead of the DTC taps, which was the cause of the flat runs.
     - ``tdc_release_ns`` against ``tdc_release_schematic_ns``, ``tdc_g_delay_min_ns`` and
       ``tdc_longest_equal_run`` in ``tdc``, and ``fine_jitter`` in ``signoff/zq_tdc_fine.toml``. In the clean-clone
       CI run of 79087de the drawn stage released 1.864 ns after the reference edge at ss against 1.773 ns on its
       schematic (2.099 against 1.821 ns before), the longest run of equal words was 9, 9 and 11 at tt, ss and ff,
       and ``fine_jitter`` read 0.091, 0.183 and 0.047 ps. Some +1 decisions still write the error cell below the
       detector's trip, and at ff the stage then misses a release (``review_fine_error_write``).

