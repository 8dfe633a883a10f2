Crossings
=========

The CI corners move process, supply, temperature and the passives together. The ss corner puts slow
devices at 1.14 V and 125 C with wcs resistors and capacitors, and the ff corner puts fast devices at
1.26 V and -40 C with bcs passives. The specification's ranges allow four more combinations where a
block can fail although it passes at all three corners, and ``make crossings`` runs each block's
shortest bench once at each of them. It is not part of CI.

.. list-table:: Crossings
   :header-rows: 1

   * - Crossing
     - MOS devices
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ``slow_cold``
     - ss
     - 1.14
     - -40
     - wcs
   * - ``fast_hot_low``
     - ff
     - 1.14
     - 125
     - bcs
   * - ``ss_bcs``
     - ss
     - 1.14
     - 125
     - bcs
   * - ``ff_wcs``
     - ff
     - 1.26
     - -40
     - wcs

The slow and cold crossing and the fast and hot one keep the passives of their own CI corner. The table
is ``CROSSINGS`` in ``scripts/zqcrossings.py``. ``scripts/zqspice.py`` takes ``--process``,
``--passives``, ``--vdd`` and ``--temp``, so you can run any deck at a crossing by hand, for example
``python3 scripts/zqspice.py benches/zq_iref.sp --corner ss --passives bcs``.

Benches
-------

Each block runs the decks of the ``blocks`` bench with that bench's settings. The oscillator runs
through ``Blocks.oscillator`` of ``benches/blocks.py``: the two end bands, every band that can reach
4.90 to 5.10 GHz, and the pushing pair at the band nearest 5.0 GHz. The CML divider, phase buffer,
divide-by-16, retiming, reference, PFD, flash and coil decks follow. The fine stage runs
``benches/zq_tdc_fine.sp`` as the ``tdc`` bench does. The whole TDC runs ``benches/zq_tdc.sp`` for 12
conversions whose intervals grow by 140 ps, and ``zq_sample`` reads its thermometer at each falling
reference edge. The first two conversions are dropped while the channels settle.

The fine stage is the drawn one. The target draws it (``make layout-draw``), extracts it with
``signoff extract signoff/zarquad.toml zq_tdc_fine`` (Magic, capacitance only) and puts
``build/extracted/zq_tdc_fine.spice`` in place of its schematic. The other cells are the schematics
listed in ``signoff/zarquad.toml``, with their estimated wire loads.

Runs go to ``build/crossings/CROSSING/DECK``, two at a time at nice 10, one ngspice thread each. The
whole run took 3,650 and 3,789 s of CPU and 31 and 32 minutes of wall time in its two full runs.

.. list-table:: Commands
   :header-rows: 1

   * - Command
     - Use
   * - ``make crossings``
     - draws and extracts the fine stage, runs everything and writes ``runs/crossings.txt``
   * - ``python3 scripts/zqcrossings.py --crossing ss_bcs --block dco``
     - runs a part and merges it into ``build/crossings/results.json``
   * - ``python3 scripts/zqcrossings.py --judge --record runs/crossings.txt``
     - judges the saved figures again and runs nothing

Verdicts
--------

Each line of ``runs/crossings.txt`` is one block at one crossing, with its verdict, its figures and
every check that did not pass. A block *fails* when a run breaks, a figure is missing or a working check
fails. It *misses* when it works but misses a row or a stated target. Otherwise it passes. A miss that is
already open at the CI corners names its item on the pending list. The tests of the verdict logic are in
``tests/scripts/test_zqcrossings.py`` (``make test-meas``).

.. list-table:: Checks
   :header-rows: 1

   * - Block
     - Works when
     - Rows and targets
   * - DCO
     - every band and pushing run gives its figures
     - ``dco_low``, ``dco_high``, ``dco_overlap``, ``dco_stress``, ``dco_pushing``
   * - CML divider
     - it divides from 4.90 to 5.10 GHz, by the deck's own test
     - I/Q error at most 2.5 deg, the bound of the quadrature row
   * - Phase buffer
     - its output passes 20 % and 80 % of the supply, duty cycle 40 to 60 %
     - delay at most 100 ps and pushing at most 200 fs/mV (``review_phase_buffer_budget``)
   * - Divide-by-16
     - ``div16_works`` is 1 and a restart takes 3 cycles
     - clock to output under 250 ps
   * - Retiming
     - four ``fb`` rises
     - step 200 +- 5 ps, setup and hold slack at least 30 ps, clock to output under 80 ps
   * - Reference
     - start-up time and the three currents are measured
     - none, the currents are reported
   * - PFD
     - no read error
     - reset under 200 ps
   * - Flash
     - resets are measured, and each starts after the later residue edge
     - reset starts at least 500 ps after ``start`` falls and ends at least 1000 ps before it rises
   * - Fine stage
     - it releases before the next reference edge (6.4 ns) and ``g`` switches
     - none
   * - Whole TDC
     - ten conversions are read, and the thermometer count rises at every step until it reaches 16
     - none
   * - Coil
     - L and Q are measured
     - none

