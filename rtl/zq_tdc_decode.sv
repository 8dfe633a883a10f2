// zq_tdc_decode
module zq_tdc_decode #(parameter int LOCK_CODE = 0) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic [15:0]       therm,
  input  logic [1:0]        q_a,
  input  logic [1:0]        q_b,
  input  logic [15:0][7:0]  correction,
  output logic signed [9:0]  phase,
  output logic signed [13:0] phase_fine,
  output logic              saturated
);
  // Count the taps passed; a count ignores bubbles in the thermometer
  logic [4:0] count;
  always_comb begin
    count = '0;
    for (int i = 0; i < 16; i++) count = count + 5'(therm[i]);
  end

  // The idle channel shows 2'b10, which is never a code
  localparam logic [1:0] IDLE = 2'b10;
  logic a_valid, b_valid;
  assign a_valid = (q_a != IDLE);
  assign b_valid = (q_b != IDLE);

  // Follow the channel that holds a code, and alternate when neither or both do
  logic last_b;
  logic use_b;
  always_comb begin
    if (a_valid != b_valid) use_b = b_valid;
    else use_b = ~last_b;
  end

  always_ff @(posedge clk) begin
    if (!rst_n) last_b <= 1'b0;
    else last_b <= use_b;
  end

  // Thermometer fine code to -1, 0, +1; an idle code reads as 0
  logic [1:0] code;
  logic signed [2:0] fine;
  assign code = use_b ? q_b : q_a;
  always_comb begin
    case (code)
      2'b00:   fine = -3'sd1;
      2'b11:   fine = 3'sd1;
      default: fine = 3'sd0;
    endcase
  end

  // Word in half taps: two per flash tap, minus one for the residue offset, two per fine step
  logic signed [9:0] word;
  assign word = 10'sd2 * $signed({5'd0, count}) - 10'sd1 + 10'sd2 * 10'(fine) - 10'(LOCK_CODE);

  // Add the flash correction of this count, in sixteenths of an LSB
  // A full flash has no entry of its own, since that conversion is saturated anyway.
  logic signed [7:0]  offset;
  logic signed [13:0] word_fine;
  assign offset    = (count == 5'd16) ? 8'sd0 : $signed(correction[count[3:0]]);
  assign word_fine = {word, 4'd0} + 14'(offset);

  // Output register: one cycle of latency from the sampled inputs
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      phase <= '0;
      phase_fine <= '0;
      saturated <= 1'b0;
    end else begin
      phase <= word;
      phase_fine <= word_fine;
      saturated <= (therm == 16'h0000) || (therm == 16'hffff);
    end
  end
endmodule
