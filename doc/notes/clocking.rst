Output clocking
===============

The output clocking turns the 5.0 GHz tank voltage of the DCO into four CMOS phases at
2.5 GHz. A CML master-slave divider (``zq_cml_div2``) gives I from its master latch and Q
from its slave latch, and four CML-to-CMOS buffers (``zq_c2c_buf``) make ``ck0``,
``ck90``, ``ck180`` and ``ck270``. Each phase drives four lanes and one feedback-path load.
All figures below are schematic figures with estimated wire loads.

Divider
-------

Each latch has an NMOS tail of about 0.8 mA, a clock pair, a sense pair, a hold pair and
two ``rppd`` loads of about 640 ohm. The tails mirror a replica that takes the 100 uA of
``ib``, so ``ib`` rests at the replica's gate (0.64 V at tt, 0.73 V at ss) and the reference's
cascoded output keeps its saturation. A PMOS mirror feeds a copy of about 11 uA of the replica
current from vdd through a resistor of about 25 kohm into the replica. The top of that resistor
sits about 0.27 V above the replica and biases the clock gates through 5 kohm, so the tails keep
about 0.2 V of drain voltage at the clock crossing. The replica is sized for ``ib`` plus the copy,
which keeps each tail at ten times ``ib``.

The tank drives the clock gates through 5 um x 5 um ``cap_cmim`` capacitors. Against about
30 fF of gates on each side they pass a little over half of the tank swing, which keeps the
gates below 1.5 V to any terminal (1.17 V peak at tt and 1.21 V at ss in the divider testbench) and
keeps the load on the tank small.

.. list-table:: Ports of ``zq_cml_div2``
   :header-rows: 1

   * - Port
     - Use
   * - ``vdd``, ``vss``
     - supply
   * - ``ip``, ``in``
     - tank ``tp``, ``tn``, AC-coupled inside the cell
   * - ``ib``
     - 100 uA sourced in, rests near 0.64 V
   * - ``i_p``, ``i_n``
     - master output, I
   * - ``q_p``, ``q_n``
     - slave output, Q, which lags I by 90 deg

The latches start in a balanced state that a noiseless simulation never leaves, so every
deck that contains the divider must tip it with an initial condition (``.ic v(i_n)=0.8``).

Buffers
-------

Each buffer is an NMOS pair with a PMOS mirror load and a 600 uA tail, followed by three
inverters with a fanout of about 3.5. The last inverter (22 um / 40 um) drives four lanes and
a feedback-path load, about 250 fF. ``out`` follows ``ip``. The four buffers share ``ib``
(200 uA), and each takes 50 uA through its own diode.

.. list-table:: Ports of ``zq_c2c_buf``
   :header-rows: 1

   * - Port
     - Use
   * - ``vdd``, ``vss``
     - supply
   * - ``ip``, ``in``
     - divider output, ``ck180`` and ``ck270`` take it inverted
   * - ``ib``
     - shared bias net, 200 uA sourced in for four buffers
   * - ``out``
     - CMOS phase

Lane load
---------

``zq_lane`` in ``benches/lib/loads.spice`` is one lane: 250 um of wire as two pi sections
(20 ohm, 40 fF in total) ending at two sampler clock gates (``sg13_lv_nmos``, 4 um / 0.13 um,
drain, source and bulk at ``vss``).

Running the testbenches
-----------------------

You run each testbench with ``python3 scripts/zqspice.py DECK --corner CORNER``. Every
figure below comes from that command, with the deck and the corner named in its table.

``benches/zq_cml_div2.sp`` drives the divider from a 0.5 V peak differential sine with a
0.6 V common mode through 100 ohm a side, the tank's own levels, and loads it with the four
real buffers and their lanes. It reports the input capacitance of one side at the operating
point (``cin_ff``), checks the division at 4.0, 4.5, 5.0, 5.1, 5.7 and 6.2 GHz, and at 5 GHz reports
the I/Q error at the divider outputs, the power of the divider and of the four buffers, and
the peak clock-gate voltage. A frequency counts as working when the output period is twice
the input period within 1 %, the differential swing exceeds 0.15 V and ``ck0`` swings within
10 % of both rails. The deck runs 4.0, 5.0 and 6.2 GHz first and skips any other frequency that
lies between the lowest and the highest working one found so far, since it cannot move either.
5.1 GHz, the top of the lock window, therefore runs only where 5.7 GHz fails (see Crossings).
At tt and ff that leaves three runs. The bare measurements ``ta``, ``tb``, ``vimax``, ``ckmax``
and ``ckmin`` are those of the last run, which is 5.7 GHz at ss, where 6.2 GHz fails.