The 140 ps step is wider than every flash tap at these crossings (at most 99 ps, at ``ss_bcs``), so a
working flash must step its count at every conversion.

Results
-------

The figures below are from ``make crossings`` at d66e3fe, which ``runs/crossings.txt`` records. The
first full run, at 72415a8, had no 5.1 GHz point in the divider deck, an earlier TDC check and the
reference's old start-up, which changed ``ff_wcs`` as shown below. Elsewhere its oscillator figures
were within 0.4 MHz/V of pushing and 0.4 points of overlap of these.

.. list-table:: Verdicts and main figures
   :header-rows: 1

   * - Block
     - ``slow_cold``
     - ``fast_hot_low``
     - ``ss_bcs``
     - ``ff_wcs``
   * - DCO range (GHz)
     - pass, 4.457 to 5.241
     - pass, 4.777 to 5.563
     - misses, 4.823 to 5.616
     - pass, 4.434 to 5.210
   * - DCO overlap (% of step)
     - 77.6
     - 222.0
     - 163.6
     - 147.8
   * - DCO stress (V)
     - 1.325
     - 1.440
     - 1.504, above 1.5
     - 1.280
   * - DCO pushing (MHz/V)
     - 10.7
     - 31.3
     - 59.3, above 44
     - 5.3
   * - CML divider range (GHz), I/Q error (deg)
     - pass, 4.0 to 6.2, 0.0008
     - pass, 4.0 to 6.2, 0.0001
     - pass, 4.0 to 5.1, 0.0002
     - pass, 4.0 to 6.2, 0.0012
   * - Phase buffer delay (ps), pushing (fs/mV)
     - misses, 237.4, -301
     - misses, 196.9, -155
     - misses, 254.1, -184
     - misses, 166.5, -98
   * - Divide-by-16 clock to output (ps)
     - pass, 177.6
     - pass, 128.8
     - pass, 188.5
     - pass, 102.7
   * - Retiming setup and hold slack (ps)
     - pass, 60 and 258.8
     - pass, 170 and 168.8
     - pass, 50 and 247.5
     - pass, 210 and 146.2
   * - Reference ``ib_dco`` (uA), its supply sensitivity (%/V)
     - pass, 69.1, 2.7
     - pass, 171.7, 5.5
     - pass, 167.2, 47.8
     - pass, 67.8, -2.4
   * - PFD reset (ps)
     - pass, 131.3
     - pass, 93.8
     - pass, 131.3
     - pass, 73.7
   * - Flash reset start and end margins (ps)
     - pass, 1163 and 1251
     - pass, 926 and 1525
     - pass, 1316 and 1221
     - pass, 680 and 1626
   * - Fine stage release (ns)
     - pass, 1.855
     - pass, 1.411
     - pass, 1.835
     - pass, 1.258
   * - Whole TDC thermometer counts
     - pass, 1 to 14
     - pass, 2 to 16
     - pass, 0 to 13
     - pass, 3 to 16
   * - Coil Q at 5 GHz
     - pass, 12.0
     - pass, 8.0
     - pass, 8.0
     - pass, 12.0

Every block works at every crossing. The oscillator misses two rows at ``ss_bcs``. The phase buffer
misses its delay budget everywhere, as it does at the CI corners, and at ``slow_cold`` its pushing of
-301 fs/mV also misses the 200 fs/mV budget, against -190 fs/mV at tt.

Oscillator at ss devices with bcs passives
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The reference is a beta multiplier in weak inversion, so its current rises with temperature and falls
with the ``rppd`` sheet resistance. With ss devices at 125 C and bcs passives it sinks 167 uA into the
DCO, against 128.7 uA at the ss corner, and that current moves by 47.8 %/V with the supply against
11.5 %/V there. The cascode ``XMC2`` is left with 125 mV from drain to source (188 mV at ss), because
the larger current pulls ``p1`` and with it ``vcp`` down. The tank swing follows the tail current,
which gives 1.504 V of stress in band 31 against 1.296 V at the ss corner, and the reference's supply
sensitivity adds to the pushing.

