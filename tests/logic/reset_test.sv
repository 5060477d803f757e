`timescale 1ns / 1ps

module reset_test;

  import sequencer_reference::*;

  localparam real STEP = 0.1;
  localparam int STEPS = 20;

  logic clk = 1'b1, rst_n = 1'b0, dhi = 1'bx, dlo = 1'bx;
  logic amp_a, in_a, hold, dp, dn, valid, digit_error;
  logic [8:0] code;
  integer unknowns = 0, release_failures = 0, releases = 0, cycle;
  int unsigned state = 32'h5a17c3e9;
  bit drive = 1'b0;

  sequencer dut (.*);

  always #500 clk = ~clk;

  function automatic int unsigned draw();
    state ^= state << 13;
    state ^= state >> 17;
    state ^= state << 5;
    return state;
  endfunction

  wire [15:0] outputs = {amp_a, in_a, hold, dp, dn, valid, digit_error, code};

  function automatic void count_unknowns();
    if ($isunknown(outputs)) unknowns++;
  endfunction

  // digits
  // a new decision 10 ns after every rising edge, one in eight of them the illegal (0, 1)
  always @(posedge clk) if (drive) begin
    int unsigned value;
    #10;
    value = draw();
    if (value % 8 == 0) {dhi, dlo} = 2'b10;
    else if (value % 3 == 0) {dhi, dlo} = 2'b11;
    else if (value % 3 == 1) {dhi, dlo} = 2'b01;
    else {dhi, dlo} = 2'b00;
  end

  // Reset is asserted in phase 1 and released at an offset from a falling edge, which counts as
  // edge 0. The first conversion starts at edge 2 for a release before edge 0 and at edge 3 for
  // one after it; at an offset of zero either is right. It must then run its ten cycles whole.
  task automatic release_at(input real offset);
    int start = -1, captured, raw = 0, failed = 0, phase;
    bit flagged = 1'b0;

    @(posedge clk);
    #100 rst_n = 1'b0;
    #10;
    count_unknowns();
    if (outputs !== RESET_STATE) failed++;
    repeat (2) @(posedge clk);

    fork
      #(500.0 + offset) rst_n = 1'b1;
    join_none

    for (int edge_index = 0; edge_index < START_EDGE + 11; edge_index++) begin
      @(negedge clk);
      captured = digit(dhi, dlo);
      if (start >= 0) begin
        phase = edge_index - start + 1;
        if (phase == 1) begin
          raw = 0;
          flagged = 1'b0;
        end else if (phase <= 10) begin
          raw += captured * weight(phase);
          flagged |= illegal(dhi, dlo);
        end
      end

      #100;
      count_unknowns();
      if (start < 0 && outputs !== RESET_STATE) begin
        start = edge_index;
        raw = 0;
        flagged = 1'b0;
        if (!(start == START_EDGE - 1 && offset <= 0.0) && !(start == START_EDGE && offset >= 0.0)) failed++;
      end
      if (start >= 0) begin
        phase = (edge_index - start) % 10 + 1;
        if ({amp_a, in_a, hold, dp, dn} !== selects(phase, captured)) failed++;
        if (valid !== (phase == 10)) failed++;
        if (phase == 10 && (code !== 9'(code_of(raw)) || digit_error !== flagged)) failed++;
      end
    end

    if (start < 0) failed++;
    releases++;
    if (failed > 0) begin
      release_failures++;
      $display("release %.1f ns from a falling edge: first conversion at edge %0d, %0d checks failed",
               offset, start, failed);
    end
  endtask

  initial begin
    // outputs start unknown, so reset alone must make them known, with the digits still unknown
    repeat (2) @(posedge clk);
    #100;
    for (cycle = 0; cycle < 3; cycle++) begin
      count_unknowns();
      if (outputs !== RESET_STATE) release_failures++;
      @(posedge clk);
      #100;
    end

    drive = 1'b1;
    for (int step = -STEPS; step <= STEPS; step++) release_at(step * STEP);

    $display("releases = %0d", releases);
    $display("release_failures = %0d", release_failures);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
