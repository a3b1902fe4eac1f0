// Controller reset test

`timescale 1ns / 100ps

module reset_tb;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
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

  always #25 clk = ~clk;

  logic [100:0] outputs, unknown;
  assign outputs = {reg_rdata, cal_done, sample_valid, soc, s, t, eoc, bits, pos, neg, cal,
                    trim, kd, kb, rst1, rst2, cal_pol, hold_i, smp, az, cmp_clk, cmp_en,
                    offset, offset_pos, offset_neg};

  task automatic sample();
    for (int index = 0; index < $bits(outputs); index++)
      if (outputs[index] === 1'bx || outputs[index] === 1'bz)
        unknown[index] = 1'b1;
  endtask

  initial begin
    unknown = '0;

    // Assert reset from an unknown state
    $display("reset: asserting rst_n low");
    repeat (2) @(posedge clk);
    rst_n = 1'b0;
    #10 sample();
    repeat (3) @(negedge clk) sample();

    // Release and sweep every register address for two frames
    $display("reset: released, sampling 40 cycles");
    rst_n = 1'b1;
    for (int cycle = 0; cycle < 40; cycle++) begin
      @(negedge clk);
      reg_addr = 4'(cycle);
      #1 sample();
    end

    $display("unknown_outputs = %0d", $countones(unknown));
    $finish(0);
  end

endmodule