.. list-table:: DCO at ``ss_bcs`` with a fixed bias source in place of the reference
   :header-rows: 1

   * - Bias
     - Pushing in band 7 (MHz/V)
     - Stress in band 31 (V)
   * - ``zq_iref``
     - 59.3
     - 1.504
   * - 167 uA, fixed
     - 27.2
     -
   * - 100 uA, fixed
     - 2.7
     - 1.155

The first row is the crossing run. The others are runs of a copy of ``benches/zq_dco.sp`` whose
``Iib`` takes the current as a parameter, at ``ss_bcs`` with the block bench's pushing and band
settings, at 72415a8. The node voltages come
from a copy of ``benches/zq_iref.sp`` that prints them, at ss and ``ss_bcs``, at ca0ef87.

A shorter ``XRP`` raises ``vcp``. At 4 um and 3 um it brings the DCO output's sensitivity at ``ss_bcs``
to 33.5 and 28.4 %/V and moves the CI corners' currents by 0.8 % at most (``benches/zq_iref.sp`` at
every corner and crossing with ``XRP`` shortened in the netlist, at ca0ef87). With a fixed 167 uA
giving 27.2 MHz/V, even 28.4 %/V would leave the pushing near the row's 44 MHz/V, and the stress comes
from the current itself. The reference needs a design change that holds its DCO current and its
supply sensitivity near their ss values with bcs resistors, so this case is listed
(``crossing_dco_ss_bcs``) and not mended.

Reference start-up at fast devices, wcs passives and cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the first run the reference's DCO output moved by 55.1 %/V at ``ff_wcs``, against -5.4 %/V at ff,
and put the DCO pushing at 41.3 MHz/V, 6 % inside the row. There ``n1`` sits at only 0.33 V, so the
start-up pull-down ``XMS2`` held ``st`` at 0.21 V instead of near ground, and ``XMS1`` kept feeding
``p1`` a current that follows the supply. ``XMS2`` now has four units, which holds ``st`` below 13 mV
at every corner and crossing. The band nearest 5.0 GHz at ``ff_wcs`` moved from 25 to 24 with it.

.. list-table:: Reference and DCO at ``ff_wcs``, one and four ``XMS2`` units
   :header-rows: 1

   * - Figure
     - One unit (72415a8)
     - Four units (4c3cad2)
   * - ``ib_dco`` (uA)
     - 68.7
     - 67.8
   * - Its supply sensitivity (%/V)
     - 55.1
     - -2.4
   * - DCO pushing (MHz/V)
     - 41.3
     - 5.3

At tt, ss and ff the reference deck gives the same currents, power and supply figures as before, and
only its start-up times move (``python3 scripts/zqspice.py benches/zq_iref.sp --corner CORNER`` at
4c3cad2). The DCO pushing pairs at tt, ss and ff (bands 17, 25 and 8, the block bench's pushing
settings) gave the same frequencies with the old and the new reference, to the deck's last printed
digit (10 kHz) or one unit of it, so the pushing stays at 15.3, 14.5 to 14.7 and 12.5 to 12.7 MHz/V
(zqspice runs of ``benches/zq_dco.sp`` at 4c3cad2). At the other crossings the reference's currents
moved by 0.1 % at most.

Divider range at ss devices with bcs passives
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ``ss_bcs`` the divider and its buffers divide at 5.0 GHz and fail at 5.7 GHz, where ``ck0`` no
longer swings to within 10 % of both rails. The deck had no point between them, so it could not show whether the lock
window's top at 5.10 GHz holds. It now tries 5.1 GHz where 5.7 GHz fails, which costs no run at the CI
corners, and 5.1 GHz divides. A run with 5.1, 5.3 and 5.5 GHz divided at 5.3 GHz and failed at
5.5 GHz, where ``ck0`` stayed above 0.356 V. The DCO reaches 5.62 GHz there, so its top bands cannot be
counted through the divider at that crossing (a copy of the deck with those three frequencies, at
72415a8). The divider deck at tt, ss and ff gives the same range,
I/Q error, swing and power as before (4.0 to 6.2, 4.0 to 5.7 and 4.0 to 6.2 GHz,
``python3 scripts/zqspice.py benches/zq_cml_div2.sp --corner CORNER`` at ca0ef87).
