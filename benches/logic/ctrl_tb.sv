// Controller testbench

`timescale 1ns / 100ps

module ctrl_tb;

  localparam real PERIOD = 50.0;
  localparam int SLOTS = 20;
  localparam int STARTUP_FRAMES = 16;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic [3:0] reg_addr = '0;
  logic [7:0] reg_wdata = '0;
  logic reg_we = 1'b0;
  logic cmp_out = 1'b0;
  logic [7:0] reg_rdata;
  logic cal_done, sample_valid, soc, s, t, eoc;
  logic [6:0] bits, pos, neg, cal;
  logic [27:0] trim;
  logic [2:0] kd, kb;
  logic rst1, rst2, cal_pol, hold_i, smp, az, cmp_clk, cmp_en;
  logic [11:0] offset;
  logic [1:0] offset_pos, offset_neg;

  elvaquad_ctrl dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  int failures = 0;
  int reported = 0;

  // Reference state
  int slot_ref = SLOTS - 1;
  int frame_ref = -1;
  logic [6:0][7:0] shadow_code, active_code;
  logic [6:0] shadow_sign, active_sign;
  logic [2:0] shadow_kd, shadow_kb, active_kd, active_kb;
  logic shadow_hold, active_hold;
  logic [1:0][6:0] shadow_offset, active_offset;
  logic skip_ref, pending_ref, committed_ref, run_ref, entering_ref, calibrating_ref, ready_ref;
  int wait_ref;
  logic [6:0] last_bits;
  int output_changes;

  task automatic fail(input string message);
    failures++;
    if (reported < 20) begin
      $display("FAIL at %0t ns, frame %0d slot %0d: %s", $time, frame_ref, slot_ref, message);
      reported++;
    end
  endtask

  task automatic reset_reference();
    slot_ref = SLOTS - 1;
    frame_ref = -1;
    shadow_code = '0;
    active_code = '0;
    shadow_sign = '0;
    active_sign = '0;
    shadow_kd = '0;
    shadow_kb = '0;
    active_kd = '0;
    active_kb = '0;
    shadow_hold = 1'b1;
    active_hold = 1'b1;
    shadow_offset = '0;
    active_offset = '0;
    skip_ref = 1'b0;
    pending_ref = 1'b0;
    committed_ref = 1'b0;
    run_ref = 1'b0;
    entering_ref = 1'b0;
    calibrating_ref = 1'b0;
    ready_ref = 1'b0;
    last_bits = '0;
    wait_ref = STARTUP_FRAMES;
  endtask

  // Advance the reference and check every output after each rising edge
  always @(posedge clk) begin
    if (rst_n) begin
      slot_ref = (slot_ref + 1) % SLOTS;
      if (slot_ref == 0) frame_ref++;

      // Commits land in slot 0 while running and in slot 18 otherwise
      if (pending_ref && (run_ref ? slot_ref == 0 : slot_ref == SLOTS - 2)) begin
        active_code = shadow_code;
        active_sign = shadow_sign;
        active_kd = shadow_kd;
        active_kb = shadow_kb;
        active_hold = shadow_hold;
        active_offset = shadow_offset;
        pending_ref = 1'b0;
        committed_ref = 1'b1;
      end
      // Calibration starts after the wait and stops at a frame boundary once skipped
      if (slot_ref == 0 && !run_ref) begin
        if (calibrating_ref) begin
          if (skip_ref) begin
            calibrating_ref = 1'b0;
            ready_ref = 1'b1;
          end
        end else if (ready_ref || frame_ref >= wait_ref) begin
          if (skip_ref && committed_ref) run_ref = 1'b1;
          else if (!skip_ref) calibrating_ref = 1'b1;
          ready_ref = !run_ref && !calibrating_ref;
        end
      end

      // Lines settle in slot 18 and the integrators are released in slot 19 before RUN
      entering_ref = !run_ref && !calibrating_ref && (ready_ref || frame_ref + 1 >= wait_ref) && skip_ref
                     && committed_ref && slot_ref >= SLOTS - 2;
      #2 if (rst_n) check_outputs();
    end
  end

  task automatic check_outputs();
    logic [6:0] nonzero, enabled;
    logic [6:0] expected_bits;
    logic [55:0] flat;
    logic [13:0] offset_flat;
    logic [5:0] magnitude;
    logic negative;
    flat = active_code;
    for (int b = 0; b < 7; b++)
      nonzero[b] = flat[8 * b +: 8] != 8'd0;
    enabled = run_ref || entering_ref ? nonzero : 7'd0;

    // Frame sequence
    if (soc !== (slot_ref == 0)) fail($sformatf("soc %b", soc));
    if (s !== (slot_ref % 2 == 1 && slot_ref <= 15)) fail($sformatf("s %b", s));
    if (t !== (slot_ref % 2 == 0 && slot_ref >= 2 && slot_ref <= 16)) fail($sformatf("t %b", t));
    if (eoc !== (slot_ref == 17)) fail($sformatf("eoc %b", eoc));
    if (sample_valid !== (run_ref && slot_ref >= 18)) fail($sformatf("sample_valid %b", sample_valid));

    // Calibration drives the branch lines, which the calibration runs check on the model
    if (cmp_en !== calibrating_ref) fail($sformatf("cmp_en %b", cmp_en));
    if (trim !== {7{4'b1000}}) fail($sformatf("trim %h", trim));
    if (calibrating_ref) begin
      if (hold_i !== 1'b1 || sample_valid !== 1'b0 || cal_done !== 1'b0) fail("hold_i, sample_valid or cal_done in calibration");
      if (offset !== '0 || (offset_pos | offset_neg) !== '0) fail("offset trim active in calibration");
      if (bits !== last_bits && !(slot_ref % 2 == 1 && slot_ref <= 15)) fail("bits changed outside an S slot");
      last_bits = bits;
      return;
    end

    // Serialised bits, LSB first, held between S slots, low while idle
    if (slot_ref % 2 == 1 && slot_ref <= 15) begin
      for (int b = 0; b < 7; b++)
        expected_bits[b] = flat[8 * b + slot_ref / 2] & enabled[b];
      if (bits !== expected_bits)
        fail($sformatf("S%0d bits %b, expected %b", slot_ref / 2, bits, expected_bits));
    end else if (bits !== last_bits) begin
      fail($sformatf("bits changed outside an S slot to %b", bits));
    end
    last_bits = bits;

    // Branch and array lines
    if (pos !== (enabled & ~active_sign)) fail($sformatf("pos %b", pos));
    if (neg !== (enabled & active_sign)) fail($sformatf("neg %b", neg));
    if (kd !== active_kd || kb !== active_kb) fail($sformatf("kd %0d kb %0d", kd, kb));
    if (hold_i !== (run_ref || entering_ref ? active_hold : 1'b1)) fail($sformatf("hold_i %b", hold_i));
    if (rst1 !== !(run_ref || entering_ref && slot_ref == SLOTS - 1)
        || rst2 !== !(run_ref || entering_ref && slot_ref == SLOTS - 1))
      fail($sformatf("rst1 %b rst2 %b", rst1, rst2));
    if (cal_done !== run_ref) fail($sformatf("cal_done %b", cal_done));

    // Offset trims, applied with the programme
    offset_flat = active_offset;
    for (int i = 0; i < 2; i++) begin
      magnitude = offset_flat[7 * i +: 6];
      negative = offset_flat[7 * i + 6];
      if (offset[6 * i +: 6] !== magnitude
          || offset_pos[i] !== (magnitude != 0 && !negative)
          || offset_neg[i] !== (magnitude != 0 && negative))
        fail($sformatf("offset %0d: code %h, pos %b, neg %b", i + 1, offset[6 * i +: 6],
                       offset_pos[i], offset_neg[i]));
    end

    // Calibration lines idle
    if (cal !== '0 || cal_pol !== 1'b0 || smp !== 1'b0 || az !== 1'b0
        || cmp_clk !== 1'b0 || cmp_en !== 1'b0)
      fail("calibration line active");
  endtask

  // Count edges on which the programme outputs change
  logic [35:0] programme_lines, programme_last;
  assign programme_lines = {pos, neg, kd, kb, offset, offset_pos, offset_neg};
  always @(posedge clk) begin
    #3;
    if (rst_n && programme_lines !== programme_last) begin
      output_changes++;
      if (slot_ref != 0 && slot_ref != SLOTS - 2) fail("programme outputs changed outside slots 0 and 18");
    end
    programme_last = programme_lines;
  end

  task automatic write_register(input logic [3:0] address, input logic [7:0] value);
    @(negedge clk);
    reg_addr = address;
    reg_wdata = value;
    reg_we = 1'b1;
    @(posedge clk);
    if (address <= 4'h6) shadow_code[address] = value;
    if (address == 4'h7) shadow_sign = value[6:0];
    if (address == 4'h8) begin
      shadow_kd = value[2:0];
      shadow_kb = value[6:4];
    end
    if (address == 4'h9) shadow_hold = value[0];
    if (address == 4'hC) wait_ref = value[4:0];
    if (address == 4'hD) shadow_offset[0] = {value[7], value[5:0]};
    if (address == 4'hE) shadow_offset[1] = {value[7], value[5:0]};
    if (address == 4'hA) begin
      skip_ref = value[1];
      if (value[0]) pending_ref = 1'b1;
    end
    @(negedge clk);
    reg_we = 1'b0;
  endtask

  task automatic read_check(input logic [3:0] address, input logic [7:0] expected);
    @(negedge clk);
    reg_addr = address;
    #1;
    if (reg_rdata !== expected)
      fail($sformatf("register %h reads %h, expected %h", address, reg_rdata, expected));
  endtask

  task automatic apply_reset();
    rst_n = 1'b0;
    reset_reference();
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
  endtask

  task automatic wait_frame_slot(input int frame, input int slot);
    while (!(frame_ref == frame && slot_ref == slot)) begin
      @(posedge clk);
      #1;
    end
  endtask

  task automatic load_programme(input logic [6:0][7:0] codes, input logic [6:0] signs,
                                input logic [2:0] d_code, input logic [2:0] b_code,
                                input logic hold);
    for (int b = 0; b < 7; b++)
      write_register(4'(b), codes[b]);
    write_register(4'h7, {1'b0, signs});
    write_register(4'h8, {1'b0, b_code, 1'b0, d_code});
    write_register(4'h9, {7'd0, hold});
  endtask

  // Calibration runs on the model, C1b errors and comparator offset of either sign
  int first_failures, second_failures, third_failures, fourth_failures;
  int test_failures [4];
  logic [7:0] finished;

  cal_run #(.NUMBER(1), .MIRROR(1.0), .COMPARATOR_OFFSET(1e-3)) run1 (first_failures, finished[0]);
  cal_run #(.NUMBER(2), .MIRROR(1.0), .COMPARATOR_OFFSET(-1e-3)) run2 (second_failures, finished[1]);
  cal_run #(.NUMBER(3), .MIRROR(-1.0), .COMPARATOR_OFFSET(1e-3)) run3 (third_failures, finished[2]);
  cal_run #(.NUMBER(4), .MIRROR(-1.0), .COMPARATOR_OFFSET(-1e-3)) run4 (fourth_failures, finished[3]);

  // Test decisions on C and F2 at codes 0 and 15, each with the comparator offset against it
  cal_run #(.NUMBER(5), .COMPARATOR_OFFSET(1e-3), .TEST_BRANCH(1), .TEST_CODE(0), .TEST_ERROR(-0.5))
    run5 (test_failures[0], finished[4]);
  cal_run #(.NUMBER(6), .COMPARATOR_OFFSET(-1e-3), .TEST_BRANCH(1), .TEST_CODE(15), .TEST_ERROR(-0.5))
    run6 (test_failures[1], finished[5]);
  cal_run #(.NUMBER(7), .COMPARATOR_OFFSET(1e-3), .TEST_BRANCH(3), .TEST_CODE(15), .TEST_ERROR(-4.0))
    run7 (test_failures[2], finished[6]);
  cal_run #(.NUMBER(8), .COMPARATOR_OFFSET(-1e-3), .TEST_BRANCH(3), .TEST_CODE(0), .TEST_ERROR(4.0),
            .ONE_TRIPLE(1'b0))
    run8 (test_failures[3], finished[7]);

  function automatic int total_failures();
    total_failures = failures + first_failures + second_failures + third_failures + fourth_failures
                     + test_failures[0] + test_failures[1] + test_failures[2] + test_failures[3];
  endfunction

  // Branch codes, J down to A
  logic [6:0][7:0] first_codes = {8'h3C, 8'h00, 8'hA5, 8'h5A, 8'hFF, 8'h80, 8'h01};
  logic [6:0][7:0] second_codes = {8'h00, 8'h11, 8'h8E, 8'h73, 8'h00, 8'h8E, 8'hAE};

  initial begin
    // Skip bit clear: calibration of branch A starts after the wait
    $display("case: reset with calibration not skipped");
    apply_reset();
    if (rst1 !== 1'b1 || rst2 !== 1'b1 || (pos | neg) !== '0 || hold_i !== 1'b1 || trim !== {7{4'b1000}}
        || offset !== '0 || (offset_pos | offset_neg) !== '0)
      fail("reset values");
    read_check(4'hD, 8'h00);
    read_check(4'hE, 8'h00);
    load_programme(first_codes, 7'b1010110, 3'd2, 3'd5, 1'b0);
    write_register(4'hD, 8'h05);
    write_register(4'hA, 8'h01);
    wait_frame_slot(STARTUP_FRAMES - 1, 19);
    #3;
    if (cmp_en !== 1'b0 || offset !== {6'd0, 6'd5}) fail("calibration started before the wait ended");
    wait_frame_slot(STARTUP_FRAMES + 3, 5);
    #3;
    if (run_ref || cal_done !== 1'b0 || cmp_en !== 1'b1 || cal !== 7'b0000001 || kd !== 3'd1 || kb !== 3'd1
        || (pos | neg) !== 7'b0000001 || rst1 !== 1'b1 || rst2 !== 1'b0 || offset !== '0)
      fail("branch A not under calibration in frame 19");

    // Skip bit set during the wait
    $display("case: skip calibration, both signs, zero code idle");
    apply_reset();
    load_programme(first_codes, 7'b1010110, 3'd2, 3'd5, 1'b0);
    read_check(4'h0, 8'h01);
    read_check(4'h2, 8'hFF);
    read_check(4'h7, 8'h56);
    read_check(4'h8, 8'h52);
    read_check(4'h9, 8'h00);
    write_register(4'hD, 8'hC5);
    write_register(4'hE, 8'h3F);
    read_check(4'hD, 8'h85);
    read_check(4'hE, 8'h3F);
    write_register(4'hA, 8'h03);
    read_check(4'hA, 8'h03);
    wait_frame_slot(STARTUP_FRAMES - 1, 10);
    if (rst1 !== 1'b1 || (pos | neg) !== '0) fail("integrators released before the wait ended");
    wait_frame_slot(STARTUP_FRAMES - 1, 18);
    #3;
    if (rst1 !== 1'b1 || pos !== 7'b0001001 || neg !== 7'b1010110 || kd !== 3'd2 || kb !== 3'd5)
      fail("lines not settled with the integrators held in slot 18");
    if (offset !== {6'd63, 6'd5} || offset_pos !== 2'b10 || offset_neg !== 2'b01)
      fail("offset trims not applied in slot 18");
    wait_frame_slot(STARTUP_FRAMES - 1, 19);
    #3;
    if (rst1 !== 1'b0 || rst2 !== 1'b0 || cal_done !== 1'b0) fail("integrators not released in slot 19");
    wait_frame_slot(STARTUP_FRAMES, 0);
    #3;
    if (rst1 !== 1'b0 || pos !== 7'b0001001 || neg !== 7'b1010110 || cal_done !== 1'b1 || hold_i !== 1'b0)
      fail("first running frame");
    read_check(4'hA, 8'h02);
    read_check(4'hB, 8'h03);

    // Writes spread over frames land together
    $display("case: shadow writes over several frames, one commit");
    output_changes = 0;
    for (int b = 0; b < 7; b++) begin
      wait_frame_slot(STARTUP_FRAMES + 2 + b, 7);
      write_register(4'(b), second_codes[b]);
    end
    wait_frame_slot(STARTUP_FRAMES + 9, 3);
    write_register(4'h7, 8'h4E);
    wait_frame_slot(STARTUP_FRAMES + 10, 9);
    write_register(4'h8, 8'h01);
    write_register(4'h9, 8'h01);
    wait_frame_slot(STARTUP_FRAMES + 11, 2);
    write_register(4'hD, 8'h80);
    write_register(4'hE, 8'h81);
    if (output_changes != 0) fail("programme changed before commit");
    wait_frame_slot(STARTUP_FRAMES + 11, 12);
    write_register(4'hA, 8'h03);
    wait_frame_slot(STARTUP_FRAMES + 12, 0);
    #4;
    if (pos !== 7'b0110001 || neg !== 7'b0001010 || kd !== 3'd1 || kb !== 3'd0 || hold_i !== 1'b1)
      fail("new programme not complete at slot 0");
    if (offset !== {6'd1, 6'd0} || offset_pos !== 2'b00 || offset_neg !== 2'b10)
      fail("new offset trims not complete at slot 0");
    wait_frame_slot(STARTUP_FRAMES + 14, 0);
    if (output_changes != 1) fail($sformatf("programme outputs changed on %0d edges", output_changes));

    // Highpass mode releases the I capacitor
    $display("case: hold_i follows the mode bit");
    write_register(4'h9, 8'h00);
    write_register(4'hA, 8'h03);
    wait_frame_slot(STARTUP_FRAMES + 15, 1);
    if (hold_i !== 1'b0) fail("hold_i not released");

    // Skip bit after the wait
    $display("case: skip bit and commit after the wait");
    apply_reset();
    load_programme(second_codes, 7'b1001110, 3'd1, 3'd0, 1'b1);
    wait_frame_slot(STARTUP_FRAMES + 2, 4);
    if (run_ref) fail("ran without the skip bit");
    write_register(4'hA, 8'h03);
    wait_frame_slot(STARTUP_FRAMES + 4, 19);
    if (!run_ref || cal_done !== 1'b1) fail("late skip did not start frames");

    // Start-up wait shortened by its register
    $display("case: start-up wait of two frames");
    apply_reset();
    read_check(4'hC, 8'h10);
    write_register(4'hC, 8'h02);
    read_check(4'hC, 8'h02);
    load_programme(first_codes, 7'b1010110, 3'd2, 3'd5, 1'b0);
    write_register(4'hA, 8'h03);
    wait_frame_slot(1, 10);
    if (run_ref || rst1 !== 1'b1) fail("integrators released before the short wait ended");
    wait_frame_slot(2, 0);
    #3;
    if (rst1 !== 1'b0 || cal_done !== 1'b1) fail("short wait did not start frames at frame 2");

    // Calibration runs on the model, which go on beside the cases above
    $display("case: calibration on the model, four runs, and four test decisions");
    wait (finished == '1);
    $display("failures = %0d", total_failures());
    $finish(0);
  end

  // Bound the run by cycles, past the calibration runs' 1536 frames
  initial begin
    repeat (32000) @(posedge clk);
    fail("bench timed out");
    $display("failures = %0d", total_failures());
    $finish(0);
  end

endmodule
