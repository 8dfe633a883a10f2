// zq_tdc_decode testbench
`timescale 1ns/1ps
module zq_tdc_decode_tb;
  localparam real PERIOD = 6.4;
  localparam int  LOCK   = 7;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  always #(PERIOD / 2) clk = ~clk;

  logic [15:0] therm = '0;
  logic [1:0]  q_a = 2'b10, q_b = 2'b10;
  logic signed [9:0] phase, phase0;
  logic signed [13:0] phase_fine, phase_fine0;
  logic saturated, saturated0;
  logic [15:0][7:0] correction = '0;

  zq_tdc_decode #(.LOCK_CODE(LOCK)) dut (
    .clk(clk), .rst_n(rst_n), .therm(therm), .q_a(q_a), .q_b(q_b), .correction(correction),
    .phase(phase), .phase_fine(phase_fine), .saturated(saturated)
  );
  zq_tdc_decode dut0 (
    .clk(clk), .rst_n(rst_n), .therm(therm), .q_a(q_a), .q_b(q_b), .correction('0),
    .phase(phase0), .phase_fine(phase_fine0), .saturated(saturated0)
  );

  `include "zq_check.svh"

  function automatic logic [15:0] thermometer(input int n);
    return (n >= 16) ? 16'hffff : 16'((32'd1 << n) - 32'd1);
  endfunction

  function automatic logic [1:0] fine_code(input int q);
    return (q < 0) ? 2'b00 : (q == 0) ? 2'b01 : 2'b11;
  endfunction

  // Apply one conversion after a falling edge and return the word seen after the next rising edge
  task automatic convert(input logic [15:0] t, input logic [1:0] a, input logic [1:0] b);
    @(negedge clk);
    therm = t;
    q_a = a;
    q_b = b;
    @(posedge clk);
    #0.1;
  endtask

  initial begin
    // Reset: no unknown output while reset is held
    $display("zq_tdc_decode_tb: reset");
    repeat (3) @(posedge clk);
    #0.1;
    check((^{phase, saturated, phase0, saturated0}) !== 1'bx, "reset_known",
          $sformatf("phase=%b saturated=%b phase0=%b saturated0=%b", phase, saturated, phase0, saturated0));
    check(phase == 0 && saturated == 0, "reset_value", $sformatf("phase=%0d", phase));
    rst_n = 1'b1;

    // Every count with every fine code on channel a, idle b, and the reverse
    $display("zq_tdc_decode_tb: counts and fine codes");
    begin
      int bad;
      int expected;
      bad = 0;
      for (int n = 0; n <= 16; n++) begin
        for (int q = -1; q <= 1; q++) begin
          expected = 2 * n - 1 + 2 * q;
          convert(thermometer(n), fine_code(q), 2'b10);
          if (phase0 != expected || phase != expected - LOCK || phase_fine != 16 * (expected - LOCK)) bad++;
          convert(thermometer(n), 2'b10, fine_code(q));
          if (phase0 != expected || phase != expected - LOCK || phase_fine != 16 * (expected - LOCK)) bad++;
        end
      end
      check(bad == 0, "words", $sformatf("%0d wrong words", bad));
    end

    // Saturation only at the ends of the code
    $display("zq_tdc_decode_tb: saturation");
    convert(16'h0000, 2'b01, 2'b10);
    check(saturated == 1, "saturated_low", "all zeros not flagged");
    convert(16'hffff, 2'b10, 2'b11);
    check(saturated == 1, "saturated_high", "all ones not flagged");
    convert(thermometer(1), 2'b01, 2'b10);
    check(saturated == 0, "not_saturated_1", "one tap flagged");
    convert(thermometer(15), 2'b10, 2'b01);
    check(saturated == 0, "not_saturated_15", "fifteen taps flagged");

    // A bubble does not move the count
    $display("zq_tdc_decode_tb: bubbles");
    convert(16'b0000_0000_0101_1111, 2'b01, 2'b10);
    check(phase0 == 2 * 6 - 1, "bubble", $sformatf("phase0=%0d, expected %0d", phase0, 11));

    // The latency is exactly one cycle: a word changes on the edge after its inputs, not before
    $display("zq_tdc_decode_tb: latency");
    convert(thermometer(3), 2'b01, 2'b10);
    @(negedge clk);
    therm = thermometer(9);
    q_a = 2'b10;
    q_b = 2'b01;
    #0.5;
    check(phase0 == 5, "latency_hold", $sformatf("phase0=%0d before the edge, expected 5", phase0));
    @(posedge clk);
    #0.1;
    check(phase0 == 17, "latency_update", $sformatf("phase0=%0d after the edge, expected 17", phase0));

    // The channel code counts as it stands at the rising edge, not as it stood at the falling edge
    $display("zq_tdc_decode_tb: code at the rising edge");
    @(negedge clk);
    therm = thermometer(6);
    q_a = 2'b00;
    q_b = 2'b10;
    #2.9 q_a = 2'b11;
    @(posedge clk);
    #0.1;
    check(phase0 == 2 * 6 - 1 + 2, "code_at_rising_edge", $sformatf("phase0=%0d, expected %0d", phase0, 13));

    // Neither channel valid: the decode alternates and reads the idle code as zero
    $display("zq_tdc_decode_tb: both idle");
    convert(thermometer(4), 2'b10, 2'b10);
    check(phase0 == 7, "both_idle", $sformatf("phase0=%0d, expected 7", phase0));

    // Both channels with codes: alternate from the last one used
    $display("zq_tdc_decode_tb: both valid");
    convert(thermometer(4), 2'b11, 2'b10);
    convert(thermometer(4), 2'b11, 2'b00);
    check(phase0 == 5, "both_valid_takes_b", $sformatf("phase0=%0d, expected 5", phase0));
    convert(thermometer(4), 2'b11, 2'b00);
    check(phase0 == 9, "both_valid_takes_a", $sformatf("phase0=%0d, expected 9", phase0));

    // The correction table adds its entry for the flash count only
    $display("zq_tdc_decode_tb: correction table");
    correction[3] = 8'sd5;
    correction[9] = -8'sd21;
    convert(thermometer(3), 2'b01, 2'b10);
    check(phase_fine == 16 * (5 - LOCK) + 5 && phase == 5 - LOCK && phase_fine0 == 16 * 5, "correction_positive",
          $sformatf("phase_fine=%0d phase=%0d, expected %0d and %0d", phase_fine, phase, 16 * (5 - LOCK) + 5, 5 - LOCK));
    convert(thermometer(9), 2'b11, 2'b10);
    check(phase_fine == 16 * (19 - LOCK) - 21, "correction_negative",
          $sformatf("phase_fine=%0d, expected %0d", phase_fine, 16 * (19 - LOCK) - 21));
    convert(thermometer(4), 2'b01, 2'b10);
    check(phase_fine == 16 * (7 - LOCK), "correction_other_count",
          $sformatf("phase_fine=%0d, expected %0d", phase_fine, 16 * (7 - LOCK)));
    correction = '0;

    // Reset in operation clears the outputs
    $display("zq_tdc_decode_tb: reset in operation");
    convert(16'hffff, 2'b11, 2'b10);
    rst_n = 1'b0;
    @(posedge clk);
    #0.1;
    check(phase == 0 && saturated == 0, "reset_again", $sformatf("phase=%0d saturated=%b", phase, saturated));

    $display("zq_tdc_decode_tb: %0d passed, %0d failed", passed, failed);
    $finish;
  end
endmodule
