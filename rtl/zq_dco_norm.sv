// zq_dco_norm
module zq_dco_norm #(
  parameter int DCO_NORM     = 10000,  // nominal fref per fine unit, Q10.6
  parameter int CODE_LATENCY = 4       // offset register to the decoded phase change it causes
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               start,
  input  logic signed [13:0] phase,       // TDC LSB, 4 fractional bits
  input  logic               saturated,
  input  logic [15:0]        tdc_gain,    // Q0.16
  input  logic signed [41:0] loop_norm,   // fine units per LSB, 22 fractional bits
  input  logic signed [15:0] drift_up,    // LSB a cycle, Q8.8
  input  logic signed [15:0] drift_down,
  output logic signed [11:0] offset,      // Q7.5
  output logic               sel,
  output logic               busy,
  output logic               done,
  output logic               failed,
  output logic               norm_load,
  output logic [15:0]        norm_value,
  output logic signed [41:0] step_up,     // fine units, 22 fractional bits
  output logic signed [41:0] step_down
);
  localparam int BLOCK  = 8;
  localparam int BLOCKS = 32;            // ABBA BAAB four times
  localparam int UNITS  = 8;

  typedef enum logic [2:0] {IDLE, STEPPING, FLUSH, DIVIDE, SCALE, FINISH} state_t;
  state_t state;

  logic [7:0] cycle;
  logic [2:0] block;
  assign block = cycle[5:3];

  // Step the word up in A blocks and down in B blocks, and delay the pattern to the phase it moves
  logic pattern_b, pattern_on;
  assign pattern_b  = block[0] ^ block[1] ^ block[2];
  assign pattern_on = (state == STEPPING);

  logic [CODE_LATENCY:0] b_delay, on_delay;
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      b_delay <= '0;
      on_delay <= '0;
    end else begin
      b_delay <= {b_delay[CODE_LATENCY-1:0], pattern_b};
      on_delay <= {on_delay[CODE_LATENCY-1:0], pattern_on};
    end
  end

  // Correlate the phase with the triangle the steps trace
  // The ABBA BAAB order makes the triangle orthogonal to a constant and to a linear drift, and the
  // correlation averages the shaped TDC noise where differences of samples would not.
  logic signed [5:0]  shape, shape_now;
  logic signed [31:0] correlation;
  logic [19:0]        energy;
  assign shape_now = !on_delay[CODE_LATENCY] ? shape : b_delay[CODE_LATENCY] ? shape - 6'sd1 : shape + 6'sd1;

  // Divide the scaled energy by the correlation in UI
  logic        divide_start, divide_done;
  logic [47:0] divide_numerator, divide_denominator, divide_quotient;
  /* verilator lint_off PINCONNECTEMPTY */
  zq_divide #(.WIDTH(48)) divide (
    .clk(clk), .rst_n(rst_n), .start(divide_start), .numerator(divide_numerator),
    .denominator(divide_denominator), .busy(), .done(divide_done), .quotient(divide_quotient)
  );
  /* verilator lint_on PINCONNECTEMPTY */

  logic               bad_sample;
  logic [7:0]         timer;
  logic signed [31:0] response;
  assign response = -correlation;

  // Scale the drift steps by both gains
  logic signed [57:0] up_product, down_product;
  assign up_product   = 58'(drift_up) * 58'(loop_norm);
  assign down_product = 58'(drift_down) * 58'(loop_norm);

  assign busy = (state != IDLE);

  // Measure on the ck180 edge, 200 ps up, so the triangle of 82 ps either way stays inside the flash
  assign sel = (state == STEPPING) || (state == FLUSH);

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      state <= IDLE;
      cycle <= '0;
      timer <= '0;
      offset <= '0;
      shape <= '0;
      correlation <= '0;
      energy <= '0;
      bad_sample <= 1'b0;
      done <= 1'b0;
      failed <= 1'b0;
      norm_load <= 1'b0;
      norm_value <= 16'(DCO_NORM);
      step_up <= '0;
      step_down <= '0;
      divide_start <= 1'b0;
      divide_numerator <= '0;
      divide_denominator <= '0;
    end else begin
      done <= 1'b0;
      norm_load <= 1'b0;
      divide_start <= 1'b0;

      // Accumulate while the pattern reaches the phase
      if (on_delay[CODE_LATENCY] || shape != 0) begin
        shape <= shape_now;
        correlation <= correlation + 32'(shape_now) * 32'(phase);
        energy <= energy + 20'(32'(shape_now) * 32'(shape_now));
        if (saturated) bad_sample <= 1'b1;
      end

      case (state)
        IDLE: if (start) begin
          cycle <= '0;
          shape <= '0;
          correlation <= '0;
          energy <= '0;
          bad_sample <= 1'b0;
          failed <= 1'b0;
          state <= STEPPING;
        end

        STEPPING: begin
          offset <= pattern_b ? -12'(UNITS * 32) : 12'(UNITS * 32);
          cycle <= cycle + 8'd1;
          if (cycle == 8'(BLOCK * BLOCKS - 1)) begin
            timer <= '0;
            state <= FLUSH;
          end
        end

        // Divide 2^29 times the energy by the response in UI to get fref per unit in Q10.6
        FLUSH: begin
          offset <= '0;
          timer <= timer + 8'd1;
          if (timer == 8'(CODE_LATENCY + 1)) begin
            if (response <= 0 || bad_sample) begin
              failed <= 1'b1;
              state <= FINISH;
            end else begin
              divide_numerator <= 48'(energy) << 29;
              divide_denominator <= 48'(response) * 48'(tdc_gain);
              divide_start <= 1'b1;
              state <= DIVIDE;
            end
          end
        end

        DIVIDE: if (divide_done) begin
          if (divide_quotient < 48'(DCO_NORM / 2) || divide_quotient > 48'(DCO_NORM * 2)) begin
            failed <= 1'b1;
            state <= FINISH;
          end else begin
            norm_value <= divide_quotient[15:0];
            norm_load <= 1'b1;
            timer <= '0;
            state <= SCALE;
          end
        end

        // Wait for the new gain to reach loop_norm, then scale the steps
        // A band up runs faster, so its drift difference is negative and the step comes out positive.
        SCALE: begin
          timer <= timer + 8'd1;
          if (timer == 8'd2) begin
            step_up <= 42'(-(up_product >>> 8));
            step_down <= 42'(down_product >>> 8);
            state <= FINISH;
          end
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
