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
  logic        clk, reset_in_n, tap4, reg_write;
  logic [15:0] therm, reg_wdata;
  logic [1:0]  q_a, q_b;
  logic [4:0]  reg_addr;
  assign clk        = inputs[0];
  assign reset_in_n = inputs[1];
  assign therm      = inputs[17:2];
  assign q_a        = inputs[19:18];
  assign q_b        = inputs[21:20];
  assign tap4       = inputs[24];
  assign reg_write  = inputs[25];
  assign reg_addr   = inputs[30:26];
  assign reg_wdata  = inputs[46:31];

  // Synchronize reset release
  logic [1:0] reset_sync;
  logic       rst_n;
  always_ff @(posedge clk or negedge reset_in_n) begin
    if (!reset_in_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end
  // Gate with the pin too, since a reset held low from time zero gives the flops no edge
  assign rst_n = reset_sync[1] & reset_in_n;

  // Capture the thermometer at stage 0, on the falling edge 3.2 ns after the conversion's edge
  // The channel codes are not held here. Latches in zq_tdc hold them while ref is high, and the decode
  // captures them at the next rising edge.
  logic [15:0] therm_held;
  always_ff @(negedge clk) begin
    if (!rst_n) therm_held <= '0;
    else therm_held <= therm;
  end

  // Registers
  logic              lambda_half, restart, coarse_override, freeze, gain_tracking;
  logic [15:0]       tdc_gain, dco_norm, lsb_ps, lock_cycles, status, reg_rdata;
  logic [5:0]        shift_cycles;
  logic [7:0]        window_ps, loss_ps;
  logic [4:0]        coarse_setting;
  logic [15:0][7:0]  correction;
  logic              tdc_gain_load, dco_norm_load;
  logic [15:0]       tdc_gain_value, dco_norm_value;

  // Decode at stage +1, where the channel codes are captured
  logic signed [9:0]  phase;
  logic signed [13:0] phase_fine;
  logic               saturated;
  zq_tdc_decode #(.LOCK_CODE(LOCK_CODE)) decode (
    .clk(clk), .rst_n(rst_n), .therm(therm_held), .q_a(q_a), .q_b(q_b),
    .correction(correction), .phase(phase), .phase_fine(phase_fine), .saturated(saturated)
  );

  // Take the ck180 step out of a probe sample
  // The fine stage carries each conversion's error into the next one, so a probe sample that is dropped
  // leaves the next sample's share of that error unshaped. The probe is passed on less the step at the
  // present gain, and only a saturated probe is replaced by the last sample.
  logic               keep_out;
  logic signed [13:0] probe_offset;
  logic signed [13:0] loop_phase, last_loop_phase;
  assign loop_phase = !keep_out ? phase_fine : saturated ? last_loop_phase : phase_fine - probe_offset;
  always_ff @(posedge clk) begin
    if (!rst_n) last_loop_phase <= '0;
    else last_loop_phase <= loop_phase;
  end

  logic searching;

  // Form the loop gain from both normalized gains
  logic signed [41:0] loop_norm;
  assign loop_norm = 42'($signed({1'b0, tdc_gain})) * 42'($signed(dco_norm));

  // Band search
  logic               band_start, band_done, band_failed, band_busy, band_div_rstn;
  logic signed [11:0] band_offset;
  logic signed [41:0] band_residual;
  logic [1:0]         band_cause;
  logic [4:0]         band_coarse;
  logic [15:0]        band_count;
  logic signed [15:0] drift, drift_up, drift_down;
  zq_band_search #(.FINE_PRESET(FINE_PRESET)) band_search (
    .clk(clk), .rst_n(rst_n), .tap4(tap4), .tap4_rst_n(reset_in_n), .start(band_start), .phase(phase_fine),
    .saturated(saturated), .loop_norm(loop_norm), .coarse(band_coarse), .fine_offset(band_offset),
    .div_rstn(band_div_rstn), .busy(band_busy), .done(band_done), .failed(band_failed), .cause(band_cause),
    .count(band_count), .drift(drift), .residual(band_residual), .drift_up(drift_up), .drift_down(drift_down)
  );

  // Preload the residual at the chosen band, clear the integrator for a search, and refuse a residual
  // beyond 28 fine units
  logic signed [41:0] preload_value;
  logic               reach_ok, below_lock, approach;
  // Lead the lock point by four cycles of drift, the time the preload takes to reach the DCO
  logic signed [17:0] approach_lead;
  assign approach_lead = 18'(-drift) >>> 2;
  assign below_lock    = !saturated && 18'(phase_fine) <= approach_lead;
  assign preload_value = searching ? '0 : band_residual;
  assign reach_ok      = (band_residual <= (42'sd28 <<< 22)) && (band_residual >= -(42'sd28 <<< 22));

  // Gain normalizations
  logic               tdc_start, tdc_done, tdc_failed, tdc_busy, tdc_sel, gain_track;
  logic               dco_start, dco_done, dco_failed, dco_busy, dco_sel;
  logic signed [11:0] word_offset;
  logic signed [41:0] step_up, step_down;
  zq_tdc_norm #(.TDC_GAIN(TDC_GAIN)) tdc_norm (
    .clk(clk), .rst_n(rst_n), .start(tdc_start), .track(gain_track && gain_tracking), .phase(phase_fine),
    .saturated(saturated), .gain(tdc_gain), .sel(tdc_sel), .keep_out(keep_out), .probe_offset(probe_offset),
    .busy(tdc_busy),
    .done(tdc_done), .failed(tdc_failed), .gain_load(tdc_gain_load), .gain_value(tdc_gain_value)
  );

  zq_dco_norm #(.DCO_NORM(DCO_NORM)) dco_norm_unit (
    .clk(clk), .rst_n(rst_n), .start(dco_start), .phase(phase_fine), .saturated(saturated),
    .tdc_gain(tdc_gain), .loop_norm(loop_norm), .drift_up(drift_up), .drift_down(drift_down),
    .offset(word_offset), .sel(dco_sel), .busy(dco_busy), .done(dco_done), .failed(dco_failed),
    .norm_load(dco_norm_load), .norm_value(dco_norm_value), .step_up(step_up), .step_down(step_down)
  );

  // Filter at stages +2 and +3
  localparam logic signed [11:0] TOP_OFFSET = 12'(64 * 32 - FINE_PRESET);
  logic [63:0]        fine;
  logic               dith;
  logic [11:0]        word;
  logic               clamped, tracking, settled, band_up, band_down;
  logic signed [41:0] integral;
  logic               run, hold_acquire, preload, band_rule;
  logic [4:0]         coarse;
  zq_loop_filter #(.FINE_PRESET(FINE_PRESET), .START_GEAR(START_GEAR)) filter (
    .clk(clk), .rst_n(rst_n), .phase(loop_phase), .loop_norm(loop_norm), .lsb_ps(lsb_ps),
    .window_ps(window_ps), .shift_cycles(shift_cycles), .lambda_half(lambda_half), .run(run && !freeze),
    .word_offset(word_offset | band_offset | (approach ? TOP_OFFSET : 12'sd0)), .hold_acquire(hold_acquire), .preload(preload),
    .preload_value(preload_value), .band_rule(band_rule && !coarse_override),
    .band_can_up(coarse != 5'd31), .band_can_down(coarse != 5'd0), .step_up(step_up),
    .step_down(step_down), .band_up(band_up), .band_down(band_down), .fine(fine), .dith(dith),
    .word(word), .clamped(clamped), .tracking(tracking), .settled(settled), .integral(integral)
  );

  // Lock detect
  logic locked, lost, lock_enable;
  zq_lock_detect lock_detect (
    .clk(clk), .rst_n(rst_n), .enable(lock_enable), .sample_valid(!keep_out), .phase(loop_phase),
    .saturated(saturated && !keep_out), .lsb_ps(lsb_ps), .window_ps(window_ps), .loss_ps(loss_ps),
    .lock_cycles(lock_cycles), .locked(locked), .lost(lost)
  );

  // Sequencer
  logic       en, seq_div_rstn, error;
  logic [2:0] cause;
  logic [3:0] state_code;
  logic [1:0] losses;
  zq_sequencer #(.COARSE_PRESET(COARSE_PRESET), .COLD_START(COLD_START)) sequencer (
    .clk(clk), .rst_n(rst_n), .restart(restart), .band_start(band_start), .band_done(band_done),
    .band_failed(band_failed), .band_cause(band_cause), .band_coarse(band_coarse), .reach_ok(reach_ok),
    .tdc_start(tdc_start), .tdc_done(tdc_done), .tdc_failed(tdc_failed), .dco_start(dco_start),
    .dco_done(dco_done), .dco_failed(dco_failed), .below_lock(below_lock), .approach(approach),
    .settled(settled), .clamped(clamped), .tracking(tracking),
    .locked(locked), .lost(lost), .band_up(band_up), .band_down(band_down), .run(run),
    .hold_acquire(hold_acquire), .preload(preload), .band_rule(band_rule), .gain_track(gain_track),
    .lock_enable(lock_enable), .searching(searching), .coarse(coarse), .en(en),
    .div_rstn(seq_div_rstn), .error(error), .cause(cause), .state_code(state_code), .losses(losses)
  );

  assign status = {3'd0, losses, cause, saturated, tracking, error, locked, state_code};

  zq_regs #(.TDC_GAIN(TDC_GAIN), .DCO_NORM(DCO_NORM), .LSB_PS(LSB_PS)) regs (
    .clk(clk), .rst_n(rst_n), .write(reg_write), .address(reg_addr), .write_data(reg_wdata),
    .read_data(reg_rdata), .tdc_gain_load(tdc_gain_load), .tdc_gain_value(tdc_gain_value),
    .dco_norm_load(dco_norm_load), .dco_norm_value(dco_norm_value), .status(status),
    .coarse_now(outputs[69:65]), .word_now(word), .step_up_now(16'(step_up >>> 17)),
    .step_down_now(16'(step_down >>> 17)), .band_count(band_count), .drift_now(drift),
    .lambda_half(lambda_half), .restart(restart), .coarse_override(coarse_override), .freeze(freeze),
    .gain_tracking(gain_tracking), .tdc_gain(tdc_gain), .dco_norm(dco_norm), .lsb_ps(lsb_ps),
    .shift_cycles(shift_cycles), .lock_cycles(lock_cycles), .window_ps(window_ps), .loss_ps(loss_ps),
    .coarse_setting(coarse_setting), .correction(correction)
  );

  // Drive presets combinationally while in reset so no output is ever unknown
  localparam logic [63:0] FINE_AT_RESET = (FINE_PRESET >= 64 * 32) ? {64{1'b1}} :
                                          ((64'd1 << (FINE_PRESET >> 5)) - 64'd1);
  logic [4:0] coarse_out;
  assign coarse_out = coarse_override ? coarse_setting : searching ? band_coarse : coarse;

  always_comb begin
    outputs[63:0]  = rst_n ? fine : FINE_AT_RESET;
    outputs[64]    = rst_n & dith;
    outputs[69:65] = rst_n ? coarse_out : 5'(COARSE_PRESET);
    outputs[70]    = rst_n & (tdc_sel | dco_sel);
    outputs[71]    = rst_n & en;
    outputs[72]    = rst_n & seq_div_rstn & band_div_rstn;
    outputs[73]    = rst_n & locked;
    outputs[74]    = rst_n & error;
    outputs[75]    = rst_n & tracking;
    outputs[91:76] = rst_n ? reg_rdata : 16'd0;
  end

  // The PFD is not used, and the busy flags are read only by testbenches
  /* verilator lint_off UNUSEDSIGNAL */
  logic unused;
  assign unused = ^{inputs[23:22], band_busy, tdc_busy, dco_busy, integral, phase};
  /* verilator lint_on UNUSEDSIGNAL */
endmodule
