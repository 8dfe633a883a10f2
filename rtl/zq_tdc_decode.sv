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

  // Candidate words for fine codes -1, 0 and +1, formed from the held thermometer while ref is low
  // Word in half taps: two per flash tap, minus one for the residue offset, two per fine step.
  // A full flash has no correction entry of its own, since that conversion is saturated anyway.
  logic signed [9:0]  word_mid;
  logic signed [7:0]  offset;
  logic signed [13:0] fine_mid;
  assign word_mid = 10'sd2 * $signed({5'd0, count}) - 10'sd1 - 10'(LOCK_CODE);
  assign offset   = (count == 5'd16) ? 8'sd0 : $signed(correction[count[3:0]]);
  assign fine_mid = {word_mid, 4'd0} + 14'(offset);

  logic signed [9:0]  word_low, word_high;
  logic signed [13:0] fine_low, fine_high;
  assign word_low  = word_mid - 10'sd2;
  assign word_high = word_mid + 10'sd2;
  assign fine_low  = fine_mid - 14'sd32;
  assign fine_high = fine_mid + 14'sd32;

  // Pick one by the channel code; an idle code reads as 0
  logic [1:0] code;
  logic signed [9:0]  word;
  logic signed [13:0] word_fine;
  assign code = use_b ? q_b : q_a;
  always_comb begin
    case (code)
      2'b00: begin
        word = word_low;
        word_fine = fine_low;
      end
      2'b11: begin
        word = word_high;
        word_fine = fine_high;
      end
      default: begin
        word = word_mid;
        word_fine = fine_mid;
      end
    endcase
  end

  // Output register at the rising edge, where the channel code is captured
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
