# zarquad

zarquad is the receive clock IP of a four-lane 10 Gb/s serial receiver on IHP SG13G2 at 1.2 V. It is an
all-digital PLL that multiplies a 156.25 MHz reference by 32 to a 5.0 GHz LC DCO and hands four quadrature
phases at 2.5 GHz to the lanes' quarter-rate samplers. Its phase detector is a two-step TDC: a short flash of
inverter taps, then a first-order error-feedback noise-shaping stage built on a time-domain register with two
interleaved channels, a 1.5-bit quantizer and its implicit DTC. The circuits are hand-written SPICE on the kit's
devices and the loop logic is SystemVerilog.

```
 ref 156.25 MHz ──► PFD ─► flash ─► EF fine stage ──► TDC word ──► logic (reference domain)
                     ▲                                              decode, PI filter, dither
                     │ fb                                                 │ coarse[4:0] fine[63:0] dith
   zq_retime ◄── zq_tspc_div16 ◄── ck0                                   ▼ (kit buffers)
   (ck0, ck180)     └ tap4 (625 MHz)        coil (pi, Q 10) ═ zq_dco 5.0 GHz ═► zq_cml_div2
                                                                          │
                                              ck0 ck90 ck180 ck270 ◄── 4 × zq_c2c_buf ──► lanes
```

The retiming flop re-samples the divided edge on ck0, so the TSPC divider's delay and jitter drop out of the
loop, and the TDC measures the interval from the reference edge to the retimed edge. In lock that interval sits
four half taps (about 140 ps at tt) into the flash range. The filter is a pipelined PI filter with an
acquisition and a tracking gear, and its latency from a reference edge to the new DCO code is exactly three
reference cycles.

## Interface

The IP is the subcircuit `zq_pll` in `analog/zq_pll.spice`, with the logic beside it (`rtl/zq_top.sv`).

| Port | Direction | Use |
|---|---|---|
| `vdd`, `vss` | supply | 1.2 V within 5 % |
| `ref` | in | 156.25 MHz reference, rising edge starts a TDC conversion |
| `en` | in | runs the reference and the DCO |
| `rstn_div` | in | synchronous restart of the feedback divider and retiming, active low |
| `sel` | in | 0 takes the ck0 retimed edge, 1 the ck180 edge, 200 ps later |
| `coarse0` to `coarse4` | in | band code from the logic, set bits raise the frequency |
| `fine0` to `fine63`, `dith` | in | thermometer fine code and dither unit, 1 MHz a unit |
| `ck0`, `ck90`, `ck180`, `ck270` | out | 2.5 GHz phases, each for four lanes |
| `tap4` | out | 625 MHz, for the band counter |
| `fb` | out | retimed feedback edge |
| `therm0` to `therm15`, `qa0`, `qa1`, `qb0`, `qb1` | out | flash thermometer code and the fine stage's channel codes |
| `up`, `dn` | out | PFD direction outside the flash range |

Every control input is driven by a kit buffer (`sg13g2_buf_1`). The logic samples the TDC outputs on the
falling reference edge and drives a new DCO code exactly three reference cycles after the conversion's edge.

## Logic

The logic (`rtl/zq_top.sv`) runs on the reference clock. From reset it enables the bias and the DCO, finds the
band with a binary search on counts of `tap4` (180 reference cycles a step), measures the phase drift with
frozen codes at the found band and both neighbours after a divider restart, and chooses the nearest band. It
then acquires with the integrator preloaded from the measured residual, normalizes the TDC gain on the ck180
edge (ABBA blocks of 16) and the DCO gain (fine steps of 8 units in ABBA blocks of 8), and shifts to the tracking
gear. A fine code held near a clamp moves the band in either gear. A calibration that cannot succeed sets the
sticky `error` output and stops the sequencer. The registers, the status codes and the timing are in
`doc/notes/logic.rst`.

| Gear | Proportional gain | Integral gain | Low-pass ahead of the proportional path |
|---|---|---|---|
| Acquisition | 1/8 | 2^-10 | lambda 1/4 |
| Tracking | 25/512 | 2^-14 | lambda 1/2 |

In tracking, one TDC sample every 32 to 39 cycles is taken on the ck180 edge, and the filter gets it less the
200 ps step at the present gain, so the gain follows temperature and supply without breaking the fine stage's
noise shaping. The transistor loop decks build the logic with `COLD_START` 0, which starts from preset codes in
the acquisition gear with the nominal gains.

## Model

