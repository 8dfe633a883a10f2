Design notes
============

These notes keep the design of each block, the runs behind its figures, and every design failure met on the
way with its cause and fix. The loop comes first, then the CPU rates that size every run, then one section a
block.

Closed loop
-----------

The ``loop`` bench (``benches/loop.py``) first measures what its decks need at the corner: the frequency
against the fine code in the preset band nearest 5.0 GHz (one run of ``benches/zq_dco.sp`` at fine codes 16
and 48, with the real divider as load), the flash tap (``benches/zq_tdc_flash.sp``, five conversions), and the
gains that the logic's normalizations set (see Normalized gains below). Then it runs the settling run, the step
run and the whole transistor deck side by side, each with the logic built at those gains.

The settling run (``benches/loop_settle.sp``) has the TDC as transistors and the logic in ``d_cosim``, and a
behavioural oscillator and divider chain (``benches/lib/dco_model.spice``) whose frequency is the fitted line.
It starts in the acquisition gear with the divided edge 50 ps late, and passes when the filter has shifted to
tracking and the 16-sample average of the TDC phase error then stays within 15 ps for 128 cycles with no
clamped fine code.

The ten-cycle run (``benches/loop_cycles.sp``) is the whole transistor deck: ``zq_pll`` with its lanes and the
logic with kit buffers on every output. The logic is held in reset while the oscillator and the dividers
start. A kit flip-flop in the testbench then catches the first divided edge after 2 ns (the first one after
the divider's restart) and starts a ramp, and the reference source runs from that ramp at exactly 156.25 MHz,
with its first rising edge placed so that the interval is the lock interval plus 50 ps. The same edge releases
the logic's reset. The run passes when every reference cycle holds exactly one divided edge and the filter's
correction, the mean tuning word after the first conversion less the preset, has the sign that reduces the
error read by the TDC in cycles 2 to 5. The start error is printed as measured, because the catch delay is an
estimate at each corner.

In one ``signoff sim`` run of the ``loop`` bench at all three corners (commit d4aca0d), the settling run at tt
shifted gear at cycle 53 and then, from cycle 68, held the 16-sample average of the TDC phase error within
4.4 ps for 128 cycles, with no clamped fine code. The TDC words alternate between +1 and -1 LSB in
tracking, which is the first-order shaped quantization noise of a 35 ps LSB, so the average sits on the lock
point. At ss the gear shifted at cycle 53 and the average stayed within 12.1 ps for 128 cycles from cycle 68;
at ff it shifted at cycle 54 and stayed within 6.8 ps from cycle 69 (read from the trace, since the bench
stopped on its whole-deck run there). The whole-deck figures are in the README's results table.

The step run is the settling deck started in tracking at the lock point, with the reference moved by 50 ps
at cycle 40. Its interval change over the 24 cycles after the step is compared with the model's (``zq_model
step``), and ``step_error_pct`` is the largest gap of their 4-cycle averages as a share of the step. The model
is given the same register values with ``--tdc-gain``, ``--dco-norm`` and ``--lsb-reg`` and an ideal TDC with
the normalized LSB, so both loops run at the same gains.

Normalized gains
~~~~~~~~~~~~~~~~

The chip's logic starts with nominal gains (35.3 ps, 1 MHz a unit) and replaces them by its normalizations
before it tracks. The loop decks instead build the logic with the register values that ``zq_tdc_norm`` and
``zq_dco_norm`` would load at the corner, because a deck at the nominal gains runs a loop gain the chip never
uses (0.72 of the design at ss and 1.30 at ff, design review finding N2).

