// Step bench host for d_cosim

`timescale 1ns / 100ps

module step_host (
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

  // Write on consecutive clocks, reg_we held high until the last write
  task automatic write_register(input logic [3:0] address, input logic [7:0] value);
    @(negedge clk);
    reg_addr = address;
    reg_wdata = value;
    reg_we = 1'b1;
  endtask

  // Load the step programme after reset with a one-frame wait, then skip calibration and commit
  initial begin
    reg_addr = 4'd0;
    reg_wdata = 8'd0;
    reg_we = 1'b0;
    wait (rst_n === 1'b1);
    repeat (2) @(posedge clk);
    write_register(4'hC, 8'h01);
`include "step_program.svh"
    write_register(4'hA, 8'h03);
    @(negedge clk);
    reg_we = 1'b0;
  end

endmodule
