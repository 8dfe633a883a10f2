// zq_band_search
module zq_band_search #(
  parameter int WINDOW_CYCLES = 180,
  parameter int SETTLE_CYCLES = 8,
  parameter int SAMPLES       = 128,
  parameter int FIT_SAMPLES   = 16,
  parameter int FINE_PRESET   = 32 * 32
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               tap4,
  input  logic               tap4_rst_n,   // reset pin, released in the tap4 domain
  input  logic               start,
  input  logic signed [13:0] phase,        // TDC LSB, 4 fractional bits
  input  logic               saturated,
  input  logic signed [41:0] loop_norm,    // fine units per LSB, 22 fractional bits
  output logic [4:0]         coarse,
  output logic signed [11:0] fine_offset,  // Q7.5, lifts the frozen word to the top code
  output logic               div_rstn,
  output logic               busy,
  output logic               done,
  output logic               failed,
  output logic [1:0]         cause,        // 1 no drift at the found band, 2 none at either neighbour
  output logic [15:0]        count,
  output logic signed [15:0] drift,        // chosen band at the top fine code, LSB a cycle, Q8.8
  output logic signed [41:0] residual,     // fine code the chosen band needs, less the centre
  output logic signed [15:0] drift_up,     // next band up less the found band, Q8.8
  output logic signed [15:0] drift_down    // next band down less the found band, Q8.8
);
  localparam logic [11:0] TARGET = 12'(WINDOW_CYCLES * 32 / 8);
  localparam int RESTART_CYCLES  = 4;
  localparam int SKIP_CYCLES     = 4;
  localparam int MIN_SAMPLES     = 4;
  localparam int TOP_OFFSET = 64 * 32 - FINE_PRESET;
  localparam int LEVER_UNITS = 16;
  localparam int SLOW_LIMIT  = 64;   // 0.25 LSB a cycle, Q8.8
  localparam logic signed [41:0] TOP_UNITS = 42'(longint'(TOP_OFFSET) <<< 17);

  // Count tap4 in its own domain in Gray code
  logic [1:0]  tap4_reset;
  logic [11:0] tap4_binary, tap4_gray;
  always_ff @(posedge tap4 or negedge tap4_rst_n) begin
    if (!tap4_rst_n) tap4_reset <= 2'b00;
    else tap4_reset <= {tap4_reset[0], 1'b1};
  end

  always_ff @(posedge tap4 or negedge tap4_rst_n) begin
    if (!tap4_rst_n) begin
      tap4_binary <= '0;
      tap4_gray <= '0;
    end else if (tap4_reset[1]) begin
      tap4_binary <= tap4_binary + 12'd1;
      tap4_gray <= (tap4_binary + 12'd1) ^ ((tap4_binary + 12'd1) >> 1);
    end
  end

  // Bring the Gray count into the reference domain
  logic [11:0] gray_meta, gray_sync, count_now;
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= tap4_gray;
      gray_sync <= gray_meta;
    end
  end

  function automatic logic [11:0] gray_to_binary(input logic [11:0] gray);
    logic [11:0] binary;
    binary[11] = gray[11];
    for (int i = 10; i >= 0; i--) binary[i] = binary[i+1] ^ gray[i];
    return binary;
  endfunction
  assign count_now = gray_to_binary(gray_sync);

  // Divide a phase change by its number of cycles
  logic        divide_start, divide_done;
  logic [31:0] divide_numerator, divide_denominator, divide_quotient;
  /* verilator lint_off PINCONNECTEMPTY */
  zq_divide #(.WIDTH(32)) divide (
    .clk(clk), .rst_n(rst_n), .start(divide_start), .numerator(divide_numerator),
    .denominator(divide_denominator), .busy(), .done(divide_done), .quotient(divide_quotient)
  );
  /* verilator lint_on PINCONNECTEMPTY */

  typedef enum logic [3:0] {
    IDLE, SAR_SETTLE, SAR_COUNT, RESTART, SKIP, MEASURE, DIVIDE, ADVANCE, NEXT_BAND, SCALE, CHOOSE, FINISH
  } state_t;
  state_t state;

  logic [7:0]  timer;
  logic [2:0]  bit_index;
  logic [4:0]  found, trial;
  logic [11:0] count_start;
  logic [1:0]  band_index;                    // 0 found band, 1 next up, 2 next down, 3 next up 16 units lower
  logic [3:0]  band_valid;
  logic signed [15:0] band_drift [4];
  logic signed [41:0] band_residual [3];
  logic [7:0]  sample_index;
  logic [4:0]  fit_count;
  logic        seen;
  logic        negative;

  // Fit a line to the samples in the flash by least squares
  // A fitted slope averages the TDC's shaped noise, which the difference of the end samples keeps whole.
  logic signed [23:0] phase_sum;
  logic signed [31:0] moment_sum;
  logic signed [35:0] slope_numerator;
  logic [31:0]        slope_denominator;
  logic [31:0]        count_sum;
  assign count_sum         = 32'(fit_count) * 32'(fit_count - 5'd1) / 2;
  assign slope_numerator   = 36'(fit_count) * 36'(moment_sum) - 36'(count_sum) * 36'(phase_sum);
  assign slope_denominator = 32'(fit_count) * 32'(fit_count) * (32'(fit_count) * 32'(fit_count) - 32'd1) / 12;

  // Limit the quotient to the drift's range
  logic signed [15:0] drift_size;
  assign drift_size = (divide_quotient > 32'd32767) ? (negative ? -16'sd32767 : 16'sd32767)
                                                    : (negative ? -$signed(divide_quotient[15:0])
                                                                : $signed(divide_quotient[15:0]));

  // Fine code this band needs at the nominal gains, relative to the preset
  logic signed [57:0] drift_units;
  assign drift_units = 58'(drift_size) * 58'(loop_norm);

  // Measure in the order found, up, up 16 units lower, down
  logic [1:0] index_after;
  always_comb begin
    case (band_index)
      2'd0:    index_after = 2'd1;
      2'd1:    index_after = 2'd3;
      default: index_after = 2'd2;
    endcase
  end

  // Skip the band below when the two measured drifts say it runs too slow to enter the flash
  logic signed [16:0] down_guess;
  logic               skip_down;
  assign down_guess = 17'(band_drift[0]) * 17'sd2 - 17'(band_drift[1]);
  assign skip_down  = band_valid[0] && band_valid[1] && down_guess > -17'(SLOW_LIMIT);

  logic [5:0] band_of_index;
  always_comb begin
    case (band_index)
      2'd1, 2'd3: band_of_index = {1'b0, found} + 6'd1;
      2'd2:    band_of_index = {1'b0, found} - 6'd1;
      default: band_of_index = {1'b0, found};
    endcase
  end

  // Pick the band that needs the fine code nearest its centre
  logic [41:0] size0, size1, size2;
  logic        up_better, down_better;
  logic [1:0]  best;
  assign size0 = band_residual[0][41] ? 42'(-band_residual[0]) : 42'(band_residual[0]);
  assign size1 = band_residual[1][41] ? 42'(-band_residual[1]) : 42'(band_residual[1]);
  assign size2 = band_residual[2][41] ? 42'(-band_residual[2]) : 42'(band_residual[2]);
  assign up_better   = band_valid[1] && (!band_valid[0] || size1 < size0);
  assign down_better = band_valid[2] && (up_better ? size2 < size1 : (!band_valid[0] || size2 < size0));
  assign best = down_better ? 2'd2 : up_better ? 2'd1 : 2'd0;

  // Drift that the lever of 16 units makes at the band above, and a band's drift magnitude
  logic [1:0]         scale_index;
  logic signed [15:0] lever_drift;
  logic [15:0]        scale_drift;
  logic               scale_ok;
  assign lever_drift = band_drift[3] - band_drift[1];
  assign scale_ok    = band_valid[1] && band_valid[3] && lever_drift > 0;
  assign scale_drift = band_drift[scale_index][15] ? 16'(-band_drift[scale_index]) : 16'(band_drift[scale_index]);

  // Keep a trial bit while the band runs no faster than the target
  logic [11:0] window_count;
  logic        keep_bit;
  assign window_count = count_now - count_start;
  assign keep_bit     = window_count <= TARGET;
  assign trial        = found | (5'd1 << bit_index);
  assign busy  = (state != IDLE);

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      state <= IDLE;
      timer <= '0;
      bit_index <= '0;
      found <= '0;
      coarse <= '0;
      div_rstn <= 1'b1;
      done <= 1'b0;
      failed <= 1'b0;
      cause <= '0;
      count <= '0;
      count_start <= '0;
      drift <= '0;
      drift_up <= '0;
      drift_down <= '0;
      band_index <= '0;
      band_valid <= '0;
      for (int i = 0; i < 4; i++) band_drift[i] <= '0;
      for (int i = 0; i < 3; i++) band_residual[i] <= '0;
      scale_index <= '0;
      residual <= '0;
      fine_offset <= '0;
      phase_sum <= '0;
      moment_sum <= '0;
      fit_count <= '0;
      sample_index <= '0;
      seen <= 1'b0;
      negative <= 1'b0;
      divide_start <= 1'b0;
      divide_numerator <= '0;
      divide_denominator <= '0;
    end else begin
      done <= 1'b0;
      divide_start <= 1'b0;
      case (state)
        IDLE: if (start) begin
          found <= '0;
          bit_index <= 3'd4;
          coarse <= 5'd16;
          failed <= 1'b0;
          cause <= '0;
          band_valid <= '0;
          timer <= '0;
          state <= SAR_SETTLE;
        end

        // Try each bit from the top, keeping it while the count is not above the target
        SAR_SETTLE: begin
          timer <= timer + 8'd1;
          if (timer == 8'(SETTLE_CYCLES - 1)) begin
            count_start <= count_now;
            timer <= '0;
            state <= SAR_COUNT;
          end
        end

        SAR_COUNT: begin
          timer <= timer + 8'd1;
          if (timer == 8'(WINDOW_CYCLES - 1)) begin
            count <= 16'(window_count);
            if (keep_bit) found <= trial;
            timer <= '0;
            if (bit_index == 3'd0) begin
              band_index <= 2'd0;
              state <= NEXT_BAND;
            end else begin
              bit_index <= bit_index - 3'd1;
              coarse <= (keep_bit ? trial : found) | (5'd1 << (bit_index - 3'd1));
              state <= SAR_SETTLE;
            end
          end
        end

        // Measure the drift at the found band and both neighbours with the fine code frozen at its top
        // A restart puts the first interval above the flash, so every band must run fast to enter it.
        NEXT_BAND: begin
          if (band_of_index > 6'd31 || (band_index == 2'd2 && skip_down)) begin
            band_valid[band_index] <= 1'b0;
            state <= ADVANCE;
          end else begin
            coarse <= band_of_index[4:0];
            fine_offset <= (band_index == 2'd3) ? 12'(TOP_OFFSET - LEVER_UNITS * 32) : 12'(TOP_OFFSET);
            div_rstn <= 1'b0;
            timer <= '0;
            state <= RESTART;
          end
        end

        RESTART: begin
          timer <= timer + 8'd1;
          if (timer == 8'(RESTART_CYCLES - 1)) begin
            div_rstn <= 1'b1;
            timer <= '0;
            state <= SKIP;
          end
        end

        SKIP: begin
          timer <= timer + 8'd1;
          if (timer == 8'(SKIP_CYCLES - 1)) begin
            seen <= 1'b0;
            fit_count <= '0;
            phase_sum <= '0;
            moment_sum <= '0;
            sample_index <= '0;
            state <= MEASURE;
          end
        end

        // Fit the first run of samples inside the flash, up to 16 of them
        MEASURE: begin
          sample_index <= sample_index + 8'd1;
          if (!saturated) begin
            seen <= 1'b1;
            fit_count <= fit_count + 5'd1;
            phase_sum <= phase_sum + 24'(phase);
            moment_sum <= moment_sum + 32'(fit_count) * 32'(phase);
          end
          if ((seen && saturated) || fit_count == 5'(FIT_SAMPLES - 1) && !saturated
              || sample_index == 8'(SAMPLES - 1)) begin
            state <= DIVIDE;
            timer <= '0;
          end
        end

        DIVIDE: begin
          if (timer == 8'd0) begin
            timer <= 8'd1;
            if (fit_count < 5'(MIN_SAMPLES)) begin
              band_valid[band_index] <= 1'b0;
              state <= ADVANCE;
            end else begin
              // The slope has 4 fractional bits, and 4 more make it Q8.8
              negative <= slope_numerator < 0;
              divide_numerator <= 32'((slope_numerator < 0 ? -slope_numerator : slope_numerator) <<< 4);
              divide_denominator <= slope_denominator;
              divide_start <= 1'b1;
            end
          end else if (timer == 8'd1 && divide_done) begin
            band_drift[band_index] <= drift_size;
            timer <= 8'd2;
          end else if (timer == 8'd2) begin
            band_valid[band_index] <= 1'b1;
            if (band_index != 2'd3) band_residual[band_index] <= TOP_UNITS + 42'(drift_units >>> 8);
            state <= ADVANCE;
          end
        end

        // Go on to the next band, or rescale after the band below
        ADVANCE: begin
          band_index <= index_after;
          timer <= '0;
          scale_index <= '0;
          if (band_index == 2'd2) state <= SCALE;
          else state <= NEXT_BAND;
        end

        // Rescale each residual by the drift that 16 fine units make at the band above
        // The nominal gains can be 40 % off before the normalizations, and the top code's lever of 32
        // units would carry that error into the preload.
        SCALE: begin
          if (!scale_ok || scale_index == 2'd3) begin
            state <= CHOOSE;
          end else if (timer == 8'd0) begin
            timer <= 8'd1;
            if (!band_valid[scale_index]) begin
              scale_index <= scale_index + 2'd1;
              timer <= '0;
            end else begin
              negative <= band_drift[scale_index][15];
              divide_numerator <= 32'(scale_drift) * 32'(LEVER_UNITS * 32);
              divide_denominator <= 32'(lever_drift);
              divide_start <= 1'b1;
            end
          end else if (divide_done) begin
            band_residual[scale_index] <= negative ? TOP_UNITS - (42'(divide_quotient) <<< 17)
                                                   : TOP_UNITS + (42'(divide_quotient) <<< 17);
            scale_index <= scale_index + 2'd1;
            timer <= '0;
          end
        end

        // Keep the nearest band and the drift steps to both neighbours
        CHOOSE: begin
          fine_offset <= '0;
          if (!band_valid[0]) begin
            failed <= 1'b1;
            cause <= 2'd1;
          end else if (band_valid[2:1] == 2'b00) begin
            failed <= 1'b1;
            cause <= 2'd2;
          end else begin
            coarse <= (best == 2'd1) ? found + 5'd1 : (best == 2'd2) ? found - 5'd1 : found;
            drift <= band_drift[best];
            residual <= band_residual[best];
            // A missing neighbour borrows the other's step with the sign turned
            drift_up <= band_valid[1] ? band_drift[1] - band_drift[0] : band_drift[0] - band_drift[2];
            drift_down <= band_valid[2] ? band_drift[2] - band_drift[0] : band_drift[0] - band_drift[1];
          end
          state <= FINISH;
        end

        FINISH: begin
          done <= 1'b1;
          state <= IDLE;
        end

        default: state <= IDLE;
      endcase
    end
  end
endmodule
