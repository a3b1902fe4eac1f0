// Calibration run on the model

`timescale 1ns / 100ps

module cal_run #(
  parameter int NUMBER = 1,
  parameter real MIRROR = 1.0,
  parameter real COMPARATOR_OFFSET = 1e-3,
  parameter int TEST_BRANCH = -1,
  parameter int TEST_CODE = 8,
  parameter bit ONE_TRIPLE = 1'b1,
  parameter real TEST_ERROR = 0.0
) (
  output int failures,
  output logic finished
);

  localparam int SLOTS = 20;
  localparam int STARTUP_FRAMES = 16;
  localparam int FRAME_LIMIT = 1536;
  localparam bit TEST = TEST_BRANCH >= 0;
  localparam int TESTED = TEST ? TEST_BRANCH : 0;
  localparam int TRIPLES = TEST && ONE_TRIPLE ? 1 : 8;
  localparam int WAIT_FRAMES = TEST ? 1 : STARTUP_FRAMES;
  localparam logic [6:0] THROUGH_A = 7'b0010110;
  localparam logic TOO_HIGH = 1'b1;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic [3:0] reg_addr = '0;
  logic [7:0] reg_wdata = '0;
  logic reg_we = 1'b0;
  logic [7:0] reg_rdata;
  logic cmp_out, cal_done, sample_valid, soc, s, t, eoc;
  logic [6:0] bits, pos, neg, cal;
  logic [27:0] trim;
  logic [2:0] kd, kb;
  logic rst1, rst2, cal_pol, hold_i, smp, az, cmp_clk, cmp_en;
  logic [11:0] offset;
  logic [1:0] offset_pos, offset_neg;
  real vin = 0.9;
  real v1, vout;

  elvaquad_ctrl controller (.*);
  elvaquad_model analog (.*);

  always #25 clk = ~clk;

  int reported = 0;

  task automatic fail(input string message);
    failures++;
    if (reported < 10) begin
      $display("FAIL run %0d at %0d ns: %s", NUMBER, $time, message);
      reported++;
    end
  endtask

  function automatic string branch_name(input int b);
    case (b)
      0: branch_name = "A";
      1: branch_name = "C";
      2: branch_name = "F1";
      3: branch_name = "F2";
      4: branch_name = "G";
      5: branch_name = "H";
      default: branch_name = "J";
    endcase
  endfunction

  // Ratio error of each C1b against C1a, in percent, before the run's sign
  // A test decision sets its own error on the branch under test.
  function automatic real ratio_error(input int b);
    if (TEST && b == TEST_BRANCH) return TEST_ERROR;
    case (b)
      0: ratio_error = 0.9;
      1: ratio_error = 0.5;
      2: ratio_error = -0.5;
      3: ratio_error = -0.9;
      4: ratio_error = 0.2;
      5: ratio_error = -0.4;
      default: ratio_error = 0.7;
    endcase
    ratio_error *= MIRROR;
  endfunction

  function automatic real c1b(input int b, input int code);
    c1b = (1.0 + ratio_error(b) / 100.0) * 1e-12 + (code - 8) * 3e-15;
  endfunction

  // Code whose C1b is nearest C1a
  function automatic int nearest_code(input int b);
    real best;
    nearest_code = 0;
    best = 1.0;
    for (int code = 0; code < 16; code++)
      if ((c1b(b, code) - 1e-12) ** 2 < best) begin
        best = (c1b(b, code) - 1e-12) ** 2;
        nearest_code = code;
      end
  endfunction

  // Model parameters, after the model's own defaults at time 0
  // They are written directly, because Icarus 13 takes the first item of set_param's case on
  // a string name whatever the name is, which would set vref instead.
  initial begin
    failures = 0;
    finished = 1'b0;
    #0;
    for (int b = 0; b < 7; b++) begin
      analog.ca[b] = 1e-12;
      for (int code = 0; code < 16; code++)
        analog.cbt[b][code] = c1b(b, code);
    end
    analog.cmp_offset = COMPARATOR_OFFSET;
  end

  // Slot and frame, counted from the release of reset
  int slot = SLOTS - 1;
  int frame = -1;
  int done_frame = -1;
  int calibration_start = -1;
  int cmp_en_rises = 0;

  // Lines seen on the previous slot
  logic [6:0] last_pos, last_neg, last_cal;
  logic [2:0] last_kd, last_kb;
  logic [27:0] last_trim;
  logic last_cal_pol, last_cmp_en, last_smp;

  // Frame record
  logic [6:0] frame_enabled, frame_pos, frame_neg, frame_cal;
  logic [55:0] frame_bits;
  logic frame_rst1, frame_rst2, frame_pol, frame_pol_mixed, frame_test_reset;
  logic frame_smp, frame_az, frame_clk, frame_eoc_smp;
  logic [2:0] frame_kd, frame_kb;
  logic [3:0] frame_trial;
  int frame_reset_after_hold;

  // Decision record
  int decision = 0;
  int test_branch;
  string kinds;
  int first_half, second_half, hold_seen, transfers_after_first, transfers_after_second;
  logic [27:0] expected_code;
  logic [27:0] found_code;
  int frames_of [7];
  string kinds_of;
  int first_triples [7];
  int second_triples [7];
  logic frame_open = 1'b0;
  logic decision_good;
  int smp_slots;
  real held_vout;
  real compared_mv;
  logic test_decision;

  // Model of the search, from code 8, MSB first
  initial begin
    expected_code = {7{4'b1000}};
    for (int b = 0; b < 7; b++) frames_of[b] = 0;
  end

  task automatic start_decision();
    test_branch = TEST ? TEST_BRANCH : decision / 4;
    kinds = "";
    first_half = 0;
    second_half = 0;
    hold_seen = 0;
    transfers_after_first = 0;
    transfers_after_second = 0;
    decision_good = 1'b1;
  endtask

  task automatic decision_fail(input string message);
    decision_good = 1'b0;
    fail($sformatf("%s bit %0d: %s", branch_name(test_branch), 3 - decision % 4, message));
  endtask

  task automatic start_frame();
    frame_open = 1'b1;
    frame_enabled = '0;
    frame_bits = '0;
    frame_pol_mixed = 1'b0;
    frame_pol = cal_pol;
    frame_test_reset = 1'b0;
    frame_smp = 1'b0;
    frame_az = 1'b0;
    frame_clk = 1'b0;
    frame_eoc_smp = 1'b0;
    frame_reset_after_hold = 0;
  endtask

  // Classify a finished calibration frame and check it against its place in the decision
  task automatic close_frame();
    int code, triple_step;
    logic [3:0] trial;
    logic integrator1;
    byte kind;
    integrator1 = THROUGH_A[test_branch];
    code = 0;
    for (int b = 0; b < 7; b++)
      if (frame_enabled[b]) code = frame_bits[8 * b +: 8];

    // Kind: + - 1 for the triple's conversions, a for a transfer, r t d q for quiet frames
    if (frame_enabled == 7'(1) << test_branch && frame_cal == 7'(1) << test_branch) begin
      if (frame_pos[test_branch] && code == 128) kind = "+";
      else if (frame_neg[test_branch] && code == 127) kind = "-";
      else if (frame_neg[test_branch] && code == 1) kind = "1";
      else kind = "?";
    end else if (frame_enabled == 7'b0000001 && frame_pos[0] && code == 255 && integrator1) begin
      kind = "a";
    end else if (frame_enabled == '0) begin
      kind = frame_clk ? "d" : frame_smp ? "t" : frame_test_reset ? "r" : "q";
    end else begin
      kind = "?";
    end
    kinds = $sformatf("%s%c", kinds, kind);

    // Conversions: polarity by half, arrays, integrator resets, trial code
    if (kind == "+" || kind == "-" || kind == "1") begin
      if (hold_seen == 0) first_half++;
      else second_half++;
      if (frame_pol_mixed) decision_fail("cal_pol changed within a conversion");
      if (frame_pol !== (hold_seen == 0)) decision_fail($sformatf("cal_pol %b in half %0d", frame_pol, hold_seen + 1));
      if (integrator1 ? frame_rst1 || !frame_rst2 || frame_kd !== 3'd1 : frame_rst2 || frame_kb !== 3'd1)
        decision_fail($sformatf("%s conversion with rst1 %b rst2 %b kd %0d kb %0d", kind, frame_rst1, frame_rst2,
                                frame_kd, frame_kb));
      trial = TEST ? 4'(TEST_CODE) : expected_code[4 * test_branch +: 4];
      if (!TEST && ((hold_seen == 0 ? first_half : second_half) - 1) / 3 % 2 == 1) trial = trial - 4'd1;
      if (frame_trial !== trial)
        decision_fail($sformatf("trial code %0d, expected %0d", frame_trial, trial));
      if (hold_seen == 0 && transfers_after_first != 0 || hold_seen != 0 && transfers_after_second != 0)
        decision_fail("conversion after the transfer of its half");
    end
    if (kind == "a") begin
      if (frame_rst1 || frame_rst2 || frame_kb !== 3'd0 || frame_cal[0])
        decision_fail($sformatf("transfer with rst1 %b rst2 %b kb %0d cal %b", frame_rst1, frame_rst2, frame_kb, frame_cal));
      if (hold_seen == 0) transfers_after_first++;
      else transfers_after_second++;
    end

    // Track frame: hold after the first half, then reset before the second
    if (kind == "t") begin
      hold_seen++;
      if (frame_reset_after_hold == 0) decision_fail("integrator under test not reset after the hold");
    end
    if (frame_eoc_smp) decision_fail("EOC while smp was high");
    if (kind == "d" && (!frame_az || frame_test_reset)) decision_fail("deciding frame without az or with a reset");
    if (kind == "?") decision_fail($sformatf("unexpected frame: enabled %b pos %b neg %b code %0d cal %b",
                                             frame_enabled, frame_pos, frame_neg, code, frame_cal));
  endtask

  // Close the decision at its comparator clock
  task automatic close_decision();
    string triple, expected;
    logic integrator1;
    int bit_index;
    integrator1 = THROUGH_A[test_branch];
    triple = "";
    for (int k = 0; k < TRIPLES; k++) triple = $sformatf("%s+-1", triple);
    if (integrator1) expected = $sformatf("r%sat%sad", triple, triple);
    else expected = $sformatf("r%st%sd", triple, triple);
    if (kinds != expected)
      decision_fail($sformatf("frames %s, expected %s", kinds, expected));
    if (first_half != 3 * TRIPLES || second_half != 3 * TRIPLES || hold_seen != 1)
      decision_fail($sformatf("%0d and %0d conversions, %0d holds", first_half, second_half, hold_seen));
    if (decision % 4 == 0) begin
      kinds_of = kinds;
      frames_of[test_branch] = kinds.len();
      first_triples[test_branch] = first_half / 3;
      second_triples[test_branch] = second_half / 3;
    end

    // A test decision is only recorded, against the held value that the comparator sees
    if (TEST) begin
      test_decision = cmp_out;
      compared_mv = (vout - analog.held) * 1e3;
      decision++;
      start_decision();
      return;
    end

    // Next trial code from the comparator
    bit_index = 3 - decision % 4;
    if (cmp_out === TOO_HIGH) expected_code[4 * test_branch + bit_index] = 1'b0;
    if (bit_index > 0) expected_code[4 * test_branch + bit_index - 1] = 1'b1;
    decision++;
    start_decision();
  endtask

  // Follow every slot after the controller's edge
  always @(posedge clk) begin
    #2;
    if (rst_n) begin
      slot = soc ? 0 : slot + 1;
      if (soc) frame++;
      if (soc !== (slot == 0)) fail("soc out of step");

      // Calibration window, one pulse of cmp_en
      if (cmp_en && !last_cmp_en) begin
        cmp_en_rises++;
        if (cmp_en_rises == 1) begin
          calibration_start = frame;
          start_decision();
        end
      end
      if (cmp_en && (frame < WAIT_FRAMES || cal_done)) fail("cmp_en outside calibration");
      if (cmp_en && cmp_en_rises > 1) fail("cmp_en rose twice");

      if (cal_done && done_frame < 0) begin
        done_frame = frame;
        found_code = expected_code;
      end
      if (cmp_en) follow_calibration();
      else if (cal_done) follow_run();
      else if (TEST && decision > 0) follow_stop();

      last_pos = pos;
      last_neg = neg;
      last_cal = cal;
      last_kd = kd;
      last_kb = kb;
      last_trim = trim;
      last_cal_pol = cal_pol;
      last_cmp_en = cmp_en;
      last_smp = smp;
    end
  end

  task automatic follow_calibration();
    logic test_rst;
    if (slot == 0) begin
      if (frame_open) close_frame();
      start_frame();
    end
    test_rst = THROUGH_A[test_branch] ? rst1 : rst2;

    // Lines that may change only at the frame boundary or in slot 18
    if (slot != 0 && (pos !== last_pos || neg !== last_neg)) fail($sformatf("pos or neg changed in slot %0d", slot));
    if (slot != SLOTS - 2 && frame > calibration_start
        && (cal !== last_cal || kd !== last_kd || kb !== last_kb || trim !== last_trim || cal_pol !== last_cal_pol))
      fail($sformatf("cal, array, trim or cal_pol changed in slot %0d", slot));
    if (hold_i !== 1'b1 || offset_pos !== '0 || offset_neg !== '0) fail("hold_i low or offset trim active");

    // Serial bits, low in idle branches
    frame_enabled |= pos | neg;
    if (s) begin
      for (int b = 0; b < 7; b++)
        frame_bits[8 * b + slot / 2] = bits[b];
      if ((bits & ~(pos | neg)) !== '0) fail("bits high in an idle branch");
      if (cal_pol !== frame_pol) frame_pol_mixed = 1'b1;
    end
    if (eoc) begin
      frame_pos = pos;
      frame_neg = neg;
      frame_cal = cal;
      frame_rst1 = rst1;
      frame_rst2 = rst2;
      frame_kd = kd;
      frame_kb = kb;
      frame_trial = trim[4 * test_branch +: 4];
    end
    if (test_rst && slot != SLOTS - 1) frame_test_reset = 1'b1;
    if (test_rst && frame_smp && !smp) frame_reset_after_hold++;
    if (test_rst && smp) fail("integrator under test reset while smp is high");

    // Track and hold of vout, still while smp is high
    if (smp) begin
      frame_smp = 1'b1;
      if (!last_smp) begin
        smp_slots = 0;
        held_vout = vout;
      end
      smp_slots++;
      if (eoc) frame_eoc_smp = 1'b1;
      if (vout != held_vout) fail($sformatf("vout moved by %g V while smp was high", vout - held_vout));
    end else if (last_smp && smp_slots < 10) begin
      fail($sformatf("smp high for %0d slots", smp_slots));
    end

    // Auto-zero in slot 18 and decision in slot 19 of the deciding frame
    if (az) begin
      frame_az = 1'b1;
      if (slot != SLOTS - 3) fail($sformatf("az in slot %0d", slot));
    end
    if (cmp_clk) begin
      frame_clk = 1'b1;
      if (slot != SLOTS - 1 || !frame_az) fail($sformatf("cmp_clk in slot %0d", slot));
      close_frame();
      close_decision();
      frame_open = 1'b0;
    end
  endtask

  // Programme lines once running, trims held at the codes found
  logic [6:0][7:0] programme = {8'h00, 8'h00, 8'h40, 8'h20, 8'h18, 8'h30, 8'h40};
  logic [6:0] programme_sign = 7'b0001110;

  task automatic follow_run();
    logic [55:0] flat;
    logic [6:0] enabled;
    flat = programme;
    for (int b = 0; b < 7; b++) enabled[b] = flat[8 * b +: 8] != 8'd0;
    if (pos !== (enabled & ~programme_sign) || neg !== (enabled & programme_sign) || kd !== 3'd2 || kb !== 3'd1)
      fail("programme lines after calibration");
    if (cal !== '0 || cal_pol || smp || az || cmp_clk || rst1 || rst2) fail("calibration lines active while running");
    if (trim !== found_code) fail($sformatf("trim %h, search ended at %h", trim, found_code));
  endtask

  // Lines after a test decision: integrators held, branches idle, the test code still on its trim
  task automatic follow_stop();
    logic [27:0] held_trims;
    held_trims = {7{4'b1000}};
    held_trims[4 * TESTED +: 4] = 4'(TEST_CODE);
    if (!rst1 || !rst2 || (pos | neg) !== '0 || cal !== '0 || smp || az || cmp_clk)
      fail("lines active after the test decision");
    if (trim !== held_trims) fail($sformatf("trim %h after the test decision", trim));
  endtask

  task automatic read_check(input logic [3:0] address, input logic [7:0] expected);
    @(negedge clk);
    reg_addr = address;
    #1;
    if (reg_rdata !== expected)
      fail($sformatf("register %h reads %h, expected %h", address, reg_rdata, expected));
  endtask

  // Test decision from a one-frame wait: one branch, one decision, then stop
  task automatic run_test();
    logic expected;
    write_register(4'hC, 8'h01);
    write_register(4'hF, {ONE_TRIPLE, 3'(TESTED), 4'(TEST_CODE)});
    write_register(4'hA, 8'h04);
    read_check(4'hF, {ONE_TRIPLE, 3'(TESTED), 4'(TEST_CODE)});
    read_check(4'hA, 8'h04);
    read_check(4'hB, 8'h00);
    while (decision < 1 && frame <= 80) @(posedge clk);
    repeat (4 * SLOTS) @(posedge clk);
    #5;

    // The decision against the model's C1b at the held code
    expected = c1b(TESTED, TEST_CODE) > 1e-12 ? TOO_HIGH : !TOO_HIGH;
    if (decision != 1) fail($sformatf("%0d test decisions", decision));
    if (cmp_en_rises != 1) fail($sformatf("cmp_en rose %0d times", cmp_en_rises));
    if (test_decision !== expected)
      fail($sformatf("decision %b at C1b %+.2f%%, expected %b", test_decision,
                     (c1b(TESTED, TEST_CODE) / 1e-12 - 1.0) * 100.0, expected));
    read_check(4'hB, {4'd0, expected, 1'b1, 2'd0});
    $display("run %0d: test decision, branch %-2s code %2d, C1b %+.2f%%, triples %0d and %0d, frames %s, vout %+.3f mV from the held value, decision %b",
             NUMBER, branch_name(TESTED), TEST_CODE, (c1b(TESTED, TEST_CODE) / 1e-12 - 1.0) * 100.0,
             first_triples[TESTED], second_triples[TESTED], kinds_of, compared_mv, test_decision);
    finished = 1'b1;
  endtask

  task automatic write_register(input logic [3:0] address, input logic [7:0] value);
    @(negedge clk);
    reg_addr = address;
    reg_wdata = value;
    reg_we = 1'b1;
    @(negedge clk);
    reg_we = 1'b0;
  endtask

  initial begin
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    if (TEST) run_test();
    else run_calibration();
  end

  task automatic run_calibration();
    int worst;

    // Programme committed during the wait, calibration not skipped
    for (int b = 0; b < 7; b++) write_register(4'(b), programme[b]);
    write_register(4'h7, {1'b0, programme_sign});
    write_register(4'h8, 8'h12);
    write_register(4'h9, 8'h01);
    write_register(4'hA, 8'h01);

    // Wait for cal_done, bounded by frames
    while (!cal_done && frame <= FRAME_LIMIT + 20) @(posedge clk);
    repeat (3 * SLOTS) @(posedge clk);
    #5;

    // Report the frames and each branch's code
    if (done_frame < 0 || done_frame > FRAME_LIMIT) fail($sformatf("cal_done at frame %0d", done_frame));
    if (decision != 28) fail($sformatf("%0d decisions", decision));
    $display("run %0d: comparator offset %+.1f mV, cal_done at frame %0d of %0d, calibration from frame %0d",
             NUMBER, COMPARATOR_OFFSET * 1e3, done_frame, FRAME_LIMIT, calibration_start);
    worst = 0;
    for (int b = 0; b < 7; b++) begin
      int distance;
      distance = int'(found_code[4 * b +: 4]) - nearest_code(b);
      if (distance < 0) distance = -distance;
      if (distance > worst) worst = distance;
      $display("run %0d: branch %-2s C1b %+.2f%%, %0d frames a decision, triples %0d and %0d, code %2d, nearest %2d",
               NUMBER, branch_name(b), ratio_error(b), frames_of[b], first_triples[b], second_triples[b],
               found_code[4 * b +: 4], nearest_code(b));
      if (distance > 1)
        fail($sformatf("branch %s code %0d, nearest %0d", branch_name(b), found_code[4 * b +: 4], nearest_code(b)));
    end
    $display("run %0d: worst code distance %0d", NUMBER, worst);
    finished = 1'b1;
  endtask

endmodule
