// zq_regs testbench
`timescale 1ns/1ps
module zq_regs_tb;
  localparam real PERIOD = 6.4;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  always #(PERIOD / 2) clk = ~clk;

  logic        write = 1'b0, tdc_gain_load = 1'b0, dco_norm_load = 1'b0;
  logic [4:0]  address = '0;
  logic [15:0] write_data = '0, read_data, tdc_gain_value = '0, dco_norm_value = '0;
  logic        lambda_half, restart, coarse_override, freeze, gain_tracking;
  logic [15:0] tdc_gain, dco_norm, lsb_ps, lock_cycles;
  logic [5:0]  shift_cycles;
  logic [7:0]  window_ps, loss_ps;
  logic [4:0]  coarse_setting;
  logic [15:0][7:0] correction;

  zq_regs #(.TDC_GAIN(11567), .DCO_NORM(10000), .LSB_PS(9037)) dut (
    .clk(clk), .rst_n(rst_n), .write(write), .address(address), .write_data(write_data),
    .read_data(read_data), .tdc_gain_load(tdc_gain_load), .tdc_gain_value(tdc_gain_value),
    .dco_norm_load(dco_norm_load), .dco_norm_value(dco_norm_value), .status(16'h1234),
    .coarse_now(5'd19), .word_now(12'd1040), .step_up_now(16'd700), .step_down_now(16'd720),
    .band_count(16'd718), .drift_now(-16'sd90), .lambda_half(lambda_half), .restart(restart),
    .coarse_override(coarse_override), .freeze(freeze), .gain_tracking(gain_tracking),
    .tdc_gain(tdc_gain), .dco_norm(dco_norm), .lsb_ps(lsb_ps), .shift_cycles(shift_cycles),
    .lock_cycles(lock_cycles), .window_ps(window_ps), .loss_ps(loss_ps), .coarse_setting(coarse_setting),
    .correction(correction)
  );

  `include "zq_check.svh"

  task automatic write_register(input logic [4:0] where, input logic [15:0] value);
    @(negedge clk);
    address = where;
    write_data = value;
    write = 1'b1;
    @(negedge clk);
    write = 1'b0;
  endtask

  // Read every address into seen[]
  logic [15:0] seen [32];
  task automatic snapshot();
    for (int i = 0; i < 32; i++) begin
      address = 5'(i);
      #0.1;
      seen[i] = read_data;
    end
  endtask

  logic [15:0] value;

  initial begin
    $display("zq_regs_tb: start");
    repeat (2) @(posedge clk);
    #0.1;
    rst_n = 1'b1;

    // Reset values
    $display("zq_regs_tb: reset values");
    snapshot();
    check(seen[0] == 16'h0009 && seen[2] == 16'd11567 && seen[3] == 16'd10000
          && seen[4] == 16'd9037 && seen[5] == 16'd32 && seen[6] == 16'd128
          && seen[7] == 16'h640f, "reset_values",
          $sformatf("control %h tdc %0d dco %0d lsb %0d shift %0d lock %0d windows %h", seen[0],
                    seen[2], seen[3], seen[4], seen[5],
                    seen[6], seen[7]));
    check(lambda_half && gain_tracking && !freeze && !coarse_override && correction == '0, "reset_settings",
          "settings differ from reset");

    // Status and measured values read back and ignore writes
    $display("zq_regs_tb: read-only registers");
    write_register(5'd1, 16'hffff);
    snapshot();
    check(seen[1] == 16'h1234 && seen[8] == 16'd19 && seen[9] == 16'd1040
          && seen[10] == 16'd700 && seen[11] == 16'd720 && seen[12] == 16'd718
          && seen[13] == 16'hffa6 && seen[14] == 16'd0, "read_only",
          "a measured value reads back wrong");

    // Writes take effect on the strobe
    $display("zq_regs_tb: writes");
    write_register(5'd0, 16'h0006);
    write_register(5'd7, 16'h5010);
    write_register(5'd8, 16'd23);
    check(!lambda_half && coarse_override && freeze && !gain_tracking && window_ps == 8'd16 && loss_ps == 8'd80
          && coarse_setting == 5'd23, "writes", "a setting did not take its written value");
    write_register(5'd0, 16'h8000);
    value[0] = restart;
    @(negedge clk);
    check(value[0] && !restart, "restart_pulse", $sformatf("restart %b in the cycle after the write, then %b",
          value[0], restart));

    // The bus wins over a load in the same cycle
    $display("zq_regs_tb: loads");
    @(negedge clk);
    tdc_gain_value = 16'd12000;
    tdc_gain_load = 1'b1;
    dco_norm_value = 16'd9500;
    dco_norm_load = 1'b1;
    @(negedge clk);
    tdc_gain_load = 1'b0;
    dco_norm_load = 1'b0;
    check(tdc_gain == 16'd12000 && dco_norm == 16'd9500, "hardware_load",
          $sformatf("tdc %0d dco %0d", tdc_gain, dco_norm));
    address = 5'd2;
    write_data = 16'd11000;
    write = 1'b1;
    tdc_gain_value = 16'd13000;
    tdc_gain_load = 1'b1;
    @(negedge clk);
    write = 1'b0;
    tdc_gain_load = 1'b0;
    check(tdc_gain == 16'd11000, "bus_over_load", $sformatf("tdc %0d", tdc_gain));

    // Correction table entries sign-extend on reading
    $display("zq_regs_tb: correction table");
    write_register(5'd19, 16'h00f3);
    write_register(5'd31, 16'h0011);
    snapshot();
    value = seen[19];
    check(value == 16'hfff3 && correction[3] == 8'hf3 && correction[15] == 8'h11 && correction[4] == 8'h00,
          "correction_table", $sformatf("entry 3 reads %h, table %h", value, correction));

    $display("zq_regs_tb: %0d passed, %0d failed", passed, failed);
    $finish;
  end
endmodule
