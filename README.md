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

## Results at a glance

The table gives every row of the specification as the clean-clone CI run of 240c805 judged it (`bash .ci/run`,
90 minutes 39 seconds on 8 cores, SIGNOFF OPEN with 14 of the 22 items met and all three faults caught, and
SIGNOFF PASS for the drawn fine stage on its own). A missed or unmeasured row stands on the pending list
(`signoff/pending`) with its best figure and its recorded attempts, and CI prints that list. `doc/datasheet.md`
tables every figure with its corner, source and run, and the Results section below has the figures behind each
row.

| Row | tt | ss | ff | Limit | Worst | Status | Source, bench |
|---|---|---|---|---|---|---|---|
| DCO lowest frequency, lowest band (GHz) | 4.626 | 4.411 | 4.826 | at most 4.9 | 4.8261 at ff | met | schematic, `blocks` |
| DCO highest frequency, highest band (GHz) | 5.406 | 5.208 | 5.605 | at least 5.1 | 5.2083 at ss | met | schematic, `blocks` |
| least overlap of adjacent bands across 4.90 to 5.10 GHz, as a share of the band step (%) | 152.4 | 117.3 | 201 | at least 10 | 117.26 at ss | met | schematic, `blocks` |
| DCO supply pushing magnitude at 5.0 GHz, held near 40 MHz/V (MHz/V) | 15.5 | 14.5 | 12.67 | at most 44 | 15.5 at tt | met | schematic, `blocks` |
| largest voltage across two terminals of any thin-oxide device in the DCO and CML divider (V) | 1.222 | 1.242 | 1.273 | at most 1.5 | 1.273 at ff | met | schematic, `blocks` |
| TDC rms error within 2 MHz at 156.25 MS/s under a ramp, after gain normalization (ps) | 4.25 | 7.199 | 5.212 | at most 1 | 7.199 at ss | missed | extracted layout (fine stage), schematic (flash, PFD), `tdc` |
| closed-loop bandwidth, tracking gear (model) (MHz) | 1.498 | 1.678 | 1.712 | at least 1, at most 2 | 1.7116 at ff | met | model fed by the corner's benches, `model` |
| closed-loop peaking, tracking gear (model) (dB) | 0.2332 | 0.2051 | 0.2037 | at most 1 | 0.23323 at tt | met | model fed by the corner's benches, `model` |
| integrated random jitter 10 kHz to 40 MHz, estimate from .noise and simulated sensitivities (model) (ps) | 0.6013 | 0.8766 | 0.4609 | at most 1.5 | 0.8766 at ss | met | model fed by the corner's benches, `model` |
| integrated random jitter, stretch goal (model) (ps) | 0.6013 | 0.8766 | 0.4609 | at most 1.2, stretch | 0.8766 at ss | met (stretch) | model fed by the corner's benches, `model` |
| peak-to-peak jitter for 10 mVpp supply ripple, worst from 0.1 to 50 MHz (model fed by the pushing benches) (ps) | 9.865 | 10.81 | 6.876 | at most 15 | 10.806 at ss | met | model fed by the corner's benches, `model` |
| lock from reset release, band search included (model) (us) | 15.59 | 16.41 | 16.96 | at most 20 | 16.963 at ff | met | model fed by the corner's benches, `model` |
| reference spur from the TDC and DCO benches (dBc) |  |  |  | at most -45, stretch | none | not measured (stretch) | model fed by the corner's benches, `model` |
| total power at lock, typical (mW) | 52.62 |  |  | at most 80 | 52.62 at tt | met | schematic, extracted layout (fine stage), synthesised logic, `blocks` |
| largest quadrature phase error with no trim, 3 sigma over mismatch (deg) | -1.135 to 12.18 (3sigma of 30 samples) |  |  | at most 2.5 | 12.18 at tt, 3sigma of 30 samples | missed | schematic, `quadrature` |
| largest quadrature phase error with no trim, no mismatch (deg) | 0.07747 | 0.1164 | 0.05045 | at most 2.5 | 0.11639 at ss | met | schematic, `quadrature` |
| loop reaches and holds lock on transistors, typical | 0 |  |  | at least 1 | 0 at tt | missed | extracted layout (fine stage), behavioural oscillator, `loop` |
| loop reaches and holds lock on transistors | 0 | 0 | 1 | at least 1 | 0 at tt | missed | extracted layout (fine stage), behavioural oscillator, `loop` |
| model against transistors on the response to a 50 ps phase step (%) | 25.44 | 21.1 | 17.43 | at most 20 | 25.44 at tt | missed | extracted layout (fine stage), behavioural oscillator, against the model, `loop` |
| self-checking logic bench failures, loops closed around the model | 0 |  |  | at most 0 | 0 at tt | met | RTL and model, `logic` |
| outputs unknown after reset, Icarus | 0 |  |  | at most 0 | 0 at tt | met | RTL and model, `logic` |
| worst setup slack of the routed logic, slow and fast corners (ns) |  |  |  | at least 0 | none | not measured | routed logic, `flow` |
| worst hold slack of the routed logic, slow and fast corners (ns) |  |  |  | at least 0 | none | not measured | routed logic, `flow` |
| routing violations of the logic |  |  |  | at most 0 | none | not measured | routed logic, `flow` |

