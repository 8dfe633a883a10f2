// zq_top reset testbench
`timescale 1ps/1ps
module zq_top_reset;
  localparam int  CYCLES    = 4000;
  localparam int  RESET_CYCLES = 5;
  localparam real TREF_PS   = 6400.0;

  logic        ref_clock = 1'b0;
  logic        rstn = 1'b0;
  logic        tap4 = 1'b0;
  logic [15:0] therm = '0;
  logic [1:0]  q_a = '0, q_b = '0;
  logic        up = 1'b0, dn = 1'b0;
  logic        reg_write = 1'b0;
  logic [4:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic [46:0] inputs;
  logic [91:0] outputs_preset, outputs_cold;

  assign inputs = {reg_wdata, reg_addr, reg_write, tap4, dn, up, q_b, q_a, therm, rstn, ref_clock};

  zq_top #(.COLD_START(0)) preset (.inputs(inputs), .outputs(outputs_preset));
  zq_top #(.COLD_START(1)) cold (.inputs(inputs), .outputs(outputs_cold));

  always #(TREF_PS / 2) ref_clock = ~ref_clock;
  always #800 tap4 = ~tap4;

  // Drive the TDC and the register bus with seeded random values after each rising edge
  int seed = 11;
  always @(posedge ref_clock) begin
    #200;
    therm = 16'(($urandom(seed) % 17 == 16) ? 16'hffff : (32'd1 << ($urandom(seed) % 16)) - 1);
    q_a = 2'($urandom(seed));
    q_b = 2'($urandom(seed));
    up = 1'($urandom(seed));
    dn = 1'($urandom(seed));
    reg_addr = 5'($urandom(seed));
    reg_wdata = 16'($urandom(seed));
    // Keep writes rare and off the control register, so the sequencer runs its whole course
    reg_write = ($urandom(seed) % 16 == 0) && reg_addr != 5'd0;
  end

  // Count the output bits that are ever unknown
  logic [91:0] unknown_preset = '0, unknown_cold = '0;
  int cycle = 0;
  always @(negedge ref_clock) begin
    cycle++;
    for (int i = 0; i < 92; i++) begin
      if ($isunknown(outputs_preset[i]) && !unknown_preset[i]) begin
        unknown_preset[i] = 1'b1;
        $display("zq_top_reset: COLD_START 0 output bit %0d unknown at cycle %0d", i, cycle);
      end
      if ($isunknown(outputs_cold[i]) && !unknown_cold[i]) begin
        unknown_cold[i] = 1'b1;
        $display("zq_top_reset: COLD_START 1 output bit %0d unknown at cycle %0d", i, cycle);
      end
    end
    if (cycle % 1000 == 0) $display("zq_top_reset: cycle %0d of %0d", cycle, CYCLES);
  end

  initial begin
    $display("zq_top_reset: reset held for %0d cycles, then %0d cycles with every input driven",
             RESET_CYCLES, CYCLES);
    repeat (RESET_CYCLES) @(posedge ref_clock);
    #1000;
    rstn = 1'b1;
    $display("zq_top_reset: reset released");
    repeat (CYCLES) @(posedge ref_clock);
    $display("zq_top_reset: cold start state %0d, locked %b, error %b", cold.sequencer.state,
             outputs_cold[73], outputs_cold[74]);
    $display("reset_unknowns = %0d", $countones(unknown_preset) + $countones(unknown_cold));
    $finish;
  end
endmodule