``benches/zq_cml_div2_supply.sp`` drives the divider in the same way, but takes the bias of the
divider and of the four buffers from the real ``zq_iref`` on the same supply, enabled through a
kit buffer, as in ``zq_pll``. It runs at 30 mV below, at and above the corner's supply, and
prints the delay from the input crossing to the rising I crossing and to ``ck0`` at mid-supply
(six cycles), their change per mV, the duty cycle of ``ck0``, the differential swing and its
change per volt as a percentage, the voltage at ``ib``, and the reference's ``ib_cml`` and
``ib_buf`` currents with their change per volt. A run takes 40 to 80 s of CPU.

``benches/zq_c2c_buf.sp`` drives one buffer with 30 ps trapezoids through 640 ohm, the
divider's load resistance, with the common mode tied to the supply as at the divider, and
loads it with four lanes and 15 fF. The supply steps from 20 mV below ``vdd`` to 20 mV above
it halfway, and the pushing is the change of the rising delay over 40 mV.

``benches/quadrature.sp`` holds the reference, coil, DCO at band 17 and fine code 32,
divider, four buffers, sixteen lanes, the real ``zq_tspc_div16`` and ``zq_retime`` on ``ck0``
and ``ck180``, and the dummy feedback cells held in reset on the other phases. It measures
the phases at the sampler gates of one lane a phase, at mid-supply, averaged over four
cycles after 1.6 ns. ``quad_power_mw`` covers the reference, DCO, divider and buffers with
their lanes.

Results
-------

.. list-table:: ``benches/zq_cml_div2.sp``
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Working input range checked (GHz)
     - 4.0 to 6.2
     - 4.0 to 5.7
     - 4.0 to 6.2
   * - Input capacitance a side (fF)
     - 22.6
     - 22.9
     - 22.0
   * - I/Q error at the divider outputs (deg)
     - 0.0002
     - 0.0005
     - 0.0002
   * - Differential swing at 5 GHz (V peak)
     - 0.44
     - 0.39
     - 0.45
   * - Divider power (mW)
     - 2.10
     - 1.78
     - 2.39
   * - Four buffers with lanes (mW)
     - 8.76
     - 7.20
     - 10.24

.. list-table:: ``benches/zq_cml_div2_supply.sp``
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Bias input (V)
     - 0.642
     - 0.735
     - 0.584
   * - Delay, input to I (ps)
     - 44.8
     - 46.2
     - 42.6
   * - Its pushing (fs/mV)
     - -5.2
     - -3.5
     - -6.2
   * - Delay, input to ``ck0`` (ps)
     - 263.2
     - 312.3
     - 231.0
   * - Its pushing (fs/mV)
     - -228
     - -205
     - -123
   * - Duty cycle of ``ck0`` (%)
     - 48.0
     - 53.4
     - 44.3
   * - Differential swing (V peak)
     - 0.436
     - 0.431
     - 0.400
   * - Its pushing (%/V)
     - 78
     - 155
     - 38
   * - ``ib_cml`` (uA)
     - 100.0
     - 123.9
     - 89.1
   * - Its pushing (%/V)
     - 8.2
     - 18.4
     - 6.4
   * - ``ib_buf`` (uA)
     - 199.8
     - 243.8
     - 178.1
   * - Its pushing (%/V)
     - 8.4
     - 46.7
     - 6.4

The figures are those of the ``model`` bench's divider run at 5e08d4c. The earlier runs of this deck,
with the buffers on a fixed 200 uA, gave 318.1 ps at ss and 225.1 ps at ff to ``ck0`` and a pushing of
-225, -203 and -124 fs/mV at tt, ss and ff.

The swing at ss is 11 % above the divider testbench's, because the reference delivers 124 uA
there against the bench's fixed 100 uA.

.. list-table:: ``benches/zq_c2c_buf.sp``
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Delay (ps)
     - 203
     - 254
     - 167
   * - Rise, 20-80 % (ps)
     - 39.3
     - 54.5
     - 28.7
   * - Fall, 80-20 % (ps)
     - 34.9
     - 49.8
     - 26.2
   * - Duty cycle (%)
     - 49.4
     - 53.9
     - 46.7
   * - Delay pushing (fs/mV)
     - -190
     - -184
     - -98
   * - Power with lanes and bias (mW)
     - 2.13
     - 1.74
     - 2.49

.. list-table:: ``benches/quadrature.sp``
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - DCO frequency (GHz)
     - 5.007
     - 4.812
     - 5.199
   * - ``qerr_deg``
     - 0.30
     - 0.34
     - 0.20
   * - ``duty_ck0_pct``
     - 48.0
     - 53.2
     - 44.0
   * - ``quad_power_mw``
     - 17.9
     - 15.7
     - 19.3
   * - CPU time (s)
     - 122
     - 137
     - 121

Without mismatch, ``ck0`` lags the other phases by about 0.3 deg because it carries the
running divide-by-16 and retiming flop while the dummies are held in reset.

Design failures
---------------

Divider stuck at its balanced point
   In the first divider testbench the outputs stayed equal for the whole run, because a
   symmetric circuit started from a symmetric operating point has nothing to break the tie.
   Every deck now sets ``v(i_n)`` to 0.8 V as an initial condition.

