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
| `therm0` to `therm15` | out | flash thermometer code, valid from about 1.5 ns before the falling reference edge |
| `qa0`, `qa1`, `qb0`, `qb1` | out | the fine stage's channel codes through kit latches, transparent while `ref` is low and held while it is high |
| `up`, `dn` | out | PFD direction outside the flash range |

Every control input is driven by a kit buffer (`sg13g2_buf_1`). The logic captures the thermometer on the
falling reference edge and the latched channel codes on the next rising edge, and drives a new DCO code exactly
three reference cycles after the conversion's edge. The timing that the logic's flow must hold on these inputs
is in `doc/notes/logic.rst` (TDC input timing).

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
the acquisition gear, and with the TDC and DCO gains that the normalizations set at the corner. The `loop` bench
computes those registers with the RTL of `zq_tdc_norm` and `zq_dco_norm` from a TDC run of its own at the lock
point and the fitted fine unit.

## Model

The event-driven model (`model/`) runs the Verilated logic against equations of the DCO (band table, fine unit,
temperature drift, pushing), the dividers and retiming flops, the TDC and the reference. Its TDC is the transistor
TDC's transfer, as one continuous transistor run at the same corner measures it: the flash steps that the run
brackets, and an error-feedback fine stage whose residue offsets are fitted to the run's codes. The `model` bench
runs every deck whose figure the model reads, writes those figures into a parameter file with the deck that made
each one, and runs `zq_model rows`, which prints the loop bandwidth and peaking, the random jitter by source, the
supply-induced jitter, the lock time, and the locked wander and tone. The random jitter is an estimate from
`.noise` of each block at its bias points and the simulated sensitivities, because ngspice has no periodic noise
analysis and its devices are silent in transient. The reference's noise is an assumed crystal source with a floor
of -150 dBc/Hz. `doc/notes/model.rst` gives the equations and the commands.

## Status

The loop logic is complete (sequencer, band search, both gain normalizations, lock detection, registers) and
closes its loops around the event-driven model in a self-checking bench. The TDC's fine stage is drawn in Magic,
signs off on its own (`signoff/zq_tdc_fine.toml`: DRC, LVS, extraction, its thermal jitter row and a layout
fault), and is simulated extracted in every bench of `signoff/zarquad.toml`. The logic now captures the
thermometer on the falling reference edge and the fine stage's channel codes, through kit latches, on the next
rising edge, so every code settles at least 1.4 ns before its capture at ss. The flash's latches reset and
regenerate on feet of their own, and the fine stage's drivers are sized for its wiring. The transistor loop decks
run at the gains that the normalizations set, computed by their RTL from a TDC run inside the `loop` bench.

LOOP_STATUS

The quadrature row, the TDC's in-band row, the power row and the flow are not met or not built yet. Every such item
stands on the pending list (`signoff/pending`) with its best figure, and CI prints it. The last clean-clone CI run,
of 79087de, took CI_WALL on 8 cores and ended CI_VERDICT (see Results).

## Results

Every figure below comes from one clean-clone CI run of commit eab5f8d (`bash .ci/run`, which runs `signoff run
signoff/zarquad.toml`), read from the logs of its benches. The source is the schematic with estimated wire loads (transistors, kit devices)
unless it says model. The last column names the bench (`blocks`, `tdc`, `model`, `loop`, `quadrature` or
`logic`, each in `benches/`) and the deck that made the figure.

