// Closed-loop testbench of kq_ctrl around the core model.
`timescale 1ns/1fs

module kq_loop_tb;

  localparam real REF_HALF_NS = 5.0;
  localparam real TIME_LIMIT_NS = 200000.0;
  localparam real SETTLE_LIMIT_NS = 40000.0;

  // CLOCK AND RESET
  logic ref_run = 1'b1;
  logic ref_clk = 1'b0;
  logic rst_n = 1'b1;

  always begin
    #(REF_HALF_NS);
    if (ref_run) ref_clk = ~ref_clk;
  end

  // DEVICE AND MODEL
  logic fb, cmp, cmp_monitor, phase_i, phase_q, phase_ib, phase_qb;
  real  vctrl;

  `include "kq_ctrl_dut.svh"

  // The filter steps every 1 ns with the pump off in Icarus and every 200 ps in Verilator, and every 100 ps
  // while the pump drives, against the model's own 100 ps and 10 ps, because the run time follows the number
  // of steps. Verilator with a 1 ns step ran vctrl out of the supply range in a cold start at N = 6.
`ifdef __ICARUS__
  localparam real FILTER_COARSE_S = 1e-9;
`else
  localparam real FILTER_COARSE_S = 200e-12;
`endif

  kq_core_model #(.FILTER_COARSE_S(FILTER_COARSE_S), .FILTER_FINE_S(100e-12)) core (
    .ref_clk, .bias_en, .pfd_en, .rstb(div_rstb), .n(nsel), .band, .gain, .hold, .p(preset),
    .duty_i, .duty_q, .duty_ib, .duty_qb, .skew_i, .skew_q, .skew_ib, .skew_qb,
    .mon_sel, .chop, .cclk(cmp_clk), .phi(phase_i), .phq(phase_q), .phib(phase_ib), .phqb(phase_qb),
    .fb, .cmp(cmp_monitor), .vctrl);

  // Comparator output stuck at a level from reset, or the monitor's own
  int stuck_level = -1;

  initial void'($value$plusargs("level=%d", stuck_level));

  assign cmp = (stuck_level == 0) ? 1'b0 : (stuck_level == 1) ? 1'b1 : cmp_monitor;

  // CHECKS AND REGISTERS
  `include "kq_bench_tasks.svh"

  task automatic result(input string name, input real value);
    $display("RESULT %s %0.6g", name, value);
  endtask

  // WATCHERS
  int   pump_while_held = 0;
  real  last_fb_ns = -1.0;
  real  shortest_fb_ns = 1e9;

  // Sampled mid-cycle, because hold and pfd_en change on the same clock edge
  always @(negedge ref_clk)
    if (rst_n && pfd_en && hold) pump_while_held++;

  real first_lock_ns = -1.0;

  // Results of both passes of each search, read as chop falls at the search's end
  int pass_gap [8];

  always @(negedge chop)
    if (!hold && mon_sel[3] == 1'b0) pass_gap[dut.search] = int'(dut.low) - int'(dut.first_result);

  always @(posedge locked)
    if (first_lock_ns < 0.0) first_lock_ns = $realtime;

  real  fb_period_ns = 0.0;

  always @(posedge fb) begin
    if (hold && last_fb_ns > 0.0 && $realtime - last_fb_ns < shortest_fb_ns)
      shortest_fb_ns = $realtime - last_fb_ns;
    if (last_fb_ns > 0.0) fb_period_ns = $realtime - last_fb_ns;
    last_fb_ns = $realtime;
  end

  task automatic write_n(input int n_value);
    write_reg(4'd0, 16'h0010 | 16'(n_value - 6));
  endtask

  // Waits for a condition with a bound in ns, returns the time taken or -1
  task automatic wait_done(input real limit_ns, output real taken_ns);
    real start_ns;
    start_ns = $realtime;
    taken_ns = -1.0;
    while ($realtime - start_ns < limit_ns) begin
      @(posedge ref_clk or negedge ref_clk);
      if (cal_done && locked) begin
        taken_ns = $realtime - start_ns;
        break;
      end
    end
  endtask

  // PHASE MEASUREMENT
  real last_rise [4];
  real high_ns [4];

  // The watchers sleep until calibration is done, so that they do not wake on every output edge of a run.
  // measure_phases starts at least one reference cycle later, so both edges of every phase have been seen.
  always begin wait (cal_done); @(posedge phase_i) last_rise[0] = $realtime; end
  always begin wait (cal_done); @(posedge phase_q) last_rise[1] = $realtime; end
  always begin wait (cal_done); @(posedge phase_ib) last_rise[2] = $realtime; end
  always begin wait (cal_done); @(posedge phase_qb) last_rise[3] = $realtime; end
  always begin wait (cal_done); @(negedge phase_i) high_ns[0] = $realtime - last_rise[0]; end
  always begin wait (cal_done); @(negedge phase_q) high_ns[1] = $realtime - last_rise[1]; end
  always begin wait (cal_done); @(negedge phase_ib) high_ns[2] = $realtime - last_rise[2]; end
  always begin wait (cal_done); @(negedge phase_qb) high_ns[3] = $realtime - last_rise[3]; end

  // Spacing between rising edges and duty, averaged over 64 output cycles
  real spacing [4];
  real duty [4];

  task automatic measure_phases();
    real edge_ns [5], period_ns;
    for (int k = 0; k < 4; k++) begin
      spacing[k] = 0.0;
      duty[k] = 0.0;
    end
    for (int cycle = 0; cycle < 64; cycle++) begin
      @(posedge phase_i) edge_ns[0] = $realtime;
      @(posedge phase_q) edge_ns[1] = $realtime;
      @(posedge phase_ib) edge_ns[2] = $realtime;
      @(posedge phase_qb) edge_ns[3] = $realtime;
      @(posedge phase_i) edge_ns[4] = $realtime;
      #0.01;
      period_ns = edge_ns[4] - edge_ns[0];
      for (int k = 0; k < 4; k++) begin
        spacing[k] = spacing[k] + 360.0 * (edge_ns[k + 1] - edge_ns[k]) / period_ns / 64.0;
        duty[k] = duty[k] + 100.0 * high_ns[k] / period_ns / 64.0;
      end
    end
  endtask

  // SHARED STEPS
  real released_ns;

  task automatic start(input int n_value);
    rst_n = 1'b0;
    repeat (4) @(posedge ref_clk);
    @(negedge ref_clk);
    rst_n = 1'b1;
    released_ns = $realtime;
    write_n(n_value);
  endtask

  task automatic report_state(input string tag);
    logic [15:0] status;
    read_reg(4'd11, status);
    result({tag, "_band"}, band);
    result({tag, "_gain"}, gain);
    result({tag, "_n"}, 6 + nsel);
    result({tag, "_vctrl_v"}, vctrl);
    result({tag, "_status"}, status);
    result({tag, "_duty_code_0"}, duty_i);
    result({tag, "_duty_code_1"}, duty_q);
    result({tag, "_duty_code_2"}, duty_ib);
    result({tag, "_duty_code_3"}, duty_qb);
    result({tag, "_skew_code_1"}, skew_q);
    result({tag, "_skew_code_2"}, skew_ib);
    result({tag, "_skew_code_3"}, skew_qb);
    for (int k = 0; k < 8; k++)
      result($sformatf("%s_pass_gap_%0d", tag, k), pass_gap[k]);
  endtask

  // TRIM CODES
  typedef struct packed {
    logic [5:0] duty_i, duty_q, duty_ib, duty_qb;
    logic [6:0] skew_i, skew_q, skew_ib, skew_qb;
  } codes_t;

  function automatic codes_t codes_now();
    return '{duty_i, duty_q, duty_ib, duty_qb, skew_i, skew_q, skew_ib, skew_qb};
  endfunction

  function automatic string codes_text(input codes_t c);
    return $sformatf("duty %0d %0d %0d %0d, skew %0d %0d %0d %0d", c.duty_i, c.duty_q, c.duty_ib, c.duty_qb,
                     c.skew_i, c.skew_q, c.skew_ib, c.skew_qb);
  endfunction

  // Stops the reference for 2 us with vctrl emptied once the PFD is held, as a lost reference leaves it.
  // cleared tells whether lock and the PFD stayed off at 1 us after that and at the end of the stop.
  task automatic stop_reference(output real held_ns, output real fb_period_at_stop_ns, output bit cleared);
    real stop_ns;
    @(negedge ref_clk);
    ref_run = 1'b0;
    stop_ns = $realtime;
    fb_period_at_stop_ns = fb_period_ns;
    fork
      wait (pfd_en == 1'b0 && locked == 1'b0);
      #500.0;
    join_any
    disable fork;
    held_ns = $realtime - stop_ns;
    core.lf.set_state(0.0, 0.0);
    #1000.0;
    cleared = !locked && !pfd_en;
    #(2000.0 - ($realtime - stop_ns));
    cleared = cleared && !locked && !pfd_en;
    ref_run = 1'b1;
  endtask

  task automatic cold_start(input string tag, input int n_value, input bit expect_pass);
    real taken_ns;
    logic [15:0] status;
    bit stayed;
    start(n_value);
    wait_done(SETTLE_LIMIT_NS + 2000.0, taken_ns);
    if (taken_ns > 0.0) taken_ns = $realtime - released_ns;
    result({tag, "_settle_us"}, taken_ns / 1000.0);
    result({tag, "_lock_us"}, (first_lock_ns - released_ns) / 1000.0);
    check({tag, "_settled_in_40us"}, taken_ns > 0.0 && taken_ns <= SETTLE_LIMIT_NS,
          $sformatf("N=%0d lock and calibration done at %0.2f us", n_value, taken_ns / 1000.0));
    if (taken_ns < 0.0) return;
    report_state(tag);
    check({tag, "_monitor_idle"}, mon_sel[3] == 1'b1, $sformatf("mon_sel=%b after calibration", mon_sel));
    if (expect_pass) begin
      check({tag, "_calibration_passed"}, !cal_fail, $sformatf("cal_fail=%b", cal_fail));
      measure_phases();
      for (int k = 0; k < 4; k++) begin
        result($sformatf("%s_spacing_%0d_deg", tag, k), spacing[k]);
        result($sformatf("%s_duty_%0d_pct", tag, k), duty[k]);
      end
      check({tag, "_spacing_after_calibration"},
            spacing[0] > 87.5 && spacing[0] < 92.5 && spacing[1] > 87.5 && spacing[1] < 92.5 &&
            spacing[2] > 87.5 && spacing[2] < 92.5 && spacing[3] > 87.5 && spacing[3] < 92.5,
            $sformatf("%0.2f %0.2f %0.2f %0.2f deg", spacing[0], spacing[1], spacing[2], spacing[3]));
      check({tag, "_duty_after_calibration"},
            duty[0] > 49.0 && duty[0] < 51.0 && duty[1] > 49.0 && duty[1] < 51.0 &&
            duty[2] > 49.0 && duty[2] < 51.0 && duty[3] > 49.0 && duty[3] < 51.0,
            $sformatf("%0.2f %0.2f %0.2f %0.2f %%", duty[0], duty[1], duty[2], duty[3]));
    end
    stayed = 1'b1;
    repeat (200) begin
      @(posedge ref_clk);
      if (!locked) stayed = 1'b0;
    end
    read_reg(4'd11, status);
    check({tag, "_lock_held"}, stayed && !status[1], $sformatf("status=%h", status));
  endtask

  // CASES
  string case_name;
  string tag;
  int n_value;

  // A case that hangs counts as a failed check
  initial begin
    #(TIME_LIMIT_NS);
    check("time_limit", 1'b0, $sformatf("case %s still running at %0.0f us", case_name, TIME_LIMIT_NS / 1000.0));
    $display("SUMMARY checks=%0d failures=%0d", checks, failures);
    $finish;
  end

  initial begin
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "no case: give +case=NAME");
    if (!$value$plusargs("tag=%s", tag)) tag = case_name;
    if (!$value$plusargs("n=%d", n_value)) n_value = 8;

    if (case_name == "cold") begin
        cold_start(tag, n_value, 1'b1);
        if (n_value == 6)
          check({tag, "_fastest_trial_fb"}, shortest_fb_ns >= 5.0,
                $sformatf("shortest fb period while held %0.3f ns", shortest_fb_ns));
    end else if (case_name == "trim_fail") begin
        real taken_ns;
        logic [15:0] status;
        int search_index;
        if (!$value$plusargs("search=%d", search_index)) $fatal(1, "no search index: give +search=K");
        start(n_value);
        wait_done(SETTLE_LIMIT_NS + 2000.0, taken_ns);
        read_reg(4'd11, status);
        result({tag, "_status"}, status);
        check({tag, "_calibration_fail"}, taken_ns > 0.0 && cal_fail && status[5] && status[8 + search_index],
              $sformatf("done after %0.2f us, status=%h, search %0d", taken_ns / 1000.0, status, search_index));
    end else if (case_name == "comparator_stuck") begin
        real taken_ns;
        logic [15:0] status;
        start(n_value);
        wait_done(SETTLE_LIMIT_NS + 2000.0, taken_ns);
        read_reg(4'd11, status);
        result({tag, "_status"}, status);
        check({tag, "_calibration_fail"}, taken_ns > 0.0 && cal_fail && status[5] && status[15:8] == 8'hff,
              $sformatf("comparator at %0d, done after %0.2f us, status=%h", stuck_level, taken_ns / 1000.0, status));
    end else if (case_name == "stop_calibrating") begin
        // The reference stops 1.5 us into the third search of its kind, duty in the first calibration and
        // spacing in a rerun after a completed one
        string during;
        real taken_ns, held_ns, stop_fb_period_ns, restart_ns;
        logic [15:0] status;
        codes_t expected, stopped, seen;
        int wrong;
        string first_wrong;
        bit cleared;
        if (!$value$plusargs("during=%s", during)) $fatal(1, "no search kind: give +during=duty or spacing");
        start(n_value);
        expected = '{6'd32, 6'd32, 6'd32, 6'd32, 7'd64, 7'd64, 7'd64, 7'd64};
        if (during == "spacing") begin
          wait_done(SETTLE_LIMIT_NS + 2000.0, taken_ns);
          check({tag, "_first_calibration"}, taken_ns > 0.0 && !cal_fail,
                $sformatf("done after %0.2f us, cal_fail=%b", taken_ns / 1000.0, cal_fail));
          expected = codes_now();
          write_reg(4'd0, 16'h0014 | 16'(n_value - 6));
          wait (mon_sel == 4'b0010);
        end else begin
          wait (mon_sel == 4'b0110);
        end
        #1500.0;
        stop_reference(held_ns, stop_fb_period_ns, cleared);
        stopped = codes_now();
        result({tag, "_pfd_held_after_ns"}, held_ns);
        check({tag, "_trial_code_at_stop"}, stopped != expected,
              $sformatf("%s at the stop, %s to load", codes_text(stopped), codes_text(expected)));

        // Every code from the restart to lock
        wait (hold == 1'b1);
        restart_ns = $realtime;
        wrong = 0;
        first_wrong = "none";
        while (!locked && $realtime - restart_ns < SETTLE_LIMIT_NS) begin
          @(negedge ref_clk);
          seen = codes_now();
          if (seen != expected) begin
            if (wrong == 0) first_wrong = $sformatf("%s at %0.0f ns", codes_text(seen), $realtime - restart_ns);
            wrong++;
          end
        end
        check({tag, "_codes_at_restart"}, locked && wrong == 0,
              $sformatf("%0d cycles with other codes than %s up to lock at %0.2f us, first %s", wrong,
              codes_text(expected), ($realtime - restart_ns) / 1000.0, first_wrong));

        wait_done(SETTLE_LIMIT_NS, taken_ns);
        if (taken_ns > 0.0) taken_ns = $realtime - restart_ns;
        read_reg(4'd11, status);
        result({tag, "_relock_us"}, taken_ns / 1000.0);
        check({tag, "_calibrated_after_restart"}, taken_ns > 0.0 && taken_ns <= SETTLE_LIMIT_NS && !cal_fail &&
              status[15:8] == 8'h00,
              $sformatf("relock and calibration %0.2f us after the restart, status=%h, %s", taken_ns / 1000.0,
              status, codes_text(codes_now())));
    end else if (case_name == "write_n_calibrating") begin
        real taken_ns, write_ns, restart_ns;
        logic [15:0] status;
        start(8);
        wait (mon_sel[3] == 1'b0);
        #1000.0;
        write_n(n_value);
        write_ns = $realtime;
        read_reg(4'd11, status);
        check({tag, "_write_held"}, status[6] && !hold, $sformatf("status=%h hold=%b after the write", status, hold));
        wait (hold == 1'b1);
        restart_ns = $realtime - write_ns;
        result({tag, "_restart_after_ns"}, restart_ns);
        check({tag, "_restart_at_step_end"}, restart_ns > 30.0 && restart_ns < 5000.0,
              $sformatf("restart %0.1f ns after the write", restart_ns));
        wait_done(SETTLE_LIMIT_NS, taken_ns);
        check({tag, "_relock"}, taken_ns > 0.0 && nsel == 2'(n_value - 6) && !cal_fail,
              $sformatf("N=%0d done %0.2f us after restart", 6 + nsel, taken_ns / 1000.0));
    end else if (case_name == "write_n_locked") begin
        real taken_ns;
        start(7);
        wait_done(SETTLE_LIMIT_NS + 2000.0, taken_ns);
        write_n(n_value);
        repeat (3) @(posedge ref_clk);
        check({tag, "_restart"}, hold && !locked && !cal_done, $sformatf("hold=%b locked=%b", hold, locked));
        wait_done(SETTLE_LIMIT_NS, taken_ns);
        check({tag, "_relock"}, taken_ns > 0.0 && nsel == 2'(n_value - 6) && !cal_fail,
              $sformatf("N=%0d done %0.2f us after the write", 6 + nsel, taken_ns / 1000.0));
    end else if (case_name == "reference_stop") begin
        real taken_ns, held_ns, stop_fb_period_ns;
        logic [15:0] status;
        bit cleared;
        start(n_value);
        wait_done(SETTLE_LIMIT_NS + 2000.0, taken_ns);
        stop_reference(held_ns, stop_fb_period_ns, cleared);
        result({tag, "_pfd_held_after_ns"}, held_ns);
        // Four quiet fb cycles, the two-flop synchroniser and the last edge itself
        check({tag, "_lock_cleared"}, cleared && held_ns < 8.0 * stop_fb_period_ns,
              $sformatf("PFD held and lock cleared %0.1f ns after the stop (fb period %0.2f ns), locked=%b pfd_en=%b at 2 us",
              held_ns, stop_fb_period_ns, locked, pfd_en));
        repeat (8) @(posedge ref_clk);
        read_reg(4'd11, status);
        check({tag, "_reference_lost_flag"}, status[2] && !status[0], $sformatf("status=%h", status));
        wait_done(SETTLE_LIMIT_NS, taken_ns);
        result({tag, "_relock_us"}, taken_ns / 1000.0);
        check({tag, "_relock"}, taken_ns > 0.0, $sformatf("relock and calibration %0.2f us after restore", taken_ns / 1000.0));
    end else begin
      $fatal(1, "unknown case %s", case_name);
    end

    check({tag, "_pump_off_while_held"}, pump_while_held == 0, $sformatf("%0d cycles with pfd_en and hold", pump_while_held));
    $display("SUMMARY checks=%0d failures=%0d", checks, failures);
    $finish;
  end

endmodule
