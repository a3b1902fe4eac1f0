// Branch weights of the model

`timescale 1ns / 100ps

module model_sweep;

  logic clk = 1'b0;
  logic soc = 1'b0, s = 1'b0, t = 1'b0, eoc = 1'b0;
  logic [6:0] bits = '0, pos = '0, neg = '0, cal = '0;
  logic [27:0] trim = {7{4'd8}};
  logic [2:0] kd = 3'd1, kb = 3'd1;
  logic rst1 = 1'b1, rst2 = 1'b1;
  logic cal_pol = 1'b1, hold_i = 1'b1;
  logic smp = 1'b0, az = 1'b0, cmp_clk = 1'b0, cmp_en = 1'b0;
  logic [11:0] offset = '0;
  logic [1:0] offset_pos = '0, offset_neg = '0;
  real vin, v1, vout;
  logic cmp_out;

  elvaquad_model analog (.*);

  // Branch order A C F1 F2 G H J, destination integrator 0 or 1
  localparam logic [6:0] TARGETS = 7'b1101001;

  string out_path;
  int out_file;
  int branch_mask = 7'h7f;
  int from_cal = 1;
  int all_codes = 0;
  int trim_mask = 16'hffff;
  int network_mask = 2'b11;
  real level = 0.3;
  real vref = 0.9;

  always #25 clk = ~clk;

  // One slot: set the requests after the rising edge, and the model acts at the falling edge
  task automatic slot(input logic soc_in, s_in, t_in, eoc_in);
    @(posedge clk);
    #1;
    soc = soc_in;
    s = s_in;
    t = t_in;
    eoc = eoc_in;
  endtask

  // One conversion, LSB first, into an integrator released only for its EOC
  // A branch fed from an integrator converts that output, set to level and held released; its
  // own charge reaches the output only at EOC.
  task automatic convert(input int b, input int network, input int trim_code, input int code,
                         output real result);
    real start;
    trim = {7{trim_code[3:0]}};
    pos = network == 0 ? 7'(1) << b : '0;
    neg = network == 1 ? 7'(1) << b : '0;
    cal = from_cal ? 7'(1) << b : '0;
    bits = '0;
    @(posedge clk);
    if (!from_cal) begin
      rst1 = 1'b0;
      rst2 = 1'b0;
      analog.out_dev[0] = level;
      analog.out_dev[1] = level;
    end
    start = from_cal ? 0.0 : level;
    slot(1, 0, 0, 0);
    for (int k = 0; k < 8; k++) begin
      slot(0, 1, 0, 0);
      bits[b] = code[k];
      slot(0, 0, 1, 0);
    end
    slot(0, 0, 0, 1);
    bits = '0;
    rst1 = 1'b0;
    rst2 = 1'b0;
    @(posedge clk);
    result = (TARGETS[b] ? vout - analog.ota_offset[1] : v1 - analog.ota_offset[0]) - vref - start;
    #1;
    eoc = 1'b0;
    rst1 = 1'b1;
    rst2 = 1'b1;
  endtask

  initial begin
    real result;
    void'($value$plusargs("branches=%h", branch_mask));
    void'($value$plusargs("from_cal=%d", from_cal));
    void'($value$plusargs("level=%f", level));
    void'($value$plusargs("all_codes=%d", all_codes));
    void'($value$plusargs("trims=%h", trim_mask));
    void'($value$plusargs("networks=%h", network_mask));
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "model_sweep: no +out file");
    out_file = $fopen(out_path, "w");
    if (out_file == 0) $fatal(1, "model_sweep: cannot write %s", out_path);
    #1;
    vref = analog.vref;
    vin = vref;

    // Code 0 and each bit alone, or every code, at the chosen trims and networks
    for (int b = 0; b < 7; b++) begin
      if (!branch_mask[b]) continue;
      for (int network = 0; network < 2; network++) begin
        if (!network_mask[network]) continue;
        for (int trim_code = 0; trim_code < 16; trim_code++) begin
          if (!trim_mask[trim_code]) continue;
          for (int k = 0; k < (all_codes ? 256 : 9); k++) begin
            int code;
            code = all_codes ? k : (k == 0 ? 0 : 1 << (k - 1));
            convert(b, network, trim_code, code, result);
            $fdisplay(out_file, "%0d %0d %0d %0d %.12e", b, network, trim_code, code, result);
          end
        end
      end
    end
    $fclose(out_file);
    $finish;
  end

endmodule
