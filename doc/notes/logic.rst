Loop logic
==========

The loop logic runs on the reference clock and turns each TDC conversion into a new DCO
tuning word. In this first cut it runs the loop from preset codes. The sequencer, band
search, gain normalizations, lock detection and the register block are not built yet, so
the gains and presets are parameters of ``zq_top``.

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
     - ``zq_top`` captures ``therm``, ``q_a`` and ``q_b``
   * - +1
     - next rising edge
     - ``zq_tdc_decode`` registers ``phase`` and ``saturated``
   * - +2
     - second rising edge
     - ``zq_loop_filter`` registers the tuning word and the integrator
   * - +3
     - third rising edge
     - ``zq_loop_filter`` registers ``fine[63:0]`` and ``dith``

Filter
------

The phase error in DCO periods is ``e = phase * TDC_GAIN``. The filter works on
``e * DCO_NORM``, which is the phase error scaled to fine DCO units, and forms
``alpha * e * DCO_NORM`` for the proportional path and adds ``rho * e * DCO_NORM`` to the
integrator each cycle. Because the integrator holds a frequency, a change of ``rho`` never
makes the word jump. The tuning word is ``FINE_PRESET`` plus the integrator plus the
proportional term, rounded to five fractional bits and clamped to 0 to 64 31/32.

.. list-table::
   :header-rows: 1

   * - Gear
     - alpha
     - rho
     - Fine units per LSB (proportional)
     - Fine units per LSB per cycle (integral)
   * - Acquisition
     - 1/8
     - 2^-10
     - 1.953
     - 0.01526
   * - Tracking
     - 7/128
     - 2^-14
     - 0.855
     - 0.000954

The figures in the table hold for the tt values below (15.626 fine units per LSB).

The integer part of the word sets how many of the 64 thermometer units are on. The five
fractional bits feed a first-order error-feedback accumulator whose carry is the ``dith``
unit, so the average of the integer part plus ``dith`` equals the word. While the word
is clamped, the integrator is held whenever its step points further into the clamp, so
it cannot wind up. The ``clamped`` flag is set for every cycle the word is clamped.

The filter starts in acquisition. It shifts to tracking once the 16-sample average of
``phase`` (converted to ps with ``LSB_PS``) has stayed within +-15 ps for 32 cycles. In
the shift cycle the proportional path already uses the tracking alpha and the integrator
takes ``(alpha_acq - alpha_track) * e * DCO_NORM`` on top of its acquisition step, so the
word in that cycle is exactly the acquisition word. ``START_GEAR`` can hold either gear
for tests.

Fixed-point formats
-------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Format
     - Unit
   * - ``phase``
     - signed 10 bits, integer
     - TDC LSB (td, half a flash tap)
   * - ``TDC_GAIN``
     - unsigned Q0.16
     - UI per LSB
   * - ``DCO_NORM``
     - signed Q10.6
     - fref per fine unit
   * - ``LSB_PS``
     - unsigned Q8.8
     - ps
   * - ``FINE_PRESET`` and the tuning word
     - unsigned Q7.5, 12 bits
     - fine units
   * - scaled error, proportional term, integrator
     - signed 42 bits with 22 fractional bits
     - fine units
   * - 16-sample sum of ``phase``
     - signed 14 bits
     - LSB

Parameters
----------

Parameters are given to ``zq_top`` and to the cosim wrapper ``zq_cosim`` under the same
names. The tt values assume td = 20 ps until the TDC has its own figure.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt value
     - Meaning
   * - ``COARSE_PRESET``
     - 16
     - band code held on ``coarse[4:0]``
   * - ``FINE_PRESET``
     - 1024
     - tuning word at reset (32.0 fine units)
   * - ``TDC_GAIN``
     - 6554
     - td / 200 ps = 0.1000 UI per LSB
   * - ``DCO_NORM``
     - 10000
     - 156.25 MHz / 1.0 MHz
   * - ``LSB_PS``
     - 5120
     - 20.0 ps
   * - ``LOCK_CODE``
     - 6
     - TDC word at the 120 ps lock point, passed to ``zq_tdc_decode``
   * - ``START_GEAR``
     - 0
     - 0 acquisition then shift, 1 acquisition only, 2 tracking only

A positive ``phase`` means that the feedback edge is late, so the word rises. With a
positive ``DCO_NORM`` that assumes that a fine unit turned on raises the frequency. If
the DCO works the other way, give ``DCO_NORM`` a negative value.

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
     - PFD, not used yet
   * - ``outputs[63:0]``
     - ``fine[63:0]``
     - thermometer units
   * - ``outputs[64]``
     - ``dith``
     - dither unit
   * - ``outputs[69:65]``
     - ``coarse[4:0]``
     - ``COARSE_PRESET``
   * - ``outputs[70]``
     - ``sel``
     - 0
   * - ``outputs[71]``
     - ``en``
     - 1 from reset release
   * - ``outputs[72]``
     - ``div_rstn``
     - 1 from one cycle after reset release

While ``rstn`` is low every output holds its preset value (``fine`` at ``FINE_PRESET``,
``dith``, ``sel``, ``en`` and ``div_rstn`` at 0), even before the first clock edge.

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

Tests
-----

``tests/rtl/run.sh`` compiles and runs every ``*_tb.sv`` bench in ``tests/rtl`` against
``rtl/*.sv``, lints the RTL with ``verilator --lint-only -Wall``, builds the cosim image,
and ends with one line ``N passed, N failed``. It exits non-zero on any failure or
compile error.

.. list-table::
   :header-rows: 1

   * - Bench
     - Checks
   * - ``zq_loop_filter_tb``
     - two register stages from ``phase`` to ``fine``, both gains in both gears and both
       signs against the exact values, both clamps with the integrator held and released
       within one cycle, dither average for fractions 1, 13 and 31 of 32, the gear shift
       word equal to a filter held in acquisition, shift timing, no shift at a 20 ps average
   * - ``zq_top_tb``
     - presets before the first edge and through reset, order of ``en`` and ``div_rstn``,
       no X or Z over 300 cycles of seeded random TDC inputs, three cycles from the
       conversion's edge to the fine jump and its sign, immediate reset assertion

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
