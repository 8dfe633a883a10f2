// Gate-level replay of the model's ports
`timescale 1ps/1fs
module zq_power_tb;
  logic [46:0] inputs;
  wire  [91:0] outputs;

  zq_top dut (.inputs(inputs), .outputs(outputs));

  // Give each port bit a wire of its own, since a cell pin takes its activity from a one-bit variable
  for (genvar i = 0; i < 47; i++) begin : input_bit
    wire value = inputs[i];
  end
  for (genvar i = 0; i < 92; i++) begin : output_bit
    wire value = outputs[i];
  end

  // ref and tap4
  localparam logic [46:0] CLOCKS = 47'h1000001;

  string       stimulus, vcd;
  real         window_start, window_end, at;
  logic [63:0] next_inputs;
  logic [95:0] expected;
  integer      file, found, events, window_events, mismatches, window_mismatches;
  logic        dumping;

  initial begin
    inputs = '0;
    events = 0;
    window_events = 0;
    mismatches = 0;
    window_mismatches = 0;
    dumping = 0;
    if (!$value$plusargs("stimulus=%s", stimulus) || !$value$plusargs("vcd=%s", vcd)
        || !$value$plusargs("from=%f", window_start) || !$value$plusargs("to=%f", window_end)) begin
      $display("zq_power_tb: needs +stimulus=FILE +vcd=FILE +from=PS +to=PS");
      $finish_and_return(2);
    end
    file = $fopen(stimulus, "r");
    if (file == 0) begin
      $display("zq_power_tb: cannot read %s", stimulus);
      $finish_and_return(2);
    end

    // skip the header
    found = $fgets(stimulus, file);

    while (!$feof(file)) begin
      found = $fscanf(file, "%f %h %h\n", at, next_inputs, expected);
      if (found != 3) begin
        $display("zq_power_tb: garbled line after event %0d", events);
        $finish_and_return(1);
      end
      if (at >= window_end)
        break;
      if (at > $realtime)
        #(at - $realtime);

      // open the window at its first event
      if (!dumping && at >= window_start) begin
        $dumpfile(vcd);
        $dumpvars(2, zq_power_tb);
        dumping = 1;
        $display("zq_power_tb: window opens at %.1f ns after %0d events", $realtime / 1000, events);
      end

      // Change the data a femtosecond ahead of the clocks, since the model sets both before it evaluates
      inputs = (inputs & CLOCKS) | (next_inputs[46:0] & ~CLOCKS);
      #0.001;
      inputs = next_inputs[46:0];
      #0.001;

      // compare with the model after the same evaluation
      events = events + 1;
      if (dumping)
        window_events = window_events + 1;
      if (outputs !== expected[91:0]) begin
        if (mismatches < 5)
          $display("zq_power_tb: outputs %h, model %h at %.3f ps", outputs, expected[91:0], at);
        mismatches = mismatches + 1;
        if (dumping)
          window_mismatches = window_mismatches + 1;
      end
    end

    // close at the window's end, so the activity spans it exactly
    if (window_end > $realtime)
      #(window_end - $realtime);
    if (dumping)
      $dumpflush;
    $display("events = %0d", events);
    $display("window_events = %0d", window_events);
    $display("mismatches = %0d", mismatches);
    $display("window_mismatches = %0d", window_mismatches);
    $finish;
  end
endmodule