The TDC gain comes from a TDC run inside the bench, on the TDC that sign-off simulates, with the drawn fine
stage extracted (``benches/zq_tdc_model.sp``, stop edges and sampling from ``scripts/zqtdcmodel.py``). The stop
is held at the lock point, and ``sel`` follows the normalization's own pattern of eight 16-conversion blocks in
ABBA order, so the ck180 blocks see the lock point plus 200 ps. The lock point is found first by a ramp of 48
ck0 conversions from three LSB below the flash tap's estimate to three above, as the interval at which the
16-conversion mean word crosses the lock code of 4 (``lock_interval`` of the model's TDC script). The words
that ``zq_tdc_decode`` makes of the sampled codes go, with their ``sel`` and saturation flags, into the RTL of
``zq_tdc_norm`` itself in a small Icarus bench (``benches/lib/zq_norm_bench.sv``). That bench fails if a
conversion's ``sel`` is not the one the module set. ``TDC_GAIN`` is the value the module loads, and ``LSB_PS``
is that gain times 200 ps.

The same bench then runs ``zq_dco_norm`` on the phase that its own fine-code steps make four cycles later at
the fitted fine unit, in sixteenths of the LSB that the TDC gain sets, and ``DCO_NORM`` is the value it loads.
The phase is synthesized rather than simulated, so the register carries the module's arithmetic but no TDC
noise. Each sample's rounding error is carried into the next, as a shaped TDC carries its own, and the
register then lies within 0.1 % of 64 fref over the fine unit for units of 0.8 to 1.2 MHz and ck180 steps of
four to eight words.

The ramp runs as two interleaved decks of 24 conversions and the 128 conversions as four decks of two blocks,
each deck after four settling conversions at its first target, four decks at a time beside the DCO fit
(``run_tdc`` in ``scripts/zqtdcmodel.py``, which the model bench uses too). The restart between the
normalization decks falls on a block's guard samples, which the normalization drops. In ``signoff sim`` of the
gain runs at tt at 7c359f6 the four decks took 1,075 CPU s in all and 270 s of wall time, against two decks of
636 and 660 CPU s in the clean-clone CI run of 79087de. The step
stays at 32 ps (see TDC runs at a 64 ps step). You can read the words that the module was fed in
``loop_gains/norm_words.txt`` of the run folder.

The two runs cost 1,230 and 1,374 s of CPU at tt in two ``signoff sim`` runs (cf10e12 and af13984), about 7 s
a conversion, and the gains were ready 10 min 45 s and 12 min 3 s after the bench started, against about
2 minutes for the DCO fit and the flash tap alone. The bench therefore takes about 10 minutes more wall time
and 22 CPU minutes more a corner, and more at ss, where a conversion costs more. Because the settling, step
and whole-deck runs need the gains, nothing else overlaps this time.

In ``signoff sim signoff/zarquad.toml loop --corner tt`` at af13984 the ramp put the lock point at 233.5 ps,
64 ps below the flash tap's estimate of 297.1 ps. There the ck0 words alternated 3 and 5 (mean 4.0) and the
ck180 words repeated 9, 9, 9, 7, a step of 4.5 words, so ``zq_tdc_norm`` loaded 14,563 (44.44 ps) against
36.02 ps from the flash tap (-19.0 %). ``zq_dco_norm`` loaded 10,532 (0.949 MHz) for a fitted unit of
0.951 MHz. At these registers the loop gain is 1.0015 of the design, and the nominal registers give 0.755 of
it at tt.

``loop`` prints these figures beside its lock figures:

===========================  ================================================================================
Figure                       Meaning
===========================  ================================================================================
``gain_tdc_lsb_ps``          LSB that ``zq_tdc_norm`` sets, ``TDC_GAIN`` times 200 ps / 65,536
``gain_flash_tap_lsb_ps``    half of the flash tap
``gain_flash_error_pct``     flash-tap LSB against the normalized LSB
``gain_dco_unit_mhz``        fine unit that ``zq_dco_norm`` sets, 64 fref / ``DCO_NORM``
``gain_tdc_reg``             ``TDC_GAIN`` the logic is built with
``gain_dco_reg``             ``DCO_NORM`` the logic is built with
``gain_lock_estimate_ps``    lock point estimated from the flash tap
``gain_lock_interval_ps``    lock point found by the ramp, where the normalization run is held
``gain_lock_word``           mean word of the ck0 conversions, against the lock code of 4
``gain_loop_ratio``          loop gain at these registers against the design, from the run's unrounded ck180
                             step and the fitted fine unit
``gain_nominal_loop_ratio``  the same at the nominal registers
``gain_cpu_s``               CPU of the ramp and the normalization run
===========================  ================================================================================

Failures met
~~~~~~~~~~~~

Lock point at the edge of the flash
  The first settling runs flagged every conversion as saturated. The flash counts no tap for intervals below
  about 135 ps at tt, and the lock code of 0 put the lock point at 120 ps, inside that dead zone. The lock code
  is now 4 half taps, about 260 ps at tt, so the lock point sits well inside the flash range at every corner.

Parameter overrides lost
  A settling run meant to stop after 70 ns ran for the full 1.7 us. The deck runner replaced a parameter only
  when it started its ``.param`` line, and the later definition on a shared line won. The runner now replaces
  the name wherever it stands on a ``.param`` line.

Operating point of the TDC
  The operating point of the TDC's latches cost 44 s of CPU, more than three reference cycles. The loop decks
  start from zero node voltages (``uic``), and the first reference cycles reset the latches.

Gear shift loaded the TDC noise
  The first settling run at tt shifted gear at cycle 53 and then held the 16-sample average near +42 ps
  for the rest of the run. The hand-over loaded (alpha_acq - alpha_track) times the latest error into the
  integrator, and that sample carried the first-order shaped noise of a whole LSB (35 ps), so the integrator
  started tracking 1.9 fine units off, which the tracking gains remove only over about 900 cycles. The
  hand-over now uses the 16-sample mean error, and the RTL test checks the word at the shift against that
  rule.

Oscillator never started
  The first whole-deck probe started from zero node voltages with ``en`` rising at 100 ps. The reference
  needs about 245 ns to start from zero, so the tank kick decayed with no tail current, and a noiseless run
  never restarts a balanced oscillator. The whole deck now computes its operating point with ``en`` high, and
  the tank and the CML divider get an initial kick.

Run stopped to place the reference
  The whole deck was first run to 9 ns, stopped with ``stop when``, given its reference by ``alter`` and
  resumed. The stop landed in a timestep that did not converge, and ngspice ended with no output. A smaller
  deck with the same logic stopped and resumed cleanly, and the cause in the large deck was not found.
  The reference is now aligned in the circuit by the catching flip-flop and ramp, with no stop.

Settling run too short at ss
  At ss the gear shifted at cycle 61, and a run of 200 cycles left 139 tracking cycles, four short of a
  whole 128-cycle hold of the 16-sample average. The run is now 215 cycles long.

Trapezoidal frequency error
  At a fixed 4 ps step the trapezoidal rule runs the LC tank slow by (w h)^2/12, about 1,300 ppm or 6.6 MHz
  at 5.0 GHz. The DCO bench corrects its own figure for this, so the ten-cycle run asks for the fitted code of
  5.0 GHz times that factor, and the run's preset lands near 5.0 GHz as simulated.

Ten-cycle run at a 6 ps step
  The ten-cycle run now steps at 6 ps, which the bench passes to the deck along with the preset's correction.
  Against the 4 ps runs of the clean-clone CI run of 79087de, the same deck with the same registers gave at tt
  and ff the same count, edges and sign, corrections of 2.457 and 2.262 units against 2.457 and 2.094, start
  errors of 26.6 and 49.0 ps against 27.8 and 47.1 ps, and 1,037 and 1,127 CPU s against 1,572 and 1,768
  (``cycles_run`` of ``benches/loop.py`` run alone at e835516 with the extracted netlist of that CI run). The
  quadrature deck was tried at 6 ps too. Its ss run and mismatch sample 3 at tt came within 0.004 deg of the
  4 ps runs, but the tt run and samples 1 and 2 stopped on "timestep too small" at the oscillator's bank nodes
  (``signoff sim`` of ``quadrature`` with the deck's step changed, at 2b4a0f4), so it stays at 4 ps.

Sign test read one proportional kick
  In a ``signoff sim`` run of the ``loop`` bench at commit d4aca0d the ten-cycle run at ss kept one divided
  edge in every reference cycle, its TDC read +1 LSB in the first cycles, and its integrator rose, yet it
  failed. The test took the correction as the last tuning word less the first, and in tracking the words
  alternate with the sign of the previous sample's proportional kick: the last word followed a -1 sample and
  lay 3.3 units below the preset. The correction is now the mean word after the first conversion less the
  preset (+1.8 units at ss, +2.7 at tt, read from the same traces).

Whole deck stopped at ff
  In the same run the ten-cycle run at ff converted five reference cycles (TDC words +3, +3, +1, +1 LSB of
  27 ps, one divided edge each) and then stopped at 52.47 ns with 'Timestep too small ... trouble with node
  fine28', about 120 ps after the sixth reference edge. At that edge the fine code falls from 34 to 28 units
  and the dither bit falls with it, so seven kit buffers pull their varactor units down together; the probed
  fine28 node undershoots to -0.18 V in the last two picoseconds before the stop. The same deck was rerun at
  ff on its own four times: with 30 ps bridge edges in place of the default, with ``itl4=50``, with both, and
  with the KLU solver. All four stopped at the same point (KLU 15 ps later). The DCO bench with kit buffers on
  its bits (``bufbits=1``) switches band 8 from 34 to 28 units at ff without trouble, and a deck of the logic
  alone drives every fine and dither net separately, so the nets are not shorted. Each bit node was a
  varactor channel tied straight to its kit buffer, with the tank's swing coupled onto it. Every fine and
  dither bit now reaches its varactor pair through 100 kohm of kit resistor (``rhigh``) at the bank's edge,
  about 0.4 ns with the node's own capacitance. The node then stays above -35 mV in the DCO bench at ff, and
  ``signoff sim signoff/zarquad.toml loop --corner ff`` at 6e21ea4 ran past 52.47 ns and printed
  ``locked = 1``, as did tt and ss.

Hold missed at ff with the later tracking gains
  In the clean-clone CI run of c5da472 the loop locked at tt and ss, and the ff whole-deck run kept one
  divided edge in each of its ten cycles with a correction of +4.1 units, but the ff settling run shifted gear
  at cycle 73 (54 with the first gains) and its 16-sample average stayed about 8 ps above the lock point,
  touching 16.9 ps at cycle 141. The loop filter written with the sequencer handed the integrator
  (alpha_acq - alpha_track) times the single low-passed error at the shift, the mistake of the first loop's
  gear shift above, and that sample carries the TDC's idle tone of several fine units. The integrator jumped
  by -0.65 units at ff and -0.72 at tt, and the tracking zero near 31 kHz removes such an offset only over
  about 800 cycles. The hand-over now takes the 16-sample mean error. The logic also clears its lock average
  at the shift, so lock comes 144 cycles after it at the earliest, which at ff (shift at cycle 73) is past the
  reference step that stood at cycle 208, and the step now comes at cycle 232. With both changes the settling
  runs held within 4.5, 12.3 and 6.8 ps at tt, ss and ff (``signoff sim signoff/zarquad.toml loop`` at
  9be9880 for tt and ff and 7e28070 for ss), and within 13.5, 12.3 and 13.5 ps in the clean-clone CI run of
  bf84936 and again in that of 07fadc8. Between 9be9880 and bf84936 the reference and divider bias changed,
  and the DCO fit that starts the settling run loads the divider. The RTL bench's nominal cold start
  locks in 15.56 us, against 16.24 us before.

Normalized gains in the settling runs
  The settling runs build the logic with the nominal gains, as the logic starts before its normalizations.
  Building it with the gains that the normalizations set at the corner (TDC LSB from the flash tap, DCO
  normalization from the fitted fine unit) gave the ff run a hold within 6.8 ps, but at ss, where the LSB is
  49.3 ps and the loop gain rises by 1.4 against the nominal gains, the TDC word left its +1, -1 idle pattern
  for a -3 every 10 to 24 cycles, and each moved the 16-sample average by -9 ps, to -18.5 ps at worst
  (``signoff sim signoff/zarquad.toml loop --corner ss`` at e1004d5). Those gains were not the ones the chip
  sets either, because at ss the flash tap is 3.4 % off the ramp's fitted word step, and the normalization
  measures the word step at the lock point. The decks now take the registers that the normalizations' RTL
  computes from a TDC run at the lock point (see Normalized gains). The clean-clone CI run of 79087de ran
  ``loop`` at these gains at tt, ss and ff (see the README).

Normalization run off the lock point
  The first normalization run held the stop at the lock point estimated from the flash tap (297.1 ps at tt).
  All 64 ck0 conversions read word 5, one above the lock code, and the ck180 conversions alternated 9 and 11,
  so ``zq_tdc_norm`` loaded 13,107, exactly 2^16 / 5, an LSB of 40.00 ps against 36.02 ps from the flash tap
  (``signoff sim signoff/zarquad.toml loop --corner tt`` at 426635a, stopped after the gains). The drawn fine
  stage holds one word over a span of intervals, so the gain rests on whole-word steps wherever the stop sits
  in such a span. A 48-conversion ramp now finds the interval where the mean word crosses the lock code, and
  the normalization run is held there, where the chip's locked loop holds it.

Settling run too short at the normalized gains
  At the normalized gains (LSB 44.44 ps) the tt settling run had not shifted gear by cycle 91, against cycle 53
  at the nominal gains (``signoff sim signoff/zarquad.toml loop --corner tt`` at cf10e12, stopped at cycle 91).
  From cycle 28 to 57 the TDC words repeated +1, +1, +1, -3 with slips, and the 16-sample sum swung between 0
  and -6 LSB, a mean of up to 16.7 ps against the 15 ps window. No stretch inside the window lasted more than
  six cycles, so the 32 cycles that the shift needs began only at cycle 58. At the nominal ``LSB_PS`` of
  35.3 ps the same sums read 13.2 ps at most, inside the window. A hold needs 143 cycles after the shift, so
  the 228-cycle run could no longer hold one. The run is now 270 cycles long.

Settling run cut to 224 cycles
  In the clean-clone CI runs of 79087de and 2b4a0f4 at the normalized gains the gear shifted at cycles 105 and
  188 at tt and 78 and 61 at ff, and never at ss, and no run held. The 270-cycle run was the CI's longest link,
  and the CI ran past its 90 minutes twice. The run is now 224 cycles long, which still gives a hold to a shift
  up to cycle 81, as at ff in both runs. A tt run that shifts as late as these cannot hold in it, and the
  hunting that delays the shift there is the locked wander that the next TDC work must mend. In the
  clean-clone CI run of 2bf9e9d, whose lock-point ramp moved the gains, ff shifted at cycle 74 and held, and tt
  shifted at cycle 98, where a run of 270 cycles would still have had room for a hold and this one has none.

Lock window missed at tt at the normalized gains
  In ``signoff sim signoff/zarquad.toml loop --corner tt`` at af13984 the settling run shifted gear at cycle
  92 and never held. The shift's hand-over took the 16-sample average to -33.3 ps, it was back at 0 by cycle
  120, and it then left the 15 ps window at cycles 160, 164, 182 to 209 and 242 to 259, down to -33.3 ps again.
  The longest stretch inside the window was 44 cycles. From cycle 120 the words were +1 (103 times), -3 (41)
  and -1 (6), the +1, +1, +1, -3 idle pattern with extra -3 words, each of which moves the average by 11.1 ps.
  This is the ss failure of the normalized gains, now at tt on the drawn fine stage. The whole-deck run kept
  one divided edge in each of its ten cycles with the right sign (``cycles_ok = 1``), and ``step_error_pct``
  was 31.0 against 20. The step run started 24.2 ps above the flash tap's estimate of the lock point, which is
  88 ps above the ramp's, so its 24 lead cycles did not settle. Every deck now starts from the lock point that
  the ramp finds (3d68f08). The extra -3 words come from the TDC's codes near the lock point.

Reference CML output in triode at ss
  In ``benches/zq_iref.sp`` at ss the reference's ``ib_cml`` output moved 133 %/V with the supply, and the
  divider's tails moved about 180 %/V with it as their bias. The divider's clock gates rested at ``ib`` itself,
  0.99 V at ss, which left 0.15 V for the reference's cascoded PMOS output, whose cascode kept 31 mV. ``ib`` now
  ends in the tail replica (0.73 V at ss), and the clock-gate level comes from a copy of about 11 uA of the
  replica current, fed from the supply by a PMOS mirror through about 25 kohm into the replica. Taking that
  level from a resistive divider of the supply instead made the gates follow the supply, and the tails then
  moved more at tt and ff than before. The output now moves 8.2, 18.4 and 6.4 %/V at tt, ss and ff, and the
  divider's delay pushing with the real reference is -5.2, -4.0 and -6.4 fs/mV against -5.2, -15.8 and
  -4.3 before (``benches/zq_cml_div2_supply.sp``).

Solver changed the late codes of the ss ramp
  With KLU on the TDC ramp at ss, conversions 107 to 109 and 116 gave other words, the in-band error went from
  8.24 to 9.75 ps and the offset moved 2 ps, which moved the model's peaking by 9 %. The decisions late in the ss
  ramp lie next to negative settle margins, so round-off alone changes them. The ramp keeps the default solver
  (``signoff sim signoff/zarquad.toml blocks --corner ss`` at cfeeb7b).

Faster fine-stage path not taken
  At ss a stop near the top of the range takes about 1.8 ns to a settled code: 0.47 ns to the residue edges,
  0.32 ns to the release, 0.55 ns for the cells to fall to the detectors' trip, which a 4 um pull-up set near
  0.4 V, and 0.45 ns through the threshold pairs, arbiters and output gates. A residue within 2 ps of a
  quantizer threshold leaves the arbiter undecided for another 140 to 210 ps. Pull-ups of 12 um, wider threshold
  pairs and a lighter arbiter chain brought ``tdc_settle_margin_ps`` at ss from -175 to -27 ps, but the
  in-band error rose to 3.35 ps at tt and 11.9 ps at ss, for a reason not found, and word 0 moved by about
  28 ps (``benches/tdc_transfer.sh`` at tt, ss and ff). The change was not taken. Sizing alone cannot give
  300 ps over the whole ss range, so the fine codes are to be sampled on the next rising reference edge, where
  they still hold at ss.

CI past its 90 minutes
  The clean-clone CI run of bf84936 took 90 minutes 41 seconds. The three ``blocks`` runs, each with three
  simulations at once, and the 30 quadrature samples, five at a time, shared the 8 cores for the first 31
  minutes, so each quadrature sample took about 5 minutes against 140 s in a run of its own, the loop benches at
  tt and ss started 31 minutes in and the one at ff 36 minutes in. The ff settling run, now 257 cycles long,
  then took about 45 minutes. The run is cut back before any part is added.

  First cut: the quadrature deck's largest step went from 2 to 4 ps. A sample took 164 s of CPU at 2 ps and
  108 s at 4 ps (sample 10 rerun with four other runs on the machine), with 1,901 and 996 time points. The
  samples 2, 6 and 10 of the CI run of bf84936, rerun at 4 ps, gave 9.51, 1.42 and 9.67 degrees against 9.55,
  1.42 and 9.71, and ``signoff sim signoff/zarquad.toml quadrature --samples 0`` at tt, ss and ff gave 0.078,
  0.116 and 0.051 degrees against 0.08, 0.12 and 0.05. The error is still settling in the window: moving its
  start from 1.6 to 1.2 or 2.0 ns moved sample 10 by -0.06 and +0.03 degrees.

  The clean-clone CI run of 07fadc8 then took 84 minutes 30 seconds and 480 user CPU minutes. The samples
  took 17 minutes, and the loop bench at ff started 21 minutes into the sign-off. Its settling run then took
  3,339 s of wall time against 2,776 s in the run of bf84936 (tt 3,398 s against 2,623 s), because the three
  ``blocks`` runs, with nine simulations, went on beside the loop's six until 40 minutes in. Magic and
  netgen runs for other work shared the machine under ``nice`` during this run. The loop at ff is the
  longest chain, so the next cut runs the ``blocks`` decks below the loop's priority. That cut has not been run.

Mean-error hand-over in the logic bench
  With the gear shift handing over the 16-sample mean error, the logic bench printed ``failures = 2`` in the
  clean-clone CI run of bf84936: in ``gear-shift-s2`` the averaged error after the shift was 10.1 ps against
  8.4 ps before, and in ``tap-hold-ss`` the tracked TDC gain ended 3.3 % low over 50,000 cycles with the tap
  held. A local run of the bench had passed both, but it had used a model binary built before the RTL change.
  Both cases stay in as listed misses.

Model rows move with the seventh digit
  Changing one of ``dco_fine_unit_mhz``, ``dco_band_step_mhz`` or ``dco_fmin_ghz`` by one part in ten million
  moved the model's ``loop_bw_mhz`` over 1.60 to 1.70 MHz, ``peaking_db`` over 0.19 to 0.22 dB and ``lock_us``
  over 15.5 to 16.5 us at tt, and ``lock_us`` at ss from 15.58 to 17.55 us. The loop settles into limit cycles
  whose pattern depends on every input, so two runs of ``blocks`` agree on these rows only to a few percent.

Phase buffer redesign not taken
  Two AC-coupled buffers of self-biased inverters were simulated for the quadrature row. With one stage and
  0.8 mA divider tails, seven mismatch samples gave 1.3 to 25.3 degrees, since the first gate saw only 0.2 V
  of swing and the self-bias turned its threshold mismatch into a duty-cycle error. With a second stage and
  1.3 mA tails, 30 samples at tt gave a mean of 3.1 degrees and a mean plus 3 sigma of 7.45 degrees, but the
  error with no mismatch rose to 2.73 degrees at ss and the delay to 205 ps there, so ``quadrature_corners``,
  which the first-cut buffer meets, would have failed. The first-cut buffer stays. A feedback resistor of
  27 kohm let the bias drift through the measurement window (105 degrees at tt), and the reference's lower
  CML bias input that mends L9 came with this buffer and was not taken either. The next attempt is a larger
  swing at the first buffer gate, from a divider with lower load resistance at more current.

Tail-gate fault inside the limit
  The model's circuit fault was first the DCO's centre-tap source with its gate on ground instead of its bias.
  The pushing pair of ``benches/zq_dco.sp`` with that slip gave 3.0, 35.0 and 33 to 35 MHz/V at tt, ss and ff,
  and ``zq_model rows`` with those figures gave ``sj_ps_pp`` of 2.8 to 12.0 ps, inside the 15 ps limit, because
  the fully-on source holds the centre tap near the supply and the tank's bias then barely moves. The row
  fails only above about 45 MHz/V. The fault is the same source drawn at the minimum length instead of the
  0.3 um of its mirror reference, whose output resistance lets the tail current follow the supply. The pair
  then gave 58.5, 55.5 and 55.0 MHz/V at tt, ss and ff (bands 15, 25 and 7, one run at a time from
  ``scripts/zqspice.py`` on a patched copy of the netlist).

TDC runs at a 64 ps step
  At a 64 ps largest step the 128-conversion ramp of ``tdc`` changed 55 of its 128 words at tt against 32 ps
  (47 by one step, 7 by two, 1 by three), for 3 % less CPU, and the model's TDC run changed 65 of its 124 fine
  codes, for 4 % less. Both stay at 32 ps.

Model TDC span short of the DCO normalization
  The first model TDC run covered each edge from two LSB below the flash's bottom to four above the lock point.
  The model's cold starts with that transfer put 7.65 % of the DCO normalization's conversions outside the
  measured spans at ff, because its fine steps carry the ck180 conversions up to 6.7 LSB past the ck180 point
  there (4.1 at tt, 2.7 at ss, traced with ``zq_model case --trace 1`` on six seeds a corner). The ck180 ramp
  now runs from four LSB below to eight above the lock point (before its 200 ps), and the ck0 ramp from two LSB
  below the flash's bottom to six above the lock point, which holds the loss-of-lock window. To keep the model
  bench short (see the CI time below) each ramp has 32 conversions, so the step is 0.39 LSB, about 14 ps at tt.

Model band chosen from the line
  The model bench first chose the band nearest 5.0 GHz from the straight line through bands 0 and 31. That was
  band 15 at tt, 35 MHz below 5.0 GHz at its mid-code, while ``blocks`` measures band 16 as the nearest, and
  the pushing there was 14.17 against 15.33 MHz/V. The bench now measures the line's band and both neighbours
  and keeps the one nearest 5.0 GHz.

Model TDC fit
  The error-feedback structure fitted to the transistor run reproduces 79 of 115, 83 of 114 and 77 of 116 fine
  codes at tt, ss and ff (``scripts/zqtdcmodel.py`` at 5f2a3be). Two features of the transistor TDC are not in
  it. Below the flash the fine stage keeps measuring, so count-0 words average +0.6 to +0.8 at tt where the
  structure gives -2, and the fit starts at the first conversion above the flash's bottom. The count-1 words
  read about 1.2 LSB above the line at tt, which one residue offset a channel cannot follow. The fine stage's
  step, threshold and offsets are weakly set by the run (a 64 ps run at tt gave D 89.5 ps against 66.5 ps),
  so the model is compared with the transistors by its idle patterns, tones and wander, and never code by code.

  With the longer ramp, the free fit at ss gave a DTC step of 135.8 ps against a measured tap of 100.7 ps and
  put the model's lock point exactly on the third flash step, where the loop acts as a bang-bang detector.
  ``zq_model rows`` then gave a bandwidth of 3.40 MHz at ss, against 1.34 MHz at tt. The step is now tied to
  the tap measured between the run's outermost bracketed flash steps, and the threshold to half of it, so only
  the two residue offsets and the starting error are searched. On the same runs the fit then reproduced 65.3,
  66.1 and 64.7 % of the words at tt, ss and ff, and the model gave 1.56, 1.53 and 1.44 MHz
  (``scripts/zqtdcmodel.py --analyse`` on the model bench's runs, then ``zq_model rows``). With 32 conversions
  an edge, ``python3 benches/model.py`` at d0da0f1 gave 55, 66 and 86 % of the words and 1.31, 1.54 and
  1.24 MHz at tt, ss and ff.

  The ramp now runs as two decks of 32 conversions side by side, each after its own settling conversions, and
  the fit starts the carried error afresh in each deck, as the circuit does. With one deck the fit reproduces
  the earlier figures exactly.

Gains moved with the lock-point ramp
  With the lock-point ramp cut from 48 conversions to 32, the lock point moved by -8.1, -12.1 and -4.7 ps at tt,
  ss and ff (304.6, 442.3 and 221.7 ps), a quarter of an LSB at most, and the TDC registers that the
  normalization loads at those points moved by +4.5, -6.2 and -2.0 % (11,737, 16,384 and 7,710 against 11,234,
  17,476 and 7,864; clean-clone CI runs of 2bf9e9d and 2b4a0f4). The DCO registers moved by 0.2 % at most. A
  gain that moves by several percent for a quarter LSB of placement is the drawn stage's flat span seen by the
  normalization: its ABBA blocks average over only the span that the stop sits in. The mend belongs with the
  TDC's linearity, and until then each CI run's registers are the ones its decks use.

Model rows moved with the deck split
  Splitting the TDC runs into decks side by side moved the figures that depend on the fine stage's history. At
  tt the normalization's TDC register went from 11,076 to 11,234 (+1.4 %). Only the ck0 blocks 3 and 7 changed,
  which now follow their deck's own settling conversions instead of the blocks before them, and each of their
  12-sample sums went from -10 to -8 words (gain runs at tt at 7c359f6, against the clean-clone CI run of
  79087de). The model's TDC fit moved more. Its residue offsets went from 74.2 and 4.7 ps to 41.4 and 21.9 ps at
  tt and the model's bandwidth from 0.72 to 1.49 MHz, because the run sets the offsets weakly: four refits of
  the same records gave 1.34 to 1.66 MHz, and the new run's parameters with the old offsets give 0.81 MHz. At
  ff the fit, which had stopped on a correlation of -0.06, now fits 53.4 % of the words.

  The model rows are now met at every corner (``signoff sim`` of ``model`` at 7c359f6 at tt, at 1519784 at ss
  and ff):

  ============================  =====  =====  =====
  Figure                        tt     ss     ff
  ============================  =====  =====  =====
  Loop bandwidth (MHz)          1.49   1.62   1.71
  Peaking (dB)                  0.21   0.21   0.20
  Random jitter (ps rms)        0.62   0.80   0.46
  Supply jitter (ps pp)         6.6    6.2    4.7
  Lock time (us)                15.6   16.2   17.0
  Words the fit reproduces (%)  59.6   49.1   53.4
  ============================  =====  =====  =====

  With the DCO tail fault planted, the supply jitter rose to 20.5 and 18.8 ps pp at tt and ss, past its limit of
  15 ps. The rows rest on a fit that the run sets weakly, so the model is still compared with the transistors by
  its idle patterns and wander, never code by code, and the fit's weakness stays on the pending list.

Model wander below the transistors'
  In the clean-clone CI run of 963f33d the settling runs' holds gave a locked wander of 9.90, 5.08 and 12.49 ps
  peak to peak at tt, ss and ff, with the largest tone at -35.3, -46.1 and -34.5 dBc. The model with the measured
  TDC (``python3 benches/model.py`` at d0da0f1) gave 3.20, 4.23 and 3.41 ps and -46.9, -47.3 and -51.1 dBc, far
  above its ideal TDC's fref/2 tone of -88 to -83 dBc but still a quarter to four fifths of the transistors'
  wander. The fitted structure misses the count-1 offset and the fine codes below the flash, which is where the
  transistor loop's +-3 words come from, so the mend at the TDC's cause remains the way to bring the two together.

Supply jitter at 44 MHz/V with the divider
  With the CML divider's delay pushing added to the output path, ``sj_44mhz_per_v_ps_pp`` is 16.7, 15.4 and
  16.7 ps at tt, ss and ff (``python3 benches/model.py`` at d0da0f1), against 13.8 to 14.6 ps before, so the
  supply-jitter limit would no longer hold at the 44 MHz/V that the pushing row allows. It is not a row, since
  the DCO's pushing is 12.8 to 15.3 MHz/V and ``sj_ps_pp`` is 5.6 to 7.1 ps.

CI past 120 minutes
  In the clean-clone CI run of 963f33d the sign-off started ``blocks``, ``tdc`` and two ``model`` runs together,
  then the third ``model`` run and the 30 quadrature samples as slots came free, and the three ``loop`` runs
  only 39 to 40 minutes into the sign-off, after the last sample. That is the order of the benches' first rows in
  the locked limits. Under that load ``blocks`` took about 20 minutes of wall time a corner, and ``tdc`` and
  ``model`` about 33. The ``loop`` runs then took 53 to 57 minutes, and the two faults 1,572 s after the main run,
  the model's circuit fault rerunning ``model`` at three corners with its 128-conversion TDC run. The whole run took
  126 minutes 28 seconds and 664 CPU minutes, with about 110 CPU minutes of other runs on the machine. The CI run
  of a51e965, with the 64-conversion TDC run, took 6,312 s.

  The run is three phases in a row: the work ahead of the loop, which the 8 cores finish at their full rate, the
  longest settling run (ff) with the fit before it, and the faults, whose length is the model's TDC run. The cuts
  went into all three. The settling run ends at cycle 228, ten cycles after the latest lock, and the 50 ps step
  became its own 65-cycle run beside it, with the step and whole-deck runs under ``nice 10`` so that the settling
  run keeps its core. The quadrature deck runs on KLU. The ``blocks`` bench went from 1,300 to about 1,050 CPU s a
  corner and the ``model`` bench lost its second flash run, one band run and part of its end bands (see the two
  notes "Block bench" and "Model bench CPU"). Bench decks off a bench's longest chain run under ``nice 5``, and ``make -j8 check`` starts the
  sign-off beside the tests. The clean-clone CI run of eab5f8d then took 81 minutes 20 seconds on 8 cores with
  nothing else on the machine: the loop runs started 27.5 minutes into the sign-off, the specification took
  4,214 s and the faults 628 s. The clean-clone CI run of 8ac875c, with the same benches, took 69 minutes 30
  seconds (loop runs 23.9 minutes in, specification 3,492 s, faults 631 s), and its ff settling run took 2,130 s
  of wall time against 2,545 s, so two runs of the same benches differ by about 12 minutes.

CI past 90 minutes with the drawn stage in the loop
  The clean-clone CI run of 79087de ran the specification for 94 minutes and then its faults for 11, 106 minutes
  in all on 8 cores. The loop runs started 33 minutes into the sign-off, their gain runs took 19.5 minutes
  beside the last TDC ramps, and the 270-cycle settling runs about 42 minutes. ``blocks`` took 1,480 to 1,630 s
  of wall time against 1,200 to 1,310 s before, most of it the 144 threshold runs of the flash deck, and the
  model's circuit fault reran ``model`` at every corner, although its row already failed at ff. The threshold
  runs are out of ``blocks`` now (the flash deck with ``thresholds=1`` still prints them).

  The CI run is CPU-bound for its first half and then waits on one chain: the sign-off starts ``loop`` only
  after the last quadrature sample, and each loop run then needs its flash run, lock-point ramp and
  normalization run before its settling run. The next cuts went there. ``model`` runs its TDC ramp as two
  decks side by side and ``loop`` its normalization run as four, the ``tdc`` ramp runs niced so that the
  block and model runs ahead of ``loop`` come first, and the ten-cycle run steps at 6 ps. The clean-clone CI
  run of 2b4a0f4 then started the loop runs 23.3 minutes into the sign-off against 33, ran the specification
  for 85.4 minutes and the faults for 9.9, and took 95.7 minutes in all. Its loop runs spent 19 minutes on the
  gain runs, where twelve normalization decks and the TDC ramps shared the cores, and 40 minutes on the
  settling runs. Its ``tdc`` runs were stopped at the bench's 70 minutes: niced, the ramps ran for about 72
  minutes, so the bench now has 100. The lock-point ramp is now 32 conversions and the settling run 224
  cycles (see Settling run cut to 224 cycles). The clean-clone CI run of 2bf9e9d then started the loop runs
  22.6 minutes into the sign-off, finished their gain runs 14 minutes later and their settling runs 33 minutes
  after that, ran the specification for 76.4 minutes and the faults for 9.4, and took 86 minutes 21 seconds in all.
  The ``tdc`` ramps ended with the loop runs, so the next cut must shorten both chains.

Sign-off with sixteen jobs
  In the clean-clone CI run of 2bf9e9d the sign-off handed its eight jobs to ``blocks``, ``tdc`` and ``model``
  first, as the locked rows order them, then to the 33 quadrature runs as ``blocks`` and ``model`` ended
  (14 to 18 minutes in), and to ``loop`` only at 22.5 minutes, read from the run folders' file times. The
  whole run is CPU-bound until the last ``tdc`` ramp ends (65 to 69 minutes), after which three settling
  runs and little else held the cores for 7 minutes. ``scripts/signoff_all.sh`` therefore runs the models
  configuration with ``-j 16``, so that the quadrature runs take the spare jobs at once and the loop's gain
  runs start beside the block and model runs. The work and every bench's own slots are unchanged.

CI run of 240c805
  The clean-clone CI run of 240c805 added the logic's power to ``blocks`` (about 100 CPU s a corner), the
  supply runs to ``model`` (about 42 CPU s a corner, rerun by the model's fault) and the fault
  ``div2_slave_tail`` (three quadrature runs), and ran the sign-off with sixteen jobs. The loop runs started
  9 minutes into the sign-off against 22.5, but their gain runs shared the cores with the model's TDC runs and
  ended 28 to 30 minutes in, and the run took 90 minutes 39 seconds in all, 79 minutes for the specification and
  11.2 for the faults. From 06:15 on, read from the run folders' file times, fewer runs than cores were left: the
  settling runs ended between 06:14 and 06:20, the TDC ramps between 06:17 and 06:22 and their two fine stage
  decks 90 s after each, and the whole-deck runs at nice 10 last, between 06:21 and 06:25.

  So the whole-deck and step runs now run at nice 5, as the TDC ramps do, the ``tdc`` bench runs its fine stage
  decks beside its ramp, and ``model`` runs its TDC decks niced, so that the loop's gain runs, which lead to the
  settling runs, have the cores first (``model`` ended 40 minutes before the sign-off did, and its time limit is
  now 70 minutes). These change the order of the runs and no figure: ``signoff sim`` of ``tdc`` and of ``model``
  at tt at 45c5250 gave the CI run's figures to the last digit. No whole CI run has been made with them.

Logic flow kept out of the CI
  The logic maps to about 53,400 kit cells, 2,557 of them flip-flops, because its calibration and filter
  arithmetic is written as wide combinational products (Logic implementation, in the logic notes). The
  stock flow on two cores used 3,376 CPU s up to global routing, and its detailed routing was stopped after
  27 minutes with 2,827 violations open in its first pass, so a run would take over an hour of two cores
  that the CI does not have, and setup would still miss by about 17 ns. The ``flow`` bench is therefore
  run by ``make flow`` alone, and the three flow rows stand on the pending list with these figures until
  the logic is pipelined and smaller.

Model build race
  A parallel build (``make -j4 tools model-bin``) once linked ``zq_model`` against a half-written
  ``libverilated.a``, because the cold Verilator build was a rule with two plain targets, which make ran twice
  at once. The two archives are now a
  grouped target.

Settling deck kept on the default solver
  Over the first 48 cycles of the tt settling run, KLU took 523 s of CPU against 541 s for the default solver,
  3 % less, and the word at cycle 40 came out +1 instead of -1, after which the two runs part. The default
  solver's rerun matched the settling run of the clean-clone CI run of 963f33d word for word. A conversion
  costs about 160 time points at 5 Newton iterations, and 90 % of the CPU goes into loading the devices, so the
  solver has little to save. Saving only ``v(ref)`` and ``v(fb)`` instead of every node gave the same waveform
  and the same CPU over 12 cycles (135 and 134 s). The deck keeps the default solver and its saves.

Quadrature deck on KLU
  With KLU a quadrature run takes 62 s of CPU against 86 s (mismatch sample 10 at tt, rerun alone from the
  clean-clone CI run of 963f33d), and the phases moved by less than 0.01 deg: ``qerr_deg`` 9.668 against 9.670,
  and 0.0775, 0.1175 and 0.0508 against 0.0777, 0.1161 and 0.0505 deg at tt, ss and ff with no mismatch. The 33
  quadrature runs come before the loop in the sign-off, so the deck now uses KLU.

Model bench CPU
  With its 64-conversion TDC run, the model bench took about 1,750 CPU s a corner at tt against the plan's
  1,200. Three changes were taken, each checked against the parameters of the clean-clone CI run of 963f33d.
  The flash run that places the TDC ramp takes 5 conversions instead of 16 and also gives the model's
  ``flash_tap_ps``, because the tap is read in the second conversion, and the 16- and 5-conversion runs both gave
  72.041067 ps at tt. In the CI run the two flash runs took 21 and 65 s, so the TDC run now starts about 45 s
  sooner. Bands 0 and 31, which only set the band line, run in windows of 5 periods, which moved the band step by
  0.02 % at tt and 0.05 % at ss. After the line's band, only its neighbour on the side of 5.0 GHz is measured,
  because the bands rise with the code and the neighbour on the far side can never be the nearer one.

  With these changes ``python3 benches/model.py --corner tt`` (b0685e7) took 1,319 CPU s and 548 s of wall time,
  of which the flash and TDC runs took 540 s. The same bench at a51e965, run on the same machine just before,
  spent 1,269 s in its decks, and the load on the machine moved single runs by 10 to 40 % between the two, so
  the saving is counted from the runs themselves. The changes drop one band run, the 16-conversion flash run
  and about 30 % of each end band's run, which is 78 s at the a51e965 run's costs and about 130 s at the CI
  run's.
  The TDC run's stop edges, records and fitted parameters were identical to those of the bench at a51e965, and
  every other parameter stayed within 0.02 % of the CI run. At ss (``python3 benches/model.py --corner ss`` at
  df496b2, 1,389 CPU s and 567 s of wall time) the band choice, the flash tap and every parameter outside the
  TDC fit and the kick run stayed within 0.05 % of the CI run. The bench stays above the plan's 1,200 s at the
  CI run's load, because the TDC run, whose settings stay, and the kick run, which no coarser grid held within
  1 %, take about 1,000 s of it there.

Model bench runs not shortened
  The kick run's flicker corner, a weighted mean of the sensitivity close to zero, moves with the time grid far
  more than the 1/f^2 level does. Against 200 steps a period, 175 steps gave 76.2 against 75.7 kHz at tt but
  21.0 against 27.8 kHz at ss (``python3 benches/model.py`` at df496b2), and 150, 100 and 50 steps gave 76.9,
  8.3 and 130 kHz at tt. The trapezoidal correction of the DCO bench corrects the frequency only and cannot help
  here, so the run keeps 200 steps. The divider's supply runs at a 2 ps or 1.5 ps largest step held the delay
  pushing within 0.7 % at tt but moved it from -4.04 to -4.40 fs/mV at ss. The pushing pair and the drift run in
  windows of 15 periods gave the same pushing and a drift 0.7 % lower at tt, but at ss the pushing fell from
  14.67 to 14.33 MHz/V. The deck prints frequencies to 10 kHz, so one digit of either run moves the pushing by
  about 1 %. The TDC run still waits for a flash run, because its stop edges scale with the tap and the model's
  ``flash_tap_ps`` must come from the same run. The TDC noise run ends at 4 ns although its last edge comes at
  2.28 ns at tt, because the tap line runs 30 half taps, to about 2.7 ns at ss, and a run to 2.5 ns saved only
  3 s at tt with the same figures.

Thermal noise of the fine stage
  The fine bench counts the drivers of the cells' arm and en gates, which the noise estimate leaves out because
  its fixture ties those gates to the supply. It read 0.245 ps at ss on the schematic against the 0.2 ps
  allowed. At 5 um the pull-up of each arm driver put its channel noise on the gate of the cell's upper NMOS,
  which sits in saturation and passes it on to the discharge current. At one bias point at ss the arm gate gave
  1.3 of 2.5e-22 A^2/Hz and the en gate 0.36. With 20 um arm pull-ups and 6 um outer NMOS in the NAND3 before
  each of them, the arm edge kept its delay within 3 ps and the bench read 0.202 ps at ss, still 1 % over.
  Pull-ups of 10 um on the en drivers moved the error window's end by 38 ps at ss and were not taken.

  The cells, their arm and en drivers and the error cells' precharge NANDs were then scaled by 1.5 together,
  which keeps the slope and, by equation 17 of the reference, divides every part of the jitter by 1.22. Each
  cell is now a 31.845 um square cap_cmim (about 1.58 pF), a 45 um precharge PMOS in two fingers and two
  13.5 um NMOS. The arm drivers are 7.5 um NMOS with 30 um pull-ups, and the en drivers 7.5 um. The bench
  reads 0.168 ps at ss, with 0.108 ps from the cells, 0.112 ps from the drivers and 0.062 ps of kT/C, and
  0.085 and 0.050 ps at tt and ff (``signoff sim signoff/zq_tdc_fine.toml fine --corner CORNER --schematic
  -j 1`` at 15f7fda). An earlier extraction read about 6 % above its schematic, which would put the drawn
  stage near 0.18 ps at ss.

  The pre-drivers keep their sizes, so the residue edges, ``rb4`` and the DTC nodes ``q0``, ``ql7`` and
  ``hlb`` see the load they had. Their slower edges move the x and error arm edges alike, and these cancel
  in v. The en-off edge that ends the error write has no partner in the x cell, so the rb3 trim went from 6
  to 11.5 um. The 16 codes of the ramp in ``benches/zq_tdc_fine.sp``, read from its waveforms before each
  rising ``ref``, then sum to 1 less than with the first cells at ss and 2 more at tt and ff. At 6 um they
  summed 5 less at ss, and at 17 um 3, 6 and 7 more at ss, tt and ff, where the fine bench read 0.163 ps at
  ss. Because the stage's loop holds a period-two mode that settles slowly, single codes of a 16-conversion
  ramp differ even where the sums agree. A single 45 um precharge finger charged the error cell to only
  1.09 V of 1.14 V before its precharge ended at ss, and two fingers reach 1.15 V.

  The stage's power from ``benches/zq_tdc_fine.sp`` rose from 0.90, 0.84 and 0.96 mW to 1.22, 1.15 and
  1.29 mW at tt, ss and ff, and ``fine_release_ns`` from 1.407, 1.844 and 1.215 ns to 1.469, 1.873 and
  1.238 ns. The transfer of the whole TDC has not been rerun with the new cells.

Capture of the TDC codes
^^^^^^^^^^^^^^^^^^^^^^^^

Codes sampled before they settled
  The logic sampled the thermometer and both channel codes on the falling reference edge, 3.2 ns after the
  conversion's edge. On the ss ramp of the schematic, 25 conversions from 1.21 ns upwards settled after that
  edge (worst -394 ps), and a 128-conversion ramp of the drawn stage gave -667 ps (design review, section
  "Review of the drawn fine stage"). Sizing alone could not win 300 ps over the whole ss range (see "Faster
  fine-stage path not taken"). The channel codes, however, stay in the fine stage's shared arbiters until
  ``g`` switches after the next rising edge, while the thermometer holds until the flash resets.

  The thermometer is still captured on the falling edge. Four kit latches (``sg13g2_dllrq_1``) in ``zq_tdc``
  now pass the channel codes while ``ref`` is low and hold them while it is high, and the decode captures them
  on the next rising edge, where the code picks one of three words formed from the thermometer. The latency
  stays three cycles and ``sel`` stays aligned, and the cold-start testbench prints the same lock cycles, bands
  and gains as before. The latches take ``ref`` unbuffered on ``GATE_N``, so they close two of their own small
  inverters after the edge, well before ``g`` switches. ff is the critical corner for that hold, and there the
  latch inputs first moved 136.5 ps after the latches closed (the same bench with ``--corner ff``). At ss the
  ramp now keeps 1488.5 ps on the thermometer and 1711.9 ps on the channel codes (``signoff sim
  signoff/zarquad.toml tdc --corner ss -j 1`` at 295b3a8, drawn stage).

Fine code held near +1 on the drawn stage at ss
  In the same ss run the fine code read +1 in 170 of the 212 unsaturated conversions, 0 in 33 and -1 in 9, so
  the words rise in flat runs of a whole tap (16 conversions at most). The INL is 133.27 ps and the in-band
  error 9.361 ps. At ff the codes read +1 in 92, 0 in 66 and -1 in 57 conversions, with runs of 8 at most. The
  latches cannot cause this, since they load each output gate with about the gate it had in the ramp deck
  (0.55 and 0.84 um against 1 um) and nothing on the decision path. The drawn stage's ramp before the latches
  rose in flat runs of five to ten 13.75 ps steps, which the design review (section "Review of the drawn fine
  stage") ascribes to the select, residue and window drivers sized on the unwired schematic. The cause was
  then traced to the fine stage's select gate, which took the DTC tap before the quantizer had decided (see
  Flat runs of equal words under Fine stage layout), and the clean-clone CI run of 79087de simulates the
  resized stage with the latches.

Noise deck without its cell
  The first clean-clone CI run of 9ccab5d, the first with the drawn stage back in every bench, stopped the
  ``model`` bench at all three corners in ``benches/zq_tdc_noise.sp`` with "unknown subckt
  zq_tdc_fine_cell". The deck had carried its own copy of the time-register cell because the extracted stage
  is flat, and the copy went when the models configuration took the pre-layout stage for a while. The copy
  is back, and ``tests/scripts/test_noise_cell.py`` again holds it to the fine stage's cell device for device.

Last channel code of the loop's TDC runs
  In the same run the ``loop`` bench stopped at all three corners after its lock-point ramp with "27 samples,
  27 words and 28 intervals for 28 conversions". The channel codes are captured on the next rising edge, and
  a deck's last conversion has none after it. The model's TDC script dropped that conversion, and the loop's
  decks ran one more than their schedule. Both now go through one runner: every deck runs one conversion more
  than it keeps, and the sampling returns only conversions that have a capture edge, so no caller trims.

CPU rates
---------

A pilot was timed before the loop runs were sized, on one core each, with other runs sharing the machine.

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - CPU
     - Source
   * - 20 conversions of the whole TDC (PFD, flash and fine stage)
     - ss
     - 7.1 s a conversion
     - ``python3 scripts/zqspice.py benches/zq_tdc.sp --corner ss --param nconv=20 --param step=60p``
   * - One reference cycle of the whole transistor deck, from zero node voltages
     - ss
     - 177 s
     - ``benches/loop_cycles.sp`` with ``tstop=6.4n``, the reference from 0.2 ns
   * - Five reference cycles of the settling deck (TDC, logic inputs, behavioural oscillator)
     - tt
     - 55 s, about 11 s a cycle
     - ``benches/loop_settle.sp`` with ``tstop=32n``
   * - One DCO run, two fine codes, real divider as load
     - tt
     - 97 s
     - ``benches/zq_dco.sp`` with ``fineon=0 fineon2=64``

A conversion of the TDC takes about 170 time points at about 5 Newton iterations each, and every iteration
evaluates all of its 600 devices, so the TDC and not the logic sets the settling run's cost. A settling run of
200 cycles therefore costs 35 to 65 minutes of one core, depending on the load from other runs, and the
``loop`` bench is given 80 minutes, since its settling run now ends at lock. The whole deck costs about 28 s of CPU a nanosecond, because the DCO
holds the step at 4 ps. Its operating point is computed once, and the reference is aligned to the first divided
edge in the same run, so the start-up is simulated only once. A 128-conversion transfer run of the TDC takes
about 15 minutes at tt, so the in-band row cannot resolve 2 MHz in a ``blocks`` run. Longer records belong in
recorded make targets.

Block bench
~~~~~~~~~~~

The ``blocks`` bench starts the retiming deck, its longest run, beside the oscillator's two end bands and
queues the other decks longest first once the oscillator has asked for its pushing runs. Its band runs
count eight periods a fine code, the retiming searches take five halvings at 8 ps steps, the divider sweeps
skip the frequencies that cannot move their range, and the TDC power comes from six conversions.
``signoff sim signoff/zarquad.toml blocks --corner tt`` at 2d27140 took 866 s of CPU and 313 s of wall time,
against 1,302 and 1,163 s in the clean-clone CI run of 963f33d, and every figure stayed within 0.16 % of
that run's. The machine was less loaded than in CI, and the decks that had not changed took 26 % less CPU.
Old and new decks run back to back at tt, under the same load, gave 193 and 131 s for the retiming deck,
29.3 and 25.8 s for a band run (mean of three bands), 49 and 37 s for the TDC power and 61 and 37 s for the
CML divider. At the CI run's rates that takes about 220 s a corner off the bench, 17 %.

No run of the bench repeats a band or a code. The retiming, divide-by-16, PFD, reference and oscillator
decks already used KLU, the buffer deck is also run by ``model``, and the TDC keeps the default solver.
These settings were tried and not taken:

.. list-table::
   :header-rows: 1

   * - Setting
     - Result
     - Cause
   * - KLU in ``benches/zq_cml_div2.sp``
     - every figure equal at tt, 106.8 s of CPU against 109.7 s
     - no gain beyond the spread of CPU times
   * - Band runs over six periods
     - band 31 moved by 0.22 MHz at tt, band 0 by 0.34 MHz at ss
     - up to 1.4 % of the band step
   * - Pushing runs over 16 periods instead of 25
     - the same 15.33 MHz/V at tt, but 14.33 against 14.67 MHz/V at ss
     - the two frequencies at ss moved by 0.09 and 0.11 MHz, two steps of the printed 10 kHz
   * - 50 steps a cycle in the divide-by-16 sweep
     - the same flags, but at ss the failing 3.6 GHz run gave other ``div16`` edges
     - a run at the edge of division follows the step
   * - Four halvings in the slack searches
     - read from the moves of the CI run: 140 and 180 ps at tt
     - 150 and 191.25 ps with five

TDC ramp settings
-----------------

The ``tdc`` bench ramps the interval once across the corner's whole flash range in 256 conversions, and
``make tdc-ramp`` runs 1,024 in one run. These settings were tried and not taken:

.. list-table::
   :header-rows: 1

   * - Setting
     - Result
     - Cause
   * - Largest time step 48 ps, 40 conversions at tt, 30 ps a step
     - 20 of 40 words moved, the LSB from 35.47 to 37.07 ps, 3 % less CPU
     - the time steps follow the edges, so a larger limit saves little and moves decisions
   * - Largest time step 64 ps, the same ramp
     - 21 of 40 words moved, the LSB to 38.65 ps and word 0 from 144.6 to 124.3 ps, 1 % less CPU
     - the same
   * - Dummy latch inputs on ``t16`` to ``t18`` as a copy of the latch's input pair (0.45 um PMOS and 0.8 um
       NMOS) on a 3 fF node
     - tap 15 within 0.08 ps of the middle taps, but ``t17`` and ``t18`` 0.7 and 1.3 ps late
     - most likely because the pair drives its node without the latch's clocked stack, which changes its load
   * - Dummy latch input NMOS at 1.15 um instead of 1.25 um
     - tap 15 within 0.04 ps, but ``t17`` and ``t18`` 0.4 and 0.9 ps early
     - the lighter nodes rise faster
   * - Tap 0's dummy select gate at 0.75 um instead of 1.5 um
     - tap 0 within 0.03 ps of the middle taps, but the settling runs held their 16-sample average only within
       18.5 ps at ss and 16.9 ps at ff against the 15 ps window, and the step run read 21.4 % at tt
       (clean-clone CI run of da6ddf0)
     - tap 0 is where the loop locks, so its width moves the idle words there, and the lock window had only
       1.5 to 2.7 ps of margin

The select edges ``t16`` to ``t18`` start the residue of taps 13 to 15, so they count as much as tap 15's
width, and the 1.25 um NMOS keeps all four within 0.25 ps. Each of these was measured on one conversion at a
2 ps largest step.

.. include:: notes/dco.rst
.. include:: notes/clocking.rst
.. include:: notes/feedback.rst
.. include:: notes/tdc.rst
.. include:: notes/logic.rst
.. include:: notes/model.rst
.. include:: notes/supply.rst
.. include:: notes/meas.rst
.. include:: notes/crossings.rst

Fine stage layout
-----------------

The fine stage is the one block drawn so far. ``layout/zq_tdc_fine.tcl`` places the kit's device generators
(``sg13_lv_nmos``, ``sg13_lv_pmos`` and ``cap_cmim``) and draws every wire itself. Run ``make layout`` to draw it
in batch Magic into ``build/layout/`` and to check it with ``signoff run signoff/zq_tdc_fine.toml --only
drc,lvs,pex``. ``make signoff`` draws it before it runs the configurations. ``signoff/zarquad.toml``
simulates the extracted stage in every bench, and ``signoff/zq_tdc_fine.toml`` judges the drawn stage alone.

.. image:: img/zq_tdc_fine_layout.png

The four capacitors sit at the top, mirrored about the vertical axis. Below them, one strip holds the two
channels, channel a mirrored on the left and channel b on the right, with the release detectors (``ox``,
``oe``) on the axis. Each channel lists the gates on the shared nets (``q0``, ``hlb``, ``rs_a``, ``rb3``,
``rb4``) next to the axis, and each cell has its arm and enable gates beside it. The DTC row comes next, and
the shared logic (channel select, residue inverters, thresholds, arbiters and outputs) is at the bottom. In
the channel and logic strips every source, drain and gate has its own metal2 column to a metal3 track between
the PMOS and NMOS rows, so no two columns cross; the two devices of an inverter stand one above the other and
share their columns. In the DTC the inverters abut at a 1.1 um pitch, the PMOS and NMOS gates are one poly
line, and each node stays on metal1 from its drain to the next gate. Metal4 risers next to the axis carry the
nets between strips, so both channels see the same length of each shared net.

The device sizes are the Tcl array ``W`` at the top of the script, one entry a device group. PMOS fingers
are at most 15 um wide in the channel strip and 6 um elsewhere, and the cells' 13.5 um NMOS are one finger
each. Change a size there and in ``analog/zq_tdc_fine.spice``, then run ``make layout``. The drivers of the
nets with the most wiring are listed in the Fine stage section of the TDC notes. The kit's
``cap_cmim`` check clips a side to 30 um, so the script lifts that limit for the 31.845 um capacitors, which
Magic draws as 31.85 um and the kit's DRC deck accepts.

====================  ==========================================
Figure                Value
====================  ==========================================
Size                  174.2 x 107.8 um, 18,780 um2
Devices               293 MOS and 4 cap_cmim
Wiring                1,328 fF (C only)
Capacitor nodes       56.2 and 56.3 fF (x cells), 46.7 and 46.9 fF (error cells)
DTC step nodes        4.0 to 4.3 fF with their plates, other DTC nodes 1.5 fF
``g``, ``gbb``        117 and 114 fF
DRC                   no violation (kit deck, antennas and density not run)
LVS                   match
====================  ==========================================

The figures come from ``make layout`` at 7f45d70.

DTC step and the pre-layout models
  The kit's MOS models add a gate fringe and a longer overlap when ``pre_layout=1``, the default that every
  schematic uses, and the extracted netlist sets ``pre_layout=0``. Magic's C extraction does not put those
  back, so the extracted stage is faster than its schematic. At ss the DTC step (half the time from ``p0`` to
  ``p2``) is 96.0 ps in the schematic with its estimated wire loads and 76.1 ps in the same netlist at
  ``pre_layout=0``, while the flash tap of the schematic flash is 98.7 ps. With 1.6 fF of drawn wire a node
  the extracted DTC gave 79.8 ps. A metal1 plate of 4.7 um on each step node (``p0`` to ``p2``, the Tcl
  variable ``dtc_ballast``) adds about 2.5 fF and brings the step to 96.4 ps. Set it to 0 once the flash is
  drawn, because its taps will then lose the same fringe. The plates alone did not mend the TDC at ss: on an
  earlier draw, 2.4 fF added in the netlist on each step node gave an LSB of 60.7 ps and 45.6 ps in band
  (``benches/tdc_transfer.sh``), where the draw before it without them had given 59.9 and 39.0 ps.

DTC on channel tracks
  In the first draw the DTC used the column and track scheme of the other strips, and its nodes carried 4.4 to
  8.2 fF of wiring, about half of it to the neighbouring nodes, against the 1 fF that a flash tap's estimate
  holds. The abutting row brought them to 1.5 to 1.6 fF.

Shared nets across the whole strip
  With the shared logic in the middle of one long strip and the channels at its ends, ``rs_a``, ``rb3`` and
  ``rb4`` carried 94 to 102 fF, and the capacitor nodes 157 fF (``vxa``) and 127 fF (``vxb``), with 107 fF
  of it to ``g`` and ``gbb``. Moving the shared logic and the DTC into their own strips under the axis, the
  gates on the shared nets next to the axis and the channel tracks to a 0.6 um pitch gave 26 to 40 fF on
  those nets and 41 to 57 fF on the capacitor nodes.

Capacitor nodes unequal
  With the capacitor nodes packed among the other tracks, ``vxa`` had 56.8 fF against 49.7 fF on ``vxb``,
  and ``vea`` 50.5 fF against 41.0 fF on ``veb``, because each had other neighbours. The four nodes now have
  tracks of their own at the channel's edge, in the order ``vea``, ``vxa``, ``vxb``, ``veb`` with an empty
  track below, and the pairs differ by 0.1 and 0.2 fF.

Narrow fingers slow the cells
  With every device folded into 3 um fingers, the extracted cell discharged at 1.133 V/ns at ss against
  1.273 V/ns in the schematic (``benches/zq_tdc_fine.sp``), and the release came 210 ps later. The schematic's
  single 9 um NMOS split as three 3 um devices gave 1.151 V/ns, so the kit's models carry about 10 % less
  current a um in 3 um fingers at ss. The cells' NMOS are now one 9 um finger, and the slope is 1.247 V/ns
  against 1.281 V/ns in the schematic with the 20 um arm pull-ups, the rest being the 47 fF of wiring on the
  node. The release is still 160 ps later at ss (2.004 against 1.844 ns), from the wiring on ``rs_a``, the
  arm gates and the detectors.

Generator cells drawn twice
  ``magic::gencell`` names a generator cell by a 30-bit hash of its parameters. A 5 um PMOS and a PMOS of
  five 6 um fingers hashed alike, so Magic drew both into one cell, and DRC and LVS failed on every device of
  either size. The script now draws each parameter set into a cell named after the parameters, with the
  kit's own draw procedures.

Small metal pieces on narrow devices
  The generator leaves a via and a short metal2 on each source and drain, and a 0.16 um metal1 strip on a
  narrow device, which failed M1.d and M2.d. The script pads every strip with metal1 and every
  rail-connected strip with metal2.

Short tracks
  A track whose columns lie at one x failed M3.d, so every track is at least 0.8 um long.

DTC jogs and pads
  The DTC's gate pads were 0.25 um tall and its node jogs 0.21 um, which left 0.02 um notches (M1.b), and an
  isolated 0.4 x 0.21 um pad failed M1.d. Jogs and pads are now both 0.25 um tall, and a ballast plate starts
  at its node's drain line.

Rows too tall for the well ties
  PMOS rows 20 um tall, tried so that the arm pull-ups and the precharge devices were single fingers, put
  P+ diffusion more than 20 um from an nSD tie (LU.a), and the fine bench read 0.237 ps at ss against 0.231
  ps with 6 um fingers. The rows stay at 6 um.

Extracted stage in the TDC at ss
  ``signoff sim signoff/zarquad.toml tdc --corner ss`` on the layout with the 1.5 times cells gave an LSB of
  60.94 ps, 28.31 ps in band, an offset of 70.3 ps, an INL of 62.9 ps, a settle margin of -666.7 ps and
  1.58 mW, against 51.035, 8.235, 199.5, 62.52 and -174.6 ps and 1.11 mW on the schematic with the first
  cells (the clean-clone CI run of 8ac875c; no schematic run with the new sizes was made here). The layout
  before the scaling gave 59.14, 25.13, 111.0, 70.0 and -793.7 ps. The words still rise in flat runs of five
  to ten conversions where the schematic's alternate. The extracted stage releases 160 ps later than its
  schematic at ss and the codes settle later still, so more of them are sampled before they settle (finding
  L2 of the design review). The fine bench read 0.231 ps at ss on the layout before the scaling against
  0.203 ps on its schematic, with the drivers' share rising from 0.127 to 0.167 ps, and the x cell's arm gate
  still moving for 79 ps of its discharge against 40 ps in the schematic.

Fine bench on the extracted 1.5 times cells
  With the cells, arm and en drivers scaled by 1.5, ``signoff sim signoff/zq_tdc_fine.toml fine --corner ss``
  read 0.160 ps on the schematic, but stopped on the extracted layout with "the node does not fall in the
  span". The bench takes the owner of the last conversion from ``g`` 0.5 ns after the reference edge. On the
  layout ``g`` carries 103 fF of wiring and crosses half the supply about 0.55 ns after that edge at ss, so the
  bench reads channel b while channel a converts. Before the scaling the same bench read 0.231 ps on the
  layout. The bench now reads ``g`` a quarter period after the reference edge, and ``signoff run
  signoff/zq_tdc_fine.toml`` at 3c980ff read 0.103, 0.193 and 0.048 ps at tt, ss and ff on the extracted stage,
  with 0.109 ps from the cells, 0.146 ps from the drivers and 0.063 ps of kT/C at ss.

Drawn stage in the loop
  With the cell's ``layout`` key in ``signoff/zarquad.toml``, ``signoff sim signoff/zarquad.toml loop --corner
  ss`` at 3c980ff shifted to tracking at cycle 61 but never held the 16-sample average within the 15 ps window
  (worst 24.6 ps). The tracking words were +1 with a -3 every two to six cycles, and the step run read
  ``step_error_pct`` 34.2 %. The loop benches build the logic from the flash tap (49.25 ps at ss), while the
  extracted stage's ramp gives a 60.9 ps LSB and releases 160 ps later. The models configuration kept the
  pre-layout revision for a while, and now simulates the drawn stage in every bench.

Drivers sized on the schematic
  At 2daf876 ``g`` and ``gbb`` carried 103 fF of wiring each from 12 / 6 um inverters, ``rb3`` 34 fF from a
  line inverter with the trim, and ``rb4`` 42 fF. In the fine stage deck (``benches/zq_tdc_fine.sp``, 16
  conversions, residue drivers as large as the flash's) the extracted stage released at 2.099 ns at ss against
  1.821 ns on its schematic. The drivers in the table of the TDC notes bring it to 1.833 ns against 1.773 ns.
  The residue drivers of that deck were a kit ``inv_2`` before, which rose in 210 ps on the drawn ``rs_a``
  against the flash's 113 ps and cut the x window short, so the deck now uses the flash's own sizes.

Select too early at ff
  With ``g`` and ``gbb`` scaled alone, the early edge of ``g`` came 0.131 ns after ``ref`` at ff, before the
  capture latches in ``zq_tdc`` close. It was 0.131 ns at 2daf876 too. Skewing ``gb`` (8 um down, 4 um up)
  delays that edge and speeds the other. ``g`` now switches 0.167 and 0.176 ns after ``ref`` at ff, 0.226 and
  0.241 ns at tt, and 0.318 and 0.334 ns at ss (``benches/zq_tdc_fine.sp`` on the extracted stage at
  7f45d70), where 2daf876 gave 0.248 and 0.392 ns at ss.

Flat runs of equal words
  Short TDC ramps at ss gave a longest run of 28 equal words at 2daf876, with the fine code +1 in 29 of the
  30 conversions of one count. Each ran ``benches/zq_tdc.sp`` with the fine stage's cell nodes saved, through
  ``scripts/zqspice.py --corner ss --param nconv=48 --param step=3p --param first=500p --netlist`` on the
  schematic cells and the extracted stage, and the words were decoded at the falling edge. The revisions
  between 2daf876 and 7f45d70 were each drawn and extracted with ``make layout``, one change at a time:

  ========================================================  ===========  ================  ===============
  Revision of the extracted stage                           Longest run  Mean code, one    Lowest error
                                                                         count             cell (V)
  ========================================================  ===========  ================  ===============
  2daf876                                                   28           +0.97             0.834
  Drivers of ``g``, ``gbb``, ``rb3``, ``rb4`` and windows   16           0.00              0.700
  Decision path doubled, twelve inverters before ``p0``     15           -0.66             0.694
  As above, two inverters more after ``rb2``                9            +0.24             0.501
  As above, instead two inverters more before ``q0``        8            0.00              0.588
  As above, no trim                                         6            -0.17             0.591
  ========================================================  ===========  ================  ===============

  The cause is in the select gate. In the fine stage deck at ss, ``m0`` fell 615 ps after ``ox`` while the
  DTC's ``p0`` rose 420 ps after it (313 and 434 ps on the schematic), so the select began to pull ``hlb``
  down through the ``p0`` branch before the quantizer had decided. The written error then no longer followed
  q, and the stage ran as a plain quantizer, one word for each tap. The drivers alone left runs of 16.
  Doubling the thresholds, the arbiters and the inverters after them, with the detectors at four times their
  first size, brought ``m0`` to 432 ps, and two more inverters before ``p0`` put it 35 to 55 ps ahead of the
  tap. The select
  gate's own delay on ``hlb`` (44 fF on a 0.6 um stack, about 170 ps at ss) then made every written window
  long, and the ramp ran at code -1 for the lower half of each tap with the error cell at the detector's
  trip. Two inverters more before ``q0`` take that delay out. The ``rb3`` trim stays at 11.5 um, which gives
  a mean code of 0.00 across one tap.

Error cell written below the trip
  On the last revision some +1 decisions still write the error cell to 0.54 to 0.6 V, below the detector's
  trip near 0.7 V, and the conversion after it writes nothing. The ss ramp shows these as words stepping
  3, 7, 3, and the fine stage deck shows them at tt and ff, where it then misses a release (``fine_release_ns``
  reads 7.9 and 7.7 ns). At ff the select gate takes 160 to 170 ps from ``p2`` to ``hlb`` against 125 to 135
  ps from ``p0`` and ``p1``, so the +1 step is long, and ``hlb`` starts from 1.40 V because ``ox`` couples
  9.5 fF into it. A near-threshold decision that settles at the ``p1`` tap also writes a long window. This is
  not mended. The hold PMOS on ``hlb`` was tried at 4 um, because ``hlb`` resets only to 0.84 V at ss: the
  written windows then grew by about 130 ps and the cells went below the trip, so it stays at 1.5 um.
  The same short ramp at 7f45d70 at tt (2 ps a step from 400 ps) and ff (1.5 ps a step from 300 ps) gave a
  longest run of 14 and 4 words, with 6 and 7 conversions that wrote the error cell below 0.63 V. The run of
  14 at tt is code 0 in the middle of a tap, with the error cell written to 0.86 to 0.89 V each time. It may
  be the quantizer's idle pattern near zero, and it was not traced further.

Resized stage in the TDC at ss
  ``signoff sim signoff/zarquad.toml tdc --corner ss`` at 7f45d70, the 256-conversion ramp on the extracted
  stage, gave the figures below beside the drawn stage before (the run in Extracted stage in the TDC at ss)
  and the schematic with the first cells (the clean-clone CI run of 8ac875c).

  ================================  ===========  ==============  =============
  Figure                             7f45d70      Drawn, before   Schematic
  ================================  ===========  ==============  =============
  LSB (ps)                          50.97        60.94           51.04
  Offset (ps)                       236.0        70.3            199.5
  In band (ps)                      10.57        28.31           8.24
  INL, 8-word averages (ps)         35.1         62.9            62.5
  Settle margin (ps)                -560.2       -666.7          -174.6
  Power (mW)                        1.64         1.58            1.11
  ================================  ===========  ==============  =============

  The same run printed ``tdc_release_ns`` 1.833 ns against ``tdc_release_schematic_ns`` 1.773 ns, where the
  fine stage deck gave 2.099 against 1.821 ns at 2daf876. Below 1.29 ns the words alternate, with steps of
  four where a +1 decision wrote the error cell below the trip (see above). From 1.29 ns up the words rise in
  runs of exactly 14, one word each 2 td, which is the stage without its error feedback. The 27 conversions
  with a negative settle margin start at 1.19 ns, so these codes are sampled on the falling edge before they
  settle (finding T1 of the design review), and the runs there were not traced further. The longest run is
  14.

Fine bench on the resized stage
  ``signoff sim signoff/zq_tdc_fine.toml fine --corner ss`` at 7f45d70 read 0.185 ps on the extracted stage
  (0.110 ps from the cells, 0.134 ps from the drivers and 0.063 ps of kT/C), against 0.193 ps at 3c980ff.
  At tt the bench stopped with "no rising crossing of 0.600 V", because its last conversion followed an
  error cell written below the trip.

Select gate order
  With the tap device (``p0``, ``p1``, ``p2``) above the decision device in each branch of the select gate,
  a +1 decision left ``p0`` and ``p1`` connecting ``s0`` and ``s1`` (18 fF) to ``hlb`` before ``p2`` came, so
  the +1 step was 40 ps longer at ff. The decision device is now above the tap device, and the tap's gate
  load is unchanged. At 53e8b35 ``hlb`` carries 29 fF of wiring, and ``signoff sim signoff/zq_tdc_fine.toml
  fine`` read 0.091, 0.183 and 0.047 ps at tt, ss and ff. The fine stage deck gave a release of 1.864 ns
  at ss against 1.773 ns on the schematic, and at ff it still lost one release, with the lowest error cell at
  0.638 V. The short ramp at ss gave a longest run of 6 words and a mean code of 0.00 across one tap, but
  9 of its 44 conversions still wrote the error cell below 0.7 V (lowest 0.662 V) and the words still step
  by four in places. The 256-conversion ramp was not run on this revision.
