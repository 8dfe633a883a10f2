// zq_regs
module zq_regs #(
  parameter int TDC_GAIN = 11567,
  parameter int DCO_NORM = 10000,
  parameter int LSB_PS   = 9037
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              write,
  input  logic [4:0]        address,
  input  logic [15:0]       write_data,
  output logic [15:0]       read_data,

  // Values the logic measures
  input  logic              tdc_gain_load,
  input  logic [15:0]       tdc_gain_value,
  input  logic              dco_norm_load,
  input  logic [15:0]       dco_norm_value,
  input  logic [15:0]       status,
  input  logic [4:0]        coarse_now,
  input  logic [11:0]       word_now,
  input  logic [15:0]       step_up_now,
  input  logic [15:0]       step_down_now,
  input  logic [15:0]       band_count,
  input  logic [15:0]       drift_now,

  // Settings
  output logic              lambda_half,
  output logic              restart,
  output logic              coarse_override,
  output logic              freeze,
  output logic              gain_tracking,
  output logic [15:0]       tdc_gain,
  output logic [15:0]       dco_norm,
  output logic [15:0]       lsb_ps,
  output logic [5:0]        shift_cycles,
  output logic [15:0]       lock_cycles,
  output logic [7:0]        window_ps,
  output logic [7:0]        loss_ps,
  output logic [4:0]        coarse_setting,
  output logic [15:0][7:0]  correction
);
  // Register addresses
  localparam logic [4:0] CONTROL   = 5'd0;
  localparam logic [4:0] STATUS    = 5'd1;
  localparam logic [4:0] TDC       = 5'd2;
  localparam logic [4:0] DCO       = 5'd3;
  localparam logic [4:0] LSB       = 5'd4;
  localparam logic [4:0] SHIFT     = 5'd5;
  localparam logic [4:0] LOCK      = 5'd6;
  localparam logic [4:0] WINDOWS   = 5'd7;
  localparam logic [4:0] COARSE    = 5'd8;
  localparam logic [4:0] WORD      = 5'd9;
  localparam logic [4:0] STEP_UP   = 5'd10;
  localparam logic [4:0] STEP_DOWN = 5'd11;
  localparam logic [4:0] COUNT     = 5'd12;
  localparam logic [4:0] DRIFT     = 5'd13;

  logic [3:0] control;
  assign lambda_half     = control[0];
  assign coarse_override = control[1];
  assign freeze          = control[2];
  assign gain_tracking   = control[3];

  // Write on the strobe; the logic's own results load when the bus is idle
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      control <= 4'b1001;
      restart <= 1'b0;
      tdc_gain <= 16'(TDC_GAIN);
      dco_norm <= 16'(DCO_NORM);
      lsb_ps <= 16'(LSB_PS);
      shift_cycles <= 6'd32;
      lock_cycles <= 16'd128;
      window_ps <= 8'd15;
      loss_ps <= 8'd100;
      coarse_setting <= '0;
      correction <= '0;
    end else begin
      restart <= write && address == CONTROL && write_data[15];

      if (write && address == TDC) tdc_gain <= write_data;
      else if (tdc_gain_load) tdc_gain <= tdc_gain_value;

      if (write && address == DCO) dco_norm <= write_data;
      else if (dco_norm_load) dco_norm <= dco_norm_value;

      if (write) begin
        case (address)
          CONTROL: control <= write_data[3:0];
          LSB:     lsb_ps <= write_data;
          SHIFT:   shift_cycles <= write_data[5:0];
          LOCK:    lock_cycles <= write_data;
          WINDOWS: {loss_ps, window_ps} <= write_data;
          COARSE:  coarse_setting <= write_data[4:0];
          default: if (address[4]) correction[address[3:0]] <= write_data[7:0];
        endcase
      end
    end
  end

  // Read the addressed register
  logic [7:0]  entry;
  logic [15:0] table_read;
  assign entry      = correction[address[3:0]];
  assign table_read = address[4] ? 16'($signed(entry)) : 16'd0;
  always_comb begin
    case (address)
      CONTROL:   read_data = {12'd0, control};
      STATUS:    read_data = status;
      TDC:       read_data = tdc_gain;
      DCO:       read_data = dco_norm;
      LSB:       read_data = lsb_ps;
      SHIFT:     read_data = {10'd0, shift_cycles};
      LOCK:      read_data = lock_cycles;
      WINDOWS:   read_data = {loss_ps, window_ps};
      COARSE:    read_data = {11'd0, coarse_now};
      WORD:      read_data = {4'd0, word_now};
      STEP_UP:   read_data = step_up_now;
      STEP_DOWN: read_data = step_down_now;
      COUNT:     read_data = band_count;
      DRIFT:     read_data = drift_now;
      default:   read_data = table_read;
    endcase
  end
endmodule
