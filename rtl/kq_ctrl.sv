// Control logic of keaquad: start-up, band search, gain code, lock detection and trim calibration.
module kq_ctrl (
  input  logic        ref_clk,
  input  logic        fb_clk,
  input  logic        rst_n,
  input  logic        cmp,
  input  logic        reg_we,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  output logic        bias_en,
  output logic        pfd_en,
  output logic        div_rstb,
  output logic        hold,
  output logic [1:0]  preset,
  output logic [1:0]  nsel,
  output logic [3:0]  band,
  output logic [3:0]  gain,
  output logic [5:0]  duty_i,
  output logic [5:0]  duty_q,
  output logic [5:0]  duty_ib,
  output logic [5:0]  duty_qb,
  output logic [6:0]  skew_i,
  output logic [6:0]  skew_q,
  output logic [6:0]  skew_ib,
  output logic [6:0]  skew_qb,
  output logic [3:0]  mon_sel,
  output logic        chop,
  output logic        cmp_clk,
  output logic        locked,
  output logic        cal_done,
  output logic        cal_fail
);

  // STEP TIMES IN REFERENCE CYCLES
  localparam int BIAS_CYCLES        = 150;
  localparam int PARK_CYCLES        = 50;   // hold path settles in about 0.45 us
  localparam int GAIN_PARK_CYCLES   = 150;  // a gain count needs vctrl within 2 % of the preset step
  localparam int BAND_SETTLE_CYCLES = 20;
  localparam int BAND_COUNT_CYCLES  = 32;
  localparam int GAIN_COUNT_CYCLES  = 64;
  localparam int READ_TIMEOUT       = 24;
  localparam int LOCK_STABLE_CYCLES = 256;  // four windows of 64
  localparam int ACQUIRE_TIMEOUT    = 4095;

  // Monitor waits are the legs' slow-corner time constant (66 ns) times ln(10 x step), rounded up.
  localparam int WAIT_PAIR = 40;            // 6 time constants
  localparam int WAIT_CHOP = 16;            // 2.3 time constants
  localparam int REACH     = 16;            // the second pass tests up to 15 codes on its side

  localparam logic [7:0] BAND_TARGET = 8'd32;
  localparam logic [7:0] GAIN_TARGET = 8'd64;
  localparam bit         DUTY_RISES_WITH_CODE = 1'b0;  // a higher duty code shortens the high time

  // Pump current of each gain code in units of N x 5 uA, times 64, from the pump block bench at tt (N = 8)
  function automatic logic [6:0] pump_units_x64(input logic [3:0] code);
    case (code)
      4'd0:    return 7'd40;
      4'd1:    return 7'd44;
      4'd2:    return 7'd47;
      4'd3:    return 7'd50;
      4'd4:    return 7'd55;
      4'd5:    return 7'd59;
      4'd6:    return 7'd63;
      4'd7:    return 7'd68;
      4'd8:    return 7'd73;
      4'd9:    return 7'd79;
      4'd10:   return 7'd85;
      4'd11:   return 7'd91;
      4'd12:   return 7'd99;
      4'd13:   return 7'd107;
      4'd14:   return 7'd115;
      default: return 7'd123;
    endcase
  endfunction

  // Icp Kvco / N = 40 uA x 500 MHz/V / 8 in the table's 5 uA units, with Kvco read over 64 cycles at
  // presets 0.388 V apart (hold block bench at tt). kq_cp's unit is 1.08 of that.
  localparam logic [17:0] LOOP_TARGET = 18'd7941;

  localparam logic [1:0] PRESET_MIDDLE = 2'b00;
  localparam logic [1:0] PRESET_LOW    = 2'b01;
  localparam logic [1:0] PRESET_HIGH   = 2'b10;

  // REGISTER ADDRESSES
  localparam logic [3:0] ADDR_CTRL   = 4'd0;
  localparam logic [3:0] ADDR_BAND   = 4'd1;
  localparam logic [3:0] ADDR_MON    = 4'd10;
  localparam logic [3:0] ADDR_STATUS = 4'd11;
  localparam logic [3:0] ADDR_COUNT  = 4'd12;

  typedef enum logic [4:0] {
    S_IDLE, S_BIAS, S_PARK, S_BAND_SETTLE, S_BAND_COUNT, S_BAND_READ,
    S_GAIN_PARK, S_GAIN_COUNT, S_GAIN_READ, S_GAIN_PICK, S_RELEASE, S_ACQUIRE,
    S_CAL_SETUP, S_CAL_TRIAL, S_CAL_WAIT, S_CAL_SAMPLE, S_CAL_NEXT, S_DONE, S_MANUAL
  } state_t;

  // FB DOMAIN

  // Count gate from the reference domain
  logic       gate;                 // reference domain
  logic       gate_fb1, gate_fb2, gate_fb3;
  logic [7:0] count_fb;
  logic       count_valid_fb;

  always_ff @(posedge fb_clk or negedge rst_n) begin
    if (!rst_n) begin
      gate_fb1       <= 1'b0;
      gate_fb2       <= 1'b0;
      gate_fb3       <= 1'b0;
      count_fb       <= 8'd0;
      count_valid_fb <= 1'b0;
    end else begin
      gate_fb1 <= gate;
      gate_fb2 <= gate_fb1;
      gate_fb3 <= gate_fb2;
      if (gate_fb2) begin
        count_valid_fb <= 1'b0;
        if (!gate_fb3)
          count_fb <= 8'd1;
        else if (count_fb != 8'hff)
          count_fb <= count_fb + 8'd1;
      end else if (gate_fb3) begin
        count_valid_fb <= 1'b1;
      end
    end
  end

  // Free-running fb count for the lock detector
  logic [7:0] fb_count, fb_gray;

  always_ff @(posedge fb_clk or negedge rst_n) begin
    if (!rst_n) begin
      fb_count <= 8'd0;
      fb_gray  <= 8'd0;
    end else begin
      fb_count <= fb_count + 8'd1;
      fb_gray  <= (fb_count + 8'd1) ^ ((fb_count + 8'd1) >> 1);
    end
  end

  // Reference watchdog
  logic [4:0] ref_gray;             // reference domain
  logic [4:0] ref_gray_fb1, ref_gray_fb2, ref_gray_fb3;
  logic [2:0] quiet_cycles;
  logic [3:0] alive_cycles;
  logic       ref_lost_fb;
  logic       ref_lost_event_fb;

  always_ff @(posedge fb_clk or negedge rst_n) begin
    if (!rst_n) begin
      ref_gray_fb1      <= 5'd0;
      ref_gray_fb2      <= 5'd0;
      ref_gray_fb3      <= 5'd0;
      quiet_cycles      <= 3'd0;
      alive_cycles      <= 4'd0;
      ref_lost_fb       <= 1'b0;
      ref_lost_event_fb <= 1'b0;
    end else begin
      ref_gray_fb1 <= ref_gray;
      ref_gray_fb2 <= ref_gray_fb1;
      ref_gray_fb3 <= ref_gray_fb2;

      if (ref_gray_fb2 != ref_gray_fb3)
        quiet_cycles <= 3'd0;
      else if (quiet_cycles != 3'd7)
        quiet_cycles <= quiet_cycles + 3'd1;

      // A fast fb sees a reference edge only every other cycle, so the release counts recent edges.
      if (quiet_cycles >= 3'd2)
        alive_cycles <= 4'd0;
      else if (alive_cycles != 4'd15)
        alive_cycles <= alive_cycles + 4'd1;

      if (!ref_lost_fb && quiet_cycles >= 3'd3 && ref_gray_fb2 == ref_gray_fb3) begin
        ref_lost_fb       <= 1'b1;
        ref_lost_event_fb <= ~ref_lost_event_fb;
      end else if (ref_lost_fb && alive_cycles >= 4'd8) begin
        ref_lost_fb <= 1'b0;
      end
    end
  end

  // REFERENCE DOMAIN

  // Synchronisers
  logic       valid_s1, valid_s2;
  logic       cmp_s1, cmp_s2;
  logic       lost_s1, lost_s2, lost_seen;
  logic [7:0] fb_gray_n1, fb_gray_n2;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      valid_s1  <= 1'b0;
      valid_s2  <= 1'b0;
      cmp_s1    <= 1'b0;
      cmp_s2    <= 1'b0;
      lost_s1   <= 1'b0;
      lost_s2   <= 1'b0;
      lost_seen <= 1'b0;
      ref_gray  <= 5'd0;
    end else begin
      valid_s1  <= count_valid_fb;
      valid_s2  <= valid_s1;
      cmp_s1    <= cmp;
      cmp_s2    <= cmp_s1;
      lost_s1   <= ref_lost_event_fb;
      lost_s2   <= lost_s1;
      lost_seen <= lost_s2;
      ref_gray  <= gray_next5(ref_gray);
    end
  end

  // In lock the fb edges sit on the rising reference edges, so the fb count is sampled on the falling edge.
  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      fb_gray_n1 <= 8'd0;
      fb_gray_n2 <= 8'd0;
    end else begin
      fb_gray_n1 <= fb_gray;
      fb_gray_n2 <= fb_gray_n1;
    end
  end

  function automatic logic [4:0] gray_next5(input logic [4:0] g);
    logic [4:0] b;
    b[4] = g[4];
    for (int i = 3; i >= 0; i--) b[i] = b[i+1] ^ g[i];
    b = b + 5'd1;
    return b ^ (b >> 1);
  endfunction

  function automatic logic [7:0] gray_to_binary(input logic [7:0] g);
    logic [7:0] b;
    b[7] = g[7];
    for (int i = 6; i >= 0; i--) b[i] = b[i+1] ^ g[i];
    return b;
  endfunction

  function automatic logic [5:0] step_wait(input logic [7:0] step);
    if (step <= 8'd1)       return 6'd16;
    else if (step <= 8'd2)  return 6'd20;
    else if (step <= 8'd4)  return 6'd25;
    else if (step <= 8'd8)  return 6'd29;
    else if (step <= 8'd16) return 6'd34;
    else if (step <= 8'd32) return 6'd39;
    else if (step <= 8'd64) return 6'd43;
    else                    return 6'd48;
  endfunction

  wire ref_lost_event = lost_s2 ^ lost_seen;

  // Registers
  logic       enable, override;
  logic [1:0] nsel_q;
  logic [3:0] band_q, gain_q;
  logic [5:0] duty_code [4];
  logic [6:0] skew_code [4];
  logic [5:0] duty_kept [4];        // codes of the last completed calibration
  logic [6:0] skew_kept [4];
  logic [3:0] mon_q;
  logic       chop_q;
  logic       mon_result;
  logic       loss_sticky, lost_sticky, band_done, cal_done_q, cal_fail_q;
  logic [7:0] out_of_range;

  // Pending write
  logic        pend_valid;
  logic [3:0]  pend_addr;
  logic [15:0] pend_data;

  // Sequencer
  state_t      state;
  logic [11:0] timer;
  logic [3:0]  trial_bit;
  logic [7:0]  best_error;
  logic [3:0]  best_band;
  logic [7:0]  count_low;
  logic [7:0]  count_last, count_before;
  logic        gain_high_pass, band_stepped, saw_clear;
  logic [3:0]  pick_code;
  logic [17:0] pick_best;
  logic [10:0] gain_slope;
  logic        hold_q, pfd_q, bias_q, div_q;
  logic [1:0]  preset_q;
  logic        cmp_clk_q;
  logic [2:0]  decide_timer;
  logic        lock_run;

  // Calibration
  logic [2:0]        search;
  logic              second_pass;
  logic              end_check;     // repeated decision at an end code
  logic signed [8:0] low, high;
  logic signed [8:0] first_result;
  logic [7:0]        applied_code;
  logic signed [9:0] qb_sum;
  logic [1:0]        sample_timer;

  // Lock detector
  logic [7:0]  ref_count, diff, diff_ref, kept;
  logic [8:0]  stable;
  logic        lock_q, loss_pulse;
  logic [7:0]  departure;

  wire [7:0] fb_sampled = gray_to_binary(fb_gray_n2);
  assign departure = diff - kept;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      ref_count  <= 8'd0;
      diff       <= 8'd0;
      diff_ref   <= 8'd0;
      kept       <= 8'd0;
      stable     <= 9'd0;
      lock_q     <= 1'b0;
      loss_pulse <= 1'b0;
    end else begin
      ref_count  <= ref_count + 8'd1;
      diff       <= fb_sampled - ref_count;
      loss_pulse <= 1'b0;
      if (!lock_run) begin
        lock_q   <= 1'b0;
        stable   <= 9'd0;
        diff_ref <= diff;
      end else if (!lock_q) begin
        if (diff != diff_ref) begin
          diff_ref <= diff;
          stable   <= 9'd0;
        end else if (stable == 9'(LOCK_STABLE_CYCLES - 1)) begin
          lock_q <= 1'b1;
          kept   <= diff_ref;
        end else begin
          stable <= stable + 9'd1;
        end
      end else if (departure >= 8'd2 && departure <= 8'd254) begin
        lock_q     <= 1'b0;
        loss_pulse <= 1'b1;
        stable     <= 9'd0;
        diff_ref   <= diff;
      end
    end
  end

  // Search helpers
  wire              is_duty      = (search < 3'd4);
  wire [7:0]        code_max     = is_duty ? 8'd63 : 8'd127;
  wire signed [8:0] max_signed   = signed'({1'b0, code_max});
  wire              reading_high = cmp_s2 ^ chop_q;
  wire              raise_code   = (search == 3'd7) ? reading_high : (DUTY_RISES_WITH_CODE || !is_duty) ? ~reading_high : reading_high;
  wire [1:0]        slot         = trim_slot(search);
  wire [7:0]        current_code = is_duty ? {2'b00, duty_code[search[1:0]]} : {1'b0, skew_code[slot]};

  // Next trial of the binary search
  // The second pass starts with bounds a reach either side of its first code, so they are clipped to
  // the trim range once its first decision has picked the side.
  wire signed [9:0] mid_sum    = 10'(low) + 10'(high) + 10'sd1;
  wire signed [8:0] mid        = 9'(mid_sum >>> 1);
  wire signed [8:0] raw_low    = raise_code ? mid : low;
  wire signed [8:0] raw_high   = raise_code ? high : mid;
  wire signed [8:0] next_low   = (raw_low < -9'sd1) ? -9'sd1 : raw_low;
  wire signed [8:0] next_high  = (raw_high > max_signed + 9'sd1) ? max_signed + 9'sd1 : raw_high;
  wire signed [9:0] next_sum   = 10'(next_low) + 10'(next_high) + 10'sd1;
  wire [7:0]        next_mid   = 8'(next_sum >>> 1);
  wire              search_end = (next_high - next_low) <= 9'sd1;
  wire              beyond_end = next_low == -9'sd1 || next_low == max_signed;

  // End code decided once more, with the pass result held in low
  wire signed [8:0] pass_result = end_check ? low : next_low;
  wire              outward     = (low < 9'sd0) ? !raise_code : raise_code;

  // The second pass starts on the first pass's result
  wire signed [8:0] start_code  = (pass_result < 9'sd0) ? 9'sd0 : pass_result;

  // Chopped mean, in half codes
  wire signed [9:0] pair_sum    = 10'(first_result) + 10'(pass_result) + 10'sd1;
  wire [6:0]        mean_code   = clamp_code((pair_sum + 10'sd1) >>> 1, code_max);
  wire [6:0]        qb_code     = clamp_code((qb_sum + pair_sum + 10'sd2) >>> 2, code_max);

  function automatic logic [1:0] trim_slot(input logic [2:0] s);
    case (s)
      3'd4:    return 2'd1;
      3'd5:    return 2'd2;
      default: return 2'd3;
    endcase
  endfunction

  function automatic logic [6:0] clamp_code(input logic signed [9:0] value, input logic [7:0] top);
    if (value < 10'sd0)
      return 7'd0;
    else if (value > signed'({2'b00, top}))
      return top[6:0];
    else
      return value[6:0];
  endfunction

  function automatic logic [5:0] trial_wait(input logic [7:0] from_code, input logic [7:0] to_code,
                                            input logic pair_change, input logic chop_change);
    logic [7:0] step;
    logic [5:0] cycles;
    step   = (to_code > from_code) ? to_code - from_code : from_code - to_code;
    cycles = step_wait(step);
    if (pair_change && cycles < 6'(WAIT_PAIR))
      cycles = 6'(WAIT_PAIR);
    if (chop_change && cycles < 6'(WAIT_CHOP))
      cycles = 6'(WAIT_CHOP);
    return cycles;
  endfunction

  // Band and gain helpers
  wire [7:0]  read_count   = (saw_clear && valid_s2) ? count_fb : 8'd0;
  wire        read_ready   = (saw_clear && valid_s2) || timer == 12'd0;
  wire [7:0]  band_error   = (read_count > BAND_TARGET) ? read_count - BAND_TARGET : BAND_TARGET - read_count;
  wire        band_fast    = read_count > BAND_TARGET;
  wire [3:0]  band_next    = (band_fast ? band_q : band_q & ~trial_bit) | (trial_bit >> 1);
  wire [17:0] pick_product = 18'(pump_units_x64(pick_code)) * 18'(gain_slope);
  wire [17:0] pick_error   = (pick_product > LOOP_TARGET) ? pick_product - LOOP_TARGET : LOOP_TARGET - pick_product;

  // Writes during a search wait for its end
  wire        calibrating = (state == S_CAL_SETUP || state == S_CAL_TRIAL || state == S_CAL_WAIT ||
                             state == S_CAL_SAMPLE);
  wire        write_now   = reg_we && !calibrating && !pend_valid;
  wire        apply_write = write_now || (pend_valid && !calibrating);
  wire [3:0]  write_addr  = write_now ? reg_addr : pend_addr;
  // No register takes bits above 7
  /* verilator lint_off UNUSEDSIGNAL */
  wire [15:0] write_data  = write_now ? reg_wdata : pend_data;
  /* verilator lint_on UNUSEDSIGNAL */
  wire        sequencing  = state != S_IDLE && state != S_BIAS && state != S_MANUAL;

  // SEQUENCER AND REGISTERS
  always_ff @(posedge ref_clk or negedge rst_n) begin : sequencer
    logic restart;
    restart = 1'b0;
    if (!rst_n) begin
      enable         <= 1'b1;
      override       <= 1'b0;
      nsel_q         <= 2'd2;
      band_q         <= 4'd8;
      gain_q         <= 4'd6;
      for (int k = 0; k < 4; k++) begin
        duty_code[k] <= 6'd32;
        skew_code[k] <= 7'd64;
        duty_kept[k] <= 6'd32;
        skew_kept[k] <= 7'd64;
      end
      mon_q          <= 4'b1000;
      chop_q         <= 1'b0;
      mon_result     <= 1'b0;
      loss_sticky    <= 1'b0;
      lost_sticky    <= 1'b0;
      band_done      <= 1'b0;
      cal_done_q     <= 1'b0;
      cal_fail_q     <= 1'b0;
      out_of_range   <= 8'd0;
      pend_valid     <= 1'b0;
      pend_addr      <= 4'd0;
      pend_data      <= 16'd0;
      state          <= S_IDLE;
      timer          <= 12'd0;
      trial_bit      <= 4'd8;
      best_error     <= 8'hff;
      best_band      <= 4'd8;
      count_low      <= 8'd0;
      count_last     <= 8'd0;
      count_before   <= 8'd0;
      gain_high_pass <= 1'b0;
      band_stepped   <= 1'b0;
      saw_clear      <= 1'b0;
      pick_code      <= 4'd0;
      pick_best      <= 18'h3ffff;
      gain_slope     <= 11'd0;
      hold_q         <= 1'b1;
      pfd_q          <= 1'b0;
      bias_q         <= 1'b0;
      div_q          <= 1'b0;
      preset_q       <= PRESET_MIDDLE;
      gate           <= 1'b0;
      cmp_clk_q      <= 1'b0;
      decide_timer   <= 3'd0;
      lock_run       <= 1'b0;
      search         <= 3'd0;
      second_pass    <= 1'b0;
      end_check      <= 1'b0;
      low            <= -9'sd1;
      high           <= 9'sd64;
      first_result   <= 9'sd0;
      applied_code   <= 8'd0;
      qb_sum         <= 10'sd0;
      sample_timer   <= 2'd0;
    end else begin
      if (timer != 12'd0)
        timer <= timer - 12'd1;

      // Manual comparator decision
      if (decide_timer != 3'd0) begin
        decide_timer <= decide_timer - 3'd1;
        if (decide_timer == 3'd4)
          cmp_clk_q <= 1'b0;
        if (decide_timer == 3'd1)
          mon_result <= cmp_s2;
      end

      if (reg_we && (calibrating || pend_valid)) begin
        pend_valid <= 1'b1;
        pend_addr  <= reg_addr;
        pend_data  <= reg_wdata;
      end

      case (state)
        // START-UP
        S_IDLE: begin
          bias_q   <= 1'b0;
          div_q    <= 1'b0;
          hold_q   <= 1'b1;
          pfd_q    <= 1'b0;
          lock_run <= 1'b0;
          preset_q <= PRESET_MIDDLE;
          if (enable) begin
            bias_q <= 1'b1;
            timer  <= 12'(BIAS_CYCLES - 1);
            state  <= S_BIAS;
          end
        end

        S_BIAS:
          if (timer == 12'd0) begin
            div_q   <= 1'b1;
            restart = 1'b1;
          end

        // BAND SEARCH
        S_PARK, S_BAND_SETTLE:
          if (timer == 12'd0) begin
            state     <= S_BAND_COUNT;
            gate      <= 1'b1;
            saw_clear <= 1'b0;
            timer     <= 12'(BAND_COUNT_CYCLES - 1);
          end

        S_BAND_COUNT, S_GAIN_COUNT: begin
          if (!valid_s2)
            saw_clear <= 1'b1;
          if (timer == 12'd0) begin
            gate  <= 1'b0;
            if (state == S_BAND_COUNT)
              state <= S_BAND_READ;
            else
              state <= S_GAIN_READ;
            timer <= 12'(READ_TIMEOUT);
          end
        end

        // A higher band is slower, so a fast trial keeps its bit
        S_BAND_READ:
          if (read_ready) begin
            count_before <= count_last;
            count_last   <= read_count;
            if (band_error < best_error) begin
              best_error <= band_error;
              best_band  <= band_q;
            end
            if (trial_bit == 4'd1) begin
              band_q         <= (band_error < best_error) ? band_q : best_band;
              preset_q       <= PRESET_LOW;
              gain_high_pass <= 1'b0;
              state          <= S_GAIN_PARK;
              timer          <= 12'(GAIN_PARK_CYCLES - 1);
            end else begin
              band_q    <= band_next;
              trial_bit <= trial_bit >> 1;
              state     <= S_BAND_SETTLE;
              timer     <= 12'(BAND_SETTLE_CYCLES - 1);
            end
          end

        // GAIN MEASUREMENT
        S_GAIN_PARK:
          if (timer == 12'd0) begin
            state     <= S_GAIN_COUNT;
            gate      <= 1'b1;
            saw_clear <= 1'b0;
            timer     <= 12'(GAIN_COUNT_CYCLES - 1);
          end

        S_GAIN_READ:
          if (read_ready) begin
            count_before <= count_last;
            count_last   <= read_count;
            if (!gain_high_pass) begin
              count_low      <= read_count;
              gain_high_pass <= 1'b1;
              preset_q       <= PRESET_HIGH;
              state          <= S_GAIN_PARK;
              timer          <= 12'(GAIN_PARK_CYCLES - 1);
            end else if (!band_stepped && ((count_low > GAIN_TARGET && band_q != 4'd15) ||
                                           (read_count < GAIN_TARGET && band_q != 4'd0))) begin
              band_q         <= (count_low > GAIN_TARGET) ? band_q + 4'd1 : band_q - 4'd1;
              band_stepped   <= 1'b1;
              gain_high_pass <= 1'b0;
              preset_q       <= PRESET_LOW;
              state          <= S_GAIN_PARK;
              timer          <= 12'(GAIN_PARK_CYCLES - 1);
            end else begin
              gain_slope <= (read_count > count_low) ? 11'(read_count - count_low) * (11'd6 + 11'(nsel_q)) : 11'd0;
              pick_code  <= 4'd0;
              pick_best  <= 18'h3ffff;
              band_done  <= 1'b1;
              state      <= S_GAIN_PICK;
            end
          end

        S_GAIN_PICK: begin
          if (pick_error < pick_best) begin
            pick_best <= pick_error;
            gain_q    <= pick_code;
          end
          if (pick_code == 4'd15) begin
            hold_q   <= 1'b0;
            preset_q <= PRESET_MIDDLE;
            state    <= S_RELEASE;
          end else begin
            pick_code <= pick_code + 4'd1;
          end
        end

        // LOCK
        S_RELEASE: begin
          pfd_q    <= 1'b1;
          lock_run <= 1'b1;
          timer    <= 12'(ACQUIRE_TIMEOUT);
          state    <= S_ACQUIRE;
        end

        S_ACQUIRE:
          if (lock_q) begin
            if (cal_done_q) begin
              state <= S_DONE;
            end else begin
              search       <= 3'd0;
              out_of_range <= 8'd0;
              cal_fail_q   <= 1'b0;
              state        <= S_CAL_SETUP;
            end
          end else if (timer == 12'd0) begin
            restart = 1'b1;
          end

        // CALIBRATION
        S_CAL_SETUP: begin
          mon_q       <= is_duty ? {2'b01, search[1:0]} : {2'b00, search[1:0]};
          chop_q      <= 1'b0;
          second_pass <= 1'b0;
          end_check   <= 1'b0;
          low         <= -9'sd1;
          high        <= max_signed + 9'sd1;
          state       <= S_CAL_TRIAL;
        end

        S_CAL_TRIAL: begin
          if (is_duty)
            duty_code[search[1:0]] <= 6'(mid);
          else
            skew_code[slot] <= 7'(mid);
          applied_code <= 8'(mid);
          timer        <= 12'(trial_wait(current_code, 8'(mid), !second_pass, second_pass) - 6'd1);
          state        <= S_CAL_WAIT;
        end

        S_CAL_WAIT:
          if (timer == 12'd0) begin
            cmp_clk_q    <= 1'b1;
            sample_timer <= 2'd2;
            state        <= S_CAL_SAMPLE;
          end

        // The comparator output passes two flops, so it is used three cycles after the clock edge
        S_CAL_SAMPLE: begin
          sample_timer <= sample_timer - 2'd1;
          if (sample_timer == 2'd1)
            cmp_clk_q <= 1'b0;
          if (sample_timer == 2'd0) begin
            if (!end_check) begin
              low  <= next_low;
              high <= next_high;
            end else begin
              end_check <= 1'b0;
              if (outward) begin
                out_of_range[search] <= 1'b1;
                cal_fail_q           <= 1'b1;
              end
            end

            if (!end_check && !search_end) begin
              if (is_duty)
                duty_code[search[1:0]] <= 6'(next_mid);
              else
                skew_code[slot] <= 7'(next_mid);
              applied_code <= next_mid;
              timer        <= 12'(trial_wait(applied_code, next_mid, 1'b0, 1'b0) - 6'd1);
              state        <= S_CAL_WAIT;
            end else if (!end_check && beyond_end) begin
              end_check <= 1'b1;
              timer     <= 12'(trial_wait(applied_code, applied_code, 1'b0, 1'b0) - 6'd1);
              state     <= S_CAL_WAIT;
            end else if (!second_pass) begin
              first_result <= pass_result;
              second_pass  <= 1'b1;
              chop_q       <= 1'b1;
              low          <= start_code - 9'(REACH);
              high         <= start_code + 9'(REACH);
              state        <= S_CAL_TRIAL;
            end else begin
              if (is_duty)
                duty_code[search[1:0]] <= 6'(mean_code);
              else if (search == 3'd7)
                skew_code[3] <= 7'(qb_code);
              else
                skew_code[slot] <= 7'(mean_code);
              if (search == 3'd6)
                qb_sum <= pair_sum;
              chop_q <= 1'b0;
              state  <= S_CAL_NEXT;
            end
          end
        end

        // A write held during the search lands here, before the next pair is selected
        S_CAL_NEXT:
          if (!pend_valid) begin
            if (search == 3'd7) begin
              mon_q      <= 4'b1000;
              cal_done_q <= 1'b1;
              for (int k = 0; k < 4; k++) begin
                duty_kept[k] <= duty_code[k];
                skew_kept[k] <= skew_code[k];
              end
              state      <= S_DONE;
            end else begin
              search <= search + 3'd1;
              state  <= S_CAL_SETUP;
            end
          end

        S_DONE, S_MANUAL: ;

        default: state <= S_IDLE;
      endcase

      // LOSS OF LOCK AND LOST REFERENCE
      if (loss_pulse && sequencing) begin
        loss_sticky <= 1'b1;
        restart = 1'b1;
      end
      if (ref_lost_event) begin
        lost_sticky <= 1'b1;
        if (sequencing)
          restart = 1'b1;
      end

      // REGISTER WRITES
      if (apply_write) begin
        if (!write_now && !reg_we)
          pend_valid <= 1'b0;
        case (write_addr)
          ADDR_CTRL: begin
            nsel_q   <= (write_data[1:0] == 2'd3) ? 2'd2 : write_data[1:0];
            override <= write_data[3];
            enable   <= write_data[4];
            if (write_data[3]) begin
              restart   = 1'b0;
              gate      <= 1'b0;
              cmp_clk_q <= 1'b0;
              state     <= S_MANUAL;
            end else if (!write_data[4]) begin
              restart = 1'b0;
              state   <= S_IDLE;
            end else if (write_data[2] && write_data[1:0] == nsel_q && !override &&
                         (state == S_DONE || state == S_CAL_NEXT)) begin
              search       <= 3'd0;
              out_of_range <= 8'd0;
              cal_fail_q   <= 1'b0;
              cal_done_q   <= 1'b0;
              state        <= S_CAL_SETUP;
            end else if (state != S_IDLE && state != S_BIAS) begin
              restart = 1'b1;
            end
          end
          ADDR_BAND:
            if (override) begin
              band_q <= write_data[3:0];
              gain_q <= write_data[7:4];
            end
          4'd2, 4'd3, 4'd4, 4'd5:
            if (override)
              duty_code[write_addr[1:0] - 2'd2] <= write_data[5:0];
          4'd6, 4'd7, 4'd8, 4'd9:
            if (override)
              skew_code[write_addr[1:0] - 2'd2] <= write_data[6:0];
          ADDR_MON:
            if (override) begin
              mon_q  <= write_data[3:0];
              chop_q <= write_data[4];
              if (write_data[5] && decide_timer == 3'd0) begin
                cmp_clk_q    <= 1'b1;
                decide_timer <= 3'd6;
              end
            end
          ADDR_STATUS: begin
            if (write_data[1])
              loss_sticky <= 1'b0;
            if (write_data[2])
              lost_sticky <= 1'b0;
          end
          default: ;
        endcase
      end

      // RESTART FROM THE BAND SEARCH
      if (restart) begin
        state        <= S_PARK;
        timer        <= 12'(PARK_CYCLES - 1);
        hold_q       <= 1'b1;
        pfd_q        <= 1'b0;
        lock_run     <= 1'b0;
        preset_q     <= PRESET_MIDDLE;
        band_q       <= 4'd8;
        trial_bit    <= 4'd8;
        best_error   <= 8'hff;
        band_stepped <= 1'b0;
        band_done    <= 1'b0;
        cal_done_q   <= 1'b0;
        gate         <= 1'b0;
        cmp_clk_q    <= 1'b0;
        chop_q       <= 1'b0;
        mon_q        <= 4'b1000;

        // No trial code of an interrupted search may stay on the outputs. A calibration that completes
        // in this cycle keeps its own codes.
        if (!(state == S_CAL_NEXT && search == 3'd7 && !pend_valid)) begin
          for (int k = 0; k < 4; k++) begin
            duty_code[k] <= duty_kept[k];
            skew_code[k] <= skew_kept[k];
          end
        end
      end
    end
  end

  // OUTPUTS
  assign bias_en  = bias_q;
  assign div_rstb = div_q;
  assign hold     = hold_q;
  assign pfd_en   = pfd_q & ~hold_q & ~ref_lost_fb;
  assign preset   = preset_q;
  assign nsel     = nsel_q;
  assign band     = band_q;
  assign gain     = gain_q;
  assign duty_i   = duty_code[0];
  assign duty_q   = duty_code[1];
  assign duty_ib  = duty_code[2];
  assign duty_qb  = duty_code[3];
  assign skew_i   = skew_code[0];
  assign skew_q   = skew_code[1];
  assign skew_ib  = skew_code[2];
  assign skew_qb  = skew_code[3];
  assign mon_sel  = mon_q;
  assign chop     = chop_q;
  assign cmp_clk  = cmp_clk_q;
  assign locked   = lock_q & ~ref_lost_fb;
  assign cal_done = cal_done_q;
  assign cal_fail = cal_fail_q;

  // REGISTER READ
  wire [1:0] read_slot = reg_addr[1:0] - 2'd2;

  always_comb begin
    case (reg_addr)
      ADDR_CTRL:              reg_rdata = {11'd0, enable, override, 1'b0, nsel_q};
      ADDR_BAND:              reg_rdata = {8'd0, gain_q, band_q};
      4'd2, 4'd3, 4'd4, 4'd5: reg_rdata = {10'd0, duty_code[read_slot]};
      4'd6, 4'd7, 4'd8, 4'd9: reg_rdata = {9'd0, skew_code[read_slot]};
      ADDR_COUNT:             reg_rdata = {count_before, count_last};
      ADDR_MON:               reg_rdata = {7'd0, mon_result, 3'd0, chop_q, mon_q};
      ADDR_STATUS:            reg_rdata = {out_of_range, 1'b0, pend_valid, cal_fail_q, cal_done_q, band_done,
                                           lost_sticky, loss_sticky, locked};
      default:                reg_rdata = 16'd0;
    endcase
  end

endmodule
