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
       and the TDC bench with ``sel`` toggling at every corner. Not built yet: both come with the sequencer
       and ``zq_tdc_norm``. The loop runs now use the design-nominal TDC gain, as acquisition will.
   * - R2
     - Both retiming flops sampled the TSPC output, whose arrival straddles the ck180 edge, so the second edge
       led at ff, lagged at ss and was metastable near tt. A ``sel`` from the reference domain truncated the
       stop edge.
     - blocks lock
     - The ck180 flop re-samples the ck0 flop half a period later, and ``sel`` is retimed inside
       ``zq_retime``.
     - ``benches/zq_retime.sp`` in the ``blocks`` run at every corner: second edge minus first within
       200 ps plus or minus 5 ps, with setup and hold slack printed. The crossings of the corner ranges are
       not run yet.
   * - R3
     - Each first-order shaped TDC sample carries up to two tap delays of error, so raw samples never stayed
       inside a 15 ps window for 128 cycles and lock was never declared.
     - blocks lock
     - The lock window applies to a 16-sample average. Loss of lock stays on raw samples at 100 ps.
     - The ``loop`` settling run judges lock on the 16-sample average of the TDC phase error. The lock
       detector's own logic-bench case comes with ``zq_lock_detect`` (not built yet).
   * - R4
     - A one-sided binary search left up to one band step (37 MHz) of residual, beyond the fine range of
       24 MHz, so the loop slipped and the restarted search returned the same band.
     - blocks lock
     - The nearer neighbouring band is chosen from the phase drift after a divider restart, the fine range is
       64 MHz, a clamped fine code moves the band, and failure of both neighbours sets the error bit.
     - The ``dco_overlap`` row of the ``blocks`` run measures the fine range against the band step at every
       corner. Model cold starts with the band table shifted and the logic-bench cases come with
       ``zq_band_search`` (not built yet).
   * - R5
     - With no divider restart the start phase is random, and acquisition from a 20 MHz residual took up to
       19 us, so lock came after the 20 us limit.
     - fails a row
     - A synchronous restart of the TSPC divider and the retiming flops, released just after a reference edge.
     - ``benches/zq_tspc_div16.sp`` measures the fixed number of ck0 cycles from restart to the first output
       edge. The model's cold start with the start phase swept comes with the model (not built yet).
   * - R6
     - With the first tracking gains and a tail at ground, the DCO's pushing alone gave 13.7 to 15.1 ps pp of
       supply-induced jitter, and kit retiming flops added 4.9 ps pp.
     - fails a row
     - A top-fed tail for pushing of at most 30 MHz/V, DCO gain normalization, tracking gains of 7/128 and
       2^-14, and custom retiming flops.
     - The ``dco_pushing`` row of the ``blocks`` run at every corner. The model's supply-jitter sweep comes
       with the model (not built yet).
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
     - The model's jitter by source (not built yet).
   * - R11
     - Loading the proportional-gain difference into the integrator at the gear shift swung the phase to
       about 1.5 times its value.
     - costs margin
     - The shift waits until the averaged error has stayed within 15 ps for 32 cycles, and the tuning word
       does not jump.
     - The loop filter's RTL test checks that the word does not jump at the shift, and the ``loop`` settling
       run shifts under that rule. The logic-bench excursion case comes with the logic bench (not built yet).

Second review
-------------

A second reading of the plan and the specification found five more cases, again by reading and small
calculations. Four concern parts that are not built yet. Their rules are written below, so that each part is
built to them, and each case stands in ``signoff/pending`` until its test exists.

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
     - Model and logic-bench cold starts with the counter phase and the middle band swept. Not built yet:
       comes with ``zq_band_search``.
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
       this DCO and stays open. The band rule comes with ``zq_sequencer`` (not built yet).
   * - S3
     - The fine stage is never drawn, yet the TDC's in-band row could pass on the schematic, so parasitics
       of the time-register capacitors and mismatch between the channels' wiring are never seen.
     - fails a row
     - The fine stage gets its own configuration of kind analog, with DRC, LVS and a layout fault, and its
       extracted netlist is used in ``blocks`` and ``loop``.
     - Not built yet: the drawn fine stage stands in the pending list until that configuration passes.
   * - S4
     - The TDC gain is normalized once at start-up. A chip that starts hot at low supply and cools at high
       supply speeds its taps by 20 % or more, so the loop bandwidth rises past 2.0 MHz while every corner of
       the sign-off, which normalizes and measures at one condition, still passes.
     - fails a row
     - In tracking, the ck180 edge is sampled now and then, kept out of the filter, and used to update the TDC
       gain slowly.
     - A model case that drifts between the extremes after lock. Not built yet: comes with ``zq_tdc_norm``
       and the model.
   * - S5
     - DCO gain normalization steps the fine code by 8 units in blocks of 16 cycles, which moves the interval
       by 164 ps a block. From a 120 ps lock point the interval reaches -44 ps, below the flash range, and the
       measured gain is off by more than the 5 % that the loop budget allows.
     - fails a row
     - Blocks of 8 cycles for the DCO gain, with the pattern repeated to keep the averaging, so the excursion
       is 82 ps and no sample saturates.
     - A logic-bench check that no sample saturates. Not built yet: comes with ``zq_dco_norm``.
