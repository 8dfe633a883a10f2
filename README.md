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

At those gains the transistor loop holds its lock window at ff only. The TDC word hunts across a span of intervals
near the lock point over which the drawn stage holds one word, so the 16-sample average swings by tens of
picoseconds and the gear shift comes late or never: at cycle 98 at tt, later than the 224-cycle settling run can
follow with a hold, and not at all at ss. The whole transistor deck keeps one divided edge in every cycle with a
correction of the right sign at tt, ss and ff. The model's TDC is fitted to a ramp run as two decks side by side,
and with it the model rows are met at every corner (bandwidth 1.49, 1.62 and 1.71 MHz at tt, ss and ff). That
fit sets the residue offsets weakly, and the rows move with them, so they are read with `review_tdc_model_fit` on
the pending list. `lock_tt`, `lock` and `model_agreement` stand on the pending list with their figures.

The quadrature row, the TDC's in-band row, the power row and the flow are not met or not built yet. Every such item
stands on the pending list (`signoff/pending`) with its best figure, and CI prints it. The last clean-clone CI run,
of 2bf9e9d, took 86 minutes 21 seconds on 8 cores, 76.4 of them for the specification and 9.4 for the faults, and ended
SIGNOFF OPEN with 13 of the 22 items met.

## Results

Every figure below comes from the clean-clone CI run of commit 2bf9e9d (`bash .ci/run`, which runs `signoff run
signoff/zarquad.toml`), read from the logs of its benches. Every block is its schematic with estimated wire loads
(transistors, kit devices), but for the TDC's fine stage, which is the drawn stage, extracted, in every bench.
A model figure says so. The last column names the bench (`blocks`, `tdc`, `model`, `loop`, `quadrature` or
`logic`, each in `benches/`) and the deck that made the figure. "none" marks a figure that the run did not print.

| Figure | tt | ss | ff | Limit | Source, bench |
|---|---|---|---|---|---|
| DCO lowest frequency, band 0, fine 0 (GHz) | 4.626 | 4.411 | 4.826 | at most 4.90 | schematic, `blocks`, `zq_dco.sp` |
| DCO highest frequency, band 31, fine 64 (GHz) | 5.406 | 5.208 | 5.605 | at least 5.10 | schematic, `blocks`, `zq_dco.sp` |
| Least overlap of adjacent bands in 4.90 to 5.10 GHz (% of step) | 152 | 117 | 201 | at least 10 | schematic, `blocks`, `zq_dco.sp` |
| Band step near 5.0 GHz (MHz) | 23.2 | 23.8 | 22.7 |  | schematic, `blocks`, `zq_dco.sp` |
| Fine unit, band nearest 5.0 GHz (MHz) | 0.936 | 0.944 | 1.044 |  | schematic, `blocks`, `zq_dco.sp` |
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
| Flash tap (ps) | 71.7 | 98.8 | 54.9 |  | schematic, `blocks`, `zq_tdc_flash.sp` |
| Flash reset start after the falling reference edge, least (ps) | 937 | 1316 | 680 | at least 500 at ff | schematic, `blocks`, `zq_tdc_flash.sp` |
| Flash reset end before the next reference edge, least over the deck's ramp (ps) | 1457 | 1221 | 1626 | at least 1,000 at ss | schematic, `blocks`, `zq_tdc_flash.sp` |
| TDC power, 6 conversions near the lock point (mW) | 1.78 | 1.65 | 1.93 |  | extracted fine stage, `blocks`, `zq_tdc.sp` |
| Analog power at lock (mW) | 19.3 | 18.3 | 20.8 |  | schematic and extracted fine stage, `blocks` |

