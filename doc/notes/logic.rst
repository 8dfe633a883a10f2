Loop logic
==========

The loop logic runs on the reference clock and turns each TDC conversion into a new DCO
tuning word. With ``COLD_START = 1`` it also brings the PLL up from reset: it enables the
bias and the DCO, searches the band, acquires, normalizes the TDC and DCO gains and then
tracks, with lock detection and a register block. With ``COLD_START = 0`` (the default) it
starts from the preset codes in acquisition with the nominal gains, which is how the
transistor loop decks run it.

.. list-table::
   :header-rows: 1

   * - Module
     - Function
   * - ``zq_top``
     - connects the modules, one input and one output vector for ``d_cosim``
   * - ``zq_sequencer``
     - start-up states, band register, clamp-rule band moves, error stop
   * - ``zq_band_search``
     - binary search on ``tap4`` counts, then the drift at the found band and both neighbours
   * - ``zq_tdc_decode``
     - thermometer to binary, lock-point offset, flash correction table
   * - ``zq_tdc_norm``
     - TDC gain from the ck180 step, and its slow update in tracking
   * - ``zq_dco_norm``
     - DCO gain from fine steps of 8 units, and the band steps in fine units
   * - ``zq_loop_filter``
     - PI filter with two gears, low-pass on the proportional path, dither, clamps, clamp rule
   * - ``zq_lock_detect``
     - lock and loss of lock
   * - ``zq_regs``
     - register block on the register bus
   * - ``zq_phase_average``, ``zq_divide``
     - 16-sample average with its window test, and a sequential divider, shared by the others

Pipeline
--------

A conversion starts at a rising edge of ``ref``. Its new DCO code reaches the outputs
exactly three reference cycles later.

.. list-table::
   :header-rows: 1

   * - Stage
     - Edge
     - Register
   * - 0
     - falling ``ref``, 3.2 ns after the conversion's edge
     - ``zq_top`` captures ``therm``
   * - +1
     - next rising edge
     - ``zq_tdc_decode`` captures ``q_a`` and ``q_b`` and registers ``phase`` and
       ``saturated``
   * - +2
     - second rising edge
     - ``zq_loop_filter`` registers the tuning word and the integrator
   * - +3
     - third rising edge
     - ``zq_loop_filter`` registers ``fine[63:0]`` and ``dith``

The fine stage decides its channel code late in the conversion, up to about 3.9 ns after
the conversion's edge at ss, so the code is not taken at stage 0. While ``ref`` is low,
``zq_tdc_decode`` forms the three candidate words (fine code -1, 0 and +1) from the held
thermometer, and at stage +1 the channel code picks one of them into the output register.
The code path into that register is a 2-bit select and a multiplexer, and the latency is
the same as with a capture at stage 0.

A ``sel`` set at a rising edge selects the ck180 edge for the next conversion, whose
decoded sample appears two edges after ``sel``. A change of the word at stage +2 shows in
the difference of two decoded samples three edges later. The normalizations are built on
these two latencies (``SEL_LATENCY = 2`` in ``zq_tdc_norm``, ``CODE_LATENCY = 4`` from the
offset register in ``zq_dco_norm``).

TDC input timing
----------------

The thermometer and the channel codes are captured on opposite edges, and the logic flow
must constrain each against its own edge. The channel codes reach the logic through kit
latches (``sg13g2_dllrq_1``) inside ``zq_tdc``, which are transparent while ``ref`` is low
and hold while it is high. They therefore hold through the rising edge whatever the clock
tree's delay, and change again only after the next falling edge.

.. list-table::
   :header-rows: 1

   * - Input
     - Capture edge
     - Settled before the edge at ss
     - Held after the edge
   * - ``therm[15:0]``
     - falling ``ref``
     - 1.49 ns (300 ps required)
     - until the flash resets, at least 1.47 ns at ff
   * - ``q_a[1:0]``, ``q_b[1:0]``
     - rising ``ref``
     - 1.71 ns at the latch input (300 ps required), less the latch's delay of up to
       315 ps
     - until the latches open on the next falling edge, 3.2 ns

The capture flops see ``ref`` through the clock tree, about 0.2 ns late at ff and 0.4 ns
at ss. This lateness adds to the setup of both inputs and takes from their hold, which
leaves the channel codes about 2.8 ns of hold. Note that ``d_cosim`` samples at the ideal
edge, so the co-simulation cannot show a violation of these constraints, and the flow's
timing report must. The settle figures are printed by the ``tdc`` bench (TDC notes,
section "Settle margin"). The thermometer's hold and the latch's delay were read from the
waveforms of that bench's ramps on the drawn fine stage (``signoff sim
signoff/zarquad.toml tdc --corner CORNER`` at 295b3a8, ff and ss). The hold is the least
time from a falling edge to the first change of any ``therm`` bit after it.

Filter
------

The decoded ``phase_fine`` carries 4 fractional bits. The filter scales it by
``loop_norm = tdc_gain * dco_norm`` into fine units and forms the error ``e``. The
integrator adds ``rho * e`` each cycle. The proportional path takes ``alpha * y``, where
``y`` is the first-order low-pass ``y += lambda * (e - y)``, so the TDC's idle tone at
fref/2 moves the word by a fraction of a unit. In tracking, ``lambda`` is 1/2 with
``lambda_half`` set, as after reset, and 1/4 with it cleared. Acquisition always uses 1/4,
because 1/2 there delays lock by about 3 us in the model. The tuning word is ``FINE_PRESET`` plus the integrator plus the
proportional term, rounded to five fractional bits and clamped to 0 to 64 31/32.

