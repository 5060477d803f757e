`timescale 1ns / 1ps

// Runs the model on a coherently sampled sine, a ramp or one DC input, and writes one code a line.
// Parameters come as plusargs in volts, so that each corner's block runs set them.
module model_bench;

  logic clk = 1'b1, rst_n = 1'b0;
  real vin = 0.0;
  logic [8:0] code;
  logic valid, digit_error, select_error;
  int file, errors = 0, selects = 0;

  weytrip_model dut (.*);

  always #500 clk = ~clk;

  function automatic real plusarg(input string name, input real fallback);
    real value;
    if ($value$plusargs({name, "=%f"}, value)) return value;
    return fallback;
  endfunction

  initial begin
    string path;
    int samples, cycles, seed;
    real amplitude, dc;
    bit sine, ramp;

    dut.residue_stage.gain = plusarg("gain", 2.0);
    dut.residue_stage.dac_step = plusarg("dac_step", 1.0);
    dut.residue_stage.offset = plusarg("offset", 0.0);
    dut.residue_stage.hold_gain = plusarg("hold_gain", 1.0);
    dut.residue_stage.threshold_hi = plusarg("threshold_hi", 0.125);
    dut.residue_stage.threshold_lo = plusarg("threshold_lo", -0.125);
    dut.residue_stage.noise_input = plusarg("noise_input", 0.0);
    dut.residue_stage.noise_residue = plusarg("noise_residue", 0.0);
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    dut.residue_stage.seed(seed);
    if (!$value$plusargs("samples=%d", samples)) samples = 4096;
    if (!$value$plusargs("cycles=%d", cycles)) cycles = 401;
    amplitude = plusarg("amplitude", 0.5 * 10.0 ** (-1.0 / 20.0));
    ramp = $test$plusargs("ramp");
    sine = !ramp && !$value$plusargs("dc=%f", dc);
    if (!$value$plusargs("codes=%s", path)) path = "codes.txt";
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "cannot write %s", path);

    // reset, then a first conversion that starts mid-sequence and is dropped
    repeat (3) @(posedge clk);
    rst_n = 1'b1;
    @(posedge valid);

    for (int sample = 0; sample < samples; sample++) begin
      if (ramp) vin = amplitude * (2.0 * (sample + 0.5) / samples - 1.0);
      else if (sine) vin = amplitude * $sin(2.0 * 3.14159265358979 * cycles * sample / samples);
      else vin = dc;
      @(posedge valid);
      #1;
      $fwrite(file, "%.9f %0d %0d\n", vin, code, digit_error);
      if (digit_error) errors++;
    end
    $fclose(file);
    $display("conversions = %0d", samples);
    $display("digit_errors = %0d", errors);
    $display("select_errors = %0d", selects);
    $finish;
  end

  always @(posedge clk) if (select_error) selects++;

endmodule