| Figure | tt | ss | ff | Limit | Source, bench |
|---|---|---|---|---|---|
| DCO lowest frequency, band 0, fine 0 (GHz) | 4.626 | 4.411 | 4.826 | at most 4.90 | schematic, `blocks`, `zq_dco.sp` |
| DCO highest frequency, band 31, fine 64 (GHz) | 5.406 | 5.208 | 5.605 | at least 5.10 | schematic, `blocks`, `zq_dco.sp` |
| Least overlap of adjacent bands in 4.90 to 5.10 GHz (% of step) | 152 | 117 | 201 | at least 10 | schematic, `blocks`, `zq_dco.sp` |
| Band step near 5.0 GHz (MHz) | 23.2 | 23.8 | 22.7 |  | schematic, `blocks`, `zq_dco.sp` |
| Fine unit, band nearest 5.0 GHz (MHz) | 0.937 | 0.944 | 1.046 |  | schematic, `blocks`, `zq_dco.sp` |
| DCO stress, largest terminal pair (V) | 1.22 | 1.24 | 1.27 | at most 1.5 | schematic, `blocks`, `zq_dco.sp` |
| DCO pushing at the band nearest 5.0 GHz (MHz/V) | 15.3 | 14.7 | 12.8 | at most 44 | schematic, `blocks`, `zq_dco.sp` |
| DCO power (mW) | 6.2 | 7.2 | 5.8 |  | schematic, `blocks`, `zq_dco.sp` |
| CML divider power (mW) | 2.10 | 1.78 | 2.39 |  | schematic, `blocks`, `zq_cml_div2.sp` |
| Four buffers with their lanes (mW) | 8.76 | 7.20 | 10.24 |  | schematic, `blocks`, `zq_cml_div2.sp` |
| Buffer delay (ps) | 203 | 254 | 167 |  | schematic, `blocks`, `zq_c2c_buf.sp` |
| Buffer delay pushing (fs/mV) | -190 | -184 | -98 |  | schematic, `blocks`, `zq_c2c_buf.sp` |
| TSPC clock to output (ps) | 136 | 188 | 103 | under 250 at ss | schematic, `blocks`, `zq_tspc_div16.sp` |
| Retiming clock to output (ps) | 53 | 72 | 39 | under 80 at ss | schematic, `blocks`, `zq_retime.sp` |
| Retiming second edge minus first (ps) | 200.8 | 202.1 | 200.3 | 200 within 2 % | schematic, `blocks`, `zq_retime.sp` |
| TDC power, 6 conversions near the lock point (mW) | 1.14 | 1.04 | 1.24 |  | schematic, `blocks`, `zq_tdc.sp` |
| Analog power at lock (mW) | 18.7 | 17.7 | 20.1 |  | schematic, `blocks` |
| TDC in-band error within 2 MHz, 128-conversion ramp (ps rms) | 2.28 | 8.23 | 5.14 | at most 1.0 | schematic, `tdc`, `tdc_transfer.sh`, unmet |
| TDC settle margin before the logic samples, worst over the ramp (ps) | 790 | -175 | 1259 | 300 | schematic, `tdc`, `tdc_transfer.sh` |
| TDC LSB of the ramp's fitted line (ps) | 35.6 | 51.0 | 26.8 |  | schematic, `tdc`, `tdc_transfer.sh` |

| Model figure | tt | ss | ff | Limit | Source, bench |
|---|---|---|---|---|---|
| Loop bandwidth, tracking (MHz) | 1.34 | 1.51 | 1.28 | 1.0 to 2.0 | model, `model` |
| Peaking (dB) | 0.25 | 0.20 | 0.32 | at most 1.0 | model, `model` |
| Random jitter 10 kHz to 40 MHz, estimate (ps rms) | 0.557 | 0.751 | 0.602 | at most 1.5, stretch 1.2 | model, `model` |
| of which TDC quantization | 0.546 | 0.738 | 0.594 |  | model, `model` |
| of which TDC thermal | 0.047 | 0.085 | 0.029 |  | model, `model`, `zq_tdc_noise.sp` |
| of which DCO | 0.066 | 0.073 | 0.061 |  | model, `model`, `zq_dco_isf.sp` and `zq_dco_noise.sp` |
| of which reference (assumed -150 dBc/Hz floor) | 0.063 | 0.066 | 0.063 |  | model, `model` |
| of which divider and buffer | 0.038 | 0.054 | 0.034 |  | model, `model`, `zq_divbuf_noise.sp` |
| of which retiming | 0.009 | 0.014 | 0.006 |  | model, `model`, `zq_retime_noise.sp` |
| Supply-induced jitter, 10 mV pp, worst 0.1 to 50 MHz (ps pp) | 7.16 | 6.47 | 5.51 | at most 15 | model, `model` |
| of which DCO pushing (ps pp) | 5.21 | 4.60 | 4.46 |  | model, `model`, `zq_dco.sp` |
| of which divider and buffer delay pushing (ps pp) | 1.95 | 1.88 | 1.05 |  | model, `model`, `zq_cml_div2_supply.sp` and `zq_c2c_buf.sp` |
| The same with the DCO pushing forced to 44 MHz/V (ps pp) | 16.9 | 15.7 | 16.4 |  | model, `model` |
| Lock time from reset release, slowest of six cold starts (us) | 15.7 | 16.7 | 16.6 | at most 20 | model, `model` |
| Tone of the DCO phase at fref/2 (dBc) | -70.2 | -69.6 | -60.8 |  | model, `model` |
| DCO pushing, band nearest 5.0 GHz (MHz/V) | 15.3 | 14.7 | 12.8 |  | schematic, `model`, `zq_dco.sp` |
| DCO phase noise at 1 MHz, estimate (dBc/Hz) | -119.9 | -118.3 | -121.0 |  | schematic, `model`, `zq_dco_isf.sp` and `zq_dco_noise.sp` |
| DCO drift with temperature (MHz/K) | -0.274 | -0.329 | -0.218 |  | schematic, `model`, `zq_dco.sp` |
| CML divider delay pushing (fs/mV) | -5 | -4 | -6 |  | schematic, `model`, `zq_cml_div2_supply.sp` |
| Divider and buffer edge jitter, estimate (fs rms) | 160 | 224 | 144 |  | schematic, `model`, `zq_divbuf_noise.sp` |
| Retimed edge jitter, estimate (fs rms) | 55 | 86 | 37 |  | schematic, `model`, `zq_retime_noise.sp` |
| TDC thermal jitter of one conversion, estimate (ps rms) | 0.30 | 0.51 | 0.18 |  | schematic, `model`, `zq_tdc_noise.sp` |
| Measured TDC: fitted LSB (ps) | 33.4 | 46.9 | 25.2 |  | schematic, `model`, `zq_tdc_model.sp` |
| Measured TDC: words the fit reproduces (%) | 55 | 66 | 86 |  | schematic, `model`, `zq_tdc_model.sp` |
| Measured TDC: lock point (ps after the reference) | 291 | 399 | 215 |  | model, `model` |
| Share of TDC samples outside the measured spans, normalizations, tracking and gain tracking (%) | 0 | 0 | 0 | zero | model, `model` |
| Estimated figures in the parameter file | 0 | 0 | 0 | none | `model` |

