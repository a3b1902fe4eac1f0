// Test decision host for d_cosim

`timescale 1ns / 100ps

`ifndef TEST_BRANCH
`define TEST_BRANCH 1
`endif
`ifndef TEST_CODE
`define TEST_CODE 0
`endif
`ifndef ONE_TRIPLE
`define ONE_TRIPLE 1
`endif

module cal_test_host (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        cmp_out,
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
  output logic        sample_valid,
  output logic        cal_done,
  output logic [11:0] offset,
  output logic [1:0]  offset_pos,
  output logic [1:0]  offset_neg
);

  logic [3:0] reg_addr;
  logic [7:0] reg_wdata;
  logic reg_we;
  logic [7:0] reg_rdata;

  elvaquad_ctrl controller (.*);

  task automatic write_register(input logic [3:0] address, input logic [7:0] value);
    @(negedge clk);
    reg_addr = address;
    reg_wdata = value;
    reg_we = 1'b1;
  endtask

  // One-frame wait, then one test decision at the held code
  initial begin
    reg_addr = 4'd0;
    reg_wdata = 8'd0;
    reg_we = 1'b0;
    wait (rst_n === 1'b1);
    repeat (2) @(posedge clk);
    write_register(4'hC, 8'h01);
    write_register(4'hF, {1'(`ONE_TRIPLE), 3'(`TEST_BRANCH), 4'(`TEST_CODE)});
    write_register(4'hA, 8'h04);
    @(negedge clk);
    reg_we = 1'b0;

    // Report the decision that the controller latched
    // Wait a clock after moving the address, because reg_rdata still shows CONTROL, whose bit
    // 2 is CAL_TEST, until the read logic settles.
    reg_addr = 4'hB;
    @(posedge clk);
    wait (reg_rdata[2] === 1'b1);
    #1 $display("controller_decision = %0d", reg_rdata[3]);
  end

endmodule
