`timescale 1ns / 1ps

// The benches' own reading of the sequencer's behaviour, written apart from the RTL so that a slip
// in the RTL's arithmetic or framing cannot hide in a shared function.
package sequencer_reference;

  // the first falling edge at or after the release of rst_n counts as 1
  localparam int START_EDGE = 3;

  // {amp_a, in_a, hold, dp, dn, valid, digit_error, code}
  localparam logic [15:0] RESET_STATE = {7'b1110000, 9'd0};

  function automatic int digit(input logic dhi, input logic dlo);
    if (dhi === 1'b1 && dlo === 1'b1) return 1;
    if (dhi === 1'b0 && dlo === 1'b0) return -1;
    return 0;
  endfunction

  function automatic bit illegal(input logic dhi, input logic dlo);
    return dhi === 1'b1 && dlo === 1'b0;
  endfunction

  // The edge that starts cycle c captures the digit of cycle c - 1, which weighs 2^(10 - c).
  // The edge that starts cycle 1 captures the decision of cycle 10, which no conversion uses.
  function automatic int weight(input int cycle);
    return (cycle >= 2 && cycle <= 10) ? 1 << (10 - cycle) : 0;
  endfunction

  // floor((raw + 512) / 2), clipped to 0..511
  function automatic int code_of(input int raw);
    int twice, value;
    twice = raw + 512;
    value = (twice >= 0) ? twice / 2 : -((1 - twice) / 2);
    if (value < 0) return 0;
    if (value > 511) return 511;
    return value;
  endfunction

  // {amp_a, in_a, hold, dp, dn} set at the edge that starts the cycle, with the digit it captured
  function automatic logic [4:0] selects(input int cycle, input int captured);
    logic amp_a, in_a, hold, dp, dn;
    amp_a = (cycle == 1) || (cycle == 10) || (cycle % 2 == 0);
    in_a = cycle == 10;
    hold = (cycle == 1) || (cycle == 10);
    dp = (cycle >= 2) && (cycle <= 9) && (captured == 1);
    dn = (cycle >= 2) && (cycle <= 9) && (captured == -1);
    return {amp_a, in_a, hold, dp, dn};
  endfunction

endpackage
