// zq_lock_detect
module zq_lock_detect (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               enable,
  input  logic               sample_valid,
  input  logic signed [13:0] phase,       // TDC LSB, 4 fractional bits
  input  logic               saturated,
  input  logic [15:0]        lsb_ps,      // Q8.8
  input  logic [7:0]         window_ps,
  input  logic [7:0]         loss_ps,
  input  logic [15:0]        lock_cycles,
  output logic               locked,
  output logic               lost
);
  localparam int LOSS_SAMPLES = 16;

  // Average for the lock window
  logic signed [17:0] sum16;
  logic               full, in_window;
  zq_phase_average average (
    .clk(clk), .rst_n(rst_n), .clear(!enable), .phase(phase), .lsb_ps(lsb_ps), .window_ps(window_ps),
    .sum(sum16), .full(full), .in_window(in_window)
  );

  // Compare each raw sample with the loss window
  logic [13:0] magnitude;
  logic [29:0] sample_ps;
  logic        beyond;
  assign magnitude = phase[13] ? 14'(-phase) : 14'(phase);
  assign sample_ps = 30'(magnitude) * 30'(lsb_ps);
  assign beyond    = sample_ps > (30'(loss_ps) << 12);

  logic [15:0] window_count;
  logic [4:0]  beyond_count;
  logic        lose_now;
  assign lose_now = enable && sample_valid
                    && (saturated || (beyond && beyond_count == 5'(LOSS_SAMPLES - 1)));

  always_ff @(posedge clk) begin
    if (!rst_n || !enable) begin
      window_count <= '0;
      beyond_count <= '0;
      locked <= 1'b0;
      lost <= 1'b0;
    end else begin
      lost <= lose_now;

      if (lose_now) begin
        locked <= 1'b0;
        window_count <= '0;
      end else if (!in_window) begin
        window_count <= '0;
      end else if (!locked) begin
        if (window_count >= lock_cycles - 16'd1) locked <= 1'b1;
        else window_count <= window_count + 16'd1;
      end

      if (lose_now || !beyond) beyond_count <= '0;
      else if (sample_valid) beyond_count <= beyond_count + 5'd1;
    end
  end

  /* verilator lint_off UNUSEDSIGNAL */
  logic unused;
  assign unused = ^{sum16, full};
  /* verilator lint_on UNUSEDSIGNAL */
endmodule
