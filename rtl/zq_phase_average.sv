// zq_phase_average
module zq_phase_average (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               clear,
  input  logic signed [13:0] phase,
  input  logic [15:0]        lsb_ps,
  input  logic [7:0]         window_ps,
  output logic signed [17:0] sum,
  output logic               full,
  output logic               in_window
);
  // Keep the last 16 samples and their running sum
  logic signed [13:0] history [16];
  logic [4:0]         filled;

  always_ff @(posedge clk) begin
    if (!rst_n || clear) begin
      for (int i = 0; i < 16; i++) history[i] <= '0;
      sum <= '0;
      filled <= '0;
    end else begin
      for (int i = 15; i > 0; i--) history[i] <= history[i-1];
      history[0] <= phase;
      sum <= sum + 18'(phase) - 18'(history[15]);
      if (filled != 5'd16) filled <= filled + 5'd1;
    end
  end

  // Compare the mean in ps with the window
  // The sum carries 16 samples and 4 fractional bits, and lsb_ps 8 fractional bits.
  logic [17:0] magnitude;
  logic [33:0] sum_ps, limit;
  assign magnitude = sum[17] ? 18'(-sum) : 18'(sum);
  assign sum_ps    = 34'(magnitude) * 34'(lsb_ps);
  assign limit     = 34'(window_ps) << 16;
  assign full      = (filled == 5'd16);
  assign in_window = full && (sum_ps <= limit);
endmodule
