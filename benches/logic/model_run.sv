// Controller and real-number model

`timescale 1ns / 100ps

module model_run;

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
  real vin, v1, vout;

  elvaquad_ctrl controller (.*);
  elvaquad_model analog (.*);

  // Stimulus and run length
  real vref = 0.9;
  real step_ns = 2160.0;
  real low = -0.15;
  real high = 0.15;
  real sine_hz = 0.0;
  real amplitude = 0.0;
  real run_ns = 18300.0;
  string writes_path, out_path;
  int out_file;

  // Clock as in the step bench, rising 0.3 ns into each 50 ns period
  initial begin
    #0.3;
    forever begin
      clk = 1'b1;
      #25;
      clk = 1'b0;
      #25;
    end
  end

  // Input: a step from low to high, or a sine about vref
  always @(negedge clk) begin
    if (sine_hz > 0.0)
      vin = vref + amplitude * $sin(2.0 * 3.14159265358979 * sine_hz * $realtime * 1e-9);
    else
      vin = vref + ($realtime >= step_ns ? high : low);
  end

  // Record each frame's input, taken half a frame before its end, and both outputs
  real history [10];
  always @(negedge clk) begin
    for (int k = 9; k > 0; k--) history[k] = history[k - 1];
    history[0] = vin - vref;
  end
  logic valid_seen = 1'b0;
  always @(posedge sample_valid) valid_seen = 1'b1;
  always @(negedge sample_valid) begin
    if (valid_seen && out_file != 0)
      $fdisplay(out_file, "%.1f %.9f %.9f %.9f", $realtime, history[9], v1 - vref, vout - vref);
  end

  // Calibration record, when asked for: reset release, cal_done and the trims, then stop
  string cal_path;
  int cal_file;
  real reset_ns;
  initial begin
    if ($value$plusargs("cal_out=%s", cal_path)) begin
      @(posedge rst_n);
      reset_ns = $realtime;
      @(posedge cal_done);
      cal_file = $fopen(cal_path, "w");
      if (cal_file == 0) $fatal(1, "model_run: cannot write %s", cal_path);
      $fdisplay(cal_file, "reset_ns %.1f", reset_ns);
      $fdisplay(cal_file, "cal_done_ns %.1f", $realtime);
      for (int b = 0; b < 7; b++) $fdisplay(cal_file, "trim %0d %0d", b, trim[4 * b +: 4]);
      $fclose(cal_file);
      $fclose(out_file);
      $finish;
    end
  end

  // Test decision record, when asked for: the held level, vout and cmp_out at the comparator
  // clock, and the decision that the controller latched, then stop
  string test_path;
  int test_file;
  real first_level, second_level;
  logic compared;
  initial begin
    if ($value$plusargs("test_out=%s", test_path)) begin
      @(posedge cmp_clk);
      first_level = analog.held;
      second_level = vout;
      #1 compared = cmp_out;
      @(negedge cmp_clk);
      #1 reg_addr = 4'hB;
      #1;
      if (reg_rdata[2] !== 1'b1) $fatal(1, "model_run: no test decision after the comparator clock");
      test_file = $fopen(test_path, "w");
      if (test_file == 0) $fatal(1, "model_run: cannot write %s", test_path);
      $fdisplay(test_file, "first_v %.9f", first_level - vref);
      $fdisplay(test_file, "second_v %.9f", second_level - vref);
      $fdisplay(test_file, "cmp_out %0d", compared);
      $fdisplay(test_file, "decision %0d", reg_rdata[3]);
      $fclose(test_file);
      $fclose(out_file);
      $finish;
    end
  end

  // Register writes on consecutive clocks, as the step bench host does
  task automatic write_register(input logic [3:0] address, input logic [7:0] value);
    @(negedge clk);
    reg_addr = address;
    reg_wdata = value;
    reg_we = 1'b1;
  endtask

  initial begin
    int file, count;
    int address, value;
    void'($value$plusargs("vref=%f", vref));
    void'($value$plusargs("step_ns=%f", step_ns));
    void'($value$plusargs("low=%f", low));
    void'($value$plusargs("high=%f", high));
    void'($value$plusargs("sine_hz=%f", sine_hz));
    void'($value$plusargs("amplitude=%f", amplitude));
    void'($value$plusargs("run_ns=%f", run_ns));
    if (!$value$plusargs("writes=%s", writes_path)) $fatal(1, "model_run: no +writes file");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "model_run: no +out file");
    vin = vref + low;
    out_file = $fopen(out_path, "w");
    if (out_file == 0) $fatal(1, "model_run: cannot write %s", out_path);

    // Release reset after two clocks, then load the programme
    #100.5 rst_n = 1'b1;
    repeat (2) @(posedge clk);
    file = $fopen(writes_path, "r");
    if (file == 0) $fatal(1, "model_run: cannot open %s", writes_path);
    while (!$feof(file)) begin
      count = $fscanf(file, "%h %h\n", address, value);
      if (count == 2) write_register(address[3:0], value[7:0]);
      else if (count > 0) $fatal(1, "model_run: bad line in %s", writes_path);
    end
    $fclose(file);
    @(negedge clk);
    reg_we = 1'b0;

    #(run_ns - $realtime);
    $fclose(out_file);
    $finish;
  end

endmodule
