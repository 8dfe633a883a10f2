// zq_divide
module zq_divide #(parameter int WIDTH = 32) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             start,
  input  logic [WIDTH-1:0] numerator,
  input  logic [WIDTH-1:0] denominator,
  output logic             busy,
  output logic             done,
  output logic [WIDTH-1:0] quotient
);
  logic [WIDTH-1:0] remainder, divisor;
  logic [$clog2(WIDTH+1)-1:0] bits_left;

  // Restoring division, one quotient bit a cycle
  logic [WIDTH:0] trial;
  assign trial = {remainder[WIDTH-1:0], quotient[WIDTH-1]} - {1'b0, divisor};

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      remainder <= '0;
      divisor <= '0;
      quotient <= '0;
      bits_left <= '0;
      busy <= 1'b0;
      done <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        remainder <= '0;
        divisor <= denominator;
        quotient <= numerator;
        bits_left <= ($clog2(WIDTH+1))'(WIDTH);
        busy <= 1'b1;
      end else if (busy) begin
        if (trial[WIDTH]) begin
          remainder <= {remainder[WIDTH-2:0], quotient[WIDTH-1]};
          quotient <= {quotient[WIDTH-2:0], 1'b0};
        end else begin
          remainder <= trial[WIDTH-1:0];
          quotient <= {quotient[WIDTH-2:0], 1'b1};
        end
        bits_left <= bits_left - 1'b1;
        if (bits_left == 1) begin
          busy <= 1'b0;
          done <= 1'b1;
        end
      end
    end
  end
endmodule
