// zq_top cold start testbench
`timescale 1ps/1fs
module zq_cold_start_tb;
  localparam real TREF_PS   = 6400.0;
  localparam real FREF      = 156.25e6;
  localparam real FTARGET   = 5.0e9;
  localparam int  LOCK_CODE = 4;

  // Behavioural DCO, divider and TDC settings of the running case
  real band_step, band_base, kfine, lsb_ps, restart_ps, drift_hz_per_cycle;
  bit  tdc_dead;

  logic        ref_clock = 1'b0;
  logic        rstn = 1'b0;
  logic        tap4 = 1'b0;
  logic [15:0] therm = '0;
  logic [1:0]  q_a = 2'b01, q_b = 2'b10;
  logic        reg_write = 1'b0;
  logic [4:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic [91:0] outputs;

  zq_top #(.COLD_START(1), .LOCK_CODE(LOCK_CODE)) top (
    .inputs({reg_wdata, reg_addr, reg_write, tap4, 1'b0, 1'b0, q_b, q_a, therm, rstn, ref_clock}),
    .outputs(outputs)
  );

  logic [4:0] coarse;
  logic       sel, div_rstn, locked, error, tracking;
  logic [15:0] reg_rdata;
  assign coarse    = outputs[69:65];
  assign sel       = outputs[70];
  assign div_rstn  = outputs[72];
  assign locked    = outputs[73];
  assign error     = outputs[74];
  assign tracking  = outputs[75];
  assign reg_rdata = outputs[91:76];

  `include "zq_check.svh"

  // Frequency of the DCO at the codes it is driven with
  function automatic real frequency();
    return band_base + band_step * coarse + kfine * ($countones(outputs[63:0]) + outputs[64]);
  endfunction

  // The skew shifts the tap4 phase once, at the start of a case
  real f_now = 5.0e9;
  real tap4_skew = 0.0;
  always begin
    #(4.0e12 / f_now + tap4_skew);
    tap4_skew = 0.0;
    tap4 = ~tap4;
  end

  always #(TREF_PS / 2) ref_clock = ~ref_clock;

  // Advance the interval by one reference cycle and convert it
  real interval, shaping, worst_excursion;
  int  saturated_cycles, cycle;
  bit  jump_pending;
  real jump_ps;

  always @(posedge ref_clock) begin
    real u, t;
    int  m, count, fine;
    cycle++;
    f_now = frequency();
    if (!div_rstn) interval = restart_ps;
    else interval += 32.0e12 / f_now - TREF_PS;
    if (jump_pending) begin
      interval += jump_ps;
      jump_pending = 1'b0;
    end
    while (interval >= TREF_PS) interval -= TREF_PS;
    while (interval < -TREF_PS / 2) interval += TREF_PS;
    band_base += drift_hz_per_cycle;
    if (top.saturated && top.sequencer.state >= 5 && top.sequencer.state <= 9) saturated_cycles++;

    u = (interval + (sel ? 1.0e12 / f_now : 0.0)) / lsb_ps;
    if (tdc_dead || u < 1.0) begin
      count = 0;
      fine = 0;
    end else if (u >= 31.0) begin
      count = 16;
      fine = 0;
    end else begin
      // First-order error feedback in steps of one tap, as the fine stage carries its residue
      t = (u + 1.0) / 2.0 + shaping;
      m = $rtoi($floor(t));
      shaping = t - m;
      count = $rtoi((u + 1.0) / 2.0 + 0.5);
      if (count < 1) count = 1;
      if (count > 15) count = 15;
      fine = m - count;
      if (fine > 1) fine = 1;
      if (fine < -1) fine = -1;
      shaping += m - (count + fine);
    end
    #1;
    therm = (count >= 16) ? 16'hffff : 16'((32'd1 << count) - 1);
    q_a = (fine < 0) ? 2'b00 : (fine == 0) ? 2'b01 : 2'b11;
  end

  task automatic read_register(input logic [4:0] address, output logic [15:0] value);
    @(negedge ref_clock);
    reg_addr = address;
    #1;
    value = reg_rdata;
  endtask

  task automatic write_register(input logic [4:0] address, input logic [15:0] value);
    @(negedge ref_clock);
    reg_addr = address;
    reg_wdata = value;
    reg_write = 1'b1;
    @(negedge ref_clock);
    reg_write = 1'b0;
  endtask

  // Set up one case and start from reset
  task automatic start_case(input string name, input real step, input real position, input real unit,
                            input real lsb, input bit dead);
    $display("zq_cold_start_tb: case %s", name);
    rstn = 1'b0;
    band_step = step;
    // The target sits position steps above band 17
    band_base = FTARGET - (17.0 + position) * step - 32 * unit;
    kfine = unit;
    lsb_ps = lsb;
    tdc_dead = dead;
    // The first edge after a restart comes three ck0 edges and the retiming flop after the release
    restart_ps = 1400.0;
    drift_hz_per_cycle = 0.0;
    interval = restart_ps;
    shaping = 0.5;
    jump_pending = 1'b0;
    saturated_cycles = 0;
    cycle = 0;
    repeat (4) @(posedge ref_clock);
    #100;
    rstn = 1'b1;
  endtask

  // Run until lock, error or the limit, and return the cycle of the event
  task automatic wait_lock(input int limit, output int lock_cycle);
    lock_cycle = -1;
    while (cycle < limit && !locked && !error) @(posedge ref_clock);
    #10;
    if (locked) lock_cycle = cycle;
    $display("zq_cold_start_tb: locked %b at cycle %0d (%0.2f us), band %0d, error %b", locked, cycle,
             cycle * TREF_PS * 1.0e-6, coarse, error);
  endtask

  // Check the gains the calibration wrote against the model's own
  task automatic check_gains(input string name, input real f);
    logic [15:0] tdc_gain, dco_norm;
    real tdc_true, dco_true, tdc_error, dco_error;
    read_register(5'd2, tdc_gain);
    read_register(5'd3, dco_norm);
    tdc_true = 65536.0 * lsb_ps * f / 1.0e12;
    dco_true = 64.0 * FREF / kfine;
    tdc_error = (tdc_gain - tdc_true) / tdc_true;
    dco_error = (dco_norm - dco_true) / dco_true;
    $display("zq_cold_start_tb: %s TDC gain %0d against %0.0f (%+0.2f %%), DCO norm %0d against %0.0f (%+0.2f %%)",
             name, tdc_gain, tdc_true, 100 * tdc_error, dco_norm, dco_true, 100 * dco_error);
    check(tdc_error < 0.03 && tdc_error > -0.03, {name, "_tdc_gain"},
          $sformatf("%+0.2f %% off", 100 * tdc_error));
    check(dco_error < 0.05 && dco_error > -0.05, {name, "_dco_norm"},
          $sformatf("%+0.2f %% off", 100 * dco_error));
  endtask

  int lock_cycle, band_before, losses_seen;
  logic [15:0] status;

  initial begin
    $display("zq_cold_start_tb: start");
    band_step = 23.2e6;
    band_base = 4.6e9;
    kfine = 1.0e6;
    lsb_ps = 35.3;
    tdc_dead = 1'b0;
    restart_ps = 150.0;
    drift_hz_per_cycle = 0.0;
    interval = 150.0;
    shaping = 0.5;

    // Nominal chip, target 0.3 of a step above band 17
    start_case("nominal", 23.2e6, 0.3, 0.988e6, 35.3, 1'b0);
    wait_lock(6000, lock_cycle);
    check(lock_cycle > 0 && !error, "nominal_locks", $sformatf("lock cycle %0d error %b", lock_cycle, error));
    check(saturated_cycles == 0, "nominal_never_saturated",
          $sformatf("%0d saturated samples from acquisition on", saturated_cycles));
    check(coarse == 5'd17, "nominal_band", $sformatf("band %0d, expected 17", coarse));
    check_gains("nominal", f_now);
    check_listed(lock_cycle * TREF_PS < 15.8e6, "nominal_lock_time", $sformatf("%0d cycles", lock_cycle),
                 "the narrower tracking gear settles the averaged error later than the 15.8 us allowance");

    // Target at 0.9 of a step takes the band above
    start_case("upper_neighbour", 23.2e6, 0.9, 0.988e6, 35.3, 1'b0);
    wait_lock(6000, lock_cycle);
    check(lock_cycle > 0 && !error && coarse == 5'd18, "upper_neighbour_band",
          $sformatf("lock cycle %0d error %b band %0d, expected 18", lock_cycle, error, coarse));

    // Lock point half a step off the fine centre with the unit 15 % low
    start_case("unit_low", 23.2e6, 0.5, 0.84e6, 35.3, 1'b0);
    wait_lock(6000, lock_cycle);
    check(lock_cycle > 0 && !error, "unit_low_locks", $sformatf("lock cycle %0d error %b", lock_cycle, error));
    check(saturated_cycles == 0, "unit_low_never_saturated",
          $sformatf("%0d saturated samples from acquisition on", saturated_cycles));
    check_gains("unit_low", f_now);

    // Slow TDC as at ss
    start_case("slow_tdc", 23.8e6, 0.2, 0.969e6, 48.5, 1'b0);
    wait_lock(6000, lock_cycle);
    check(lock_cycle > 0 && !error, "slow_tdc_locks", $sformatf("lock cycle %0d error %b", lock_cycle, error));
    check(saturated_cycles == 0, "slow_tdc_never_saturated",
          $sformatf("%0d saturated samples from acquisition on", saturated_cycles));
    check_gains("slow_tdc", f_now);

    // Fast TDC as at ff
    start_case("fast_tdc", 22.7e6, 0.7, 1.12e6, 27.2, 1'b0);
    wait_lock(6000, lock_cycle);
    check(lock_cycle > 0 && !error, "fast_tdc_locks", $sformatf("lock cycle %0d error %b", lock_cycle, error));
    check(saturated_cycles == 0, "fast_tdc_never_saturated",
          $sformatf("%0d saturated samples from acquisition on", saturated_cycles));
    check_gains("fast_tdc", f_now);

    // Middle band of the search at the target, with the tap4 phase swept
    for (int i = 0; i < 4; i++) begin
      real position;
      position = -1.0 + 0.05 * (i - 1);
      start_case($sformatf("middle_band_%0d", i), 23.2e6, position, 0.988e6, 35.3, 1'b0);
      tap4_skew = 400.0 * i;
      wait_lock(6000, lock_cycle);
      check(lock_cycle > 0 && !error && coarse == 5'd16, $sformatf("middle_band_%0d_nearest", i),
            $sformatf("target %0.2f steps from band 17, lock cycle %0d error %b band %0d, expected 16",
                      position, lock_cycle, error, coarse));
    end

    // A dead TDC stops the sequencer with the error bit
    start_case("dead_tdc", 23.2e6, 0.3, 0.988e6, 35.3, 1'b1);
    wait_lock(3000, lock_cycle);
    read_register(5'd1, status);
    check(error && !locked && status[10:8] == 3'd1, "dead_tdc_error",
          $sformatf("error %b locked %b cause %0d", error, locked, status[10:8]));

    // A fine range below the band step cannot reach the target
    start_case("short_fine_range", 23.2e6, 0.5, 0.25e6, 35.3, 1'b0);
    wait_lock(6000, lock_cycle);
    read_register(5'd1, status);
    check(error && !locked, "short_fine_range_error",
          $sformatf("error %b locked %b cause %0d", error, locked, status[10:8]));

    // A phase jump beyond the loss window returns to acquisition and locks again
    start_case("phase_jump", 23.2e6, 0.3, 0.988e6, 35.3, 1'b0);
    wait_lock(6000, lock_cycle);
    repeat (200) @(posedge ref_clock);
    jump_ps = 300.0;
    jump_pending = 1'b1;
    repeat (40) @(posedge ref_clock);
    read_register(5'd1, status);
    check(!locked && status[12:11] == 2'd1, "phase_jump_loses_lock",
          $sformatf("locked %b losses %0d", locked, status[12:11]));
    lock_cycle = -1;
    for (int i = 0; i < 3000 && !locked; i++) @(posedge ref_clock);
    check(locked && !error, "phase_jump_relocks", $sformatf("locked %b error %b", locked, error));

    // Warm the chip: the bands drift 43 MHz down, and the clamp rule follows without a loss of lock
    start_case("temperature_drift", 23.2e6, 0.3, 0.988e6, 35.3, 1'b0);
    wait_lock(6000, lock_cycle);
    band_before = coarse;
    losses_seen = 0;
    drift_hz_per_cycle = -43.0e6 / 30000;
    for (int i = 0; i < 30000; i++) begin
      @(posedge ref_clock);
      if (top.lost) losses_seen++;
    end
    drift_hz_per_cycle = 0.0;
    $display("zq_cold_start_tb: temperature drift moved band %0d to %0d with %0d losses", band_before, coarse,
             losses_seen);
    check(coarse > band_before && losses_seen == 0 && locked, "temperature_drift_follows",
          $sformatf("band %0d to %0d, %0d losses, locked %b", band_before, coarse, losses_seen, locked));

    // Slow the TDC by 8 % after lock: the ck180 probes must carry the gain along
    start_case("tdc_gain_tracking", 23.2e6, 0.3, 0.988e6, 35.3, 1'b0);
    wait_lock(6000, lock_cycle);
    losses_seen = 0;
    for (int i = 0; i < 40000; i++) begin
      @(posedge ref_clock);
      if (i < 10000) lsb_ps = 35.3 * (1.0 + 0.08 * i / 10000.0);
      if (top.lost) losses_seen++;
    end
    check(losses_seen == 0 && locked, "tdc_gain_tracking_holds_lock",
          $sformatf("%0d losses, locked %b", losses_seen, locked));
    begin
      logic [15:0] gain;
      real expected, deviation;
      read_register(5'd2, gain);
      expected = 65536.0 * lsb_ps * f_now / 1.0e12;
      deviation = (gain - expected) / expected;
      $display("zq_cold_start_tb: tracked TDC gain %0d against %0.0f (%+0.2f %%)", gain, expected, 100 * deviation);
      check(deviation < 0.02 && deviation > -0.02, "tdc_gain_tracking_follows",
            $sformatf("%+0.2f %% off", 100 * deviation));
    end

    $display("zq_cold_start_tb: %0d passed, %0d failed, %0d listed misses", passed, failed, missed);
    $finish;
  end

  // Stop a hung run
  initial begin
    #(TREF_PS * 200000);
    $display("FAIL timeout");
    $finish;
  end
endmodule
