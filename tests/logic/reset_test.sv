`timescale 1ns / 1ps

module reset_test;

  logic clk = 1'b1, rst_n = 1'b0, dhi = 1'bx, dlo = 1'bx;
  logic amp_a, in_a, hold, dp, dn, valid, digit_error;
  logic [8:0] code;
  integer unknowns = 0, cycle;

  sequencer dut (.*);

  always #500 clk = ~clk;

  // outputs start unknown, so reset alone must make them known, with the digits still unknown
  initial begin
    repeat (2) @(posedge clk);
    #100;
    for (cycle = 0; cycle < 3; cycle++) begin
      if ($isunknown({amp_a, in_a, hold, dp, dn, valid, digit_error, code})) unknowns++;
      @(posedge clk);
      #100;
    end
    rst_n = 1'b1;
    dhi = 1'b1;
    dlo = 1'b0;
    for (cycle = 0; cycle < 24; cycle++) begin
      @(posedge clk);
      #100;
      if ($isunknown({amp_a, in_a, hold, dp, dn, valid, digit_error, code})) unknowns++;
    end
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