| TDC figure, 256-conversion ramp over the whole flash range | tt | ss | ff | Limit | Source, bench |
|---|---|---|---|---|---|
| In-band error within 2 MHz after gain normalization (ps rms) | 4.25 | 7.20 | 5.21 | at most 1.0 | extracted fine stage, `tdc`, `tdc_transfer.sh`, unmet |
| LSB of the fitted line (ps) | 35.5 | 48.3 | 26.7 |  | extracted fine stage, `tdc`, `tdc_transfer.sh` |
| Offset of the fitted line (ps) | 177 | 263 | 124 |  | extracted fine stage, `tdc`, `tdc_transfer.sh` |
| INL on 8-word averages (ps) | 33.6 | 54.0 | 32.8 |  | extracted fine stage, `tdc`, `tdc_transfer.sh` |
| Settle margin, least over the ramp, each output against its capture edge (ps) | 1826 | 1456 | 2262 | at least 300 | extracted fine stage, `tdc`, `tdc_transfer.sh` |
| of which thermometer, against the falling edge (ps) | 1826 | 1456 | 2262 |  | extracted fine stage, `tdc`, `tdc_transfer.sh` |
| of which channel codes at the latch inputs, against the next rising edge (ps) | 3771 | 2275 | 4386 |  | extracted fine stage, `tdc`, `tdc_transfer.sh` |
| Hold at the channel code latches, least (ps) | 221 | 314 | 158 | above 0 | extracted fine stage, `tdc`, `tdc_transfer.sh` |
| Longest run of equal words | 9 | 9 | 11 |  | extracted fine stage, `tdc`, `tdc_transfer.sh` |
| Fine stage release, drawn stage (ns) | 1.434 | 1.864 | 7.661 |  | extracted fine stage, `tdc`, `zq_tdc_fine.sp` |
| Fine stage release, its schematic (ns) | 1.361 | 1.773 | 1.226 |  | schematic, `tdc`, `zq_tdc_fine.sp` |
| Channel select `g` after the reference edge, earlier edge (ns) | 0.226 | 0.318 | 0.167 |  | extracted fine stage, `tdc`, `zq_tdc_fine.sp` |
| TDC power over the ramp (mW) | 1.83 | 1.70 | 1.96 |  | extracted fine stage, `tdc`, `tdc_transfer.sh` |

At ff the fine stage deck lost a release (7.661 ns) against 1.226 ns on the schematic, from the error cell written
below the detector's trip (`review_fine_error_write`). The TDC bench's figures are those of the CI run of 79087de
to the last digit, since neither its circuits nor its ramp changed.

| Model figure | tt | ss | ff | Limit | Source, bench |
|---|---|---|---|---|---|
| Loop bandwidth, tracking (MHz) | 1.49 | 1.62 | 1.71 | 1.0 to 2.0 | model, `model` |
| Loop gain fitted to the closed-loop transfer, against the design | 0.96 | 0.99 | 1.02 |  | model, `model` |
| Peaking (dB) | 0.21 | 0.21 | 0.20 | at most 1.0 | model, `model` |
| Random jitter 10 kHz to 40 MHz, estimate (ps rms) | 0.619 | 0.804 | 0.461 | at most 1.5, stretch 1.2 | model, `model` |
| of which TDC quantization | 0.609 | 0.792 | 0.450 |  | model, `model` |
| of which TDC thermal | 0.049 | 0.086 | 0.031 |  | model, `model`, `zq_tdc_noise.sp` |
| of which DCO | 0.063 | 0.071 | 0.055 |  | model, `model`, `zq_dco_isf.sp` and `zq_dco_noise.sp` |
| of which reference (assumed -150 dBc/Hz floor) | 0.067 | 0.069 | 0.070 |  | model, `model` |
| of which divider and buffer | 0.039 | 0.055 | 0.036 |  | model, `model`, `zq_divbuf_noise.sp` |
| of which retiming | 0.009 | 0.015 | 0.006 |  | model, `model`, `zq_retime_noise.sp` |
| Supply-induced jitter, 10 mV pp, worst 0.1 to 50 MHz (ps pp) | 6.63 | 6.22 | 4.74 | at most 15 | model, `model` |
| The same with the DCO pushing forced to 44 MHz/V (ps pp) | 15.4 | 14.9 | 13.7 |  | model, `model` |
| Lock time from reset release, slowest of six cold starts (us) | 15.6 | 16.2 | 17.0 | at most 20 | model, `model` |
| Tone of the DCO phase at fref/2 (dBc) | -65.6 | -61.5 | -80.8 |  | model, `model` |
| TDC thermal jitter of one conversion, estimate (ps rms) | 0.30 | 0.50 | 0.18 |  | schematic flash and cell, `model`, `zq_tdc_noise.sp` |
| Measured TDC: fitted LSB (ps) | 33.2 | 43.9 | 24.2 |  | extracted fine stage, `model`, `zq_tdc_model.sp` |
| Measured TDC: words the fit reproduces (%) | 60 | 49 | 53 |  | extracted fine stage, `model`, `zq_tdc_model.sp` |
| Measured TDC: residue offsets of channels a and b (ps) | 41.4 | 52.5 | 4.5 |  | same |
| Measured TDC: lock point (ps after the reference) | 299 | 417 | 206 |  | model, `model` |
| Estimated figures in the parameter file | 0 | 0 | 0 | none | `model` |