## Getting started

On a machine with the tools listed under Using it, two commands set up and run everything:

```
bash .ci/run        # installs the packages, builds and tests everything, then signs off every configuration
make datasheet      # tables that sign-off in doc/datasheet.md and draws its plots (installs matplotlib once)
```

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

Every control input is driven by a kit buffer (`sg13g2_buf_1`). The pushing and supply-jitter figures are for
these buffers on the IP's own vdd, so that the code levels move with it. Code inputs from a separate, quiet supply
give a higher DCO pushing, which is not measured. The logic captures the thermometer on the falling reference edge
and the latched channel codes on the next rising edge, and drives a new DCO code exactly three reference cycles
after the conversion's edge. The timing that the logic's flow must hold on these inputs is in
`doc/notes/logic.rst` (TDC input timing).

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
fault), and is simulated extracted in every bench of `signoff/zarquad.toml`. The transistor loop decks run at
the gains that the normalizations set, computed by their RTL from a TDC run inside the `loop` bench.

Every part of the specification is built. `blocks` adds the logic's power to the analog power, from its own
synthesis of the logic on the kit's cells and OpenSTA at the activity of a locked model run, and the power row is
met with 52.6 mW at tt. The model's supply-jitter sweep carries every path that a pushing bench feeds (DCO,
divider and buffers, retiming, TDC), with the loop gain 10 % low, and the row is met at every corner (worst
10.8 ps pp at ss). `make crossings` runs each block's shortest bench at the four crossings of the corner ranges
and records the verdicts in `runs/crossings.txt`. `make flow` takes the logic through the kit's stock OpenROAD
flow, and `make datasheet` tables every figure. Four faults are planted: the DCO's tail at the minimum length
(caught by the supply-jitter row through `model`), the CML divider's slave tail at half width (caught by the
quadrature row without mismatch), a flipped band-search compare (caught by the logic bench), and a missing via
in the fine stage's layout (caught by LVS).

These rows are not met, and stand on the pending list with their best figures:

- The transistor loop holds its lock window at ff only. The TDC word hunts across a span of intervals near the
  lock point over which the drawn stage holds one word, so at tt the average swung to 35.8 ps after the gear
  shift and at ss the gear did not shift (`lock_tt`, `lock`), and the step run's baseline carries that hunting
  (`model_agreement`, 25.4, 21.1 and 17.4 % at tt, ss and ff).
- The TDC's in-band error is 4.25 to 7.20 ps against 1.0 (`tdc_inband`), set by the drawn stage's bow of about
  half an LSB.
- The quadrature error over 30 mismatch samples is 12.2 deg at 3 sigma against 2.5 (`quadrature`).
- The logic maps to about 52,000 kit cells, because its calibration and filter arithmetic is written as wide
  combinational products. Setup misses by about 17 ns at the slow corner, and the flow takes over an hour of
  two cores, so it runs as `make flow` and not in CI (`flow_setup`, `flow_hold`, `flow_route`). The same size
  puts 33.3 mW of the power in the logic.

The last clean-clone CI run, of 240c805, took 90 minutes 39 seconds on 8 cores, 79 of them for the specification
and 11.2 for the faults, past the 90 minutes that CI is allowed by 39 seconds. The two runs that ended last in it
now run earlier (design notes, CI run of 240c805), and no whole CI run has been made since.

## Results

