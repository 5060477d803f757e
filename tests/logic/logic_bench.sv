`timescale 1ns / 1ps

module logic_bench;

  localparam real VREF = 0.5;
  localparam int RAMP = 1024, RANDOM = 512;

  logic clk = 1'b1, rst_n = 1'b0;
  real vin = 0.0;
  logic dhi, dlo, stage_hi, stage_lo, amp_a, in_a, hold, dp, dn, valid, digit_error, select_error;
  logic [8:0] code;

  stage residue_stage (.clk, .vin, .amp_a, .in_a, .hold, .dp, .dn, .dhi(stage_hi), .dlo(stage_lo), .select_error);
  sequencer dut (.*);

  always #500 clk = ~clk;

  int unsigned state = 32'h1f2e3d4c;
  int failures = 0, checks = 0, forced = 0, cycle = 10, conversions = 0;
  bit force_now = 1'b0, illegal_seen = 1'b0, expect_flag = 1'b0;
  real expected_vin = 0.0;

  function automatic real uniform();
    state ^= state << 13;
    state ^= state >> 17;
    state ^= state << 5;
    return real'(state) / 4294967296.0;
  endfunction

  function automatic int ideal(input real volts);
    int value = $rtoi($floor(256.0 * (volts / VREF + 1.0)));
    return value < 0 ? 0 : (value > 511 ? 511 : value);
  endfunction

  // Some decisions of cycles 1 to 9 read (dlo, dhi) = (0, 1). They are forced only where the
  // residue lies within +/-0.2 V, where digit 0 is a correct choice, so the code must still hold.
  always @(posedge clk) begin
    #1;
    force_now = (cycle <= 9) && (residue_stage.residue > -0.2) && (residue_stage.residue < 0.2)
                && (uniform() < 0.125) && rst_n;
    if (force_now) begin
      forced++;
      illegal_seen = 1'b1;
    end
    cycle = (cycle == 10) ? 1 : cycle + 1;
  end

  assign dhi = force_now ? 1'b1 : stage_hi;
  assign dlo = force_now ? 1'b0 : stage_lo;

  always @(posedge clk) if (select_error) begin
    failures++;
    $display("dp and dn asserted together at %0t", $time);
  end

  task automatic convert(input real volts);
    int error;
    vin = volts;
    @(posedge valid);
    #1;
    checks++;
    conversions++;
    error = int'(code) - ideal(volts);
    if (error > 1 || error < -1 || digit_error !== expect_flag) begin
      failures++;
      if (failures <= 20)
        $display("input %.5f V: code %0d, ideal %0d, digit_error %b, illegal digit forced %b",
                 volts, code, ideal(volts), digit_error, expect_flag);
    end
  endtask

  // valid rises as cycle 10 starts; the decision that ends cycle 10 belongs to no conversion
  always @(posedge valid) begin
    expect_flag = illegal_seen;
    illegal_seen = 1'b0;
    cycle = 10;
  end

  task automatic thresholds(input real hi, input real lo);
    residue_stage.threshold_hi = VREF / 4 + hi;
    residue_stage.threshold_lo = -VREF / 4 + lo;
  endtask

  initial begin
    static real offsets[5][2] = '{'{0.0, 0.0}, '{0.1, 0.1}, '{-0.1, -0.1}, '{0.1, -0.1}, '{-0.1, 0.1}};

    repeat (3) @(posedge clk);
    rst_n = 1'b1;
    @(posedge valid);

    for (int set = 0; set < 7; set++) begin
      if (set < 5) thresholds(offsets[set][0], offsets[set][1]);
      else thresholds(0.2 * uniform() - 0.1, 0.2 * uniform() - 0.1);
      // the first conversion after a threshold change is checked too
      for (int step = 0; step < RAMP; step++) convert(-VREF + 2.0 * VREF * (step + 0.5) / RAMP);
      for (int draw = 0; draw < RANDOM; draw++) convert(-VREF + 2.0 * VREF * uniform());
    end

    $display("conversions = %0d", conversions);
    $display("forced_illegal_digits = %0d", forced);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
