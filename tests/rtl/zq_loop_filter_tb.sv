// zq_loop_filter testbench
`timescale 1ns/1ps
module zq_loop_filter_tb;
  localparam real PERIOD    = 6.4;
  localparam int  TDC_GAIN  = 6554;
  localparam int  DCO_NORM  = 10000;
  localparam real NORM      = TDC_GAIN * DCO_NORM / 4194304.0; // fine units per LSB
  localparam int  WORD_MAX  = 64 * 32 + 31;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  always #(PERIOD / 2) clk = ~clk;

  int passed = 0;
  int failed = 0;

  task automatic check(input bit ok, input string name, input string detail);
    if (ok) begin
      passed++;
      $display("PASS %s", name);
    end else begin
      failed++;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  // Device instances, one a gear setting
  logic signed [9:0] phase_acquire = '0, phase_track = '0, phase_auto = '0, phase_wide = '0;

  `define FILTER(NAME, GEAR, PRESET, PHASE) \
    logic [63:0] NAME``_fine; logic NAME``_dith, NAME``_clamped, NAME``_tracking; \
    logic [11:0] NAME``_word; logic signed [41:0] NAME``_integral; \
    zq_loop_filter #(.FINE_PRESET(PRESET), .TDC_GAIN(TDC_GAIN), .DCO_NORM(DCO_NORM), \
                     .LSB_PS(5120), .START_GEAR(GEAR)) NAME ( \
      .clk(clk), .rst_n(rst_n), .phase(PHASE), .fine(NAME``_fine), .dith(NAME``_dith), \
      .word(NAME``_word), .clamped(NAME``_clamped), .tracking(NAME``_tracking), \
      .integral(NAME``_integral));

  `FILTER(acquire, 1, 1024, phase_acquire)
  `FILTER(track, 2, 1024, phase_track)
  `FILTER(auto_gear, 0, 1024, phase_auto)
  `FILTER(reference, 1, 1024, phase_auto)
  `FILTER(wide, 0, 1024, phase_wide)
  `FILTER(frac1, 1, 1024 + 1, 10'sd0)
  `FILTER(frac13, 1, 1024 + 13, 10'sd0)
  `FILTER(frac31, 1, 1024 + 31, 10'sd0)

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

  real expected, word_before, word_during;
  int count_before, count_edge1, count_edge2, dither_ones, shift_cycle;
  real shift_step;
  logic signed [41:0] held;
  bit ok, same;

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
    expected = 32.0 + 4 * NORM * (1.0 / 8 + 1.0 / 1024);
    check(count_edge1 == count_before && count_edge2 == $rtoi(expected), "latency_two_edges",
          $sformatf("count %0d, %0d after one edge, %0d after two (expected %0d)",
                    count_before, count_edge1, count_edge2, $rtoi(expected)));

    // Check proportional and integral gains in acquisition
    $display("zq_loop_filter_tb: acquisition gains");
    restart();
    phase_acquire = 10'sd8;
    cycles(1);
    phase_acquire = 10'sd0;
    word_during = as_word(acquire_word);
    check(near(as_units(acquire_integral), 8 * NORM / 1024.0, 1e-5), "integral_acquire_positive",
          $sformatf("integral %f, expected %f", as_units(acquire_integral), 8 * NORM / 1024.0));
    cycles(1);
    check(near(word_during - as_word(acquire_word), 8 * NORM / 8.0, 1.0 / 32), "proportional_acquire_positive",
          $sformatf("step %f, expected %f", word_during - as_word(acquire_word), 8 * NORM / 8.0));
    restart();
    phase_acquire = -10'sd5;
    cycles(1);
    phase_acquire = 10'sd0;
    word_during = as_word(acquire_word);
    check(near(as_units(acquire_integral), -5 * NORM / 1024.0, 1e-5), "integral_acquire_negative",
          $sformatf("integral %f, expected %f", as_units(acquire_integral), -5 * NORM / 1024.0));
    cycles(1);
    check(near(word_during - as_word(acquire_word), -5 * NORM / 8.0, 1.0 / 32), "proportional_acquire_negative",
          $sformatf("step %f, expected %f", word_during - as_word(acquire_word), -5 * NORM / 8.0));

    // Check proportional and integral gains in tracking
    $display("zq_loop_filter_tb: tracking gains");
    restart();
    phase_track = 10'sd8;
    cycles(1);
    phase_track = 10'sd0;
    word_during = as_word(track_word);
    check(near(as_units(track_integral), 8 * NORM / 16384.0, 1e-5), "integral_track_positive",
          $sformatf("integral %f, expected %f", as_units(track_integral), 8 * NORM / 16384.0));
    cycles(1);
    check(near(word_during - as_word(track_word), 8 * NORM * 7 / 128.0, 1.0 / 32), "proportional_track_positive",
          $sformatf("step %f, expected %f", word_during - as_word(track_word), 8 * NORM * 7 / 128.0));
    restart();
    phase_track = -10'sd20;
    cycles(100);
    expected = -20 * NORM * 100 / 16384.0;
    check(near(as_units(track_integral), expected, 1e-4), "integral_track_100_cycles",
          $sformatf("integral %f, expected %f", as_units(track_integral), expected));
    expected = 32.0 + expected - 20 * NORM * 7 / 128.0;
    check(near(as_word(track_word), expected, 1.0 / 32), "word_track_100_cycles",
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
    cycles(1);
    check(!acquire_clamped && as_word(acquire_word) < 40.0, "clamp_upper_release",
          $sformatf("clamped %b word %f one cycle after reversal", acquire_clamped, as_word(acquire_word)));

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
    cycles(1);
    check(!acquire_clamped && as_word(acquire_word) > 24.0, "clamp_lower_release",
          $sformatf("clamped %b word %f one cycle after reversal", acquire_clamped, as_word(acquire_word)));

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

    // Shift gear on a small averaged error and compare with a filter held in acquisition
    $display("zq_loop_filter_tb: gear shift");
    restart();
    phase_auto = 10'sd12;
    phase_wide = 10'sd12;
    cycles(40);
    check(!auto_gear_tracking, "gear_holds_on_large_error", "shifted while the error was 240 ps");
    same = 1'b1;
    shift_cycle = -1;
    for (int cycle = 0; cycle < 120; cycle++) begin
      phase_auto = (cycle % 2 == 0) ? 10'sd2 : -10'sd1;
      phase_wide = (cycle % 2 == 0) ? 10'sd3 : -10'sd1;
      word_before = as_word(auto_gear_word);
      cycles(1);
      if (auto_gear_tracking && shift_cycle < 0) begin
        shift_cycle = cycle;
        // The integrator takes the gain difference times the 16-sample mean (0.5 LSB here), so the word
        // differs from the acquisition word only by the gain difference times this sample's deviation.
        shift_step = (1.0 / 8 - 7.0 / 128) * (0.5 - ((cycle % 2 == 0) ? 2.0 : -1.0)) * NORM;
        check(near(as_word(auto_gear_word) - as_word(reference_word), shift_step, 1.0 / 32),
              "gear_shift_mean_handover",
              $sformatf("word %f against %f held in acquisition, expected a step of %f",
                        as_word(auto_gear_word), as_word(reference_word), shift_step));
      end
      if (shift_cycle < 0) same &= (auto_gear_word == reference_word) && (auto_gear_integral == reference_integral);
    end
    check(same, "gear_matches_acquisition_before_shift", "words differ before the shift");
    check(shift_cycle >= 16 + 32 && shift_cycle <= 16 + 32 + 4, "gear_shift_timing",
          $sformatf("shifted %0d cycles into the small error", shift_cycle));
    check(!wide_tracking, "gear_holds_at_20ps_average", "shifted with a 20 ps average error");

    $display("zq_loop_filter_tb: %0d passed, %0d failed", passed, failed);
    $finish;
  end
endmodule
