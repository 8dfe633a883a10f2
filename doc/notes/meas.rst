Measurement tools
=================

The benches measure levels and simple delays with ``.meas``. Everything beyond that (edge lists, periods,
intervals, quadrature, line fits, spectra and settling) is done by small C++ tools that read the waveform files
written by ngspice. The library in ``meas/`` has one header and source for each concern:

==================  ==========================================================
Source              Contents
==================  ==========================================================
``wave``            Table reading, column lookup, input checks
``edges``           Crossings, interpolation, frequency, intervals, quadrature
``stats``           Summary statistics, moving average, settling
``fit``             Least-squares line and detrending (Eigen)
``spectrum``        Windowed spectrum and spur estimate (FFTW3)
``cli``             Command-line options and ``name = number`` output
==================  ==========================================================

Building and testing
--------------------

You need g++ with C++17, Eigen under ``/usr/include/eigen3`` and the FFTW3 headers. On Debian the headers come
from ``libfftw3-dev``::

    apt-get update && apt-get install -y libfftw3-dev libeigen3-dev
    make -C meas          # tools into build/bin/
    make -C meas check    # tools and tests

The test runner prints one line a case and ends with ``N passed, N failed``. It exits non-zero on any failure.

Waveform files
--------------

Write the waveforms from the deck's ``.control`` block like this::

    set wr_singlescale
    set wr_vecnames
    wrdata wave.txt v(ref) v(fb)

The runner starts ngspice in the run folder, so the file lands there. Its first line holds the names and its
first column is time in seconds. You give a signal by its name in that line (``v(ref)``), in any case, or by
its 1-based column number. Quote names in the shell because of the parentheses. A file without a header line
is accepted, and its columns are then known by number only. Blank lines and lines that begin with ``#`` are
skipped.

You can call a tool from the same ``.control`` block, and its figures then reach the runner's output::

    shell $ROOT/build/bin/zq_freq wave.txt "v(a)" --skip 2

Inside ngspice's ``shell`` command only double quotes protect the parentheses. Single quotes are removed before
the shell sees them, so use double quotes or the column number there. The runner keeps only the last value of a
name that repeats, so two calls of the same tool in one deck hide the first call's figures.

A row with the wrong number of fields, a field that is not a finite number, an unknown signal, a missing file or
a file without data rows stops every tool with a message on standard error and exit status 1. A wrong command
line gives exit status 2 and the usage line.

Tools
-----

Results are printed as ``name = number`` lines, which the deck runner picks up, or as a plain table.

==============================================================================  ==========================================
Usage                                                                           Output
==============================================================================  ==========================================
``zq_edges FILE SIG [--level V] [--fall]``                                      Crossing times in s, one a line
``zq_sample FILE --clock SIG [--fall] [--level V] [--delay S] SIG1 SIG2 ...``   A header line, then ``time b1 b2 ...`` for
                                                                                every clock edge
``zq_interval FILE --start SIG --stop SIG [--level V]``                         Intervals in ps, one a line, then
                                                                                ``intervals``, ``mean_ps``, ``std_ps``,
                                                                                ``min_ps``, ``max_ps``
``zq_freq FILE SIG [--skip N] [--level V]``                                     ``freq_ghz``, ``period_ps``,
                                                                                ``period_jitter_ps``, ``edges``
``zq_quad FILE S0 S90 S180 S270 [--skip N] [--level V]``                        ``phase_0_90_deg``, ``phase_90_180_deg``,
                                                                                ``phase_180_270_deg``,
                                                                                ``phase_270_360_deg``, ``worst_pair``,
                                                                                ``cycles``, ``qerr_deg``
``zq_fit FILE [--x COLUMN] [--y COLUMN]``                                       ``gain``, ``offset``, ``rms_residual``,
                                                                                ``max_abs_residual``, ``points``
``zq_spectrum FILE --fs HZ --band HZ [--detrend] [--column C] [--carrier HZ]``  ``points``, ``resolution_hz``,
                                                                                ``inband_rms``, ``total_rms``,
                                                                                ``peak_hz``, ``peak_amplitude``,
                                                                                ``peak_db``, and ``spur_dbc`` with
                                                                                ``--carrier``
``zq_settle FILE --avg N --window W --hold M [--column C]``                     ``settle_cycle``, ``held``, ``worst_avg``
==============================================================================  ==========================================

Levels and edges
~~~~~~~~~~~~~~~~

An edge is the time at which the signal crosses the level, found by linear interpolation between the two
samples around it. Without ``--level`` each signal is judged at the midpoint of its own range, which is vdd/2
for a full-swing logic signal at any corner. ``zq_sample`` judges every sampled signal at the clock's midpoint
instead, because a data bit that never toggles has no range of its own. A sample point beyond either end of the
waveform is left out.

