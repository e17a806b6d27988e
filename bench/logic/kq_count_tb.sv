// Testbench of kq_ctrl with fb driven from the bench.
`timescale 1ns/1fs

module kq_count_tb;

  localparam real REF_HALF_NS = 5.0;
  localparam real PRESET_LOW_V = 0.79574;     // hold block bench at tt
  localparam real PRESET_MIDDLE_V = 0.98959;
  localparam real PRESET_HIGH_V = 1.1834;
  localparam real TIME_LIMIT_NS = 400000.0;

  // CLOCK AND RESET
  logic ref_clk = 1'b0;
  logic rst_n = 1'b1;

  always #(REF_HALF_NS) ref_clk = ~ref_clk;

  // DEVICE
  logic fb = 1'b0;
  logic cmp = 1'b0;

  `include "kq_ctrl_dut.svh"

  // CHECKS AND REGISTERS
  `include "kq_bench_tasks.svh"

  // FB SOURCES
  // Mode 0 is a fixed ratio to the reference, mode 1 a delayed copy of it, mode 2 an oscillator
  // on the band and preset outputs that follows the reference once the hold is released.
  int   fb_mode = 0;
  real  fb_ratio = 1.0;
  real  fb_delay_ns = 0.0;
  real  vco_gain_hz_per_v = 500e6;
  real  vco_band_step = 1.0;
  real  vco_centre_hz = 800e6;

  always @(posedge ref_clk) if (fb_mode == 1) fb <= #(fb_delay_ns) 1'b1;
  always @(negedge ref_clk) if (fb_mode == 1) fb <= #(fb_delay_ns) 1'b0;

  function automatic real vco_fb_hz();
    real volts, ring_hz;
    if (!hold)
      return 100e6;
    volts = (preset == 2'b01) ? PRESET_LOW_V : (preset == 2'b10) ? PRESET_HIGH_V : PRESET_MIDDLE_V;
    ring_hz = vco_centre_hz * (vco_band_step ** (real'(band) - 8.0)) + vco_gain_hz_per_v * (volts - PRESET_MIDDLE_V);
    return ring_hz / (6.0 + nsel);
  endfunction

  always begin
    if (fb_mode == 0) begin
      #(0.5e9 / (100e6 * fb_ratio));
      fb = ~fb;
    end else if (fb_mode == 2) begin
      #(0.5e9 / vco_fb_hz());
      fb = ~fb;
    end else begin
      #1.0;
    end
  end

  // SHARED STEPS
  task automatic start(input int n_value);
    rst_n = 1'b0;
    repeat (4) @(posedge ref_clk);
    @(negedge ref_clk);
    rst_n = 1'b1;
    write_reg(4'd0, 16'h0010 | 16'(n_value - 6));
  endtask

  // Start the ratio source at a given fraction of its period after the next reference edge
  task automatic start_ratio(input real ratio, input real phase);
    fb_mode = 3;
    @(posedge ref_clk);
    #(phase * 10.0 / ratio);
    fb = 1'b0;
    fb_ratio = ratio;
    fb_mode = 0;
  endtask

  // GAIN CODE RULE
  // Pump current of each gain code at N = 8 in uA, pump block bench at tt
  function automatic real pump_units(input int code);
    real current_ua [16];
    current_ua = '{25.2303, 27.2810, 29.3279, 31.3716, 34.0638, 36.8339, 39.5985, 42.3584,
                   45.8780, 49.6058, 53.3258, 57.0389, 61.9284, 66.9571, 71.9736, 76.9788};
    return current_ua[code] / 40.0;
  endfunction

  // Nearest code on a log scale to Icp Kvco / N = 40 uA x 500 MHz/V / 8, Kvco given or read from two counts
  function automatic int best_code(input real kvco_hz_per_v);
    int best;
    real error, best_error;
    best = 0;
    best_error = 1e9;
    for (int code = 0; code < 16; code++) begin
      error = $ln(5e-6 * pump_units(code) * kvco_hz_per_v / 2500.0);
      if (error < 0.0) error = -error;
      if (error < best_error) begin
        best_error = error;
        best = code;
      end
    end
    return best;
  endfunction

  // CASES
  string case_name;

  task automatic count_case(input real ratio, input int expected, input string name);
    logic [15:0] value;
    start(8);
    start_ratio(ratio, 0.3);
    value = 16'd0;
    while (value[7:0] == 8'd0) read_reg(4'd12, value);
    check(name, value[7:0] == 8'(expected), $sformatf("fb at %0.2f of the reference read %0d, expected %0d",
          ratio, value[7:0], expected));
  endtask

  task automatic aligned_case(input real delay_ns, input string name);
    logic [15:0] value;
    bit held;
    fb_mode = 1;
    fb_delay_ns = delay_ns;
    start(8);
    value = 16'd0;
    while (value[7:0] == 8'd0) read_reg(4'd12, value);
    check({name, "_count"}, value[7:0] == 8'd32, $sformatf("fb %0.0f ps after the reference read %0d",
          delay_ns * 1000.0, value[7:0]));
    wait (pfd_en == 1'b1);
    fork
      wait (locked == 1'b1);
      #5000.0;
    join_any
    disable fork;
    held = locked;
    repeat (300) begin
      @(posedge ref_clk);
      if (!locked) held = 1'b0;
    end
    check({name, "_lock"}, held, $sformatf("fb %0.0f ps after the reference, locked=%b", delay_ns * 1000.0, locked));
  endtask

  task automatic slip_case(input real error, input real phase, input string name);
    int run, longest, locks;
    start(8);
    start_ratio(1.0 + error, phase);
    wait (pfd_en == 1'b1);
    run = 0;
    longest = 0;
    locks = 0;
    repeat (1600) begin
      @(posedge ref_clk);
      if (locked) begin
        if (run == 0) locks++;
        run++;
        if (run > longest) longest = run;
      end else begin
        run = 0;
      end
    end
    check(name, longest <= 160, $sformatf("error %0.2f %%, phase %0.2f: %0d locks, longest %0d cycles",
          error * 100.0, phase, locks, longest));
  endtask

  task automatic gain_case(input int n_value, input real kvco, input string name);
    logic [15:0] counts, status;
    int slope, expected;
    real units, distance, best_distance;
    fb_mode = 2;
    vco_gain_hz_per_v = kvco;
    vco_band_step = 1.0;
    vco_centre_hz = 100e6 * n_value;
    start(n_value);
    status = 16'd0;
    while (!status[3]) read_reg(4'd11, status);
    read_reg(4'd12, counts);
    repeat (20) @(posedge ref_clk);
    // Nearest code to the loop target from the two counts, as read
    slope = (counts[7:0] - counts[15:8]) * n_value;
    expected = 0;
    best_distance = 1e18;
    for (int code = 0; code < 16; code++) begin
      units = $floor(pump_units(code) * 64.0 + 0.5);
      distance = units * slope - 7941.0;
      if (distance < 0.0) distance = -distance;
      if (distance < best_distance) begin
        best_distance = distance;
        expected = code;
      end
    end
    check({name, "_from_counts"}, gain == 4'(expected), $sformatf("counts %0d and %0d, code %0d, expected %0d",
          counts[15:8], counts[7:0], gain, expected));
    check({name, "_from_gain"}, int'(gain) >= best_code(kvco) - 1 && int'(gain) <= best_code(kvco) + 1,
          $sformatf("Kvco %0.0f MHz/V at N=%0d, code %0d, nearest %0d", kvco / 1e6, n_value, gain, best_code(kvco)));
  endtask

  task automatic band_step_case(input string name);
    logic [3:0] searched;
    int lows_after_step;
    bit stepped;
    fb_mode = 2;
    vco_gain_hz_per_v = 20e6;
    vco_band_step = 0.88;
    vco_centre_hz = 1000e6 * (0.88 ** 8.0);
    start(8);
    wait (preset == 2'b01);
    searched = band;
    stepped = 1'b0;
    lows_after_step = 0;
    while (hold) begin
      @(posedge ref_clk);
      if (band != searched && !stepped) stepped = 1'b1;
      if (stepped && preset == 2'b01) lows_after_step++;
    end
    check(name, stepped && band == searched - 4'd1 && lows_after_step > 50,
          $sformatf("band %0d after the search, %0d at release, %0d cycles at the low preset after the step",
          searched, band, lows_after_step));
  endtask

  // A running reference must never look lost, with fb from the slowest band at vss to the fastest trial
  task automatic watchdog_case(input real ratio, input string name);
    logic [15:0] status;
    start(8);
    start_ratio(ratio, 0.5);
    #5000.0;
    read_reg(4'd11, status);
    check(name, !status[2], $sformatf("fb at %0.3f of the reference, status=%h", ratio, status));
  endtask

  task automatic register_case();
    logic [15:0] value;
    start(8);
    write_reg(4'd0, 16'h0018);
    write_reg(4'd1, 16'h00a5);
    write_reg(4'd3, 16'h0015);
    write_reg(4'd8, 16'h0071);
    write_reg(4'd10, 16'h0016);
    cmp = 1'b1;
    write_reg(4'd10, 16'h0036);
    repeat (10) @(posedge ref_clk);
    read_reg(4'd10, value);
    check("register_override",
          band == 4'd5 && gain == 4'd10 && duty_q == 6'h15 && skew_ib == 7'h71 && mon_sel == 4'b0110 && chop &&
          value[8] && value[4:0] == 5'h16,
          $sformatf("band %0d gain %0d duty_q %h skew_ib %h mon %b chop %b MON %h", band, gain, duty_q, skew_ib,
          mon_sel, chop, value));
    cmp = 1'b0;
    write_reg(4'd0, 16'h0010);
    repeat (3) @(posedge ref_clk);
    check("register_leave_override", hold && !chop, $sformatf("hold %b chop %b", hold, chop));
  endtask

  // A case that hangs counts as a failed check
  initial begin
    #(TIME_LIMIT_NS);
    check("time_limit", 1'b0, $sformatf("case %s still running at %0.0f us", case_name, TIME_LIMIT_NS / 1000.0));
    $display("SUMMARY checks=%0d failures=%0d", checks, failures);
    $finish;
  end

  initial begin
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "no case: give +case=NAME");

    if (case_name == "count") begin
      count_case(0.97, 31, "count_0p97");
      count_case(1.00, 32, "count_1p00");
      count_case(1.03, 33, "count_1p03");
    end else if (case_name == "aligned") begin
      aligned_case(0.020, "aligned_20ps");
      aligned_case(0.0, "aligned_0ps");
    end else if (case_name == "slip") begin
      slip_case(0.005, 0.0, "slip_0p5pct_phase0");
      slip_case(0.005, 0.33, "slip_0p5pct_phase1");
      slip_case(0.005, 0.67, "slip_0p5pct_phase2");
      slip_case(0.0125, 0.0, "slip_1p25pct_phase0");
      slip_case(0.0125, 0.33, "slip_1p25pct_phase1");
      slip_case(0.0125, 0.67, "slip_1p25pct_phase2");
    end else if (case_name == "gain") begin
      gain_case(8, 250e6, "gain_n8_250");
      gain_case(8, 500e6, "gain_n8_500");
      gain_case(8, 900e6, "gain_n8_900");
      gain_case(7, 400e6, "gain_n7_400");
      gain_case(6, 375e6, "gain_n6_375");
    end else if (case_name == "band_step") begin
      band_step_case("band_step");
    end else if (case_name == "watchdog") begin
      watchdog_case(0.125, "watchdog_quiet_slow_fb");
      watchdog_case(2.0, "watchdog_quiet_fast_fb");
    end else if (case_name == "registers") begin
      register_case();
    end else begin
      $fatal(1, "unknown case %s", case_name);
    end

    $display("SUMMARY checks=%0d failures=%0d", checks, failures);
    $finish;
  end

endmodule