.. list-table::
   :header-rows: 1

   * - Gear
     - alpha
     - rho
   * - Acquisition
     - 1/8
     - 2^-10
   * - Tracking
     - 25/512
     - 2^-14

The integer part of the word sets how many of the 64 thermometer units are on, and a
first-order accumulator of the five fractional bits drives ``dith``. While the word is
clamped, the integrator is held whenever its step points further into the clamp.

The filter shifts from acquisition to tracking once the 16-sample average of the error has
stayed within the lock window (15 ps) for ``shift_cycles`` cycles (32). In the shift
cycle the integrator also takes ``alpha_acq - alpha_track`` times the 16-sample mean of the
error, so the word keeps its mean across the shift and moves by no more than the
proportional path moves it in any cycle. The single low-passed error would carry the TDC's
idle tone into the integrator. ``START_GEAR`` can hold either gear for tests.

While ``run`` is low the word is frozen at the preset plus the integrator, without the
proportional term, and the dither keeps running. The normalizations add their offsets to
that frozen word. A preload replaces the integrator and loads the matching word in the
same cycle.

The clamp rule works in both gears once the logic is calibrated. A word within 4 units of
either clamp for 64 cycles moves the band one step toward that clamp, moves the integrator
by the band step kept for that direction and holds the acquisition gear for 64 cycles. The
band register changes one cycle after the integrator, so that the band and the fine code
reach the DCO on the same edge.

Start-up
--------

With ``COLD_START = 1`` the sequencer runs the states below from reset. The state number
is readable in the status register. The cycle counts are those of the cold-start testbench
(``zq_cold_start_tb``, a behavioural DCO and TDC) over ten of its cases, without the sweep
of the first trial band.

.. list-table::
   :header-rows: 1

   * - State
     - Name
     - What happens
     - Cycles
   * - 1, 2
     - ``OFF``, ``POWER``
     - ``en`` rises, the divider is released after 32 cycles so that ``tap4`` runs
     - 65
   * - 3
     - ``SEARCH``
     - binary search, then drift at the found band and both neighbours
     - 1,200 to 1,510
   * - 4, 11
     - ``RESTART``, ``APPROACH``
     - divider restart at the chosen band with the fine code at its top, then the
       integrator preload when the interval nears the lock point
     - 5, then 22 to 62
   * - 5
     - ``ACQUIRE``
     - acquisition gear, held until the averaged error has been in the window for 256
       cycles after the gear's own 32
     - 305 to 396
   * - 6
     - ``TDC_NORM``
     - codes frozen, TDC gain normalization
     - 168
   * - 7
     - ``DCO_NORM``
     - codes frozen, DCO gain normalization and band steps
     - 318
   * - 8
     - ``RESUME``
     - acquisition gear with the normalized gains until the filter shifts
     - 53 to 74
   * - 9
     - ``TRACK``
     - tracking gear, lock detection, TDC gain updates
     -
   * - 10
     - ``STOPPED``
     - sticky error, codes held
     -

State 0 (``PRESET``) is the only state with ``COLD_START = 0``. Writing the restart bit
starts the sequence at ``POWER`` from any state, with either setting, and clears the error.

Band search
   The search tries each band bit from the top and keeps it while ``tap4`` counts no more
   than 720 periods in 180 reference cycles, so it ends at the highest band that runs no
   faster than 5.0 GHz. ``tap4`` is counted in its own clock domain in Gray code and read
   through two flops. The drift is then measured at the found band, at the band above,
   at the band above with the fine code 16 units lower, and at the band below. For each,
   the divider is restarted with the fine code frozen (at its top unless said otherwise),
   and a line is fitted by least squares to the first 16 samples inside the flash (at most
   128 cycles). The fine code sits at the top because a restart starts the interval above
   the flash, so a band must run fast for the interval to enter it. The band below is
   skipped when the two first drifts show that it runs too slow to enter the flash
   (slower than 0.25 LSB a cycle at the top code). The two drifts of the band above give
   the drift of 16 fine units, which converts each band's drift into the fine code it
   needs, with no nominal gain in it. The band that needs the code nearest the centre is
   chosen, and the drift differences to both neighbours are kept as the band steps. A
   neighbour without a measurement borrows the other's step with the sign turned.

Approach and preload
   After the restart at the chosen band the fine code stays at its top, so the interval
   moves down through the flash. When the decoded phase comes within four cycles of drift
   above the lock point, the integrator is preloaded with the fine code the drift measured
   and acquisition starts. A residual beyond 28 units stops the sequencer.

TDC gain
   With the codes frozen, ``sel`` alternates in blocks of 16 cycles, ABBA twice. The
   first and last two samples of each block are dropped, and the sum of the B samples
   less the A samples over 48 of each gives the 200 ps step, since ABBA cancels a linear
   drift. The gain is 65536 times 48 times 16 over that sum (Q0.16 UI per LSB), and a gain
   outside 0.5 to 2 of ``TDC_GAIN`` or any saturated sample is a failure.

DCO gain
   With the codes frozen and ``sel`` at 1, so that the interval sits 200 ps up, the word is
   stepped by +8 units (A) and -8 units (B) in blocks of 8 cycles, ABBA BAAB four times.
   The phase traces a triangle of 82 ps either way. The logic correlates the phase with
   that triangle, which is orthogonal to a constant and to a linear drift, and divides
   the triangle's energy by the correlation. A gain outside 0.5 to 2 of ``DCO_NORM`` or a
   saturated sample is a failure. The kept drift differences are then scaled by both
   normalized gains into the band steps in fine units.

