`timescale 1ns / 1ps

// residue stage of weytrip in real numbers, driven by the sequencer's selects
module stage #(
    parameter real VREF = 0.5
) (
    input  logic clk,
    input  real  vin,
    input  logic amp_a,
    input  logic in_a,
    input  logic hold,
    input  logic dp,
    input  logic dn,
    output logic dhi,
    output logic dlo,
    output logic select_error
);

  // parameters from the block runs, set by the bench before the first clock
  real gain = 2.0;
  real dac_step = 1.0;
  real offset = 0.0;
  real hold_gain = 1.0;
  real threshold_hi = VREF / 4;
  real threshold_lo = -VREF / 4;
  real noise_input = 0.0;
  real noise_residue = 0.0;
  // the ota keeps its gain over +/-0.5 V and is taken to clip a little beyond
  real swing = 0.6;

  real bank_a, bank_b, residue;
  int  unsigned state = 32'h2545f491;

  // gaussian draws from a fixed seed (xorshift32 and Box-Muller), so every run repeats
  function automatic real uniform();
    state ^= state << 13;
    state ^= state >> 17;
    state ^= state << 5;
    return (real'(state) + 1.0) / 4294967297.0;
  endfunction

  function automatic real gaussian(input real sigma);
    if (sigma == 0.0) return 0.0;
    return sigma * $sqrt(-2.0 * $ln(uniform())) * $cos(2.0 * 3.14159265358979 * uniform());
  endfunction

  function automatic real clip(input real volts);
    if (volts > swing) return swing;
    if (volts < -swing) return -swing;
    return volts;
  endfunction

  function void seed(input int unsigned value);
    state = (value == 0) ? 32'h2545f491 : value;
  endfunction

  // bank A samples the input when p1e falls, at the falling clk edge
  always @(negedge clk) begin
    if (in_a) bank_a = vin + gaussian(noise_input);
  end

  // the residue at the end of phase 2, taken up by the other bank and both comparators
  always @(posedge clk) begin
    real held, dac;
    held = amp_a ? bank_a : bank_b;
    dac = dp ? 1.0 : (dn ? -1.0 : 0.0);
    select_error = dp & dn;
    if (hold) residue = clip(hold_gain * held);
    else residue = clip(gain * held - dac * dac_step * VREF + offset + gaussian(noise_residue));
    if (amp_a) bank_b = residue;
    else bank_a = residue;
    dhi = residue > threshold_hi;
    dlo = residue > threshold_lo;
  end

endmodule