The model's TDC is fitted to its ramp run as two decks side by side, and with that fit every model row is met.
The fit sets the residue offsets weakly, and the loop bandwidth moves from 1.34 to 1.66 MHz at tt over refits
of the same records (design notes, Model rows moved with the deck split), so the rows are read with
`review_tdc_model_fit` on the pending list.

The loop benches build the logic with the registers that the normalizations set at the corner, which `loop`
computes with the RTL of `zq_tdc_norm` and `zq_dco_norm` from its own TDC run at the lock point and the
fitted fine unit.

| Loop figure | tt | ss | ff | Limit | Source, bench |
|---|---|---|---|---|---|
| TDC LSB that the normalization sets (ps) | 35.82 | 50.00 | 23.53 |  | extracted fine stage, `loop`, `zq_tdc_model.sp` and `zq_norm_bench.sv` |
| TDC LSB from the flash tap (ps) | 35.84 | 49.39 | 27.43 |  | schematic, `loop`, `zq_tdc_flash.sp` |
| Fine unit that the normalization sets (MHz) | 0.951 | 0.935 | 1.082 |  | extracted fine stage, `loop`, `zq_tdc_model.sp` and `zq_norm_bench.sv` |
| Loop gain at these registers against the design | 1.00 | 1.00 | 1.00 |  | extracted fine stage, `loop`, `zq_tdc_model.sp` and `zq_norm_bench.sv` |
| Loop gain at the nominal registers against the design | 0.94 | 0.66 | 1.62 |  | extracted fine stage, `loop`, `zq_tdc_model.sp` and `zq_norm_bench.sv` |
| Lock point found by the ramp (ps after the reference) | 305 | 442 | 222 |  | extracted fine stage, `loop`, `zq_tdc_model.sp` and `zq_norm_bench.sv` |
| Settling run: gear shift at cycle | 98 | -1 | 74 |  | extracted fine stage, behavioural oscillator, `loop`, `loop_settle.sp` |
| Settling run: worst 16-sample average in the 128-cycle hold (ps) | -22.4 | none | -14.7 | within 15 | extracted fine stage, behavioural oscillator, `loop`, `loop_settle.sp` |
| Settling run: held | 0 | 0 | 1 | 1 | extracted fine stage, behavioural oscillator, `loop`, `loop_settle.sp` |
| Settling run: tracking word swing in the hold (fine units) | none | none | 2.8 |  | extracted fine stage, behavioural oscillator, `loop`, `loop_settle.sp` |
| Step of 50 ps from tracking: largest gap to the model's response (% of the step) | 42.6 | 21.1 | 17.4 | at most 20 | same deck, step run, and the model |
| Whole transistor deck: reference cycles with exactly one divided edge | 10 | 11 | 10 | every one | transistors, `loop`, `loop_cycles.sp` |
| Whole transistor deck: mean tuning word after the first conversion less the preset (fine units) | +1.48 | +3.64 | +1.99 | above 0 | same |
| `locked` | 0 | 0 | 1 | 1 | `loop` |
| CPU of the gain runs (s) | 1721 | 1684 | 1821 |  | `loop` |

