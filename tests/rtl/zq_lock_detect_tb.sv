// zq_lock_detect testbench
`timescale 1ns/1ps
module zq_lock_detect_tb;
  localparam real PERIOD = 6.4;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  always #(PERIOD / 2) clk = ~clk;

  logic               enable = 1'b0, sample_valid = 1'b1, saturated = 1'b0;
  logic signed [13:0] phase = '0;
  logic [15:0]        lsb_ps = 16'd5120;
  logic               locked, lost;

  zq_lock_detect dut (
    .clk(clk), .rst_n(rst_n), .enable(enable), .sample_valid(sample_valid), .phase(phase),
    .saturated(saturated), .lsb_ps(lsb_ps), .window_ps(8'd15), .loss_ps(8'd100), .lock_cycles(16'd128),
    .locked(locked), .lost(lost)
  );

  `include "zq_check.svh"

  // First-order shaped quantizer in steps of two LSB, like the TDC word
  real residue;
  function automatic int shaped(input real value_lsb);
    real t;
    int m;
    t = value_lsb / 2.0 + residue;
    m = $rtoi($floor(t));
    residue = t - m;
    return 2 * m;
  endfunction

  task automatic restart(input real lsb);
    enable = 1'b0;
    rst_n = 1'b0;
    lsb_ps = 16'($rtoi(lsb * 256.0));
    residue = 0.37;
    repeat (2) @(posedge clk);
    #0.1;
    rst_n = 1'b1;
    enable = 1'b1;
  endtask

  // Feed a constant interval and return the cycle of lock, or -1
  task automatic run_constant(input real offset_ps, input real lsb, input int limit, output int lock_cycle);
    restart(lsb);
    lock_cycle = -1;
    for (int cycle = 1; cycle <= limit && lock_cycle < 0; cycle++) begin
      phase = 14'(shaped(offset_ps / lsb) * 16);
      @(posedge clk);
      #0.1;
      if (locked) lock_cycle = cycle;
    end
  endtask

  int lock_cycle, worst, misses, loss_cycle;

  initial begin
    $display("zq_lock_detect_tb: start");

    // Lock within 144 cycles with the shaped word of 30 and 54 ps steps, lock point swept
    for (int size = 0; size < 2; size++) begin
      real lsb;
      lsb = (size == 0) ? 15.0 : 27.0;
      $display("zq_lock_detect_tb: shaped word, %0.0f ps steps", 2 * lsb);
      worst = 0;
      misses = 0;
      for (int step = -8; step <= 8; step++) begin
        run_constant(step * 1.0, lsb, 200, lock_cycle);
        if (lock_cycle < 0 || lock_cycle > 144) misses++;
        if (lock_cycle > worst) worst = lock_cycle;
      end
      check(misses == 0, $sformatf("lock_within_144_at_%0.0fps", 2 * lsb),
            $sformatf("%0d of 17 offsets missed, slowest lock at cycle %0d", misses, worst));
    end

    // No lock with the average outside the window
    $display("zq_lock_detect_tb: offset outside the window");
    run_constant(25.0, 15.0, 400, lock_cycle);
    check(lock_cycle < 0, "no_lock_at_25ps", $sformatf("locked at cycle %0d", lock_cycle));
    run_constant(-25.0, 27.0, 400, lock_cycle);
    check(lock_cycle < 0, "no_lock_at_minus_25ps", $sformatf("locked at cycle %0d", lock_cycle));

    // Loss after 16 raw samples beyond 100 ps, not after 15
    $display("zq_lock_detect_tb: loss of lock");
    run_constant(0.0, 20.0, 200, lock_cycle);
    loss_cycle = -1;
    for (int cycle = 1; cycle <= 15; cycle++) begin
      phase = 14'(6 * 16);
      @(posedge clk);
      #0.1;
    end
    phase = '0;
    @(posedge clk);
    #0.1;
    check(locked && !lost, "no_loss_after_15_samples", $sformatf("locked %b lost %b", locked, lost));
    for (int cycle = 1; cycle <= 20 && loss_cycle < 0; cycle++) begin
      phase = -14'(6 * 16);
      @(posedge clk);
      #0.1;
      if (!locked) loss_cycle = cycle;
    end
    check(loss_cycle == 16 && lost, "loss_after_16_samples", $sformatf("lost at sample %0d", loss_cycle));

    // A saturated TDC loses lock at once, unless the sample is kept out
    $display("zq_lock_detect_tb: saturation");
    run_constant(0.0, 20.0, 200, lock_cycle);
    phase = '0;
    saturated = 1'b1;
    sample_valid = 1'b0;
    @(posedge clk);
    #0.1;
    check(locked, "kept_out_sample_ignored", "lost lock on a kept-out sample");
    sample_valid = 1'b1;
    @(posedge clk);
    #0.1;
    saturated = 1'b0;
    check(!locked && lost, "saturated_loses_lock", $sformatf("locked %b lost %b", locked, lost));

    $display("zq_lock_detect_tb: %0d passed, %0d failed", passed, failed);
    $finish;
  end
endmodule
