`timescale 1ns / 1ps

module logic_bench;

  import sequencer_reference::*;

  localparam real VREF = 0.5;
  localparam int RAMP = 1024, RANDOM = 512, SETS = 7;
  localparam int CONVERSIONS = 1 + SETS * (RAMP + RANDOM);

  logic clk = 1'b1, rst_n = 1'b0;
  real vin = 0.0;
  logic dhi, dlo, stage_hi, stage_lo, amp_a, in_a, hold, dp, dn, valid, digit_error, select_error;
  logic [8:0] code;

  stage residue_stage (.clk, .vin, .amp_a, .in_a, .hold, .dp, .dn, .dhi(stage_hi), .dlo(stage_lo), .select_error);
  sequencer dut (.*);

  always #500 clk = ~clk;

  int unsigned state = 32'h1f2e3d4c;
  int failures = 0, forced = 0, conversions = 0;
  int code_misses = 0, exact_checks = 0, edges = 0, cycle = 0, raw = 0;
  bit force_now = 1'b0, illegal_seen = 1'b0, expect_flag = 1'b0;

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

  function automatic void fail(input string what);
    failures++;
    if (failures <= 20) $display("%s at %0t", what, $time);
  endfunction

  // exact check
  // The bench frames each conversion itself by counting falling edges from the release of rst_n,
  // and sums the digits that the sequencer sees at those edges.
  always @(negedge clk) begin
    int captured;
    captured = digit(dhi, dlo);
    if (rst_n) edges++;
    cycle = (edges < START_EDGE) ? 0 : (edges - START_EDGE) % 10 + 1;
    if (cycle == 1) raw = 0;
    raw += captured * weight(cycle);

    #100;
    if (cycle == 0) begin
      if ({amp_a, in_a, hold, dp, dn, valid, digit_error, code} !== RESET_STATE) fail("output not at its reset value");
    end else begin
      if ({amp_a, in_a, hold, dp, dn} !== selects(cycle, captured)) fail($sformatf("selects wrong in cycle %0d", cycle));
      if (valid !== (cycle == 10)) fail($sformatf("valid wrong in cycle %0d", cycle));
      if (cycle == 10) begin
        exact_checks++;
        if (code !== 9'(code_of(raw))) begin
          code_misses++;
          if (code_misses <= 20) $display("code %0d where the digits give %0d at %0t", code, code_of(raw), $time);
        end
      end
    end
  end

  // Some decisions of cycles 1 to 9 read (dlo, dhi) = (0, 1). They are forced only where the
  // residue lies within +/-0.2 V, where digit 0 is a correct choice, so the code must still hold.
  always @(posedge clk) begin
    #1;
    force_now = (cycle >= 1) && (cycle <= 9) && (residue_stage.residue > -0.2)
                && (residue_stage.residue < 0.2) && (uniform() < 0.125);
    if (force_now) begin
      forced++;
      illegal_seen = 1'b1;
    end
  end

  assign dhi = force_now ? 1'b1 : stage_hi;
  assign dlo = force_now ? 1'b0 : stage_lo;

  always @(posedge clk) if (select_error) fail("dp and dn asserted together");

  always @(posedge valid) begin
    expect_flag = illegal_seen;
    illegal_seen = 1'b0;
  end

  // within 1 LSB of the input
  task automatic check_conversion(input real volts);
    int error;
    @(posedge valid);
    #1;
    conversions++;
    error = int'(code) - ideal(volts);
    if (error > 1 || error < -1 || digit_error !== expect_flag) begin
      failures++;
      if (failures <= 20)
        $display("input %.5f V: code %0d, ideal %0d, digit_error %b, illegal digit forced %b",
                 volts, code, ideal(volts), digit_error, expect_flag);
    end
  endtask

  task automatic convert(input real volts);
    vin = volts;
    check_conversion(volts);
  endtask

  task automatic thresholds(input real hi, input real lo);
    residue_stage.threshold_hi = VREF / 4 + hi;
    residue_stage.threshold_lo = -VREF / 4 + lo;
  endtask

  // a hung sequencer ends the run without its figures
  initial begin
    #(1000.0 * (10 * CONVERSIONS + 100));
    $display("the bench ran out of time with %0d conversions", conversions);
    $fatal(1);
  end

  initial begin
    static real offsets[5][2] = '{'{0.0, 0.0}, '{0.1, 0.1}, '{-0.1, -0.1}, '{0.1, -0.1}, '{-0.1, 0.1}};

    // reset holds in_a high, so bank A samples this input at the edge that starts the first conversion
    vin = -VREF + 2.0 * VREF * uniform();
    repeat (3) @(posedge clk);
    rst_n = 1'b1;
    check_conversion(vin);

    for (int set = 0; set < SETS; set++) begin
      real hi, lo;
      if (set < 5) thresholds(offsets[set][0], offsets[set][1]);
      else begin
        // drawn one after the other, since simulators order a call's arguments differently
        hi = 0.2 * uniform() - 0.1;
        lo = 0.2 * uniform() - 0.1;
        thresholds(hi, lo);
      end
      // the first conversion after a threshold change is checked too
      for (int step = 0; step < RAMP; step++) convert(-VREF + 2.0 * VREF * (step + 0.5) / RAMP);
      for (int draw = 0; draw < RANDOM; draw++) convert(-VREF + 2.0 * VREF * uniform());
    end

    // let the exact check see the last conversion
    #200;
    if (exact_checks != CONVERSIONS) fail($sformatf("%0d conversions checked exactly", exact_checks));

    $display("conversions = %0d", conversions);
    $display("forced_illegal_digits = %0d", forced);
    $display("exact_checks = %0d", exact_checks);
    $display("code_misses = %0d", code_misses);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
