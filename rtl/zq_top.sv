// zq_top
module zq_top #(
  parameter int COARSE_PRESET = 16,
  parameter int FINE_PRESET   = 32 * 32, // Q7.5 fine units
  parameter int TDC_GAIN      = 11567,   // UI per TDC LSB, Q0.16
  parameter int DCO_NORM      = 10000,   // fref per fine unit, signed Q10.6
  parameter int LSB_PS        = 9037,    // TDC LSB in ps, Q8.8
  parameter int LOCK_CODE     = 4,       // TDC word at the lock point, 120 ps into the flash
  parameter int START_GEAR    = 0,       // 0 acquisition then shift, 1 acquisition only, 2 tracking only
  parameter int COLD_START    = 0        // 0 presets in acquisition, 1 sequencer from reset
) (
  input  logic [46:0] inputs,
  output logic [91:0] outputs
);
  // Unpack the input vector
  logic        clk, reset_in_n;
  logic [15:0] therm;
  logic [1:0]  q_a, q_b;
  assign clk        = inputs[0];
  assign reset_in_n = inputs[1];
  assign therm      = inputs[17:2];
  assign q_a        = inputs[19:18];
  assign q_b        = inputs[21:20];

  // Synchronize reset release
  logic [1:0] reset_sync;
  logic       rst_n;
  always_ff @(posedge clk or negedge reset_in_n) begin
    if (!reset_in_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end
  // Gate with the pin too, since a reset held low from time zero gives the flops no edge
  assign rst_n = reset_sync[1] & reset_in_n;

  // Release the divider one cycle after the logic
  logic div_rstn;
  always_ff @(posedge clk) begin
    if (!rst_n) div_rstn <= 1'b0;
    else div_rstn <= 1'b1;
  end

  // Capture the TDC at stage 0, on the falling edge 3.2 ns after the conversion's edge
  logic [15:0] therm_held;
  logic [1:0]  q_a_held, q_b_held;
  always_ff @(negedge clk) begin
    if (!rst_n) begin
      therm_held <= '0;
      q_a_held <= 2'b01;
      q_b_held <= 2'b01;
    end else begin
      therm_held <= therm;
      q_a_held <= q_a;
      q_b_held <= q_b;
    end
  end

  // Decode at stage +1, one cycle after the conversion's edge
  logic signed [9:0] phase;
  logic              saturated;
  zq_tdc_decode #(.LOCK_CODE(LOCK_CODE)) decode (
    .clk(clk), .rst_n(rst_n), .therm(therm_held), .q_a(q_a_held), .q_b(q_b_held),
    .phase(phase), .saturated(saturated)
  );

  // Filter at stages +2 and +3
  logic [63:0]        fine;
  logic               dith;
  logic [11:0]        word;
  logic               clamped, tracking;
  logic signed [41:0] integral;
  zq_loop_filter #(
    .FINE_PRESET(FINE_PRESET), .TDC_GAIN(TDC_GAIN), .DCO_NORM(DCO_NORM), .LSB_PS(LSB_PS),
    .START_GEAR(START_GEAR)
  ) filter (
    .clk(clk), .rst_n(rst_n), .phase(phase), .fine(fine), .dith(dith), .word(word),
    .clamped(clamped), .tracking(tracking), .integral(integral)
  );

  // Drive presets combinationally while in reset so no output is ever unknown
  localparam logic [63:0] FINE_AT_RESET = (FINE_PRESET >= 64 * 32) ? {64{1'b1}} :
                                          ((64'd1 << (FINE_PRESET >> 5)) - 64'd1);
  always_comb begin
    outputs[63:0]  = rst_n ? fine : FINE_AT_RESET;
    outputs[64]    = rst_n & dith;
    outputs[69:65] = 5'(COARSE_PRESET);
    outputs[70]    = 1'b0;
    outputs[71]    = rst_n;
    outputs[72]    = rst_n & div_rstn;
    outputs[73]    = 1'b0;
    outputs[74]    = (COLD_START != 0) && 1'b0;
    outputs[75]    = rst_n & tracking;
    outputs[91:76] = '0;
  end

  // The PFD, the saturation flag and the filter state are read only by the cosim trace for now
  /* verilator lint_off UNUSEDSIGNAL */
  logic unused;
  assign unused = ^{inputs[46:22], saturated, word, clamped, tracking, integral};
  /* verilator lint_on UNUSEDSIGNAL */
endmodule
