// zq_tdc_decode on sampled TDC bits
`timescale 1ns/1ps
module zq_tdc_decode_bench;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic [15:0] therm = '0;
  logic [1:0] q_a = 2'b10, q_b = 2'b10;
  logic signed [9:0] phase;
  logic saturated;

  zq_tdc_decode #(.LOCK_CODE(0)) dut (
    .clk(clk), .rst_n(rst_n), .therm(therm), .q_a(q_a), .q_b(q_b), .phase(phase), .saturated(saturated)
  );

  string in_name, out_name, line;
  int in_file, out_file, fields, rows;
  real time_s;
  int bits [0:19];

  task automatic tick;
    #1 clk = 1'b1;
    #1 clk = 1'b0;
  endtask

  // Thermometer from the falling edge, channel codes set up before the rising edge that captures them
  task automatic convert;
    for (int i = 0; i < 16; i++) therm[i] = bits[i][0];
    #0.5;
    q_a = {bits[17][0], bits[16][0]};
    q_b = {bits[19][0], bits[18][0]};
    #0.5 clk = 1'b1;
    #1 clk = 1'b0;
  endtask

  initial begin
    if (!$value$plusargs("in=%s", in_name) || !$value$plusargs("out=%s", out_name)) begin
      $display("zq_tdc_decode_bench: usage +in=SAMPLES +out=WORDS");
      $fatal(1);
    end
    in_file = $fopen(in_name, "r");
    if (in_file == 0) begin
      $display("zq_tdc_decode_bench: cannot read %s", in_name);
      $fatal(1);
    end
    out_file = $fopen(out_name, "w");

    // Release reset, then skip the header line
    tick();
    rst_n = 1'b1;
    void'($fgets(line, in_file));

    // One row a conversion: time, therm0..15 at its falling edge, qa0, qa1, qb0, qb1 at the next rising edge
    rows = 0;
    while (!$feof(in_file)) begin
      fields = $fscanf(in_file, "%f %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d\n", time_s,
                       bits[0], bits[1], bits[2], bits[3], bits[4], bits[5], bits[6], bits[7], bits[8], bits[9],
                       bits[10], bits[11], bits[12], bits[13], bits[14], bits[15], bits[16], bits[17], bits[18],
                       bits[19]);
      if (fields != 21) begin
        if (fields > 0) begin
          $display("zq_tdc_decode_bench: garbled row %0d", rows + 1);
          $fatal(1);
        end
        break;
      end
      convert();
      $fdisplay(out_file, "%0d %0d", phase, saturated);
      rows++;
    end
    $fclose(out_file);
    $display("zq_tdc_decode_bench: %0d words", rows);
    $finish;
  end
endmodule