Bias above the supply
   The first bias stacked a diode-connected clock replica on the tail replica, both at the
   current density of the latches. That put ``ib`` at 1.79 V in ``benches/zq_cml_div2.sp`` at
   tt, above the supply. The clock bias now comes from 100 uA through a resistor of about
   3 kohm above the tail replica, and the devices run near 40 uA/um.

No regeneration in the latches
   With 8 um hold pairs and 434 ohm loads the divider neither self-oscillated nor divided
   (0.003 V of differential swing at 5 GHz in ``benches/zq_cml_div2.sp`` at tt). The hold
   and sense pairs went to 16 um and the loads to about 640 ohm. With no input swing the
   divider now self-oscillates at 3.35 GHz at its outputs, and divides from 4.0 to 6.2 GHz.

Operating point of the quadrature deck
   With the tank initial condition and the dynamic nodes of the feedback cells, the
   operating point failed gmin stepping and needed minutes of source stepping, and once
   failed outright. ``.options rshunt=1e8`` puts 100 Mohm on every node, which solves it in
   about 17 s and adds about 0.03 mW to the power figure.

Settling after the kick
   The tank kick leaves the two coupling capacitors charged unequally. With 10 kohm bias
   resistors that offset decayed over about 1 ns and pulled ``ck90`` and ``ck270`` 4.5 deg
   early in the first cycle (``benches/quadrature.sp`` at tt, per-cycle phases from 0.8 ns).
   The resistors went to 5 kohm, after which every cycle from 1.6 ns on is within 0.3 deg of
   the final value, so the deck measures from 1.6 ns.

Reference output in triode at ss
   The clock gates used to rest at ``ib`` itself, 0.99 V at ss, 0.29 V above the tail replica.
   That left 0.15 V for the reference's cascoded PMOS output, whose cascode kept 31 mV, so
   ``ib_cml`` moved 133 %/V with the supply in ``benches/zq_iref.sp`` at ss and the tails about
   180 %/V in a DC run with the reference as the bias. Dropping the cascode on that output alone
   gave 138 %/V. Feeding ``ib`` straight into the replica and taking the clock-gate level from a
   divider of vdd (0.865 of vdd) gave 18.9 %/V for ``ib_cml`` at ss, but the gates then followed
   the supply and the tails moved 84 %/V at tt and 48 %/V at ff, against 46 %/V and 22 %/V
   before. The level now comes from a copy of the replica current through a resistor, which
   follows the supply by 0.08 V/V at tt and 0.34 V/V at ss. That gives ``ib_cml`` 8.2, 18.4 and
   6.4 %/V and the tails 43, 121 and 25 %/V at tt, ss and ff. A copy by a 0.26 um device under a
   cascode kept 15 % of the replica current at every corner, but that current rises 22 % from tt
   to ss with the reference's. With the resistor that gave 0.83 V at tt, the gates already sat at
   0.99 V at ss, so the 6 um copy, whose current falls with temperature, was kept. In
   ``benches/zq_cml_div2_supply.sp`` the divider's delay pushing went from -15.8 to -4.0 fs/mV at
   ss, stayed at -5.2 fs/mV at tt and went from -4.3 to -6.4 fs/mV at ff.

Delay pushing of the buffers (open)
   The buffer delay falls 190 fs for every mV of supply at tt, against the 50 fs/mV that the
   supply-jitter budget allots. The inverter chain carries most of it. A slow, capacitively
   loaded first node reached +3 fs/mV in one sizing, but only because its swing no longer
   reached the rails. A slow node also turns every millivolt of threshold mismatch into more
   skew between the phases, so it was not kept. At 190 fs/mV a 10 mV ripple moves the phases by 1.9 ps peak-to-peak,
   0.4 ps more than the budget line for the whole output path.

Quadrature error with mismatch (open)
   The 30-sample mismatch run of ``benches/quadrature.sp`` was not made here. In its place a
   copy of the divider testbench at 5 GHz, with the quadrature measurement at the lanes and
   the PDK's ``mos_tt_mismatch`` library at seeds 1 to 10, gave ``qerr_deg`` from 1.5 to 12.4 deg,
   5.8 deg on average, which is far above the specification's 2.5 deg at 3 sigma. Runs with
   the mismatch switched off in parts of the circuit put most of it in the buffers. The input
   pair offset (about 10 mV) against the 6.9 V/ns edge of the divider output gives about
   1.5 ps a buffer, and every inverter stage adds about 1 ps. A larger input pair, a
   faster mirror node, a divider at twice the current and wide devices split into separate
   instances were each tried on 6 to 8 seeds and none was clearly better. The next step is
   steeper divider edges (lower load resistance at more current) together with an input pair
   of at least 8 um / 0.26 um, checked with the full mismatch run.
