// Normalizations on a TDC run's words
`timescale 1ns/1ps
module zq_norm_bench;
  localparam real FREF = 156.25e6;
  localparam int  RUN  = 128;

  logic clk = 1'b0;
  logic rst_n = 1'b0;

  // TDC normalization, fed the run's words
  logic               tdc_start = 1'b0;
  logic signed [13:0] tdc_phase = '0;
  logic               tdc_saturated = 1'b0;
  logic               tdc_sel, tdc_busy, tdc_done, tdc_failed, tdc_gain_load, tdc_keep_out;
  logic signed [13:0] tdc_probe_offset;
  logic [15:0]        tdc_gain_value;

  zq_tdc_norm tdc_norm (
    .clk(clk), .rst_n(rst_n), .start(tdc_start), .track(1'b0), .phase(tdc_phase), .saturated(tdc_saturated),
    .gain(16'd11567), .sel(tdc_sel), .keep_out(tdc_keep_out), .probe_offset(tdc_probe_offset), .busy(tdc_busy),
    .done(tdc_done), .failed(tdc_failed), .gain_load(tdc_gain_load), .gain_value(tdc_gain_value)
  );

  // DCO normalization, fed the phase that its own steps make at the fitted fine unit
  logic               dco_start = 1'b0;
  logic signed [13:0] dco_phase = '0;
  logic [15:0]        dco_tdc_gain = '0;
  logic signed [11:0] dco_offset;
  logic               dco_sel, dco_busy, dco_done, dco_failed, dco_norm_load;
  logic [15:0]        dco_norm_value;
  logic signed [41:0] dco_step_up, dco_step_down;

  zq_dco_norm dco_norm (
    .clk(clk), .rst_n(rst_n), .start(dco_start), .phase(dco_phase), .saturated(1'b0), .tdc_gain(dco_tdc_gain),
    .loop_norm('0), .drift_up('0), .drift_down('0), .offset(dco_offset), .sel(dco_sel), .busy(dco_busy),
    .done(dco_done), .failed(dco_failed), .norm_load(dco_norm_load), .norm_value(dco_norm_value),
    .step_up(dco_step_up), .step_down(dco_step_down)
  );

  string in_name, line;
  int in_file, fields, count, cycles, registering;
  integer run_sel [RUN];
  integer run_phase [RUN];
  integer run_saturated [RUN];
  int waiting_index [$];
  int waiting_cycles [$];
  real waiting_units [$];
  real kfine_hz, sixteenths_per_unit, accumulated, shaped, carried;
  int tdc_gain;

  task automatic tick;
    #1 clk = 1'b1;
    #1 clk = 1'b0;
  endtask

  initial begin
    if (!$value$plusargs("in=%s", in_name) || !$value$plusargs("kfine=%f", kfine_hz)) begin
      $display("zq_norm_bench: usage +in=WORDS +kfine=HZ");
      $fatal(1);
    end
    if (!(kfine_hz > 0.0)) begin
      $display("zq_norm_bench: fine unit %g Hz is not positive", kfine_hz);
      $fatal(1);
    end

    // Read one row a conversion after the header: sel, phase in sixteenths of an LSB, saturated
    in_file = $fopen(in_name, "r");
    if (in_file == 0) begin
      $display("zq_norm_bench: cannot read %s", in_name);
      $fatal(1);
    end
    void'($fgets(line, in_file));
    count = 0;
    while (!$feof(in_file)) begin
      if (count == RUN) begin
        $display("zq_norm_bench: more than %0d conversions", RUN);
        $fatal(1);
      end
      fields = $fscanf(in_file, "%d %d %d\n", run_sel[count], run_phase[count], run_saturated[count]);
      if (fields != 3) begin
        if (fields > 0 || !$feof(in_file)) begin
          $display("zq_norm_bench: garbled row %0d", count + 1);
          $fatal(1);
        end
        break;
      end
      if ($isunknown({run_sel[count], run_phase[count], run_saturated[count]}) || run_sel[count] > 1
          || run_saturated[count] > 1) begin
        $display("zq_norm_bench: garbled row %0d", count + 1);
        $fatal(1);
      end
      count++;
    end
    $fclose(in_file);
    if (count != RUN) begin
      $display("zq_norm_bench: %0d conversions, the pattern needs %0d", count, RUN);
      $fatal(1);
    end

    tick();
    tick();
    rst_n = 1'b1;
    tick();

    // Start the TDC normalization
    tdc_start = 1'b1;
    tick();
    tdc_start = 1'b0;

    // Hand conversion i to it SEL_LATENCY cycles after the edge that registers its sel, the edge at which
    // the pattern counter reads i
    cycles = 0;
    while (!tdc_done) begin
      registering = tdc_norm.running ? int'(tdc_norm.cycle) : -1;
      #1 clk = 1'b1;
      #0.5;
      for (int i = 0; i < waiting_cycles.size(); i++) waiting_cycles[i]--;
      while (waiting_cycles.size() > 0 && waiting_cycles[0] == 0) begin
        tdc_phase = 14'(run_phase[waiting_index[0]]);
        tdc_saturated = run_saturated[waiting_index[0]] != 0;
        void'(waiting_cycles.pop_front());
        void'(waiting_index.pop_front());
      end
      if (registering >= 0) begin
        if (int'(tdc_sel) != run_sel[registering]) begin
          $display("zq_norm_bench: conversion %0d has sel %0d, the normalization set %0d", registering,
                   run_sel[registering], tdc_sel);
          $fatal(1);
        end
        waiting_index.push_back(registering);
        waiting_cycles.push_back(tdc_norm.SEL_LATENCY);
      end
      #0.5 clk = 1'b0;
      if (++cycles > 1000) begin
        $display("zq_norm_bench: the TDC normalization never finished");
        $fatal(1);
      end
    end
    $display("tdc_norm_failed = %0d", tdc_failed);
    $display("tdc_norm_sum = %0d", $signed(tdc_norm.sum));
    $display("tdc_gain = %0d", tdc_gain_value);
    if (tdc_failed) $finish;
    tdc_gain = tdc_gain_value;

    // Start the DCO normalization at that gain
    dco_tdc_gain = 16'(tdc_gain);
    sixteenths_per_unit = kfine_hz / FREF * 65536.0 / tdc_gain * 16.0;
    accumulated = 0.0;
    carried = 0.0;
    dco_start = 1'b1;
    tick();
    dco_start = 1'b0;

    // A faster DCO shortens the interval, so each offset lowers the phase CODE_LATENCY cycles after its edge.
    // The phase is rounded to sixteenths with its rounding error carried, as a shaped TDC carries its own,
    // because plain rounding beat with the triangle and moved the result by up to 1.1 %.
    cycles = 0;
    while (!dco_done) begin
      #1 clk = 1'b1;
      #0.5;
      for (int i = 0; i < waiting_cycles.size(); i++) waiting_cycles[i]--;
      while (waiting_cycles.size() > 0 && waiting_cycles[0] == 0) begin
        accumulated -= waiting_units[0] * sixteenths_per_unit;
        void'(waiting_cycles.pop_front());
        void'(waiting_units.pop_front());
      end
      waiting_units.push_back($itor(dco_offset) / 32.0);
      waiting_cycles.push_back(dco_norm.CODE_LATENCY);
      shaped = accumulated + carried;
      dco_phase = 14'($rtoi(shaped + (shaped < 0.0 ? -0.5 : 0.5)));
      carried = shaped - $itor(dco_phase);
      #0.5 clk = 1'b0;
      if (++cycles > 1000) begin
        $display("zq_norm_bench: the DCO normalization never finished");
        $fatal(1);
      end
    end
    $display("dco_norm_failed = %0d", dco_failed);
    $display("dco_norm = %0d", dco_norm_value);
    $finish;
  end
endmodule