The event-driven model (`model/`) runs the Verilated logic against equations of the DCO (band table, fine unit,
temperature drift, pushing), the dividers and retiming flops, the TDC and the reference. Its TDC is the transfer
of the transistor TDC as one continuous run at the same corner measured it: the flash steps that the run brackets,
and an error-feedback fine stage whose residue offsets are fitted to the run's codes. The `model` bench runs
every deck whose figure the model reads, writes those figures into a parameter file with the deck that made each
one, and runs `zq_model rows`, which prints the loop bandwidth and peaking, the random jitter by source, the
supply-induced jitter, the lock time, and the locked wander and tone. The random jitter is an estimate from `.noise` of each block at its bias points and the
simulated sensitivities, because ngspice has no periodic noise analysis and its devices are silent in transient.
The reference's noise is an assumed crystal source with a floor of -150 dBc/Hz. `doc/notes/model.rst` gives the
equations and the commands.

## Status

The loop logic is complete (sequencer, band search, both gain normalizations, lock detection, registers) and
closes its loops around the event-driven model in a self-checking bench. The model carries the loop rows at every
corner with the TDC as built, and all of them are met. On transistors the loop locks and holds at tt, ss and ff
with the design-nominal gains, though its 16-sample average comes close to the 15 ps window. The quadrature row,
the TDC's in-band row, the power row and the flow are not met or not built yet, and the fine stage is not drawn
yet. Every such item stands on the pending list
(`signoff/pending`) with its best figure, and CI prints it.

## Results

Every figure below comes from one clean-clone CI run of commit 07fadc8 (`bash .ci/run`, which runs
`signoff run signoff/zarquad.toml`), read from the logs of its benches. The source is the schematic with
estimated wire loads (transistors, kit devices) unless it says model. `blocks` runs each leaf deck named in the
last column and then the model with this corner's figures, `quadrature` is `benches/quadrature.sp`, `loop` is
`benches/loop.py`, and `logic` is `benches/logic.py`.

| Figure | tt | ss | ff | Limit | Source, run |
|---|---|---|---|---|---|
| DCO lowest frequency, band 0, fine 0 (GHz) | 4.626 | 4.413 | 4.827 | at most 4.90 | schematic, `blocks`, `zq_dco.sp` |
| DCO highest frequency, band 31, fine 64 (GHz) | 5.406 | 5.208 | 5.606 | at least 5.10 | schematic, `blocks`, `zq_dco.sp` |
| Least overlap of adjacent bands in 4.90 to 5.10 GHz (% of step) | 153 | 117 | 202 | at least 10 | schematic, `blocks`, `zq_dco.sp` |
| Band step near 5.0 GHz (MHz) | 23.1 | 23.8 | 22.7 | | schematic, `blocks`, `zq_dco.sp` |
| Fine unit, band nearest 5.0 GHz (MHz) | 0.941 | 0.944 | 1.048 | | schematic, `blocks`, `zq_dco.sp` |
| DCO stress, largest terminal pair (V) | 1.22 | 1.24 | 1.27 | at most 1.5 | schematic, `blocks`, `zq_dco.sp` |
| DCO pushing at the band nearest 5.0 GHz (MHz/V) | 15.5 | 14.5 | 12.7 | at most 44 | schematic, `blocks`, `zq_dco.sp` |
| DCO drift with temperature (MHz/K) | -0.275 | -0.330 | -0.221 | | schematic, `blocks`, `zq_dco.sp` |
| DCO phase noise at 1 MHz, estimate (dBc/Hz) | -119.9 | -118.3 | -121.0 | | schematic, `blocks`, `zq_dco_isf.sp` and `zq_dco_noise.sp` |
| DCO flicker corner, estimate (kHz) | 76 | 42 | 128 | | schematic, `blocks`, same decks |
| DCO power (mW) | 6.2 | 7.2 | 5.8 | | schematic, `blocks`, `zq_dco.sp` |
| Coil Q at 5 GHz | 10.0 | 8.0 | 12.0 | | schematic, `blocks`, `zq_coil.sp` |
| Reference pushing of the DCO, CML and buffer outputs (%/V) | 0.5, 8.2, 8.4 | 11.5, 18.4, 47 | -5.4, 6.4, 6.4 | | schematic, `blocks`, `zq_iref.sp` |
| CML divider power (mW) | 2.10 | 1.78 | 2.39 | | schematic, `blocks`, `zq_cml_div2.sp` |
| Four buffers with their lanes (mW) | 8.76 | 7.20 | 10.24 | | schematic, `blocks`, `zq_cml_div2.sp` |
| Buffer delay (ps) | 203 | 254 | 167 | | schematic, `blocks`, `zq_c2c_buf.sp` |
| Buffer delay pushing (fs/mV) | -190 | -184 | -98 | | schematic, `blocks`, `zq_c2c_buf.sp` |
| TSPC clock to output (ps) | 136 | 188 | 103 | under 250 at ss | schematic, `blocks`, `zq_tspc_div16.sp` |
| Retiming clock to output (ps) | 53 | 72 | 39 | under 80 at ss | schematic, `blocks`, `zq_retime.sp` |
| Retiming second edge minus first (ps) | 200.8 | 202.1 | 200.3 | 200 within 2 % | schematic, `blocks`, `zq_retime.sp` |
| Retimed edge jitter, estimate (fs rms) | 55 | 86 | 37 | | schematic, `blocks`, `zq_retime_noise.sp` |
| TDC LSB, half a flash tap (ps) | 36.0 | 49.3 | 27.1 | | schematic, `blocks`, `zq_tdc_flash.sp` |
| TDC in-band error within 2 MHz, 128-conversion ramp (ps rms) | 2.28 | 8.24 | 5.14 | at most 1.0 | schematic, `blocks`, `tdc_transfer.sh`, unmet |
| TDC settle margin before the logic samples, worst over the ramp (ps) | 790 | -175 | 1259 | 300 | schematic, `blocks`, `tdc_transfer.sh`, unmet at ss |
| TDC thermal jitter of one conversion, estimate (ps rms) | 0.30 | 0.51 | 0.18 | | schematic, `blocks`, `zq_tdc_noise.sp` |
| TDC power (mW) | 1.20 | 1.11 | 1.30 | | schematic, `blocks`, `tdc_transfer.sh` |
| Analog power at lock (mW) | 18.7 | 17.8 | 20.2 | | schematic, `blocks` |