Frequency and intervals
~~~~~~~~~~~~~~~~~~~~~~~

``zq_freq`` uses rising edges. After ``--skip N`` edges it takes the mean period over the whole periods that
remain, and ``period_jitter_ps`` is the rms deviation of each period from that mean. Note that a noiseless
transient gives deterministic jitter only, so never report this figure as random jitter.

``zq_interval`` pairs every rising edge of the start signal with the first rising edge of the stop signal at or
after it. A stop edge that comes before its start edge is therefore paired with the next start edge, and a
start edge with no later stop edge is dropped. ``std_ps`` is the population standard deviation.

Quadrature
~~~~~~~~~~

For every cycle of S0 after ``--skip N`` edges, ``zq_quad`` takes the first rising edge of S90, S180 and S270
inside that cycle and converts its delay to degrees of the cycle's own period. The four adjacent spacings
(0 to 90, 90 to 180, 180 to 270, and 270 to the next 0) are averaged over all complete cycles. ``qerr_deg`` is the
largest magnitude of the difference between an averaged spacing and 90 deg, and ``worst_pair`` numbers that
spacing from 1 to 4. Swapped I and Q give spacings of 270 and -90 deg, so the error shows as 180 deg.

Line fit
~~~~~~~~

``zq_fit`` takes x from the first column and y from the second unless you name them. ``rms_residual`` divides by
the number of points, not by the degrees of freedom.

Spectrum
~~~~~~~~

``zq_spectrum`` reads the last column unless you give ``--column``. It removes the mean, or with ``--detrend``
the least-squares line, applies a periodic Hann window and scales each one-sided bin so that the bins add up to
the variance. ``inband_rms`` sums the bins from the first above DC up to ``--band``, and ``total_rms`` sums all of
them. The peak is the largest bin above DC. Its amplitude is taken from the power of the five bins around it,
which hold the whole Hann main lobe, and ``peak_db`` is its power relative to the total.

With ``--carrier HZ`` the sequence must be a time error in seconds of a clock at that frequency, sampled at
``--fs``. ``spur_dbc`` is then the level of one sideband of the largest tone, 20 log10(pi f_c a) for a time
amplitude a. Note that the reference spur of the DCO needs a sequence sampled faster than the reference, for
example the time error of every DCO edge, because a sequence taken once a reference cycle aliases it to DC.

For the TDC ramp test, write one error value per conversion and run::

    zq_spectrum tdc_error.txt --fs 156.25e6 --band 2e6 --detrend

Settling
~~~~~~~~

``zq_settle`` forms the moving average of ``--avg N`` rows. ``settle_cycle`` is the 0-based row that completes
the first of ``--hold M`` consecutive averages whose magnitude stays within ``--window W``, and ``held`` is 1 when
such a run exists. ``worst_avg`` is the average of largest magnitude, with its sign, from the start of that run to
the end of the record. When ``held`` is 0 it is taken over the whole record and ``settle_cycle`` is -1. The lock
rule of the logic, for example, reads as ``--avg 16 --window 15 --hold 128`` on an error column in ps.

Tests
-----

``tests/meas/`` holds the runner and the cases, and ``tests/cases/meas/`` holds the small input files that the
failure cases read. The known-answer cases build their signals in code: trapezoid clocks with 30 ps edges, sine
waves, tones on exact FFT bins, lines with residual patterns orthogonal to the fit, and step responses. Every
worst-case pick (quadrature pair, fit residual, settling excursion, spectral peak) is tested with the worst value
first and last. Every tool is run on a missing file, a non-numeric field, a short row and a file with a header
only, and the edge tools also on an unknown signal and a flat signal.

Failures met
------------

==============================  =================================================================
Failure                         Cause and fix
==============================  =================================================================
Empty failure messages          The shell rejected unquoted ``v(ck)`` before the tool ran. Signal
                                names in the test command lines are now quoted.
Wrong error from ``zq_quad``    An unknown signal was reported as a missing edge, because each
                                signal was looked up just before its edges were found and a flat
                                first signal failed first. Every signal is now looked up before
                                any edge is found.
Tool call in a deck failed      ngspice's ``shell`` removed the single quotes around ``v(a)``, and
                                sh rejected the parentheses. Double quotes or a column number are
                                used instead (checked on a ring of kit inverters at tt).
Objects rebuilt by ``make``     make deleted the objects as intermediate files of the chain rule.
                                They are now marked ``.SECONDARY``.
==============================  =================================================================
