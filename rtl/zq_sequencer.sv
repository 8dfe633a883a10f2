// zq_sequencer
module zq_sequencer #(
  parameter int COARSE_PRESET = 16,
  parameter int COLD_START    = 0
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        restart,

  // Band search
  output logic        band_start,
  input  logic        band_done,
  input  logic        band_failed,
  input  logic [1:0]  band_cause,
  input  logic [4:0]  band_coarse,
  input  logic        reach_ok,
  input  logic        below_lock,

  // Normalizations
  output logic        tdc_start,
  input  logic        tdc_done,
  input  logic        tdc_failed,
  output logic        dco_start,
  input  logic        dco_done,
  input  logic        dco_failed,

  // Loop filter and lock detect
  input  logic        settled,
  input  logic        clamped,
  input  logic        tracking,
  input  logic        locked,
  input  logic        lost,
  input  logic        band_up,
  input  logic        band_down,
  output logic        run,
  output logic        hold_acquire,
  output logic        preload,
  output logic        approach,
  output logic        band_rule,
  output logic        gain_track,
  output logic        lock_enable,

  // Outputs and status
  output logic        searching,
  output logic [4:0]  coarse,
  output logic        en,
  output logic        div_rstn,
  output logic        error,
  output logic [2:0]  cause,
  output logic [3:0]  state_code,
  output logic [1:0]  losses
);
  localparam int POWER_CYCLES   = 64;
  localparam int RELEASE_CYCLE  = 32;
  localparam int RESTART_CYCLES = 4;
  localparam int APPROACH_LIMIT = 255;
  localparam int ACQUIRE_LIMIT  = 4095;
  localparam int SETTLE_CYCLES  = 255;
  localparam int CLAMP_LIMIT    = 255;
  localparam int STABLE_CYCLES  = 1023;

  // Error causes
  localparam logic [2:0] REACH      = 3'd3;
  localparam logic [2:0] TDC_RANGE   = 3'd4;
  localparam logic [2:0] DCO_RANGE   = 3'd5;
  localparam logic [2:0] ACQUISITION = 3'd6;

  typedef enum logic [3:0] {
    PRESET, OFF, POWER, SEARCH, RESTART, ACQUIRE, TDC_NORM, DCO_NORM, RESUME, TRACK, STOPPED, APPROACH
  } state_t;
  state_t state;
  assign state_code = state;

  logic [12:0] timer;
  logic [9:0]  stable;
  logic [7:0]  settled_cycles, clamped_cycles;
  logic        calibrated;

  // Drive the loop from the state
  always_comb begin
    run          = (state == PRESET) || (state == ACQUIRE) || (state == RESUME) || (state == TRACK);
    hold_acquire = (state == ACQUIRE) || (state == RESUME && timer < 13'd2);
    band_rule    = calibrated && ((state == RESUME) || (state == TRACK));
    gain_track   = (state == TRACK);
    lock_enable  = (state == TRACK) || (state == PRESET && tracking);
    searching    = (state == SEARCH);
    approach     = (state == RESTART) || (state == APPROACH);
    en           = (state != OFF);
  end

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      state <= (COLD_START != 0) ? OFF : PRESET;
      timer <= '0;
      stable <= '0;
      calibrated <= 1'b0;
      coarse <= 5'(COARSE_PRESET);
      div_rstn <= 1'b0;
      error <= 1'b0;
      cause <= '0;
      losses <= '0;
      settled_cycles <= '0;
      clamped_cycles <= '0;
      band_start <= 1'b0;
      tdc_start <= 1'b0;
      dco_start <= 1'b0;
      preload <= 1'b0;
    end else begin
      band_start <= 1'b0;
      tdc_start <= 1'b0;
      dco_start <= 1'b0;
      preload <= 1'b0;
      timer <= timer + 13'd1;

      // Follow the clamp rule's band moves
      if (band_up) coarse <= coarse + 5'd1;
      else if (band_down) coarse <= coarse - 5'd1;

      if (restart) begin
        state <= POWER;
        timer <= '0;
        error <= 1'b0;
        cause <= '0;
        losses <= '0;
        calibrated <= 1'b0;
        div_rstn <= 1'b0;
      end else begin
        case (state)
          PRESET: div_rstn <= 1'b1;

          OFF: begin
            state <= POWER;
            timer <= '0;
          end

          // Enable bias and DCO, then release the divider so tap4 runs
          POWER: begin
            if (timer == 13'(RELEASE_CYCLE)) div_rstn <= 1'b1;
            if (timer == 13'(POWER_CYCLES - 1)) begin
              band_start <= 1'b1;
              preload <= 1'b1;
              state <= SEARCH;
            end
          end

          SEARCH: if (band_done) begin
            if (band_failed) begin
              error <= 1'b1;
              cause <= {1'b0, band_cause};
              state <= STOPPED;
            end else begin
              coarse <= band_coarse;
              timer <= '0;
              state <= RESTART;
            end
          end

          // Restart the divider at the chosen band with the fine code still at its top
          RESTART: begin
            if (timer == 13'd0) div_rstn <= 1'b0;
            if (!reach_ok) begin
              error <= 1'b1;
              cause <= REACH;
              state <= STOPPED;
            end else if (timer == 13'(RESTART_CYCLES)) begin
              div_rstn <= 1'b1;
              timer <= '0;
              state <= APPROACH;
            end
          end

          // Let the fast band bring the interval down to the lock point, then preload the residual
          APPROACH: begin
            if (below_lock && timer > 13'(RESTART_CYCLES)) begin
              preload <= 1'b1;
              timer <= '0;
              settled_cycles <= '0;
              clamped_cycles <= '0;
              state <= ACQUIRE;
            end else if (timer == 13'(APPROACH_LIMIT)) begin
              error <= 1'b1;
              cause <= ACQUISITION;
              state <= STOPPED;
            end
          end

          // Normalize once the integrator has settled, since the codes are frozen from then on
          ACQUIRE: begin
            settled_cycles <= settled ? settled_cycles + 8'd1 : 8'd0;
            clamped_cycles <= clamped ? clamped_cycles + 8'd1 : 8'd0;
            if (settled && settled_cycles == 8'(SETTLE_CYCLES)) begin
              tdc_start <= 1'b1;
              state <= TDC_NORM;
            end else if (clamped_cycles == 8'(CLAMP_LIMIT)) begin
              error <= 1'b1;
              cause <= REACH;
              state <= STOPPED;
            end else if (timer == 13'(ACQUIRE_LIMIT)) begin
              error <= 1'b1;
              cause <= ACQUISITION;
              state <= STOPPED;
            end
          end

          TDC_NORM: if (tdc_done) begin
            if (tdc_failed) begin
              error <= 1'b1;
              cause <= TDC_RANGE;
              state <= STOPPED;
            end else begin
              dco_start <= 1'b1;
              state <= DCO_NORM;
            end
          end

          DCO_NORM: if (dco_done) begin
            if (dco_failed) begin
              error <= 1'b1;
              cause <= DCO_RANGE;
              state <= STOPPED;
            end else begin
              calibrated <= 1'b1;
              timer <= '0;
              state <= RESUME;
            end
          end

          RESUME: if (tracking && timer >= 13'd2) begin
            stable <= '0;
            state <= TRACK;
          end

          // Return to acquisition on a loss, and search again after three in a row
          TRACK: begin
            if (lost) begin
              stable <= '0;
              if (losses == 2'd2) begin
                losses <= '0;
                calibrated <= 1'b0;
                band_start <= 1'b1;
                preload <= 1'b1;
                state <= SEARCH;
              end else begin
                losses <= losses + 2'd1;
                timer <= '0;
                state <= RESUME;
              end
            end else if (locked) begin
              if (stable == 10'(STABLE_CYCLES)) losses <= '0;
              else stable <= stable + 10'd1;
            end
          end

          STOPPED: ;

          default: state <= STOPPED;
        endcase
      end
    end
  end
endmodule