The divider and buffer jitter (`divbuf_jitter_fs`) has no bench yet, so the model takes the figure marked as an
estimate in `tests/cases/params_CORNER.txt` (`model_estimated_figures = 1` at every corner).

| Loop figure | tt | ss | ff | Limit | Source, run |
|---|---|---|---|---|---|
| Loop bandwidth, tracking (MHz) | 1.65 | 1.64 | 1.66 | 1.0 to 2.0 | model, `blocks` |
| Peaking (dB) | 0.21 | 0.19 | 0.19 | at most 1.0 | model, `blocks` |
| Random jitter 10 kHz to 40 MHz, estimate (ps rms) | 0.562 | 0.756 | 0.517 | at most 1.5, stretch 1.2 | model, `blocks` |
| of which TDC quantization | 0.550 | 0.742 | 0.505 | | model, `blocks` |
| of which TDC thermal | 0.052 | 0.088 | 0.032 | | model, `blocks` |
| of which DCO | 0.061 | 0.071 | 0.056 | | model, `blocks` |
| of which reference (assumed -150 dBc/Hz floor) | 0.070 | 0.069 | 0.069 | | model, `blocks` |
| of which divider and buffer | 0.053 | 0.053 | 0.053 | | model, `blocks` |
| of which retiming | 0.009 | 0.015 | 0.006 | | model, `blocks` |
| Tone of the tracking word at fref/2 (dBc) | -86.4 | -87.5 | -83.1 | | model, `blocks` |
| Supply-induced jitter, 10 mV pp, worst 0.1 to 50 MHz (ps pp) | 6.35 | 6.05 | 4.66 | at most 15 | model, `blocks` |
| The same with the DCO pushing forced to 44 MHz/V (ps pp) | 14.5 | 14.6 | 13.8 | | model, `blocks` |
| Lock time from reset release, slowest of six cold starts (us) | 15.8 | 15.5 | 16.5 | at most 20 | model, `blocks` |
| Settling run: gear shift at cycle | 60 | 62 | 74 | | schematic TDC, behavioural oscillator, `loop`, `loop_settle.sp` |
| Settling run: worst 16-sample average in the 128-cycle hold (ps) | 13.5 | 12.3 | 13.5 | within 15 | same |
| Settling run: tracking word swing in the hold (fine units) | 3.7 | 2.7 | 2.2 | | same |
| Step of 50 ps: largest gap to the model's response (% of the step) | 16.2 | 11.6 | 8.0 | at most 20 | same, and the model |
| Whole transistor deck: reference cycles with exactly one divided edge | 10 of 10 | 11 of 11 | 10 of 10 | every one | transistors, `loop`, `loop_cycles.sp` |
| Whole transistor deck: mean tuning word after the first conversion less the preset (fine units) | +3.33 | +3.23 | +4.03 | above 0 | same |
| `locked` | 1 | 1 | 1 | 1 | `loop` |
| Logic bench: cases, passed, listed misses, failures | 73, 66, 7, 0 | | | no failure | model and RTL, `logic` |
| Outputs unknown after reset, Icarus | 0 | | | none | RTL, `logic` |

