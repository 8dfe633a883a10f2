// zq_tdc_norm
module zq_tdc_norm #(
  parameter int TDC_GAIN    = 11567,  // nominal UI per LSB, Q0.16
  parameter int SEL_LATENCY = 2       // sel register to the decoded sample of that edge
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               start,
  input  logic               track,
  input  logic signed [13:0] phase,       // TDC LSB, 4 fractional bits
  input  logic               saturated,
  input  logic [15:0]        gain,
  output logic               sel,
  output logic               keep_out,
  output logic signed [13:0] probe_offset,
  output logic               busy,
  output logic               done,
  output logic               failed,
  output logic               gain_load,
  output logic [15:0]        gain_value
);
  localparam int BLOCK        = 16;
  localparam int BLOCKS       = 8;                  // ABBA twice
  localparam int GUARD        = 2;
  localparam int USED         = (BLOCK - 2 * GUARD) * BLOCKS / 2;
  localparam int TRACK_PERIOD = 32;
  localparam int TRACK_SHIFT  = 10;
  localparam logic [31:0] NUMERATOR = 32'(65536 * USED * 16);

  // Alternate the edges in ABBA blocks and delay the pattern to the decoded samples
  logic [7:0] cycle;
  logic       running, flushing;
  logic [3:0] position;
  logic [1:0] block;
  assign position = cycle[3:0];
  assign block    = cycle[5:4];

  logic [SEL_LATENCY:0] sel_delay, use_delay, probe_delay;
  logic                 sample_b, sample_used, sample_probe;
  assign sample_b     = sel_delay[SEL_LATENCY];
  assign sample_used  = use_delay[SEL_LATENCY];
  assign sample_probe = probe_delay[SEL_LATENCY];

  logic pattern_sel, pattern_use;
  assign pattern_sel = running && (block[0] ^ block[1]);
  assign pattern_use = running && (position >= 4'(GUARD)) && (position < 4'(BLOCK - GUARD));

  // Divide the fixed numerator by the summed step
  logic        divide_start, divide_done;
  logic [31:0] divide_denominator, divide_quotient;
  /* verilator lint_off PINCONNECTEMPTY */
  zq_divide #(.WIDTH(32)) divide (
    .clk(clk), .rst_n(rst_n), .start(divide_start), .numerator(NUMERATOR),
    .denominator(divide_denominator), .busy(), .done(divide_done), .quotient(divide_quotient)
  );
  /* verilator lint_on PINCONNECTEMPTY */

  logic signed [23:0] sum;
  logic               bad_sample, dividing;

  // Probe the ck180 edge now and then in tracking
  // The step is the sum of the probe and the seven samples after it, less the mean of the eight samples
  // before it and the eight after those, so a linear drift drops out. The probe also moves the fine stage's
  // carried error, and a step taken from its two neighbours alone tracked the gain 3.8 % low.
  localparam int PROBE_WINDOW = 8;
  logic [6:0]         probe_timer;
  logic               probe_sel, probe_good;
  logic [4:0]         probe_count;
  logic signed [13:0] recent [PROBE_WINDOW];
  logic signed [17:0] recent_sum, probe_before, probe_after, probe_later;
  logic signed [19:0] probe_double;
  logic signed [37:0] probe_error;
  logic signed [17:0] probe_change;
  // Spread the probes over 32 to 39 cycles with an LFSR, since a fixed period always lands on the
  // same phase of the TDC's idle pattern and biases the gain.
  logic [6:0] probe_lfsr;
  logic [6:0] probe_period;
  assign probe_period = 7'(TRACK_PERIOD - 1) + {4'd0, probe_lfsr[2:0]};
  assign probe_sel    = track && !busy && (probe_timer == probe_period);
  assign probe_double = 20'(2 * probe_after) - 20'(probe_before) - 20'(probe_later) - 20'(phase);
  assign probe_error  = ((38'(probe_double) * $signed({22'd0, gain})) >>> 5) - 38'sd65536;
  assign probe_change = 18'(probe_error >>> TRACK_SHIFT);

  // Keep the ck180 step at the present gain for the loop, 2^20 / gain in sixteenths of an LSB
  localparam logic [23:0] STEP_NUMERATOR = 24'(1 << 20);
  localparam int          STEP_RESET     = ((1 << 20) + TDC_GAIN / 2) / TDC_GAIN;
  logic        step_start, step_busy, step_done;
  logic [15:0] step_gain;
  logic [23:0] step_quotient;
  zq_divide #(.WIDTH(24)) step_divide (
    .clk(clk), .rst_n(rst_n), .start(step_start), .numerator(STEP_NUMERATOR + 24'(gain >> 1)),
    .denominator({8'd0, gain}), .busy(step_busy), .done(step_done), .quotient(step_quotient)
  );
  assign step_start = !step_busy && !step_done && (gain != step_gain) && (gain != 16'd0);

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      step_gain <= 16'(TDC_GAIN);
      probe_offset <= 14'(STEP_RESET);
    end else begin
      if (step_start) step_gain <= gain;
      if (step_done) probe_offset <= (step_quotient > 24'd8191) ? 14'sd8191 : 14'(step_quotient);
    end
  end

  assign busy     = running || flushing || dividing;
  assign keep_out = sample_probe;

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      cycle <= '0;
      running <= 1'b0;
      flushing <= 1'b0;
      dividing <= 1'b0;
      sel <= 1'b0;
      sel_delay <= '0;
      use_delay <= '0;
      probe_delay <= '0;
      sum <= '0;
      bad_sample <= 1'b0;
      done <= 1'b0;
      failed <= 1'b0;
      gain_load <= 1'b0;
      gain_value <= 16'(TDC_GAIN);
      divide_start <= 1'b0;
      divide_denominator <= '0;
      probe_timer <= '0;
      probe_lfsr <= 7'h5b;
      probe_good <= 1'b0;
      probe_count <= '0;
      recent_sum <= '0;
      for (int i = 0; i < PROBE_WINDOW; i++) recent[i] <= '0;
      probe_before <= '0;
      probe_after <= '0;
      probe_later <= '0;
    end else begin
      done <= 1'b0;
      gain_load <= 1'b0;
      divide_start <= 1'b0;

      sel <= pattern_sel || probe_sel;
      sel_delay <= {sel_delay[SEL_LATENCY-1:0], pattern_sel || probe_sel};
      use_delay <= {use_delay[SEL_LATENCY-1:0], pattern_use};
      probe_delay <= {probe_delay[SEL_LATENCY-1:0], probe_sel};

      if (start && !busy) begin
        cycle <= '0;
        running <= 1'b1;
        sum <= '0;
        bad_sample <= 1'b0;
        failed <= 1'b0;
      end else if (running) begin
        cycle <= cycle + 8'd1;
        if (cycle == 8'(BLOCK * BLOCKS - 1)) begin
          running <= 1'b0;
          flushing <= 1'b1;
          cycle <= '0;
        end
      end else if (flushing) begin
        cycle <= cycle + 8'd1;
        if (cycle == 8'(SEL_LATENCY + 1)) begin
          flushing <= 1'b0;
          // Fail on a step that is not positive or on a saturated sample
          if (sum <= 0 || bad_sample) begin
            failed <= 1'b1;
            done <= 1'b1;
          end else begin
            divide_denominator <= 32'(sum);
            divide_start <= 1'b1;
            dividing <= 1'b1;
          end
        end
      end else if (dividing && divide_done) begin
        dividing <= 1'b0;
        done <= 1'b1;
        if (divide_quotient < 32'(TDC_GAIN / 2) || divide_quotient > 32'(TDC_GAIN * 2)) begin
          failed <= 1'b1;
        end else begin
          gain_value <= divide_quotient[15:0];
          gain_load <= 1'b1;
        end
      end

      // Sum B less A over the used samples
      if (sample_used) begin
        sum <= sample_b ? sum + 24'(phase) : sum - 24'(phase);
        if (saturated) bad_sample <= 1'b1;
      end

      // Track the gain from single ck180 samples
      if (!track || busy || probe_sel) probe_timer <= '0;
      else probe_timer <= probe_timer + 7'd1;
      if (probe_sel) probe_lfsr <= {probe_lfsr[5:0], probe_lfsr[6] ^ probe_lfsr[5]};

      // Sum the window before and after each probe
      recent_sum <= recent_sum + 18'(phase) - 18'(recent[PROBE_WINDOW-1]);
      recent[0] <= phase;
      for (int i = 1; i < PROBE_WINDOW; i++) recent[i] <= recent[i-1];
      if (sample_probe) begin
        probe_before <= recent_sum;
        probe_after <= 18'(phase);
        probe_later <= '0;
        probe_good <= !saturated;
        probe_count <= 5'd1;
      end else if (probe_count == 5'(2 * PROBE_WINDOW - 1)) begin
        probe_count <= '0;
        if (probe_good && !saturated && track) begin
          gain_value <= 16'($signed({2'b0, gain}) - probe_change);
          gain_load <= 1'b1;
        end
      end else if (probe_count != 0) begin
        if (probe_count < 5'(PROBE_WINDOW)) probe_after <= probe_after + 18'(phase);
        else probe_later <= probe_later + 18'(phase);
        probe_good <= probe_good && !saturated;
        probe_count <= probe_count + 5'd1;
      end
    end
  end
endmodule