Tracking
   Every 32 to 39 cycles (a 7-bit LFSR picks the spacing) ``sel`` takes the ck180 edge for
   one conversion. The filter receives that sample less the step at the present gain
   (2^20 / gain in sixteenths of an LSB, from a divider that reruns whenever the gain
   changes), so the fine stage's noise shaping stays whole. A saturated probe sample is
   replaced by the previous sample, and the lock detector skips every probe sample. The
   step is measured as the sum of the probe and the 7 samples after it, less the mean of the
   8 samples before it and the 8 after those, which removes a linear drift. The gain moves
   by 1/1024 of the error of that step times the gain from one UI. The spread of the spacing
   keeps the probe off a fixed phase of the TDC's idle pattern. Clear ``gain_tracking`` to
   stop the updates.

Lock
   ``locked`` rises after the 16-sample average has stayed within 15 ps for 128 cycles in
   tracking. Sixteen raw samples in a row beyond 100 ps, or one saturated sample, are a
   loss of lock. A loss returns to acquisition, and the third loss in a row starts the
   band search again. The count clears after 1,024 cycles of lock.

Errors
   A failure sets the sticky ``error`` output and a cause in the status register, holds
   the codes and stops the sequencer.

.. list-table::
   :header-rows: 1

   * - Cause
     - Meaning
   * - 1
     - no TDC sample inside the flash at the found band
   * - 2
     - no drift at either neighbour of the found band
   * - 3
     - residual at the chosen band beyond 28 fine units, or the word clamped for 256
       cycles in acquisition
   * - 4
     - TDC gain out of range, a saturated sample or a step that is not positive
   * - 5
     - DCO gain out of range or a saturated sample
   * - 6
     - no approach within 255 cycles, or no normalization within 4,095 cycles of
       acquisition

Registers
---------

The register bus is sampled on the rising edge of ``ref``. A write takes ``reg_write``
high for one cycle with ``reg_addr`` and ``reg_wdata``. ``reg_rdata`` shows the register at
``reg_addr`` combinationally. Gains that the logic measures are written into their
registers, and a bus write in the same cycle wins.

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Reset
     - Content
   * - 0
     - control
     - 0x0009
     - bit 0 ``lambda_half``, bit 1 band override from register 8, bit 2 freeze the codes,
       bit 3 ``gain_tracking``, bit 15 restart (write only)
   * - 1
     - status
     - read only
     - bits 3:0 state, 4 ``locked``, 5 ``error``, 6 tracking, 7 saturated, 10:8 cause,
       12:11 losses in a row
   * - 2
     - TDC gain
     - ``TDC_GAIN``
     - UI per LSB, Q0.16
   * - 3
     - DCO gain
     - ``DCO_NORM``
     - fref per fine unit, Q10.6
   * - 4
     - LSB
     - ``LSB_PS``
     - ps, Q8.8, used by the lock and gear windows
   * - 5
     - shift time
     - 32
     - cycles in the window before the gear shift, 6 bits
   * - 6
     - lock time
     - 128
     - cycles in the window before ``locked``
   * - 7
     - windows
     - 0x640F
     - bits 7:0 lock window (15 ps), bits 15:8 loss window (100 ps)
   * - 8
     - band
     - 0
     - write: the band used while the override is set; read: the band on ``coarse``
   * - 9
     - word
     - read only
     - tuning word, Q7.5
   * - 10, 11
     - band steps
     - read only
     - up and down, fine units, Q10.5
   * - 12
     - band count
     - read only
     - ``tap4`` periods of the last search window
   * - 13
     - drift
     - read only
     - drift of the chosen band at the top code, LSB a cycle, Q8.8
   * - 16 to 31
     - flash correction
     - 0
     - entry for flash counts 0 to 15, bits 7:0, sixteenths of an LSB, signed

Parameters
----------

Parameters are given to ``zq_top`` and to the cosim wrapper ``zq_cosim`` under the same
names.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - ``COARSE_PRESET``
     - 16
     - band after reset
   * - ``FINE_PRESET``
     - 1024
     - tuning word at reset, Q7.5 (32.0 fine units)
   * - ``TDC_GAIN``
     - 11567
     - nominal TDC gain, td / 200 ps in Q0.16 (35.3 ps)
   * - ``DCO_NORM``
     - 10000
     - nominal fref per fine unit, Q10.6 (1.0 MHz a unit)
   * - ``LSB_PS``
     - 9037
     - TDC LSB in ps, Q8.8 (35.3 ps)
   * - ``LOCK_CODE``
     - 4
     - TDC word at the lock point, passed to ``zq_tdc_decode``
   * - ``START_GEAR``
     - 0
     - 0 acquisition then shift, 1 acquisition only, 2 tracking only
   * - ``COLD_START``
     - 0
     - 0 presets in acquisition, 1 the sequencer from reset

A positive ``phase`` means that the feedback edge is late, so the word rises. With a
positive ``DCO_NORM`` that assumes that a fine unit turned on raises the frequency.

Ports of zq_top
---------------

