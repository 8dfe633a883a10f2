// zq_loop_filter testbench
`timescale 1ns/1ps
module zq_loop_filter_tb;
  localparam real PERIOD    = 6.4;
  localparam int  TDC_GAIN  = 6554;
  localparam int  DCO_NORM  = 10000;
  localparam real NORM      = TDC_GAIN * DCO_NORM / 4194304.0; // fine units per LSB
  localparam int  WORD_MAX  = 64 * 32 + 31;
  localparam logic signed [41:0] LOOP_NORM = 42'(TDC_GAIN * DCO_NORM);
  localparam logic signed [41:0] STEP_UP   = 42'sd20 <<< 22;
  localparam logic signed [41:0] STEP_DOWN = 42'sd24 <<< 22;

  logic               run = 1'b1, preload = 1'b0, band_rule = 1'b0;
  logic signed [11:0] offset = '0;
  logic signed [41:0] preload_value = '0;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  always #(PERIOD / 2) clk = ~clk;

  `include "zq_check.svh"

  // Device instances, one a gear setting
  logic signed [9:0] phase_acquire = '0, phase_track = '0, phase_auto = '0, phase_wide = '0;

  `define FILTER(NAME, GEAR, PRESET, PHASE, HALF) \
    logic [63:0] NAME``_fine; logic NAME``_dith, NAME``_clamped, NAME``_tracking, NAME``_settled; \
    logic NAME``_band_up, NAME``_band_down; \
    logic [11:0] NAME``_word; logic signed [41:0] NAME``_integral; \
    zq_loop_filter #(.FINE_PRESET(PRESET), .START_GEAR(GEAR)) NAME ( \
      .clk(clk), .rst_n(rst_n), .phase({PHASE, 4'd0}), .loop_norm(LOOP_NORM), .lsb_ps(16'd5120), \
      .window_ps(8'd15), .shift_cycles(6'd32), .lambda_half(HALF), .run(run), .word_offset(offset), \
      .hold_acquire(1'b0), .preload(preload), .preload_value(preload_value), .band_rule(band_rule), \
      .band_can_up(1'b1), .band_can_down(1'b1), .step_up(STEP_UP), .step_down(STEP_DOWN), \
      .band_up(NAME``_band_up), .band_down(NAME``_band_down), .fine(NAME``_fine), .dith(NAME``_dith), \
      .word(NAME``_word), .clamped(NAME``_clamped), .tracking(NAME``_tracking), \
      .settled(NAME``_settled), .integral(NAME``_integral));

  `FILTER(acquire, 1, 1024, phase_acquire, 1'b0)
  `FILTER(acquire_half, 1, 1024, phase_acquire, 1'b1)
  `FILTER(half, 2, 1024, phase_acquire, 1'b1)
  `FILTER(track, 2, 1024, phase_track, 1'b0)
  `FILTER(auto_gear, 0, 1024, phase_auto, 1'b0)
  `FILTER(reference, 1, 1024, phase_auto, 1'b0)
  `FILTER(wide, 0, 1024, phase_wide, 1'b0)
  `FILTER(frac1, 1, 1024 + 1, 10'sd0, 1'b0)
  `FILTER(frac13, 1, 1024 + 13, 10'sd0, 1'b0)
  `FILTER(frac31, 1, 1024 + 31, 10'sd0, 1'b0)

  function automatic real as_units(input logic signed [41:0] value);
    return $itor(value) / 4194304.0;
  endfunction

  function automatic real as_word(input logic [11:0] value);
    return $itor(value) / 32.0;
  endfunction

  function automatic bit near(input real value, input real expected, input real tolerance);
    return (value - expected <= tolerance) && (expected - value <= tolerance);
  endfunction

  // Phase is driven like the decode register, just after the rising edge
  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
    #0.1;
  endtask

  task automatic restart();
    rst_n = 1'b0;
    phase_acquire = '0;
    phase_track = '0;
    phase_auto = '0;
    phase_wide = '0;
    cycles(3);
    rst_n = 1'b1;
    cycles(2);
  endtask

  real expected, word_before, swing;
  int count_before, count_edge1, count_edge2, shift_cycle, band_moves;
  logic signed [41:0] held;
  logic [11:0] word_held;
  bit same;

  // Proportional part of a word: the word less the preset and the integrator
  function automatic real proportional(input logic [11:0] word, input logic signed [41:0] integral);
    return as_word(word) - 32.0 - as_units(integral);
  endfunction

  initial begin
    $display("zq_loop_filter_tb: start");

    // Check the two-stage latency of the filter
    $display("zq_loop_filter_tb: latency");
    restart();
    count_before = $countones(acquire_fine);
    phase_acquire = 10'sd4;
    cycles(1);
    count_edge1 = $countones(acquire_fine);
    cycles(1);
    count_edge2 = $countones(acquire_fine);
    expected = 32.0 + 4 * NORM * (0.25 / 8 + 1.0 / 1024);
    check(count_edge1 == count_before && count_edge2 == $rtoi(expected), "latency_two_edges",
          $sformatf("count %0d, %0d after one edge, %0d after two (expected %0d)",
                    count_before, count_edge1, count_edge2, $rtoi(expected)));

    // Check the low-pass ahead of the proportional path, lambda 1/4 and 1/2
    $display("zq_loop_filter_tb: low-pass");
    restart();
    phase_acquire = 10'sd8;
    cycles(1);
    check(near(proportional(acquire_word, acquire_integral), 8 * NORM / 8 * 0.25, 1.0 / 32), "lowpass_quarter_first",
          $sformatf("proportional %f, expected %f", proportional(acquire_word, acquire_integral), NORM * 0.25));
    check(near(proportional(half_word, half_integral), 8 * NORM * 25 / 512.0 * 0.5, 1.0 / 32), "lowpass_half_first",
          $sformatf("proportional %f, expected %f", proportional(half_word, half_integral),
                    8 * NORM * 25 / 512.0 * 0.5));
    check(near(proportional(acquire_half_word, acquire_half_integral), 8 * NORM / 8 * 0.25, 1.0 / 32),
          "lowpass_half_not_in_acquisition", $sformatf("proportional %f, expected %f",
          proportional(acquire_half_word, acquire_half_integral), NORM * 0.25));
    cycles(1);
    check(near(proportional(acquire_word, acquire_integral), NORM * (1 - 0.75 * 0.75), 1.0 / 32),
          "lowpass_quarter_second", $sformatf("proportional %f, expected %f",
          proportional(acquire_word, acquire_integral), NORM * (1 - 0.75 * 0.75)));

    // Check proportional and integral gains in acquisition
    $display("zq_loop_filter_tb: acquisition gains");
    restart();
    phase_acquire = 10'sd8;
    cycles(1);
    check(near(as_units(acquire_integral), 8 * NORM / 1024.0, 1e-5), "integral_acquire_positive",
          $sformatf("integral %f, expected %f", as_units(acquire_integral), 8 * NORM / 1024.0));
    cycles(59);
    check(near(proportional(acquire_word, acquire_integral), 8 * NORM / 8.0, 2.0 / 32), "proportional_acquire_positive",
          $sformatf("proportional %f, expected %f", proportional(acquire_word, acquire_integral), 8 * NORM / 8.0));
    restart();
    phase_acquire = -10'sd5;
    cycles(1);
    check(near(as_units(acquire_integral), -5 * NORM / 1024.0, 1e-5), "integral_acquire_negative",
          $sformatf("integral %f, expected %f", as_units(acquire_integral), -5 * NORM / 1024.0));
    cycles(59);
    check(near(proportional(acquire_word, acquire_integral), -5 * NORM / 8.0, 2.0 / 32), "proportional_acquire_negative",
          $sformatf("proportional %f, expected %f", proportional(acquire_word, acquire_integral), -5 * NORM / 8.0));

    // Check proportional and integral gains in tracking
    $display("zq_loop_filter_tb: tracking gains");
    restart();
    phase_track = 10'sd8;
    cycles(1);
    check(near(as_units(track_integral), 8 * NORM / 16384.0, 1e-5), "integral_track_positive",
          $sformatf("integral %f, expected %f", as_units(track_integral), 8 * NORM / 16384.0));
    cycles(59);
    check(near(proportional(track_word, track_integral), 8 * NORM * 25 / 512.0, 2.0 / 32), "proportional_track_positive",
          $sformatf("proportional %f, expected %f", proportional(track_word, track_integral), 8 * NORM * 25 / 512.0));
    restart();
    phase_track = -10'sd20;
    cycles(100);
    expected = -20 * NORM * 100 / 16384.0;
    check(near(as_units(track_integral), expected, 1e-4), "integral_track_100_cycles",
          $sformatf("integral %f, expected %f", as_units(track_integral), expected));
    expected = 32.0 + expected - 20 * NORM * 25 / 512.0;
    check(near(as_word(track_word), expected, 2.0 / 32), "word_track_100_cycles",
          $sformatf("word %f, expected %f", as_word(track_word), expected));

    // Drive the word into the upper clamp through the integrator, then reverse
    $display("zq_loop_filter_tb: upper clamp");
    restart();
    phase_acquire = 10'sd10;
    cycles(200);
    held = acquire_integral;
    cycles(200);
    check(acquire_clamped && acquire_word == 12'(WORD_MAX) && acquire_fine == {64{1'b1}},
          "clamp_upper_reached", $sformatf("clamped %b word %f fine %h", acquire_clamped,
          as_word(acquire_word), acquire_fine));
    check(acquire_integral == held && as_units(held) < 33.0, "clamp_upper_no_windup",
          $sformatf("integral %f then %f", as_units(held), as_units(acquire_integral)));
    phase_acquire = -10'sd10;
    cycles(3);
    check(!acquire_clamped && as_word(acquire_word) < 64.0, "clamp_upper_release",
          $sformatf("clamped %b word %f three cycles after reversal", acquire_clamped, as_word(acquire_word)));

    // Same for the lower clamp
    $display("zq_loop_filter_tb: lower clamp");
    restart();
    phase_acquire = -10'sd10;
    cycles(200);
    held = acquire_integral;
    cycles(200);
    check(acquire_clamped && acquire_word == 12'd0 && acquire_fine == 64'd0 && !acquire_dith,
          "clamp_lower_reached", $sformatf("clamped %b word %f fine %h dith %b", acquire_clamped,
          as_word(acquire_word), acquire_fine, acquire_dith));
    check(acquire_integral == held && as_units(held) > -33.0, "clamp_lower_no_windup",
          $sformatf("integral %f then %f", as_units(held), as_units(acquire_integral)));
    phase_acquire = 10'sd10;
    cycles(3);
    check(!acquire_clamped && as_word(acquire_word) > 1.0, "clamp_lower_release",
          $sformatf("clamped %b word %f three cycles after reversal", acquire_clamped, as_word(acquire_word)));

    // Average the dither over 320 cycles for three fractions
    $display("zq_loop_filter_tb: dither");
    restart();
    cycles(8);
    begin
      int ones1, ones13, ones31;
      bit steady;
      ones1 = 0;
      ones13 = 0;
      ones31 = 0;
      steady = 1'b1;
      repeat (320) begin
        cycles(1);
        ones1 += frac1_dith;
        ones13 += frac13_dith;
        ones31 += frac31_dith;
        steady &= ($countones(frac1_fine) == 32) && ($countones(frac13_fine) == 32)
                  && ($countones(frac31_fine) == 32);
      end
      check(steady && ones1 == 10 && ones13 == 130 && ones31 == 310, "dither_average",
            $sformatf("ones %0d %0d %0d of 320 (expected 10 130 310), integer steady %b",
                      ones1, ones13, ones31, steady));
    end

    // Freeze the word, step it by an offset, and keep the dither running
    $display("zq_loop_filter_tb: freeze and offset");
    restart();
    phase_acquire = 10'sd6;
    cycles(20);
    run = 1'b0;
    cycles(1);
    word_held = acquire_word;
    held = acquire_integral;
    offset = 12'sd256;
    cycles(2);
    check(acquire_word == word_held + 12'd256 && acquire_integral == held, "freeze_offset_up",
          $sformatf("word %f from %f, integral moved %0d", as_word(acquire_word), as_word(word_held),
                    acquire_integral - held));
    offset = -12'sd256;
    cycles(1);
    check(acquire_word == word_held - 12'd256, "freeze_offset_down",
          $sformatf("word %f from %f", as_word(acquire_word), as_word(word_held)));
    begin
      int ones;
      ones = 0;
      offset = 12'sd0;
      cycles(1);
      repeat (32) begin
        cycles(1);
        ones += acquire_dith;
      end
      check(ones == int'(word_held[4:0]), "freeze_dither_runs",
            $sformatf("%0d dither ones in 32 cycles, word fraction %0d", ones, word_held[4:0]));
    end
    run = 1'b1;

    // Preload the integrator
    $display("zq_loop_filter_tb: preload");
    restart();
    preload_value = -(42'sd7 <<< 22);
    preload = 1'b1;
    cycles(1);
    preload = 1'b0;
    cycles(1);
    check(as_units(acquire_integral) == -7.0 && near(as_word(acquire_word), 25.0, 1.0 / 32), "preload_integral",
          $sformatf("integral %f word %f, expected -7 and 25", as_units(acquire_integral), as_word(acquire_word)));

    // Move the band when the word sits near a clamp for 64 cycles
    $display("zq_loop_filter_tb: band rule");
    restart();
    band_rule = 1'b1;
    phase_acquire = 10'sd3;
    band_moves = 0;
    for (int cycle = 0; cycle < 600; cycle++) begin
      cycles(1);
      if (acquire_band_down) band_moves -= 100;
      if (acquire_band_up) band_moves++;
    end
    check(band_moves >= 1 && band_moves <= 2, "band_rule_moves_up", $sformatf("%0d band moves up in 600 cycles", band_moves));
    restart();
    phase_acquire = 10'sd3;
    for (int cycle = 0; cycle < 600 && !acquire_band_up; cycle++) begin
      held = acquire_integral;
      cycles(1);
    end
    check(acquire_band_up, "band_rule_pulse", "no band move");
    check(near(as_units(acquire_integral) - as_units(held), 3 * NORM / 1024.0 - 20.0, 1e-4), "band_rule_step",
          $sformatf("integral moved %f", as_units(acquire_integral) - as_units(held)));
    band_rule = 1'b0;

    // Shift gear on a small averaged error and compare with a filter held in acquisition
    $display("zq_loop_filter_tb: gear shift");
    restart();
    phase_auto = 10'sd12;
    phase_wide = 10'sd12;
    cycles(40);
    check(!auto_gear_tracking, "gear_holds_on_large_error", "shifted while the error was 240 ps");
    same = 1'b1;
    shift_cycle = -1;
    swing = 0;
    for (int cycle = 0; cycle < 120; cycle++) begin
      phase_auto = (cycle % 2 == 0) ? 10'sd2 : -10'sd1;
      phase_wide = (cycle % 2 == 0) ? 10'sd3 : -10'sd1;
      word_before = as_word(auto_gear_word);
      cycles(1);
      if (auto_gear_tracking && shift_cycle < 0) begin
        shift_cycle = cycle;
        // the integrator takes (1/8 - 25/512) of the 16-sample average, 0.5 LSB here
        expected = (1.0 / 8 - 25.0 / 512) * 0.5 * NORM;
        check(near(as_units(auto_gear_integral) - as_units(reference_integral), expected, 1e-4),
              "gear_shift_handover", $sformatf("integrator took %f, expected %f",
              as_units(auto_gear_integral) - as_units(reference_integral), expected));
        check(near(as_word(auto_gear_word), as_word(reference_word), swing), "gear_shift_within_swing",
              $sformatf("word %f against %f held in acquisition, whose word swings %f a cycle",
                        as_word(auto_gear_word), as_word(reference_word), swing));
      end
      if (shift_cycle < 0) begin
        same &= (auto_gear_word == reference_word) && (auto_gear_integral == reference_integral);
        if (cycle > 0 && near(word_before, as_word(reference_word), swing) == 0)
          swing = (as_word(reference_word) > word_before) ? as_word(reference_word) - word_before
                                                          : word_before - as_word(reference_word);
      end
    end
    check(same, "gear_matches_acquisition_before_shift", "words differ before the shift");
    check(shift_cycle >= 16 + 32 && shift_cycle <= 16 + 32 + 4, "gear_shift_timing",
          $sformatf("shifted %0d cycles into the small error", shift_cycle));
    check(!wide_tracking, "gear_holds_at_20ps_average", "shifted with a 20 ps average error");

    $display("zq_loop_filter_tb: %0d passed, %0d failed", passed, failed);
    $finish;
  end
endmodule