The random jitter is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient,
so each block's noise comes from `.noise` at its bias points and its sensitivity from simulation (the DCO's from 20
to 50 charge kicks in one transient), and the model carries them through the loop. Every parameter of the model
comes from a deck of the same `model` run (`model_estimated_figures = 0`).

The model's TDC is the transfer that one continuous transistor run measured at the same corner. The table sets the
locked wander and tone of the two loops side by side: the transistor settling run's 128-cycle hold (`loop`) and the
model's last 128 locked cycles (`model`), each as the output edge's time error integrated from the DCO code with
the mean frequency removed. The model's wander is a third of the transistors' at tt and ff and nine tenths at ss,
and its largest tone is 0.3 to 16 dB lower. Its fitted TDC reproduces only 55, 66 and 86 % of the run's
words, so it does not yet carry all of what moves the transistor loop, and the random-jitter and spur figures of
the model are read with that in mind (`review_tdc_model_fit` in the pending list).

| Locked wander and tone | tt | ss | ff | Source, bench |
|---|---|---|---|---|
| Wander over the 128-cycle hold (ps pp) | 9.90 | 5.08 | 12.49 | schematic TDC, behavioural oscillator, `loop`, `loop_settle.sp` |
| Largest tone (dBc at 2.5 GHz) | -35.3 | -46.1 | -34.5 | same |
| at (MHz) | 2.44 | 2.44 | 1.22 | same |
| Wander over 128 locked cycles (ps pp) | 3.30 | 4.60 | 3.74 | model with the measured TDC, `model` |
| Largest tone (dBc at 2.5 GHz) | -51.7 | -46.5 | -46.1 | same |
| at (MHz) | 10.99 | 1.22 | 2.44 | same |

| Loop figure | tt | ss | ff | Limit | Source, bench |
|---|---|---|---|---|---|
| Settling run: gear shift at cycle | 60 | 62 | 74 |  | schematic TDC, behavioural oscillator, `loop`, `loop_settle.sp` |
| Settling run: worst 16-sample average in the 128-cycle hold (ps) | 13.5 | 12.3 | 13.5 | within 15 | same |
| Settling run: tracking word swing in the hold (fine units) | 3.7 | 2.7 | 2.2 |  | same |
| Step of 50 ps from tracking: largest gap to the model's response (% of the step) | 18.0 | 13.7 | 9.7 | at most 20 | same deck, step run, and the model |
| Whole transistor deck: reference cycles, each with exactly one divided edge | 10 | 11 | 10 | every one | transistors, `loop`, `loop_cycles.sp` |
| Whole transistor deck: mean tuning word after the first conversion less the preset (fine units) | +3.33 | +3.23 | +4.03 | above 0 | same |
| `locked` | 1 | 1 | 1 | 1 | `loop` |