Every figure below comes from the clean-clone CI run of commit 240c805 (`bash .ci/run`, which runs `signoff run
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
| Fine unit, band nearest 5.0 GHz (MHz) | 0.937 | 0.944 | 1.044 |  | schematic, `blocks`, `zq_dco.sp` |
| DCO stress, largest terminal pair (V) | 1.22 | 1.24 | 1.27 | at most 1.5 | schematic, `blocks`, `zq_dco.sp` |
| DCO pushing at the band nearest 5.0 GHz (MHz/V) | 15.5 | 14.5 | 12.7 | at most 44 | schematic, `blocks`, `zq_dco.sp` |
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
| Logic power at lock, 320 locked cycles (mW) | 33.3 | 26.2 | 38.2 |  | synthesised logic on kit cells, OpenSTA, `blocks`, `zqpower.py` |
| Logic cells, own synthesis | 51,720 | 51,720 | 51,720 |  | same |
| Power at lock, analog and logic (mW) | 52.6 | 44.5 | 59.0 | at most 80 at tt | `blocks` |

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
below the detector's trip (`review_fine_error_write`). The TDC bench's figures are those of the CI runs of 79087de
and 2bf9e9d to the last digit, since neither its circuits nor its ramp changed.

| Model figure | tt | ss | ff | Limit | Source, bench |
|---|---|---|---|---|---|
| Loop bandwidth, tracking (MHz) | 1.50 | 1.68 | 1.71 | 1.0 to 2.0 | model, `model` |
| Loop gain fitted to the closed-loop transfer, against the design | 0.95 | 0.99 | 1.02 |  | model, `model` |
| Peaking (dB) | 0.23 | 0.21 | 0.20 | at most 1.0 | model, `model` |
| Random jitter 10 kHz to 40 MHz, estimate (ps rms) | 0.601 | 0.877 | 0.461 | at most 1.5, stretch 1.2 | model, `model` |
| of which TDC quantization | 0.591 | 0.865 | 0.450 |  | model, `model` |
| of which TDC thermal | 0.049 | 0.086 | 0.031 |  | model, `model`, `zq_tdc_noise.sp` |
| of which DCO | 0.063 | 0.071 | 0.055 |  | model, `model`, `zq_dco_isf.sp` and `zq_dco_noise.sp` |
| of which reference (assumed -150 dBc/Hz floor) | 0.067 | 0.069 | 0.070 |  | model, `model` |
| of which divider and buffer | 0.039 | 0.055 | 0.036 |  | model, `model`, `zq_divbuf_noise.sp` |
| of which retiming | 0.009 | 0.015 | 0.006 |  | model, `model`, `zq_retime_noise.sp` |
| Supply-induced jitter, 10 mV pp, worst 0.1 to 50 MHz (ps pp) | 9.87 | 10.81 | 6.88 | at most 15 | model, `model` |
| of which DCO, through the loop's high-pass | 4.75 | 4.27 | 3.64 | budget 3.9 | model, `model`, `zq_dco.sp` |
| of which CML divider and buffers, outside the loop | 2.28 | 2.04 | 1.23 | budget 2.0 | model, `model`, `zq_cml_div2_supply.sp` |
| of which retiming, through the loop's low-pass | 0.80 | 1.18 | 0.57 | budget 1.0 with the TDC | model, `model`, `zq_retime.sp` |
| of which TDC, through the loop's low-pass | 2.03 | 3.31 | 1.44 |  | model, `model`, `zq_tdc_flash.sp` |
| Worst ripple frequency (MHz) | 0.18 | 0.17 | 0.19 |  | model, `model` |
| Loop gain of the sweep, against the design | 0.859 | 0.893 | 0.916 |  | model, `model` |
| The same with the DCO pushing forced to 44 MHz/V (ps pp) | 18.6 | 19.5 | 15.9 |  | model, `model` |
| Divider and buffer delay pushing (fs/mV) | -228 | -204 | -123 |  | schematic, `model`, `zq_cml_div2_supply.sp` |
| Retiming delay pushing (fs/mV) | -79 | -116 | -56 |  | schematic, `model`, `zq_retime.sp` |
| TDC interval pushing at the lock point (fs/mV) | -199 | -325 | -141 |  | schematic, `model`, `zq_tdc_flash.sp` |
| Reference outputs against supply, CML and buffer bias (%/V) | 8.1 | 18.4 | 6.4 |  | schematic, `model`, `zq_cml_div2_supply.sp` |
| Lock time from reset release, slowest of six cold starts (us) | 15.6 | 16.4 | 17.0 | at most 20 | model, `model` |
| Tone of the DCO phase at fref/2 (dBc) | -67.4 | -64.0 | -80.8 |  | model, `model` |
| TDC thermal jitter of one conversion, estimate (ps rms) | 0.30 | 0.50 | 0.18 |  | schematic flash and cell, `model`, `zq_tdc_noise.sp` |
| Measured TDC: fitted LSB (ps) | 33.2 | 43.9 | 24.2 |  | extracted fine stage, `model`, `zq_tdc_model.sp` |
| Measured TDC: words the fit reproduces (%) | 60 | 49 | 53 |  | extracted fine stage, `model`, `zq_tdc_model.sp` |
| Measured TDC: residue offsets of channels a and b (ps) | 41.4 | 52.5 | 4.5 |  | same |
| Measured TDC: lock point (ps after the reference) | 299 | 417 | 206 |  | model, `model` |
| Estimated figures in the parameter file | 0 | 0 | 0 | none | `model` |

The model's TDC is fitted to its ramp run as two decks side by side, and with that fit every model row is met.
The fit sets the residue offsets weakly, and the loop bandwidth moved from 1.34 to 1.66 MHz at tt over refits of
the same records (design notes, Model rows moved with the deck split), so the rows are read with
`review_tdc_model_fit` on the pending list. The supply-jitter sweep and its paths are described in the design
notes (Supply rejection). With the DCO pushing forced to the 44 MHz/V that the pushing row allows, the sum passes
15 ps pp at every corner (`review_supply_feedback_budget`).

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
| Settling run: gear shift at cycle | 76 | -1 | 74 |  | extracted fine stage, behavioural oscillator, `loop`, `loop_settle.sp` |
| Settling run: worst 16-sample average in the 128-cycle hold (ps) | 35.8 | none | -14.7 | within 15 | extracted fine stage, behavioural oscillator, `loop`, `loop_settle.sp` |
| Settling run: held | 0 | 0 | 1 | 1 | extracted fine stage, behavioural oscillator, `loop`, `loop_settle.sp` |
| Settling run: tracking word swing in the hold (fine units) | none | none | 2.8 |  | extracted fine stage, behavioural oscillator, `loop`, `loop_settle.sp` |
| Step of 50 ps from tracking: largest gap to the model's response (% of the step) | 25.4 | 21.1 | 17.4 | at most 20 | same deck, step run, and the model |
| Whole transistor deck: reference cycles with exactly one divided edge | 10 | 11 | 10 | every one | transistors, `loop`, `loop_cycles.sp` |
| Whole transistor deck: mean tuning word after the first conversion less the preset (fine units) | +1.48 | +3.64 | +1.99 | above 0 | same |
| `locked` | 0 | 0 | 1 | 1 | `loop` |
| CPU of the gain runs (s) | 1804 | 1685 | 1951 |  | `loop` |

At ff the settling run shifted gear at cycle 74 and held the 16-sample average within 15 ps (worst -14.7 ps) for
128 cycles, so `locked` is 1 there, with 11.9 ps pp of wander. At tt the gear shifted at cycle 76, in time for a
hold, but the average then swung to 35.8 ps, and at ss the gear did not shift. The whole-deck runs kept one divided
edge in every cycle with a correction of the right sign at all three corners.

| Locked wander and tone | tt | ss | ff | Source, bench |
|---|---|---|---|---|
| Wander over the 128-cycle hold (ps pp), before | 9.90 | 5.08 | 12.49 | pre-layout fine stage, nominal gains, `loop`, clean-clone CI run of eab5f8d |
| Wander over the 128-cycle hold (ps pp), now | none | none | 11.93 | extracted fine stage, behavioural oscillator, `loop`, `loop_settle.sp` |
| Largest tone (dBc at 2.5 GHz), before | -35.3 | -46.1 | -34.5 | pre-layout fine stage, nominal gains, eab5f8d |
| Largest tone (dBc at 2.5 GHz), now | none | none | -32.3 | extracted fine stage, behavioural oscillator, `loop`, `loop_settle.sp` |
| Model, wander over 128 locked cycles (ps pp), before | 3.30 | 4.60 | 3.74 | model with the pre-layout stage's TDC, eab5f8d |
| Model, wander over 128 locked cycles (ps pp), now | 3.31 | 4.85 | 2.89 | model with the drawn stage's TDC, `model` |
| Model, largest tone (dBc at 2.5 GHz), before | -51.7 | -46.5 | -46.1 | eab5f8d |
| Model, largest tone (dBc at 2.5 GHz), now | -52.3 | -42.9 | -52.7 | `model` |

| Bench, clean-clone CI run of 240c805 | tt CPU s, wall s | ss CPU s, wall s | ff CPU s, wall s |
|---|---|---|---|
| `blocks` | 997, 2,054 | 998, 2,111 | 1,027, 2,114 |
| `tdc` | 2,479, 4,512 | 2,353, 4,381 | 2,606, 4,645 |
| `model` | 1,487, 2,282 | 1,444, 2,289 | 1,515, 2,270 |
| `loop` | 6,207, 4,129 | 5,942, 3,990 | 6,690, 4,104 |

The quadrature table below is that of the clean-clone CI run of eab5f8d. In the run of 240c805, with the reference's
new start-up devices, the deck gave 0.077, 0.116 and 0.050 deg with no mismatch at tt, ss and ff and a 3-sigma
statistic of 12.18 deg over the 30 samples.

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

You need the tools of the `chip` machine: ngspice 45 with `d_cosim`, Icarus Verilog, Verilator, Yosys, OpenSTA,
OpenROAD-flow-scripts under `$FLOW_HOME` (for `make flow`), the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`,
the project's sign-off command. `signoff run signoff/zarquad.toml` judges
every figure against the locked limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands on the pending list.

While you work on the design, two commands cover most of it, and each installs the Debian headers it needs
(`libfftw3-dev`, `libeigen3-dev`) the first time:

```
make model           # the decks the model reads at the typical corner, then the model's rows
make -j8 check       # measurement, RTL and model tests, with the sign-off of every configuration beside them
```

In a fresh clone of 672dcc0 with an empty HOME, `make model CORNER=tt` took 12 minutes of wall time. The clean-clone
CI runs took 86 minutes 21 seconds at 2bf9e9d and 90 minutes 39 seconds at 240c805, which added the logic's power,
the supply runs of the model and the fourth fault, and ran the sign-off with sixteen jobs (design notes, CI past
90 minutes with the drawn stage in the loop, and the sections after it).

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
| `make datasheet RUN=folder` | `doc/datasheet.md` and its plots in `doc/img/` from a sign-off output folder (default `build/signoff`); installs matplotlib with pip the first time |
| `make crossings` | each block's shortest bench at slow and cold, fast and hot at low supply, and passives against transistors; records every verdict in `runs/crossings.txt` |
| `make flow` | the logic through the kit's stock OpenROAD flow at the slow and fast corners with a 5 % derate; prints the slacks and routing violations (over an hour of two cores at the logic's present size) |
| `make -j8 check` | measurement, RTL and model tests, and `signoff run` on every configuration once its tools are built (`signoff/zq_tdc_fine.toml` beside `signoff/zarquad.toml`, its log printed at the end) |