The random jitter is an estimate. ngspice has no periodic noise analysis and its devices are silent in
transient, so each block's noise comes from `.noise` at its bias points and its sensitivity from simulation
(the DCO's from 20 to 50 charge kicks in one transient), and the model carries them through the loop.

| Quadrature figure | tt | ss | ff | Limit | Source, run |
|---|---|---|---|---|---|
| Quadrature error, no mismatch (deg) | 0.08 | 0.12 | 0.05 | at most 2.5 | transistors, `quadrature` |
| Quadrature error over 30 mismatch samples (deg) | 1.42 to 9.67, 3 sigma 12.2 | | | at most 2.5 at 3 sigma | transistors, `quadrature`, unmet |

The phase buffer is the first cut, whose input pair's
offset sets its edge, and the two redesigns simulated so far are described in the design notes. The TDC's
in-band row is judged on the schematic until the fine stage is drawn and extracted.
## Using it

You need the tools of the `chip` machine: ngspice 45 with `d_cosim`, Icarus Verilog, Verilator, the IHP SG13G2
kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. `signoff run signoff/zarquad.toml` judges
every figure against the locked limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands on the pending list.

Two commands do all the work on a fresh machine, and each installs the Debian headers it needs
(`libfftw3-dev`, `libeigen3-dev`) the first time:

```
make model           # the decks the model reads at the typical corner, then the model's rows
make check           # measurement, RTL and model tests, then the sign-off of every configuration
```

In a fresh clone of c3fa898 with an empty HOME, `make model CORNER=tt` took 16 minutes 46 seconds of wall time
and 42 CPU minutes, and the clean-clone CI run of 07fadc8 took 84 minutes 30 seconds on 8 cores.

CI runs `bash .ci/run`, which installs the packages and calls `make check`.

| Target | Does |
|---|---|
| `make model CORNER=tt` | the bench `model`: the decks whose figures the model reads (the TDC run for its transfer among them), the parameter file, then cold starts, band search, noise and the loop rows |
| `make loop CORNER=tt` | DCO and TDC fits, the settling run with its 50 ps step and the ten-cycle transistor run; prints `locked`, `step_error_pct` and the locked wander and tone |
| `make tdc CORNER=tt` | the bench `tdc`: the 128-conversion TDC ramp; prints `tdc_inband_ps` and the settle margin |
| `make blocks CORNER=tt` | the bench `blocks`: DCO bands across the window, stress and pushing, the dividers, buffers, retiming and reference, a short TDC run for its power |
| `make quadrature CORNER=tt` | DCO, divider and four buffers at their loads; prints `qerr_deg` |
| `make model-bin` | builds `build/bin/zq_model` around the Verilated logic |
| `python3 benches/logic.py` | the logic bench: cases closed around the model, and the reset test in Icarus; prints `failures` and `reset_unknowns` |
| `make check` | measurement, RTL and model tests, then `signoff run` on every configuration |

`CORNER` is `tt`, `ss` (1.14 V, 125 C) or `ff` (1.26 V, -40 C). Runs write to `build/run/CORNER/`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `analog/` | one subcircuit a leaf block, and the parents `zq_tdc` and `zq_pll` |
| `benches/` | ngspice decks, one a leaf, and the `blocks`, `loop` and `quadrature` benches |
| `benches/lib/` | bench loads, the behavioural oscillator for settling runs, the logic's co-simulation wrapper |
| `rtl/` | the loop logic in SystemVerilog |
| `model/` | the event-driven model around the Verilated logic, in C++ |
| `meas/` | measurement tools in C++ (edges, intervals, fits with Eigen, spectra with FFTW3) |
| `scripts/` | the deck runner and the logic build |
| `tests/` | measurement, RTL, model and noise tests, the logic bench's parameter files and listed misses in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the locked limits, the configuration and the pending list |
| `doc/` | design notes and the design review |
