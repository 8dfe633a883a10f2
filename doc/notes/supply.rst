Supply rejection
================

A ripple on ``vdd`` reaches the lane clocks by four paths, and the model adds them for the row
``supply_jitter``. The DCO's pushing moves its frequency, and the loop removes the phase that this builds up
below its bandwidth, so that path passes the loop's high-pass 1 - H. The CML divider and the phase buffers
delay the lane clocks directly. The retiming flop delays ``fb``, and the flash moves the interval at which the
lock word falls, and the loop follows both below its bandwidth, so they reach the lanes through its low-pass H.

Every path's figure is a sensitivity that the ``model`` bench measures at the corner and writes into the
model's parameter file, so you get all of them, and the row, from
``signoff sim signoff/zarquad.toml model --corner CORNER``. ``zq_model rows`` sweeps a 10 mV peak-to-peak sine over 401 frequencies, evenly
spaced on a log scale from 0.1 to 50 MHz, and prints the worst peak-to-peak jitter with each path's share at
that frequency. The paths add by magnitude, because the model does not carry each one's phase against the
ripple, so the figure is an upper bound.

The loop gain in the sweep is 0.9 of the gain fitted to the model's closed-loop transfer (``loop_gain_fit``).
The fitted gain is the set point that the model's own normalization reached, and the normalization holds the
gain within 10 % of its set point. A low gain is the worse case, since it narrows the band in which the loop
removes the DCO term. The bench prints the gain it used as ``sj_loop_gain``.

Note that the divider and the ck0 buffer also feed the retiming flops, so their delay reaches the lanes
through 1 - H as well. That transfer peaks at about 1.17 near 6 MHz, so the model takes the larger of 1 and
abs(1 - H) for the output path.

Pushing figures
---------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - Run
     - What moves
   * - ``dco_push_mhz_per_v``
     - MHz/V
     - ``zq_dco.sp`` at the band nearest 5.0 GHz
     - every supply of the bench by 30 mV either side, reference included
   * - ``divbuf_delay_push_fs_per_mv``
     - fs/mV
     - ``zq_cml_div2_supply.sp``
     - one supply for the reference, the divider and four buffers, 30 mV either side
   * - ``retime_push_fs_per_mv``
     - fs/mV
     - ``zq_retime.sp`` with ``ck2q=1``
     - the retiming block's own supply (``dvret``) by 30 mV either side, clocks from the bench
   * - ``tdc_push_fs_per_mv``
     - fs/mV
     - ``zq_tdc_flash.sp`` with ``nconv=2``
     - the flash's own supply (``dvflash``) by 30 mV either side, the ``ref`` and ``fb`` drivers at ``vdd``
   * - ``iref_cml_push_pct_per_v``, ``iref_buf_push_pct_per_v``
     - %/V
     - ``zq_cml_div2_supply.sp``
     - the reference's ``ib_cml`` and ``ib_buf`` currents, already inside ``divbuf_delay_push_fs_per_mv``

Every figure is a central difference over 60 mV. A step from the nominal run to 30 mV above it would read the
flash tap's pushing 13 % low at tt (-93 against -107 fs/mV), because the line slows more below the supply than
it speeds up above it (``python3 scripts/zqspice.py benches/zq_tdc_flash.sp --corner tt --param nconv=2`` with
``dvflash`` at -0.03, 0 and 0.03, at f806193).

The reference's DCO output sits inside the DCO pushing run and its two clock outputs inside the output path's
run, so no current figure is scaled into a delay by hand. The divider run takes the buffers' bias from the
reference's ``ib_buf`` output, as in ``zq_pll``, so that the output path carries finding L9 of the design review at
both of its bias inputs.

The retiming run with ``ck2q=1`` stops at 7 ns, after the first rising and falling ``fb`` edges, and measures
``fb`` at half of the flop's own supply. The ``fb`` rising edge is the TDC's stop, so its delay is the figure.

TDC interval at the lock point
------------------------------

The flash run measures three delays in its second conversion: from the ``start`` pin to tap 0
(``flash_start_path_ps``), the tap (``flash_tap_ps``), and from the ``stop`` pin to the latch clock ``h``
(``flash_stop_path_ps``). The stop decides the count where ``h`` meets the taps, so the interval between the
pins at which the stop lands p taps past tap 0 is

   start path + p tap - stop path

The lock word ``LOCK_CODE`` is four half taps, which is p = 2 in the model's TDC equations. The measured
lock point lies about 1.7 taps past the first flash step at tt, so p = 2 reads the tap's share slightly high.
The figure leaves out the sampling latches' own offset against their tap, the fine stage's DTC and thresholds,
and the PFD, which acts only outside the flash range.