`CORNER` is `tt`, `ss` (1.14 V, 125 C) or `ff` (1.26 V, -40 C). Runs write to `build/run/CORNER/`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `analog/` | one subcircuit a leaf block, and the parents `zq_tdc` and `zq_pll` |
| `benches/` | ngspice decks, one a leaf, and the `blocks`, `tdc`, `model`, `loop`, `quadrature`, `logic`, `fine` and `flow` benches |
| `layout/` | the Magic Tcl script that draws the fine stage |
| `flow/` | the OpenROAD-flow-scripts configuration, constraints and timing script of the logic |
| `benches/lib/` | bench loads, the behavioural oscillator for settling runs, the logic's co-simulation wrapper |
| `rtl/` | the loop logic in SystemVerilog |
| `model/` | the event-driven model around the Verilated logic, in C++ |
| `meas/` | measurement tools in C++ (edges, intervals, fits with Eigen, spectra with FFTW3) |
| `scripts/` | the deck runner, the logic build, the logic's power (`zqpower.py`), the flow's report reader (`zqflow.py`), the crossings (`zqcrossings.py`), and the datasheet and its plots (`datasheet.py`, `plots.py`) |
| `tests/` | measurement, RTL, model and noise tests, the logic bench's parameter files and listed misses in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the locked limits, the two configurations (`zarquad.toml` of kind models, `zq_tdc_fine.toml` of kind analog for the drawn fine stage) and the pending list |
| `doc/` | design notes, the design review, the generated datasheet and its pictures (`doc/img/`, made by `scripts/plots.py` and `scripts/layout_png.py`) |
| `runs/` | recorded results of the make targets that CI does not run (`crossings.txt`) |
