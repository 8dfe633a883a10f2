// zq_loop_filter
module zq_loop_filter #(
  parameter int FINE_PRESET = 32 * 32, // tuning word at reset, Q7.5 fine units
  parameter int START_GEAR  = 0        // 0 acquisition then shift, 1 acquisition only, 2 tracking only
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic signed [13:0] phase,         // TDC LSB, 4 fractional bits
  input  logic signed [41:0] loop_norm,     // fine units per LSB, 22 fractional bits
  input  logic [15:0]        lsb_ps,        // Q8.8
  input  logic [7:0]         window_ps,
  input  logic [5:0]         shift_cycles,
  input  logic               lambda_half,
  input  logic               run,
  input  logic signed [11:0] word_offset,   // Q7.5, added while the word is frozen
  input  logic               hold_acquire,
  input  logic               preload,
  input  logic signed [41:0] preload_value,
  input  logic               band_rule,
  input  logic               band_can_up,
  input  logic               band_can_down,
  input  logic signed [41:0] step_up,
  input  logic signed [41:0] step_down,
  output logic               band_up,
  output logic               band_down,
  output logic [63:0]        fine,
  output logic               dith,
  output logic [11:0]        word,
  output logic               clamped,
  output logic               tracking,
  output logic               settled,
  output logic signed [41:0] integral
);
  localparam int FRACTION    = 22;
  localparam int WIDTH       = 42;
  localparam int WORD_MAX    = 64 * 32 + 31;
  localparam int EDGE_UNITS  = 4;
  localparam int RULE_CYCLES = 64;

  localparam logic signed [WIDTH-1:0] PRESET = WIDTH'(longint'(FINE_PRESET) <<< (FRACTION - 5));

  logic       acquire_forced;
  logic [6:0] band_hold;

  // Scale the phase error to fine units
  logic signed [WIDTH-1:0] error;
  assign error = (WIDTH'(phase) * loop_norm) >>> 4;

  // Low-pass the proportional path
  // Acquisition keeps lambda 1/4 whatever the register says, because 1/2 there delays lock by about 3 us.
  logic signed [WIDTH-1:0] smooth, smooth_next, smooth_step;
  logic                    half_now;
  assign half_now    = lambda_half && tracking && !acquire_forced;
  assign smooth_step = error - smooth;
  assign smooth_next = smooth + (half_now ? (smooth_step >>> 1) : (smooth_step >>> 2));

  // Apply alpha and rho of both gears
  function automatic logic signed [WIDTH-1:0] alpha_track(input logic signed [WIDTH-1:0] value);
    return ((value <<< 4) + (value <<< 3) + value) >>> 9;
  endfunction

  logic signed [WIDTH-1:0] prop_acquire, prop_track, step_acquire, step_track;
  assign prop_acquire = smooth_next >>> 3;
  assign prop_track   = alpha_track(smooth_next);
  assign step_acquire = error >>> 10;
  assign step_track   = error >>> 14;

  // Average the last 16 phase samples
  logic signed [17:0] sum16;
  logic               average_full, in_window;
  zq_phase_average average (
    .clk(clk), .rst_n(rst_n), .clear(1'b0), .phase(phase), .lsb_ps(lsb_ps), .window_ps(window_ps),
    .sum(sum16), .full(average_full), .in_window(in_window)
  );

  logic [5:0] in_window_cycles;
  assign settled = (in_window_cycles == shift_cycles);

  // Shift gear on a small averaged error
  logic shift_now;
  assign acquire_forced = hold_acquire || (band_hold != 0);
  assign shift_now = (START_GEAR == 0) && run && !tracking && !acquire_forced && settled;

  // Hand the integrator (alpha_acq - alpha_track) times the 16-sample average of the error
  // The low-passed error of a single cycle carries the TDC's idle tone, several fine units at the lock
  // point, and a copy of it in the integrator held the phase 8 ps off for the tracking zero's 800 cycles.
  // The word then moves at the shift by no more than the proportional path moves it in any cycle.
  logic signed [WIDTH-1:0] average_error, handover;
  assign average_error = (WIDTH'(sum16) * loop_norm) >>> 8;
  assign handover = (average_error >>> 3) - alpha_track(average_error);

  // Watch for a word held near either clamp
  logic       near_high, near_low;
  logic [6:0] near_cycles;
  logic       move_up, move_down;
  assign near_high = word >= 12'(WORD_MAX - EDGE_UNITS * 32);
  assign near_low  = word <= 12'(EDGE_UNITS * 32);
  assign move_up   = band_rule && run && near_high && band_can_up && (near_cycles == 7'(RULE_CYCLES - 1));
  assign move_down = band_rule && run && near_low && band_can_down && (near_cycles == 7'(RULE_CYCLES - 1));

  logic signed [WIDTH-1:0] prop, step, band_shift, integral_next, sum;
  always_comb begin
    if (shift_now) begin
      prop = prop_track;
      step = step_acquire + handover;
    end else if (tracking && !acquire_forced) begin
      prop = prop_track;
      step = step_track;
    end else begin
      prop = prop_acquire;
      step = step_acquire;
    end
    band_shift = move_up ? -step_up : move_down ? step_down : '0;
    integral_next = integral + step + band_shift;
    sum = PRESET + integral_next + prop;
  end

  // Round to 5 fractional bits and clamp
  logic signed [WIDTH-1:0] rounded, frozen;
  logic                    above, below, frozen_above, frozen_below;
  assign rounded = (sum + (WIDTH'(1) <<< (FRACTION - 6))) >>> (FRACTION - 5);
  assign above = rounded > WIDTH'(WORD_MAX);
  assign below = rounded < 0;

  // Freeze at the integrator alone
  // The proportional term carries the TDC's shaped noise, about a fine unit at the nominal gains, and a
  // frozen copy of it would drift the phase by a picosecond a cycle through the normalizations.
  logic signed [WIDTH-1:0] held_word;
  assign held_word    = (PRESET + integral + (WIDTH'(1) <<< (FRACTION - 6))) >>> (FRACTION - 5);
  assign frozen       = held_word + WIDTH'(word_offset);
  assign frozen_above = frozen > WIDTH'(WORD_MAX);
  assign frozen_below = frozen < 0;

  logic signed [WIDTH-1:0] preload_word;
  logic                    preload_above, preload_below;
  assign preload_word  = (PRESET + preload_value + (WIDTH'(1) <<< (FRACTION - 6))) >>> (FRACTION - 5);
  assign preload_above = preload_word > WIDTH'(WORD_MAX);
  assign preload_below = preload_word < 0;

  // Register the word at stage +2, two cycles after the conversion's edge
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      smooth <= '0;
      integral <= '0;
      word <= 12'(FINE_PRESET);
      clamped <= 1'b0;
      tracking <= (START_GEAR == 2);
      in_window_cycles <= '0;
      near_cycles <= '0;
      band_hold <= '0;
      band_up <= 1'b0;
      band_down <= 1'b0;
    end else begin
      band_up <= move_up;
      band_down <= move_down;

      if (preload) begin
        smooth <= '0;
        integral <= preload_value;
      end else if (run) begin
        smooth <= smooth_next;
        // Hold the integrator at a clamp to avoid wind-up
        if (!((above && step > 0) || (below && step < 0)) || band_shift != 0) integral <= integral_next;
      end

      // Load a preload's word at once, so no word between the frozen one and it reaches the DCO
      if (preload) begin
        word <= preload_above ? 12'(WORD_MAX) : preload_below ? 12'd0 : preload_word[11:0];
        clamped <= preload_above || preload_below;
      end else if (run) begin
        word <= above ? 12'(WORD_MAX) : below ? 12'd0 : rounded[11:0];
        clamped <= above || below;
      end else begin
        word <= frozen_above ? 12'(WORD_MAX) : frozen_below ? 12'd0 : frozen[11:0];
        clamped <= frozen_above || frozen_below;
      end

      if (!in_window || !run) in_window_cycles <= '0;
      else if (!settled) in_window_cycles <= in_window_cycles + 6'd1;

      if (shift_now) tracking <= 1'b1;
      else if (acquire_forced && START_GEAR != 2) tracking <= 1'b0;

      if (move_up || move_down) band_hold <= 7'(RULE_CYCLES);
      else if (band_hold != 0) band_hold <= band_hold - 7'd1;

      if (!run || move_up || move_down || !(near_high || near_low)) near_cycles <= '0;
      else if (near_cycles != 7'(RULE_CYCLES - 1)) near_cycles <= near_cycles + 7'd1;
    end
  end

  // Dither the fractional bits, first order
  logic [5:0] dither_sum;
  logic [4:0] dither_residue;
  assign dither_sum = {1'b0, dither_residue} + {1'b0, word[4:0]};

  // Register the DCO bits at stage +3, three cycles after the conversion's edge
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      for (int i = 0; i < 64; i++) fine[i] <= (i < (FINE_PRESET >> 5));
      dith <= 1'b0;
      dither_residue <= '0;
    end else begin
      for (int i = 0; i < 64; i++) fine[i] <= (7'(i) < word[11:5]);
      dith <= dither_sum[5];
      dither_residue <= dither_sum[4:0];
    end
  end

  /* verilator lint_off UNUSEDSIGNAL */
  logic unused;
  assign unused = average_full;
  /* verilator lint_on UNUSEDSIGNAL */
endmodule