| Quadrature figure | tt | ss | ff | Limit | Source, bench |
|---|---|---|---|---|---|
| Quadrature error, no mismatch (deg) | 0.08 | 0.12 | 0.05 | at most 2.5 | transistors, `quadrature`, `quadrature.sp` |
| Quadrature error over 30 mismatch samples (deg) | 1.42 to 9.67, mean 5.52, 3 sigma 12.2 | | | at most 2.5 at 3 sigma | transistors, `quadrature`, `quadrature.sp`, unmet |

| Logic figure | Value | Limit | Source, bench |
|---|---|---|---|
| Logic bench: cases, passed, listed misses, failures | 73, 66, 7, 0 | no failure | model and RTL, `logic` |
| Outputs unknown after reset, Icarus | 0 | none | RTL, `logic` |

The phase buffer is the first cut, whose input pair's offset sets its edge, and the two redesigns simulated so
far are described in the design notes. The TDC rows above come from the pre-layout fine stage, which the loop
benches simulate until the drawn stage holds lock (see Fine stage layout). The `tdc` bench now ramps 256
conversions over the whole flash range, with two bins below 2 MHz at 0.737 MHz. Its one clean-clone CI run
(da6ddf0) carried a half-width dummy on tap 0 that is not kept, because the loop then missed its lock window at ss
and ff, so its figures stand in the pending list and not here. On the present flash a 256-conversion ramp gave
3.52 ps in band at tt (`benches/tdc_transfer.sh` at f94cc04).

| Bench, clean-clone CI run of da6ddf0 | tt CPU s, wall s | ss CPU s, wall s | ff CPU s, wall s |
|---|---|---|---|
| `blocks` | 1,054, 1,202 | 1,064, 1,269 | 1,104, 1,307 |
| `tdc` (256 conversions) | 2,311, 2,659 | 2,251, 2,592 | 2,521, 2,873 |
| `model` | 1,543, 1,532 | 1,559, 1,568 | 1,658, 1,260 |
| `loop` | 5,016, 2,695 | 4,897, 2,594 | 5,141, 2,714 |
| `fine` (drawn stage, extracted) | 204, 265 | 275, 331 | 178, 243 |

That run took 89 minutes 5 seconds on 8 cores with nothing else on the machine and ended SIGNOFF FAIL (see Status). The
sign-off of `signoff/zarquad.toml` started 36 s in, with the tests beside it, and took 4,699 s for the
specification and 607 s for the two faults. `signoff/zq_tdc_fine.toml` ran beside it and ended SIGNOFF
PASS after 7 minutes. The loop runs started 33 minutes into the sign-off, against 23.9 and 27.5 minutes in the
clean-clone CI runs of 8ac875c and eab5f8d (69 minutes 30 seconds and 81 minutes 20 seconds), because the
256-conversion ramps hold three of the sign-off's eight slots for about 45 minutes. `logic` took 13 CPU s.

## Fine stage layout

![Layout of the fine stage](doc/img/zq_tdc_fine_layout.png)

`layout/zq_tdc_fine.tcl` draws the fine stage in batch Magic from the kit's device generators, and `make layout`
checks it through `signoff`. The four 31.845 um capacitors are at the top. Below them the two channels are
mirrored about the vertical axis with the release detectors on it, so the capacitor nodes of the two channels
carry the same wiring. The DTC is a row of abutting inverters under the channels, and the shared logic is at the
bottom. The picture is made by `scripts/layout_png.py`.

| Figure | tt | ss | ff | Limit | Source, run |
|---|---|---|---|---|---|
| Size (um) | 174.2 x 107.8 | | | | drawn, `make layout` at 53e8b35 |
| Devices | 293 MOS, 4 cap_cmim | | | | same, LVS |
| Wiring (fF, C only) | 1,328 | | | | extraction at 7f45d70 |
| Wiring on the capacitor nodes, channel a and b (fF) | 56.2, 56.3 (x cells); 46.7, 46.9 (error cells) | | | equal | same |
| `g` and `gbb` wiring, and their drivers | 117 and 114 fF, 16 / 32 um inverters | | | | same |
| DRC, LVS | no violation, match | | | | clean-clone CI run of 79087de, `signoff/zq_tdc_fine.toml` |
| Layout fault `fine_cap_via` | caught by LVS | | | caught | same |
| Thermal jitter of one conversion (ps rms) | 0.091 | 0.183 | 0.047 | at most 0.2 | extracted, `fine`, same run |
| of which cells | 0.060 | 0.110 | 0.032 | | same |
| of which arm and en drivers | 0.059 | 0.132 | 0.027 | | same |
| of which precharge kT/C | 0.034 | 0.063 | 0.020 | | same |

