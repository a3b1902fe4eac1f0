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

  // Register addresses
  localparam logic [3:0] ADDR_SIGN = 4'h7;
  localparam logic [3:0] ADDR_ARRAY = 4'h8;
  localparam logic [3:0] ADDR_MODE = 4'h9;
  localparam logic [3:0] ADDR_CONTROL = 4'hA;
  localparam logic [3:0] ADDR_STATUS = 4'hB;
  localparam logic [3:0] ADDR_WAIT = 4'hC;
  localparam logic [3:0] ADDR_OFFSET1 = 4'hD;
  localparam logic [3:0] ADDR_OFFSET2 = 4'hE;

  typedef enum logic [1:0] {STARTUP, CALIBRATE, RUN} state_t;

  state_t state, state_next;
  logic [4:0] slot, slot_next;
  logic [4:0] wait_frames, wait_length;
  logic frame_start, apply, wait_over, entering;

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

  // Branch lines from the next codes
  for (genvar b = 0; b < BRANCHES; b++) begin : g_branch
    assign code_nonzero[b] = |code_next[b];
    assign code_bit[b] = code_next[b][slot_next[3:1]];
  end

  assign code_read = code_shadow[reg_addr[2:0]];

  // Offset trim lines, sign and magnitude, idle at magnitude zero
  for (genvar i = 0; i < 2; i++) begin : g_offset
    assign offset_code[6 * i +: 6] = offset_next[i][5:0];
    assign offset_up[i] = |offset_next[i][5:0] && !offset_next[i][6];
    assign offset_down[i] = |offset_next[i][5:0] && offset_next[i][6];
  end

  assign offset1_read = {offset_shadow[0][6], 1'b0, offset_shadow[0][5:0]};
  assign offset2_read = {offset_shadow[1][6], 1'b0, offset_shadow[1][5:0]};

  assign enable_next = state_next == RUN || entering ? code_nonzero : '0;

  // Start-up and mode sequence
  assign wait_over = state != STARTUP || wait_frames >= wait_length;
  assign entering = state != RUN && wait_over && skip_cal && (committed || apply)
                    && slot_next >= 5'(SLOTS - 2);

  always_comb begin
    state_next = state;
    if (frame_start && wait_over) begin
      if (skip_cal && committed)
        state_next = RUN;
      else if (state == STARTUP)
        state_next = CALIBRATE;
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
          ADDR_CONTROL: begin
            skip_cal <= reg_wdata[1];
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
      ADDR_CONTROL: reg_rdata = {6'd0, skip_cal, commit_pending};
      ADDR_STATUS: reg_rdata = {6'd0, state == RUN, cal_done};
      ADDR_WAIT: reg_rdata = {3'd0, wait_length};
      ADDR_OFFSET1: reg_rdata = offset1_read;
      ADDR_OFFSET2: reg_rdata = offset2_read;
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
      kd <= '0;
      kb <= '0;
      rst1 <= 1'b1;
      rst2 <= 1'b1;
      hold_i <= 1'b1;
      cal_done <= 1'b0;
      offset <= '0;
      offset_pos <= '0;
      offset_neg <= '0;
    end else begin
      soc <= slot_next == 5'd0;
      s <= slot_next[0] && slot_next <= 5'd15;
      t <= !slot_next[0] && slot_next != 5'd0 && slot_next <= 5'd16;
      eoc <= slot_next == 5'd17;
      sample_valid <= state_next == RUN && slot_next >= 5'd18;

      // Serialise LSB first, one bit per S slot, low in idle branches
      if (slot_next[0] && slot_next <= 5'd15)
        bits <= code_bit & enable_next;

      pos <= enable_next & ~sign_next;
      neg <= enable_next & sign_next;
      kd <= kd_next;
      kb <= kb_next;
      rst1 <= !(state_next == RUN || entering && slot_next == 5'(SLOTS - 1));
      rst2 <= !(state_next == RUN || entering && slot_next == 5'(SLOTS - 1));
      hold_i <= state_next == RUN || entering ? hold_next : 1'b1;
      cal_done <= state_next == RUN;
      offset <= offset_code;
      offset_pos <= offset_up;
      offset_neg <= offset_down;
    end
  end

  // Calibration is not built yet, so trims stay at mid-scale and its lines stay low
  assign trim = {BRANCHES{4'b1000}};
  assign cal = '0;
  assign cal_pol = 1'b0;
  assign smp = 1'b0;
  assign az = 1'b0;
  assign cmp_clk = 1'b0;
  assign cmp_en = 1'b0;

endmodule
