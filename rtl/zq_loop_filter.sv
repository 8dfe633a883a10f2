// zq_loop_filter
module zq_loop_filter #(
  parameter int FINE_PRESET = 32 * 32, // tuning word at reset, Q7.5 fine units
  parameter int TDC_GAIN    = 6554,    // UI per TDC LSB, Q0.16
  parameter int DCO_NORM    = 10000,   // fref per fine unit, signed Q10.6
  parameter int LSB_PS      = 5120,    // TDC LSB in ps, Q8.8
  parameter int START_GEAR  = 0        // 0 acquisition then shift, 1 acquisition only, 2 tracking only
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic signed [9:0]  phase,
  output logic [63:0]        fine,
  output logic               dith,
  output logic [11:0]        word,
  output logic               clamped,
  output logic               tracking,
  output logic signed [41:0] integral
);
  localparam int FRACTION  = 22;
  localparam int WIDTH     = 42;
  localparam int WORD_MAX  = 64 * 32 + 31;
  localparam int WINDOW_PS = 15;

  // Scale the phase error to fine units with 22 fractional bits
  localparam logic signed [WIDTH-1:0] LOOP_NORM = WIDTH'(longint'(TDC_GAIN) * longint'(DCO_NORM));
  localparam logic signed [WIDTH-1:0] PRESET    = WIDTH'(longint'(FINE_PRESET) <<< (FRACTION - 5));
  localparam logic [31:0] WINDOW_LIMIT          = 32'(WINDOW_PS * 16 * 256);

  logic signed [WIDTH-1:0] error;
  assign error = WIDTH'(phase) * LOOP_NORM;

  // Apply alpha and rho of both gears
  logic signed [WIDTH-1:0] prop_acquire, prop_track, step_acquire, step_track;
  assign prop_acquire = error >>> 3;
  assign prop_track   = ((error <<< 3) - error) >>> 7;
  assign step_acquire = error >>> 10;
  assign step_track   = error >>> 14;

  // Average the last 16 phase samples
  logic signed [9:0]  history [16];
  logic signed [13:0] sum16;
  logic [4:0]         filled;
  logic [5:0]         in_window_cycles;
  logic [13:0]        sum16_magnitude;
  logic               in_window;

  assign sum16_magnitude = sum16[13] ? 14'(-sum16) : sum16;
  assign in_window = (filled == 5'd16) && (32'(sum16_magnitude) * 32'(LSB_PS) <= WINDOW_LIMIT);

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      for (int i = 0; i < 16; i++) history[i] <= '0;
      sum16 <= '0;
      filled <= '0;
      in_window_cycles <= '0;
    end else begin
      for (int i = 15; i > 0; i--) history[i] <= history[i-1];
      history[0] <= phase;
      sum16 <= sum16 + 14'(phase) - 14'(history[15]);
      if (filled != 5'd16) filled <= filled + 5'd1;
      if (!in_window) in_window_cycles <= '0;
      else if (in_window_cycles != 6'd32) in_window_cycles <= in_window_cycles + 6'd1;
    end
  end

  // Shift gear on a small averaged error
  // In the shift cycle the integrator also takes (alpha_acq - alpha_track) times the 16-sample mean
  // error, so the word does not step. A single sample carries the TDC's shaped noise of a whole LSB,
  // which would stay in the tracking integrator for about 900 cycles.
  logic shift_now;
  assign shift_now = (START_GEAR == 0) && !tracking && (in_window_cycles == 6'd32);

  logic signed [WIDTH-1:0] mean_error, handover;
  assign mean_error = (WIDTH'(sum16) * LOOP_NORM) >>> 4;
  assign handover   = (mean_error >>> 3) - (((mean_error <<< 3) - mean_error) >>> 7);

  logic signed [WIDTH-1:0] prop, step, integral_next, sum;
  always_comb begin
    if (shift_now) begin
      prop = prop_track;
      step = step_acquire + handover;
    end else if (tracking) begin
      prop = prop_track;
      step = step_track;
    end else begin
      prop = prop_acquire;
      step = step_acquire;
    end
    integral_next = integral + step;
    sum = PRESET + integral_next + prop;
  end

  // Round to 5 fractional bits and clamp
  logic signed [WIDTH-1:0] rounded;
  logic                    above, below;
  assign rounded = (sum + (WIDTH'(1) <<< (FRACTION - 6))) >>> (FRACTION - 5);
  assign above = rounded > WIDTH'(WORD_MAX);
  assign below = rounded < 0;

  // Register the word at stage +2, two cycles after the conversion's edge
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      integral <= '0;
      word <= 12'(FINE_PRESET);
      clamped <= 1'b0;
      tracking <= (START_GEAR == 2);
    end else begin
      // Hold the integrator at a clamp to avoid wind-up
      if (!((above && step > 0) || (below && step < 0))) integral <= integral_next;
      word <= above ? 12'(WORD_MAX) : below ? 12'd0 : rounded[11:0];
      clamped <= above || below;
      if (shift_now) tracking <= 1'b1;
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
endmodule