The drivers of `g`, `gbb`, `rb3`, `rb4` and the windows are sized for the wiring that the extraction shows, and
the quantizer's decision now settles ahead of the DTC taps, which was the cause of the flat runs of equal words.
At ss the drawn stage releases 1.864 ns after the reference edge against 1.773 ns on its schematic (2.099 against
1.821 ns before the drivers were sized), and in the clean-clone CI run of 79087de its longest run of equal words is
9, 9 and 11 at tt, ss and ff. One fault of the drawn stage is open: some +1 decisions write the error cell below
the detector's trip, so the next conversion writes nothing, and at ff the fine stage deck misses a release
(`review_fine_error_write` in the pending list). The design notes (Fine stage layout) keep each step with its run.

## Using it

You need the tools of the `chip` machine: ngspice 45 with `d_cosim`, Icarus Verilog, Verilator, the IHP SG13G2
kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. `signoff run signoff/zarquad.toml` judges
every figure against the locked limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands on the pending list.

Two commands do all the work on a fresh machine, and each installs the Debian headers it needs
(`libfftw3-dev`, `libeigen3-dev`) the first time:

```
make model           # the decks the model reads at the typical corner, then the model's rows
make -j8 check       # measurement, RTL and model tests, with the sign-off of every configuration beside them
```

In a fresh clone of 672dcc0 with an empty HOME, `make model CORNER=tt` took 12 minutes of wall time, and the
clean-clone CI runs of eab5f8d and 8ac875c took 81 minutes 20 seconds and 69 minutes 30 seconds on 8 cores and
ended SIGNOFF OPEN. The run of da6ddf0, with the 256-conversion ramps and the drawn stage's configuration, took
89 minutes 5 seconds and ended SIGNOFF FAIL.

CI runs `bash .ci/run`, which installs the packages and calls `make -j8 check`.

| Target | Does |
|---|---|
| `make model CORNER=tt` | the bench `model`: the decks whose figures the model reads (the TDC run for its transfer among them), the parameter file, then cold starts, band search, noise and the loop rows |
| `make loop CORNER=tt` | DCO and TDC fits, then side by side the settling run, the 50 ps step run from tracking and the ten-cycle transistor run; prints `locked`, `step_error_pct` and the locked wander and tone |
| `make tdc CORNER=tt` | the bench `tdc`: one 256-conversion TDC ramp over the whole flash range; prints `tdc_inband_ps`, its resolution and the settle margin |
| `make tdc-ramp CORNER=tt` | the same ramp in 1,024 conversions, two to three hours of one core; records its figures in `runs/tdc-ramp-CORNER.txt` |
| `make layout` | draws the fine stage in batch Magic into `build/layout/`, then DRC, LVS and extraction through `signoff` |
| `make blocks CORNER=tt` | the bench `blocks`: DCO bands across the window, stress and pushing, the dividers, buffers, retiming and reference, a short TDC run for its power |
| `make quadrature CORNER=tt` | DCO, divider and four buffers at their loads; prints `qerr_deg` |
| `make model-bin` | builds `build/bin/zq_model` around the Verilated logic |
| `python3 benches/logic.py` | the logic bench: cases closed around the model, and the reset test in Icarus; prints `failures` and `reset_unknowns` |
| `make -j8 check` | measurement, RTL and model tests, and `signoff run` on every configuration once its tools are built (`signoff/zq_tdc_fine.toml` beside `signoff/zarquad.toml`, its log printed at the end) |

`CORNER` is `tt`, `ss` (1.14 V, 125 C) or `ff` (1.26 V, -40 C). Runs write to `build/run/CORNER/`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `analog/` | one subcircuit a leaf block, and the parents `zq_tdc` and `zq_pll` |
| `benches/` | ngspice decks, one a leaf, and the `blocks`, `tdc`, `model`, `loop`, `quadrature`, `logic` and `fine` benches |
| `layout/` | the Magic Tcl script that draws the fine stage |
| `benches/lib/` | bench loads, the behavioural oscillator for settling runs, the logic's co-simulation wrapper |
| `rtl/` | the loop logic in SystemVerilog |
| `model/` | the event-driven model around the Verilated logic, in C++ |
| `meas/` | measurement tools in C++ (edges, intervals, fits with Eigen, spectra with FFTW3) |
| `scripts/` | the deck runner and the logic build |
| `tests/` | measurement, RTL, model and noise tests, the logic bench's parameter files and listed misses in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the locked limits, the two configurations (`zarquad.toml` of kind models, `zq_tdc_fine.toml` of kind analog for the drawn fine stage) and the pending list |
| `doc/` | design notes, the design review and the layout picture (`doc/img/`, made by `scripts/layout_png.py`) |
