// Sarp model testbench: coherent sine through RS, held differential samples to a file

`timescale 1ps / 1fs
`include "sarp_parameters.svh"

module sarp_frontend_tb;

  real frequency = 24.21875e6;
  real amplitude = 0.5;
  real period = 20.0e-9;
  integer count = 64;
  integer warmup = 2;
  reg [8*256-1:0] output_name = "held.txt";

  real inp, inn, topp, topn;
  real dacp = 0.0, dacn = 0.0;
  logic clk = 1'b0;
  logic hold;
  integer file, taken = 0;

  sarp_frontend `SARP_PARAMETERS dut (
    .clk(clk), .inp(inp), .inn(inn), .dacp(dacp), .dacn(dacn), .topp(topp), .topn(topn), .hold(hold));

  initial begin
    if ($value$plusargs("frequency=%f", frequency)) ;
    if ($value$plusargs("amplitude=%f", amplitude)) ;
    if ($value$plusargs("period=%f", period)) ;
    if ($value$plusargs("count=%d", count)) ;
    if ($value$plusargs("output=%s", output_name)) ;
    file = $fopen(output_name, "w");
    if (file == 0) begin
      $display("error: can't open %0s", output_name);
      $finish;
    end
  end

  // clock as the sfdr bench drives it: 50 % crossings at 5.025 ns and every half period
  initial begin
    #5025.0;
    forever begin
      clk = 1'b1;
      #(period * 0.5e12);
      clk = 1'b0;
      #(period * 0.5e12);
    end
  end

  // sources, stepped with the model while it tracks
  task automatic drive;
    inp = VDD / 2.0 + amplitude * $sin(2.0 * 3.141592653589793 * frequency * $realtime * 1.0e-12);
    inn = VDD - inp;
  endtask

  initial drive;
  always @(posedge dut.trk) while (dut.trk) begin
    drive;
    #(dut.DT * 1.0e12);
  end

  // One held value a hold, where the sfdr post reads it. Its window runs from
  // 0.2 to 0.25 of a period into hold, and the middle stands for the mean
  // because the top plate drifts at a steady slope.
  always @(posedge hold) begin
    #(0.225 * period * 1.0e12);
    if (taken >= warmup) $fdisplay(file, "%.12e", topp - topn);
    taken = taken + 1;
    if (taken == warmup + count) begin
      $fclose(file);
      $finish;
    end
  end

endmodule
