// 31 R units and 31 C units, each a TX+ and a TX- branch. A branch runs from its replica node
// through its element z_u to an inner node (c_inner to gnd), whose switch pair steers it to rfp
// or to gnd through r_switch. With y_u = 1/z_u, g_sw = 1/r_switch, y_n = jw c_inner and
// s = y_u + g_sw + y_n, one branch adds y_u (y_n + g_sw) / s at its replica node at every code,
// and when steered to rfp also g_sw (y_u + y_n) / s at rfp and -y_u g_sw / s between the two.
module canceller (
  input  logic [11:0] code,  // r_s r_b4..r_b0 c_s c_b4..c_b0
  input  real frequency,
  input  real r_unit, c_unit, r_switch, c_inner_r, c_inner_c,
  input  real c_fixed, g_fixed, c_txp, c_txm, c_tx_cross,
  input  real sigma_r, sigma_c,
  input  int  seed,  // unit errors of one draw; 0 is the nominal canceller
  output real y_txp_re, y_txp_im, y_txm_re, y_txm_im, y_pm_re, y_pm_im,
  output real y_pr_re, y_pr_im, y_mr_re, y_mr_im, y_rfp_re, y_rfp_im
);
  import phasor::*;

  localparam real PI = 3.141592653589793;

  // group sums of the branches, indexed (2 axis + side) 5 + group; axis 0 R, 1 C; side 0 TX+, 1 TX-
  real link_re [0:19], link_im [0:19], dest_re [0:19], dest_im [0:19];

  // the sums over the groups that each magnitude steers, per axis and side: index (2 axis + side) 32 + magnitude
  real link_sum_re [0:127], link_sum_im [0:127], dest_sum_re [0:127], dest_sum_im [0:127];
  int tables = 0;  // counts the tables' updates, so that the steering follows a new draw

  // units and their draw
  always @(seed, frequency, r_unit, c_unit, r_switch, c_inner_r, c_inner_c, c_txp, c_txm, c_tx_cross,
           sigma_r, sigma_c) begin : units
    int state, group, set;
    real omega, error;
    complex_t y_u, g_sw, y_n, s, txp_sum, txm_sum, y_tx, y_dest, y_link;
    omega = 2.0 * PI * frequency;
    state = seed;
    g_sw = c(1.0 / r_switch, 0.0);
    txp_sum = c(0.0, omega * (c_txp + c_tx_cross));
    txm_sum = c(0.0, omega * (c_txm + c_tx_cross));
    for (int k = 0; k < 20; k++) begin
      link_re[k] = 0.0; link_im[k] = 0.0; dest_re[k] = 0.0; dest_im[k] = 0.0;
    end
    for (int axis = 0; axis < 2; axis++)
      for (int unit = 0; unit < 31; unit++)
        for (int side = 0; side < 2; side++) begin
          error = seed == 0 ? 0.0 : (axis == 0 ? sigma_r : sigma_c) * $dist_normal(state, 0, 1000000) / 1.0e6;
          y_u = axis == 0 ? c(1.0 / (r_unit * (1.0 + error)), 0.0) : c(0.0, omega * c_unit * (1.0 + error));
          y_n = c(0.0, omega * (axis == 0 ? c_inner_r : c_inner_c));
          s = add(add(y_u, g_sw), y_n);
          y_tx = div(mul(y_u, add(y_n, g_sw)), s);
          y_dest = div(mul(g_sw, add(y_u, y_n)), s);
          y_link = div(mul(c(-1.0, 0.0), mul(y_u, g_sw)), s);
          group = unit < 16 ? 4 : unit < 24 ? 3 : unit < 28 ? 2 : unit < 30 ? 1 : 0;
          set = (2 * axis + side) * 5 + group;
          link_re[set] += re(y_link); link_im[set] += im(y_link);
          dest_re[set] += re(y_dest); dest_im[set] += im(y_dest);
          if (side == 0) txp_sum = add(txp_sum, y_tx);
          else txm_sum = add(txm_sum, y_tx);
        end
    y_txp_re = re(txp_sum); y_txp_im = im(txp_sum);
    y_txm_re = re(txm_sum); y_txm_im = im(txm_sum);
    y_pm_re = 0.0; y_pm_im = -omega * c_tx_cross;

    // tables of the steered sums
    for (int set = 0; set < 4; set++)
      for (int magnitude = 0; magnitude < 32; magnitude++) begin
        link_sum_re[set * 32 + magnitude] = 0.0; link_sum_im[set * 32 + magnitude] = 0.0;
        dest_sum_re[set * 32 + magnitude] = 0.0; dest_sum_im[set * 32 + magnitude] = 0.0;
        for (int group = 0; group < 5; group++)
          if (magnitude[group]) begin
            link_sum_re[set * 32 + magnitude] += link_re[set * 5 + group];
            link_sum_im[set * 32 + magnitude] += link_im[set * 5 + group];
            dest_sum_re[set * 32 + magnitude] += dest_re[set * 5 + group];
            dest_sum_im[set * 32 + magnitude] += dest_im[set * 5 + group];
          end
      end
    tables++;
  end

  // steering: r_b4..r_b0 (code[10:6]) and c_b4..c_b0 (code[4:0]) pick the groups on rfp
  int r_index, c_index;
  always @(code, tables, g_fixed, c_fixed, frequency) begin
    r_index = (code[11] ? 32 : 0) + code[10:6];
    c_index = (code[5] ? 96 : 64) + code[4:0];
    y_pr_re = (code[11] ? 0.0 : link_sum_re[r_index]) + (code[5] ? 0.0 : link_sum_re[c_index]);
    y_pr_im = (code[11] ? 0.0 : link_sum_im[r_index]) + (code[5] ? 0.0 : link_sum_im[c_index]);
    y_mr_re = (code[11] ? link_sum_re[r_index] : 0.0) + (code[5] ? link_sum_re[c_index] : 0.0);
    y_mr_im = (code[11] ? link_sum_im[r_index] : 0.0) + (code[5] ? link_sum_im[c_index] : 0.0);

    // the fixed admittance on rfp: switch drains and the rfp trunk, at every code
    y_rfp_re = g_fixed + dest_sum_re[r_index] + dest_sum_re[c_index];
    y_rfp_im = 2.0 * PI * frequency * c_fixed + dest_sum_im[r_index] + dest_sum_im[c_index];
  end

endmodule
