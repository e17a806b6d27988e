// Reset test of kq_ctrl: no output may be unknown once rst_n is low.
`timescale 1ns/1fs

module kq_reset_tb;

  logic        ref_clk = 1'b0;
  logic        fb = 1'b0;
  logic        rst_n = 1'b1;
  logic        cmp = 1'b0;

  `include "kq_ctrl_dut.svh"

  int unknown = 0;

  task automatic look(input string name, input logic [15:0] value, input int width);
    bit bad;
    bad = 1'b0;
    for (int k = 0; k < width; k++)
      if (value[k] !== 1'b0 && value[k] !== 1'b1) bad = 1'b1;
    if (bad) begin
      unknown++;
      $display("UNKNOWN %s = %b", name, value);
    end
  endtask

  // Neither clock runs, so every flop must take its value from rst_n alone
  initial begin
    #3;
    rst_n = 1'b0;
    #3;
    look("bias_en", 16'(bias_en), 1);
    look("pfd_en", 16'(pfd_en), 1);
    look("div_rstb", 16'(div_rstb), 1);
    look("hold", 16'(hold), 1);
    look("preset", 16'(preset), 2);
    look("nsel", 16'(nsel), 2);
    look("band", 16'(band), 4);
    look("gain", 16'(gain), 4);
    look("duty_i", 16'(duty_i), 6);
    look("duty_q", 16'(duty_q), 6);
    look("duty_ib", 16'(duty_ib), 6);
    look("duty_qb", 16'(duty_qb), 6);
    look("skew_i", 16'(skew_i), 7);
    look("skew_q", 16'(skew_q), 7);
    look("skew_ib", 16'(skew_ib), 7);
    look("skew_qb", 16'(skew_qb), 7);
    look("mon_sel", 16'(mon_sel), 4);
    look("chop", 16'(chop), 1);
    look("cmp_clk", 16'(cmp_clk), 1);
    look("locked", 16'(locked), 1);
    look("cal_done", 16'(cal_done), 1);
    look("cal_fail", 16'(cal_fail), 1);
    for (int addr = 0; addr < 16; addr++) begin
      reg_addr = 4'(addr);
      #1;
      look($sformatf("reg_rdata[%0d]", addr), reg_rdata, 16);
    end
    $display("SUMMARY unknown=%0d", unknown);
    $finish;
  end

endmodule