.. list-table::
   :header-rows: 1

   * - Bits
     - Signal
     - Notes
   * - ``inputs[0]``
     - ``ref``
     - logic clock
   * - ``inputs[1]``
     - ``rstn``
     - asserted asynchronously, released on the second rising edge
   * - ``inputs[17:2]``
     - ``therm[15:0]``
     - flash thermometer
   * - ``inputs[19:18]``, ``inputs[21:20]``
     - ``q_a[1:0]``, ``q_b[1:0]``
     - fine stage channels
   * - ``inputs[22]``, ``inputs[23]``
     - ``up``, ``dn``
     - PFD, not used
   * - ``inputs[24]``
     - ``tap4``
     - 625 MHz from the divider, counted by the band search
   * - ``inputs[25]``, ``inputs[30:26]``, ``inputs[46:31]``
     - ``reg_write``, ``reg_addr``, ``reg_wdata``
     - register bus
   * - ``outputs[63:0]``
     - ``fine[63:0]``
     - thermometer units
   * - ``outputs[64]``
     - ``dith``
     - dither unit
   * - ``outputs[69:65]``
     - ``coarse[4:0]``
     - band
   * - ``outputs[70]``
     - ``sel``
     - 1 takes the ck180 edge
   * - ``outputs[71]``
     - ``en``
     - runs the reference and the DCO
   * - ``outputs[72]``
     - ``div_rstn``
     - divider restart, active low
   * - ``outputs[73]``, ``outputs[74]``, ``outputs[75]``
     - ``locked``, ``error``, ``tracking``
     -
   * - ``outputs[91:76]``
     - ``reg_rdata``
     -

While ``rstn`` is low every output holds its preset value (``fine`` at ``FINE_PRESET``,
``coarse`` at ``COARSE_PRESET``, the rest at 0), even before the first clock edge. With
``COLD_START = 0``, ``en`` rises at reset release and ``div_rstn`` one cycle later, as
before.

Co-simulation
-------------

The subcircuit ``zq_logic`` in ``benches/lib/logic.spice`` runs the logic inside
ngspice. Each input passes through a kit ``sg13g2_buf_1`` and an ``adc_bridge`` with both
thresholds at vdd/2, so no input is ever unknown. Each output leaves through a
``dac_bridge`` with 30 ps edges into a kit ``sg13g2_buf_1`` whose output is the port.

Build the Icarus image and place it in the run folder before you run a deck that uses
``zq_logic``::

   scripts/build_logic.sh build/run/tt/logic_smoke/zq_cosim.vvp -P START_GEAR=0
   python3 scripts/zqspice.py benches/logic_smoke.sp --corner tt --out build/run/tt/logic_smoke

The lines that make ``d_cosim`` work with Icarus are::

   .model logic_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
   .model logic_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
   + t_rise=30p t_fall=30p
   .model logic_cosim d_cosim simulation="ivlng" sim_args=["./zq_cosim.vvp"] delay=1p
   Acosim [ dn_d up_d ... therm0_d rstn_d ref_d ] [ div_rstn_q en_q ... fine0_q ] logic_cosim

``zq_cosim`` ties ``tap4`` and the register bus low and passes ``outputs[72:0]`` on, so the
loop decks keep their 24 inputs and 73 outputs. The sequencer therefore cannot run inside
ngspice, and the decks use ``COLD_START = 0``.

The digital nodes are listed with the most significant bit of each Verilog port first,
and the ports follow in declaration order. The image must have a single top module, so
``build_logic.sh`` compiles with ``-s zq_cosim``. ``zq_cosim`` writes
``logic_trace.txt`` in the run folder with one line a reference cycle, taken at the
falling edge:

.. list-table::
   :header-rows: 1

   * - Column
     - Content
   * - 1
     - cycle
   * - 2, 3
     - ``phase``, ``saturated``
   * - 4
     - gear (0 acquisition, 1 tracking)
   * - 5, 6
     - fine units on, ``dith``
   * - 7
     - tuning word in fine units
   * - 8
     - clamp flag
   * - 9
     - integrator in fine units

Smoke run
---------

``benches/logic_smoke.sp`` holds reset for two cycles and then holds the flash at three
taps. One ns after the eleventh reference edge, the flash steps to five taps (4 LSB
later), and the deck times the jump of the fine count from that conversion's edge.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``logic_latency_cycles``
     - ``logic_fine_delay_ps``
     - ``logic_fine_step``
     - ``logic_sign_ok``
     - CPU s
   * - tt
     - 3
     - 134
     - 7
     - 1
     - 63
   * - ss
     - 3
     - 188
     - 7
     - 1
     - 56
   * - ff
     - 3
     - 104
     - 7
     - 1
     - 55

``logic_fine_delay_ps`` is the time beyond whole cycles, from the ``ref`` source edge
through the input buffer, the bridges and the output buffer into 10 fF. The runs used
the default parameters and a stand-in for ``zq_tdc_decode`` with the same interface
(flash count times two plus the channel a fine output, minus ``LOCK_CODE``), because the
decode was not in the tree yet. Three taps are then exactly the lock code, and the step
of 4 LSB moves the word by 7.9 fine units.

Power
-----

The ``power`` row is judged at tt on ``power_mw`` of the ``blocks`` bench, which is the
analog power that the bench simulates (``analog_power_mw``) plus the logic's power
(``logic_power_mw``). The bench finds the logic's share on its own at every corner, in
four steps that ``scripts/zqpower.py`` runs in the folder ``logic_power``:

1. Yosys reads ``rtl/`` with ``COLD_START = 1``, flattens ``zq_top`` and maps it onto the
   kit's standard cells with the corner's Liberty. The kit has no Liberty at 1.14 or
   1.26 V, so ss takes the slow file at 1.08 V and ff the fast file at 1.32 V.
2. ``zq_model case`` runs a cold start with the corner's file in ``tests/cases`` and TDC
   noise on, and goes on for 320 reference cycles after ``locked`` rises. With
   ``--stimulus`` it writes the ports of ``zq_top`` after every evaluation of the logic.
3. Icarus replays those ports on the netlist with the kit's cell models
   (``benches/lib/zq_power_tb.sv``), compares every output with the model's and dumps
   the nets over the 320 cycles after lock.
