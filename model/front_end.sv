// txp, txm and rfp solved as three nodes. The replica drives txp and txm through r_replica each;
// at rfp the canceller meets the antenna branch (r_antenna and cs, its EMF the leakage) and y_in, the
// balun and LNTA input admittance measured without the canceller. The LNTA's output current is
// x = g_m v_rfp. Eliminating txp and txm leaves the canceller as a Norton current i_canc into rfp
// held at 0 V, in parallel with y_rfp - u' A^-1 u, where A is the replica nodes' admittance matrix
// and u = (y_pr, y_mr) their coupling to rfp at the code.
module front_end (
  input  real frequency, r_replica, r_antenna, c_series,
  input  real y_in_re, y_in_im, g_m_re, g_m_im,
  input  real e_txp_re, e_txp_im, e_txm_re, e_txm_im, e_leak_re, e_leak_im,
  input  real y_txp_re, y_txp_im, y_txm_re, y_txm_im, y_pm_re, y_pm_im,
  input  real y_pr_re, y_pr_im, y_mr_re, y_mr_im, y_rfp_re, y_rfp_im,
  output real v_rfp_re, v_rfp_im, x_re, x_im, i_canc_re, i_canc_im
);
  import phasor::*;

  localparam real PI = 3.141592653589793;

  // per draw and TX level: A^-1 = [p q; q r], w = A^-1 (e_txp, e_txm) / r_replica,
  // the antenna's admittance y_ant and Norton current i_ant
  real p_re, p_im, q_re, q_im, r_re, r_im, wp_re, wp_im, wm_re, wm_im;
  real y_ant_re, y_ant_im, i_ant_re, i_ant_im;
  always @* begin : replica_nodes
    complex_t g, a, b, a_pm, det, p, q, r, wp, wm, y_ant, i_ant;
    g = c(1.0 / r_replica, 0.0);
    a = add(g, c(y_txp_re, y_txp_im));
    b = add(g, c(y_txm_re, y_txm_im));
    a_pm = c(y_pm_re, y_pm_im);
    det = add(mul(a, b), mul(c(-1.0, 0.0), mul(a_pm, a_pm)));
    p = div(b, det);
    q = div(mul(c(-1.0, 0.0), a_pm), det);
    r = div(a, det);
    wp = mul(g, add(mul(p, c(e_txp_re, e_txp_im)), mul(q, c(e_txm_re, e_txm_im))));
    wm = mul(g, add(mul(q, c(e_txp_re, e_txp_im)), mul(r, c(e_txm_re, e_txm_im))));
    y_ant = div(c(1.0, 0.0), c(r_antenna, -1.0 / (2.0 * PI * frequency * c_series)));
    i_ant = mul(y_ant, c(e_leak_re, e_leak_im));
    p_re = re(p); p_im = im(p); q_re = re(q); q_im = im(q); r_re = re(r); r_im = im(r);
    wp_re = re(wp); wp_im = im(wp); wm_re = re(wm); wm_im = im(wm);
    y_ant_re = re(y_ant); y_ant_im = im(y_ant); i_ant_re = re(i_ant); i_ant_im = im(i_ant);
  end

  // per code, written out in real arithmetic: Icarus calls functions too slowly for the
  // exhaustive search
  real ap_re, ap_im, am_re, am_im, quad_re, quad_im, y_re, y_im, i_re, i_im, size;
  always @* begin : rfp_node
    // A^-1 u
    ap_re = p_re * y_pr_re - p_im * y_pr_im + q_re * y_mr_re - q_im * y_mr_im;
    ap_im = p_re * y_pr_im + p_im * y_pr_re + q_re * y_mr_im + q_im * y_mr_re;
    am_re = q_re * y_pr_re - q_im * y_pr_im + r_re * y_mr_re - r_im * y_mr_im;
    am_im = q_re * y_pr_im + q_im * y_pr_re + r_re * y_mr_im + r_im * y_mr_re;
    // u' A^-1 u
    quad_re = y_pr_re * ap_re - y_pr_im * ap_im + y_mr_re * am_re - y_mr_im * am_im;
    quad_im = y_pr_re * ap_im + y_pr_im * ap_re + y_mr_re * am_im + y_mr_im * am_re;
    // i_canc = -u' w
    i_canc_re = -(y_pr_re * wp_re - y_pr_im * wp_im + y_mr_re * wm_re - y_mr_im * wm_im);
    i_canc_im = -(y_pr_re * wp_im + y_pr_im * wp_re + y_mr_re * wm_im + y_mr_im * wm_re);
    // v_rfp = (i_ant + i_canc) / (y_rfp - u' A^-1 u + y_ant + y_in)
    y_re = y_rfp_re - quad_re + y_ant_re + y_in_re;
    y_im = y_rfp_im - quad_im + y_ant_im + y_in_im;
    i_re = i_ant_re + i_canc_re;
    i_im = i_ant_im + i_canc_im;
    size = y_re * y_re + y_im * y_im;
    v_rfp_re = (i_re * y_re + i_im * y_im) / size;
    v_rfp_im = (i_im * y_re - i_re * y_im) / size;
    x_re = g_m_re * v_rfp_re - g_m_im * v_rfp_im;
    x_im = g_m_re * v_rfp_im + g_m_im * v_rfp_re;
  end

endmodule