At ff the settling run shifted gear at cycle 74 and held the 16-sample average within 15 ps (worst -14.7 ps)
for 128 cycles from cycle 89, so `locked` is 1 there, with 11.9 ps pp of wander and a tone of -32.3 dBc at
1.22 MHz over the hold. At tt the gear shifted at cycle 98 and the average reached -22.4 ps, and the 224-cycle
run leaves a hold to a shift up to cycle 81 only. At ss the gear did not shift. The whole-deck runs kept one
divided edge in every cycle with a correction of the right sign at all three corners.

| Locked wander and tone | tt | ss | ff | Source, bench |
|---|---|---|---|---|
| Wander over the 128-cycle hold (ps pp), before | 9.90 | 5.08 | 12.49 | pre-layout fine stage, nominal gains, `loop`, clean-clone CI run of eab5f8d |
| Wander over the 128-cycle hold (ps pp), now | none | none | 11.93 | extracted fine stage, behavioural oscillator, `loop`, `loop_settle.sp` |
| Largest tone (dBc at 2.5 GHz), before | -35.3 | -46.1 | -34.5 | pre-layout fine stage, nominal gains, eab5f8d |
| Largest tone (dBc at 2.5 GHz), now | none | none | -32.3 | extracted fine stage, behavioural oscillator, `loop`, `loop_settle.sp` |
| Model, wander over 128 locked cycles (ps pp), before | 3.30 | 4.60 | 3.74 | model with the pre-layout stage's TDC, eab5f8d |
| Model, wander over 128 locked cycles (ps pp), now | 3.34 | 3.59 | 2.89 | model with the drawn stage's TDC, `model` |
| Model, largest tone (dBc at 2.5 GHz), before | -51.7 | -46.5 | -46.1 | eab5f8d |
| Model, largest tone (dBc at 2.5 GHz), now | -44.0 | -50.1 | -52.7 | `model` |

The quadrature circuits did not change in this run's commits, so their figures below are those of the clean-clone CI
run of eab5f8d.

| Quadrature figure, clean-clone CI run of eab5f8d | tt | ss | ff | Limit | Source, bench |
|---|---|---|---|---|---|
| Quadrature error, no mismatch (deg) | 0.08 | 0.12 | 0.05 | at most 2.5 | transistors, `quadrature`, `quadrature.sp` |
| Quadrature error over 30 mismatch samples (deg) | 1.42 to 9.67, mean 5.52, 3 sigma 12.2 | | | at most 2.5 at 3 sigma | transistors, `quadrature`, `quadrature.sp`, unmet |

| Logic figure, `python3 benches/logic.py` at 9ccab5d | Value | Limit | Source, bench |
|---|---|---|---|
| Logic bench: cases, passed, listed misses, failures | 73, 66, 7, 0 | no failure | model and RTL, `logic` |
| Outputs unknown after reset, Icarus | 0 | none | RTL, `logic` |

| Bench, clean-clone CI run of 2bf9e9d | tt CPU s, wall s | ss CPU s, wall s | ff CPU s, wall s |
|---|---|---|---|
| `blocks` | 880, 835 | 882, 848 | 910, 863 |
| `tdc` | 2,478, 4,040 | 2,369, 3,918 | 2,562, 4,125 |
| `model` | 1,417, 1,036 | 1,412, 1,072 | 1,443, 818 |
| `loop` | 5,991, 3,211 | 5,749, 3,043 | 6,139, 3,232 |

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
89 minutes 5 seconds. The run of 79087de, with the drawn stage in every bench and the loop's gain runs, took
106 minutes 2 seconds, past the 90 minutes that CI is allowed, and the run of 2b4a0f4 95 minutes 44 seconds. After
the cuts that the design notes give (CI past 90 minutes with the drawn stage in the loop), the run of 2bf9e9d took
86 minutes 21 seconds.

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
