// kq_ctrl with its register bus and outputs, for benches that declare ref_clk, rst_n, fb and cmp.

  logic        reg_we = 1'b0;
  logic [3:0]  reg_addr = 4'd0;
  logic [15:0] reg_wdata = 16'd0;
  logic [15:0] reg_rdata;
  logic        bias_en, pfd_en, div_rstb, hold, chop, cmp_clk, locked, cal_done, cal_fail;
  logic [1:0]  preset, nsel;
  logic [3:0]  band, gain, mon_sel;
  logic [5:0]  duty_i, duty_q, duty_ib, duty_qb;
  logic [6:0]  skew_i, skew_q, skew_ib, skew_qb;

  kq_ctrl dut (
    .ref_clk, .fb_clk(fb), .rst_n, .cmp, .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
    .bias_en, .pfd_en, .div_rstb, .hold, .preset, .nsel, .band, .gain,
    .duty_i, .duty_q, .duty_ib, .duty_qb, .skew_i, .skew_q, .skew_ib, .skew_qb,
    .mon_sel, .chop, .cmp_clk, .locked, .cal_done, .cal_fail);
