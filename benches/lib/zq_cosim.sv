// zq_cosim
`timescale 1ps/1ps
module zq_cosim #(
  parameter int COARSE_PRESET = 16,
  parameter int FINE_PRESET   = 32 * 32,
  parameter int TDC_GAIN      = 11567,
  parameter int DCO_NORM      = 10000,
  parameter int LSB_PS        = 9037,
  parameter int LOCK_CODE     = 4,
  parameter int START_GEAR    = 0,
  parameter int COLD_START    = 0
) (
  input  logic [23:0] inputs,
  output logic [8:0]  outputs_high,
  output logic [31:0] outputs_middle,
  output logic [31:0] outputs_low
);
  // Split the output vector because the Icarus shim carries at most 32 bits a port
  logic [91:0] outputs;
  assign {outputs_high, outputs_middle, outputs_low} = outputs[72:0];

  // Tie tap4 and the register bus low
  logic [46:0] top_inputs;
  assign top_inputs = {23'd0, inputs};

  zq_top #(
    .COARSE_PRESET(COARSE_PRESET), .FINE_PRESET(FINE_PRESET), .TDC_GAIN(TDC_GAIN),
    .DCO_NORM(DCO_NORM), .LSB_PS(LSB_PS), .LOCK_CODE(LOCK_CODE), .START_GEAR(START_GEAR),
    .COLD_START(COLD_START)
  ) top (
    .inputs(top_inputs), .outputs(outputs)
  );

  // Open the trace
  integer trace;
  integer cycle;
  initial begin
    trace = $fopen("logic_trace.txt", "w");
    $fdisplay(trace, "# cycle phase saturated gear fine dith word clamped integral");
    cycle = 0;
  end

  // Write one line a reference cycle, at the falling edge when the registers are settled
  // Time zero is skipped because the shim's input initialization looks like a falling edge there.
  always @(negedge inputs[0]) if ($time > 0) begin
    $fdisplay(trace, "%0d %0d %0d %0d %0d %0d %0.5f %0d %0.6f",
              cycle, top.phase, top.saturated, top.tracking, $countones(outputs[63:0]),
              outputs[64], $itor(top.word) / 32.0, top.clamped,
              $itor(top.integral) / 4194304.0);
    $fflush(trace);
    cycle = cycle + 1;
  end
endmodule
