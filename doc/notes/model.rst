Event-driven model
==================

The model runs the loop logic exactly as written in ``rtl/``, Verilated, against behavioural models of the
DCO, the dividers, the retiming flops and the TDC. It steps from one reference edge to the next. Within a
half reference period the DCO codes are constant, so the DCO phase is a straight line and every edge that the
DCO makes (``tap4`` and the retimed ``fb`` edge) is found by solving that line for its phase. The logic sees
the same input and output vectors as in the transistor decks, and it is evaluated at each reference edge and
at each ``tap4`` edge. You build it with ``make model-bin``, which Verilates ``zq_top`` twice, once with
``COLD_START = 1`` (the sequencer from reset) and once with the defaults (presets in acquisition), and links
both into ``build/bin/zq_model``. ``make model-bin RTL_DIR=DIR`` takes the RTL from another folder.

Every random choice (the DCO's start phase, the CML divider's state, the fine stage's power-up error, the
TDC's thermal noise) comes from a generator with a fixed seed, so a run repeats exactly.

Equations
---------

Oscillator
   The band table is a straight line through the measured ends, with one fine unit for every band:

   f = f\ :sub:`min` + 32 u + b s + (n + d - 32) u + k\ :sub:`T` (T - T\ :sub:`corner`) + k\ :sub:`V` dV

   where b is ``coarse``, n the number of set ``fine`` bits, d the dither bit, s the band step, u the fine unit,
   k\ :sub:`T` the drift and k\ :sub:`V` the pushing. The ``step`` command replaces the band table with the loop
   bench's behavioural line f = f\ :sub:`0` + k n.

Dividers and retiming
   ``ck0`` rises at every second DCO cycle, at odd or even cycles as the CML divider happened to start. After
   ``div_rstn`` rises, the first ``ck0`` edge takes the restart, ``div16`` rises on edge
   ``div16_restart_cycles``, and the ck0 retiming flop passes it on the next edge, so the first ``fb`` edge
   comes 2 (``div16_restart_cycles``) DCO cycles after the first ``ck0`` edge and then every 32 cycles. At tt
   that puts the first interval after a restart 1.25 to 1.65 ns after the reference edge, depending on where
   the first ``ck0`` edge falls. With ``sel`` high the edge comes one DCO cycle later plus the measured skew
   (``retime_step_ps`` less 200 ps). A change of ``sel`` applies to edges two ``ck0`` periods after it.
   ``tap4`` toggles every four DCO cycles from the restart, and while ``div_rstn`` is low it stops and ``fb``
   stays low.

TDC
   The interval is measured from the reference edge to the ``fb`` edge, which comes ``retime_ck2q_ps`` after
   its ``ck0`` edge. An ``fb`` edge that came in the half period before the reference edge is still high, so it
   stops the flash at once (all zeros). ``rows`` converts the interval with the transfer that the ``model``
   bench measured on the transistor TDC at the same corner (``scripts/zqtdcmodel.py``). The count c is the
   number of flash steps T\ :sub:`k` at or below the interval x. The residue of channel A or B, whichever owns
   the conversion, is r = x - T\ :sub:`c` - h\ :sub:`A,B` (r = -h at c = 0, and at most h at c = 16). The fine
   stage adds the error of the last conversion and quantizes with thresholds at plus and minus theta:

   v\ :sub:`n` = g r\ :sub:`n` + e\ :sub:`n-1`,  q\ :sub:`n` = sign(v\ :sub:`n`) if abs(v\ :sub:`n`) > theta
   else 0,  e\ :sub:`n` = v\ :sub:`n` - D q\ :sub:`n`

   so the decoded word 2c - 1 + 2q is in half taps. The steps that the run brackets are its measured ones, and
   the others lie on the run's fitted line, T\ :sub:`k` = ``tdc_offset_ps`` + 2 (k - 1) ``tdc_line_lsb_ps``.
   D, theta and both residue offsets are fitted so that the recursion, run on the run's own intervals and
   counts, gives its fine codes; g is 1, since scaling g, theta, D and the error together changes no code. An
   ideal TDC of half tap t\ :sub:`d` is the case T\ :sub:`k` = offset + 2 t\ :sub:`d` (k - 1),
   h = theta = t\ :sub:`d`, D = 2 t\ :sub:`d`, and ``case`` and ``step`` use it when the parameter file has no
   measured transfer. The conversions alternate between channel A and channel B, and the idle channel shows
   ``10``, as in the transistor TDC. ``tdc_noise_ps`` is added to each conversion where a command asks for it
   (every logic bench case does).

   The TDC counts every conversion whose interval lies outside both measured spans (the ck0 conversions of the
   run and its ck180 conversions), and ``rows`` prints that share for each sequencer state of the cold starts
   and for each later measurement. Note that the fit reproduces only part of the run's fine codes
   (``tdc_fit_code_match_pct``), so the model follows the transistor TDC's idle patterns and tones in kind,
   not code by code.

PFD
   At the falling reference edge ``up`` is set when no ``fb`` edge came in the first half period, and ``dn``
   when two came.

Reference
   Ideal edges, moved by the phase steps and tones that a command applies. Its noise enters only the jitter
   estimate, as a floor of -150 dBc/Hz (an assumed crystal source).

Parameters
----------

The model reads one file of ``name = value`` lines (``#`` starts a comment). A figure that the command needs and
that is missing or not a number stops it with a message that names the figure. The ``model`` bench writes the file
from its own run into ``build/run/CORNER/model/params.txt``, with the deck that made each figure beside it. The files ``tests/cases/params_tt.txt``,
``params_ss.txt`` and ``params_ff.txt`` are typed from the blocks and loop runs of commit d4aca0d for the logic
bench.

.. list-table::
   :header-rows: 1

   * - Name
     - Unit
     - Meaning
     - Source
   * - ``dco_fmin_ghz``
     - GHz
     - band 0 at fine code 0
     - ``zq_dco.sp``
   * - ``dco_band_step_mhz``
     - MHz
     - band step, straight line through bands 0 and 31
     - ``zq_dco.sp``
   * - ``dco_fine_unit_mhz``
     - MHz
     - fine unit of the band nearest 5.0 GHz
     - ``zq_dco.sp``
   * - ``dco_push_mhz_per_v``
     - MHz/V
     - pushing
     - ``zq_dco.sp``
   * - ``dco_drift_mhz_per_k``
     - MHz/K
     - drift of the band nearest 5.0 GHz
     - ``zq_dco.sp``, ``zq_dco_isf.sp`` and ``zq_dco_noise.sp``
   * - ``dco_pn_1mhz_dbc_hz``
     - dBc/Hz
     - DCO phase noise at 1 MHz
     - ``zq_dco.sp``, ``zq_dco_isf.sp`` and ``zq_dco_noise.sp``
   * - ``dco_flicker_corner_khz``
     - kHz
     - 1/f\ :sup:`3` corner of the DCO phase noise
     - ``zq_dco.sp``, ``zq_dco_isf.sp`` and ``zq_dco_noise.sp``
   * - ``corner_temp_c``
     - C
     - temperature of the corner
     - the corner table
   * - ``flash_tap_ps``
     - ps
     - flash tap, two TDC LSB
     - ``zq_tdc_flash.sp``
   * - ``tdc_noise_ps``
     - ps rms
     - thermal jitter of one conversion
     - ``zq_tdc_noise.sp``
   * - ``div16_restart_cycles``
     - ck0 edges
     - from the restart to the first ``div16`` edge
     - ``zq_tspc_div16.sp``
   * - ``retime_ck2q_ps``
     - ps
     - retiming flop, ck0 to ``fb``
     - ``zq_retime.sp``
   * - ``tdc_offset_ps``, ``tdc_line_lsb_ps``
     - ps
     - the measured transfer's fitted line, raw word times LSB plus offset
     - ``zq_tdc_model.sp``
   * - ``tdc_thr_K_ps``
     - ps
     - interval at which the flash count reaches K, where the run brackets that step
     - ``zq_tdc_model.sp``
   * - ``tdc_residue_offset_a_ps``, ``tdc_residue_offset_b_ps``, ``tdc_fine_step_ps``, ``tdc_fine_threshold_ps``, ``tdc_fine_gain``
     - ps, ps, ps, ps, 1
     - h of each channel, D, theta and g of the fine stage
     - ``zq_tdc_model.sp``
   * - ``tdc_span_a_low_ps`` to ``tdc_span_b_high_ps``
     - ps
     - intervals covered by the run's ck0 and ck180 conversions
     - ``zq_tdc_model.sp``
   * - ``retime_step_ps``
     - ps
     - ck180 retimed edge less the ck0 edge
     - ``zq_retime.sp``
   * - ``divbuf_delay_push_fs_per_mv``
     - fs/mV
     - delay pushing from the DCO's tank to ``ck0``, divider and buffer biased by the reference
     - ``zq_cml_div2_supply.sp``
   * - ``div_delay_push_fs_per_mv``
     - fs/mV
     - delay pushing of the CML divider alone, for the record
     - ``zq_cml_div2_supply.sp``
   * - ``retime_push_fs_per_mv``
     - fs/mV
     - retiming flop, ck0 to ``fb``, against its own supply
     - ``zq_retime.sp`` with ``ck2q=1``
   * - ``tdc_push_fs_per_mv``
     - fs/mV
     - TDC interval at the lock point against the flash's own supply
     - ``zq_tdc_flash.sp`` with ``dvflash``
   * - ``divbuf_jitter_fs``
     - fs rms
     - white jitter of a 2.5 GHz edge through the CML divider and a phase buffer
     - ``zq_divbuf_edges.sp`` and ``zq_divbuf_noise.sp``
   * - ``retime_jitter_fs``
     - fs rms
     - white jitter of the retimed edge
     - ``zq_retime_noise.sp`` and ``zq_retime.sp``

Every figure comes from a deck of the same run, and a missing one stops the bench, which therefore always
prints ``model_estimated_figures = 0``.

Commands
--------

.. list-table::
   :header-rows: 1

   * - Command
     - Does
   * - ``zq_model rows --params FILE``
     - cold starts, then the loop rows of the corner (below)
   * - ``zq_model step --params FILE --fzero HZ --kfine HZ --lsb-ps PS --lock-interval-ps PS --fine-preset UNITS --step-ps 50 --before N --after M``
     - the preset loop on the behavioural line, started 50 ps late (``--start-error-ps``), a reference step
       128 cycles (``--hold``) after the shift to tracking, and one line ``cycle error_ps`` a reference cycle
       from N cycles before the step to M after it; cycle 0 is the first conversion that sees the step
   * - ``zq_model case --params FILE [options]``
     - one cold start with the plant changed as the options say, printing its figures (used by the logic
       bench); ``--trace 1`` adds one line a cycle (interval, count, fine code, band, lock, error, gear, status)

``step`` works on the preset build, whose ``FINE_PRESET`` is fixed when it is Verilated. It therefore moves the
behavioural line by ``kfine`` times the difference between ``--fine-preset`` and the built preset (32 units),
which puts the preset at the requested frequency. The loop's dynamics are the same, and only the clamps sit
elsewhere. The lock interval is the interval at the word ``LOCK_CODE`` (4 in that build). The first ``fb`` edge
comes the lock interval plus the start error after the first reference edge that follows the divider's release,
as in the settling run, so ``step`` reads no figure from the parameter file.

Rows
----

``rows`` runs six cold starts with different seeds (start phase and divider state) and prints the slowest lock. It
then lets the first three that locked settle in tracking, takes the quantization records on all three, and
measures the rest on the first one, the loop as built. If a start does not lock, ``lock_failures`` counts it,
``lock_failed_status`` gives the status register of the first such start, and ``lock_us`` is left out, so the row
fails. If none locks, the loop figures come from the preset build instead, with the TDC gain, DCO gain and LSB
registers written as a perfect normalization would set them, and ``loop_from_cold_start`` is 0. ``--lambda 0.5``
or ``--lambda 0.25`` sets the low-pass before the measurements, otherwise the logic's reset value is used. The
whole command takes about 2 s of CPU.

``--spectrum FILE`` also writes the phase noise at the 2.5 GHz lane clock by source, in dBc/Hz, over 37 bands of
about a tenth of a decade from 10 kHz to 40 MHz. Each value is the band's mean density. The quantization column
comes from the mean square of the quantization records in the band, and the others from the same densities whose
integrals give the ``rj_`` figures, so each column integrates to its printed figure. A band narrower than the
records' bin spacing (9.5 kHz) holds no quantization and prints ``nan``. The printed figures do not change with the
option. ``scripts/plots.py`` draws the datasheet's phase noise plot from this file.

.. list-table::
   :header-rows: 1

   * - Figure
     - How it is found
   * - ``lock_us``
     - reset release to ``locked``, slowest of the cold starts
   * - ``loop_bw_mhz``, ``peaking_db``
     - closed-loop transfer from reference phase to DCO phase, measured with 6 ps tones on the reference at
       whole bins of 8,192-cycle records (0.1 to 12 MHz, eight groups of tones)
   * - ``loop_bw_formula_mhz``, ``peaking_formula_db``
     - the discrete-time formula below with the loop gain fitted to the measured magnitudes
       (``loop_gain_fit``); ``transfer_mismatch_db`` is the largest difference between the two
   * - ``spread_lambda4_*``, ``spread_lambda2_*``
     - for the low-pass factor 1/4 and 1/2 (``lambda_half`` in the control register): worst measured peaking
       and the formula's, lowest and highest measured bandwidth with the DCO gain at 0.9, 1.0 and 1.1 of its
       normalized value, and the quantization jitter and fref/2 tone at 1.0; ``lambda`` is the setting of
       the main figures
   * - ``rj_ps``
     - root sum of squares of the sources below, 10 kHz to 40 MHz
   * - ``sj_ps_pp``
     - 10 mV peak to peak of supply ripple from 0.1 to 50 MHz at the worst frequency (``sj_worst_mhz``), with
       the loop gain 10 % below the fitted one (``sj_loop_gain``). The DCO (``sj_dco_ps_pp``), the output path
       (``sj_output_path_ps_pp``), the retiming flop (``sj_feedback_ps_pp``) and the TDC (``sj_tdc_ps_pp``)
       add by magnitude, and ``sj_44mhz_per_v_ps_pp`` is the same with the 44 MHz/V that the specification
       allows. The Supply rejection section gives the transfers
   * - ``tone_fref2_dbc``, ``dj_fref2_ps_pp``
     - component of the DCO phase at fref/2, sampled at both reference edges, as a spur at 2.5 GHz and as
       twice its amplitude in ps, worst of the quantization records below
   * - ``tracking_fine_low``, ``tracking_fine_high``
     - range of the fine code in that record
   * - ``locked_wander_ps_pp``, ``locked_tone_dbc``, ``locked_tone_mhz``
     - the DCO code applied (fine count and dither unit) over the last 128 locked cycles of the first loop,
       integrated into the output edge's time error with the mean frequency removed: its peak to peak, and
       its largest tone as a spur at 2.5 GHz (``zq::locked_wander``, as the ``loop`` bench computes it from the
       settling run's hold)
   * - ``tdc_outside_pct_STATE``, ``tdc_outside_pct_track_ck180``, ``tdc_outside_pct_records``, ``_transfer``, ``_spread``
     - share of conversions outside the measured spans, for each sequencer state of the cold starts, for the
       ck180 samples of the gain tracking, and for each later measurement; the search, power-up and restart
       states lie outside by design, since the interval there sweeps the whole period
   * - ``tdc_lock_window_inside``, ``tdc_lock_point_ps``, ``tdc_ck180_point_ps``
     - 1 when the lock point less and plus 100 ps (the loss-of-lock threshold) and the ck180 point lie inside
       the spans; the lock point is the interval whose mean word is the lock code

The filter's formula, with three cycles from a conversion to the new code and one more for the DCO phase to
show the change at the next conversion, is

   L(z) = g (alpha lambda / (1 - (1 - lambda) z\ :sup:`-1`) + rho / (1 - z\ :sup:`-1`)) z\ :sup:`-4` / (1 - z\ :sup:`-1`),
   H = L / (1 + L)

with alpha 25/512 and rho 2\ :sup:`-14` in tracking. ``loop_bw_design_mhz`` is the same formula at g = 1.

Jitter estimate
---------------

``rj_ps`` is an estimate from device noise and simulated sensitivities. It is never the jitter of a noiseless
run. Each source is printed beside it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Source and path
   * - ``rj_quantization_ps``
     - TDC quantization and DCO code quantization with dither, from the DCO phase of the noiseless loop
       between 10 kHz and 40 MHz: the mean square of 16,384-cycle records, four in each of the first three loops
       that lock, each taken 2,000 cycles after a reference step of 7 to 28 ps; ``rj_quantization_worst_ps``
       is the worst record
   * - ``rj_tdc_thermal_ps``
     - ``tdc_noise_ps``, white at each conversion, through abs(H)\ :sup:`2`
   * - ``rj_dco_ps``
     - L(f) = ``dco_pn_1mhz_dbc_hz`` (1 MHz / f)\ :sup:`2` (1 + f\ :sub:`c` / f), through abs(1 - H)\ :sup:`2`
   * - ``rj_reference_ps``
     - the -150 dBc/Hz floor at 156.25 MHz, through abs(H)\ :sup:`2`
   * - ``rj_divbuf_ps``
     - ``divbuf_jitter_fs``, white at 2.5 GHz at the output, and at the feedback edge through abs(H)\ :sup:`2`
   * - ``rj_retime_ps``
     - ``retime_jitter_fs``, white at each feedback edge, through abs(H)\ :sup:`2`

The buffer's jitter at the output and its share in the feedback edge are added as if independent, which
overstates them a little. The noiseless loop settles into a limit cycle of the TDC word (the +1, -1 idle pattern
and slower ones), and which one depends on where it started, so a single record can be an order of magnitude
off, which is why several are averaged. The TDC's thermal noise (0.2 ps a conversion) does not break these patterns in the
model, so they are taken as they are.

Logic bench
-----------

``python3 benches/logic.py`` closes the logic's loops around the model and prints ``failures``, the cases that
failed and are not listed in ``tests/cases/logic_misses.txt``, and ``reset_unknowns`` from
``tests/rtl/reset.sh``. A listed miss is printed with its reason and does not count. ``--only PREFIX`` runs the
cases whose id starts with the prefix. Every case adds ``tdc_noise_ps`` to each conversion.
``--set NAME=VALUE`` changes a parameter at every corner, which lets you look past a listed miss (for example
``--set div16_restart_cycles=16``). Such a run prints the change and is not a sign-off run.

.. list-table::
   :header-rows: 1

   * - Cases
     - Plant
     - Pass when
   * - ``cold-CORNER-qQ-sS``
     - each corner, band table moved by Q/4 of a step, seed S (start phase and divider state)
     - locked within 20 us, no error, TDC gain within 3 % and DCO gain within 5 % of the plant's
   * - ``cold-tt-step0.9``
     - target at 0.9 of a band step
     - as above
   * - ``cal-dead-tdc``, ``cal-tdc-gain-high``, ``cal-dco-gain-low``, ``cal-bands-unreachable``
     - TDC stuck at zero, LSB of 100 ps, fine unit at 0.4, band step three times the measured one
     - error bit set and no lock
   * - ``gear-shift-sS``
     - tt
     - largest 16-sample average of the error in the 128 cycles after the shift no larger than in the 32 before,
       with the ck180 probe samples left out as the lock detector leaves them out
   * - ``lock-window-LSBps-oO``
     - LSB of 30 and 54 ps, lock point moved by O/4 LSB
     - locked within 144 cycles of the sequencer's tracking state, where lock detection starts
   * - ``drift-CORNER``
     - cold start at -40 C, then 100,000 cycles to 125 C and 100,000 back
     - at least one band change and no loss of lock; the worst error is printed
   * - ``tap-drift-±20%``
     - flash tap 20 % faster or slower over 50,000 cycles after lock
     - no loss of lock, TDC gain within 3 % at the end
   * - ``tap-hold-CORNER``
     - each corner, 50,000 cycles of lock with the tap held
     - no loss of lock, TDC gain within 3 % at the end
   * - ``dco-norm-CORNER``
     - each corner
     - no saturated TDC sample while the DCO gain is normalized
   * - ``offset±12``, ``offset±12-unit-low``
     - lock point 12 units off the fine centre, and with the unit 15 % low
     - as for a cold start
   * - ``residual-CORNER±0.4``
     - band table moved by 0.4 of a step either way
     - no saturated TDC sample from the last divider restart to lock

The temperature ramps are far faster than a chip sees (165 K in 0.64 ms), which only makes the case harder.

Tests
-----

``make test-model`` checks the measurement pieces against known answers: the formula's bandwidth and peaking
against values computed apart, the bandwidth of a first-order curve, the amplitude and sign of a tone, the band
rms of tones and white noise, the integration of known densities, white jitter inside the bandwidth, the noise of
an oscillator with no loop, the supply jitter of a known case, refused parameter files, the TDC's mean word and
codes, the band line and the divider restart, the measured transfer of the model itself at 0.3 and 14.6 MHz, and
the in-band output of the model under 20 ps of white reference jitter against the formula.

Results
-------

The figures below come from ``zq_model rows --params tests/cases/params_CORNER.txt``. The first columns use
the logic of commit 8df815a, with alpha 7/128, the low-pass at its old reset value of 1/4 and the probe sample
replaced by the previous one. The second columns use the logic of commit 0444b63, with alpha 25/512, the
low-pass at 1/2 in tracking and the probe passed on less its step. They are model figures, and the jitter is
an estimate from device noise and simulated sensitivities.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 8df815a
     - ss, 8df815a
     - ff, 8df815a
     - tt, 0444b63
     - ss, 0444b63
     - ff, 0444b63
   * - ``loop_bw_mhz``
     - 2.30
     - 2.28
     - 2.14
     - 1.66
     - 1.66
     - 1.70
   * - ``peaking_db``
     - 0.53
     - 0.50
     - 0.34
     - 0.20
     - 0.18
     - 0.19
   * - Bandwidth over the gain spread at the reset lambda (MHz)
     - 1.92 to 2.41
     - 1.88 to 2.40
     - 1.90 to 2.63
     - 1.45 to 1.91
     - 1.41 to 1.85
     - 1.45 to 1.92
   * - Worst peaking over the gain spread at the reset lambda (dB)
     - 0.46
     - 0.77
     - 0.42
     - 0.21
     - 0.20
     - 0.22
   * - ``rj_ps``
     - 1.45
     - 1.99
     - 1.13
     - 0.64
     - 0.79
     - 0.55
   * - ``rj_quantization_ps``
     - 1.43
     - 1.98
     - 1.11
     - 0.59
     - 0.75
     - 0.50
   * - ``rj_dco_ps``
     - 0.20
     - 0.20
     - 0.20
     - 0.21
     - 0.21
     - 0.21
   * - ``rj_reference_ps``
     - 0.074
     - 0.074
     - 0.075
     - 0.069
     - 0.069
     - 0.070
   * - ``rj_divbuf_ps``
     - 0.054
     - 0.054
     - 0.055
     - 0.053
     - 0.053
     - 0.053
   * - ``rj_retime_ps``
     - 0.039
     - 0.039
     - 0.039
     - 0.037
     - 0.036
     - 0.037
   * - ``rj_tdc_thermal_ps``
     - 0.037
     - 0.037
     - 0.037
     - 0.034
     - 0.034
     - 0.035
   * - ``sj_ps_pp``
     - 5.92
     - 5.88
     - 5.31
     - 6.42
     - 6.39
     - 5.72
   * - ``sj_44mhz_per_v_ps_pp``
     - 13.4
     - 13.4
     - 13.2
     - 14.8
     - 14.9
     - 14.6
   * - ``lock_us``, slowest of six cold starts
     - 16.00
     - 15.70
     - 16.65
     - 15.62
     - 15.70
     - 16.50
   * - ``tone_fref2_dbc``
     - -66.7
     - -69.2
     - -79.5
     - -91.1
     - -84.2
     - -90.3

A lower alpha narrows the bandwidth but raises the supply jitter at 44 MHz/V in proportion, so alpha 25/512
keeps that figure under 15 ps with the least bandwidth that the gain spread allows. The top of the spread
(1.92 MHz at ff, DCO gain 10 % high) keeps about 4 % of margin to 2.0 MHz. It moved by up to 0.06 MHz between
the probe variants that were tried, because the tracked TDC gain sets the loop gain.

Limits
------

The model has no flash nonlinearity, tap mismatch or fine-stage gain error, and the fine stage's thresholds
sit exactly at plus and minus one LSB. The DCO's noise, the reference's noise and supply ripple enter only the
estimates, never the time-domain runs. The DCO starts at once when ``en`` rises, and the codes reach the DCO at
the reference edge, with no buffer delay.
