// zq_top reset and latency testbench
`timescale 1ns/1ps
module zq_top_tb;
  localparam real PERIOD        = 6.4;
  localparam int  COARSE_PRESET = 21;
  localparam int  FINE_PRESET   = 30 * 32 + 7;

  logic        ref_clock = 1'b0;
  logic        rstn = 1'b0;
  logic [15:0] therm = 16'h0007;
  logic [1:0]  q_a = 2'b01, q_b = 2'b01;
  logic        up = 1'b0, dn = 1'b0;
  logic [91:0] outputs;

  zq_top #(.COARSE_PRESET(COARSE_PRESET), .FINE_PRESET(FINE_PRESET), .START_GEAR(1)) top (
    .inputs({23'd0, dn, up, q_b, q_a, therm, rstn, ref_clock}), .outputs(outputs)
  );

  always #(PERIOD / 2) ref_clock = ~ref_clock;

  `include "zq_check.svh"

  function automatic bit presets_held();
    return outputs[63:0] == {34'd0, {30{1'b1}}} && outputs[64] == 1'b0
           && outputs[69:65] == 5'(COARSE_PRESET) && outputs[72:70] == 3'b000;
  endfunction

  int edges_to_enable, edges_to_restart, bad_cycles, count_before, count_after, jump_edge;
  bit held;
  int seed = 7;

  initial begin
    $display("zq_top_tb: start");

    // Check the outputs before the first clock edge and through reset
    #1;
    check(!$isunknown(outputs) && presets_held(), "reset_before_first_edge",
          $sformatf("outputs %b", outputs));
    held = 1'b1;
    repeat (4) begin
      @(negedge ref_clock);
      held &= !$isunknown(outputs) && presets_held();
    end
    check(held, "reset_holds_presets", $sformatf("outputs %b", outputs));

    // Release reset between edges and count edges to enable and divider restart
    $display("zq_top_tb: reset release");
    @(posedge ref_clock);
    #2.1 rstn = 1'b1;
    edges_to_enable = 0;
    while (!outputs[71]) begin
      @(posedge ref_clock);
      #0.1;
      edges_to_enable++;
    end
    edges_to_restart = 0;
    while (!outputs[72]) begin
      @(posedge ref_clock);
      #0.1;
      edges_to_restart++;
    end
    check(edges_to_enable == 2 && edges_to_restart == 1, "reset_release_order",
          $sformatf("en after %0d edges, div_rstn %0d edge later", edges_to_enable, edges_to_restart));

    // Feed seeded random TDC words and look for unknown outputs
    $display("zq_top_tb: random TDC inputs");
    void'($urandom(seed));
    bad_cycles = 0;
    repeat (300) begin
      @(posedge ref_clock);
      #1.0;
      therm = 16'((32'h1 << $urandom_range(16, 0)) - 1);
      q_a = 2'($urandom_range(2, 0) == 2 ? 3 : $urandom_range(1, 0));
      q_b = 2'($urandom_range(2, 0) == 2 ? 3 : $urandom_range(1, 0));
      up = 1'($urandom_range(1, 0));
      dn = 1'($urandom_range(1, 0));
      @(negedge ref_clock);
      if ($isunknown(outputs)) bad_cycles++;
    end
    check(bad_cycles == 0, "no_unknown_after_reset", $sformatf("%0d cycles with X or Z", bad_cycles));

    // Step the TDC two taps later and time the jump from the conversion's edge
    $display("zq_top_tb: latency");
    rstn = 1'b0;
    therm = 16'h0007;
    q_a = 2'b01;
    q_b = 2'b01;
    repeat (3) @(posedge ref_clock);
    rstn = 1'b1;
    repeat (8) @(posedge ref_clock);
    #1.0 therm = 16'h007f;
    count_before = $countones(outputs[63:0]);
    jump_edge = 0;
    for (int edge_count = 1; edge_count <= 6; edge_count++) begin
      @(posedge ref_clock);
      #0.5;
      if (jump_edge == 0 && $countones(outputs[63:0]) >= count_before + 4) begin
        jump_edge = edge_count;
        count_after = $countones(outputs[63:0]);
      end
    end
    check(jump_edge == 3, "latency_three_cycles",
          $sformatf("fine code jumped %0d edges after the conversion's edge", jump_edge));
    check(jump_edge != 0 && count_after > count_before, "later_stop_raises_fine",
          $sformatf("fine count %0d before, %0d after", count_before, count_after));

    // Step only the channel code from -1 to +1, as the latch passes it after the falling edge, and time the
    // jump, which is half the thermometer step above
    $display("zq_top_tb: latency of the channel code");
    q_a = 2'b00;
    q_b = 2'b10;
    repeat (8) @(posedge ref_clock);
    count_before = $countones(outputs[63:0]);
    @(negedge ref_clock);
    #0.5 q_a = 2'b11;
    jump_edge = 0;
    for (int edge_count = 1; edge_count <= 6; edge_count++) begin
      @(posedge ref_clock);
      #0.5;
      if (jump_edge == 0 && $countones(outputs[63:0]) >= count_before + 2) jump_edge = edge_count;
    end
    check(jump_edge == 3, "latency_three_cycles_code",
          $sformatf("fine code jumped %0d edges after the conversion's edge", jump_edge));

    // The thermometer counts at the falling edge and the channel code at the next rising edge
    $display("zq_top_tb: capture edges");
    @(posedge ref_clock);
    #1.0 therm = 16'h001f;
    q_a = 2'b00;
    @(negedge ref_clock);
    #0.5 therm = 16'h0fff;
    q_a = 2'b11;
    @(posedge ref_clock);
    #0.1;
    check(top.phase == 2 * 5 - 1 + 2 - 4, "capture_edges",
          $sformatf("phase %0d, expected %0d (count 5, fine +1)", top.phase, 2 * 5 - 1 + 2 - 4));

    // Assert reset asynchronously mid-cycle
    $display("zq_top_tb: reset assertion");
    @(posedge ref_clock);
    #1.3 rstn = 1'b0;
    #0.1;
    check(!$isunknown(outputs) && presets_held(), "reset_assert_immediate",
          $sformatf("outputs %b", outputs));

    $display("zq_top_tb: %0d passed, %0d failed", passed, failed);
    $finish;
  end
endmodule