4. OpenSTA reads the netlist and the dump, with ``ref`` at 6.4 ns and ``tap4`` at 1.6 ns,
   and ``report_power`` gives the total.

The activity is therefore that of the logic running locked: tracking with its ck180
probes, the dither, lock detection and the ``tap4`` counter, which runs at 625 MHz
whenever the divider does. OpenSTA's ``read_vcd`` annotates pins and not nets, so the
dump's header is rewritten with every cell pin as a variable that shares its net's
identifier. The bench fails if a net has no variable, if an output differs from the
model's at any evaluation, or if the report has no total that its groups add up to.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``analog_power_mw``
     - ``logic_power_mw``
     - ``power_mw``
     - Logic, sequential, mW
     - Logic, CPU s
   * - tt
     - 19.31
     - 33.31
     - 52.62
     - 25.78
     - 95.3
   * - ss
     - 18.34
     - 26.18
     - 44.52
     - 20.98
     - 104.4
   * - ff
     - 20.83
     - 38.20
     - 59.03
     - 30.58
     - 95.6

The rows are from ``signoff sim signoff/zarquad.toml blocks --corner CORNER`` at 1839362
(tt), cf84b3c (ss) and 2ea7c85 (ff). The power row's limit is 80 mW at tt. The last column
is what the logic step adds to the bench's CPU, which was 906, 902 and 1,055 s in all at
tt, ss and ff on one core. The netlist has 51,720 cells, 2,599 of them flip-flops, and 77
to 80 % of the logic's power is the internal power of those flip-flops, which are clocked
every cycle. Note that the netlist has no clock tree and no wire load, and that the replay
has no delays, so the figure leaves out the clock tree's power and any glitches.

Tests
-----

