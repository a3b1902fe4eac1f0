// Elvaquad controller

`timescale 1ns / 100ps

module elvaquad_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  reg_addr,
  input  logic [7:0]  reg_wdata,
  input  logic        reg_we,
  output logic [7:0]  reg_rdata,
  output logic        cal_done,
  output logic        sample_valid,
  output logic        soc,
  output logic        s,
  output logic        t,
  output logic        eoc,
  output logic [6:0]  bits,
  output logic [6:0]  pos,
  output logic [6:0]  neg,
  output logic [6:0]  cal,
  output logic [27:0] trim,
  output logic [2:0]  kd,
  output logic [2:0]  kb,
  output logic        rst1,
  output logic        rst2,
  output logic        cal_pol,
  output logic        hold_i,
  output logic        smp,
  output logic        az,
  output logic        cmp_clk,
  output logic        cmp_en,
  input  logic        cmp_out,
  output logic [11:0] offset,
  output logic [1:0]  offset_pos,
  output logic [1:0]  offset_neg
);

  localparam int BRANCHES = 7;
  localparam int SLOTS = 20;
  localparam logic [4:0] STARTUP_FRAMES = 5'd16;
  localparam logic [4*BRANCHES-1:0] TRIM_IDLE = {BRANCHES{4'b1000}};

  // Calibration: triples a half, branches that reach vout through A
  localparam int TRIPLES = 8;
  localparam int HALF = 3 * TRIPLES;
  localparam logic [BRANCHES-1:0] THROUGH_A = 7'b0010110;

  // cmp_out high means that C1b is too large at the trial code, so the bit is cleared.
  // The sense was taken from the real-number model with ratio errors of both signs.
  localparam logic TOO_HIGH = 1'b1;

  // Register addresses
  localparam logic [3:0] ADDR_SIGN = 4'h7;
  localparam logic [3:0] ADDR_ARRAY = 4'h8;
  localparam logic [3:0] ADDR_MODE = 4'h9;
  localparam logic [3:0] ADDR_CONTROL = 4'hA;
  localparam logic [3:0] ADDR_STATUS = 4'hB;
  localparam logic [3:0] ADDR_WAIT = 4'hC;
  localparam logic [3:0] ADDR_OFFSET1 = 4'hD;
  localparam logic [3:0] ADDR_OFFSET2 = 4'hE;
  localparam logic [3:0] ADDR_TEST = 4'hF;

  typedef enum logic [1:0] {STARTUP, CALIBRATE, READY, RUN} state_t;
  typedef enum logic [2:0] {IDLE, SETUP, CONVERT, TRANSFER, TRACK, DECIDE} role_t;

  state_t state, state_next;
  logic [4:0] slot, slot_next;
  logic [4:0] wait_frames, wait_length;
  logic frame_start, apply, wait_over, entering, calibrating;

  // Calibration sequence
  logic [2:0] cal_branch, cal_branch_next;
  logic [1:0] cal_bit, cal_bit_next;
  logic [5:0] cal_frame, cal_frame_next;
  logic through_a, through_a_next, last_frame, last_decision, calibrated;
  role_t role;
  logic [4:0] position;
  logic [1:0] step;
  logic [4:0] next_position;
  logic lower_triple;
  logic [7:0] test_code;
  logic test_reset, setup_load, deciding;
  logic [3:0] decided_bit, trial_bit;
  logic [BRANCHES-1:0][3:0] search_code;
  logic [5:0] half;

  // Test decision
  logic cal_test, one_triple, testing, test_done, test_decision;
  logic [2:0] test_branch;
  logic [3:0] test_trim;
  logic [BRANCHES-1:0][3:0] trim_next;

  // Shadow registers
  logic [BRANCHES-1:0][7:0] code_shadow;
  logic [6:0] sign_shadow;
  logic [2:0] kd_shadow, kb_shadow;
  logic hold_shadow;
  logic [1:0][6:0] offset_shadow;
  logic skip_cal;
  logic commit_pending;
  logic committed;

  // Active registers
  logic [BRANCHES-1:0][7:0] code_active, code_next;
  logic [6:0] sign_active, sign_next;
  logic [2:0] kd_active, kb_active, kd_next, kb_next;
  logic hold_active, hold_next;
  logic [1:0][6:0] offset_active, offset_next;
  logic [11:0] offset_code;
  logic [1:0] offset_up, offset_down;
  logic [7:0] offset1_read, offset2_read;
  logic [BRANCHES-1:0] code_nonzero, enable_next;
  logic [BRANCHES-1:0][7:0] line_code;
  logic [BRANCHES-1:0] line_sign;
  logic [BRANCHES-1:0] code_bit;
  logic [7:0] code_read;

  // Slot counter
  assign frame_start = slot == 5'(SLOTS - 1);
  assign slot_next = frame_start ? 5'd0 : slot + 5'd1;

  // Commits land on the edge that starts slot 0 while running
  // Outside RUN they land two slots earlier, so that the arrays and branch lines have settled
  // before the integrators are released in slot 19.
  assign apply = commit_pending && (state == RUN ? frame_start : slot_next == 5'(SLOTS - 2));
  assign code_next = apply ? code_shadow : code_active;
  assign sign_next = apply ? sign_shadow : sign_active;
  assign kd_next = apply ? kd_shadow : kd_active;
  assign kb_next = apply ? kb_shadow : kb_active;
  assign hold_next = apply ? hold_shadow : hold_active;
  assign offset_next = apply ? offset_shadow : offset_active;

  // Branch lines from the next codes, or from the calibration frame
  for (genvar b = 0; b < BRANCHES; b++) begin : g_branch
    assign code_nonzero[b] = |code_next[b];
    assign line_code[b] = calibrating ? (role == TRANSFER ? 8'd255 : test_code) : code_next[b];
    assign code_bit[b] = line_code[b][slot_next[3:1]];
  end

  assign line_sign = calibrating ? {BRANCHES{role == CONVERT && step != 2'd0}} : sign_next;

  assign code_read = code_shadow[reg_addr[2:0]];

  // Offset trim lines, sign and magnitude, idle at magnitude zero
  for (genvar i = 0; i < 2; i++) begin : g_offset
    assign offset_code[6 * i +: 6] = offset_next[i][5:0];
    assign offset_up[i] = |offset_next[i][5:0] && !offset_next[i][6];
    assign offset_down[i] = |offset_next[i][5:0] && offset_next[i][6];
  end

  assign offset1_read = {offset_shadow[0][6], 1'b0, offset_shadow[0][5:0]};
  assign offset2_read = {offset_shadow[1][6], 1'b0, offset_shadow[1][5:0]};

  // Branch enables
  always_comb begin
    enable_next = '0;
    if (calibrating) begin
      if (role == CONVERT)
        enable_next[cal_branch_next] = 1'b1;
      else if (role == TRANSFER)
        enable_next[0] = 1'b1;
    end else if (state_next == RUN || entering) begin
      enable_next = code_nonzero;
    end
  end

  // Start-up and mode sequence
  assign wait_over = state != STARTUP || wait_frames >= wait_length;
  assign entering = (state == STARTUP || state == READY) && wait_over && (skip_cal || calibrated)
                    && (committed || apply) && slot_next >= 5'(SLOTS - 2);
  assign calibrating = state_next == CALIBRATE;

  // A calibration set aside by SKIP_CAL ends at the frame boundary, and the filter starts
  // one frame later, so that the integrators are held for a whole frame before they run.
  always_comb begin
    state_next = state;
    if (frame_start) begin
      case (state)
        STARTUP:
          if (wait_over && !skip_cal)
            state_next = CALIBRATE;
          else if (wait_over && committed)
            state_next = RUN;
          else if (wait_over)
            state_next = READY;
        CALIBRATE:
          if (skip_cal || last_frame && (last_decision || testing))
            state_next = READY;
        READY:
          if ((skip_cal || calibrated) && committed)
            state_next = RUN;
          else if (!skip_cal && !calibrated && !(cal_test && test_done))
            state_next = CALIBRATE;
        default: ;
      endcase
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      slot <= 5'(SLOTS - 1);
      state <= STARTUP;
      wait_frames <= '0;
      committed <= 1'b0;
    end else begin
      slot <= slot_next;
      state <= state_next;
      if (frame_start && state == STARTUP && !wait_over)
        wait_frames <= wait_frames + 5'd1;
      if (apply)
        committed <= 1'b1;
    end
  end

  // Decision counters: branch A to J, trim bit 3 to 0, frame within the decision
  assign through_a = THROUGH_A[cal_branch];
  assign half = testing && one_triple ? 6'd3 : 6'(HALF);
  assign last_frame = cal_frame == (through_a ? 2 * half + 6'd4 : 2 * half + 6'd2);
  assign last_decision = cal_branch == 3'(BRANCHES - 1) && cal_bit == 2'd0;

  always_comb begin
    cal_branch_next = cal_branch;
    cal_bit_next = cal_bit;
    cal_frame_next = cal_frame;
    if (!calibrating) begin
      cal_branch_next = cal_test ? test_branch : '0;
      cal_bit_next = 2'd3;
      cal_frame_next = '0;
    end else if (state == CALIBRATE && frame_start) begin
      if (last_frame) begin
        cal_frame_next = '0;
        cal_bit_next = cal_bit - 2'd1;
        if (cal_bit == 2'd0)
          cal_branch_next = cal_branch + 3'd1;
      end else begin
        cal_frame_next = cal_frame + 6'd1;
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cal_branch <= '0;
      cal_bit <= 2'd3;
      cal_frame <= '0;
    end else begin
      cal_branch <= cal_branch_next;
      cal_bit <= cal_bit_next;
      cal_frame <= cal_frame_next;
    end
  end

  // Role of the frame that the next slot belongs to
  // A decision runs setup, the first half, a transfer through A for integrator-1 branches,
  // the track frame, the second half, another transfer and the deciding frame.
  assign through_a_next = THROUGH_A[cal_branch_next];

  always_comb begin
    role = IDLE;
    position = '0;
    if (calibrating) begin
      if (cal_frame_next == 6'd0) begin
        role = SETUP;
      end else if (cal_frame_next <= half) begin
        role = CONVERT;
        position = 5'(cal_frame_next - 6'd1);
      end else if (cal_frame_next == half + 6'd1 && through_a_next) begin
        role = TRANSFER;
      end else if (cal_frame_next == half + 6'd1 + 6'(through_a_next)) begin
        role = TRACK;
      end else if (cal_frame_next <= 2 * half + 6'd1 + 6'(through_a_next)) begin
        role = CONVERT;
        position = 5'(cal_frame_next - half - 6'd2 - 6'(through_a_next));
      end else if (cal_frame_next == 2 * half + 6'd3 && through_a_next) begin
        role = TRANSFER;
      end else begin
        role = DECIDE;
      end
    end
  end

  // Triple: code 128 on the positive network, then 127 and 1 on the negative network
  assign step = 2'(position % 5'd3);
  assign test_code = step == 2'd0 ? 8'd128 : step == 2'd1 ? 8'd127 : 8'd1;

  // Reset of the integrator under test, before each half
  assign test_reset = (role == SETUP || role == TRACK && slot_next >= 5'd16)
                      && slot_next != 5'(SLOTS - 1);
  assign setup_load = role == SETUP && slot_next == 5'(SLOTS - 2);

  // Successive approximation from code 8, MSB first
  assign deciding = state == CALIBRATE && frame_start && last_frame;
  assign decided_bit = 4'(1) << cal_bit;
  assign trial_bit = cal_bit == 2'd0 ? 4'd0 : decided_bit >> 1;

  for (genvar b = 0; b < BRANCHES; b++) begin : g_search
    always_ff @(posedge clk or negedge rst_n) begin
      if (!rst_n)
        search_code[b] <= 4'b1000;
      else if (skip_cal && state != RUN)
        search_code[b] <= 4'b1000;
      else if (deciding && !testing && cal_branch == 3'(b))
        search_code[b] <= (cmp_out == TOO_HIGH ? search_code[b] & ~decided_bit : search_code[b])
                          | trial_bit;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      calibrated <= 1'b0;
    else if (skip_cal && state != RUN)
      calibrated <= 1'b0;
    else if (deciding && last_decision && !testing)
      calibrated <= 1'b1;
  end

  // A test decision is taken with the mode in force when calibration was entered
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      testing <= 1'b0;
      test_done <= 1'b0;
      test_decision <= 1'b0;
    end else begin
      if (!calibrating)
        testing <= cal_test;
      if (reg_we && reg_addr == ADDR_CONTROL && reg_wdata[2])
        test_done <= 1'b0;
      else if (deciding && testing)
        test_done <= 1'b1;
      if (deciding && testing)
        test_decision <= cmp_out;
    end
  end

  // Register writes
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code_shadow <= '0;
      sign_shadow <= '0;
      kd_shadow <= '0;
      kb_shadow <= '0;
      hold_shadow <= 1'b1;
      offset_shadow <= '0;
      skip_cal <= 1'b0;
      wait_length <= STARTUP_FRAMES;
      commit_pending <= 1'b0;
      cal_test <= 1'b0;
      one_triple <= 1'b0;
      test_branch <= '0;
      test_trim <= 4'b1000;
    end else begin
      if (apply)
        commit_pending <= 1'b0;
      if (reg_we) begin
        case (reg_addr)
          4'h0, 4'h1, 4'h2, 4'h3, 4'h4, 4'h5, 4'h6:
            code_shadow[reg_addr[2:0]] <= reg_wdata;
          ADDR_SIGN: sign_shadow <= reg_wdata[6:0];
          ADDR_ARRAY: begin
            kd_shadow <= reg_wdata[2:0];
            kb_shadow <= reg_wdata[6:4];
          end
          ADDR_MODE: hold_shadow <= reg_wdata[0];
          ADDR_WAIT: wait_length <= reg_wdata[4:0];
          ADDR_OFFSET1: offset_shadow[0] <= {reg_wdata[7], reg_wdata[5:0]};
          ADDR_OFFSET2: offset_shadow[1] <= {reg_wdata[7], reg_wdata[5:0]};
          ADDR_TEST: begin
            one_triple <= reg_wdata[7];
            test_branch <= reg_wdata[6:4];
            test_trim <= reg_wdata[3:0];
          end
          ADDR_CONTROL: begin
            skip_cal <= reg_wdata[1];
            cal_test <= reg_wdata[2];
            if (reg_wdata[0])
              commit_pending <= 1'b1;
          end
          default: ;
        endcase
      end
    end
  end

  // Register reads
  always_comb begin
    case (reg_addr)
      4'h0, 4'h1, 4'h2, 4'h3, 4'h4, 4'h5, 4'h6:
        reg_rdata = code_read;
      ADDR_SIGN: reg_rdata = {1'b0, sign_shadow};
      ADDR_ARRAY: reg_rdata = {1'b0, kb_shadow, 1'b0, kd_shadow};
      ADDR_MODE: reg_rdata = {7'd0, hold_shadow};
      ADDR_CONTROL: reg_rdata = {5'd0, cal_test, skip_cal, commit_pending};
      ADDR_STATUS: reg_rdata = {4'd0, test_decision, test_done, state == RUN, cal_done};
      ADDR_WAIT: reg_rdata = {3'd0, wait_length};
      ADDR_OFFSET1: reg_rdata = offset1_read;
      ADDR_OFFSET2: reg_rdata = offset2_read;
      ADDR_TEST: reg_rdata = {one_triple, test_branch, test_trim};
      default: reg_rdata = 8'd0;
    endcase
  end

  // Active registers
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code_active <= '0;
      sign_active <= '0;
      kd_active <= '0;
      kb_active <= '0;
      hold_active <= 1'b1;
      offset_active <= '0;
    end else begin
      code_active <= code_next;
      sign_active <= sign_next;
      kd_active <= kd_next;
      kb_active <= kb_next;
      hold_active <= hold_next;
      offset_active <= offset_next;
    end
  end

  // Phase requests and per-branch lines
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      soc <= 1'b0;
      s <= 1'b0;
      t <= 1'b0;
      eoc <= 1'b0;
      sample_valid <= 1'b0;
      bits <= '0;
      pos <= '0;
      neg <= '0;
      cal_done <= 1'b0;
    end else begin
      soc <= slot_next == 5'd0;
      s <= slot_next[0] && slot_next <= 5'd15;
      t <= !slot_next[0] && slot_next != 5'd0 && slot_next <= 5'd16;
      eoc <= slot_next == 5'd17;
      sample_valid <= state_next == RUN && slot_next >= 5'd18;

      // Serialise LSB first, one bit per S slot, low in idle branches
      if (slot_next[0] && slot_next <= 5'd15)
        bits <= code_bit & enable_next;

      pos <= enable_next & ~line_sign;
      neg <= enable_next & line_sign;
      cal_done <= state_next == RUN;
    end
  end

  // Lines that idle high are held inverted
  // The kit's set flops take about 1.4 ns from clock to output at the slow corner, too long
  // for the blanking gap, so these lines come from reset flops through an inverter.
  logic rst1_n, rst2_n, hold_i_n;
  logic [4*BRANCHES-1:0] trim_flipped;

  assign rst1 = !rst1_n;
  assign rst2 = !rst2_n;
  assign hold_i = !hold_i_n;
  assign trim = trim_flipped ^ TRIM_IDLE;

  // Arrays, integrator resets and offset trims
  // During calibration the offset trims stay idle, because their charge in every EOC would
  // add up over a half and push the integrator out of its range.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      kd <= '0;
      kb <= '0;
      rst1_n <= 1'b0;
      rst2_n <= 1'b0;
      hold_i_n <= 1'b0;
      offset <= '0;
      offset_pos <= '0;
      offset_neg <= '0;
    end else if (calibrating) begin
      if (setup_load) begin
        kd <= 3'd1;
        kb <= through_a_next ? 3'd0 : 3'd1;
      end
      if (through_a_next) begin
        rst1_n <= !test_reset;
        rst2_n <= role == TRANSFER || role == DECIDE || role == TRACK && slot_next < 5'd16
                  || role == CONVERT && position == 5'(half - 6'd1) && slot_next == 5'(SLOTS - 1);
      end else begin
        rst1_n <= 1'b0;
        rst2_n <= !test_reset;
      end
      hold_i_n <= 1'b0;
      offset <= '0;
      offset_pos <= '0;
      offset_neg <= '0;
    end else begin
      kd <= kd_next;
      kb <= kb_next;
      rst1_n <= state_next == RUN || entering && slot_next == 5'(SLOTS - 1);
      rst2_n <= state_next == RUN || entering && slot_next == 5'(SLOTS - 1);
      hold_i_n <= state_next == RUN || entering ? !hold_next : 1'b0;
      offset <= offset_code;
      offset_pos <= offset_up;
      offset_neg <= offset_down;
    end
  end

  // Calibration lines and comparator control
  // The comparator tracks vout in slots 0 to 14 of the track frame, well clear of any EOC, and
  // the integrator under test is reset only from slot 16, after the hold has closed.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cal <= '0;
      cal_pol <= 1'b0;
      smp <= 1'b0;
      az <= 1'b0;
      cmp_clk <= 1'b0;
      cmp_en <= 1'b0;
    end else begin
      if (!calibrating)
        cal <= '0;
      else if (setup_load)
        cal <= BRANCHES'(1) << cal_branch_next;

      if (!calibrating)
        cal_pol <= 1'b0;
      else if (slot_next == 5'(SLOTS - 2) && role == SETUP)
        cal_pol <= 1'b1;
      else if (slot_next == 5'(SLOTS - 2) && role == TRACK)
        cal_pol <= 1'b0;

      smp <= role == TRACK && slot_next <= 5'd14;
      // End the auto-zero a whole slot before the latch, so the preamplifier settles on vout
      az <= role == DECIDE && slot_next == 5'(SLOTS - 3);
      cmp_clk <= role == DECIDE && slot_next == 5'(SLOTS - 1);
      cmp_en <= calibrating;
    end
  end

  // Odd triples of each half run one code below the trial
  // The decision then weighs the ratio half a step below the trial code, so the search ends
  // on the code nearest a ratio of 1 instead of the one below it.
  assign next_position = role == CONVERT ? position + 5'd1 : 5'd0;
  assign lower_triple = (next_position / 5'd3) % 5'd2 == 5'd1;

  // Trims follow the search in slot 18 until the filter runs, and hold while it runs
  // The branch of a test decision holds its test code instead.
  always_comb begin
    trim_next = search_code;
    if (testing)
      trim_next[cal_branch_next] = test_trim;
    else if (calibrating && lower_triple && search_code[cal_branch] != 4'd0)
      trim_next[cal_branch] = search_code[cal_branch] - 4'd1;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      trim_flipped <= '0;
    else if (state_next != RUN && slot_next == 5'(SLOTS - 2))
      trim_flipped <= trim_next ^ TRIM_IDLE;
  end

endmodule
