// the receiver up to the baseband reading at the 1.1 GHz TX tone. The parameters are set from the
// parameter file of a corner before the first code; seed picks a draw of unit errors.
module ishcan_model (
  input  logic [11:0] code,  // r_s r_b4..r_b0 c_s c_b4..c_b0, as the canceller's pins
  input  real  tx_level,     // replica and leakage together, 1 at full level
  input  real  e_leak_re, e_leak_im,
  input  int   seed,
  input  logic search_start,
  output real  reading,
  output logic clip,
  output real  x_re, x_im, i_canc_re, i_canc_im,
  output logic search_done,
  output logic [11:0] best_code
);
  // parameters
  real frequency, r_unit, c_unit, r_switch, c_inner_r, c_inner_c;
  real c_fixed, g_fixed, c_txp, c_txm, c_tx_cross, sigma_r, sigma_c;
  real r_replica, e_replica, r_antenna, c_series, y_in_re, y_in_im, g_m_re, g_m_im;
  real mixer_gain, z_tia, v_range;

  // exhaustive search: every code once, the lowest reading kept, clip or not
  logic [11:0] sweep_code;
  logic searching = 1'b0;
  wire [11:0] pins = searching ? sweep_code : code;
  real best;
  initial search_done = 1'b0;
  always @(posedge search_start) begin
    searching = 1'b1;
    search_done = 1'b0;
    best = 1.0e300;
    for (int r = -31; r <= 31; r++)
      for (int c = -31; c <= 31; c++) begin
        sweep_code = {r < 0, 5'(r < 0 ? -r : r), c < 0, 5'(c < 0 ? -c : c)};
        #1;
        if (reading < best) begin
          best = reading;
          best_code = sweep_code;
        end
      end
    searching = 1'b0;
    search_done = 1'b1;
  end

  real y_txp_re, y_txp_im, y_txm_re, y_txm_im, y_pm_re, y_pm_im;
  real y_pr_re, y_pr_im, y_mr_re, y_mr_im, y_rfp_re, y_rfp_im, v_rfp_re, v_rfp_im;

  canceller canceller (
    .code(pins), .frequency, .r_unit, .c_unit, .r_switch, .c_inner_r, .c_inner_c,
    .c_fixed, .g_fixed, .c_txp, .c_txm, .c_tx_cross, .sigma_r, .sigma_c, .seed,
    .y_txp_re, .y_txp_im, .y_txm_re, .y_txm_im, .y_pm_re, .y_pm_im,
    .y_pr_re, .y_pr_im, .y_mr_re, .y_mr_im, .y_rfp_re, .y_rfp_im
  );

  // the replica's two EMFs in antiphase, e_replica between them
  front_end front_end (
    .frequency, .r_replica, .r_antenna, .c_series, .y_in_re, .y_in_im, .g_m_re, .g_m_im,
    .e_txp_re(tx_level * e_replica / 2.0), .e_txp_im(0.0),
    .e_txm_re(-tx_level * e_replica / 2.0), .e_txm_im(0.0),
    .e_leak_re(tx_level * e_leak_re), .e_leak_im(tx_level * e_leak_im),
    .y_txp_re, .y_txp_im, .y_txm_re, .y_txm_im, .y_pm_re, .y_pm_im,
    .y_pr_re, .y_pr_im, .y_mr_re, .y_mr_im, .y_rfp_re, .y_rfp_im,
    .v_rfp_re, .v_rfp_im, .x_re, .x_im, .i_canc_re, .i_canc_im
  );

  baseband baseband (.x_re, .x_im, .mixer_gain, .z_tia, .v_range, .reading, .clip);

endmodule
