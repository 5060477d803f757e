module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dhi,
    input  logic       dlo,
    output logic       amp_a,
    output logic       in_a,
    output logic       hold,
    output logic       dp,
    output logic       dn,
    output logic [8:0] code,
    output logic       valid,
    output logic       digit_error
);

  localparam logic [3:0] LAST = 4'd10;

  // cycle whose amplify phase starts at this falling edge
  logic [3:0] cycle, next;
  logic signed [10:0] sum, total;
  logic plus, minus, illegal, seen;

  assign next  = (cycle == LAST) ? 4'd1 : cycle + 4'd1;

  // (dlo, dhi) = (1, 1) is +1, (0, 0) is -1, the rest 0
  assign plus  = dhi & dlo;
  assign minus = ~dhi & ~dlo;

  // (0, 1) needs the hi comparator below the lo one, which only a fault gives; it counts as 0
  // and is flagged with the code for production test
  assign illegal = dhi & ~dlo;

  // digit d(next - 1) carries weight 2^(10 - next)
  always_comb begin
    total = sum;
    if (next >= 4'd2) begin
      if (plus) total = sum + (11'sd1 <<< (4'd10 - next));
      if (minus) total = sum - (11'sd1 <<< (4'd10 - next));
    end
  end

  // Reset asserts at once and releases through two falling-edge registers. A release inside an
  // edge's setup and hold window then moves the first conversion by a whole cycle at most, where
  // it used to reach some bits of the cycle counter and not others.
  logic [1:0] armed;
  logic running;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) armed <= 2'b00;
    else armed <= {armed[0], 1'b1};
  end

  assign running = armed[1];

  always_ff @(negedge clk or negedge running) begin
    if (!running) begin
      cycle <= LAST;
      sum   <= '0;
      amp_a <= 1'b1;
      in_a  <= 1'b1;
      hold  <= 1'b1;
      dp    <= 1'b0;
      dn    <= 1'b0;
      code  <= '0;
      valid <= 1'b0;
      seen  <= 1'b0;
      digit_error <= 1'b0;
    end else begin
      cycle <= next;
      sum   <= (next == 4'd1) ? '0 : total;
      in_a  <= (next == LAST);
      hold  <= (next == 4'd1) || (next == LAST);
      amp_a <= ~next[0] || (next == 4'd1);
      dp    <= (next >= 4'd2) && (next < LAST) && plus;
      dn    <= (next >= 4'd2) && (next < LAST) && minus;
      valid <= (next == LAST);
      seen  <= (next != 4'd1) && (seen || illegal);
      if (next == LAST) begin
        code <= result(total);
        digit_error <= seen || illegal;
      end
    end
  end

  // code = floor((raw + 512) / 2), clipped to 0..511
  function automatic logic [8:0] result(input logic signed [10:0] raw);
    logic signed [11:0] shifted;
    shifted = (12'(raw) + 12'sd512) >>> 1;
    if (shifted < 0) return 9'd0;
    if (shifted > 12'sd511) return 9'd511;
    return shifted[8:0];
  endfunction

endmodule