Results
-------

Budget from the architecture's supply table, against the model at each corner (ps peak to peak for a
10 mV pp ripple, at the sweep's worst frequency).

.. list-table::
   :header-rows: 1

   * - Path
     - Budget
     - tt
     - ss
     - ff
   * - DCO pushing through 1 - H
     - 3.9
     - 4.68
     - 4.34
     - 3.69
   * - Output path (divider and buffer delay)
     - 2.0
     - 2.28
     - 2.05
     - 1.23
   * - Feedback path (retiming delay) through H
     - 1.0 with the TDC
     - 0.80
     - 1.18
     - 0.57
   * - TDC interval through H
     -
     - 2.03
     - 3.31
     - 1.44
   * - Sum, the row ``supply_jitter`` (``sj_ps_pp``), limit 15
     - 6.9
     - 9.79
     - 10.88
     - 6.92
   * - Worst ripple frequency (MHz)
     -
     - 0.18
     - 0.17
     - 0.19
   * - Sum with the DCO pushing forced to 44 MHz/V (``sj_44mhz_per_v_ps_pp``)
     - 11.5 for the DCO term alone
     - 18.54
     - 19.56
     - 15.88
   * - Loop gain in the sweep against the design (``sj_loop_gain``)
     -
     - 0.863
     - 0.889
     - 0.916

.. list-table:: Pushing figures
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ``dco_push_mhz_per_v`` (MHz/V)
     - 15.33
     - 14.67
     - 12.83
   * - ``divbuf_delay_push_fs_per_mv`` (fs/mV)
     - -228.0
     - -204.5
     - -123.2
   * - ``div_delay_push_fs_per_mv`` (fs/mV)
     - -5.2
     - -3.5
     - -6.2
   * - ``retime_push_fs_per_mv`` (fs/mV)
     - -78.8
     - -115.6
     - -55.5
   * - ``tdc_push_fs_per_mv`` (fs/mV)
     - -199.2
     - -324.6
     - -141.1
   * - ``iref_cml_push_pct_per_v`` (%/V)
     - 8.2
     - 18.4
     - 6.4
   * - ``iref_buf_push_pct_per_v`` (%/V)
     - 8.4
     - 46.7
     - 6.4

The figures come from ``signoff sim signoff/zarquad.toml model --corner CORNER`` at 5e08d4c, one corner at a
time. The sum is met at every corner, with 4.1 ps of margin at ss. The feedback path and the TDC take 2.8,
4.5 and 2.0 ps at tt, ss and ff against their 1.0 ps line, and the output path takes 2.28 and 2.05 ps at tt
and ss against 2.0. With the DCO pushing forced to 44 MHz/V the sum is above 15 ps at every corner, so the
design relies on the measured pushing of 13 to 15 MHz/V.

With the fault ``model_dco_tail_length`` applied to a copy of 5e08d4c, the same command at tt measured
58.2 MHz/V of DCO pushing and ``sj_ps_pp`` of 23.63 ps (DCO 18.52 ps at 0.19 MHz), so the row fails as it must.

TDC interval above its budget line (open)
   Each tap of the flash line is 71.7 ps at tt and moves by -107 fs/mV with the flash's supply (75.33 ps at
   30 mV below and 68.90 ps at 30 mV above). The lock point sits two taps into the line, so the interval at
   the lock word moves by -199 fs/mV, after the start and stop paths give back 15 fs/mV. The loop follows
   that below its bandwidth, so a 10 mV ripple moves the lanes by 2.0 ps at tt and by 3.3 ps at ss, where
   the interval moves by -325 fs/mV. A lock point nearer tap 0, or taps whose delay is set by a
   supply-independent current, would shrink the term. Neither was tried.

Output path above its budget line (open)
   The phase buffer's inverter chain moves about -190 fs/mV (finding L7 of the design review), and the
   divider and the reference's ``ib_buf`` add the rest of the -228 fs/mV at tt.

CPU
---

The four supply runs are the bench's only new decks. The buffer deck ``zq_c2c_buf.sp`` left the bench,
because the output path now comes from the divider run, which the bench already made.

.. list-table:: CPU of the supply runs (s)
   :header-rows: 1

   * - Runs
     - tt
     - ss
     - ff
   * - Four supply runs (``supply_runs_cpu_s``)
     - 42.6
     - 43.8
     - 48.5
   * - Buffer deck no longer run, ``zq_c2c_buf.sp`` at tt alone
     - 4.3
     -
     -
   * - Whole ``model`` bench (``cpu_s``)
     - 1332
     - 1310
     - 1526

The whole bench ran with three simulator slots on two cores, so its CPU is higher than on an idle machine.