``tests/rtl/run.sh`` (``make test-rtl``) compiles and runs every ``*_tb.sv`` bench in
``tests/rtl`` against ``rtl/*.sv``, lints the RTL with ``verilator --lint-only -Wall``,
builds the cosim image, and ends with one line ``N passed, N failed, N listed misses``. It
exits non-zero on any failure or compile error. A listed miss is a known failure that stays
in the bench with its reason, printed as a ``MISS`` line.

.. list-table::
   :header-rows: 1

   * - Bench
     - Checks
   * - ``zq_cold_start_tb``
     - fourteen cold starts of ``zq_top`` with a behavioural DCO (band table, fine unit, dither),
       divider and first-order shaped TDC, and ``tap4`` from the DCO: band, lock, TDC gain
       within 3 % and DCO gain within 5 % of the model's own, and no saturated sample from
       acquisition on, at tt, ss and ff-like gains, with the first edge after a restart
       1.4 ns after the reference edge, with the target at 0.3, 0.5 and 0.9 of a
       band step and the fine unit 15 % low; the search's first trial band at the target
       (0.05 of a step either way) with the ``tap4`` phase swept over four starts; the error bit with a dead TDC and with a fine
       range below the band step; a 300 ps phase jump that loses lock and locks again; a
       43 MHz band drift over 30,000 cycles followed by the clamp rule without a loss; a TDC
       8 % slower after lock followed by the gain updates within 2 %
   * - ``zq_loop_filter_tb``
     - two register stages from ``phase`` to ``fine``, the low-pass at both ``lambda``, both
       gains in both gears and both signs, both clamps with the integrator held, dither
       average, frozen word with offsets and the dither running, preload, the clamp rule's
       band move and integrator step, the gear shift's hand-over of the mean error and its timing
   * - ``zq_lock_detect_tb``
     - lock within 144 cycles on the shaped word with 30 and 54 ps steps and the lock point
       swept over 17 offsets, no lock at 25 ps, loss after 16 samples beyond 100 ps and not
       after 15, loss on a saturated sample, a kept-out sample ignored
   * - ``zq_tdc_decode_tb``
     - every count with every fine code on either channel, saturation, bubbles, latency,
       the channel code as it stands at the rising edge, channel choice, the correction
       table
   * - ``zq_regs_tb``
     - reset values, read-only registers, writes, the restart pulse, the bus over a hardware
       load, the correction table's sign
   * - ``zq_top_tb``
     - presets before the first edge and through reset, order of ``en`` and ``div_rstn``,
       no X or Z over 300 cycles of seeded random TDC inputs, three cycles from the
       conversion's edge to the fine jump and its sign, for a thermometer step and for a
       channel code step, the thermometer taken at the falling edge and the channel code at
       the next rising edge, immediate reset assertion

``tests/rtl/reset.sh`` runs ``zq_top`` with ``COLD_START`` 0 and 1 side by side for 5
cycles of reset and 4,000 cycles after it, with every input driven (seeded random TDC
codes and PFD, ``tap4`` at 625 MHz, rare random register writes away from the control
register), and prints ``reset_unknowns``, the number of output bits that were X or Z at any
falling edge. It exits non-zero only when it cannot run.

``tests/faults/logic_band_compare.patch`` is a deliberate test bug for ``patch -p1``. It
turns the band search's comparison around, so that a trial bit is kept when the band runs
too fast. Applied to a copy, it makes 19 of the 30 checks of ``zq_cold_start_tb`` fail: the
search ends at band 16 and every cold start that should lock stops with the error bit.

.. list-table::
   :header-rows: 1

   * - Run
     - Result
   * - ``bash tests/rtl/run.sh``
     - 108 passed, 0 failed, 0 listed misses
   * - ``bash tests/rtl/reset.sh``
     - ``reset_unknowns = 0``
   * - ``zq_cold_start_tb``, lock from reset release
     - 14.91 to 16.10 us over the twelve cases that lock

These results are from commit 295b3a8, where the cold-start cases print the same lock
cycles, bands and gains as on the commit before the channel codes moved to the rising edge.
The lock-time check applies to the nominal case only, which locks at 15.56 us against the
15.8 us allowance of the plan. The tracked gain in the case with the TDC 8 % slower ends
0.73 % low.

Logic implementation
--------------------

The logic is taken to a routed layout by the kit's stock OpenROAD flow
(OpenROAD-flow-scripts in ``$FLOW_HOME``, platform ``ihp-sg13g2``). ``flow/run.sh`` runs
the flow's ``route`` target on ``rtl/*.sv`` with ``zq_top`` as the top, reading the
SystemVerilog through Yosys's ``read_slang``. It then extracts the routed wires with the
platform's OpenRCX rules in one more OpenROAD session (``flow/slack.tcl``) and times the
design at the slow and fast corners with both of them loaded. The work folder is
``build/flow``, and nothing in it is committed. Run it through the bench::

   make flow

The bench (``benches/flow.py``) prints ``setup_slack_ns`` and ``hold_slack_ns`` as the worse
of the two corners, ``route_violations`` from the detailed router's report, the slack of
each corner, the cell count and areas, and ``cpu_s``. A report that is missing, a section
without a path, a path of the other corner and a slack whose sign disagrees with its
verdict all fail the bench.
The router's report must also agree with the last count in its log. The reader is
``scripts/zqflow.py``, tested by ``tests/scripts/test_zqflow.py`` in ``make test-meas``.

Flow settings
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - ``CORNERS``
     - ``slow fast`` (1.08 V 125 C, 1.32 V -40 C)
     - the flow repairs and times both ends, not the typical corner alone
   * - ``SYNTH_ARGS``
     - ``-noabc``
     - the generic ABC pass inside ``synth`` ran for over 14 minutes on the
       multipliers without finishing, and the kit's ABC mapping follows anyway
   * - ``ABC_AREA``
     - 1
     - the speed script took 367 s of CPU against 136 s and gave 116,600 cells against
       106,900, with no better slack
   * - ``ABC_CLOCK_PERIOD_IN_PS``
     - 6400
     - the platform reads the period from the SDC by a pattern that this SDC does not match
   * - ``REMOVE_ABC_BUFFERS``
     - 1
     - removing ABC's buffers one move at a time ran for minutes without moving the worst slack
   * - ``TNS_END_PERCENT``, ``SKIP_LAST_GASP``
     - 10, 1
     - bound the run time of setup repair
   * - ``HOLD_SLACK_MARGIN``, ``SETUP_SLACK_MARGIN``
     - 0.1 ns, 0.05 ns
     - repair targets
   * - ``MAKE_TRACKS``, ``FASTROUTE_TCL``
     - 0.48 um by 0.42 um on Metal1 to Metal5, layer adjustment 0.3
     - tracks on the cells' grid route in fewer passes
   * - ``CTS_CLUSTER_SIZE``, ``CTS_BUF_DISTANCE``
     - 8, 100 um
     - the kit's fanout limit of 8 binds the clock tree too
   * - ``FILL_CELLS``
     - ``sg13g2_fill_1 sg13g2_fill_2``
     - decap cells break rule M1.b
   * - ``OR_SEED``
     - 7
     - the flow's one seed

The flow stops after detailed routing and filler placement. Metal fill, the GDS, the
flow's own final report and its ``make lvs`` are left out because no figure of the bench
needs them, and the flow's ``make lvs`` fails as installed.

Constraints
~~~~~~~~~~~

``flow/constraint.sdc`` holds the constraints below. Every cell and net is derated by
5 % (``set_timing_derate -early 0.95 -late 1.05``). Inputs are driven by
``sg13g2_buf_1`` and the clocks by ``sg13g2_buf_4``, and every output drives 10 fF.

.. list-table::
   :header-rows: 1

   * - Port
     - Constraint
     - Source of the numbers
   * - ``ref`` (``inputs[0]``)
     - clock, 6.4 ns
     - 156.25 MHz reference
   * - ``tap4`` (``inputs[24]``)
     - clock, 1.55 ns
     - 5.15 GHz over 8, the DCO's top of 5.10 GHz with 1 % to spare
   * - ``therm[15:0]``
     - to the falling edge, 4.91 ns max and 1.47 ns min
     - settled 1.49 ns before the falling edge and held 1.47 ns after it (section "TDC input timing")
   * - ``q_a``, ``q_b``
     - to the rising edge, 5.005 ns max and 3.2 ns min
     - settled 1.71 ns before the edge at the latch input, plus the latch's 315 ps, and held until
       the falling edge
   * - register bus, ``up``, ``dn``
     - 3.2 ns max, 0 min
     - launched by ``ref``, half a period to arrive
   * - every output
     - 1.6 ns max, 0 min
     - settled a quarter period before the next edge, so that ``sel`` reaches ``zq_retime`` two
       ck cycles ahead of its edge
   * - ``rstn`` (``inputs[1]``)
     - false path
     - asserted asynchronously and released through a synchronizer in each domain
   * - Gray count, ``tap4`` to ``ref``
     - 1.55 ns max delay without clock latency, no hold check
     - two-flop synchronizer, skew bounded by one ``tap4`` period

Results
~~~~~~~

Synthesis gives 53,400 cells, 2,557 of them flip-flops, once the flow has removed ABC's
buffers. After placement and clock tree synthesis the block holds 82,062 instances
(878,000 um2 of cells) on a die of 1,645 um square, which the flow sized from the area
before the buffers were removed. The logic misses setup by far, so the figures below come
from a measurement run whose setup repair was turned off after placement (``make -f
$FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk NUM_CORES=2 SETUP_SLACK_MARGIN=-20
route`` in ``build/flow``, commit c430418). Setup repair with the committed margin ran for
nine minutes after the clock tree, and after 300 iterations the worst slack was still
-14.29 ns.

.. list-table::
   :header-rows: 1

   * - Stage
     - Worst setup slack (ns)
     - Worst hold slack (ns)
     - CPU s
   * - synthesis
     -
     -
     - 143
   * - floorplan
     -
     -
     - 64
   * - placement
     - -15.25
     - 0.12
     - 897
   * - clock tree, hold repair
     - -15.25
     - 0.10
     - 301
   * - global route
     - -17.46
     - 0.10
     - 1,971

The slacks are the flow's own, worst of the slow and fast corners with the derate, from
placement parasitics and then from the global routes. Global routing took 17 minutes, of
which 11.5 went to pin access, and left no overflow with 12 % of the tracks used. Timed by a
copy of ``flow/slack.tcl`` that estimates the wires from the global routes in place of
extraction, the setup slack is -17.46 ns at the slow corner
and -3.59 ns at the fast one, and the hold slack 0.27 and 0.10 ns.

Detailed routing was then started from the global routes (the flow's ``do-5_2_route``
target, same commit and settings). Its pin access took 10 minutes (20 CPU minutes), and
the first of its iterations had reached 40 % after 12.6 minutes, with 2,827 violations
open, when the run was stopped at 27 minutes and 3,235 CPU seconds. The routed figures
(``route_violations`` and the extracted slacks) have therefore not been measured, and the
bench has not been run end to end. Up to global routing the run used 3,376 CPU seconds.
At this size the flow would take well over an hour of two cores, which the CI cannot
afford. The logic must be pipelined first, and the die should then be sized from the cell
area after the buffers are removed, because this run's die of 2.7 mm2 held 0.88 mm2 of
cells.

Paths that miss
~~~~~~~~~~~~~~~

The table lists the worst path into each group of registers at the slow corner after
placement, with the derate and before setup repair. The loop filter's error product hangs
off ``loop_norm``, the product of two registers, so two multipliers lie in series in one
reference cycle. The calibration arithmetic in the band search and both normalizations
has the same form. These paths are genuinely too long, and the flow cannot repair them.
They need registers in the RTL (``loop_norm`` and each product registered once its
operands are stable), or multicycle exceptions backed by a proof that the sequencer never
reads the result sooner.

.. list-table::
   :header-rows: 1

   * - Endpoint
     - Slack (ns)
     - Path
   * - ``filter.integral``, ``word``, ``clamped``
     - -15.11
     - ``tdc_gain`` through ``loop_norm`` and ``error = phase * loop_norm`` (``zq_loop_filter``)
   * - ``filter.smooth``
     - -10.68
     - the same two products
   * - ``band_search.band_residual``
     - -10.68
     - ``dco_norm`` through ``loop_norm`` and ``drift_units`` (``zq_band_search``)
   * - ``dco_norm_unit.step_up``, ``step_down``
     - -10.64
     - ``loop_norm`` into ``up_product`` and ``down_product`` (``zq_dco_norm``)
   * - ``lock_detect.window_count``, ``locked``, ``lost``
     - -7.17
     - ``phase_fine`` times ``lsb_ps``, the 16-sample sum and its compares
   * - ``band_search.divide_numerator``
     - -6.38
     - ``fit_count`` through the least-squares sums, with a 32-bit divide by 12
   * - ``filter.in_window_cycles``
     - -5.75
     - the 16-sample sum times ``lsb_ps`` (``zq_phase_average``)
   * - ``tdc_norm.gain_value``
     - -5.58
     - ``phase_fine`` through the probe step estimate
   * - ``dco_norm_unit.divide_denominator``
     - -5.57
     - ``response * tdc_gain``
   * - ``decode.phase_fine``
     - -4.10
     - ``therm_held`` on the falling edge to the rising edge, half a period for the decode
   * - ``outputs[91:76]`` (``reg_rdata``)
     - -2.37
     - register bus address through the read multiplexer, 1.6 ns between the port budgets
   * - ``decode.phase_fine`` from ``q_a``, ``q_b``
     - -2.09
     - channel codes at 5.005 ns into the output register
   * - ``band_search.tap4_gray``
     - -1.04
     - 12-bit increment and Gray code in one ``tap4`` period

Hold is met at both corners after the flow's hold repair, which inserted 200 buffers.


Settling run
------------

One settling run of the ``loop`` bench at tt (``settle_run`` in ``benches/loop.py``, band 17,
f(0) 4.97881 GHz and 0.98844 MHz a unit from the bench's own DCO fit, the 35.3 ps LSB) was
made with the low-pass at 1/4 and alpha 7/128 in tracking, and it has not been rerun with
the present gains. Its logic was built from the ``COLD_START = 0`` datapath,
which an Icarus comparison over 20,000 cycles of random TDC words shows is the same in the
present RTL. It locked.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - ``settle_shift_cycle``
     - 53
   * - ``settle_hold_start_cycle``
     - 68
   * - ``settle_worst_avg_ps``
     - 13.2
   * - ``settle_held``
     - 1
   * - ``settle_word_swing_units``
     - 1.16
   * - ``settle_tone_units``
     - 0.031
   * - CPU s
     - 1,476

The word swing is taken over the 128 cycles of hold and the tone is the amplitude of the
word's component at fref/2 there. Without the low-pass the word alternated between 19.97
and 23.00 units. The worst 16-sample average was -4.4 ps without the low-pass and is
13.2 ps with it, so the hold keeps less margin to the 15 ps window.

Design failures
---------------

Outputs unknown until the first clock edge
   A reset that is low from time zero gives the asynchronous reset flops no falling
   edge, so they stayed unknown until the first ``ref`` edge and the outputs were X.
   The internal reset is now also gated by the ``rstn`` pin itself.

Wide ports in the Icarus shim
   The ``ivlng`` shim of this ngspice keeps one 32-bit value per Verilog port, so the
   bits of a 40-bit test port never reached the bridges. ``zq_cosim`` splits
   ``outputs[72:0]`` into ports of 9, 32 and 32 bits in that order, which keeps the node
   list identical to a single vector.

Comparison in a control block
   ``let ok = a > b`` in an ngspice control block redirected the output into a file
   named ``b``. The deck uses ``gt``.

Smoke step on the reset transient
   The first smoke deck stepped the flash on the seventh edge, while the first
   conversion after reset was still in the pipeline, so it timed that conversion and
   printed one cycle. The step now comes three cycles after the first conversion has
   reached the outputs.

Trace line at time zero
   The shim initializes every input to 0 at time zero, which Icarus sees as a falling
   clock edge, so the trace began with an unknown line. The wrapper writes no line at
   time zero.

Interval after a restart above the flash
   The first band search started the interval at the lock point after a restart and
   measured the drift from there. In the plant of the event-driven model, the first
   feedback edge after a restart comes three ck0 edges and the retiming flop after the
   release, 1.25 to 1.65 ns after the reference edge, above the flash at tt and ff, so a
   band that runs slow never brought the interval into range and the model's cold starts
   ended with the error bit. The drift is now measured with the fine
   code at its top, so every measured band runs fast and the interval enters the flash
   from above, and acquisition starts only when the interval has come down to the lock
   point.

Preload scaled by the nominal gains
   With the drift measured at the top fine code, the preload converted it into fine units
   with the nominal gains. With a TDC 37 % slower than nominal (as at ss), the lever of 32
   units from the top to the centre left the preload about 15 units short, and the TDC
   saturated for 29 samples in acquisition. The band above is now also measured 16 units
   lower, and that drift scales the preload, so no sample saturates in that case.

Normalizations that saturated the TDC
   The TDC normalization started 54 cycles after the acquisition window was first met and
   froze the word with its proportional term. The shaped noise in that term is about one
   fine unit, which drifted the phase by about a picosecond a cycle and saturated the TDC
   in the A blocks. The word now freezes at the integrator alone, and the normalization
   waits for 256 more cycles in the window. The DCO normalization started at the lock
   point, 141 ps above the flash's end, with an excursion of 82 ps, and it now measures on
   the ck180 edge 200 ps higher.

DCO gain from block differences
   Summing the phase changes of each block with the ABBA sign gave the DCO gain 8 to 30 %
   off, because each block's sum keeps the shaped error of its two end samples. The gain
   now comes from the correlation of the phase with the triangle that the steps trace,
   which averages that error, and the blocks run ABBA BAAB so that a linear drift drops
   out. The cold starts then came within 2 %.

Biased gain updates in tracking
   A ck180 probe every 64 cycles always landed on the same phase of the TDC's idle
   pattern, and the tracked gain moved the wrong way when the TDC slowed. The spacing now
   comes from an LFSR over eight spacings.

Probe sample dropped from the loop
   The probe sample used to be replaced by the previous sample. The fine stage carries each
   conversion's error into the next one, so the sample after a probe kept its share of the
   probe's error unshaped. This raised the model's quantization jitter to 1.1 to 2.0 ps and
   its peaking over the gain spread to 0.8 dB (``zq_model rows`` at the three corners). The filter now receives
   the probe less the step at the present gain, which brought the quantization jitter down
   to 0.50 to 0.75 ps and the peaking to 0.20 dB.

Step estimate beside the probe
   With the probe in the loop, the step taken from the probe and its two neighbours tracked
   the gain 3.8 % low in ``zq_cold_start_tb``, probably because the probe also shifts the
   carried error of the samples right after it. A sum over 8 samples on each side brought that to
   2.4 %, but it read a linear drift as step, and the model's cold starts at ss ended with
   the gain 3.2 % low after the first probes. The third window removes the drift.

Noisy gain updates in tracking
   With one probe in 64 to 71 cycles and the update at 1/512, the tracked gain wandered by
   up to 5.5 % over 50,000 cycles of lock with the tap held (``tap-hold`` cases of the logic
   bench). With the earlier step estimate at 1/1024, the 20 % tap ramps ended 3.4 and 7.1 %
   off. Probing every 32 to 39 cycles with the update at 1/1024 keeps the held cases within
   3 %. The ramp to a 20 % faster tap still ends 5.7 % off (a listed miss), which is lag,
   since the gain stays within 1.3 % with that tap held.

Probe samples in the gear-shift figure
   The model's gear-shift cases failed because their averaged error took the interval of
   every conversion, the ck180 probes included. A probe's interval is one DCO cycle longer
   by design, so each probe in the 16-sample window added 12.5 ps, and probes run only in
   tracking. The model now flags the conversions that end on the ck180 edge and leaves them
   out of the average, as the lock detector does. The averaged error after the shift is
   then 2.0 to 5.2 ps against 7.8 to 9.0 ps before it.

Low-pass 1/2 in acquisition
   Setting ``lambda_half`` at reset also slowed the acquisition gear, and the model's
   cold starts locked 1.5 to 3.5 us later. Acquisition keeps 1/4.
