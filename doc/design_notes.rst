Design notes
============

These notes keep the design of each block, the runs behind its figures, and every design failure met on the
way with its cause and fix. The loop comes first, then the CPU rates that size every run, then one section a
block.

Closed loop
-----------

The ``loop`` bench (``benches/loop.py``) first fits what the two runs need at its corner: the band nearest
5.0 GHz and the frequency against the fine code in that band (four runs of ``benches/zq_dco.sp`` with the real
divider as load), and the flash tap (``benches/zq_tdc_flash.sp``). Then it runs two decks side by side.

The settling run (``benches/loop_settle.sp``) has the TDC as transistors and the logic in ``d_cosim``, and a
behavioural oscillator and divider chain (``benches/lib/dco_model.spice``) whose frequency is the fitted line.
It starts in the acquisition gear with the divided edge 50 ps late, and passes when the filter has shifted to
tracking and the 16-sample average of the TDC phase error then stays within 15 ps for 128 cycles with no
clamped fine code.

The ten-cycle run (``benches/loop_cycles.sp``) is the whole transistor deck: ``zq_pll`` with its lanes and the
logic with kit buffers on every output. A first short run with the logic held in reset finds the divided
edges. The second run is the same deck with the reference placed 50 ps ahead of the lock point, so both runs
are identical until the first reference edge. It passes when every reference cycle holds exactly one divided
edge and the filter's correction has the sign that reduces the error.

LOOP_RESULTS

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

Trapezoidal frequency error
  At a fixed 4 ps step the trapezoidal rule runs the LC tank slow by (w h)^2/12, about 1,300 ppm or 6.6 MHz
  at 5.0 GHz. The DCO bench corrects its own figure for this, so the ten-cycle run asks for the fitted code of
  5.0 GHz times that factor, and the run's preset lands near 5.0 GHz as simulated.

CPU rates
---------

PILOT_RESULTS

.. include:: notes/dco.rst
.. include:: notes/clocking.rst
.. include:: notes/feedback.rst
.. include:: notes/tdc.rst
.. include:: notes/logic.rst
.. include:: notes/meas.rst
