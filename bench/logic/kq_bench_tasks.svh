// Check bookkeeping and register access shared by the logic benches.

  int checks = 0;
  int failures = 0;

  task automatic check(input string name, input bit ok, input string detail);
    checks++;
    if (!ok) failures++;
    $display("CHECK %s %s %s", ok ? "PASS" : "FAIL", name, detail);
  endtask

  task automatic write_reg(input logic [3:0] addr, input logic [15:0] data);
    @(negedge ref_clk);
    reg_addr = addr;
    reg_wdata = data;
    reg_we = 1'b1;
    @(negedge ref_clk);
    reg_we = 1'b0;
  endtask

  // The 1 ns wait lets the read mux settle after the address changes
  task automatic read_reg(input logic [3:0] addr, output logic [15:0] data);
    @(negedge ref_clk);
    reg_addr = addr;
    #1;
    data = reg_rdata;
  endtask
